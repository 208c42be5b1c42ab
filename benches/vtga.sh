#!/usr/bin/env bash
# ============================================================================
# vtga.sh  tap weights, compression and headroom at the summing node
# ============================================================================
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}

vdd=${SIGNOFF_VDD:?}

settle_ns=60                   # power-up, the rx_term common mode settles with 10 ns
plateau_ns=0.5                 # compression states
weight_ns=2                    # weight states, see below
hold_ns=3                      # common-mode and headroom states, first weight of a tap
edge_ps=20                     # generator
code_edge_ps=50                # weight bits, gentler on the solver
tap_en_edge_ps=500             # lets the bias block follow the disabled taps
max_step_ps=100
small_v=0.02                   # pad differential for the weights
peak_v=0.30                    # pad peak for taps 0 to 2
peak_tap3_v=0.35
on_current=1e-6                # a device below this is switched off
monotonic_tolerance=1e-3       # of the cursor, settling left between equal states

# Devices that must stay saturated, by block and name.
saturated_vtga='^n(q|u|diode)'
saturated_sum_load='^n(diode|pref|leg|loop|tail|in_|ld_)'

fail() { echo "error: $*" >&2; exit 1; }

cd "$dir"

# ----------------------------------------------------------------------------
# Saturation probes
# ----------------------------------------------------------------------------
# For each saturated device of every vtga and sum_load instance in the FFE,
# writes a margin vector (VDS - VDSAT, as a magnitude for PMOS) and its current.
probes() {
  awk -v vtga="$saturated_vtga" -v sum_load="$saturated_sum_load" '
    function join_lines(file,    line, text, n) {
      n = 0
      while ((getline line < file) > 0) {
        sub(/[$;].*/, "", line)
        if (line ~ /^\+/) { text = text " " substr(line, 2); continue }
        if (text != "") lines[file, ++n] = tolower(text)
        text = line
      }
      if (text != "") lines[file, ++n] = tolower(text)
      count[file] = n
    }
    BEGIN {
      join_lines(ARGV[1]); join_lines(ARGV[2])
      for (i = 1; i <= count[ARGV[1]]; i++) {
        m = split(lines[ARGV[1], i], f)
        if (f[1] == ".subckt") { block = f[2]; for (k = 3; k <= m; k++) port[block, f[k]] = k - 2; continue }
        if (f[1] == ".ends") { block = ""; continue }
        if ((block == "vtga" && f[1] ~ vtga) || (block == "sum_load" && f[1] ~ sum_load))
          devices[block, ++ndev[block]] = f[1] " " f[2] " " f[4] " " (f[6] ~ /^pmos/ ? "p" : "n")
      }
      for (i = 1; i <= count[ARGV[2]]; i++) {
        m = split(lines[ARGV[2], i], f)
        if (f[1] == ".subckt") { for (k = 3; k <= m; k++) top[f[k]] = 1; continue }
        if (f[1] !~ /^x/ || (f[m] != "vtga" && f[m] != "sum_load")) continue
        block = f[m]
        for (k = 2; k < m; k++) net[f[1], k - 1] = f[k]
        for (d = 1; d <= ndev[block]; d++) {
          split(devices[block, d], g)
          drain = node(f[1], block, g[2]); source = node(f[1], block, g[3])
          device = "@n.xffe." f[1] "." g[1]
          n++
          if (g[4] == "p") printf "let margin%d = v(%s) - v(%s) - %s[vdssat]\n", n, source, drain, device
          else             printf "let margin%d = v(%s) - v(%s) - %s[vdssat]\n", n, drain, source, device
          printf "let current%d = abs(%s[ids])\n", n, device
          printf "save v(%s) v(%s) %s[vdssat] %s[ids]\n", drain, source, device, device
        }
      }
      printf "* %d probes\n", n
    }
    function node(instance, block, name,    outer) {
      if (name == "vss" || name == "0") return "vss"
      if ((block, name) in port) {
        outer = net[instance, port[block, name]]
        return (outer in top) ? outer : "xffe." outer
      }
      return "xffe." instance "." name
    }' "$netlist" "$root/spice/ffe.sp"
}

probes > probes.txt || fail "no probes from the netlist"
probe_count=$(awk '/probes$/ { print $2 }' probes.txt)
(( probe_count > 0 )) || fail "no saturated devices found in vtga and sum_load"

# ----------------------------------------------------------------------------
# Bench states
# ----------------------------------------------------------------------------
# One transient walks every state: settle, each weight code of each tap with
# +20 mV at the pads, each tap at code -15 and +15 through its compression
# levels, then four-tap at code 0, tap 0 at +15 and two-tap at code 0. Every
# state opens with an edge (20 ps at the generator, 50 ps on the weights,
# 500 ps on tap_en) and is sampled 1 ps before the next one.
# Compression levels are +-10 mV, then 0.707 and 1 of two amplitudes that
# bracket the pad peak, in an order that keeps each step small.
# A weight code step kicks the unit gate line in the VTGA, and 0.5 ns after
# the step the weight can still be 0.5 LSB from its final value. Weight states
# are therefore held 2 ns, and the jump from code 0 to -15 that opens each tap
# is held 3 ns.
awk -v settle="$settle_ns" -v plateau="$plateau_ns" -v weight="$weight_ns" -v hold="$hold_ns" \
    -v small="$small_v" -v peak="$peak_v" -v peak3="$peak_tap3_v" '
  function state(kind, tap, sign, magnitude, level, tap_mode, generator, span) {
    printf "%d %s %d %d %d %s %s %.6g %.6g %.6g\n", n++, kind, tap, sign, magnitude, level, tap_mode, generator, now, now + span - 0.001
    now += span
  }
  BEGIN {
    split("0 s -s 0.707:0.9 1:0.9 1:1.1 0.707:1.1 0 -0.707:1.1 -1:1.1 -1:0.9 -0.707:0.9", levels, " ")
    now = 0
    state("settle", 0, 0, 0, 0, "four", 0, settle)
    for (t = 0; t < 4; t++) for (c = -15; c <= 16; c++)
      state("weight", t, c > 0 ? 0 : 1, c > 0 ? c - 1 : -c, 0, "four", 2 * small, c == -15 ? hold : weight)
    for (t = 0; t < 4; t++) for (s = 0; s < 2; s++) for (l = 1; l <= 12; l++) {
      a = (t == 3) ? peak3 : peak
      if (levels[l] == "s") generator = small
      else if (levels[l] == "-s") generator = -small
      else if (levels[l] == "0") generator = 0
      else { split(levels[l], part, ":"); generator = 2 * part[1] * part[2] * a }
      state("compress", t, s, 15, levels[l], "four", generator, l == 1 ? hold / 2 : plateau)
    }
    state("four", 0, 0, 0, 0, "four", 0, hold)
    state("full", 0, 0, 15, 0, "four", 0, hold)
    state("two", 0, 0, 0, 0, "two", 0, 2 * hold)
    printf "# %.6g\n", now
  }' > states.txt
stop_ns=$(awk '$1 == "#" { print $2 }' states.txt)

# PWL of one source: the value of each state, reached one edge after it opens,
# and of the settle state with the supplies
pwl() {
  local edge=$code_edge_ps
  [[ $1 == generator ]] && edge=$edge_ps
  [[ $1 == tap_en ]] && edge=$tap_en_edge_ps
  awk -v column="$1" -v edge="$edge" -v vdd="$vdd" -v bit="${2:-}" -v tap="${3:-}" '
    $1 == "#" { next }
    {
      if (column == "generator") value = $8
      else if (column == "tap_en") value = ($7 == "two") ? 0 : vdd
      else if ($3 != tap) value = 0
      else if (bit == 4) value = $4 * vdd
      else value = int($5 / 2 ^ bit) % 2 * vdd
      if (NR == 1) { printf "pwl(0 0 3n %.6g", value; last = value; next }
      if (value != last) printf " %.6gn %.6g %.6gn %.6g", $9, last, $9 + edge / 1000, value
      last = value
    }
    END { print ")" }' states.txt
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
{
  echo "* vtga bench"
  echo ".options num_threads=1"
  echo ".include $header"
  echo ".include $netlist"
  echo ".include $root/spice/ffe.sp"
  echo ".include $root/benches/decks/vtga_fixture.sp"
  echo "Vgen gen_p gen_n $(pwl generator)"
  echo "Vtap_en3 tap_en3 0 $(pwl tap_en)"
  echo "Vtap_en2 tap_en2 0 $(pwl tap_en)"
  for k in 0 1 2 3; do
    for b in 4 3 2 1 0; do echo "Vw${k}_$b w${k}_$b 0 $(pwl code "$b" "$k")"; done
  done
  echo ".control"
  echo "save pad_p pad_n sum_p sum_n"
  grep '^save' probes.txt
  echo "tran 1p ${stop_ns}n 0 ${max_step_ps}p uic"
  grep '^let' probes.txt
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  printf 'wrdata vtga_tran.dat pad_p pad_n sum_p sum_n'
  for (( i = 1; i <= probe_count; i++ )); do printf ' margin%d current%d' "$i" "$i"; done
  echo
  echo ".endc"
  echo ".end"
} > vtga.sp

ngspice -b vtga.sp > vtga.log 2>&1 || fail "ngspice failed (see $dir/vtga.log)"
if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix' vtga.log; then
  fail "ngspice reported an error (see $dir/vtga.log)"
fi
[[ -s vtga_tran.dat ]] || fail "no transient data"
awk -v stop="$stop_ns" 'END { if ($1 * 1e9 < stop * 0.999) exit 1 }' vtga_tran.dat || fail "transient stopped early"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Each state is read from the last time point at or before its sample time.
# Compression is that of the fundamental of a slow sine at the pad peak. Its
# sine coefficient is exact from eight points a cycle (0, +-0.707 and +-1 of
# the amplitude) for a transfer curve of up to seventh order, and the dB
# figure is interpolated between the two amplitudes.
# The weight DNL is taken over codes -15 to +15 of each tap once with each
# code 0 (sign bit clear and set), because the logic can present either.
awk -v on="$on_current" -v tolerance="$monotonic_tolerance" -v peak="$peak_v" -v peak3="$peak_tap3_v" \
    -v two_tap_off="$(awk '/^let margin.*xvtga[23]\./ { sub(/margin/, "", $2); printf "%s ", $2 }' probes.txt)" '
  BEGIN {
    current_state = 0
    split(two_tap_off, list, " "); for (k in list) off_in_two[list[k]] = 1
  }
  FNR == NR {
    if ($1 == "#") next
    kind[$1] = $2; tap[$1] = $3; sign[$1] = $4; magnitude[$1] = $5; level[$1] = $6
    sample[$1] = $10 * 1e-9; states = $1 + 1
    next
  }
  FNR == 1 { for (k = 1; k <= NF; k++) col[$k] = k; next }
  {
    while (current_state < states && $1 > sample[current_state]) {
      if (previous != "") take(current_state, previous)
      current_state++
    }
    previous = $0
  }
  function abs(x) { return x < 0 ? -x : x }
  function take(i, text,    f, pad, out, name, current, key, probe) {
    split(text, f)
    pad = f[col["pad_p"]] - f[col["pad_n"]]; out = f[col["sum_p"]] - f[col["sum_n"]]
    key = tap[i] SUBSEP sign[i] SUBSEP magnitude[i]
    if (kind[i] == "weight") gain[key] = out / pad
    if (kind[i] == "compress") { cpad[key, level[i]] = pad; cout[key, level[i]] = out }
    if (kind[i] == "four") cm_four = (f[col["sum_p"]] + f[col["sum_n"]]) / 2
    if (kind[i] == "two") cm_two = (f[col["sum_p"]] + f[col["sum_n"]]) / 2
    if (kind[i] == "four" || kind[i] == "two" || kind[i] == "full")
      for (name in col) if (name ~ /^margin/) {
        probe = substr(name, 7)
        if (kind[i] == "two" && off_in_two[probe]) continue
        current = f[col["current" probe]]
        if (current > on && (margin == "" || f[col[name]] < margin)) margin = f[col[name]]
      }
    taken++
  }
  END {
    if (current_state == states - 1 && previous != "") take(current_state, previous)
    if (taken != states) { print "error: " taken " of " states " states sampled" > "/dev/stderr"; exit 1 }
    cursor = gain[0, 0, 15]
    if (!(cursor > 0)) { print "error: no cursor gain" > "/dev/stderr"; exit 1 }
    errors = 0
    for (t = 0; t < 4; t++) {
      n = 0
      for (m = 15; m >= 0; m--) order[++n] = gain[t, 1, m] / cursor
      for (m = 0; m <= 15; m++) order[++n] = gain[t, 0, m] / cursor
      high = order[1]; low = order[1]
      for (k = 2; k <= n; k++) {
        if (order[k] < order[k - 1] - tolerance) errors++
        if (order[k] > high) high = order[k]
        if (order[k] < low) low = order[k]
      }
      if (t > 0) {
        if (weight_max == "" || high < weight_max) weight_max = high
        if (weight_min == "" || low > weight_min) weight_min = low
      }
    }

    for (t = 0; t < 4; t++) for (zero = 0; zero < 2; zero++) {
      n = 0
      for (m = 15; m >= 1; m--) code[++n] = gain[t, 1, m]
      code[++n] = gain[t, zero, 0]
      for (m = 1; m <= 15; m++) code[++n] = gain[t, 0, m]
      mean = (code[n] - code[1]) / (n - 1)
      if (!(mean > 0)) { print "error: no mean step on tap " t > "/dev/stderr"; exit 1 }
      for (k = 2; k <= n; k++) {
        step = (code[k] - code[k - 1]) / mean
        if (dnl == "" || abs(step - 1) > dnl) dnl = abs(step - 1)
      }
    }

    for (t = 0; t < 4; t++) for (s = 0; s < 2; s++) {
      key = t SUBSEP s SUBSEP 15
      target = (t == 3) ? peak3 : peak
      small = (cout[key, "s"] - cout[key, "-s"]) / (cpad[key, "s"] - cpad[key, "-s"])
      for (k = 1; k <= 2; k++) {
        a = (k == 1) ? "0.9" : "1.1"
        amplitude[k] = (cpad[key, "1:" a] - cpad[key, "-1:" a]) / 2
        fundamental = (cout[key, "1:" a] - cout[key, "-1:" a] + sqrt(2) * (cout[key, "0.707:" a] - cout[key, "-0.707:" a])) / 4
        db[k] = 20 * log(small * amplitude[k] / fundamental) / log(10)
      }
      if ((amplitude[1] - target) * (amplitude[2] - target) > 0) { print "error: pad peak outside the compression levels" > "/dev/stderr"; exit 1 }
      compression = db[1] + (target - amplitude[1]) * (db[2] - db[1]) / (amplitude[2] - amplitude[1])
      if (worst == "" || compression > worst) worst = compression
    }
    if (margin == "") { print "error: no saturated device carries current" > "/dev/stderr"; exit 1 }
    printf "weight_max = %.4f\n", weight_max
    printf "weight_min = %.4f\n", weight_min
    printf "monotonic_errors = %d\n", errors
    printf "weight_dnl_lsb = %.3f\n", dnl
    printf "compression_db = %.3f\n", worst
    printf "cursor_gain = %.4f\n", cursor
    printf "sum_cm_four_mv = %.1f\n", cm_four * 1000
    printf "sum_cm_two_mv = %.1f\n", cm_two * 1000
    printf "sat_margin_mv = %.1f\n", margin * 1000
  }' states.txt vtga_tran.dat
