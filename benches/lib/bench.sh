# ============================================================================
# bench.sh  shared deck writers for the FFE and lane benches
# ============================================================================
# Sourced by the benches. Decks are written and run in the current folder.

line_delay_ps=50         # T line left in the deck after the bulk delay is taken out
tx_level=0.3             # per side, Thevenin: 1.2 Vppd behind 2 x 50 ohm
tx_edge_ps=20
coupling_cap=220p        # off chip, 22 ns with the 100 ohm loop

fail() { echo "error: $*" >&2; exit 1; }

# User and system time of the bench's finished children. Call it in the
# bench's own shell, never in a subshell, which starts its times from zero.
print_cpu_seconds() {
  times >cpu.end
  awk 'NR == 2 { total = 0
                 for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
                 printf "cpu_seconds = %.1f\n", total }' cpu.end
}

# Code-model folder of the ngspice on PATH, which holds the Icarus bridge of
# d_cosim (ivlng) and its libvvp
ngspice_library() {
  local binary folder
  binary=$(command -v ngspice) || fail "ngspice is not on PATH"
  folder=$(dirname "$(dirname "$(readlink -f "$binary")")")/lib/ngspice
  [[ -f $folder/ivlng.so && -f $folder/libvvp.so ]] || fail "no ivlng.so and libvvp.so in $folder"
  echo "$folder"
}

# ----------------------------------------------------------------------------
# Characterisation shared by the benches of one run
# ----------------------------------------------------------------------------
# The model, lane and logic benches characterise the same cells at a corner.
# The first of them to start runs it under a lock in the run's spec folder,
# and the others wait and copy its folder. The key covers the corner, the
# header, the netlist below its title line, and every script, deck, circuit
# and program that the characterisation reads.
characterise_once() {
  local out=$1 log=$2 store key
  store=$(cd "${SIGNOFF_DIR:?}/../.." && pwd)/characterised
  key=$({ echo "$SIGNOFF_CORNER $SIGNOFF_VDD"
          cat "$SIGNOFF_HEADER"
          tail -n +2 "$SIGNOFF_NETLIST"
          cat "$root"/spice/*.sp "$root"/benches/characterise.sh "$root"/benches/sampling.sh \
              "$root"/benches/lib/*.sh "$root"/benches/decks/*.sp "$root"/build/model/link/hl_link
        } | sha256sum | cut -c 1-16)
  mkdir -p "$store"
  (
    flock 9
    if [[ ! -f $store/$key/done ]]; then
      rm -rf "${store:?}/$key"
      bash "$root/benches/characterise.sh" "$store/$key" >"$store/$key.log" 2>&1 || exit 1
      echo "$SIGNOFF_DIR" >"$store/$key/done"
    fi
  ) 9>"$store/$key.lock" || { cp "$store/$key.log" "$log"; fail "characterisation failed (see $log)"; }
  rm -rf "$out"
  cp -r "$store/$key" "$out"
  cp "$store/$key.log" "$log"
  echo "characterisation from $(cat "$out/done")" >&2
}

value() {
  local name=$1 file=$2 found
  found=$(awk -v n="$name" '$1 == n && $2 == "=" { print $3 }' "$file" | tail -n 1)
  [[ -n $found ]] || fail "no '$name = ...' in $file"
  echo "$found"
}

# ----------------------------------------------------------------------------
# Code defaults (four taps, cursor alone)
# ----------------------------------------------------------------------------
w=(15 0 0 0)
dly=32
tap_en=1111
sofs=0
cal=0
ofse=0
ofso=0
thr=0

read_codes() {
  local file=$1 k
  for k in 0 1 2 3; do w[k]=$(value "w$k" "$file"); done
  dly=$(value dly "$file")
}

# every code that the logic left, from the link model's training run
read_trained_codes() {
  local file=$1 enable
  read_codes "$file"
  enable=$(value tap_en "$file")
  tap_en=$(( enable >> 3 & 1 ))$(( enable >> 2 & 1 ))$(( enable >> 1 & 1 ))$(( enable & 1 ))
  sofs=$(value sofs "$file")
  ofse=$(value ofs0 "$file")
  ofso=$(value ofs1 "$file")
  thr=$(value thr "$file")
  mon_ph=$(value ph "$file")
  mon_fine=$(value fine "$file")
  mon_edge=$(value edge "$file")
}

# signed code -> sign bit then magnitude bits, MSB first
sign_magnitude() {
  local code=$1 width=$2 sign=0 magnitude=$1 bit
  if (( code < 0 )); then sign=1; magnitude=$(( -code )); fi
  (( magnitude < (1 << (width - 1)) )) || fail "code $code out of range"
  printf '%d' "$sign"
  for (( bit = width - 2; bit >= 0; bit-- )); do printf ' %d' $(( (magnitude >> bit) & 1 )); done
}

unsigned_bits() {
  local code=$1 width=$2 bit
  for (( bit = width - 1; bit >= 0; bit-- )); do printf '%d ' $(( (code >> bit) & 1 )); done
}

# static code buses as sources, one per bit
bus_sources() {
  local name=$1; shift
  local bits=($*) width=$# index=0
  for bit in "${bits[@]}"; do
    echo "V${name}$(( width - 1 - index )) ${name}$(( width - 1 - index )) 0 {vdd*$bit}"
    index=$(( index + 1 ))
  done
}

code_sources() {
  local k
  for k in 0 1 2 3; do bus_sources "w${k}_" $(sign_magnitude "${w[k]}" 5); done
  bus_sources dly $(unsigned_bits "$dly" 6)
  bus_sources tap_en $(echo "$tap_en" | sed 's/./& /g')
  bus_sources sofs $(sign_magnitude "$sofs" 6)
  bus_sources ofse $(sign_magnitude "$ofse" 6)
  bus_sources ofso $(sign_magnitude "$ofso" 6)
  bus_sources thr $(sign_magnitude "$thr" 6)
  echo "Vcal cal 0 {vdd*$cal}"
}

code_nets() {
  echo "+ w0_4 w0_3 w0_2 w0_1 w0_0  w1_4 w1_3 w1_2 w1_1 w1_0"
  echo "+ w2_4 w2_3 w2_2 w2_1 w2_0  w3_4 w3_3 w3_2 w3_1 w3_0"
  echo "+ dly5 dly4 dly3 dly2 dly1 dly0  tap_en3 tap_en2 tap_en1 tap_en0"
  echo "+ sofs5 sofs4 sofs3 sofs2 sofs1 sofs0"
}

# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
deck_includes() {
  cat <<END
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/spice/ffe.sp
.include $root/spice/lane.sp
.include $dir/channel_long.sp
END
}

# Switched-off tails and a precharged StrongARM leave nodes with no DC path;
# 10 Gohm to ground gives them one without loading any signal.
supplies() {
  cat <<END
.options rshunt=1e10 num_threads=1
Vdd    vdd   0 {vdd}
Vbsup  vbsup 0 {vdd}
Ibias  vbsup ibias_in 100u
Rbias  vbsup ibias_in 1Meg
Cbias  vbsup ibias_in 10f
END
}

# per side: Thevenin source, 50 ohm, 200 fF pad, channel, coupling capacitor
transmitter() {
  local pwl_p=$1 pwl_n=$2
  cat <<END
Vtxp  txs_p 0 $pwl_p
Vtxn  txs_n 0 $pwl_n
Rtxp  txs_p txpad_p 50
Rtxn  txs_n txpad_n 50
Ctxp  txpad_p 0 200f
Ctxn  txpad_n 0 200f
xchp  txpad_p chout_p channel_long
xchn  txpad_n chout_n channel_long
Cacp  chout_p pad_p $coupling_cap
Cacn  chout_n pad_n $coupling_cap
END
}

# NRZ PWL from a bit file, edges centred on the bit boundaries, back to
# zero differential after the last bit
pwl() {
  local bits=$1 sign=$2
  awk -v t0="$tx_start_ps" -v ui="$ui_ps" -v e="$tx_edge_ps" -v a="$tx_level" -v s="$sign" '
    BEGIN { level = 0; printf "PWL(0 0" }
    { next_level = ($1 == 1 ? a : -a) * s
      tb = t0 + (NR - 1) * ui
      if (next_level != level) { printf " %gp %g %gp %g", tb - e / 2, level, tb + e / 2, next_level }
      level = next_level }
    END { tb = t0 + NR * ui
          if (level != 0) printf " %gp %g %gp %g", tb - e / 2, level, tb + e / 2, 0
          printf ")\n" }' "$bits"
}

# bench clock through 50 ohm, rising 50% crossing at first_ps
bench_clock() {
  local name=$1 first_ps=$2
  local delay=$(awk -v f="$first_ps" -v e="$tx_edge_ps" 'BEGIN { print f - e / 2 }')
  echo "V${name}s ${name}_s 0 PULSE(0 {vdd} ${delay}p ${tx_edge_ps}p ${tx_edge_ps}p $(( ui_ps - tx_edge_ps ))p $(( 2 * ui_ps ))p)"
  echo "R${name}s ${name}_s ${name} 50"
}

# clock receivers and the three slicers on the summing node; the offset
# bench clocks the monitor and gives each instance its own cell, because its
# mismatch is drawn per instance
slicer_pair() {
  local monitor_clock=${1:-0} own=${2:-}
  local clk0=clk_rx clk180=clk_rx even=slicer odd=slicer mon=monitor_slicer
  if [[ -n $own ]]; then
    clk0+=_xclk0; clk180+=_xclk180; even+=_xeven; odd+=_xodd; mon+=_xmon
  fi
  cat <<END
xclk0   clk_d0   clk0   vdd 0 $clk0
xclk180 clk_d180 clk180 vdd 0 $clk180
xeven   sum_p sum_n clk0   cal ofse5 ofse4 ofse3 ofse2 ofse1 ofse0 d_even d_even_b vdd 0 $even
xodd    sum_p sum_n clk180 cal ofso5 ofso4 ofso3 ofso2 ofso1 ofso0 d_odd  d_odd_b  vdd 0 $odd
xmon    sum_p sum_n $monitor_clock thr5 thr4 thr3 thr2 thr1 thr0 mon_q mon_q_b vdd 0 $mon
Cdeven  d_even 0 3f
Cdodd   d_odd  0 3f
Cmon    mon_q  0 3f
END
}

# ----------------------------------------------------------------------------
# Monitor phases and codes
# ----------------------------------------------------------------------------
# Eight monitor phases 20 ps apart behind 50 ohm, phase0 rising through half
# the supply at first_ps. The edges (20 ps, 10 to 90 %) are smooth, so the
# phases set no breakpoints, which keeps every deck with them affordable.
monitor_phases() {
  local first_ps=$1 i
  for (( i = 0; i < 8; i++ )); do
    echo "Bphase$i phase${i}_s 0 V={vdd}/2*(1+tanh(2.8*sin(2*pi*(time-$(( first_ps + 20 * i ))e-12)/$(( 2 * ui_ps ))e-12)))"
    echo "Rphase$i phase${i}_s phase$i 50"
  done
}

# The phase and fine codes step in at 1 ns, after the operating point, because
# the lane's operating point with a phase code other than 0 needed source
# stepping at tt and failed at the start of the transient. The data path has
# settled long before the first counted bit.
monitor_code_sources() {
  local bits bit index
  bits=($(unsigned_bits "${mon_ph:-0}" 3) $(unsigned_bits "${mon_fine:-0}" 4))
  local names=(ph2 ph1 ph0 fine3 fine2 fine1 fine0)
  for (( index = 0; index < 7; index++ )); do
    bit=${bits[index]}
    echo "V${names[index]} ${names[index]} 0 PWL(0 0 1n 0 1.05n {vdd*$bit})"
  done
  echo "Vedge edge 0 {vdd*${mon_edge:-0}}"
}

run_spice() {
  local deck=$1 base=${1%.sp}
  ngspice -b "$deck" -r "$base.raw" >"$base.log" 2>&1 || fail "ngspice failed on $deck (see $dir/$base.log)"
  if grep -Eiq '^(error|fatal)|simulation\(s\) aborted|timestep too small' "$base.log"; then
    fail "ngspice reported an error on $deck (see $dir/$base.log)"
  fi
  [[ -s $base.raw ]] || fail "no raw file from $deck"
}
