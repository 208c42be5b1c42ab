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

fail() { echo "error: $*" >&2; exit 1; }

cd "$dir"
sed -e "s|@HEADER@|$header|" -e "s|@NETLIST@|$netlist|" "$root/benches/decks/slicer_trim.sp" >trim.sp
ngspice -b trim.sp >trim.log 2>&1 || fail "ngspice failed on trim.sp (see $dir/trim.log)"
if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small' trim.log; then
  fail "ngspice reported an error on trim.sp (see $dir/trim.log)"
fi
grep -q '^trim complete' trim.log || fail "trim.sp did not finish (see $dir/trim.log)"
grep -E '^(flips_even_odd_mv|flip_counts) ' trim.log >&2
grep -E '^step_(even|odd|min|max)_mv = ' trim.log
# The times builtin runs in this shell, because a subshell starts from zero.
times >cpu.end
awk 'NR == 2 { total = 0
               for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
               printf "cpu_seconds = %.1f\n", total }' cpu.end
