#!/usr/bin/env bash
# ============================================================================
# delay.sh  delay, gain, bandwidth and linearity of the delay lines
# ============================================================================
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}

step_mv=100                    # differential step at the pads, each way
edge_ps=20
step_start_ps=20
stop_ps=300
max_step_ps=3
sweep_v=1.6                    # generator range of the transfer curves
sweep_step_v=0.04
linear_codes=(0 5 10 15)
monotonic_tolerance_ps=0.5
compression=0.8913             # 1 dB

thevenin_v=$(awk -v s="$step_mv" 'BEGIN { print 2 * s / 1000 }')

fail() { echo "error: $*" >&2; exit 1; }

cd "$dir"

# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
# The generator is one floating source between the two 50 ohm arms, so the
# pads keep the common mode that rx_term sets, as with AC coupling.
fixture() {
  local t1=$step_start_ps t2=$(( step_start_ps + edge_ps )) k b
  cat <<END
.include $header
.include $netlist
.include $root/spice/ffe.sp

Vdd    vdd   0 {vdd}
Vbsup  vbsup 0 {vdd}
Ibias  vbsup ibias_in 100u
Rbias  vbsup ibias_in 1Meg
Cbias  vbsup ibias_in 10f

Vgen   gen_p gen_n dc 0 ac 1 pwl(0 -$thevenin_v ${t1}p -$thevenin_v ${t2}p $thevenin_v)
Rgen_p gen_p pad_p 50
Rgen_n gen_n pad_n 50

xffe pad_p pad_n sum_p sum_n
+ w0_4 w0_3 w0_2 w0_1 w0_0  w1_4 w1_3 w1_2 w1_1 w1_0
+ w2_4 w2_3 w2_2 w2_1 w2_0  w3_4 w3_3 w3_2 w3_1 w3_0
+ dly5 dly4 dly3 dly2 dly1 dly0  tap_en3 tap_en2 tap_en1 tap_en0
+ sofs5 sofs4 sofs3 sofs2 sofs1 sofs0  ibias_in vdd 0 ffe
END
  for k in 0 1 2 3; do
    for b in 4 3 2 1 0; do echo "Vw${k}_$b w${k}_$b 0 0"; done
  done
  for b in 5 4 3 2 1 0; do echo "Vdly$b dly$b 0 0"; done
  for b in 3 2 1 0; do echo "Vtap_en$b tap_en$b 0 {vdd}"; done
  for b in 5 4 3 2 1 0; do echo "Vsofs$b sofs$b 0 0"; done
  echo ".options klu"
}

set_code() {
  local code=$1 b
  for b in 5 4 3 2 1 0; do
    echo "alter vdly$b dc = $(awk -v bit=$(( (code >> b) & 1 )) -v v="$vdd" 'BEGIN { print bit * v }')"
  done
}

# Every device that must stay saturated: name, drain, source, polarity.
# Unit cells whose tails are switched off carry no current and are left out.
saturated_devices() {
  local code=$1 path i
  cat <<END
ndiode ibias vss n
nrtp r_sp vss n
nrtn r_sn vss n
nrip r_on r_sp n
nrin r_op r_sn n
nrbp r_op vdd p
nrbn r_on vdd p
nct c_tail vss n
nca c_d c_tail n
ncb vbp c_tail n
ncpm vbp vdd p
ngt g_tail vss n
ngu h_tail vss n
nga g_o g_tail n
ngb g_d g_tail n
ngc g_d h_tail n
ngd g_o h_tail n
ngpm g_o vdd p
ngcs vsh vdd p
ngcl vsh vss n
END
  for i in 1 2; do
    echo "nt${i}p s${i}_sp vss n"
    echo "nt${i}n s${i}_sn vss n"
    echo "ni${i}p s${i}_n s${i}_sp n"
    echo "ni${i}n s${i}_p s${i}_sn n"
    echo "nb${i}p s${i}_p vdd p"
    echo "nb${i}n s${i}_n vdd p"
  done
  echo "nbop out_p vdd p"
  echo "nbon out_n vdd p"
  for i in 0 1 2 3; do
    if (( (code >> i) & 1 )); then path=s; else path=f; fi
    echo "ntu${path}${i}p u${path}${i}_sp vss n"
    echo "ntu${path}${i}n u${path}${i}_sn vss n"
    echo "niu${path}${i}p out_n u${path}${i}_sp n"
    echo "niu${path}${i}n out_p u${path}${i}_sn n"
  done
}

node() {
  local line=$1 net=$2
  case $net in
    vss)   echo "0" ;;
    vdd)   echo "v(vdd)" ;;
    ibias) echo "v(xffe.ib_dl$(( line - 1 )))" ;;
    out_p) echo "v(xffe.tap${line}_p)" ;;
    out_n) echo "v(xffe.tap${line}_n)" ;;
    *)     echo "v(xffe.xdl${line}.$net)" ;;
  esac
}

# Line current is all that the line sinks to vss, the bias current included.
op_report() {
  local code=$1 line name drain source polarity margins current device
  for line in 1 2 3; do
    margins=""
    current=""
    while read -r name drain source polarity; do
      device="@n.xffe.xdl${line}.${name}"
      if [[ $polarity == n ]]; then
        echo "let m_$name = $(node "$line" "$drain") - $(node "$line" "$source") - ${device}[vdssat]"
      else
        echo "let m_$name = $(node "$line" "$source") - $(node "$line" "$drain") - ${device}[vdssat]"
      fi
      margins+=" \$&m_$name"
      [[ $source == vss ]] && current+="${current:+ + }${device}[ids]"
    done < <(saturated_devices "$code")
    current+=" + @n.xffe.xdl${line}.nstr[ids]"
    echo "let current = $current"
    echo "echo op $code $line \$&current$margins"
  done
}

ac_block() {
  local code=$1 k
  echo "ac dec 20 100meg 100g"
  for k in 1 2 3; do
    echo "let h$k = mag((v(xffe.tap${k}_p) - v(xffe.tap${k}_n)) / (v(xffe.tap$(( k - 1 ))_p) - v(xffe.tap$(( k - 1 ))_n)))"
  done
  echo "wrdata ac_$code.txt h1 h2 h3"
  echo "destroy all"
}

tran_block() {
  local code=$1 stop=$2 k
  echo "alter vgen dc = -$thevenin_v"
  echo "tran ${max_step_ps}p ${stop}p"
  echo "alter vgen dc = 0"
  for k in 0 1 2 3; do echo "let d$k = v(xffe.tap${k}_p) - v(xffe.tap${k}_n)"; done
  echo "wrdata tran_$code.txt d0 d1 d2 d3"
  echo "destroy all"
}

transfer_block() {
  local code=$1 k
  echo "dc vgen -$sweep_v $sweep_v $sweep_step_v"
  for k in 0 1 2 3; do echo "let d$k = v(xffe.tap${k}_p) - v(xffe.tap${k}_n)"; done
  echo "wrdata dc_$code.txt d0 d1 d2 d3"
  echo "destroy all"
}

# Gmin stepping prints singular-matrix warnings on its way, and these are
# not failures.
run_spice() {
  local deck=$1 marker=$2 base=${1%.sp}
  ngspice -b "$deck" >"$base.log" 2>&1 || fail "ngspice failed on $deck (see $dir/$base.log)"
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small|no such' "$base.log"; then
    fail "ngspice reported an error on $deck (see $dir/$base.log)"
  fi
  grep -q "$marker" "$base.log" || fail "$deck did not finish (see $dir/$base.log)"
}

# time of the last line's output crossing, in ps
arrival_ps() {
  awk -v t0="${step_start_ps}e-12" '
    $1 ~ /^[0-9.eE+-]+$/ && $1 > t0 {
      if (seen && last < 0 && $5 >= 0) { printf "%.0f\n", (time + ($1 - time) * (-last) / ($5 - last)) * 1e12; exit }
      last = $5; time = $1; seen = 1
    }' "$1"
}

# ----------------------------------------------------------------------------
# Starting point
# ----------------------------------------------------------------------------
# Every operating point starts from node sets, because a plain Newton start
# falls back to gmin stepping, some 450 iterations on the FFE against about 6
# from node sets. One solved point at code 0 serves every code once the node
# sets of the fast and slow unit cells are swapped for the bits that are set.
{
  echo "delay line starting point"
  fixture
  echo ".control"
  echo "alter vgen dc = -$thevenin_v"
  echo "op"
  echo "print all > reference.txt"
  echo "echo reference complete"
  echo ".endc"
  echo ".end"
} >reference.sp
run_spice reference.sp "reference complete"

nodesets() {
  awk -v code="$1" '
    $2 == "=" && $1 !~ /#|branch/ && $1 !~ /^(vdd|vbsup|gen_p|gen_n|dly[0-9]|w[0-9]_[0-9]|tap_en[0-9]|sofs[0-9])$/ {
      value[$1] = $3; order[++n] = $1
    }
    END {
      for (i = 1; i <= n; i++) {
        name = order[i]; out = value[name]
        if (match(name, /u[fs][0-3](_s[pn])?$/)) {
          bit = substr(name, RSTART + 2, 1) + 0
          if (int(code / 2 ^ bit) % 2) {
            other = substr(name, 1, RSTART) (substr(name, RSTART + 1, 1) == "f" ? "s" : "f") substr(name, RSTART + 2)
            if (other in value) out = value[other]
          }
        }
        printf ".nodeset v(%s)=%s\n", name, out
      }
    }' reference.txt
}

# ----------------------------------------------------------------------------
# One deck per interpolation code, running the four load settings
# ----------------------------------------------------------------------------
# The switched loads move no DC current, so the gain is taken at dly[5:4] = 0,
# the operating point at the two end codes (which between them turn on every
# unit cell), and the small signal of the slow path alone at every load.
fine_deck() {
  local fine=$1 load code
  echo "delay lines at interpolation code $fine"
  fixture
  nodesets "$fine"
  echo ".control"
  echo "set wr_singlescale"
  for load in 0 1 2 3; do
    code=$(( 16 * load + fine ))
    set_code "$code"
    if (( load == 0 && (fine == 0 || fine == 15) )); then
      echo "op"
      op_report "$code"
    fi
    if (( load == 0 || fine == 15 )); then ac_block "$code"; fi
    if (( load == 0 )) && [[ " ${linear_codes[*]} " == *" $fine "* ]]; then transfer_block "$code"; fi
    tran_block "$code" "${stop[code]}"
  done
  echo "echo code $fine complete"
  echo ".endc"
  echo ".end"
}

# The end codes run first. The others stop once their step, placed between
# the ends by interpolation code, has crossed the last line with room to spare.
for (( code = 0; code < 64; code++ )); do stop[code]=$stop_ps; done
for fine in 0 15; do
  fine_deck "$fine" >fine_$fine.sp
  run_spice fine_$fine.sp "code $fine complete"
done
for load in 0 1 2 3; do
  first=$(arrival_ps "tran_$(( 16 * load )).txt")
  last=$(arrival_ps "tran_$(( 16 * load + 15 )).txt")
  [[ -n $first && -n $last ]] || fail "no crossing at the end codes of load $load"
  for (( fine = 1; fine < 15; fine++ )); do
    stop[16 * load + fine]=$(awk -v a="$first" -v b="$last" -v f="$fine" -v s="$stop_ps" \
      'BEGIN { t = int(1.25 * (a + (b - a) * f / 15) + 30); print (t < s ? t : s) }')
  done
done
for (( fine = 1; fine < 15; fine++ )); do
  fine_deck "$fine" >fine_$fine.sp
  run_spice fine_$fine.sp "code $fine complete"
done

# ----------------------------------------------------------------------------
# Delay per line and code
# ----------------------------------------------------------------------------
# First upward zero crossing of each output after that of its input.
for (( code = 0; code < 64; code++ )); do
  [[ -s tran_$code.txt ]] || fail "missing step response for code $code"
  awk -v code="$code" -v t0="${step_start_ps}e-12" '
    $1 ~ /^[0-9.eE+-]+$/ {
      t = $1
      for (k = 0; k <= 3; k++) {
        v = $(k + 2)
        if (k in last && !(k in cross) && t > t0 && last[k] < 0 && v >= 0 && (k == 0 || (k - 1) in cross)) {
          tc = time[k] + (t - time[k]) * (-last[k]) / (v - last[k])
          if (k == 0 || tc > cross[k - 1]) cross[k] = tc
        }
        last[k] = v; time[k] = t
      }
    }
    END {
      for (k = 1; k <= 3; k++) {
        if (!(k in cross) || !((k - 1) in cross)) { print "missing", code, k; continue }
        printf "delay %d %d %.4f\n", code, k, (cross[k] - cross[k - 1]) * 1e12
      }
    }' "tran_$code.txt"
done >delays.txt
if grep -q '^missing' delays.txt; then fail "no output crossing: $(grep -m1 '^missing' delays.txt)"; fi

# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------
# Gain at 100 MHz and -3 dB bandwidth
for file in ac_*.txt; do
  code=${file#ac_}; code=${code%.txt}
  awk -v code="$code" '
    $1 ~ /^[0-9.eE+-]+$/ {
      f = $1
      for (k = 1; k <= 3; k++) {
        h = $(k + 1)
        if (!(k in g0)) { g0[k] = h; lf[k] = f; lh[k] = h; continue }
        if (!(k in bw) && h < g0[k] / sqrt(2)) {
          target = g0[k] / sqrt(2)
          bw[k] = exp(log(lf[k]) + (log(f) - log(lf[k])) * (log(target) - log(lh[k])) / (log(h) - log(lh[k])))
        }
        lf[k] = f; lh[k] = h
      }
    }
    END {
      for (k = 1; k <= 3; k++) {
        if (!(k in g0)) { print "missing", code, k; continue }
        printf "small %d %d %.5f %.4f\n", code, k, g0[k], (k in bw) ? bw[k] / 1e9 : -1
      }
    }' "$file"
done >small.txt
[[ $(grep -c '^small' small.txt) -eq 57 ]] || fail "small-signal runs incomplete"
if grep -q '^missing' small.txt; then fail "no AC data: $(grep -m1 '^missing' small.txt)"; fi
if awk '$5 < 0 { bad = 1 } END { exit !bad }' small.txt; then fail "a response stays within 3 dB up to 100 GHz"; fi

# The 20 ps setting is the code nearest 20 ps among those that interpolate
# with no switched load (dly[5:4] = 0) or run the slow path alone
# (dly[3:0] = 15). The 40 ps setting is the slow path alone at the lightest
# load that reaches 40 ps, or at the heaviest load when none does.
awk '
  $2 < 16 || $2 % 16 == 15 {
    c = $2; k = $3; d = $4
    if (!(k in fast) || (d - 20) ^ 2 < gap[k]) { fast[k] = c; gap[k] = (d - 20) ^ 2 }
  }
  $2 % 16 == 15 {
    c = $2; k = $3; d = $4
    if (d >= 40 && (!(k in slow) || d < reach[k])) { slow[k] = c; reach[k] = d }
    if (!(k in longest) || d > far[k]) { longest[k] = c; far[k] = d }
  }
  END {
    for (k = 1; k <= 3; k++) {
      if (k in fast) print k, 20, fast[k]
      if (k in longest) print k, 40, (k in slow) ? slow[k] : longest[k]
    }
  }' delays.txt >settings.txt
[[ $(wc -l <settings.txt) -eq 6 ]] || fail "no 20 ps and 40 ps settings"

cat fine_0.log fine_15.log | grep '^op ' >op.txt || fail "no operating-point report"
[[ $(wc -l <op.txt) -eq 6 ]] || fail "operating-point report incomplete"

# ----------------------------------------------------------------------------
# 1 dB compression of each line's input, both polarities
# ----------------------------------------------------------------------------
# A line that never compresses within the sweep reports the largest input it saw.
for code in "${linear_codes[@]}"; do
  [[ -s dc_$code.txt ]] || fail "missing transfer curve for code $code"
  awk -v code="$code" -v limit_ratio="$compression" '
    $1 ~ /^[0-9.eE+-]+$/ { n++; for (k = 0; k <= 3; k++) d[k, n] = $(k + 2) }
    function ratio(k, i) { return d[k, i] / d[k - 1, i] / g }
    END {
      for (k = 1; k <= 3; k++) {
        zero = 0
        for (i = 2; i < n; i++) if (d[k - 1, i - 1] < 0 && d[k - 1, i + 1] >= 0) { zero = i; break }
        if (!zero) { print "missing", code, k; continue }
        g = (d[k, zero + 1] - d[k, zero - 1]) / (d[k - 1, zero + 1] - d[k - 1, zero - 1])
        limit = 1e9
        for (step = -1; step <= 1; step += 2) {
          found = 0; reached = 0; previous = 0
          for (i = zero; i >= 1 && i <= n; i += step) {
            x = d[k - 1, i] * step
            if (x < 0.01) continue
            if (previous && ratio(k, i) < limit_ratio) {
              r0 = ratio(k, previous); r1 = ratio(k, i); x0 = d[k - 1, previous] * step
              point = x0 + (x - x0) * (r0 - limit_ratio) / (r0 - r1)
              found = 1
              break
            }
            reached = x; previous = i
          }
          if (!found) point = reached
          if (point < limit) limit = point
        }
        printf "linear %d %d %.1f\n", code, k, limit * 1000
      }
    }' "dc_$code.txt"
done >linear.txt
if grep -q '^missing' linear.txt; then fail "no transfer data: $(grep -m1 '^missing' linear.txt)"; fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
awk -v tol="$monotonic_tolerance_ps" '
  BEGIN { margin = 1e9 }
  FILENAME ~ /settings/ { setting[$1, $2] = $3 }
  FILENAME ~ /delays/   { delay[$2, $3] = $4 }
  FILENAME ~ /small/    { gain[$2, $3] = $4; bw[$2, $3] = $5
                          if (!(($3) in gmin) || $4 < gmin[$3]) gmin[$3] = $4
                          if (!(($3) in gmax) || $4 > gmax[$3]) gmax[$3] = $4 }
  FILENAME ~ /op/       { if ($4 * 1000 > current[$3]) current[$3] = $4 * 1000
                          for (i = 5; i <= NF; i++) if ($i < margin) margin = $i }
  FILENAME ~ /linear/   { if (!(($3) in lin) || $4 < lin[$3]) lin[$3] = $4 }
  END {
    shortest = -1; longest = 1e9; errors = 0
    for (k = 1; k <= 3; k++) {
      lo = 1e9; hi = -1
      for (c = 0; c < 64; c++) {
        d = delay[c, k]
        if (d < lo) lo = d
        if (d > hi) hi = d
        if (c % 16 < 15 && delay[c + 1, k] < d - tol) errors++
        if (c < 48 && delay[c + 16, k] < d - tol) errors++
      }
      if (lo > shortest) shortest = lo
      if (hi < longest) longest = hi
      printf "dl%d_gain_min = %.4f\n", k, gmin[k]
      printf "dl%d_gain_max = %.4f\n", k, gmax[k]
      printf "dl%d_bw_fast_ghz = %.2f\n", k, bw[setting[k, 20], k]
      printf "dl%d_bw_slow_ghz = %.2f\n", k, bw[setting[k, 40], k]
      printf "dl%d_linear_mv = %.1f\n", k, lin[k]
      printf "dl%d_current_ma = %.3f\n", k, current[k]
    }
    printf "shortest_ps = %.2f\n", shortest
    printf "longest_ps = %.2f\n", longest
    printf "sat_margin_mv = %.1f\n", margin * 1000
    printf "monotonic_errors = %d\n", errors
  }' settings.txt delays.txt small.txt op.txt linear.txt
