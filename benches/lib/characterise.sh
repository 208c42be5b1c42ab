# ============================================================================
# characterise.sh  per-corner tables for the link model
# ============================================================================
# Sourced after bench.sh and runs.sh. Every function works in the current
# folder, which is the characterisation folder.

ui_ps=80
tx_start_ps=100
tx_scale=0.25            # pad within ±40 mV a side, small signal in every tap
record_ps=1200           # recorded span after the pulse
max_step_ps=8            # within 0.44 % of the peak of a 5 ps run at tt, 0.06 % rms

# Spacing codes shared by every corner, shortest first. Code 11 is under
# 20 ps at ss_hot, code 61 is over 40 ps at ff_cold, and the codes between
# keep every gap across 20 to 40 ps under 10 ps at every corner.
spacings=(11 25 28 45 61)

# Large-signal runs: a run of ones as long as the longest of PRBS7 at three
# fractions of the line amplitude, at one middle spacing. At ss_hot and full
# amplitude the peak over its linear value moves by about 0.01 between dly 11
# and 61, so one spacing serves all. Only the settled part of a run is used,
# so its record stops 150 ps after the run.
large_spacing=28
large_tx_scales=(0.5 0.75 1)
large_run_bits=7
large_after_ps=150

bisection_steps=10       # 0.5 mV from the ±256 mV bracket
bracket_mv=256
admittance_ghz=1         # summing node as R and C, within 1.5 % to 10 GHz at ss_hot

# ----------------------------------------------------------------------------
# Bookkeeping
# ----------------------------------------------------------------------------
# user and system time of finished children, from the output of times
child_cpu() {
  awk 'NR == 2 { total = 0
                 for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
                 printf "%.2f\n", total }' cpu.now
}

# The times builtin runs in this shell, because a subshell starts from zero.
timed() {
  local part=$1 before after; shift
  times >cpu.now; before=$(child_cpu)
  "$@"
  times >cpu.now; after=$(child_cpu)
  awk -v p="$part" -v a="$before" -v b="$after" 'BEGIN { printf "cpu_%s_s = %.1f\n", p, b - a }' | tee -a cpu.txt
}

# ngspice run with a .control block that echoes its marker at the end
simulate() {
  local deck=$1 marker=$2 base=${1%.sp}
  ngspice -b "$deck" >"$base.log" 2>&1 || fail "ngspice failed on $deck (see $PWD/$base.log)"
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small|no such' "$base.log"; then
    fail "ngspice reported an error on $deck (see $PWD/$base.log)"
  fi
  grep -q "^$marker" "$base.log" || fail "$deck did not finish (see $PWD/$base.log)"
}

# ----------------------------------------------------------------------------
# FFE driven by the transmitter alone
# ----------------------------------------------------------------------------
# per side: Thevenin source, 50 ohm, 200 fF pad, coupling capacitor, no channel
direct_transmitter() {
  cat <<END
Vtxp  txs_p 0 $1
Vtxn  txs_n 0 $2
Rtxp  txs_p txpad_p 50
Rtxn  txs_n txpad_n 50
Ctxp  txpad_p 0 200f
Ctxn  txpad_n 0 200f
Cacp  txpad_p pad_p $coupling_cap
Cacn  txpad_n pad_n $coupling_cap
END
}

# pulse of whole UIs with the bench edges, centred on its bit boundaries
pulse_source() {
  local sign=$1 scale=${2:-$tx_scale} bits=${3:-1}
  awk -v t0="$tx_start_ps" -v ui="$ui_ps" -v e="$tx_edge_ps" -v a="$tx_level" -v k="$scale" -v s="$sign" -v n="$bits" '
    BEGIN { v = a * k * s; w = n * ui
            printf "PWL(0 0 %gp 0 %gp %g %gp %g %gp 0)\n", t0 - e / 2, t0 + e / 2, v, t0 + w - e / 2, v, t0 + w + e / 2 }'
}

direct_fixture() {
  local title=$1 source_p=$2 source_n=$3
  echo "$title"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/spice/ffe.sp"
  echo ".options num_threads=1"
  supplies
  direct_transmitter "$source_p" "$source_n"
  code_sources
  ffe_instance
  slicer_loads
}

# Both data slicers and the monitor load the summing node as their input
# admittance with the clock low, which is all that a static slicer shows: the
# common-mode resistors to level_cm and the gate capacitance. Their transistors
# were a fifth of the devices of every FFE run. The resistors meet at a node of
# their own, as at level_cm, so they carry no common-mode current. The
# reference point comes before the loads are known, and without them its
# summing node moves by 0.001 mV at tt and ss_hot.
slicer_loads() {
  [[ -s summing.out ]] || return 0
  local resistance capacitance
  resistance=$(value load_kohm summing.out)
  capacitance=$(value load_ff summing.out)
  echo "Rload_p sum_p load_cm ${resistance}k"
  echo "Rload_n sum_n load_cm ${resistance}k"
  echo "Cload_p sum_p 0 ${capacitance}f"
  echo "Cload_n sum_n 0 ${capacitance}f"
}

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------
# A plain start on the FFE needs gmin stepping, about 500 iterations, and so
# do node sets even one weight LSB off, because the switched unit gates start
# on the wrong rail. So the FFE is solved once at code 0, every other VTGA or
# offset DAC code is solved on its block alone at the port voltages of that
# point, and the block's voltages are patched into the node sets.
reference_point() {
  w=(0 0 0 0); dly=0; sofs=0
  rm -f summing.out
  {
    direct_fixture "reference operating point, direct transmitter" "dc 0" "dc 0"
    echo "Isum_p 0 sum_p dc 0 ac 1"
    echo "Isum_n 0 sum_n dc 0 ac 1 180"
    echo ".control"
    echo "op"
    echo "print all > reference.txt"
    echo "ac lin 1 ${admittance_ghz}g ${admittance_ghz}g"
    echo "let y = 2 / (v(sum_p) - v(sum_n))"
    echo "let g = real(y)"
    echo "let b = imag(y)"
    echo "echo summing_admittance \$&g \$&b"
    echo "echo reference complete"
    echo ".endc"
    echo ".end"
  } >reference.sp
  simulate reference.sp "reference complete"
  awk '$1 == "summing_admittance" && NF == 3 { found = 1 } END { exit !found }' reference.log \
    || fail "no summing-node admittance in $PWD/reference.log"
  local net
  for net in sum_p sum_n xffe.ib_sum xffe.tap{0,1,2,3}_{p,n} xffe.ib_vtga{0,1,2,3}; do
    awk -v n="$net" '$1 == n && $2 == "=" { found = 1 } END { exit !found }' reference.txt \
      || fail "no $net in the reference operating point"
  done
}

# Input admittance of a data slicer and of the monitor, each alone with the
# clock low at the summing-node common mode, per side of a differential drive.
# The FFE's own admittance at the summing node comes from the reference point.
slicer_inputs() {
  local cm
  cm=$(reference_common_mode)
  {
    echo "slicer input admittance at the summing-node common mode"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".options num_threads=1 rshunt=1e10"
    echo "Vdd   vdd  0 {vdd}"
    echo "Vin_p in_p 0 dc $cm ac 1"
    echo "Vin_n in_n 0 dc $cm ac 1 180"
    echo "Vmon_p mon_p 0 dc $cm ac 1"
    echo "Vmon_n mon_n 0 dc $cm ac 1 180"
    echo "xslicer  in_p  in_n  0 0 0 0 0 0 0 0 q qb vdd 0 slicer"
    echo "xmonitor mon_p mon_n 0 0 0 0 0 0 0 m mb vdd 0 monitor_slicer"
    echo ".control"
    echo "op"
    echo "ac lin 1 ${admittance_ghz}g ${admittance_ghz}g"
    echo "let g = real(-i(vin_p))"
    echo "let b = imag(-i(vin_p))"
    echo "let h = real(-i(vmon_p))"
    echo "let m = imag(-i(vmon_p))"
    echo "echo slicer_admittance \$&g \$&b \$&h \$&m"
    echo "echo slicer inputs complete"
    echo ".endc"
    echo ".end"
  } >slicer_inputs.sp
  simulate slicer_inputs.sp "slicer inputs complete"
  awk -v f="${admittance_ghz}e9" '
    $1 == "summing_admittance" && NF == 3 { g = $2; b = $3 }
    $1 == "slicer_admittance" && NF == 5 { sg = $2; sb = $3; mg = $4; mb = $5 }
    END {
      w = 2 * 3.14159265358979 * f
      if (!(g > 0) || !(b > 0) || !(sg > 0) || !(sb > 0) || !(mg > 0) || !(mb > 0)) exit 1
      printf "slicer_input_kohm = %.2f\nslicer_input_ff = %.3f\n", 1e-3 / sg, sb / w * 1e15
      printf "monitor_input_kohm = %.2f\nmonitor_input_ff = %.3f\n", 1e-3 / mg, mb / w * 1e15
      printf "load_kohm = %.3f\nload_ff = %.3f\n", 1e-3 / (2 * sg + mg), (2 * sb + mb) / w * 1e15
      printf "summing_source_ohm = %.1f\nsumming_source_ff = %.2f\n", 1 / (g + sg + mg), (b + sb + mb) / w * 1e15
    }' reference.log slicer_inputs.log >summing.out || fail "no summing-node admittance or slicer inputs (see $PWD/reference.log, $PWD/slicer_inputs.log)"
}

# voltage of one FFE net at the reference point
reference_value() {
  awk -v n="$1" '$1 == n && $2 == "=" { print $3 }' reference.txt
}

# summing-node common mode at the reference point
reference_common_mode() {
  awk -v p="$(reference_value sum_p)" -v n="$(reference_value sum_n)" 'BEGIN { printf "%.5f", (p + n) / 2 }'
}

block_deck() {
  echo "$1, blocks at the reference ports"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".options num_threads=1 rshunt=1e10"
  echo "Vdd   vdd   0 {vdd}"
  echo "Vsump sum_p 0 $(reference_value sum_p)"
  echo "Vsumn sum_n 0 $(reference_value sum_n)"
}

vtga_alone() {
  local k=$1
  echo "Vin${k}p in${k}_p 0 $(reference_value "xffe.tap${k}_p")"
  echo "Vin${k}n in${k}_n 0 $(reference_value "xffe.tap${k}_n")"
  echo "Vbias$k bias$k 0 $(reference_value "xffe.ib_vtga$k")"
  bus_sources "w${k}_" $(sign_magnitude 15 5)
  echo "xvtga$k in${k}_p in${k}_n sum_p sum_n w${k}_4 w${k}_3 w${k}_2 w${k}_1 w${k}_0 vdd bias$k vdd 0 vtga"
}

alter_code() {
  local name=$1 code=$2 width=$3 bits b
  bits=($(sign_magnitude "$code" "$width"))
  for (( b = 0; b < width; b++ )); do
    echo "alter v$name$(( width - 1 - b )) = $(awk -v v="$SIGNOFF_VDD" -v b="${bits[b]}" 'BEGIN { print v * b }')"
  done
}

# each tap at +15 (block_taps.txt), VTGA0 at every code (block_w0_CODE.txt),
# and the offset DAC at -31 and +31 (block_sofs_CODE.txt)
block_points() {
  local code
  {
    block_deck "taps at +15"
    vtga_alone 0; vtga_alone 1; vtga_alone 2; vtga_alone 3
    echo ".control"
    echo "op"
    echo "print all > block_taps.txt"
    echo "echo blocks complete"
    echo ".endc"
    echo ".end"
  } >block_taps.sp
  simulate block_taps.sp "blocks complete"
  {
    block_deck "VTGA0 codes"
    vtga_alone 0
    echo ".control"
    for (( code = -15; code <= 15; code++ )); do
      alter_code w0_ "$code" 5
      echo "op"
      echo "print all > block_w0_$code.txt"
    done
    echo "echo blocks complete"
    echo ".endc"
    echo ".end"
  } >block_w0.sp
  simulate block_w0.sp "blocks complete"
  {
    block_deck "offset DAC codes"
    echo "Vbias bias 0 $(reference_value xffe.ib_sum)"
    bus_sources sofs $(sign_magnitude 0 6)
    echo "xsum sum_p sum_n vdd vdd vdd vdd sofs5 sofs4 sofs3 sofs2 sofs1 sofs0 bias vdd 0 sum_load"
    echo ".control"
    for code in -31 31; do
      alter_code sofs "$code" 6
      echo "op"
      echo "print all > block_sofs_$code.txt"
    done
    echo "echo blocks complete"
    echo ".endc"
    echo ".end"
  } >block_sofs.sp
  simulate block_sofs.sp "blocks complete"
}

# Node sets for one dly code from the reference point, with one block taken
# from its own point. Each interpolation bit moves a unit cell of the delay
# lines from the fast to the slow path, so those cells swap their voltages.
nodesets() {
  local code=$1 instance=${2:-} patch=${3:-}
  awk -v code="$code" -v instance="$instance" '
    $2 != "=" || $1 ~ /#|branch/ { next }
    FILENAME == "reference.txt" {
      if ($1 ~ /^(vdd|vbsup|txs_[pn])$/ || $1 ~ /^(w[0-3]_[0-4]|dly[0-5]|tap_en[0-3]|sofs[0-5]|ofs[eo][0-5]|thr[0-5]|cal)$/) next
      value[$1] = $3; order[++n] = $1; next
    }
    index($1, instance ".") == 1 { patch["xffe." $1] = $3; patched++ }
    END {
      if (!n || (instance != "" && !patched)) exit 1
      for (name in patch) if (name in value) value[name] = patch[name]
      for (i = 1; i <= n; i++) {
        name = order[i]; out = value[name]
        if (match(name, /u[fs][0-3](_s[pn])?$/)) {
          bit = substr(name, RSTART + 2, 1) + 0
          if (int(code / 2 ^ bit) % 2) {
            other = substr(name, 1, RSTART) (substr(name, RSTART + 1, 1) == "f" ? "s" : "f") substr(name, RSTART + 2)
            if (other in value) out = value[other]
          }
        }
        printf ".nodeset v(%s)=%s\n", name, out
      }
    }' reference.txt ${patch:+"$patch"} || fail "no node sets for dly $code${instance:+ and $instance}"
}

# summing-node differential at sofs -31, 0 and +31
sofs_points() {
  local code
  for code in -31 31; do
    w=(0 0 0 0); dly=0; sofs=$code
    {
      direct_fixture "offset DAC at $code, direct transmitter" "dc 0" "dc 0"
      nodesets 0 xsum "block_sofs_$code.txt"
      echo ".control"
      echo "op"
      echo "let d = v(sum_p) - v(sum_n)"
      echo "echo sofs $code \$&d"
      echo "echo sofs complete"
      echo ".endc"
      echo ".end"
    } >"sofs_$code.sp"
    simulate "sofs_$code.sp" "sofs complete"
  done
  { echo "sofs 0 $(awk -v p="$(reference_value sum_p)" -v n="$(reference_value sum_n)" 'BEGIN { print p - n }')"
    cat sofs_-31.log sofs_31.log; } | awk '$1 == "sofs" && NF == 3 { d[$2] = $3 * 1000; n++ }
    END { if (n != 3) exit 1
          printf "sofs_lsb_mv = %.4f\n", (d[31] - d[-31]) / 62
          printf "sofs_zero_mv = %.3f\n", d[0] }' >sofs.out || fail "offset DAC points incomplete"
}

# ----------------------------------------------------------------------------
# Tap responses
# ----------------------------------------------------------------------------
tap_deck() {
  local spacing=$1 k=$2
  w=(0 0 0 0); w[k]=15; dly=$spacing; sofs=0
  direct_fixture "tap $k response at dly $spacing, direct transmitter" "$(pulse_source 1)" "$(pulse_source -1)"
  nodesets "$spacing" "xvtga$k" block_taps.txt
  echo ".control"
  echo "set filetype=ascii"
  echo "tran 1p $(( tx_start_ps + ui_ps + record_ps ))p 0 ${max_step_ps}p"
  echo "write tap_s${spacing}_k${k}.raw v(sum_p) v(sum_n) v(pad_p) v(pad_n)"
  echo "echo tap complete"
  echo ".endc"
  echo ".end"
}

# The cursor path does not pass a delay line, so tap 0 runs once and is
# written under every spacing.
tap_responses() {
  local spacing k first=${spacings[0]}
  for spacing in "${spacings[@]}"; do
    for k in 0 1 2 3; do
      if (( k == 0 )) && [[ $spacing != "$first" ]]; then
        cp "tap_s${first}_k0.raw" "tap_s${spacing}_k0.raw"
        continue
      fi
      tap_deck "$spacing" "$k" >"tap_s${spacing}_k${k}.sp"
      simulate "tap_s${spacing}_k${k}.sp" "tap complete"
    done
  done
}

# tap k alone at +15 driven by the run, read against the small-signal record
# of the same spacing
large_deck() {
  local k=$1 scale=$2 name=$3
  w=(0 0 0 0); w[k]=15; dly=$large_spacing; sofs=0
  direct_fixture "tap $k, run of $large_run_bits ones at $scale of the line amplitude, dly $large_spacing, direct transmitter" \
    "$(pulse_source 1 "$scale" "$large_run_bits")" "$(pulse_source -1 "$scale" "$large_run_bits")"
  nodesets "$large_spacing" "xvtga$k" block_taps.txt
  echo ".control"
  echo "set filetype=ascii"
  echo "tran 1p $(( tx_start_ps + large_run_bits * ui_ps + large_after_ps ))p 0 ${max_step_ps}p"
  echo "write $name.raw v(sum_p) v(sum_n) v(pad_p) v(pad_n)"
  echo "echo large complete"
  echo ".endc"
  echo ".end"
}

large_runs() {
  local k scale name
  for scale in "${large_tx_scales[@]}"; do
    for k in 0 1 2 3; do
      name=large_a$(awk -v s="$scale" 'BEGIN { printf "%.0f", 100 * s }')_k$k
      large_deck "$k" "$scale" "$name" >"$name.sp"
      simulate "$name.sp" "large complete"
    done
  done
}

compression_fit() {
  "$root/build/model/link/hl_link" compression --char "$PWD" >compression.out 2>compression.err \
    || fail "compression fit failed (see $PWD/compression.err)"
  cat compression.out
}

# time, summing-node and pad differentials from an ASCII raw file
raw_columns() {
  awk '
    $1 == "No." && $2 == "Variables:" { count = $3 }
    $1 == "Variables:" { section = 1; next }
    $1 == "Values:" { section = 2; next }
    section == 1 { column[$2] = $1; next }
    section == 2 {
      if (NF == 2) { slot = 0; value[0] = $2 } else value[++slot] = $1
      if (slot == count - 1)
        print value[0], value[column["v(sum_p)"]] - value[column["v(sum_n)"]], value[column["v(pad_p)"]] - value[column["v(pad_n)"]]
    }' "$1"
}

# Delay of each spacing from the half-area instants of the tap pulses, as the
# mean over the three lines. The window closes before the coupling
# capacitor's tail, which would otherwise pull every instant late.
spacing_table() {
  local spacing k
  for spacing in "${spacings[@]}"; do
    for k in 0 3; do
      raw_columns "tap_s${spacing}_k${k}.raw" | awk -v k="$k" -v stop="$(( tx_start_ps + ui_ps + 500 ))e-12" '
        $1 <= stop {
          if (n) area += ($1 - t) * (v + $2) / 2
          t = $1; v = $2; time[++n] = t; sum[n] = area
        }
        END {
          if (area <= 0) exit 1
          for (i = 2; i <= n; i++) if (sum[i] >= area / 2) {
            printf "%d %.4f\n", k, (time[i - 1] + (time[i] - time[i - 1]) * (area / 2 - sum[i - 1]) / (sum[i] - sum[i - 1])) * 1e12
            exit
          }
        }' || fail "no half-area instant in tap_s${spacing}_k${k}.raw"
    done | awk -v s="$spacing" '{ t[$1] = $2 } END { printf "%d %.2f\n", s, (t[3] - t[0]) / 3 }'
  done >spacing.txt
  [[ $(wc -l <spacing.txt) -eq ${#spacings[@]} ]] || fail "spacing table incomplete"
}

# ----------------------------------------------------------------------------
# Weight table
# ----------------------------------------------------------------------------
# VTGA0 from pad to summing node at 100 MHz for every code, written for all
# four taps, as the lane bench's own table is
weight_point() {
  local code=$1
  w=("$code" 0 0 0); dly=0; sofs=0
  {
    direct_fixture "weight code $code, direct transmitter" "dc 0 ac 0.5" "dc 0 ac 0.5 180"
    nodesets 0 xvtga0 "block_w0_$code.txt"
    echo ".control"
    echo "ac lin 1 100meg 100meg"
    echo "let g = real((v(sum_p) - v(sum_n)) / (v(pad_p) - v(pad_n)))"
    echo "echo weight $code \$&g"
    echo "echo weight complete"
    echo ".endc"
    echo ".end"
  } >"weight_$code.sp"
  simulate "weight_$code.sp" "weight complete"
}

weight_table() {
  local code
  for (( code = -15; code <= 15; code++ )); do weight_point "$code"; done
  for (( code = -15; code <= 15; code++ )); do cat "weight_$code.log"; done | awk '$1 == "weight" && NF == 3 { gain[$2] = $3; n++ }
       END { if (n != 31) exit 1
             for (k = 0; k < 4; k++) for (c = -15; c <= 15; c++) print k, c, gain[c] }' >weights.txt \
    || fail "weight table incomplete"
}

# ----------------------------------------------------------------------------
# Data-slicer trim and monitor threshold
# ----------------------------------------------------------------------------
# Both slicers at codes -31, 0 and +31 see a DC input at the summing-node
# common mode, and each input is bisected to the level where the decision
# changes. The trim is minus that level, and the threshold is that level.
# The first run solves the operating point that later runs start from.
slicer_deck() {
  local name=$1 point=$2; shift 2
  awk -v header="$SIGNOFF_HEADER" -v netlist="$SIGNOFF_NETLIST" -v nodesets="$PWD/slicer_start.sp" -v cm="$cm" \
      -v resistance="$source_ohm" -v capacitance="${source_ff}f" -v point="$point" -v inputs="$*" '
    BEGIN { split(inputs, d, " ") }
    { gsub(/@HEADER@/, header); gsub(/@NETLIST@/, netlist); gsub(/@NODESETS@/, nodesets); gsub(/@CM@/, cm)
      gsub(/@RSUM@/, resistance); gsub(/@CSUM@/, capacitance); gsub(/@OPERATING_POINT@/, point)
      for (i = 1; i <= 6; i++) gsub("@D" i "@", d[i] "m")
      print }' "$root/benches/decks/slicer_threshold.sp" >"$name.sp"
}

# decisions of the six slicers, in deck order
slicer_decisions() {
  local base=${1%.sp}
  simulate "$1" "decisions complete"
  awk -v h="$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" '
    $1 ~ /^q[1-6]$/ && $2 == "=" { q[substr($1, 2)] = ($3 > h) ? 1 : 0 }
    END { for (i = 1; i <= 6; i++) { if (!(i in q)) exit 1; printf "%d%s", q[i], (i < 6) ? " " : "\n" } }' "$base.log" \
    || fail "decisions missing in $PWD/$base.log"
}

# Each slicer is driven through the summing node's own resistance and
# capacitance per side at the reference point, with the other two slicers on
# it and without its own input, so its kickback settles as it does on the FFE.
slicer_steps() {
  local low=() high=() middle=() decisions=() point step i source_ohm source_ff
  cm=$(reference_common_mode)
  source_ohm=$(value summing_source_ohm summing.out)
  source_ff=$(value summing_source_ff summing.out)
  : >slicer_start.sp
  for i in 0 1 2 3 4 5; do low[i]=-$bracket_mv; high[i]=$bracket_mv; done
  for (( step = 1; step <= bisection_steps; step++ )); do
    for i in 0 1 2 3 4 5; do middle[i]=$(awk -v a="${low[i]}" -v b="${high[i]}" 'BEGIN { printf "%.5f", (a + b) / 2 }'); done
    point=""
    (( step == 1 )) && point='op\nprint all > slicer_point.txt'
    slicer_deck "slicer_$step" "$point" "${middle[@]}"
    decisions=($(slicer_decisions "slicer_$step.sp"))
    if (( step == 1 )); then
      awk '$2 == "=" && $1 !~ /#|branch|drive_[pn]$/ && $1 !~ /^(vdd|clock_source)$/ { printf ".nodeset v(%s)=%s\n", $1, $3 }' \
        slicer_point.txt >slicer_start.sp
      [[ -s slicer_start.sp ]] || fail "no slicer operating point"
    fi
    for i in 0 1 2 3 4 5; do
      if (( decisions[i] )); then high[i]=${middle[i]}; else low[i]=${middle[i]}; fi
    done
  done

  # a level that never left the bracket ends at its edge
  for i in 0 1 2 3 4 5; do echo "${low[i]} ${high[i]}"; done | awk -v edge="$bracket_mv" '
    { if ($1 <= -edge || $2 >= edge) outside = 1; level[NR] = ($1 + $2) / 2 }
    END {
      if (NR != 6 || outside) exit 1
      printf "trim_lsb_mv = %.4f\n", (level[1] - level[3]) / 62
      printf "trim_min_mv = %.2f\n", -level[1]
      printf "trim_zero_mv = %.2f\n", -level[2]
      printf "trim_max_mv = %.2f\n", -level[3]
      printf "thr_lsb_mv = %.4f\n", (level[6] - level[4]) / 62
      printf "thr_min_mv = %.2f\n", level[4]
      printf "thr_zero_mv = %.2f\n", level[5]
      printf "thr_max_mv = %.2f\n", level[6]
    }' >slicers.out || fail "a slicer level lies outside ±$bracket_mv mV"
}

# ----------------------------------------------------------------------------
# Sampling instant, parameters and monitor table
# ----------------------------------------------------------------------------
sampling_instant() {
  bash "$root/benches/sampling.sh" "$PWD/sampling" >sampling.out || fail "sampling characterisation failed"
  value sampling_instant_ps sampling.out >/dev/null
}

params_file() {
  {
    echo "ui_ps = $ui_ps"
    echo "tx_start_ps = $tx_start_ps"
    echo "tx_scale = $tx_scale"
    echo "sampling_instant_ps = $(value sampling_instant_ps sampling.out)"
    cat slicers.out summing.out
    grep '^sofs_lsb_mv ' sofs.out
    echo "spacings = $(IFS=,; echo "${spacings[*]}")"
    echo "large_spacing = $large_spacing"
    echo "large_tx_scales = $(IFS=,; echo "${large_tx_scales[*]}")"
    echo "large_run_bits = $large_run_bits"
    echo "corner = ${SIGNOFF_CORNER:?}"
  } >params.txt
}

monitor_table() {
  bash "$root/benches/monitor.sh" table "$PWD" || fail "benches/monitor.sh table failed"
  [[ -s monitor.txt ]] || fail "no monitor.txt from benches/monitor.sh table"
}
