#!/usr/bin/env bash
# ============================================================================
# monitor.sh  monitor clock path sweep and timing table
# ============================================================================
# Usage: bash benches/monitor.sh              (from the project root, under signoff)
#        bash benches/monitor.sh table OUTDIR (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD set)
set -euo pipefail

mode=${1:-sweep}
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
vdd=${SIGNOFF_VDD:?}
source "$root/benches/lib/bench.sh"
case $mode in
  sweep) dir=${SIGNOFF_DIR:?} ;;
  table) dir=${2:?output folder}; mkdir -p "$dir"; dir=$(cd "$dir" && pwd) ;;
  *)     fail "unknown mode $mode" ;;
esac
cd "$dir"

start_ps=400             # reference rising edge of ph0, after the supply ramp
period_ps=160
frame_ps=640             # one monitor decision per frame
word_ps=300              # first rising edge of clk_word
aperture_ps=5            # slicer decision after the clk_mon crossing
data_v=0.05              # per side at the monitor slicer, around 0.55 V
codes=16
phases_per_run=4
quiet_ps=720             # sources of every run equal until here
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
ui_ps=80
timing_step_ps=2         # the fine-delay figures
sweep_steps="4 2"        # sweep step limits, the next one after a stop

# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
# Every run starts from a supply ramp with uic, so no operating point is
# needed. The divide-by-four has no reset, and the state it wakes up in
# depends on the time step, so a timing run and the sweep that takes its
# counter state share the netlist, the step and every source until quiet_ps.
# Runs end on a stop condition short of the final time, because the last step
# onto the final time can fail to converge when PWL sources are present.
deck_head() {
  local i
  echo "$1"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".options num_threads=1 method=gear rshunt=1e10 trtol=10"
  echo "Vdd vdd 0 PWL(0 0 200p $vdd)"
  for (( i = 0; i < 8; i++ )); do
    clock_source "ph$i" $(( start_ps + 20 * i )) "$period_ps"
  done
  clock_source clk_word "$word_ps" "$frame_ps"
  cat <<END
xmux  ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 sel2 sel1 sel0 clk_sel vdd 0 phase_mux
xfine clk_sel fine3 fine2 fine1 fine0 clk_fine vdd 0 fine_delay
xmon  clk_sel clk_fine clk_word edge mon_q mon_bit clk_mon vdd 0 monitor_clk
Cbit  mon_bit 0 1f
xsl   in_p in_n clk_mon 0 0 0 0 0 0 mon_q mon_qb vdd 0 monitor_slicer
Rdp   data_p in_p 300
Rdn   data_n in_n 300
END
}

# Generator with 20 ps edges (10 to 90 %) behind 50 ohm, rising through half
# the supply at first_ps. The edges are smooth, so the eight phases set no
# breakpoints, which keeps the long sweeps affordable.
clock_source() {
  local name=$1 first_ps=$2 period=$3
  local sharpness=$(awk -v p="$period" 'BEGIN { print 2.8 * p / 160 }')
  echo "B${name} ${name}_s 0 V=$half*(1+tanh($sharpness*sin(2*pi*(time-${first_ps}e-12)/${period}e-12)))"
  echo "R${name} ${name}_s ${name} 50"
}

# static level that rises with the supply
level_source() {
  echo "V$1 $1 0 PWL(0 0 200p $(awk -v v="$vdd" -v b="$2" 'BEGIN { print v * b }'))"
}

run_deck() {
  local base=${1%.sp}
  ngspice -b "$1" >"$base.log" 2>&1 || fail "ngspice failed on $1 (see $dir/$base.log)"
  check_log "$1"
}

check_log() {
  local base=${1%.sp}
  if grep -Eiq 'simulation\(s\) aborted|timestep too small|singular matrix|^error' "$base.log"; then
    fail "ngspice reported an error on $1 (see $dir/$base.log)"
  fi
  grep -q '^monitor_done' "$base.log" || fail "$1 did not complete (see $dir/$base.log)"
}

# as run_deck, but a stop on a time step too small returns 1 and keeps the log
try_deck() {
  local base=${1%.sp} status=0
  ngspice -b "$1" >"$base.log" 2>&1 || status=$?
  grep -qi 'timestep too small' "$base.log" && return 1
  (( status == 0 )) || fail "ngspice failed on $1 (see $dir/$base.log)"
  check_log "$1"
}

# ----------------------------------------------------------------------------
# Path timing
# ----------------------------------------------------------------------------
# With sweep set, each fine code holds for two periods and the second edge is
# measured, since the first one still shares charge with the loads that were
# just switched in. Codes change 5 ps before a phase edge, when no rising edge
# is inside the delay chain at any corner. The gated edge after the sweep
# gives the gate delay and the counter state.
calibrate() {
  local name=$1 sel=$2 sweep=$3 step=$4 b f t from to
  local first=$(( start_ps + 20 * sel + frame_ps ))
  local after=$(( first + sweep * codes * 2 * period_ps ))
  {
    deck_head "monitor path timing at phase $sel"
    for b in 2 1 0; do level_source "sel$b" $(( (sel >> b) & 1 )); done
    for b in 3 2 1 0; do
      printf 'Vfine%d fine%d 0 PWL(0 0' "$b" "$b"
      if (( sweep )); then
        for (( f = 1; f <= codes; f++ )); do
          t=$(( first + 2 * f * period_ps - 5 ))
          from=$(( ((f - 1) >> b) & 1 ))
          to=$(( (f % codes >> b) & 1 ))
          (( from == to )) || printf ' %dp %s %dp %s' "$t" "$(awk -v v="$vdd" -v x=$from 'BEGIN { print v * x }')" \
            $(( t + 10 )) "$(awk -v v="$vdd" -v x=$to 'BEGIN { print v * x }')"
        done
      fi
      echo ")"
    done
    level_source edge 0
    echo "Vdp data_p 0 PWL(0 0.55 200p 0.55)"
    echo "Vdn data_n 0 PWL(0 0.55 200p 0.55)"
    echo ".save v(clk_sel) v(clk_fine) v(clk_mon)"
    echo ".control"
    echo "stop when time > $(( after + frame_ps + 200 ))p"
    echo "tran 1p $(( after + frame_ps + 300 ))p 0 ${step}p uic"
    for (( f = 0; sweep && f < codes; f++ )); do
      t=$(( first + (2 * f + 1) * period_ps - 5 ))
      echo "meas tran sel$f when v(clk_sel)=$half rise=1 td=${t}p"
      echo "meas tran fine$f when v(clk_fine)=$half rise=1 td=\$&sel$f"
      echo "echo code $f \$&sel$f \$&fine$f"
    done
    echo "meas tran mon when v(clk_mon)=$half rise=1 td=${after}p"
    echo "let back = mon - 100e-12"
    echo "meas tran gated when v(clk_fine)=$half rise=1 td=\$&back"
    echo "let back = gated - 150e-12"
    echo "meas tran source when v(clk_sel)=$half rise=1 td=\$&back"
    echo "echo gate \$&source \$&gated \$&mon"
    echo "echo monitor_done"
    echo ".endc"
    echo ".end"
  } >"$name.sp"
}

# timing file for a sweep: mux and gate delays (ps), counter state, fine delays
timing_file() {
  local log=$1 sel=$2 delays=$3
  awk -v start="$start_ps" -v sel="$sel" -v period="$period_ps" -v frame="$frame_ps" -v codes="$codes" '
    $1 == "code" { d[$2] = ($4 - $3) * 1e12 }
    $1 == "gate" { src = $2 * 1e12; gated = $3 * 1e12; mon = $4 * 1e12 }
    END {
      if (gated == "" || mon == "") exit 1
      ph0 = start + 20 * sel
      mux = src - ph0 - period * int((src - ph0) / period)
      n = int((src - mux - ph0) / period + 0.5)
      printf "mux %.2f\ngate %.2f\ncount %d\n", mux, mon - gated, n % 4
      for (f = 0; f < codes; f++) if (f in d) printf "delay %d %.2f\n", f, d[f]
    }' "$log" >"$delays" || fail "no gated edge in $log"
}

# ----------------------------------------------------------------------------
# Sweep of four phases, one decision per fine code
# ----------------------------------------------------------------------------
# Phase changes fall where every phase of the group is low, so clk_sel gains
# or loses no edge and the counter keeps the state found by its timing run.
# Fine codes change 320 ps before the gated edge, while the gate is shut, and
# the data is held in 160 ps slots centred on the fine range, so a decision on
# any other clk_sel edge reads another slot of the PRBS.
sweep_deck() {
  local name=$1 group=$2 timing=$3 delays=$4 step=$5
  awk -v vdd="$vdd" -v group="$group" -v start="$start_ps" -v period="$period_ps" \
      -v frame="$frame_ps" -v word="$word_ps" -v aperture="$aperture_ps" -v amp="$data_v" \
      -v codes="$codes" -v nph="$phases_per_run" -v half="$half" -v expected="$name.expected" -v quiet="$quiet_ps" \
      -v step="$step" '
    function modulo(a, m) { a = a - m * int(a / m); return a < 0 ? a + m : a }
    function absolute(x) { return x < 0 ? -x : x }
    function level(x) { return x ? vdd : 0 }
    function prbs(   b) {
      b = (int(state / 64) + int(state / 32)) % 2
      state = (state * 2) % 128 + b
      return b
    }
    NR == FNR { if ($1 == "delay") delay[$2] = $3; next }
    { timing[$1] = $2 }
    END {
      mux = timing["mux"]; gate = timing["gate"]; c = timing["count"]
      mid = (delay[0] + delay[codes - 1]) / 2
      window = group ? 58 : 138
      stop = start + frame * (1 + nph * codes)
      state = 127
      for (q = 0; q < nph; q++) {
        p = 4 * group + q
        seg[q] = start + frame * (1 + q * codes)
        hold = seg[q] + 20 * p + period * c + mux + mid + gate + period / 2 + 20
        h = modulo(hold - word, frame)
        rise = modulo(frame - h, frame); fall = modulo(frame / 2 - h, frame)
        pick[q] = absolute(fall - frame / 2) < absolute(rise - frame / 2)
        wait[q] = pick[q] ? fall : rise
        for (f = 0; f < codes; f++) {
          e = seg[q] + 20 * p + frame * f + period * c + mux
          sample[q, f] = e + delay[f] + gate + aperture
          pulse[q, f] = e + delay[f] + gate + 40
          capture[q, f] = e + mid + gate + period / 2 + 20 + wait[q]
          change[q, f] = seg[q] + 20 * p + period * c + frame * f - 2 * period
        }
        switchover[q] = seg[q] + 20 * p + period * c + mux + gate + aperture + mid - 330
      }
      for (q = 0; q < nph; q++) for (f = 0; f < codes; f++) if (capture[q, f] + 300 > stop) stop = capture[q, f] + 300
      switchover[nph] = stop

      # select, fine code and capture edge
      for (b = 2; b >= 0; b--) {
        line = sprintf("Vsel%d sel%d 0 PWL(0 0 200p %s", b, b, level(int(4 * group / 2 ^ b) % 2))
        for (q = 1; q < nph; q++) {
          t = start + window
          t += period * (int((sample[q - 1, codes - 1] - t) / period) + 1)
          from = int((4 * group + q - 1) / 2 ^ b) % 2; to = int((4 * group + q) / 2 ^ b) % 2
          if (from != to) line = line sprintf(" %dp %s %dp %s", t, level(from), t + 10, level(to))
        }
        print line ")"
      }
      for (b = 3; b >= 0; b--) {
        line = sprintf("Vfine%d fine%d 0 PWL(0 0", b, b)
        last = 0
        for (q = 0; q < nph; q++) for (f = 0; f < codes; f++) {
          x = int(f / 2 ^ b) % 2
          if (x != last) line = line sprintf(" %.1fp %s %.1fp %s", change[q, f], level(last), change[q, f] + 10, level(x))
          last = x
        }
        print line ")"
      }
      line = "Vedge edge 0 PWL(0 0 200p 0"
      if (pick[0]) line = line sprintf(" %dp 0 %dp %s", quiet, quiet + 10, level(1))
      for (q = 1; q < nph; q++) if (pick[q] != pick[q - 1]) {
        t = capture[q - 1, codes - 1] + 200
        line = line sprintf(" %.1fp %s %.1fp %s", t, level(pick[q - 1]), t + 10, level(pick[q]))
      }
      print line ")"

      # PRBS7 data in slots of one period on the grid of each phase
      lp = sprintf("Vdp data_p 0 PWL(0 0.55 200p 0.55")
      ln = sprintf("Vdn data_n 0 PWL(0 0.55 200p 0.55")
      bit = -1; nslot = 0
      for (q = 0; q < nph; q++) {
        first = seg[q] + 20 * (4 * group + q) + mux + gate + aperture + mid - period / 2
        while (first - period >= (q ? switchover[q] : quiet)) first -= period
        while (first < (q ? switchover[q] : quiet)) first += period
        for (t = first; t < switchover[q + 1]; t += period) {
          nslot++; edge_at[nslot] = t; value[nslot] = prbs()
          if (bit >= 0 && value[nslot] != bit) {
            lp = lp sprintf(" %.1fp %.3f %.1fp %.3f", t - 10, 0.55 + (bit ? amp : -amp), t + 10, 0.55 + (bit ? -amp : amp))
            ln = ln sprintf(" %.1fp %.3f %.1fp %.3f", t - 10, 0.55 - (bit ? amp : -amp), t + 10, 0.55 - (bit ? -amp : amp))
          } else if (bit < 0) {
            lp = lp sprintf(" %.1fp 0.55 %.1fp %.3f", t - 10, t + 10, 0.55 + (value[nslot] ? amp : -amp))
            ln = ln sprintf(" %.1fp 0.55 %.1fp %.3f", t - 10, t + 10, 0.55 - (value[nslot] ? amp : -amp))
          }
          bit = value[nslot]
        }
      }
      print lp ")"
      print ln ")"

      # one presence check per pulse, three for the neighbours, one bit read
      print ".save v(clk_mon) v(mon_bit)"
      print ".control"
      printf "stop when time > %dp\n", stop
      printf "tran 1p %dp 0 %sp uic\n", stop + 100, step
      for (q = 0; q < nph; q++) for (f = 0; f < codes; f++) {
        k = 1
        for (s = 1; s <= nslot; s++) if (edge_at[s] <= sample[q, f]) k = s
        print 4 * group + q, f, value[k] > expected
        m = pulse[q, f]
        printf "meas tran on find v(clk_mon) at=%.1fp\n", m
        printf "meas tran before find v(clk_mon) at=%.1fp\n", m - period
        printf "meas tran after find v(clk_mon) at=%.1fp\n", m + period
        printf "meas tran later find v(clk_mon) at=%.1fp\n", m + 2 * period
        printf "meas tran bit find v(mon_bit) at=%.1fp\n", capture[q, f] + 120
        printf "echo firing %d %d $&on $&before $&after $&later $&bit\n", 4 * group + q, f
      }
      print "echo monitor_done"
      print ".endc"
      print ".end"
    }' "$delays" "$timing" >"$name.body" || fail "could not write $name"
  { deck_head "monitor sweep, group $group"; unbroken "$name.body"; } >"$name.sp"
  rm -f "$name.body"
}

# Every corner of a PWL source is a breakpoint, after which ngspice restarts
# from a small step, and at ss_cold one of them stopped a 4 ps sweep on a
# time step too small. The code and data sources of a sweep are therefore
# written as behavioural sources of the same waveform, which set none. Their
# first corner at 200 ps is also a corner of the supply ramp, so the steps up
# to quiet_ps stay those of the wake run. pwl() runs on along its last
# segment, so each ends on a flat point at 1 s.
unbroken() {
  awk '
    $1 ~ /^V(sel|fine|edge|d[pn])/ && $4 ~ /^PWL\(/ {
      text = $0; sub(/^[^(]*\(/, "", text); sub(/\)[ ]*$/, "", text)
      n = split(text, point, " ")
      line = "B" substr($1, 2) " " $2 " " $3 " V = pwl(time"
      for (i = 1; i <= n; i++) {
        value = point[i]
        if (i % 2 && value ~ /p$/) value = sprintf("%.6g", substr(value, 1, length(value) - 1) * 1e-12)
        line = line ", " value
      }
      print line ", 1, " point[n] ")"
      next
    }
    { print }' "$1"
}

# ----------------------------------------------------------------------------
# Timing table for the link model
# ----------------------------------------------------------------------------
# An instant is the arrival of the data slicers' sampling step at the monitor
# slicer input that gives a 50 % decision, taken from the 50 % crossing of
# phase0 at its pin in the period whose edge is gated. The phases come from
# the lane bench's generator, so the table holds for the lane deck.
step_v=0.01              # per side, as in the data-slicer sampling bench
halvings=6               # 0.4 ps from a 25 ps bracket
table_step_ps=2          # the link model's monitor table; a 3 ps step moved its instants by up to 0.5 ps
hazard_start_ps=600      # first capture edge of the hazard runs
late_ps=75               # decision read after the gated clk_mon crossing

scaled() { awk -v v="$vdd" -v x="$1" 'BEGIN { print v * x }'; }

# level that rises with the supply, then moves in 10 ps at each time:fraction
changing_level() {
  local name=$1 level=$2 line change; shift 2
  line="V$name $name 0 PWL(0 0 200p $(scaled "$level")"
  for change in "$@"; do
    [[ ${change#*:} == "$level" ]] && continue
    line+=" ${change%:*}p $(scaled "$level") $(( ${change%:*} + 10 ))p $(scaled "${change#*:}")"
    level=${change#*:}
  done
  echo "$line)"
}

# rising and falling 50 % crossings of every column, the difference column
# (diff) at zero
crossings() {
  awk -v h="$half" '
    NR == 1 { for (i = 1; i <= NF; i++) name[i] = $i; next }
    { t = $1 * 1e12
      for (i = 2; i <= NF; i++) {
        level = name[i] == "diff" ? 0 : h
        if (NR > 2 && (last[i] < level) != ($i < level))
          printf "%s %.3f %s\n", name[i], lt + (t - lt) * (level - last[i]) / ($i - last[i]), ($i > last[i]) ? "rise" : "fall"
        last[i] = $i
      }
      lt = t }' "$1"
}

# Phases 1 to 7 at fine 0, then back to phase 0 and a fine sweep. Sel moves
# while the old and the new phase are both low, and the second edge of each
# phase is measured, because the first one comes up to 0.8 ps late through
# the freshly switched mux tree. A fine code moves 150 ps after a phase0 edge,
# once the rising edge has left the delay chain at every corner, so its loads
# settle before the next edge. The phases go first, while no load has been
# switched in, as in a lane deck with static codes.
timing_phases=$(( start_ps + frame_ps + period_ps ))
timing_first=$(( timing_phases + 17 * period_ps ))

table_deck() {
  local title=$1 data=$2 stop=$3 f b p changes
  echo "$title"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".options num_threads=1 rshunt=1e10"
  echo "Vdd vdd 0 PWL(0 0 200p $vdd)"
  monitor_phases "$start_ps"
  clock_source clk_word "$word_ps" "$frame_ps"
  for b in 3 2 1 0; do
    changes=()
    for (( f = 1; f < codes; f++ )); do
      changes+=("$(( timing_first + (f - 1) * period_ps + 150 )):$(( (f >> b) & 1 ))")
    done
    changing_level "fine$b" 0 "${changes[@]}"
  done
  for b in 2 1 0; do
    changes=()
    for (( p = 1; p <= 8; p++ )); do
      changes+=("$(( timing_phases + (p - 1) * (2 * period_ps + 20) + 130 )):$(( (p % 8 >> b) & 1 ))")
    done
    changing_level "sel$b" 0 "${changes[@]}"
  done
  changing_level edge 0
  echo "$data"
  cat <<END
Rsum_p drive_p in_p {334*rscale}
Rsum_n drive_n in_n {334*rscale}
Csum_p in_p 0 {15f*cscale}
Csum_n in_n 0 {15f*cscale}
xmux  phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0 sel2 sel1 sel0 clk_sel vdd 0 phase_mux
xfine clk_sel fine3 fine2 fine1 fine0 clk_fine vdd 0 fine_delay
xmon  clk_sel clk_fine clk_word edge mon_q mon_bit clk_mon vdd 0 monitor_clk
xsl   in_p in_n clk_mon 0 0 0 0 0 0 mon_q mon_qb vdd 0 monitor_slicer
Cbit  mon_bit 0 1f
.control
stop when time > ${stop}p
tran 1p $(( stop + 100 ))p 0 ${table_step_ps}p uic
let diff = v(in_p) - v(in_n)
set wr_singlescale
set wr_vecnames
wrdata ${name}.txt v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(clk_sel) v(clk_fine) v(clk_mon) v(mon_q) v(xmon.hold_xb) diff
echo monitor_done
.endc
.end
END
}

# data from the summing-node model: negative, then positive from step_ps
data_sources() {
  local low=$(awk -v s="$step_v" 'BEGIN { print 0.55 - s }') high=$(awk -v s="$step_v" 'BEGIN { print 0.55 + s }')
  if [[ -z ${1:-} ]]; then
    printf 'Vdrive_p drive_p 0 %s\nVdrive_n drive_n 0 %s\n' "$low" "$high"
  else
    printf 'Vdrive_p drive_p 0 PWL(0 %s %sp %s %sp %s)\n' "$low" "$(awk -v t="$1" 'BEGIN { print t - 10 }')" "$low" "$(awk -v t="$1" 'BEGIN { print t + 10 }')" "$high"
    printf 'Vdrive_n drive_n 0 PWL(0 %s %sp %s %sp %s)\n' "$high" "$(awk -v t="$1" 'BEGIN { print t - 10 }')" "$high" "$(awk -v t="$1" 'BEGIN { print t + 10 }')" "$low"
  fi
}

table_run() {
  name=$1
  table_deck "$2" "$3" "$4" >"$name.sp"
  run_deck "$name.sp"
  crossings "$name.txt" >"$name.cross"
}

# path delays from the timing run: mux, fine and gate delays, and the gated
# edge that the aperture runs decide on
timing_table() {
  awk -v start="$start_ps" -v period="$period_ps" -v first="$timing_first" -v phases="$timing_phases" \
      -v codes="$codes" '
    function nearest(signal, t,   i, best) {
      best = ""
      for (i = 1; i <= n[signal]; i++) if (best == "" || (at[signal, i] - t)^2 < (best - t)^2) best = at[signal, i]
      return best
    }
    function after(signal, t,   i) {
      for (i = 1; i <= n[signal]; i++) if (at[signal, i] > t) return at[signal, i]
      return ""
    }
    function before(signal, t,   i, best) {
      best = ""
      for (i = 1; i <= n[signal]; i++) if (at[signal, i] <= t) best = at[signal, i]
      return best
    }
    $3 == "rise" { at[$1, ++n[$1]] = $2 }
    END {
      for (f = 0; f < codes; f++) {
        r = nearest("v(phase0)", first + f * period)
        s = after("v(clk_sel)", r); e = after("v(clk_fine)", s)
        if (r == "" || s == "" || e == "") { print "error: no edge for fine code " f > "/dev/stderr"; exit 1 }
        printf "fine %d %.3f\n", f, e - s
        if (f == 0) printf "phase 0 0 %.3f %.3f\n", s - r, e - s
      }
      for (p = 1; p < 8; p++) {
        rp = nearest("v(phase" p ")", phases + p * (2 * period + 20))
        r = before("v(phase0)", rp)
        s = after("v(clk_sel)", rp); e = after("v(clk_fine)", s)
        if (r == "" || s == "" || e == "") { print "error: no edge for phase " p > "/dev/stderr"; exit 1 }
        printf "phase %d %.3f %.3f %.3f\n", p, rp - r, s - rp, e - s
      }
      for (i = 1; i <= n["v(clk_mon)"]; i++) {
        m = at["v(clk_mon)", i]
        printf "gate %.3f %.3f\n", m, m - before("v(clk_fine)", m)
        r = before("v(phase0)", m - 20)
        if (!chosen && r != "" && r > start + period - 5) { printf "gated %.3f %.3f\n", m, r; chosen = 1 }
      }
    }' timing.cross >timing.table || fail "timing run incomplete (see $dir/timing.log)"
  grep -q '^gated ' timing.table || fail "no gated edge after the first period in the timing run"
}

# one aperture run, the step source crossing zero offset ps after the
# reference edge: offset, arrival at the slicer, new bit taken, hold change
aperture_run() {
  local offset=$1 label=$2 gated reference
  read -r gated reference < <(awk '$1 == "gated" { print $2, $3 }' timing.table)
  table_run "aperture_$label" "monitor aperture, step at $offset ps" \
    "$(data_sources "$(awk -v r="$reference" -v o="$offset" 'BEGIN { printf "%.3f", r + o }')")" \
    "$(awk -v g="$gated" -v l="$late_ps" 'BEGIN { printf "%d", g + l + 70 }')"
  awk -v gated="$gated" -v late="$late_ps" -v offset="$offset" -v h="$half" -v ref="$reference" -v file="aperture_$label.txt" '
    $1 == "v(clk_mon)" && $3 == "rise" && ($2 - gated)^2 < 4 { mon = $2 }
    $1 == "v(phase0)" && $3 == "rise" && ($2 - ref)^2 < 1 { r = $2 }
    $1 == "diff" && $3 == "rise" { zero = $2 }
    $1 == "v(xmon.hold_xb)" && $2 > gated && hold == "" { hold = $2 }
    END {
      if (mon == "" || r == "" || zero == "") { print "error: gated edge, reference or step missing" > "/dev/stderr"; exit 1 }
      while ((getline line < file) > 0) {
        split(line, x)
        if (x[1] + 0 > 0 && x[1] * 1e12 <= mon + late) q = x[13]
      }
      printf "%s %.3f %d %s\n", offset, zero - r, (q > h), hold == "" ? "none" : sprintf("%.3f", hold - r)
    }' "aperture_$label.cross" || fail "aperture run $label unreadable (see $dir/aperture_$label.log)"
}

# Bisection of the step source's zero crossing from 15 ps before to 10 ps
# after the gated clk_mon crossing. The step reaches the slicer about 6 ps
# after its source, and the slicer samples 3 to 8 ps after clk_mon.
aperture() {
  local c0 low high middle result i
  c0=$(awk '$1 == "gated" { print $2 - $3 }' timing.table)
  low=$(awk -v c="$c0" 'BEGIN { printf "%.3f", c - 15 }')
  high=$(awk -v c="$c0" 'BEGIN { printf "%.3f", c + 10 }')
  : >aperture.txt
  for (( i = 1; i <= halvings; i++ )); do
    middle=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.3f", (a + b) / 2 }')
    result=$(aperture_run "$middle" "step$i")
    echo "step$i $result" >>aperture.txt
    if [[ $(echo "$result" | cut -d' ' -f3) == 1 ]]; then low=$middle; else high=$middle; fi
  done

  # the hold change comes from the run farthest from the switch-over, whose
  # decision is quick
  awk '{ offset[NR] = $2; arrival[NR] = $3; taken[NR] = $4; hold[NR] = $5 }
       END {
         for (i = 1; i <= NR; i++) {
           if (taken[i] && (high == "" || offset[i] > offset[high])) high = i
           if (!taken[i] && (low == "" || offset[i] < offset[low])) low = i
         }
         if (high == "" || low == "") exit 1
         middle = (offset[high] + offset[low]) / 2
         for (i = 1; i <= NR; i++)
           if (hold[i] != "none" && (far == "" || (offset[i] - middle)^2 > (offset[far] - middle)^2)) far = i
         if (far == "") exit 1
         printf "bracket %.3f %.3f %.3f\n", arrival[high], arrival[low], hold[far]
       }' aperture.txt >bracket.txt || fail "aperture not bracketed, or no hold change (see $dir/aperture.txt)"
  cat bracket.txt >>aperture.txt
}

# ----------------------------------------------------------------------------
# Capture hazard of the hand-over to clk_word
# ----------------------------------------------------------------------------
# Two monitor_clk copies with the gate shut hold their hold latch open, so
# mon_q from a source reaches hold_xb. Copy 0 captures on the rising edge of
# clk_word and copy 1 on the falling edge; mon_q toggles once a frame at the
# offset under test from its capture edge. The 1 kohm is about the drive of
# the slicer's output latch, and clk_word carries the lane bench's 2 fF.
hazard_run() {
  local name=$1 copy j t edge level line frames offsets=() offsets0=() offsets1=()
  read -r -a offsets0 <<<"$2"
  read -r -a offsets1 <<<"$3"
  frames=${#offsets0[@]}
  {
    echo "monitor capture hazard"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".options num_threads=1 rshunt=1e10"
    echo "Vdd vdd 0 PWL(0 0 200p $vdd)"
    clock_source clk_word "$hazard_start_ps" "$frame_ps"
    echo "Cword clk_word 0 2f"
    changing_level edge1 1
    for copy in 0 1; do
      if (( copy )); then offsets=("${offsets1[@]}"); edge=edge1; else offsets=("${offsets0[@]}"); edge=0; fi
      level=0
      line="Vq$copy q${copy}_s 0 PWL(0 0"
      for (( j = 0; j < frames; j++ )); do
        t=$(awk -v s="$hazard_start_ps" -v j="$j" -v f="$frame_ps" -v c="$copy" -v o="${offsets[j]}" \
          'BEGIN { printf "%.2f", s + j * f + c * f / 2 + o }')
        line+=" $(awk -v t="$t" 'BEGIN { print t - 10 }')p $(scaled $level) $(awk -v t="$t" 'BEGIN { print t + 10 }')p $(scaled $(( 1 - level )))"
        level=$(( 1 - level ))
      done
      echo "$line)"
      echo "Rq$copy q${copy}_s mon_q$copy 1k"
      echo "xcap$copy 0 0 clk_word $edge mon_q$copy mon_bit$copy clk_mon$copy vdd 0 monitor_clk"
      echo "Cbit$copy mon_bit$copy 0 1f"
    done
    echo ".control"
    echo "stop when time > $(( hazard_start_ps + frames * frame_ps ))p"
    echo "tran 1p $(( hazard_start_ps + frames * frame_ps + 100 ))p 0 5p uic"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata $name.txt v(clk_word) v(xcap0.hold_xb) v(mon_bit0) v(xcap1.hold_xb) v(mon_bit1)"
    echo "echo monitor_done"
    echo ".endc"
    echo ".end"
  } >"$name.sp"
  run_deck "$name.sp"
  crossings "$name.txt" >"$name.cross"

  # per copy and frame: clock edge after the hold change, new bit taken
  awk -v start="$hazard_start_ps" -v frame="$frame_ps" -v frames="$frames" -v h="$half" '
    FILENAME == ARGV[1] { kind[++n] = $1; at[n] = $2; next }
    FNR > 1 { t = $1 * 1e12
      for (c = 0; c < 2; c++) for (j = 0; j < frames; j++) {
        w = start + j * frame + c * frame / 2 + 250
        if (t <= w) bit[c, j] = $(4 + 2 * c) > h
      } }
    END {
      for (c = 0; c < 2; c++) for (j = 0; j < frames; j++) {
        w = start + j * frame + c * frame / 2; clock = hold = ""
        for (i = 1; i <= n; i++) {
          if (kind[i] == "v(clk_word)" && (at[i] - w)^2 < 100) clock = at[i]
          if (kind[i] == "v(xcap" c ".hold_xb)" && at[i] > w - 100 && at[i] < w + 100) hold = at[i]
        }
        if (clock == "" || hold == "" || !((c, j) in bit)) { print "error: frame " j " of copy " c " incomplete" > "/dev/stderr"; exit 1 }
        printf "%d %d %.3f %d\n", c, j, clock - hold, bit[c, j] == (j % 2 == 0)
      }
    }' "$name.cross" "$name.txt" >"$name.frames" || fail "hazard run $name unreadable (see $dir/$name.log)"
}

# Frames alternate between a rising and a falling mon_q, and each direction
# gets its own offsets: 10 ps apart, then 2 ps apart across its switch-over.
hazard() {
  local coarse=() fine=() c d switch j
  for (( j = 0; j < 12; j++ )); do coarse+=($(( -45 + 10 * (j / 2) ))); done
  hazard_run hazard_coarse "${coarse[*]}" "${coarse[*]}"
  for c in 0 1; do
    for d in 0 1; do
      switch[d]=$(awk -v c="$c" -v d="$d" '$1 == c && $2 % 2 == d && $4 == 1 { j = $2 } END { print j }' hazard_coarse.frames)
      [[ -n ${switch[d]} && ${switch[d]} -lt 10 ]] \
        || fail "capture switch-over of copy $c not bracketed (see $dir/hazard_coarse.frames)"
    done
    fine[c]=$(for (( j = 0; j < 14; j++ )); do
      printf '%d ' $(( ${coarse[switch[j % 2]]} + 2 * (j / 2 - 1) ))
    done)
  done
  hazard_run hazard_fine "${fine[0]}" "${fine[1]}"
}

# ----------------------------------------------------------------------------
# Table and parameters
# ----------------------------------------------------------------------------
# Other positions take the fine delays of phase 0, since every phase reaches
# the fine delay through the same output stage of the mux.
write_table() {
  awk -v codes="$codes" -v start="$start_ps" -v period="$period_ps" -v frame="$frame_ps" \
      -v table="monitor.txt" '
    FILENAME ~ /timing.table$/ && $1 == "fine"  { fine[$2] = $3 }
    FILENAME ~ /timing.table$/ && $1 == "phase" { offset[$2] = $3; mux[$2] = $4; fine0[$2] = $5 }
    FILENAME ~ /timing.table$/ && $1 == "gate" && $2 > start + 2 * period { gate[++gates] = $3 }
    FILENAME ~ /aperture.txt$/ && $1 == "bracket" { instant = ($2 + $3) / 2; resolution = $3 - $2; hold_at = $4 }
    FILENAME ~ /hazard_/ {
      d = $2 % 2
      if ($4 == 0 && (!(($1, d) in kept) || $3 > kept[$1, d])) kept[$1, d] = $3
      if ($4 == 1 && (!(($1, d) in taken) || $3 < taken[$1, d])) taken[$1, d] = $3
    }
    END {
      if (instant == "" || gates < 2) { print "error: aperture or gate delay missing" > "/dev/stderr"; exit 1 }
      for (p = 0; p < 8; p++) if (!(p in mux)) { print "error: phase " p " missing" > "/dev/stderr"; exit 1 }
      for (f = 0; f < codes; f++) if (!(f in fine)) { print "error: fine code " f " missing" > "/dev/stderr"; exit 1 }
      for (p = 0; p < 8; p++) for (f = 0; f < codes; f++)
        printf "%d %d %.2f\n", p, f, instant + offset[p] + mux[p] + fine0[p] - mux[0] - fine0[0] + fine[f] - fine[0] > table

      low_gate = high_gate = gate[1]
      for (i = 2; i <= gates; i++) { if (gate[i] < low_gate) low_gate = gate[i]; if (gate[i] > high_gate) high_gate = gate[i] }
      step = 0
      for (f = 1; f < codes; f++) if (fine[f] - fine[f - 1] > step) step = fine[f] - fine[f - 1]
      hold = hold_at - instant
      printf "period_ps = %d\nframe_ps = %d\n", period, frame
      printf "instant_resolution_ps = %.2f\n", resolution
      printf "fine_range_ps = %.2f\nfine_step_max_ps = %.2f\n", fine[codes - 1] - fine[0], step
      printf "gate_spread_ps = %.2f\n", high_gate - low_gate
      printf "hold_change_ps = %.2f\n", hold

      # hazard: clock edges from the last one that keeps the old bit to the
      # first that takes the new one, for either direction of mon_q. The two
      # runs can disagree by a picosecond at the switch-over, so the window
      # spans both orders.
      for (c = 0; c < 2; c++) {
        from = to = ""
        for (d = 0; d < 2; d++) {
          if (!((c, d) in kept) || !((c, d) in taken)) { print "error: capture switch-over of copy " c " not found" > "/dev/stderr"; exit 1 }
          low = kept[c, d] < taken[c, d] ? kept[c, d] : taken[c, d]
          high = kept[c, d] < taken[c, d] ? taken[c, d] : kept[c, d]
          if (from == "" || low < from) from = low
          if (to == "" || high > to) to = high
        }
        name = c ? "fall" : "rise"
        printf "hazard_%s_from_ps = %.2f\nhazard_%s_to_ps = %.2f\n", name, instant + hold + from, name, instant + hold + to
      }
    }' timing.table aperture.txt hazard_coarse.frames hazard_fine.frames >monitor_params.txt \
    || fail "could not write the monitor table"
  [[ $(wc -l <monitor.txt) -eq $(( 8 * codes )) ]] || fail "monitor.txt incomplete"
}

table() {
  local cell
  for cell in phase_mux fine_delay monitor_clk monitor_slicer; do
    grep -qi "^\.subckt $cell " "$SIGNOFF_NETLIST" || fail "$cell is not in $SIGNOFF_NETLIST"
  done
  table_run timing "monitor path timing" "$(data_sources)" $(( timing_first + (codes - 1) * period_ps + 300 ))
  timing_table
  aperture
  hazard
  write_table
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
if [[ $mode == table ]]; then
  table
  exit 0
fi

calibrate timing_low 0 1 "$timing_step_ps"
run_deck timing_low.sp
timing_file timing_low.log 0 timing_low.txt

# A sweep takes its counter state and gate timing from a short run of its
# own phase at its own step, and the fine delays from the 2 ps run. A sweep
# that stops on a time step too small is run again at the next step.
sweep() {
  local name=$1 group=$2 step
  for step in $sweep_steps; do
    calibrate "wake_$name" $(( 4 * group )) 0 "$step"
    if try_deck "wake_$name.sp"; then
      timing_file "wake_$name.log" $(( 4 * group )) "wake_$name.txt"
      sweep_deck "$name" "$group" "wake_$name.txt" timing_low.txt "$step"
      if try_deck "$name.sp"; then
        echo "${name}_step_ps = $step"
        return
      fi
      mv "$name.log" "$name.${step}p.log"
    else
      mv "wake_$name.log" "wake_$name.${step}p.log"
    fi
  done
  fail "$name stopped on a time step too small at every step (see $dir/$name.*p.log)"
}

sweep sweep_low 0
sweep sweep_high 1

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
awk -v codes="$codes" '$1 == "delay" { d[$2] = $3 }
  END {
    step = d[1] - d[0]
    for (f = 1; f < codes; f++) if (d[f] - d[f - 1] > step) step = d[f] - d[f - 1]
    printf "fine_range_ps = %.2f\nfine_step_max_ps = %.2f\n", d[codes - 1] - d[0], step
  }' timing_low.txt

# A whole sweep whose pulses all sit one or more periods off means that its
# divide-by-four woke up apart from the timing run, which is no slip.
cat sweep_low.expected sweep_high.expected >expected.txt
awk -v half="$half" -v codes="$codes" -v nph="$phases_per_run" '
  FILENAME == ARGV[1] { want[$1, $2] = $3; next }
  $1 == "firing" {
    seen++
    ok = ($4 > half && $5 < half && $6 < half && $7 < half && ($8 > half) == want[$2, $3])
    if (!ok) slips++
    off = ($4 < half) ($5 > half) ($6 > half) ($7 > half)
    if (off != "1100" && off != "1010" && off != "1001") off = "none"
    moved[FILENAME, off]++
  }
  END {
    if (seen != 128) { print "error: " seen + 0 " decisions read" > "/dev/stderr"; exit 1 }
    for (key in moved) if (moved[key] == nph * codes && key !~ /none$/) {
      split(key, part, SUBSEP)
      print "error: the divide-by-four of " part[1] " woke up apart from its timing run" > "/dev/stderr"; exit 1
    }
    printf "slips = %d\n", slips
  }' expected.txt sweep_low.log sweep_high.log || fail "decision read-out incomplete"
