# ============================================================================
# runs.sh  characterisation, FFE and lane runs
# ============================================================================
# Sourced by lane.sh after bench.sh.

response_ps=1300         # recorded span of each tap response after the pulse
tap_step_ps=5            # within 0.21 % of the peak of a 2 ps run, tt

static_slicer_loads() {
  cat <<END
xload_even sum_p sum_n 0 0 0 0 0 0 0 0 load_q0 load_qb0 vdd 0 slicer
xload_odd  sum_p sum_n 0 0 0 0 0 0 0 0 load_q1 load_qb1 vdd 0 slicer
xload_mon  sum_p sum_n 0 0 0 0 0 0 0 load_q2 load_qb2 vdd 0 monitor_slicer
END
}

ffe_instance() {
  echo "xffe pad_p pad_n sum_p sum_n"
  code_nets
  echo "+ ibias_in vdd 0 ffe"
}

# ----------------------------------------------------------------------------
# Tap responses: one pulse, tap k alone at +15
# ----------------------------------------------------------------------------
characterise_taps() {
  local spacing k
  mkdir -p taps
  echo 1 >taps/pulse.bits
  for spacing in "$@"; do
    for k in 0 1 2 3; do
      if (( k == 0 )) && [[ $spacing != "$1" ]]; then
        cp "taps/tap_s${1}_k0.raw" "taps/tap_s${spacing}_k0.raw"
        continue
      fi
      w=(0 0 0 0); w[k]=15; dly=$spacing
      {
        echo "tap $k response at dly $spacing"
        deck_includes
        supplies
        transmitter "$(pwl taps/pulse.bits 1)" "$(pwl taps/pulse.bits -1)"
        code_sources
        ffe_instance
        static_slicer_loads
        echo ".save v(sum_p) v(sum_n)"
        echo ".tran 1p $(( tx_start_ps + line_delay_ps + response_ps ))p 0 ${tap_step_ps}p"
        echo ".end"
      } >"taps/tap_s${spacing}_k${k}.sp"
      (cd taps && run_spice "tap_s${spacing}_k${k}.sp")
    done
  done
}

# ----------------------------------------------------------------------------
# Reference operating point, reused as node sets
# ----------------------------------------------------------------------------
# Each code change needs a new operating point, and from a cold start every one
# goes through gmin stepping. Starting from one solved point is several times
# faster.
ffe_ac_fixture() {
  deck_includes
  supplies
  transmitter "dc 0 ac 0.5" "dc 0 ac 0.5 180"
  code_sources
  ffe_instance
  static_slicer_loads
}

reference_nodesets() {
  {
    echo "reference operating point"
    ffe_ac_fixture
    echo ".control"
    echo "op"
    echo "print all > reference.txt"
    echo "echo reference complete"
    echo ".endc"
    echo ".end"
  } >reference.sp
  ngspice -b reference.sp >reference.log 2>&1 || fail "ngspice failed on reference.sp"
  grep -q "^reference complete" reference.log || fail "reference operating point did not complete"
  awk '$2 == "=" && $1 !~ /#|^(vdd|vbsup|txs_[pn])$/ && $1 !~ /^(w[0-3]_[0-4]|dly[0-5]|tap_en[0-3]|sofs[0-5]|ofs[eo][0-5]|thr[0-5]|cal)$/ {
         printf ".nodeset v(%s)=%s\n", $1, $3 }' reference.txt >nodesets.sp
  [[ -s nodesets.sp ]] || fail "no node sets from the reference operating point"
}

# ----------------------------------------------------------------------------
# Weight table: pad to summing node gain of VTGA0 at 100 MHz for every code
# ----------------------------------------------------------------------------
# The four VTGAs are one circuit at one input common mode, so the table of
# VTGA0 serves every tap. It is the characterisation's table, whose blocks are
# solved alone and patched into the node sets, because on the whole FFE every
# code went through gmin stepping. Both agree within 0.02 % at tt.
weight_points() {
  mkdir -p taps/weights
  (
    source "$root/benches/lib/characterise.sh"
    cd taps/weights
    reference_point
    slicer_inputs
    block_points
    weight_table
  )
  cp taps/weights/weights.txt taps/weights.txt
}

# ----------------------------------------------------------------------------
# FFE and data slicers on the long channel
# ----------------------------------------------------------------------------
ffe_bits=160
ffe_step_ps=4            # eye within 0.02 mV and 0.001 UI of a 2 ps run at tt

# supply current of the FFE alone and the summing common mode in one mode;
# the currents come from the AC analysis's own operating point, kept as op1
ffe_operating_point() {
  local name=$1
  {
    echo "ffe operating point, $name"
    deck_includes
    echo ".options rshunt=1e10 keepopinfo"
    echo "Vdd vdd 0 {vdd}"
    echo "Vffe vffe 0 {vdd}"
    echo "Vbsup vbsup 0 {vdd}"
    echo "Ibias vbsup ibias_in 100u"
    echo "Rbias vbsup ibias_in 1Meg"
    transmitter "dc 0 ac 0.5" "dc 0 ac 0.5 180"
    code_sources
    echo "xffe pad_p pad_n sum_p sum_n"
    code_nets
    echo "+ ibias_in vffe 0 ffe"
    static_slicer_loads
    cat nodesets.sp
    echo ".control"
    echo "ac lin 1 100meg 100meg"
    echo "let g = real((v(sum_p) - v(sum_n)) / (v(pad_p) - v(pad_n)))"
    echo "echo cursor_gain \$&g"
    echo "setplot op1"
    echo "let i_ffe = -i(vffe) - i(vbsup)"
    echo "let cm = (v(sum_p) + v(sum_n)) / 2"
    echo "echo ffe_current \$&i_ffe"
    echo "echo sum_cm \$&cm"
    echo ".endc"
    echo ".end"
  } >"op_$name.sp"
  ngspice -b "op_$name.sp" >"op_$name.log" 2>"op_$name.err" || fail "ngspice failed on op_$name.sp"
  grep -Eiq '^(error|fatal)' "op_$name.err" "op_$name.log" && fail "ngspice reported an error on op_$name.sp"
  awk -v n="$name" '$1 == "cursor_gain" || $1 == "ffe_current" || $1 == "sum_cm" { print $1 "_" n, "=", $2 }' "op_$name.log" >"op_$name.out"
  [[ $(wc -l <"op_$name.out") -eq 3 ]] || fail "operating point $name incomplete"
  cat "op_$name.out"
}

run_ffe() {
  "$bin/measure/hl_measure" prbs7 --count "$ffe_bits" >ffe.bits
  {
    echo "ffe and slicers on the long channel"
    deck_includes
    supplies
    transmitter "$(pwl ffe.bits 1)" "$(pwl ffe.bits -1)"
    code_sources
    bench_clock clk_d0 "$clock_ps"
    bench_clock clk_d180 "$(( clock_ps + ui_ps ))"
    ffe_instance
    slicer_pair
    echo ".save v(sum_p) v(sum_n) v(d_even) v(d_odd) i(vdd) i(vbsup)"
    echo ".tran 1p $(( tx_start_ps + (ffe_bits + 2) * ui_ps + line_delay_ps ))p 0 ${ffe_step_ps}p"
    echo ".end"
  } >ffe.sp
  run_spice ffe.sp
  measure_eye ffe.raw "v(sum_p)" "v(sum_n)" ffe.bits eye
  cat eye.out
  current_ratio
}

# four-tap and two-tap points with the cursor alone, at the present dly
current_ratio() {
  local saved=("${w[@]}")
  w=(15 0 0 0)
  ffe_operating_point four >/dev/null
  tap_en=0011
  ffe_operating_point two >/dev/null
  w=("${saved[@]}"); tap_en=1111
  cat op_four.out op_two.out
  awk '$1 == "ffe_current_four" { four = $3 } $1 == "ffe_current_two" { two = $3 }
       END { if (four <= 0) exit 1; printf "current_ratio_two_tap = %.4f\n", two / four }' op_four.out op_two.out \
    || fail "four-tap FFE current not positive"
}

# eye at the data-slicer input over the settled bits
measure_eye() {
  local raw=$1 pos=$2 neg=$3 bits=$4 prefix=$5 count
  count=$(wc -l <"$bits")
  "$bin/measure/hl_measure" eye "$raw" --pos "$pos" --neg "$neg" --ui "$ui" --bits "$bits" \
    --from "$(( tx_start_ps + settle_bits * ui_ps ))e-12" \
    --to "$(( tx_start_ps + count * ui_ps ))e-12" >"$prefix.out" || fail "eye measurement failed on $raw"
}

# ----------------------------------------------------------------------------
# Whole lane on transistors
# ----------------------------------------------------------------------------
lane_step_ps=3           # eye within 0.09 mV, energy within 0.01 % of a 2 ps run at tt

# The monitor sits where the training left it (mon_ph, mon_fine, mon_edge and
# thr), and phase0 crosses half the supply at monitor_ps, or with clk_d0.
run_lane() {
  "$bin/measure/hl_measure" prbs7 --count "$lane_bits" >lane.bits
  {
    echo "whole lane, PRBS7 over the long channel"
    deck_includes
    supplies
    echo ".options klu"      # same bits, eye and energy at tt as the default solver, about a quarter less CPU
    transmitter "$(pwl lane.bits 1)" "$(pwl lane.bits -1)"
    code_sources
    bench_clock clk_d0 "$clock_ps"
    bench_clock clk_d180 "$(( clock_ps + ui_ps ))"
    monitor_phases "${monitor_ps:-$clock_ps}"
    monitor_code_sources
    echo "Vrsts rst_s 0 PWL(0 {vdd} 1n {vdd} 1.02n 0)"
    echo "Rrsts rst_s rst 50"
    echo "xlane pad_p pad_n clk_d0 clk_d180"
    echo "+ phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0 ibias_in rst"
    code_nets
    echo "+ cal ofse5 ofse4 ofse3 ofse2 ofse1 ofse0 ofso5 ofso4 ofso3 ofso2 ofso1 ofso0"
    echo "+ thr5 thr4 thr3 thr2 thr1 thr0 ph2 ph1 ph0 fine3 fine2 fine1 fine0 edge"
    echo "+ q7 q6 q5 q4 q3 q2 q1 q0 clk_word mon_bit vdd 0 lane"
    local bit
    for bit in 0 1 2 3 4 5 6 7; do echo "Cq$bit q$bit 0 1f"; done
    echo "Cword clk_word 0 2f"
    echo "Cbit mon_bit 0 1f"
    echo ".save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(clk_word) v(mon_bit)"
    echo ".save v(xlane.sum_p) v(xlane.sum_n) v(xlane.clk_mon) v(clk_d0) v(phase0) i(vdd) i(vbsup)"
    echo ".tran 1p $(( tx_start_ps + lane_bits * ui_ps + line_delay_ps ))p 0 ${lane_step_ps}p"
    echo ".end"
  } >lane.sp
  run_spice lane.sp

  "$bin/measure/hl_measure" bits lane.raw --bits lane.bits --settle-bits "$settle_bits" --latency-min -40 --latency-max 80 \
    --vdd "$SIGNOFF_VDD" >bits.out || fail "bit comparison failed"
  cat bits.out
  measure_eye lane.raw "v(xlane.sum_p)" "v(xlane.sum_n)" lane.bits eye
  cat eye.out

  # distance from the transistor eye centre to the data slicers' decision
  awk -v c="$clock_ps" -v s="$sampling_ps" -v u="$ui_ps" '$1 == "eye_centre_ps" {
        d = c + s - $3; while (d >= u / 2) d -= u; while (d < -u / 2) d += u
        printf "centre_offset_ps = %.1f\n", d }' eye.out
  "$bin/measure/hl_measure" energy lane.raw --supply "$SIGNOFF_VDD:i(vdd)" --supply "$SIGNOFF_VDD:i(vbsup)" \
    --from "$(( tx_start_ps + settle_bits * ui_ps ))e-12" --to "$(( tx_start_ps + lane_bits * ui_ps ))e-12" \
    --ui "$ui" >energy.out || fail "energy measurement failed"
  cat energy.out

  # model on the same bits and codes
  "$bin/link/hl_link" wave --char char --channel long --line-delay-ps "$line_delay_ps" --spacing "$dly" \
    --codes train.out --bits lane.bits --ui "$ui" --pulse-start-ps "$tx_start_ps" --out model.raw \
    || fail "model waveform failed"
  measure_eye model.raw "v(sum_p)" "v(sum_n)" lane.bits model_eye
  awk '
    FILENAME == "eye.out"       { lane[$1] = $3 }
    FILENAME == "model_eye.out" { model[$1] = $3 }
    END {
      if (lane["eye_height_mv"] <= 0 || lane["eye_width_ui"] <= 0) { print "model_height_error_pct = 100"; print "model_width_error_pct = 100"; exit }
      printf "model_eye_height_mv = %.2f\nmodel_eye_width_ui = %.4f\n", model["eye_height_mv"], model["eye_width_ui"]
      printf "model_height_error_pct = %.2f\n", 100 * sqrt((model["eye_height_mv"] - lane["eye_height_mv"])^2) / lane["eye_height_mv"]
      printf "model_width_error_pct = %.2f\n", 100 * sqrt((model["eye_width_ui"] - lane["eye_width_ui"])^2) / lane["eye_width_ui"]
    }' eye.out model_eye.out

  # level at the first and last bit of the longest run, where the FFE's
  # low-frequency response shows
  awk '
    FILENAME == "eye.out"       { lane[$1] = $3 }
    FILENAME == "model_eye.out" { model[$1] = $3 }
    END {
      printf "run_bits = %d\n", lane["eye_run_bits"]
      printf "run_first_mv = %.2f\nrun_last_mv = %.2f\n", lane["eye_run_first_mv"], lane["eye_run_last_mv"]
      printf "model_run_first_mv = %.2f\nmodel_run_last_mv = %.2f\n", model["eye_run_first_mv"], model["eye_run_last_mv"]
      printf "model_run_last_error_mv = %.2f\n", model["eye_run_last_mv"] - lane["eye_run_last_mv"]
    }' eye.out model_eye.out
}
