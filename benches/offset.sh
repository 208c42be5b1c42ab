#!/usr/bin/env bash
# ============================================================================
# offset.sh  slicer offsets after the trim searches, seeded mismatch
# ============================================================================
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"
source "$root/benches/lib/bench.sh"
source "$root/benches/lib/offset.sh"

# A seed costs about 50 CPU s and the dynamic run about 210 s, so the
# sign-off run takes the first four of the 32 fixed seeds, and make
# offset-sweep runs all of them.
seeds=${OFFSET_SEEDS:-4}
(( seeds >= 1 && seeds <= 32 )) || fail "OFFSET_SEEDS must be 1 to 32"
seed_list=$(seq 1 "$seeds")
[[ -n ${OFFSET_SEED_LIST:-} ]] && seed_list=$OFFSET_SEED_LIST   # chosen seeds for manual runs only
dvt_sigma=15m            # threshold sigma of every device
reach_ua=600             # widest residual search, about 250 mV
resolution_mv=0.25
lsb_codes=8              # nominal trim step from trims -8 and +8
check_mv=0.5             # summing-load deck against the whole FFE
limit_code=31            # a search that ends here has run out of range
settle_ps=10240          # the logic's SETTLE, 8 cycles of clk_div
decks=$root/benches/decks

# Instances after the bench's own, so the earlier draws stay as they were
extra_instances="xphase:phase_mux xfine:fine_delay xmonclk:monitor_clk"

cd "$dir"

# ----------------------------------------------------------------------------
# Trained codes of this corner
# ----------------------------------------------------------------------------
codes=$(awk -v c="$SIGNOFF_CORNER" '$1 == c' "$root/benches/trained_codes.txt")
[[ -n $codes ]] || fail "no trained codes for corner $SIGNOFF_CORNER in benches/trained_codes.txt"
read -r _ dly w0 w1 w2 w3 tap_en <<<"$codes"
w=("$w0" "$w1" "$w2" "$w3")
echo "trained codes: dly $dly, weights ${w[*]}, tap_en $tap_en" >&2

# ----------------------------------------------------------------------------
# Includes
# ----------------------------------------------------------------------------
# corner, seeded netlist and the trained codes
seed_include() {
  local netlist=$1 sigma=$2 keep=${3:-0} k b bits
  echo ".include $SIGNOFF_HEADER"
  echo ".include $netlist"
  echo ".param dvt_sigma=$sigma keep_points=$keep"
  for k in 0 1 2 3; do
    bits=($(sign_magnitude "${w[k]}" 5))
    for b in 0 1 2 3 4; do echo ".param w${k}_$(( 4 - b ))=${bits[b]}"; done
  done
  bits=($(unsigned_bits "$dly" 6))
  for b in 0 1 2 3 4 5; do echo ".param dly$(( 5 - b ))=${bits[b]}"; done
  for b in 0 1 2 3; do echo ".param tap_en$(( 3 - b ))=${tap_en:b:1}"; done
}

# The whole FFE's points at weights 0 and trained, with the VTGAs' inputs
# and bias lines
points_include() {
  awk '
    BEGIN { split("tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n ib_vtga0 ib_vtga1 ib_vtga2 ib_vtga3", input, " ") }
    $1 ~ /^((v|i)_[pn]|ib_sum|v0)_(zero|trained)$/ && NF == 2 { printf ".param %s=%s\n", $1, $2 }
    $1 ~ /^vtga_inputs_(zero|trained)$/ && NF == 13 { set = substr($1, 13)
                                                    for (k = 1; k <= 12; k++) printf ".param %s_%s=%s\n", input[k], set, $(k + 1) }' "$1"
}

# The gated monitor pulse of the clock run, whose phase0 crosses 80 ps after
# the replay's clk_d0, moved so that it fires in the replay's second cycle,
# and held low outside its window. A pwl() of time sets no breakpoints.
clock_include() {
  awk -v shift=240 'NR > 1 { t = $1 * 1e12
                if (t > 300 && !found && $2 > 0.35) found = t
                time[++n] = t; value[n] = $2 }
       END {
         if (!found) { print "no gated monitor pulse in the clock run" > "/dev/stderr"; exit 1 }
         printf "Bmon_replica mon_replica 0 V = pwl(time, 0, 0, %.4e, 0", (found - 60 - shift) * 1e-12
         for (i = 1; i <= n; i++)
           if (time[i] > found - 40 && time[i] < found + 140) printf ", %.4e, %.6g", (time[i] - shift) * 1e-12, value[i]
         printf ", %.4e, 0)\n", (found + 160 - shift) * 1e-12
       }' "$1"
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
run_deck() {
  local deck=$1 log=$2 marker=$3
  ngspice -b "$deck" >"$log" 2>&1 || true
  check_log "$log" "$marker"
}

# The replay solves a failed start or summing point again with the other
# solver, runs a decision that stops short again, and stops itself when the
# retries fail as well, so the messages of such runs are passed over in its
# log.
check_log() {
  local log=$1 marker=$2 retried='Transient op failed, timestep too small|operating point could not be simulated successfully|initial timepoint: trouble with node|tran simulation\(s\) aborted|RHS "length\(time\) gt 1" invalid'
  [[ $log == replay.log ]] && retried="$retried|(TRAN|OP): +Timestep too small|op simulation\\(s\\) aborted|vector sum_p is not available|RHS \"length\\(v\\(sum_p\\)\\) gt 0\" invalid"
  if grep -Ev "$retried" "$log" |
     grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small|no such|mismatched|interrupted due to error|out of interval|invalid'; then
    fail "ngspice reported an error (see $PWD/$log)"
  fi
  if grep -E '^(decision|codes|residuals|levels|currents|node_impedance|final) ' "$log" | grep -Eiq '[ =]-?nan\b'; then
    fail "a result is not a number (see $PWD/$log)"
  fi
  grep -q "^$marker" "$log" || fail "$log did not finish (see $PWD/$log)"
}

# Whole FFE at weights 0 and trained. The starts are tried in turn. Where
# the nominal points are given: the seed's weight-0 point alone by source
# stepping, and then both points by Newton from node sets built on it; the
# same from the last point of a walk
# of the delay code up from dly 0, whose point converges where the trained
# code's does not (design failures 8.7). Then gmin stepping from scratch,
# and gmin stepping from the walk's node sets. A seed that none solves
# stops the bench.
run_point() {
  local netlist=$1 sigma=$2 keep=${3:-0} nominal=${4:-} start starts="1 2 3"
  [[ -n $nominal ]] && starts="5 3 2 4"
  for start in $starts; do
    rm -f offset_point_nodes.new
    echo ".param ns_weights=0" >offset_point_nodes.inc
    {
      seed_include "$netlist" "$sigma" "$keep"
      case $start in
        1|5) echo ".param start=$start"; echo ".options gminsteps=0" ;;
        2) echo ".param start=2"; echo ".options gminsteps=1 srcsteps=0" ;;
        3) echo ".param start=3"; echo ".options noopiter" ;;
        4) echo ".param start=4"; echo ".include offset_walk_nodes.inc" ;;
      esac
    } >offset_seed.inc
    case $start in
      5) rm -f offset_point_zero.raw
         ngspice -b "$decks/offset_point.sp" >zero.log 2>&1 || true
         solved zero.log 'point zero' && [[ -s offset_point_zero.raw ]] || continue
         point_nodesets offset_point_zero.raw "$nominal/offset_point_zero.raw" "$nominal/offset_point_trained.raw" \
           >offset_point_nodes.new || continue ;;
      3) rm -f offset_walk.raw
         ngspice -b "$decks/offset_point.sp" >walk.log 2>&1 || true
         solved walk.log 'point walked' && [[ -s offset_walk.raw ]] || continue
         walk_nodesets offset_walk.raw >offset_walk_nodes.inc
         [[ -n $nominal ]] || { start=4; { seed_include "$netlist" "$sigma" "$keep"; echo ".param start=4"; echo ".include offset_walk_nodes.inc"; } >offset_seed.inc; }
         [[ -z $nominal ]] ||
           point_nodesets offset_walk.raw "$nominal/offset_point_zero.raw" "$nominal/offset_point_trained.raw" \
             >offset_point_nodes.new || continue ;;
      4) [[ -s offset_walk_nodes.inc ]] || continue ;;
    esac
    if [[ -s offset_point_nodes.new ]]; then
      mv offset_point_nodes.new offset_point_nodes.inc
      { seed_include "$netlist" "$sigma" "$keep"; echo ".param start=0"; echo ".options gminsteps=0"; } >offset_seed.inc
    fi
    ngspice -b "$decks/offset_point.sp" >point.log 2>&1 || true
    if solved point.log 'point complete'; then
      echo "$start" >point.start
      return 0
    fi
    mv point.log "point.start$start.log"
  done
  fail "no whole-FFE operating point from any start (see $PWD/point.start*.log)"
}

# a point deck's log that reached its marker without an error
solved() {
  grep -q "^$2" "$1" && ! grep -Eiq '^error|aborted|no such|[ =]-?nan\b' "$1"
}

# node sets from the last point of an ASCII raw file, voltages of the
# circuit's own nodes only
walk_nodesets() {
  awk "$raw_points"'
    END {
      for (i = 0; i < count; i++) {
        n = name[i]; gsub(/^v\(|\)$/, "", n)
        if (kind[i] != "voltage" || n ~ /#|sweep/) continue
        if (n ~ /^(vdd|vbsup|weights|zero|keep_points|start|dly_walk|cal|dly[0-5]|w[0-3]_[0-4]|tap_en[0-3]|sofs[0-5])$/) continue
        printf ".nodeset v(%s)=%s\n", n, value[point, i]
      }
    }' "$1"
}

# the seed's monitor clock, then the replay of its searches. The node sets
# come from the nominal slicers' point, solved here where none are given.
run_replay() {
  local netlist=$1 sigma=$2 lsb_mode=$3 nodes=${4:-}
  { seed_include "$netlist" "$sigma"; points_include point.log; } >offset_seed.inc
  run_deck "$decks/offset_clock.sp" clock.log "clock complete"
  clock_include offset_clock.txt >offset_clock.inc || fail "no monitor clock (see $PWD/clock.log)"
  echo ".param lsb_mode=$lsb_mode resolution_mv=$resolution_mv reach_ua=$reach_ua" >offset_search.inc
  if [[ -n $nodes ]]; then
    cp "$nodes" offset_nodes.inc
  else
    echo ".param ns_ofse=0 ns_ofso=0 ns_thr=0 ns_cal=0" >offset_nodes.inc
    run_deck "$decks/offset_nodes.sp" nodes.log "nodes complete"
    replay_nodesets offset_nodes.raw >offset_nodes.new
    grep -q '^\.nodeset' offset_nodes.new || fail "no node sets from the slicers' point (see $PWD/nodes.log)"
    mv offset_nodes.new offset_nodes.inc
  fi
  run_deck "$decks/offset_replay.sp" replay.log "replay complete"
}

# ----------------------------------------------------------------------------
# Nominal corner: the trim step
# ----------------------------------------------------------------------------
mkdir -p nominal
(
  cd nominal
  netlist=$PWD/netlist.sp
  extra_instances=$extra_instances mismatch_netlist 1 "$netlist"
  run_point "$netlist" 0 1
  run_replay "$netlist" 0 1
) || exit 1
trim_lsb_mv=$(awk -v c="$lsb_codes" '$1 == "residuals" { e = $2; o = $3 } $1 == "levels" { le = $2; lo = $3 }
  END { printf "%.4f", ((le + e) - (lo + o)) / (2 * c) }' nominal/replay.log)
echo "trim_lsb_mv = $trim_lsb_mv"
awk '$1 == "node_impedance" { printf "summing_node_%s_self_ohm = %.1f\nsumming_node_%s_mutual_ohm = %.1f\nsumming_node_%s_c_ff = %.2f\n",
       $2 ? "trained" : "zero", $3, $2 ? "trained" : "zero", $4, $2 ? "trained" : "zero", $5 * 1e15 }' nominal/replay.log

# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------
run_seed() {
  local seed=$1 netlist
  mkdir -p "seed$seed"
  cd "seed$seed"
  netlist=$PWD/netlist.sp
  extra_instances=$extra_instances mismatch_netlist "$seed" "$netlist"
  run_point "$netlist" "$dvt_sigma" 0 "$dir/nominal"
  run_replay "$netlist" "$dvt_sigma" 0 "$dir/nominal/offset_nodes.inc"

  # one row per seed
  awk -v seed="$seed" -v lsb="$trim_lsb_mv" '
    FILENAME ~ /point/ && $1 == "v0_zero" { z = $2 * 1e3 }
    FILENAME ~ /point/ && $1 == "v0_trained" { t = $2 * 1e3 }
    FILENAME ~ /point/ && $1 == "bias_zero" { bias = $2 }
    FILENAME ~ /replay/ && $1 == "loaded_sofs0_mv" && $2 == 0 { rz = $3 }
    FILENAME ~ /replay/ && $1 == "loaded_sofs0_mv" && $2 == 1 { rt = $3 }
    FILENAME ~ /replay/ && $1 == "codes" { c0 = $2; c1 = $3; s = $4; thr = $5; st = $6; t0 = $7; t1 = $8 }
    FILENAME ~ /replay/ && $1 == "residuals" { re = $2; ro = $3 }
    FILENAME ~ /replay/ && $1 == "levels" { le = $2; lo = $3 }
    FILENAME ~ /replay/ && $1 == "decisions_total" { d = $2 }
    FILENAME ~ /replay/ && $1 == "monitor_swing" { swing = $2 }
    FILENAME ~ /replay/ && $1 == "plain_sides" { plain = $2 }
    END {
      check = (z - rz) ^ 2 > (t - rt) ^ 2 ? sqrt((z - rz) ^ 2) : sqrt((t - rt) ^ 2)
      ue = le + re + t0 * lsb - t; uo = lo + ro + t1 * lsb - t
      printf "%4d %4d %4d %4d %4d %4d %4d %4d %9.3f %9.3f %7.4f %9.3f %9.3f %9.3f %9.3f %9.3f %9.3f %7.4f %4d %2d %2d\n",
        seed, c0, c1, s, thr, st, t0, t1, z, t, check, re, ro, ue, uo, le, lo, bias, d, swing, plain
    }' point.log replay.log >row.txt
  cd ..
}

for seed in $seed_list; do
  ( run_seed "$seed" ) || fail "seed $seed failed (see $dir/seed$seed)"
done

# ----------------------------------------------------------------------------
# Table and figures
# ----------------------------------------------------------------------------
{
  echo "# trim codes and offsets of the offset bench, corner $SIGNOFF_CORNER, dvt_sigma $dvt_sigma"
  echo "# seed: cal trims ofs0 ofs1, sofs and thr at weight 0, sofs at the trained codes, recentred ofs0 ofs1;"
  echo "# summing node (mV) at weights 0 and trained, sofs 0, whole FFE; summing-load deck against it (mV);"
  echo "# residual even odd, untrimmed estimate even odd (mV); summing node at the final codes at the"
  echo "# even and odd decisions (mV); ibias_in (V); decisions; monitor swing (1) or none (0);"
  echo "# weight sets on a plain resistance a side"
  for seed in $seed_list; do tr -s ' ' <"seed$seed/row.txt" | sed 's/^ //'; done
} >offset_codes.txt

awk -v limit="$limit_code" -v check="$check_mv" '
  function worse(value, seed, key) { if (value > best[key] || !(key in best)) { best[key] = value; who[key] = seed } }
  /^#/ { next }
  {
    seed = $1
    for (i = 2; i <= 8; i++) if ($i == limit || $i == -limit) at_limit[seed] = at_limit[seed] " " names[i - 1]
    if ($11 > check) bad = bad " " seed
    worse($11, seed, "check")
    worse(sqrt($12 * $12), seed, "trimmed"); worse(sqrt($13 * $13), seed, "trimmed")
    worse(sqrt($14 * $14), seed, "untrimmed"); worse(sqrt($15 * $15), seed, "untrimmed")
    n++; if (!bmin || $18 < bmin) bmin = $18; if ($18 > bmax) bmax = $18
    if ($20 < 0.5) dead = dead " " seed
    if ($21 > 0.5) plain = plain " " seed
  }
  BEGIN { split("cal_ofs0 cal_ofs1 sofs thr trained_sofs ofs0 ofs1", names, " ") }
  END {
    printf "trimmed_max_mv = %.3f\n", best["trimmed"]
    printf "trimmed_worst_seed = %d\n", who["trimmed"]
    printf "untrimmed_max_mv = %.3f\n", best["untrimmed"]
    printf "untrimmed_worst_seed = %d\n", who["untrimmed"]
    printf "reduced_deck_difference_max_mv = %.4f\n", best["check"]
    printf "bias_min_v = %.4f\nbias_max_v = %.4f\n", bmin, bmax
    count = 0
    for (seed in at_limit) { count++; printf "seed %d ends at a trim limit:%s\n", seed, at_limit[seed] }
    printf "limit_seeds = %d\n", count
    printf "seeds = %d\n", n
    printf "monitor_without_swing_seeds = %d\n", split(dead, list, " ")
    printf "plain_node_seeds = %d\n", split(plain, list, " ")
    if (plain != "") printf "summing node on a plain resistance a side, seeds:%s\n", plain
    if (dead != "") printf "monitor does not swing over its threshold range, seeds:%s\n", dead
    if (bad != "") printf "summing-load deck differs from the whole FFE by more than %s mV, seeds:%s\n", check, bad
  }' offset_codes.txt >figures.txt
cat figures.txt
retried=$(for seed in $seed_list; do [[ $(cat "seed$seed/point.start") == 5 ]] || echo "$seed"; done)
echo "retried_starts = $(echo $retried | wc -w)"
[[ -z $retried ]] || echo "whole-FFE points solved by a later start, seeds: $(echo $retried)"

# ----------------------------------------------------------------------------
# Dynamic run of the worst seed
# ----------------------------------------------------------------------------
# The whole FFE and the slicers at the trained weights and the final sofs
# with the calibrated trims, then both trims step to their final codes at
# once, the logic's SETTLE later the summing node is read, and a slow
# current ramp crosses both replay flips. The logic sets the weights and
# walks sofs one code a measure well before the trim walks whose decisions
# fix the trims, so neither is stepped here. A step from weight 0 left
# level_cm up to 35 mV from its settled point when SETTLE ended (design
# failures 8.23).
# A dynamic run that fails at every step leaves its figures out, so its row
# fails as not measured while the trimmed figures stand.
# The cross-check is held at nominal wire loads, so a doubled-wire run
# leaves it out.
wscale=$(awk -F= 'tolower($1) ~ /^\.param +wscale *$/ { print $2 + 0 }' "$SIGNOFF_HEADER" | tail -n 1)
[[ -n $wscale ]] || fail "no wscale in $SIGNOFF_HEADER"
worst=$(value trimmed_worst_seed figures.txt)
mkdir -p dynamic
if [[ $wscale != 1 ]]; then
  echo "dynamic run left out at wscale $wscale" >&2
elif (
  cd dynamic
  { seed_include "../seed$worst/netlist.sp" "$dvt_sigma"; points_include "../seed$worst/point.log"; } >offset_seed.inc
  read -r _ c0 c1 _ _ st t0 t1 _ <"../seed$worst/row.txt"
  read -r ie io <<<"$(awk '$1 == "currents" { print $2, $3 }' "../seed$worst/replay.log")"
  read -r le lo re ro <<<"$(awk '$1 == "levels" { l = $2 " " $3 } $1 == "residuals" { r = $2 " " $3 } END { print l, r }' "../seed$worst/replay.log")"
  step_ps=1000
  ramp_from=$(( step_ps + settle_ps ))
  ramp_cycles=40
  dynamic_include "$c0 $c1 $st" "$t0 $t1 $st" "$ie" "$io" "$step_ps" "$ramp_from" "$ramp_cycles" >offset_dynamic.base
  # A run that stops on a time step too small (ff_cold, node ibias_in) is
  # run again with KLU at 3 ps and then 2 ps.
  for limit_ps in 4 3 2; do
    {
      sed -E "s/^(\.tran .* 0 )4p$/\1${limit_ps}p/" offset_dynamic.base
      if (( limit_ps < 4 )); then echo ".options klu"; fi
    } >offset_dynamic.inc
    ngspice -b "$decks/offset_dynamic.sp" >dynamic.log 2>&1 || true
    (check_log dynamic.log "dynamic complete") 2>/dev/null && break
    mv dynamic.log "dynamic.step${limit_ps}.log"
    echo "dynamic run of seed $worst retried after ${limit_ps} ps" >&2
  done
  [[ -f dynamic.log ]] || exit 1
  echo "dynamic_step_ps = $limit_ps" >figures.txt
  dynamic_figures offset_dynamic.txt "$ramp_from" "$ramp_cycles" "$le" "$lo" "$re" "$ro" >>figures.txt
); then
  echo "dynamic_seed = $worst"
  cat dynamic/figures.txt
else
  echo "dynamic run of seed $worst failed (see $dir/dynamic)" >&2
fi

print_cpu_seconds
