#!/usr/bin/env bash
# ============================================================================
# loops.sh  line gain, weights and summing common mode under mismatch
# ============================================================================
# Usage: bash benches/loops.sh   (from the project root, under signoff)
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
source "$root/benches/lib/bench.sh"
source "$root/benches/lib/offset.sh"

seeds=32
(( ${LOOPS_SEEDS:-0} > 0 )) && seeds=$LOOPS_SEEDS   # fewer seeds for manual runs only
dvt_sigma=15m            # threshold sigma of every device, as the offset bench
decks=$root/benches/decks

cd "$dir"

# ----------------------------------------------------------------------------
# Running decks
# ----------------------------------------------------------------------------
# Gmin stepping prints singular-matrix warnings on its way, and these are
# not failures.
run_deck() {
  local deck=$1 marker=$2 base=${1%.sp}
  ngspice -b "$deck" >"$base.log" 2>&1 || fail "ngspice failed on $deck (see $dir/$base.log)"
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small|no such' "$base.log"; then
    fail "ngspice reported an error on $deck (see $dir/$base.log)"
  fi
  grep -q "^$marker" "$base.log" || fail "$deck did not finish (see $dir/$base.log)"
}

fill() {
  local template=$1 out=$2; shift 2
  local script=() pair
  for pair in "HEADER=$SIGNOFF_HEADER" "$@"; do script+=(-e "s#@${pair%%=*}@#${pair#*=}#g"); done
  sed "${script[@]}" "$decks/$template" >"$out"
  if grep -q '@[A-Z_]*@' "$out"; then fail "unfilled field in $out"; fi
}

# ----------------------------------------------------------------------------
# Instances and node sets
# ----------------------------------------------------------------------------
# The FFE's instances at the top level on their seeded cells, and the lines
# with their bias and termination alone.
ffe_top >ffe_instances.sp
ffe_top | awk '$1 == "xbias" || $1 == "xterm" || $1 ~ /^xdl/' >lines_instances.sp
[[ $(wc -l <lines_instances.sp) -eq 5 ]] || fail "lines, bias and termination not found in the FFE"

# The two-tap point starts from the nominal one and most seeds then need a
# few Newton iterations. The four-tap point gains nothing from node sets.
echo ".options noopiter" >start_four.sp
mismatch_netlist 1 nominal.cells.sp
fill loops_ffe.sp nominal_two.sp CELLS=nominal.cells.sp INSTANCES=ffe_instances.sp START=start_four.sp \
  SIGMA=0 UPPER_TAPS=0 NAME=nominal_two
run_deck nominal_two.sp "point complete"
awk '$2 == "=" && $1 !~ /#|branch/ && $1 !~ /^(vdd|vbsup)$/ && $1 !~ /^(w[0-3]_[0-4]|dly[0-5]|tap_en[0-3]|sofs[0-5])$/ {
       printf ".nodeset v(%s)=%s\n", $1, $3 }' nominal_two.txt >start_two.sp
[[ -s start_two.sp ]] || fail "no node sets from the nominal two-tap point"

# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------
# the VTGA ports of the whole FFE at weight 0
ports_of() {
  awk '$2 == "=" && $1 ~ /^(tap[0-3]_[pn]|ib_vtga[0-3]|sum_[pn])$/ { printf ".param %s=%s\n", $1, $3; n++ }
       END { if (n != 14) exit 1 }' "$1" >"$2" || fail "VTGA ports missing in $1"
}

run_seed() {
  local seed=$1 base=seed$1
  mismatch_netlist "$seed" "$base.cells.sp"

  fill loops_lines.sp "$base.lines.sp" CELLS="$base.cells.sp" INSTANCES=lines_instances.sp SIGMA=$dvt_sigma
  run_deck "$base.lines.sp" "lines complete"

  fill loops_ffe.sp "$base.four.sp" CELLS="$base.cells.sp" INSTANCES=ffe_instances.sp START=start_four.sp \
    SIGMA=$dvt_sigma UPPER_TAPS=1 NAME="$base.four"
  run_deck "$base.four.sp" "point complete"
  fill loops_ffe.sp "$base.two.sp" CELLS="$base.cells.sp" INSTANCES=ffe_instances.sp START=start_two.sp \
    SIGMA=$dvt_sigma UPPER_TAPS=0 NAME="$base.two"
  run_deck "$base.two.sp" "point complete"

  ports_of "$base.four.txt" "$base.ports.sp"
  fill loops_vtga.sp "$base.vtga.sp" CELLS="$base.cells.sp" PORTS="$base.ports.sp" SIGMA=$dvt_sigma
  run_deck "$base.vtga.sp" "codes complete"

  # one row per seed
  cat "$base.lines.log" "$base.four.log" "$base.two.log" "$base.vtga.log" | awk -v seed="$seed" '
    function abs(x) { return x < 0 ? -x : x }
    $1 == "gain" && NF == 5    { for (k = 1; k <= 3; k++) gain[$2, k] = $(k + 2); gains++ }
    $1 == "common" && NF == 5  { for (k = 1; k <= 3; k++) common[$2, k] = $(k + 2); commons++ }
    $1 == "shunt" && NF == 5   { for (k = 1; k <= 3; k++) shunt[$2, k] = $(k + 2); shunts++ }
    $1 == "summing" && NF == 3 { mode = (summings++ == 0) ? "four" : "two"; cm[mode] = $2; loop[mode] = $3 }
    $1 == "weight" && NF == 7  { for (k = 0; k < 4; k++) g[k, $2, $3] = $(k + 4); weights++ }
    END {
      if (gains != 2 || commons != 2 || shunts != 2 || summings != 2 || weights != 32) {
        printf "seed %d: %d gain, %d common, %d shunt, %d summing and %d weight lines\n", seed, gains, commons, shunts, summings, weights > "/dev/stderr"
        exit 1
      }
      cursor = g[0, 0, 15]
      if (!(cursor > 0)) { printf "seed %d: no cursor transconductance\n", seed > "/dev/stderr"; exit 1 }

      # weights relative to the cursor at +15, through the lines at dly 0
      path = 1; full = ""; full_high = ""; alone = ""; error = ""
      for (k = 0; k < 4; k++) {
        if (k > 0) path *= gain[0, k]
        for (s = 0; s <= 1; s++) {
          w = abs(g[k, s, 15]) / cursor * path
          if (full == "" || w < full) { full = w; full_tap = k }
          if (full_high == "" || w > full_high) full_high = w
          if (alone == "" || w / path < alone) alone = w / path
        }
        for (zero = 0; zero <= 1; zero++) {
          n = 0
          for (m = 15; m >= 1; m--) code[++n] = g[k, 1, m]
          code[++n] = g[k, zero, 0]
          for (m = 1; m <= 15; m++) code[++n] = g[k, 0, m]
          mean = (code[n] - code[1]) / (n - 1)
          if (!(mean > 0)) { printf "seed %d: no mean step on tap %d\n", seed, k > "/dev/stderr"; exit 1 }
          for (i = 2; i <= n; i++) {
            e = abs((code[i] - code[i - 1]) / mean - 1)
            if (error == "" || e > error) { error = e; error_tap = k; error_code = i - 16 }
          }
        }
      }
      low = ""; high = ""; cm_low = ""; cm_high = ""
      for (c = 0; c <= 1; c++) for (k = 1; k <= 3; k++) {
        if (low == "" || gain[c, k] < low) low = gain[c, k]
        if (high == "" || gain[c, k] > high) high = gain[c, k]
        if (cm_low == "" || common[c, k] < cm_low) cm_low = common[c, k]
        if (cm_high == "" || common[c, k] > cm_high) cm_high = common[c, k]
      }
      printf "%d", seed
      for (c = 0; c <= 1; c++) for (k = 1; k <= 3; k++) printf " %.4f", gain[c, k]
      printf " %.4f %.4f %.4f %d %.3f %d %d %.4f %.4f %.2f %.2f", low, high, full, full_tap, error, error_tap, error_code, cm["four"], cm["two"], loop["four"] * 1e6, loop["two"] * 1e6
      printf " %.4f %.4f", cm_low, cm_high
      for (k = 1; k <= 3; k++) printf " %.3f", shunt[0, k]
      printf " %.4f %.4f\n", full_high, alone
    }' >"$base.row" || fail "figures of seed $seed incomplete"
}

times >cpu.start
for (( seed = 1; seed <= seeds; seed++ )); do run_seed "$seed"; done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
{
  echo "# loops bench, corner $SIGNOFF_CORNER, dvt_sigma $dvt_sigma, $seeds seeds"
  echo "# seed; line gains 1 2 3 at dly 0, then at dly 63; lowest and highest line gain;"
  echo "# full-scale weight (lowest over taps and signs) and its tap; largest step error (LSB), its tap"
  echo "# and the code that the step ends on; summing common mode (V) four-tap and two-tap;"
  echo "# common-mode loop current a side (uA) four-tap and two-tap; line output common mode lowest"
  echo "# and highest (V); shunt control of lines 1 2 3 at dly 0 (V); full-scale weight highest over"
  echo "# taps and signs; full scale of the VTGAs alone (lowest, line gains left out)"
  for (( seed = 1; seed <= seeds; seed++ )); do cat "seed$seed.row"; done
} >loops_seeds.txt

grep -v '^#' loops_seeds.txt | awk -v n="$seeds" '
  function low(key, value, seed) { if (!(key in best) || value < best[key]) { best[key] = value; who[key] = seed } }
  function high(key, value, seed) { if (!(key in best) || value > best[key]) { best[key] = value; who[key] = seed } }
  {
    low("line_gain_min", $8, $1); high("line_gain_max", $9, $1)
    low("full_scale_min", $10, $1); high("weight_step_error_max_lsb", $12, $1)
    low("sum_cm_min_v", ($15 < $16) ? $15 : $16, $1); high("sum_cm_max_v", ($15 > $16) ? $15 : $16, $1)
    low("sum_cm_four_min_v", $15, $1); low("sum_cm_two_min_v", $16, $1)
    high("sum_cm_four_max_v", $15, $1); high("sum_cm_two_max_v", $16, $1)
    low("loop_current_four_min_ua", $17, $1); low("loop_current_two_min_ua", $18, $1)
    low("line_cm_min_v", $19, $1); high("line_cm_max_v", $20, $1)
    high("full_scale_max", $24, $1); low("vtga_full_scale_min", $25, $1)
    rows++
  }
  END {
    if (rows != n) { print "error: " rows " of " n " seeds" > "/dev/stderr"; exit 1 }
    split("line_gain_min line_gain_max full_scale_min weight_step_error_max_lsb sum_cm_min_v sum_cm_max_v " \
          "sum_cm_four_min_v sum_cm_four_max_v sum_cm_two_min_v sum_cm_two_max_v " \
          "loop_current_four_min_ua loop_current_two_min_ua line_cm_min_v line_cm_max_v " \
          "full_scale_max vtga_full_scale_min", names, " ")
    for (i = 1; i <= 16; i++) {
      printf "%s = %s\n", names[i], best[names[i]]
      printf "%s_seed = %d\n", names[i], who[names[i]]
    }
  }' || fail "figures incomplete"

times >cpu.end
awk 'NR == 2 { total = 0
               for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
               printf "cpu_seconds = %.1f\n", total }' cpu.end
