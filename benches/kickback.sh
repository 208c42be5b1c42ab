#!/usr/bin/env bash
# ============================================================================
# kickback.sh  monitor kickback on the data-slicer thresholds
# ============================================================================
# Usage: bash benches/kickback.sh   (from the project root, under signoff)
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}

source "$root/benches/lib/bench.sh"

cd "$dir"
iverilog -g2012 -o kickback_stepper.vvp "$root/tb/kickback_stepper.sv" || fail "stepper did not compile"
ivlng=$(ngspice_library)/ivlng
sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" -e "s|@IVLNG@|$ivlng|" "$root/benches/decks/kickback.sp" >kickback.sp
ngspice -b kickback.sp >kickback.log 2>&1 || fail "ngspice failed on kickback.sp (see $dir/kickback.log)"

# A transient that stops on 'timestep too small' runs once more with a 3 ps
# step limit, as in the offset bench; the stepper starts afresh with it.
retried=0
if grep -q 'Timestep too small' kickback.log; then
  mv kickback.log kickback.4p.log
  sed -i 's/^tran 1p \([0-9]*p\) 0 4p$/tran 1p \1 0 3p/' kickback.sp
  grep -q '^tran 1p [0-9]*p 0 3p$' kickback.sp || fail "no 4 ps step limit to lower in kickback.sp"
  ngspice -b kickback.sp >kickback.log 2>&1 || fail "ngspice failed on kickback.sp (see $dir/kickback.log)"
  retried=1
fi
if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small' kickback.log; then
  fail "ngspice reported an error on kickback.sp (see $dir/kickback.log)"
fi
grep -q '^kickback complete' kickback.log || fail "kickback.sp did not finish (see $dir/kickback.log)"
grep -q '^worst shift ' kickback.log || fail "the stepper did not finish its searches (see $dir/kickback.log)"
grep -E '^(threshold|worst shift) ' kickback.log >&2
echo "retried_at_3ps = $retried"
grep -E '^(summing_node_(r_ohm|cm_v)|code_mv|phase[0-7]_max_mv|kickback_(estimate|max)_mv|kickback_phase|kickback_slicer_odd|search_edges) = ' kickback.log

print_cpu_seconds
