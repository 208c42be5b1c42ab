# ============================================================================
# offset.sh  seeded mismatch netlists and decks of the offset bench
# ============================================================================
# Sourced by the offset and loops benches after bench.sh.

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------
# Every instance gets its own copy of its cell, so a device keeps one
# threshold draw in every deck of a seed.
bench_instances="xeven:slicer xodd:slicer xmon:monitor_slicer xclk0:clk_rx xclk180:clk_rx"

# the FFE's instance lines, continuations joined
ffe_instance_lines() {
  awk '/^\.subckt ffe /, /^\.ends/' "$root/spice/ffe.sp" | awk '
    /^\+/ { line = line " " substr($0, 2); next }
    { if (line ~ /^x/) print line; line = $0 }
    END { if (line ~ /^x/) print line }'
}

ffe_instances() {
  ffe_instance_lines | awk '{ printf "%s:%s ", $1, $NF }'
}

# The FFE's own instances, each on its seeded cell, with an ammeter between
# every VTGA output and the summing node (loops bench)
ffe_top() {
  ffe_instance_lines | awk '
    { emit($0) }
    function emit(text,  field, n, i, out) {
      n = split(text, field, " ")
      for (i = 2; i < n; i++) if (field[i] == "vss") field[i] = "0"
      if (field[n] == "vtga") {
        printf "Vmeas_%s_p sum_p %s_p 0\n", field[1], field[1]
        printf "Vmeas_%s_n sum_n %s_n 0\n", field[1], field[1]
        field[4] = field[1] "_p"; field[5] = field[1] "_n"
      }
      out = field[1]
      for (i = 2; i < n; i++) out = out " " field[i]
      print out " " field[n] "_" field[1]
    }'
}

# ----------------------------------------------------------------------------
# Mismatch netlist of one seed
# ----------------------------------------------------------------------------
# Standard normal draws (Box-Muller on the seeded awk generator) scale
# dvt_sigma, which each deck states. Instances are drawn in a fixed order;
# extra_instances, where a caller sets it, is drawn after all the others.
mismatch_netlist() {
  local seed=$1 out=$2
  awk -v seed="$seed" -v instances="$(ffe_instances) $bench_instances ${extra_instances:-}" '
    BEGIN { srand(seed); count = split(instances, list, " ") }
    /^\.subckt/ { cell = $2; text = $0; sub(/^\.subckt +[^ ]+ +/, "", text); ports[cell] = text; lines[cell] = 0; next }
    /^\.ends/   { cell = ""; next }
    cell != ""  { body[cell, ++lines[cell]] = $0 }
    function gauss(  u) {
      do u = rand(); while (u <= 0)
      return sqrt(-2 * log(u)) * cos(6.283185307179586 * rand())
    }
    END {
      for (i = 1; i <= count; i++) {
        split(list[i], pair, ":"); instance = pair[1]; cell = pair[2]
        if (!(cell in lines)) { print "no cell " cell > "/dev/stderr"; exit 1 }
        printf ".subckt %s_%s %s\n", cell, instance, ports[cell]
        for (k = 1; k <= lines[cell]; k++) {
          line = body[cell, k]
          if (line ~ /^[Nn]/) {
            draw = sprintf("delvtrand={dvt_sigma*%.6f}", gauss())
            cut = index(line, "$")
            if (cut) line = substr(line, 1, cut - 1) " " draw " " substr(line, cut)
            else      line = line " " draw
          }
          print line
        }
        printf ".ends %s_%s\n\n", cell, instance
      }
    }' "$SIGNOFF_NETLIST" >"$out" || fail "mismatch netlist of seed $seed failed"
}

# awk rules that read an ASCII raw file into name[i], kind[i] and
# value[point, i], with count variables and the last point in point
raw_points='
    /^Variables:/ { names = 1; next }
    /^Values:/    { names = 0; values = 1; next }
    names && NF >= 3 { name[$1] = $2; kind[$1] = $3; count = $1 + 1; next }
    values && NF == 2 { k = 0; point = $1; value[point, k++] = $2; next }
    values && NF == 1 { value[point, k++] = $1 }
'

# ----------------------------------------------------------------------------
# Node sets of the whole-FFE points
# ----------------------------------------------------------------------------
# Node sets from a seed's own weight-0 point, moved to the trained codes by
# ns_weights times the nominal FFE's own move between its points at
# weights 0 and trained. The delay-line loops of a seed sit far from the
# nominal point, so nominal values alone send Newton into source stepping.
# Arguments are ASCII raw files: the seed at weight 0 (its last point), the
# nominal FFE at weights 0 and trained. Driven nodes are left free.
point_nodesets() {
  awk '
    FNR == 1 { file++; names = 0; values = 0 }
    /^Variables:/ { names = 1; next }
    /^Values:/    { names = 0; values = 1; next }
    names && NF >= 3 { name[file, $1] = $2; kind[file, $1] = $3; count[file] = $1 + 1; next }
    values && NF == 2 { k = 0; value[file, name[file, k++]] = $2; next }
    values && NF == 1 { value[file, name[file, k++]] = $1 }
    END {
      print ".param ns_weights=0"
      for (i = 0; i < count[1]; i++) {
        key = name[1, i]; n = key; gsub(/^v\(|\)$/, "", n)
        if (kind[1, i] != "voltage" || n ~ /#|sweep/) continue
        if (n ~ /^(vdd|vbsup|weights|zero|keep_points|start|dly_walk|cal|dly[0-5]|w[0-3]_[0-4]|tap_en[0-3]|sofs[0-5])$/) continue
        if (!((2, key) in value) || !((3, key) in value)) { print "no nominal value of " n > "/dev/stderr"; exit 1 }
        move = value[3, key] - value[2, key]
        if (move == 0) printf ".nodeset v(%s)=%.6g\n", n, value[1, key]
        else printf ".nodeset v(%s)={%.6g + ns_weights * (%.6g)}\n", n, value[1, key], move
      }
    }' "$1" "$2" "$3"
}

# ----------------------------------------------------------------------------
# Node sets of the replay
# ----------------------------------------------------------------------------
# Node sets from the last point of an ASCII raw file of offset_slicers.sp:
# the instances' own nodes and the slicer outputs. The inverted code bits
# follow the replay's ns_ codes, because Newton from a set on the wrong rail
# falls back to gmin stepping. Driven nodes and the summing node are left
# free.
replay_nodesets() {
  awk "$raw_points"'
    END {
      code["xeven"] = "ns_ofse"; code["xodd"] = "ns_ofso"; code["xmon"] = "ns_thr"
      print ".param ns_ofse=0 ns_ofso=0 ns_thr=0 ns_cal=0"
      for (i = 0; i < count; i++) {
        n = name[i]; gsub(/^v\(|\)$/, "", n)
        if (kind[i] != "voltage" || n ~ /#/) continue
        if (n !~ /\./ && n !~ /^(clk0|clk180|mon_q|mon_q_b)$/) continue
        split(n, part, ".")
        if (part[2] ~ /^not[0-4]$/)
          printf ".nodeset v(%s)={vdd - magnitude_bit(%s, %s)}\n", n, code[part[1]], substr(part[2], 4)
        else if (part[2] == "sign_b")
          printf ".nodeset v(%s)={vdd - sign_bit(%s)}\n", n, code[part[1]]
        else if (part[2] == "cal_b")
          printf ".nodeset v(%s)={vdd * (1 - ns_cal)}\n", n
        else
          printf ".nodeset v(%s)=%.6g\n", n, value[point, i]
      }
    }' "$1"
}

# ----------------------------------------------------------------------------
# Dynamic run
# ----------------------------------------------------------------------------
# Code bits that hold their start codes until step_ps and then take the
# final codes over 10 ps, the weights at their trained codes throughout,
# and a differential current that steps to the low end of a ramp 40 ps
# after ramp_ps and rises to the high end over the ramp's cycles. Codes are
# "ofs0 ofs1 sofs".
dynamic_include() {
  local start=($1) final=($2) even_ua=$3 odd_ua=$4 step_ps=$5 ramp_ps=$6 cycles=$7
  local names=(ofse ofso sofs) index bit from to
  for index in 0 1 2; do
    from=($(sign_magnitude "${start[index]}" 6))
    to=($(sign_magnitude "${final[index]}" 6))
    for bit in 0 1 2 3 4 5; do
      echo "V${names[index]}$(( 5 - bit )) ${names[index]}$(( 5 - bit )) 0 PWL(0 $(awk -v v="$SIGNOFF_VDD" -v a="${from[bit]}" -v b="${to[bit]}" -v s="$step_ps" \
        'BEGIN { printf "%g %dp %g %dp %g", v * a, s, v * a, s + 10, v * b }'))"
    done
  done
  echo "Vcal cal 0 0"
  echo "Vweights weights 0 $SIGNOFF_VDD"
  awk -v e="$even_ua" -v o="$odd_ua" -v r="$ramp_ps" -v n="$cycles" 'BEGIN {
      low = (e < o ? e : o) - 8; high = (e > o ? e : o) + 8
      printf "Iinject sum_n sum_p PWL(0 0 %dp 0 %dp %ge-6 %dp %ge-6)\n", r, r + 40, low, r + n * 160, high
      printf ".tran 1p %dp 0 4p\n", r + (n + 1) * 160 }'
}

# Summing node at the clk0 crossings of the last two settled cycles against
# the replay's point at the final codes, and each data slicer's flip on the
# ramp against the replay's flip, from the wrdata file of offset_dynamic.sp.
dynamic_figures() {
  local file=$1 ramp_ps=$2 cycles=$3 level_even=$4 level_odd=$5 residual_even=$6 residual_odd=$7
  awk -v h="$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" -v r="$ramp_ps" -v n="$cycles" \
      -v le="$level_even" -v lo="$level_odd" -v re="$residual_even" -v ro="$residual_odd" '
    NR == 1 { next }
    { t = $1 * 1e12; k++; time[k] = t; vd[k] = $4 * 1e3; qe[k] = $5 > h; qo[k] = $6 > h
      for (i = 7; i <= 12; i++) level[k, i] = $i
      for (c = 1; c <= 2; c++) {
        v = $(1 + c)
        if (k > 1 && last[c] < h && v >= h) {
          f = (h - last[c]) / (v - last[c])
          cross[c, ++count[c]] = time[k - 1] + f * (t - time[k - 1])
          at[c, count[c]] = vd[k - 1] + f * (vd[k] - vd[k - 1])
        }
        last[c] = v
      }
    }
    function decision_after(c, i, which,  target, j) {
      target = cross[c, i] + 100
      for (j = 1; j < k && time[j] < target; j++) ;
      return which == 1 ? qe[j] : qo[j]
    }
    function level_at(t, i,  j) { for (j = 1; j < k && time[j] < t; j++) ; return level[j, i] }
    function flip(c, which, reference,  i, first, q, previous, found) {
      found = ""
      for (i = 1; i <= count[c]; i++) {
        if (cross[c, i] < r + 160 || cross[c, i] > r + n * 160) continue
        q = decision_after(c, i, which)
        if (first == "") { first = q; previous = at[c, i]; continue }
        if (q != first) { found = (previous + at[c, i]) / 2; break }
        previous = at[c, i]
      }
      if (found == "") return "outside"
      return found - reference
    }
    END {
      for (i = 1; i <= count[1]; i++) if (cross[1, i] > r - 320 && cross[1, i] < r - 20) { sum += at[1, i]; m++ }
      if (!m) { print "no settled cycles" > "/dev/stderr"; exit 1 }
      node = sum / m - le
      fe = flip(1, 1, le + re); fo = flip(2, 2, lo + ro)
      printf "dynamic_node_difference_mv = %.3f\n", node
      worst = node < 0 ? -node : node
      if (fe == "outside" || fo == "outside") {
        printf "a data-slicer flip of the dynamic run lies outside its ramp, 8 uA beyond the replay flips\n"
      } else {
        printf "dynamic_even_flip_difference_mv = %.3f\n", fe
        printf "dynamic_odd_flip_difference_mv = %.3f\n", fo
        if (fe * fe > worst * worst) worst = fe < 0 ? -fe : fe
        if (fo * fo > worst * worst) worst = fo < 0 ? -fo : fo
        printf "dynamic_difference_mv = %.3f\n", worst
      }
      split("level_a level_b level_cm", name, " ")
      for (i = 7; i <= 9; i++) {
        printf "even_%s_start_mv = %.3f\n", name[i - 6], level_at(r - 10240 - 20, i) * 1e3
        printf "even_%s_after_settle_mv = %.3f\n", name[i - 6], level_at(r - 20, i) * 1e3
      }
    }' "$file"
}
