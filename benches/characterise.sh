#!/usr/bin/env bash
# ============================================================================
# characterise.sh  one corner's folder for the link model
# ============================================================================
# Usage: bash benches/characterise.sh OUTDIR   (SIGNOFF_* set by the caller)
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:?output folder}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
source "$root/benches/lib/bench.sh"
source "$root/benches/lib/runs.sh"
source "$root/benches/lib/characterise.sh"

mkdir -p "$out"
cd "$out"
rm -f cpu.txt

timed sampling  sampling_instant
timed reference reference_point
timed inputs    slicer_inputs
timed blocks    block_points
timed sofs      sofs_points
timed taps      tap_responses
timed large     large_runs
timed spacing   spacing_table
timed weights   weight_table
timed slicers   slicer_steps
params_file
timed monitor   monitor_table
compression_fit
awk '{ total += $3 } END { printf "cpu_total_s = %.1f\n", total }' cpu.txt | tee -a cpu.txt
