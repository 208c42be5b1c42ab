#!/usr/bin/env bash
# ============================================================================
# offset.sh  slicer offsets after the trim sequence, seeded mismatch
# ============================================================================
# Usage: bash benches/offset.sh   (from the project root, under signoff)
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
source "$root/benches/lib/bench.sh"
source "$root/benches/lib/offset.sh"

# Each seed costs 130 to 245 CPU s, so the sign-off run takes the first four of
# the 32 fixed seeds, and make offset-sweep runs all of them.
seeds=${OFFSET_SEEDS:-4}
(( seeds >= 1 && seeds <= 32 )) || fail "OFFSET_SEEDS must be 1 to 32"
jobs=1                   # signoff runs every bench on one core
dvt_sigma=15m            # threshold sigma of every device
ui_ps=80
clock_ps=100             # first clk_d0 crossing, odd slicer 80 ps later
tick_ps=130              # stepper tick after each slicer's own clock crossing
warmup_ticks=2
step_ticks=6             # trim legs within 1.5 % at ss_cold before the decision
sofs_ticks=9             # sofs overshoots and settles in about 1.2 ns
max_step=4p              # a 5 ps limit moved slicer decisions by 10 mV and more
check_mv=0.5             # reduced deck against the whole FFE
limit_code=31            # a search that ends here has run out of range

# residual deck: quiet cycles, the data-slicer ramp, then the monitor's
quiet_cycles=3
ramp_mv=10               # each side of the trained summing node
ramp_cycles=20           # 1 mV a cycle
monitor_ramp_mv=10       # each side of the calibrated summing node
monitor_cycles=6         # 3.3 mV a cycle
coarse_mv=150            # a flip beyond the fine ramp, 10 mV a cycle
coarse_cycles=30
lsb_codes=8              # nominal trim LSB from trims -8 and +8
lsb_ramp_mv=40
lsb_cycles=40
netlist=""

cd "$dir"

# ----------------------------------------------------------------------------
# Trained codes of this corner
# ----------------------------------------------------------------------------
codes=$(awk -v c="$SIGNOFF_CORNER" '$1 == c' "$root/benches/trained_codes.txt")
[[ -n $codes ]] || fail "no trained codes for corner $SIGNOFF_CORNER in benches/trained_codes.txt"
read -r _ dly w0 w1 w2 w3 tap_en <<<"$codes"
w=("$w0" "$w1" "$w2" "$w3")
echo "trained codes: dly $dly, weights ${w[*]}, tap_en $tap_en" >&2

# ----------------------------------------------------------------------------
# Stepper
# ----------------------------------------------------------------------------
ivlng=$(ngspice_library)/ivlng
iverilog -g2012 -Poffset_stepper.WARMUP_TICKS=$warmup_ticks -Poffset_stepper.STEP_TICKS=$step_ticks \
  -Poffset_stepper.SOFS_TICKS=$sofs_ticks -o stepper.vvp "$root/tb/offset_stepper.sv" || fail "stepper did not compile"
sequence_cycles=$(( warmup_ticks + 6 * (3 * step_ticks + 2 * sofs_ticks) + 4 ))
period_ps=$(( 2 * ui_ps ))
edge_ps() { echo $(( clock_ps + $1 * period_ps )); }

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# whole FFE with the slicers at rest, weights 0 then trained
full_deck() {
  local name=$1 sigma=$2 extra=${3:-}
  {
    echo "whole FFE and slicers, weights 0 and trained"
    offset_header "$sigma"
    supplies
    quiet_pads
    weight_sources
    trim_sources
    ffe_top
    bench_clocks
    slicer_pair clk0 own
    [[ -n $extra ]] && echo "$extra"
    [[ -s nodesets_full.sp ]] && cat nodesets_full.sp
    echo ".control"
    echo "op"
    [[ $name == nominal ]] && echo "print all > nominal.txt"
    report_point zero
    [[ -n $extra ]] && ac_points zero
    echo "alter vweights dc=$SIGNOFF_VDD"
    echo "op"
    report_point trained
    [[ -n $extra ]] && ac_points trained
    echo "echo point complete"
    echo ".endc"
    echo ".end"
  } >"$name.sp"
}

report_point() {
  local set=$1 side k
  echo "let v_p = v(sum_p)"
  echo "let v_n = v(sum_n)"
  echo "let v0 = v_p - v_n"
  echo "echo v0_$set \$&v0"
  echo "echo v_p_$set \$&v_p"
  echo "echo v_n_$set \$&v_n"
  for side in p n; do
    echo "let i_$side = 0"
    for k in 0 1 2 3; do echo "let i_$side = i_$side + i(vmeas_xvtga${k}_$side)"; done
    echo "echo i_${side}_$set \$&i_$side"
  done
}

ac_points() {
  local set=$1 band
  for band in low:100meg high:5g; do
    echo "ac lin 1 ${band#*:} ${band#*:}"
    echo "let z_re = real(v(sum_p) - v(sum_n))"
    echo "let z_im = imag(v(sum_p) - v(sum_n))"
    echo "echo z_${band%%:*}_$set \$&z_re \$&z_im"
  done
}

# bias, summing load and slicers with the VTGAs as tap currents, nominal
reduced_deck() {
  local name=$1 points=$2 extra=$3
  {
    echo "summing load and slicers on tap currents"
    offset_header 0
    supplies
    tap_enable_sources
    trim_sources
    echo "Vtrained trained 0 0"
    reduced_top
    tap_sources "$points"
    bench_clocks
    slicer_pair clk0 own
    echo "$extra"
    echo ".control"
    echo "op"
    ac_points zero
    echo "alter vtrained dc=$SIGNOFF_VDD"
    echo "op"
    ac_points trained
    echo "echo point complete"
    echo ".endc"
    echo ".end"
  } >"$name.sp"
}

replacement_note() {
  cat <<END
* The VTGAs are replaced by their operating-point currents into the summing
* node, from the whole FFE with the same mismatch, plus the output resistance
* and capacitance that AC on the whole FFE adds. The whole FFE is far too
* slow for these transients. The bench stops when the summing-node
* differential of this deck and of the whole FFE differ by more than
* $check_mv mV at either code set.
END
}

# the trim sequence, one decision a step
sequence_deck() {
  local name=$1 points=$2 seed=$3
  local low high
  low=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v * 0.45 }')
  high=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v * 0.55 }')
  {
    echo "trim sequence, seed $seed"
    offset_header "$dvt_sigma"
    supplies
    tap_enable_sources
    reduced_top
    replacement_note
    tap_sources "$points"
    bench_clocks
    slicer_pair clk0 own
    echo "Vtick_even tick_even 0 PULSE(0 {vdd} $(( clock_ps + tick_ps - 10 ))p 20p 20p 60p ${period_ps}p)"
    echo "Vtick_odd  tick_odd  0 PULSE(0 {vdd} $(( clock_ps + ui_ps + tick_ps - 10 ))p 20p 20p 60p ${period_ps}p)"
    echo "asense [tick_even tick_odd d_even d_odd mon_q] [tick_even_d tick_odd_d even_d odd_d mon_d] sense_bridge"
    echo ".model sense_bridge adc_bridge(in_low=$low in_high=$high rise_delay=1e-12 fall_delay=1e-12)"
    echo "astep [tick_even_d tick_odd_d even_d odd_d mon_d] [cal_d trained_d ofse5_d ofse4_d ofse3_d ofse2_d ofse1_d ofse0_d"
    echo "+ ofso5_d ofso4_d ofso3_d ofso2_d ofso1_d ofso0_d sofs5_d sofs4_d sofs3_d sofs2_d sofs1_d sofs0_d"
    echo "+ thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d] stepper"
    # ngspice lowers the case of the deck, so the stepper is named from the run folder
    echo ".model stepper d_cosim simulation=\"ivlng\" lib_args=[\"libvvp\", \"$ivlng\"] sim_args=[\"stepper.vvp\"] delay=1e-12"
    echo "acode [cal_d trained_d ofse5_d ofse4_d ofse3_d ofse2_d ofse1_d ofse0_d"
    echo "+ ofso5_d ofso4_d ofso3_d ofso2_d ofso1_d ofso0_d sofs5_d sofs4_d sofs3_d sofs2_d sofs1_d sofs0_d"
    echo "+ thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d] [cal trained ofse5 ofse4 ofse3 ofse2 ofse1 ofse0"
    echo "+ ofso5 ofso4 ofso3 ofso2 ofso1 ofso0 sofs5 sofs4 sofs3 sofs2 sofs1 sofs0"
    echo "+ thr5 thr4 thr3 thr2 thr1 thr0] code_bridge"
    echo ".model code_bridge dac_bridge(out_low=0 out_high=$SIGNOFF_VDD t_rise=10e-12 t_fall=10e-12)"
    [[ -s nodesets_reduced.sp ]] && cat nodesets_reduced.sp
    echo ".control"
    echo "tran 1p $(edge_ps "$sequence_cycles")p 0 $max_step"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata $name.txt v(clk0) v(clk180) v(sum_p)-v(sum_n) v(d_even) v(d_odd) v(mon_q)"
    echo "echo sequence complete"
    echo ".endc"
    echo ".end"
  } >"$name.sp"
}

# Final codes held from the operating point, so every trim level starts
# settled, and a ramp across the summing node scaled by the node's own
# impedance at that point. The data slicers see the trained summing node; for
# the monitor the tap currents then return to weight 0 and sofs to the code
# of the weight-0 search, at which the monitor zero was found. With mismatch
# the control block first checks the trained point at sofs 0 against the
# whole FFE.
residual_deck() {
  local name=$1 points=$2 seed=$3 final=$4 sigma=$5 data_mv=$6 data_cycles=$7 monitor=${8:-}
  local first=$quiet_cycles second end switch
  second=$(( first + data_cycles + 3 ))
  end=$(( first + data_cycles + 2 ))
  [[ -n $monitor ]] && end=$(( second + monitor_cycles + 2 ))
  switch=$(( $(edge_ps $(( first + data_cycles ))) + 20 ))
  {
    echo "slicer flips on the final codes, seed $seed"
    offset_header "$sigma"
    supplies
    tap_enable_sources
    if [[ -n $monitor ]]; then
      trim_sources "$final" | sed -E 's/^(Vsofs[0-5]) sofs([0-5]) /\1 sofs_trained\2 /'
      bus_sources sofs_calibrated $(sign_magnitude "$monitor" 6)
      local bit
      for bit in 5 4 3 2 1 0; do
        echo "Bsofs$bit sofs$bit 0 V = v(sofs_trained$bit) * min(max(v(trained) / $SIGNOFF_VDD, 0), 1)" \
          "+ v(sofs_calibrated$bit) * (1 - min(max(v(trained) / $SIGNOFF_VDD, 0), 1))"
      done
      echo "Vtrained trained 0 PWL(0 {vdd} ${switch}p {vdd} $(( switch + 20 ))p 0)"
    else
      trim_sources "$final"
      echo "Vtrained trained 0 {vdd}"
    fi
    reduced_top
    replacement_note
    tap_sources "$points"
    bench_clocks
    slicer_pair clk0 own
    echo "Vshape_data shape_data 0 PWL($(ramp_pwl "$first" "$data_cycles"))"
    echo "Vscale_data scale_data 0 0"
    if [[ -n $monitor ]]; then
      echo "Vshape_mon shape_mon 0 PWL($(ramp_pwl "$second" "$monitor_cycles"))"
      echo "Vscale_mon scale_mon 0 $(awk -v m="$monitor_ramp_mv" -v z="$ramp_ohm" 'BEGIN { print m * 1e-3 / z }')"
      echo "Bramp sum_n sum_p I = v(scale_data) * v(shape_data) + v(scale_mon) * v(shape_mon)"
    else
      echo "Bramp sum_n sum_p I = v(scale_data) * v(shape_data)"
    fi
    echo "Iprobe sum_n sum_p dc 0 ac 1"
    [[ -s nodesets_reduced.sp ]] && cat nodesets_reduced.sp
    echo ".control"
    if [[ $sigma != 0 ]]; then
      local bit
      for bit in 5 4 3 2 1 0; do echo "alter vsofs$bit dc=0"; done
      echo "op"
      echo "let v0 = v(sum_p) - v(sum_n)"
      echo "echo v0_trained \$&v0"
      bus_sources sofs $(sign_magnitude "$(echo "$final" | awk '{ print $3 }')" 6) |
        awk -v v="$SIGNOFF_VDD" '{ b = $4; gsub(/[{}]|vdd\*/, "", b); printf "alter %s dc=%g\n", tolower($1), v * b }'
    fi
    echo "ac lin 1 100meg 100meg"
    echo "let z = real(v(sum_p) - v(sum_n))"
    echo "let scale = $data_mv * 1e-3 / z"
    echo "echo ramp_ohm \$&z"
    echo "alter vscale_data dc = \$&scale"
    echo "tran 1p $(edge_ps "$end")p 0 $max_step"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata $name.txt v(clk0) v(clk180) v(sum_p)-v(sum_n) v(d_even) v(d_odd) v(mon_q)"
    echo "echo residual complete"
    echo ".endc"
    echo ".end"
  } >"$name.sp"
}

# unit ramp from -1 to +1 over cycles first .. first + count, 0 elsewhere
ramp_pwl() {
  awk -v c="$clock_ps" -v p="$period_ps" -v first="$1" -v count="$2" 'BEGIN {
      a = c + (first - 0.5) * p; b = c + (first + count - 0.5) * p
      printf "0 0 %dp 0 %dp -1 %dp 1 %dp 0", a - 2, a, b, b + 2
    }'
}

# instants of one ramp, leaving out the first cycle after its step
ramp_window() {
  echo "$(( $(edge_ps "$1") + ui_ps )) $(( $(edge_ps $(( $1 + $2 ))) - ui_ps ))"
}

run_deck() {
  local deck=$1 marker=$2 base=${1%.sp}
  ngspice -b "$deck" >"$base.log" 2>&1 || fail "ngspice failed on $deck (see $dir/$base.log)"
  check_log "$deck" "$marker"
}

check_log() {
  local deck=$1 marker=$2 base=${1%.sp}
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small|no such|mismatched' "$base.log"; then
    fail "ngspice reported an error on $deck (see $dir/$base.log)"
  fi
  grep -q "^$marker" "$base.log" || fail "$deck did not finish (see $dir/$base.log)"
}

# A transient that stops on 'timestep too small' runs again with a 3 ps and
# then a 1 ps step limit; such decks are counted. The stops fall just after a
# clock edge, and a finer grid steps past them.
run_transient() {
  local deck=$1 marker=$2 base=${1%.sp} step previous=$max_step
  ngspice -b "$deck" >"$base.log" 2>&1 || true
  for step in 3p 1p; do
    grep -q "Timestep too small" "$base.log" || break
    mv "$base.log" "$base.$previous.log"
    sed -i "s/ 0 $previous\$/ 0 $step/" "$deck"
    echo "$deck $step" >>"$base.retried"
    ngspice -b "$deck" >"$base.log" 2>&1 || true
    previous=$step
  done
  check_log "$deck" "$marker"
}

points_of() {
  awk '$1 ~ /^(v0|v_[pn]|i_[pn])_(zero|trained)$/ && NF == 2 { print $1, $2 }' "$1"
}

# ----------------------------------------------------------------------------
# Nominal corner: node sets, the VTGAs' output R and C, the trim LSB
# ----------------------------------------------------------------------------
# From the differential impedance of the summing node with and without the
# VTGAs: R from its real part at 100 MHz, C from the imaginary part at 5 GHz,
# each split per side (twice the conductance and the capacitance).
mismatch_netlist 1 nominal_netlist.sp
netlist=nominal_netlist.sp
probe="Iprobe sum_n sum_p dc 0 ac 1"
full_deck nominal 0 "$probe"
run_deck nominal.sp "point complete"
awk '$2 == "=" && $1 !~ /#|branch|^(vdd|vbsup|clk_d0_s|clk_d180_s|weights)$/ && $1 !~ /^(w[0-3]_[0-4]|dly[0-5]|tap_en[0-3]|ofs[eo][0-5]|thr[0-5]|sofs[0-5]|cal)$/ {
       printf ".nodeset v(%s)=%s\n", $1, $3 }' nominal.txt >nodesets_full.sp
[[ -s nodesets_full.sp ]] || fail "no node sets from the nominal operating point"
awk '$2 ~ /^v\((xbias|xsum|xeven|xodd|xmon|xclk0|xclk180)\./ || $2 ~ /^v\((sum_p|sum_n|ibias_in|clk0|clk180|clk_d0|clk_d180|d_even|d_even_b|d_odd|d_odd_b|mon_q|mon_q_b|ib_sum)\)/' \
  nodesets_full.sp >nodesets_reduced.sp
points_of nominal.log >nominal_points.txt
reduced_deck nominal_reduced nominal_points.txt "$probe"
run_deck nominal_reduced.sp "point complete"

awk -v pi=3.141592653589793 '
  $1 ~ /^z_(low|high)_(zero|trained)$/ && NF == 3 {
    deck = (FILENAME ~ /reduced/) ? "reduced" : "full"; re[deck, $1] = $2; im[deck, $1] = $3 }
  function admittance(deck, key, part,  a, b, m) {
    a = re[deck, key]; b = im[deck, key]; m = a * a + b * b
    return (part == "re") ? a / m : -b / m
  }
  END {
    g = admittance("full", "z_low_trained", "re") - admittance("reduced", "z_low_trained", "re")
    b = admittance("full", "z_high_trained", "im") - admittance("reduced", "z_high_trained", "im")
    if (g <= 0 || b <= 0) { print "extra admittance not positive: " g " S, " b " S" > "/dev/stderr"; exit 1 }
    printf "extra_r %.2f\n", 1 / (2 * g)
    printf "extra_c %.4e\n", 2 * b / (2 * pi * 5e9)
    printf "ramp_ohm %.2f\n", re["full", "z_low_trained"]
  }' nominal.log nominal_reduced.log >extra.txt || fail "VTGA output R and C not found"
extra_r=$(awk '$1 == "extra_r" { print $2 }' extra.txt)
extra_c=$(awk '$1 == "extra_c" { print $2 }' extra.txt)
ramp_ohm=$(awk '$1 == "ramp_ohm" { print $2 }' extra.txt)
echo "vtga_output_r_ohm = $extra_r"
echo "vtga_output_c_ff = $(awk -v c="$extra_c" 'BEGIN { printf "%.2f", c * 1e15 }')"
echo "summing_node_r_ohm = $ramp_ohm"

# The trim LSB for the untrimmed estimate: the even slicer at -8 and the
# odd one at +8 on one wide ramp, no mismatch.
residual_deck nominal_lsb nominal_points.txt 0 "-$lsb_codes $lsb_codes 0 0" 0 "$lsb_ramp_mv" "$lsb_cycles"
run_transient nominal_lsb.sp "residual complete"
decisions_of nominal_lsb.txt >nominal_lsb.decisions
even_flip=$(flip_between nominal_lsb.decisions even $(ramp_window "$quiet_cycles" "$lsb_cycles"))
odd_flip=$(flip_between nominal_lsb.decisions odd $(ramp_window "$quiet_cycles" "$lsb_cycles"))
[[ $even_flip != outside && $odd_flip != outside ]] || fail "trim LSB ramp missed a flip"
trim_lsb_mv=$(awk -v a="${even_flip% *}" -v b="${odd_flip% *}" -v c="$lsb_codes" 'BEGIN { printf "%.4f", (a - b) / (2 * c) }')
echo "trim_lsb_mv = $trim_lsb_mv"

# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------
final_code() { awk -v k="$2" '$1 == "final" && $2 " " $3 == k { print $5 }' "$1" | tail -n 1; }

run_seed() {
  local seed=$1 base=seed$1
  local v0_zero v0_trained sequence_zero residual_trained name
  local slicer0 slicer1 sofs_code sofs_trained thr_code trim0 trim1
  netlist=$base.netlist.sp
  mismatch_netlist "$seed" "$netlist"

  full_deck "$base.full" "$dvt_sigma"
  run_deck "$base.full.sp" "point complete"
  points_of "$base.full.log" >"$base.points.txt"
  v0_zero=$(awk '$1 == "v0_zero" { print $2 * 1e3 }' "$base.points.txt")
  v0_trained=$(awk '$1 == "v0_trained" { print $2 * 1e3 }' "$base.points.txt")
  [[ -n $v0_zero && -n $v0_trained ]] || fail "no operating points for seed $seed"

  # trim sequence
  sequence_deck "$base.sequence" "$base.points.txt" "$seed"
  run_transient "$base.sequence.sp" "sequence complete"
  grep -q "^final sequence ends" "$base.sequence.log" || fail "stepper did not finish on seed $seed"
  slicer0=$(final_code "$base.sequence.log" "slicer ofs0")
  slicer1=$(final_code "$base.sequence.log" "slicer ofs1")
  sofs_code=$(awk '$1 == "final" && $2 == "sofs" { print $4 }' "$base.sequence.log")
  thr_code=$(awk '$1 == "final" && $2 == "thr" { print $4 }' "$base.sequence.log")
  sofs_trained=$(final_code "$base.sequence.log" "recentre sofs")
  trim0=$(final_code "$base.sequence.log" "recentre ofs0")
  trim1=$(final_code "$base.sequence.log" "recentre ofs1")
  for name in slicer0 slicer1 sofs_code sofs_trained thr_code trim0 trim1; do
    [[ -n ${!name} ]] || fail "no $name from the stepper on seed $seed"
  done
  decisions_of "$base.sequence.txt" >"$base.sequence.decisions"
  sequence_zero=$(awk 'NR == 2 { print $4 * 1e3 }' "$base.sequence.txt")

  # residual on the final codes
  local first=$quiet_cycles second
  second=$(( quiet_cycles + ramp_cycles + 3 ))
  residual_deck "$base.residual" "$base.points.txt" "$seed" "$trim0 $trim1 $sofs_trained $thr_code" "$dvt_sigma" \
    "$ramp_mv" "$ramp_cycles" "$sofs_code"
  run_transient "$base.residual.sp" "residual complete"
  residual_trained=$(awk '$1 == "v0_trained" && NF == 2 { print $2 * 1e3 }' "$base.residual.log")
  [[ -n $residual_trained ]] || fail "no trained operating point in $base.residual.log"
  decisions_of "$base.residual.txt" >"$base.residual.decisions"

  local quiet_from quiet_to even_level odd_level calibrated even_flip odd_flip mon_flip
  quiet_from=$(( $(edge_ps 1) - 20 ))
  quiet_to=$(( $(edge_ps "$first") - ui_ps - 20 ))
  even_level=$(level_between "$base.residual.decisions" even "$quiet_from" "$quiet_to") || fail "no quiet even decisions, seed $seed"
  odd_level=$(level_between "$base.residual.decisions" odd "$quiet_from" "$quiet_to") || fail "no quiet odd decisions, seed $seed"
  calibrated=$(level_between "$base.residual.decisions" mon $(( $(edge_ps $(( second - 1 ))) - 20 )) $(( $(edge_ps "$second") - ui_ps - 20 ))) \
    || fail "no quiet monitor decisions, seed $seed"
  even_flip=$(flip_between "$base.residual.decisions" even $(ramp_window "$first" "$ramp_cycles"))
  odd_flip=$(flip_between "$base.residual.decisions" odd $(ramp_window "$first" "$ramp_cycles"))
  mon_flip=$(flip_between "$base.residual.decisions" mon $(ramp_window "$second" "$monitor_cycles"))

  # A flip beyond the fine ramp is found again on a coarse one.
  if [[ $even_flip != *" 1" || $odd_flip != *" 1" ]]; then
    residual_deck "$base.coarse" "$base.points.txt" "$seed" "$trim0 $trim1 $sofs_trained $thr_code" "$dvt_sigma" \
      "$coarse_mv" "$coarse_cycles"
    run_transient "$base.coarse.sp" "residual complete"
    decisions_of "$base.coarse.txt" >"$base.coarse.decisions"
    [[ $even_flip == *" 1" ]] || even_flip=$(flip_between "$base.coarse.decisions" even $(ramp_window "$first" "$coarse_cycles"))
    [[ $odd_flip == *" 1" ]] || odd_flip=$(flip_between "$base.coarse.decisions" odd $(ramp_window "$first" "$coarse_cycles"))
  fi

  # one row per seed
  awk -v seed="$seed" -v s0="$slicer0" -v s1="$slicer1" -v sofs="$sofs_code" -v sofs_trained="$sofs_trained" -v thr="$thr_code" \
      -v t0="$trim0" -v t1="$trim1" -v z="$v0_zero" -v tr="$v0_trained" -v sz="$sequence_zero" -v rt="$residual_trained" \
      -v cal="$calibrated" -v el="$even_level" -v ol="$odd_level" -v ef="$even_flip" -v of="$odd_flip" -v mf="$mon_flip" \
      -v lsb="$trim_lsb_mv" '
    function residual(flip, level, r,  part) {
      if (flip == "outside") return "outside"
      if (flip == "") return "none"
      split(flip, part, " ")
      if (part[2] != 1) return "falling"
      return sprintf("%.3f", part[1] - level)
    }
    BEGIN {
      re = residual(ef, el); ro = residual(of, ol); rm = residual(mf, cal)
      ue = (re ~ /^-?[0-9.]+$/) ? sprintf("%.3f", substr(ef, 1, index(ef, " ") - 1) + t0 * lsb - tr) : "none"
      uo = (ro ~ /^-?[0-9.]+$/) ? sprintf("%.3f", substr(of, 1, index(of, " ") - 1) + t1 * lsb - tr) : "none"
      check = sqrt((z - sz) ^ 2); if (sqrt((tr - rt) ^ 2) > check) check = sqrt((tr - rt) ^ 2)
      printf "%4d %5d %5d %5d %5d %5d %5d %5d %9.3f %9.3f %8.4f %9s %9s %9s %9s %9s %8.3f %8.3f %8.3f\n",
             seed, s0, s1, sofs, sofs_trained, thr, t0, t1, z, tr, check, re, ro, rm, ue, uo, cal, el, ol
    }' >"$base.row"
}


pids=()
for (( seed = 1; seed <= seeds; seed++ )); do
  ( run_seed "$seed" ) &
  pids+=($!)
  if (( ${#pids[@]} >= jobs )); then
    wait "${pids[0]}" || fail "seed run failed (see $dir)"
    pids=("${pids[@]:1}")
  fi
done
for pid in "${pids[@]}"; do wait "$pid" || fail "seed run failed (see $dir)"; done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
{
  echo "# trim codes and offsets of the offset bench, corner $SIGNOFF_CORNER, dvt_sigma $dvt_sigma"
  echo "# seed: cal trims ofs0 ofs1, sofs at weight 0 and at the trained codes, thr, recentred ofs0 ofs1;"
  echo "# summing node (mV) weights 0 and trained at sofs 0;"
  echo "# reduced-deck check (mV); residual even odd, monitor zero, untrimmed estimate even odd (mV);"
  echo "# calibrated summing node, trained summing node at the even and odd instants (mV)"
  for (( seed = 1; seed <= seeds; seed++ )); do tr -s ' ' <"seed$seed.row" | sed 's/^ //'; done
} >offset_codes.txt

cat seed*.row | awk -v limit="$limit_code" -v check="$check_mv" -v reach="$coarse_mv" -v mreach="$monitor_ramp_mv" '
  function number(x) { return x ~ /^-?[0-9.]+$/ }
  function worse(value, seed, key) { if (value > best[key]) { best[key] = value; who[key] = seed } }
  {
    seed = $1
    for (i = 2; i <= 8; i++) if ($i == limit || $i == -limit) { at_limit[seed] = at_limit[seed] " " names[i - 1] }
    if ($11 > check) bad_check = bad_check " " seed
    worse($11, seed, "check")
    for (i = 12; i <= 13; i++) {
      if (number($i)) worse(sqrt($i * $i), seed, "trimmed")
      else { outside = outside " " seed; worse(reach, seed, "trimmed") }
    }
    if (number($14)) worse(sqrt($14 * $14), seed, "monitor"); else { monitor_outside = monitor_outside " " seed; worse(mreach, seed, "monitor") }
    for (i = 15; i <= 16; i++) if (number($i)) worse(sqrt($i * $i), seed, "untrimmed")
  }
  BEGIN { split("cal_ofs0 cal_ofs1 sofs trained_sofs thr ofs0 ofs1", names, " ") }
  END {
    printf "trimmed_max_mv = %.3f\n", best["trimmed"]
    printf "trimmed_worst_seed = %d\n", who["trimmed"]
    printf "untrimmed_max_mv = %.3f\n", best["untrimmed"]
    printf "untrimmed_worst_seed = %d\n", who["untrimmed"]
    printf "monitor_zero_max_mv = %.3f\n", best["monitor"]
    printf "monitor_zero_worst_seed = %d\n", who["monitor"]
    printf "reduced_deck_difference_max_mv = %.4f\n", best["check"]
    count = 0
    for (seed in at_limit) { count++; printf "seed %d ends at a trim limit:%s\n", seed, at_limit[seed] }
    printf "limit_seeds = %d\n", count
    if (outside != "") printf "data-slicer flips beyond the %d mV coarse ramp, counted as %d mV, seeds:%s\n", reach, reach, outside
    if (monitor_outside != "") printf "monitor flips beyond its %d mV ramp, counted as %d mV, seeds:%s\n", mreach, mreach, monitor_outside
    if (bad_check != "") { printf "reduced deck differs from the whole FFE by more than %s mV, seeds:%s\n", check, bad_check > "/dev/stderr"; exit 1 }
  }' >figures.txt || { cat figures.txt; fail "reduced deck check failed"; }
echo "seeds = $seeds"
cat figures.txt
echo "retried_decks = $(ls ./*.retried 2>/dev/null | wc -l)"
print_cpu_seconds
