#!/usr/bin/env bash
# ============================================================================
# trim.sh  data-slicer trim step at each corner
# ============================================================================
# Usage: bash benches/trim.sh   (from the project root, under signoff)
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}

source "$root/benches/lib/bench.sh"

cd "$dir"
sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" "$root/benches/decks/slicer_trim.sp" >trim.sp
ngspice -b trim.sp >trim.log 2>&1 || fail "ngspice failed on trim.sp (see $dir/trim.log)"
if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small' trim.log; then
  fail "ngspice reported an error on trim.sp (see $dir/trim.log)"
fi
grep -q '^trim complete' trim.log || fail "trim.sp did not finish (see $dir/trim.log)"
grep -E '^(flips_even_odd_mv|flip_counts) ' trim.log >&2
grep -E '^step_(even|odd|min|max)_mv = ' trim.log
print_cpu_seconds
