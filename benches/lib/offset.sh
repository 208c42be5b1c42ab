# ============================================================================
# offset.sh  seeded mismatch netlists and decks of the offset bench
# ============================================================================
# Sourced by benches/offset.sh after bench.sh.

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

# ----------------------------------------------------------------------------
# Mismatch netlist of one seed
# ----------------------------------------------------------------------------
# Standard normal draws (Box-Muller on the seeded awk generator) scale
# dvt_sigma, which each deck states. Instances are drawn in a fixed order.
mismatch_netlist() {
  local seed=$1 out=$2
  awk -v seed="$seed" -v instances="$(ffe_instances) $bench_instances" '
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

# ----------------------------------------------------------------------------
# FFE at the top level
# ----------------------------------------------------------------------------
# The FFE's own instances, each on its seeded cell, with an ammeter between
# every VTGA output and the summing node.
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

# bias and summing load alone, as in ffe_top
reduced_top() {
  ffe_top | awk '$1 == "xbias" || $1 == "xsum"'
}

# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
offset_header() {
  local sigma=$1
  echo ".include $SIGNOFF_HEADER"
  echo ".include $dir/$netlist"
  echo ".param dvt_sigma=$sigma"
}

# pads behind the off-chip coupling capacitors and a matched line, held at
# zero differential
quiet_pads() {
  cat <<END
Rlinep linep 0 50
Rlinen linen 0 50
Cacp   linep pad_p $coupling_cap
Cacn   linen pad_n $coupling_cap
END
}

# weight bits follow Vweights, code 0 at 0 V and the trained codes at vdd
weight_sources() {
  local k bits b
  echo "Vweights weights 0 0"
  for k in 0 1 2 3; do
    bits=($(sign_magnitude "${w[k]}" 5))
    for b in 0 1 2 3 4; do echo "Ew${k}_$(( 4 - b )) w${k}_$(( 4 - b )) 0 weights 0 ${bits[b]}"; done
  done
  bus_sources dly $(unsigned_bits "$dly" 6)
  tap_enable_sources
}

tap_enable_sources() {
  bus_sources tap_en $(echo "$tap_en" | sed 's/./& /g')
}

bench_clocks() {
  bench_clock clk_d0 "$clock_ps"
  bench_clock clk_d180 "$(( clock_ps + ui_ps ))"
}

# static codes: ofse ofso sofs thr (signed), all 0 unless given
trim_sources() {
  local codes=(${1:-0 0 0 0}) names=(ofse ofso sofs thr) index
  for index in 0 1 2 3; do bus_sources "${names[index]}" $(sign_magnitude "${codes[index]}" 6); done
  echo "Vcal cal 0 0"
}

# tap currents of the VTGAs, weight 0 or trained as v(trained) says
tap_sources() {
  awk -v vdd="$SIGNOFF_VDD" -v resistance="${extra_r:-0}" -v capacitance="${extra_c:-0}" '
    { value[$1] = $2 }
    END {
      for (k = 1; k <= 2; k++) {
        side = (k == 1) ? "p" : "n"
        i0 = value["i_" side "_zero"]; i1 = value["i_" side "_trained"]
        v0 = value["v_" side "_zero"]; v1 = value["v_" side "_trained"]
        mix = sprintf("min(max(v(trained)/%s, 0), 1)", vdd)
        current = sprintf("%.9e + %s*(%.9e)", i0, mix, i1 - i0)
        if (resistance > 0)
          current = current sprintf(" + (v(sum_%s) - %.9f - %s*(%.9f))/%g", side, v0, mix, v1 - v0, resistance)
        printf "Btap_%s sum_%s 0 I = %s\n", side, side, current
        if (capacitance > 0) printf "Ctap_%s sum_%s 0 %g\n", side, side, capacitance
      }
    }' "$1"
}

# ----------------------------------------------------------------------------
# Decisions in a transient
# ----------------------------------------------------------------------------
# Rows "slicer time_ps vd_mv q" from a wrdata file of v(clk0), v(clk180),
# the summing-node differential and the three slicer outputs. The instant is
# the slicer clock's rising mid-supply crossing at the slicer, the
# differential is read there, and the decision 100 ps later.
decisions_of() {
  awk -v h="$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" '
    NR == 1 { next }
    { t = $1 * 1e12; n++; time[n] = t; vd[n] = $4 * 1e3; q[n, 1] = $5 > h; q[n, 2] = $6 > h; q[n, 3] = $7 > h
      for (c = 1; c <= 2; c++) {
        v = $(1 + c)
        if (n > 1 && last[c] < h && v >= h) {
          f = (h - last[c]) / (v - last[c])
          cross[c, ++count[c]] = time[n - 1] + f * (t - time[n - 1])
          at[c, count[c]] = vd[n - 1] + f * (vd[n] - vd[n - 1])
        }
        last[c] = v
      }
    }
    END {
      split("even odd mon", name, " ")
      for (s = 1; s <= 3; s++) {
        c = (s == 2) ? 2 : 1
        k = 1
        for (i = 1; i <= count[c]; i++) {
          target = cross[c, i] + 100
          while (k < n && time[k] < target) k++
          if (time[k] < target) break
          printf "%s %.2f %.4f %d\n", name[s], cross[c, i], at[c, i], q[k, s]
        }
      }
    }' "$1"
}

# mean differential at one slicer's instants in a window
level_between() {
  awk -v s="$2" -v a="$3" -v b="$4" '$1 == s && $2 >= a && $2 <= b { sum += $3; n++ }
    END { if (!n) exit 1; printf "%.4f\n", sum / n }' "$1"
}

# differential where one slicer's decision first changes in a window,
# "outside" when it never does
flip_between() {
  awk -v s="$2" -v a="$3" -v b="$4" '$1 == s && $2 >= a && $2 <= b {
      if (n++ && $4 != last && !found) { printf "%.4f %d\n", (previous + $3) / 2, ($4 > last); found = 1 }
      last = $4; previous = $3 }
    END { if (!found) print "outside" }' "$1"
}
