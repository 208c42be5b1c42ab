#!/usr/bin/env bash
# ============================================================================
# sampling.sh  data-slicer sampling instant and clock-to-q
# ============================================================================
# Usage: bash benches/sampling.sh OUTDIR   (SIGNOFF_HEADER, SIGNOFF_NETLIST set)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:?output folder}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
template=$root/benches/decks/sampling_step.sp

fail() { echo "error: $*" >&2; exit 1; }

edge_ps=360              # third rising edge of the bench clock
read_ps=525              # just after the fourth edge, before its decision
early_ps=260             # step arrival that is always in time
late_ps=500              # step arrival that always misses the third edge
steps=10                 # bisection halvings, 0.23 ps at the end

mkdir -p "$out"
cd "$out"
vdd=$(awk -F= 'tolower($1) ~ /^\.param +vdd *$/ { print $2 + 0 }' "$header" | tail -n 1)
[[ -n $vdd ]] || fail "no .param vdd in $header"
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# ----------------------------------------------------------------------------
# Clock load
# ----------------------------------------------------------------------------
# 0.15 fF stands in for each demultiplexer pin on clk0 and q (0.07 to 0.16 fF
# at the operating point). With the real demultiplexer instantiated the
# instant moved by less than 0.1 ps while the CPU time grew fourfold.
load="Cdemux clk0 0 {0.15f*cscale}
Cdata  q    0 {0.15f*cscale}"

# ----------------------------------------------------------------------------
# One run: the step's source crosses zero at $1 ps
# ----------------------------------------------------------------------------
run() {
  local arrival=$1 name=run_$2
  awk -v header="$header" -v netlist="$netlist" -v load="$load" -v half="$half" \
      -v start="$(awk -v a="$arrival" 'BEGIN { print a - 10 }')" \
      -v end="$(awk -v a="$arrival" 'BEGIN { print a + 10 }')" \
      -v stop=$(( read_ps + 1 )) -v read=$read_ps -v edge=$(( edge_ps - 20 )) '
    { gsub(/@HEADER@/, header); gsub(/@NETLIST@/, netlist); gsub(/@LOAD@/, load)
      gsub(/@HALF@/, half); gsub(/@START@/, start); gsub(/@END@/, end)
      gsub(/@STOP@/, stop); gsub(/@READ@/, read); gsub(/@EDGE@/, edge); print }' \
    "$template" >"$name.sp"
  ngspice -b "$name.sp" >"$name.log" 2>&1 || fail "ngspice failed in $out/$name.log"
  # t_q only exists when q rises, so a failed measure is not a failed run
  if grep -Evi '^error: measure' "$name.log" | grep -Eqi '^(error|fatal)|aborted|timestep too small'; then
    fail "simulation error in $out/$name.log"
  fi
  awk '$2 == "=" && $1 ~ /^(t_clock|t_clk0|t_zero|t_q|q_read)$/ { print $1, $3 }' "$name.log" >"$name.values"
  local need
  for need in t_clock t_zero q_read; do
    grep -q "^$need " "$name.values" || fail "measure $need missing in $out/$name.log"
  done
}

value() { awk -v n="$1" '$1 == n { print $2 }' "$2.values"; }
decision() { awk -v h="$half" '$1 == "q_read" { print ($2 > h) ? 1 : 0 }' "$1.values"; }

# ----------------------------------------------------------------------------
# Bracket and bisection
# ----------------------------------------------------------------------------
run $early_ps early
run $late_ps late
[[ $(decision run_early) == 1 && $(decision run_late) == 0 ]] || fail "step arrival not bracketed"
grep -q '^t_q ' run_early.values || fail "q never rose in run_early"

low=$early_ps; high=$late_ps; low_run=run_early; high_run=run_late
for (( i = 1; i <= steps; i++ )); do
  middle=$(awk -v a="$low" -v b="$high" 'BEGIN { printf "%.4f", (a + b) / 2 }')
  run "$middle" "step$i"
  if [[ $(decision "run_step$i") == 1 ]]; then low=$middle; low_run=run_step$i
  else high=$middle; high_run=run_step$i; fi
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
awk -v zl="$(value t_zero $low_run)" -v cl="$(value t_clock $low_run)" \
    -v zh="$(value t_zero $high_run)" -v ch="$(value t_clock $high_run)" \
    -v q="$(value t_q run_early)" -v c="$(value t_clock run_early)" \
    -v k="$(value t_clk0 run_early)" 'BEGIN {
  printf "sampling_instant_ps = %.2f\n", ((zl - cl) + (zh - ch)) / 2 * 1e12
  printf "clk_to_q_ps = %.2f\n", (q - c) * 1e12
  printf "clk_rx_delay_ps = %.2f\n", (k - c) * 1e12 }'
