#!/usr/bin/env bash
# ============================================================================
# monitor.sh  phase and fine-code sweep of the monitor clock path
# ============================================================================
# Usage: bash benches/monitor.sh   (from the project root, under signoff)
set -euo pipefail

dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
cd "$dir"

fail() { echo "error: $*" >&2; exit 1; }

start_ps=400             # reference rising edge of ph0, after the supply ramp
period_ps=160
frame_ps=640             # one monitor decision per frame
word_ps=300              # first rising edge of clk_word
aperture_ps=5            # slicer decision after the clk_mon crossing
data_v=0.05              # per side at the monitor slicer, around 0.55 V
codes=16
phases_per_run=4
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
# Every run starts from a supply ramp with uic, so the counter and latches
# wake up in a defined state and no operating point is needed. Runs end on a
# stop condition short of the final time, because the last step onto the final
# time can fail to converge when PWL sources are present.
deck_head() {
  local i slicer=${2:-1}
  echo "$1"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".options method=gear rshunt=1e10"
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
END
  if (( slicer )); then
    echo "xsl   in_p in_n clk_mon 0 0 0 0 0 0 mon_q mon_qb vdd 0 monitor_slicer"
    echo "Rdp   data_p in_p 300"
    echo "Rdn   data_n in_n 300"
  else
    echo "Vq    mon_q 0 0"
  fi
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
  if grep -Eiq 'simulation\(s\) aborted|timestep too small|singular matrix|^error' "$base.log"; then
    fail "ngspice reported an error on $1 (see $dir/$base.log)"
  fi
  grep -q '^monitor_done' "$base.log" || fail "$1 did not complete (see $dir/$base.log)"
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
  local name=$1 sel=$2 sweep=$3 b f t from to
  local first=$(( start_ps + 20 * sel + frame_ps ))
  local after=$(( first + sweep * codes * 2 * period_ps ))
  {
    deck_head "monitor path timing at phase $sel" 0
    for b in 2 1 0; do level_source "sel$b" $(( (sel >> b) & 1 )); done
    level_source edge 0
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
    echo ".save v(clk_sel) v(clk_fine) v(clk_mon)"
    echo ".control"
    if (( sweep )); then
      echo "stop when time > $(( after + frame_ps + 200 ))p"
      echo "tran 1p $(( after + frame_ps + 300 ))p 0 2p uic"
      for (( f = 0; f < codes; f++ )); do
        t=$(( first + (2 * f + 1) * period_ps - 5 ))
        echo "meas tran sel$f when v(clk_sel)=$half rise=1 td=${t}p"
        echo "meas tran fine$f when v(clk_fine)=$half rise=1 td=\$&sel$f"
        echo "echo code $f \$&sel$f \$&fine$f"
      done
    else
      echo "stop when time > $(( after + frame_ps + 200 ))p"
      echo "tran 1p $(( after + frame_ps + 300 ))p 0 5p uic"
    fi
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
  run_deck "$name.sp"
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
  local name=$1 group=$2 timing=$3 delays=$4
  awk -v vdd="$vdd" -v group="$group" -v start="$start_ps" -v period="$period_ps" \
      -v frame="$frame_ps" -v word="$word_ps" -v aperture="$aperture_ps" -v amp="$data_v" \
      -v codes="$codes" -v nph="$phases_per_run" -v half="$half" -v expected="$name.expected" '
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
      line = sprintf("Vedge edge 0 PWL(0 0 200p %s", level(pick[0]))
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
        while (first - period >= (q ? switchover[q] : 250)) first -= period
        while (first < (q ? switchover[q] : 250)) first += period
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
      print ".options trtol=10"
      print ".save v(clk_mon) v(mon_bit)"
      print ".control"
      printf "stop when time > %dp\n", stop
      printf "tran 1p %dp 0 2p uic\n", stop + 100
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
  { deck_head "monitor sweep, group $group"; cat "$name.body"; } >"$name.sp"
  rm -f "$name.body"
  run_deck "$name.sp"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
calibrate timing_low 0 1
timing_file timing_low.log 0 timing_low.txt
calibrate timing_high 4 0
timing_file timing_high.log 4 timing_high.txt

sweep_deck sweep_low 0 timing_low.txt timing_low.txt
sweep_deck sweep_high 1 timing_high.txt timing_low.txt

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
awk -v codes="$codes" '$1 == "delay" { d[$2] = $3 }
  END {
    step = d[1] - d[0]
    for (f = 1; f < codes; f++) if (d[f] - d[f - 1] > step) step = d[f] - d[f - 1]
    printf "fine_range_ps = %.2f\nfine_step_max_ps = %.2f\n", d[codes - 1] - d[0], step
  }' timing_low.txt

cat sweep_low.expected sweep_high.expected >expected.txt
awk -v half="$half" '
  FILENAME == ARGV[1] { want[$1, $2] = $3; next }
  $1 == "firing" {
    seen++
    ok = ($4 > half && $5 < half && $6 < half && $7 < half && ($8 > half) == want[$2, $3])
    if (!ok) slips++
  }
  END {
    if (seen != 128) { print "error: " seen + 0 " decisions read" > "/dev/stderr"; exit 1 }
    printf "slips = %d\n", slips
  }' expected.txt sweep_low.log sweep_high.log || fail "decision read-out incomplete"
