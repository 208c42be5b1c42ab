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
check_lsb=0.01           # codes built from their bits against the same codes solved

# VTGA codes solved, as sign * 16 + magnitude: each sign with no bit and with
# each bit alone, then +-15 and +-7 as checks
vtga_codes="0 1 2 4 8 16 17 18 20 24 15 31 7 23"
decks=$root/benches/decks

cd "$dir"

# ----------------------------------------------------------------------------
# Running decks
# ----------------------------------------------------------------------------
fill() {
  local template=$1 out=$2; shift 2
  local script=() pair
  for pair in "HEADER=$SIGNOFF_HEADER" "$@"; do script+=(-e "s#@${pair%%=*}@#${pair#*=}#g"); done
  sed "${script[@]}" "$decks/$template" >"$out"
  if grep -q '@[A-Z_]*@' "$out"; then fail "unfilled field in $out"; fi
}

# Gmin stepping prints singular-matrix warnings on its way, and these are
# not failures.
solved() {
  local deck=$1 marker=$2 base=${1%.sp}
  ngspice -b "$deck" >"$base.log" 2>&1 || return 1
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small|no such' "$base.log"; then return 1; fi
  grep -q "^$marker" "$base.log"
}

run_deck() {
  solved "$1" "$2" || fail "$1 did not finish (see $dir/${1%.sp}.log)"
}

# A point is tried from each start in turn: fill arguments, then the starts.
# The log of an attempt that fails is kept under its number.
solve_point() {
  local template=$1 base=$2 marker=$3 fields=$4 start attempt=0; shift 4
  for start in "$@"; do
    attempt=$(( attempt + 1 ))
    fill "$template" "$base.sp" $fields START="$start"
    if solved "$base.sp" "$marker"; then
      (( attempt == 1 )) || echo "$base solved from $start" >>retries.txt
      return 0
    fi
    mv "$base.log" "$base.attempt$attempt.log"
  done
  return 1
}

# ----------------------------------------------------------------------------
# Instances and starts
# ----------------------------------------------------------------------------
# The FFE's instances at the top level on their seeded cells, and the lines
# with their bias and termination alone.
ffe_top >ffe_instances.sp
ffe_top | awk '$1 == "xbias" || $1 == "xterm" || $1 ~ /^xdl/' >lines_instances.sp
[[ $(wc -l <lines_instances.sp) -eq 5 ]] || fail "lines, bias and termination not found in the FFE"
: >retries.txt

# Newton from the nominal point never converges on a seeded four-tap FFE,
# whose loops sit away from it, so that point goes straight to gmin
# stepping. The two-tap point starts from the nominal one, where most seeds
# need a few Newton iterations, and the lines at dly 63 from the seed's own
# point at dly 0. At ff_cold the lines of seed 12 at dly 63 defeat gmin
# stepping, source stepping and the transient start, and the seed's own
# point converges at once.
echo ".options noopiter" >start_gmin.sp
mismatch_netlist 1 nominal.cells.sp
fill loops_ffe.sp nominal_two.sp CELLS=nominal.cells.sp INSTANCES=ffe_instances.sp START=start_gmin.sp \
  SIGMA=0 UPPER_TAPS=0 NAME=nominal_two
run_deck nominal_two.sp "point complete"
awk '$2 == "=" && $1 !~ /#|branch/ && $1 !~ /^(vdd|vbsup|gen_[pn])$/ && $1 !~ /^(w[0-3]_[0-4]|dly[0-5]|tap_en[0-3]|sofs[0-5])$/ {
       printf ".nodeset v(%s)=%s\n", $1, $3 }' nominal_two.txt >start_two.sp
[[ -s start_two.sp ]] || fail "no node sets from the nominal two-tap point"

# Node sets of the lines at dly 63 from a seed's own point at dly 0: each
# delay bit moves a unit cell from the fast to the slow path, so those cells
# swap their voltages.
slow_start() {
  awk '
    $2 != "=" || $1 ~ /#|branch/ { next }
    $1 !~ /^(xbias|xterm|xdl[1-3])[.]/ && $1 !~ /^(tap[0-3]_[pn]|ib_dl[0-2]|ib_misc|pad_[pn]|ibias_in)$/ { next }
    { value[$1] = $3; order[++n] = $1 }
    END {
      if (!n) exit 1
      for (i = 1; i <= n; i++) {
        name = order[i]; out = value[name]
        if (match(name, /u[fs][0-3](_s[pn])?$/)) {
          other = substr(name, 1, RSTART) (substr(name, RSTART + 1, 1) == "f" ? "s" : "f") substr(name, RSTART + 2)
          if (other in value) out = value[other]
        }
        printf ".nodeset v(%s)=%s\n", name, out
      }
    }' "$1" >"$2" || fail "no node sets from $1"
}

# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------
# the VTGA ports of the whole FFE at weight 0
ports_of() {
  awk '$2 == "=" && $1 ~ /^(tap[0-3]_[pn]|ib_vtga[0-3]|sum_[pn])$/ { printf ".param %s=%s\n", $1, $3; n++ }
       END { if (n != 14) exit 1 }' "$1" >"$2" || fail "VTGA ports missing in $1"
}

# A seed whose point does not converge from any start is listed and counted,
# and the figures are taken over the others.
unsolved() {
  echo "$1 unsolved $2" >"seed$1.row"
  echo "seed $1: no operating point for $2" >&2
}

run_seed() {
  local seed=$1 base=seed$1 tap
  mismatch_netlist "$seed" "$base.cells.sp"
  local common="CELLS=$base.cells.sp SIGMA=$dvt_sigma"

  solve_point loops_ffe.sp "$base.four" "point complete" \
    "$common INSTANCES=ffe_instances.sp UPPER_TAPS=1 NAME=$base.four" start_gmin.sp ||
    { unsolved "$seed" "the four-tap FFE"; return; }
  solve_point loops_ffe.sp "$base.two" "point complete" \
    "$common INSTANCES=ffe_instances.sp UPPER_TAPS=0 NAME=$base.two" start_two.sp start_gmin.sp ||
    { unsolved "$seed" "the two-tap FFE"; return; }
  slow_start "$base.four.txt" "$base.slow_start.sp"
  solve_point loops_lines.sp "$base.lines" "lines complete" \
    "$common INSTANCES=lines_instances.sp" "$base.slow_start.sp" start_gmin.sp ||
    { unsolved "$seed" "the lines at dly 63"; return; }

  ports_of "$base.four.txt" "$base.ports.sp"
  for tap in 0 1 2 3; do
    fill loops_vtga.sp "$base.vtga$tap.sp" $common PORTS="$base.ports.sp" TAP=$tap CODES="$vtga_codes"
    run_deck "$base.vtga$tap.sp" "codes complete"
  done

  # one row per seed; the line figures of the two-tap point are left out
  awk -v seed="$seed" -v codes="$(wc -w <<<"$vtga_codes")" '
    function abs(x) { return x < 0 ? -x : x }
    FNR == 1 { two = (FILENAME ~ /[.]two[.]log$/) }
    $1 == "gain" && NF == 5 && !two    { c = ($2 == 63); for (k = 1; k <= 3; k++) gain[c, k] = $(k + 2); gains++ }
    $1 == "common" && NF == 5 && !two  { c = ($2 == 63); for (k = 1; k <= 3; k++) common[c, k] = $(k + 2); commons++ }
    $1 == "shunt" && NF == 5 && !two   { c = ($2 == 63); for (k = 1; k <= 3; k++) shunt[c, k] = $(k + 2); shunts++ }
    $1 == "summing" && NF == 3         { mode = two ? "two" : "four"; cm[mode] = $2; loop[mode] = $3; summings++ }
    $1 == "weight" && NF == 4          { solved[$2, $3] = $4; weights++ }
    END {
      if (gains != 2 || commons != 2 || shunts != 2 || summings != 2 || weights != 4 * codes) {
        printf "seed %d: %d gain, %d common, %d shunt, %d summing and %d weight lines\n", seed, gains, commons, shunts, summings, weights > "/dev/stderr"
        exit 1
      }
      # Each magnitude bit has its own cell, and every port is held by a
      # source, so a code is the sign with no bit plus what each set bit adds.
      for (k = 0; k < 4; k++) for (s = 0; s <= 1; s++) for (m = 0; m <= 15; m++) {
        g[k, s, m] = solved[k, 16 * s]
        for (b = 0; b < 4; b++) if (int(m / 2 ^ b) % 2) g[k, s, m] += solved[k, 16 * s + 2 ^ b] - solved[k, 16 * s]
      }
      check = 0
      for (k = 0; k < 4; k++) {
        lsb = (solved[k, 15] - solved[k, 31]) / 30
        if (!(lsb > 0)) { printf "seed %d: no mean step on tap %d\n", seed, k > "/dev/stderr"; exit 1 }
        split("15 31 7 23", list, " ")
        for (i in list) {
          s = int(list[i] / 16); m = list[i] % 16
          d = abs(g[k, s, m] - solved[k, list[i]]) / lsb
          if (d > check) check = d
        }
      }
      cursor = solved[0, 15]
      # weights relative to the cursor at +15, through the lines at dly 0
      path = 1; full = ""; full_high = ""; alone = ""; error = ""
      for (k = 0; k < 4; k++) {
        if (k > 0) path *= gain[0, k]
        for (s = 0; s <= 1; s++) {
          w = abs(solved[k, 16 * s + 15]) / cursor * path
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
      printf " %.4f %.4f %.4f\n", full_high, alone, check
    }' "$base.lines.log" "$base.four.log" "$base.two.log" "$base.vtga"[0-3].log >"$base.row" || fail "figures of seed $seed incomplete"
}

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
  echo "# taps and signs; full scale of the VTGAs alone (lowest, line gains left out); codes +-15 and"
  echo "# +-7 built from their bits against the same codes solved (LSB). A seed without an operating"
  echo "# point reads 'unsolved' and names the point."
  for (( seed = 1; seed <= seeds; seed++ )); do cat "seed$seed.row"; done
} >loops_seeds.txt

grep -v '^#' loops_seeds.txt | awk -v n="$seeds" -v check="$check_lsb" '
  function low(key, value, seed) { if (!(key in best) || value < best[key]) { best[key] = value; who[key] = seed } }
  function high(key, value, seed) { if (!(key in best) || value > best[key]) { best[key] = value; who[key] = seed } }
  $2 == "unsolved" { unsolved++; list = list " " $1; next }
  {
    low("line_gain_min", $8, $1); high("line_gain_max", $9, $1)
    low("full_scale_min", $10, $1); high("weight_step_error_max_lsb", $12, $1)
    low("sum_cm_min_v", ($15 < $16) ? $15 : $16, $1); high("sum_cm_max_v", ($15 > $16) ? $15 : $16, $1)
    low("sum_cm_four_min_v", $15, $1); low("sum_cm_two_min_v", $16, $1)
    high("sum_cm_four_max_v", $15, $1); high("sum_cm_two_max_v", $16, $1)
    low("loop_current_four_min_ua", $17, $1); low("loop_current_two_min_ua", $18, $1)
    low("line_cm_min_v", $19, $1); high("line_cm_max_v", $20, $1)
    high("full_scale_max", $24, $1); low("vtga_full_scale_min", $25, $1)
    high("superposition_error_max_lsb", $26, $1)
    rows++
  }
  END {
    if (!rows || rows + unsolved != n) { print "error: " rows " of " n " seeds solved" > "/dev/stderr"; exit 1 }
    if (best["superposition_error_max_lsb"] > check) {
      printf "error: codes built from their bits differ from the solved codes by %s LSB at seed %d\n",
             best["superposition_error_max_lsb"], who["superposition_error_max_lsb"] > "/dev/stderr"
      exit 1
    }
    split("line_gain_min line_gain_max full_scale_min weight_step_error_max_lsb sum_cm_min_v sum_cm_max_v " \
          "sum_cm_four_min_v sum_cm_four_max_v sum_cm_two_min_v sum_cm_two_max_v " \
          "loop_current_four_min_ua loop_current_two_min_ua line_cm_min_v line_cm_max_v " \
          "full_scale_max vtga_full_scale_min superposition_error_max_lsb", names, " ")
    for (i = 1; i <= 17; i++) {
      printf "%s = %s\n", names[i], best[names[i]]
      printf "%s_seed = %d\n", names[i], who[names[i]]
    }
    printf "unsolved_seeds = %d\n", unsolved
    if (unsolved) printf "seeds without an operating point, left out of the figures:%s\n", list
  }' || fail "figures incomplete"
echo "retried_points = $(wc -l <retries.txt)"

print_cpu_seconds
