#!/usr/bin/env bash
# ============================================================================
# logic.sh  training logic on the lane model at tt
# ============================================================================
# Usage: bash benches/logic.sh   (from the project root, under signoff; HL_LOGIC_BENCH
#        names another hl_logic_bench)
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
bench=${HL_LOGIC_BENCH:-$root/build/model/train/hl_logic_bench}
source "$root/benches/lib/bench.sh"

[[ -x $bench ]] || fail "missing $bench: run make model"
cd "$dir"

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------
characterise_once char characterise.log

# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
# The target fails on unknown outputs as well as on a build error, so its
# status is not used. Only a missing count line means that it could not run.
make -C "$root" --no-print-directory rtl-reset RTL_BUILD="$dir/rtl" >reset.log 2>&1 || true
grep -E '^reset_unknown_outputs = [0-9]+$' reset.log ||
  fail "the reset test printed no count (see $dir/reset.log)"

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
"$bench" char >logic_bench.out 2>logic_bench.err ||
  fail "hl_logic_bench could not run: $(cat logic_bench.err)"
grep -q '^failures = [0-9]' logic_bench.out || fail "hl_logic_bench printed no failure count"
cat logic_bench.out
