#!/usr/bin/env bash
# ============================================================================
# lane.sh  characterise, fit codes and run the FFE or whole lane
# ============================================================================
# Usage: bash benches/lane.sh ffe|lane   (from the project root, under signoff)
set -euo pipefail

mode=${1:?mode ffe or lane}
root=$PWD
dir=${SIGNOFF_DIR:?}
bin=$root/build/model
source "$root/benches/lib/bench.sh"
source "$root/benches/lib/runs.sh"

ui=80e-12
ui_ps=80
tx_start_ps=200          # transmitter leaves zero differential here
spacings=(15 31 47)     # slow path alone at three loads: about 18, 33 and 41 ps at tt
lane_bits=256
settle_bits=64

for tool in channel/hl_channel link/hl_link measure/hl_measure; do
  [[ -x $bin/$tool ]] || fail "missing $bin/$tool: run make model"
done
cd "$dir"

# ----------------------------------------------------------------------------
# Channel with its bulk delay taken out
# ----------------------------------------------------------------------------
"$bin/channel/hl_channel" subckt long channel_full.sp >channel.log
bulk_ps=$(awk 'toupper($1) ~ /^T/ { for (i = 1; i <= NF; i++) if (tolower($i) ~ /^td=/) { sub(/^[tT][dD]=/, "", $i); print $i * 1e12 } }' channel_full.sp)
[[ -n $bulk_ps ]] || fail "no T line in the channel subcircuit"
sed -E 's/([Tt][Dd]=)[^ ]+/\1'"$line_delay_ps"'p/' channel_full.sp >channel_long.sp
echo "channel_bulk_delay_ps = $bulk_ps" >&2

# ----------------------------------------------------------------------------
# Sampling instant of the data slicers
# ----------------------------------------------------------------------------
bash "$root/benches/sampling.sh" "$dir/sampling" >sampling.out || fail "sampling characterisation failed"
sampling_ps=$(value sampling_instant_ps sampling.out)

# ----------------------------------------------------------------------------
# Tap responses and weight tables
# ----------------------------------------------------------------------------
characterise_taps "${spacings[@]}"
weight_tables "${spacings[@]}"

# ----------------------------------------------------------------------------
# Codes and data-clock phase from the model
# ----------------------------------------------------------------------------
"$bin/link/hl_link" fit --taps taps --spacings "$(IFS=,; echo "${spacings[*]}")" \
  --ui "$ui" --pulse-start-ps "$tx_start_ps" >fit.out || fail "model fit failed"
cat fit.out
read_codes fit.out
centre_ps=$(value sample_time_ps fit.out)

# bench clock edge so that the slicer decides at the model's eye centre
clock_ps=$(awk -v c="$centre_ps" -v s="$sampling_ps" -v p=$((2 * ui_ps)) -v t="$tx_start_ps" \
  'BEGIN { x = c + t - s; while (x > 300) x -= p; while (x < 140) x += p; printf "%.0f\n", x }')
echo "clock_phase_ps = $clock_ps"
echo "sampling_instant_ps = $sampling_ps"

case $mode in
  ffe)  run_ffe ;;
  lane) run_lane ;;
  *)    fail "unknown mode $mode" ;;
esac
