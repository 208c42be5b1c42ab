#!/usr/bin/env bash
# ============================================================================
# lane.sh  FFE bench, link-model training and whole-lane run
# ============================================================================
# Usage: bash benches/lane.sh ffe|model|lane   (from the project root, under signoff)
set -euo pipefail

mode=${1:?mode ffe, model or lane}
root=$PWD
dir=${SIGNOFF_DIR:?}
bin=$root/build/model
source "$root/benches/lib/bench.sh"
source "$root/benches/lib/runs.sh"

ui=80e-12
ui_ps=80
tx_start_ps=200          # transmitter leaves zero differential here
spacings=(15 31 47)      # FFE bench: slow path alone at three loads, about 18, 33 and 41 ps at tt
lane_bits=245           # 136 bits compared after the settling span, over one PRBS7 period
settle_bits=64
model_bits=1000000       # model bench
lane_model_bits=100000   # the lane bench's own training run, a check of the codes only
cdr_steps=3              # host moves of the data clock by EYE_CENTRE, at most
model_clock_start_ps=200 # clk_d0 and monitor phase 0 in the model before any move
train_seed=1

for tool in channel/hl_channel link/hl_link measure/hl_measure train/hl_train; do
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
# FFE bench: least-squares and grid codes on characterised taps
# ----------------------------------------------------------------------------
if [[ $mode == ffe ]]; then
  # The eye rows are held at the slow corners, and the tt run serves the
  # two-tap current row alone, so at tt with nominal wires the bench solves
  # its two points at the middle spacing and stops.
  wscale=$(awk -F= 'tolower($1) ~ /^\.param +wscale *$/ { print $2 + 0 }' "$SIGNOFF_HEADER" | tail -n 1)
  if [[ ${SIGNOFF_CORNER:?} == tt && $wscale == 1 ]]; then
    w=(0 0 0 0); dly=${spacings[1]}
    reference_nodesets
    current_ratio
    exit 0
  fi

  bash "$root/benches/sampling.sh" "$dir/sampling" >sampling.out || fail "sampling characterisation failed"
  sampling_ps=$(value sampling_instant_ps sampling.out)
  characterise_taps "${spacings[@]}"
  w=(0 0 0 0); dly=${spacings[1]}
  reference_nodesets
  weight_points
  "$bin/link/hl_link" fit --taps taps --spacings "$(IFS=,; echo "${spacings[*]}")" \
    --ui "$ui" --pulse-start-ps "$tx_start_ps" >fit.out || fail "model fit failed"
  cat fit.out
  read_codes fit.out
  centre_ps=$(value sample_time_ps fit.out)
  clock_ps=$(awk -v c="$centre_ps" -v s="$sampling_ps" -v p=$((2 * ui_ps)) -v t="$tx_start_ps" \
    'BEGIN { x = c + t - s; while (x > 300) x -= p; while (x < 140) x += p; printf "%.0f\n", x }')
  echo "clock_phase_ps = $clock_ps"
  echo "sampling_instant_ps = $sampling_ps"
  run_ffe
  exit 0
fi

# ----------------------------------------------------------------------------
# Characterisation and training by the logic on the link model
# ----------------------------------------------------------------------------
characterise_once "$dir/char" characterise.log
sampling_ps=$(value sampling_instant_ps char/params.txt)

# The model bench draws random offsets for the slicers and the summing node, so
# the calibration has work to do. The transistor lane has no mismatch, so the
# lane bench trains the model with none, and its trims then fit the transistors.
train_options=(--bits "$model_bits")
[[ $mode == lane ]] && train_options=(--bits "$lane_model_bits" --slicer-sigma-mv 0 --ffe-sigma-mv 0)
"$bin/train/hl_train" --char char --channel long --taps 4 --seed "$train_seed" "${train_options[@]}" \
  --data-clock-ps "$model_clock_start_ps" \
  --cdr-steps "$cdr_steps" --out "$dir" >train.out 2>train.err || { cat train.out train.err >&2; fail "training on the link model failed"; }
cat train.out

if [[ $mode == model ]]; then
  exit 0
fi
[[ $mode == lane ]] || fail "unknown mode $mode"

# ----------------------------------------------------------------------------
# Whole lane on the trained codes
# ----------------------------------------------------------------------------
read_trained_codes train.out

# The model keeps the whole bulk delay of the line and starts its bits at the
# characterisation's tx_start_ps, and the lane deck keeps line_delay_ps of it
# and starts at its own tx_start_ps. Phases are kept modulo two UI, so each data
# slicer decides at the same point of the bit pattern as in the model. The
# monitor phases stay where the model had them, because its host moves only
# the data clocks.
model_start_ps=$(value tx_start_ps char/params.txt)
model_clock_ps=$(awk '$1 ~ /^data_clock_ps(_[0-9]+)?$/ && $2 == "=" { x = $3 } END { print x }' train.out)
[[ -n $model_clock_ps ]] || fail "no data_clock_ps in train.out"
to_lane() {
  awk -v t="$1" -v m="$model_start_ps" -v l="$tx_start_ps" -v b="$bulk_ps" -v d="$line_delay_ps" -v p=$((2 * ui_ps)) \
    'BEGIN { x = t - m + l - b + d; while (x >= 300) x -= p; while (x < 140) x += p; printf "%.0f\n", x }'
}
clock_ps=$(to_lane "$model_clock_ps")
monitor_ps=$(to_lane "$model_clock_start_ps")
echo "clock_phase_ps = $clock_ps"
echo "monitor_phase_ps = $monitor_ps"
echo "sampling_instant_ps = $sampling_ps"

run_lane
