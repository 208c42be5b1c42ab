==========================
hairline-eq lane datasheet
==========================

1. Design
=========

hairline-eq receives 12.5 Gb/s NRZ from a backplane line. The line is AC coupled
off chip and terminated on chip in 50 Ω per side. Three CML delay lines produce
four copies of the input spaced by a tunable delay, and four variable tap-gain
amplifiers (VTGAs) weight them and sum their currents into one load. The summing
node feeds two StrongARM data slicers clocked on opposite 6.25 GHz phases and a
monitor slicer. A CMOS 1:8 demultiplexer widens the even and odd decisions to an
8-bit word at 1.5625 GHz. The design follows the receiver-side FIR equaliser of
*A Reconfigurable 0.18-µm CMOS Equalizer IC with an Improved Tunable Delay-Line
for 10-Gb/sec Backplane Serial I/O Links* (sections III.A to III.C), moved to a
half-rate 12.5 Gb/s lane at 0.7 V.

The training logic sets every code of the lane: slicer trims, the summing-node
offset, the monitor position and threshold, the tap spacing and the tap weights.
It is verified bit by bit around a C++ link model built from block simulations at
each corner, and the transistor lane then runs with the codes that the logic
found there. The lane has no clock recovery of its own: the logic reports the eye
centre against the data slicers' own instant, and the bench moves its data clocks
by that amount, as a host would.

2. Operating conditions
=======================

The lane is simulated at the corners below. Resistors and capacitors are ideal
elements scaled by ``rscale`` and ``cscale``, and wire loads (0.15 fF on local
nets, 2 fF on delay-line and summing nets) by ``cscale`` and ``wscale``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - rscale, cscale
   * - tt
     - tt
     - 0.700
     - 25
     - 1.00
   * - ss_hot
     - ss
     - 0.665
     - 125
     - 1.15
   * - ss_cold
     - ss
     - 0.665
     - -40
     - 1.15
   * - ff_cold
     - ff
     - 0.735
     - -40
     - 0.85

The transmitter is read as 600 mVppd into a matched 100 Ω load: a Thevenin
source of 1.2 Vppd differential behind 2 × 50 Ω, with 20 ps edges and a 200 fF
pad per side. The off-chip coupling capacitors are 220 pF per side, a time
constant of 22 ns with the 100 Ω loop. The transmitter holds zero differential
while the operating point is found.

3. Ports
========

The lane level (``spice/lane.sp``) has the ports below. Codes are static CMOS
levels. Buses are written most significant bit first.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - pad_p, pad_n
     - in
     - line input, AC coupled off chip
   * - clk_d0, clk_d180
     - in
     - 6.25 GHz data clocks, CMOS levels
   * - phase0 .. phase7
     - in
     - eight 6.25 GHz monitor phases 20 ps apart, CMOS levels
   * - ibias_in
     - in
     - 100 µA reference current
   * - rst
     - in
     - demultiplexer reset, active high
   * - w0_[4:0] .. w3_[4:0]
     - in
     - tap weights, sign (bit 4, high is negative) and magnitude
   * - dly[5:0]
     - in
     - tap spacing: switched loads (bits 5:4) and interpolation (bits 3:0)
   * - tap_en[3:0]
     - in
     - tap enables, each switching a VTGA, the delay line that feeds it and its bleed leg
   * - sofs[5:0]
     - in
     - summing-node offset current, sign and magnitude
   * - cal, ofse[5:0], ofso[5:0]
     - in
     - slicer input short and the even and odd slicer offset trims
   * - thr[5:0]
     - in
     - monitor threshold, sign and magnitude
   * - ph[2:0], fine[3:0], edge
     - in
     - monitor phase, fine delay, and the clk_word edge that captures the monitor bit
   * - q[7:0], clk_word
     - out
     - demultiplexed word (q0 oldest) and its 1.5625 GHz clock
   * - mon_bit
     - out
     - monitor decision held for clk_word, one per word
   * - vdd, vss
     - supply
     - 0.7 V supply and ground

4. Blocks
=========

Every leaf block is one subcircuit under ``spice/``, with the reason for each
device size written beside it. The FFE level (``ffe.sp``) and the lane level
(``lane.sp``) only instantiate and wire leaf blocks. The blocks and their main
figures at tt are listed below. Currents include the 50 µA reference that each
block sinks.

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
     - Current at tt
   * - rx_term
     - 200 fF pads, gate-grounded NMOS and gate-high PMOS clamps, 50 Ω per side
       to a common mode made as a ratio of vdd by a replica of the delay-line
       load, decoupled by 2 pF
     - 80 µA
   * - delay_line
     - two-stage slow path and one-stage fast path of degenerated CML cells,
       interpolated by a binary current DAC (dly[3:0]), switched capacitors on
       the slow nodes (dly[5:4]), PMOS bleeds, replica loops for common mode
       and gain
     - 1.23 mA
   * - vtga
     - four degenerated Gilbert cells, one per magnitude bit (8, 4, 2 and 1
       units), each with its own tails. A set bit steers its whole cell to the
       sign's pair and a clear bit splits it equally, so the weight is a sum of
       equal unit transconductances and the tail current is the same at every
       code
     - 0.78 mA
   * - sum_load
     - 600 Ω loads, four bleed legs switched with tap_en, a common-mode loop on
       four further bleed devices a side, and a ±200 mV offset current DAC
     - 0.11 mA
   * - slicer
     - StrongARM with an input short for calibration, a current trim into the
       integrating nodes (±120 mV in 4 mV steps) and an SR latch
     - see section 7
   * - monitor_slicer
     - the data slicer with a ±150 mV threshold DAC in place of the trim
     - see section 7
   * - clk_rx
     - CMOS receiver and buffer for one bench clock
     - see section 7
   * - demux
     - TSPC shift registers for the even and odd streams, a divide-by-four word
       clock and an output register
     - see section 7
   * - bias
     - stacked, degenerated mirrors sourcing 50 µA into each of nine outputs
     - 0.56 mA
   * - phase_mux, fine_delay, monitor_clk
     - monitor clock path: 8:1 phase mux, 16-code switched-load delay, and a
       divide-by-four enable clocked ahead of the fine delay with an edge gate
       and a capture flop
     - 0.19 mA together

The lane level contains the whole monitor clock path. Its eight phases come
from the bench through 50 Ω with 20 ps edges, locked to the data clocks.

5. Logic
========

The training logic (``rtl/``, top ``hl_logic``) is synthesisable SystemVerilog in
two clock domains. clk_word (1.5625 GHz) carries only the 8:16 step and the
monitor bit. clk_div (781.25 MHz, clk_word divided by two with coinciding
rising edges) carries everything else. Every flop has an asynchronous reset,
released synchronously in each domain.

5.1 Ports
---------

The ports of ``hl_logic`` are listed below. Code outputs are registered and
static between steps.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - clk_word, clk_div, rst_n
     - in
     - 1 each
     - word clock, its half-rate clock, asynchronous reset (active low)
   * - q, mon_bit
     - in
     - 8, 1
     - demultiplexed word (q[0] oldest) and the captured monitor bit
   * - word, word_valid
     - out
     - 16, 1
     - received word at clk_div (word[0] oldest); even bits come from data
       slicer 0, odd bits from slicer 1
   * - w0 .. w3
     - out
     - 5 each
     - tap weights, sign (bit 4, high is negative) and magnitude
   * - tap_en, dly
     - out
     - 4, 6
     - tap enables (1111, or 0011 in two-tap mode) and tap spacing
   * - sofs, cal, ofs0, ofs1, thr
     - out
     - 6, 1, 6, 6, 6
     - summing-node offset, slicer input short, slicer trims, monitor threshold,
       each signed code as sign and magnitude
   * - ph, fine, mon_edge
     - out
     - 3, 4, 1
     - monitor phase, fine delay and capture edge (0 rising, 1 falling)
   * - done, fail
     - out
     - 1 each
     - training ended normally, or on a flag
   * - reg_addr, reg_wdata, reg_write, reg_rdata
     - in, in, in, out
     - 6, 16, 1, 16
     - host bus at clk_div; read data is valid the cycle after the address

A positive code of ofs0 or ofs1 makes that slicer decide 1 more often, a
positive thr raises the monitor threshold, and a positive sofs raises the
summing-node differential. The characterisation measures each step with its sign
at every corner.

5.2 Registers
-------------

The register map is given below. Counts are in clk_div cycles.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - CTRL
     - rw
     - 0 start (self-clearing), 1 two_tap, 2 scan_enable, 7:4 timeout_scale,
       13:8 data_level (6), 15 skip_spacing
   * - 0x01
     - STATUS
     - ro
     - 4:0 state, 5 busy, 6 done, 7 fail, 11:8 cause, 15:12 cause detail
   * - 0x02
     - DLEV
     - rw
     - 5:0 first dLev (4); reads the current dLev
   * - 0x03
     - DLY_INIT
     - rw
     - 5:0 spacing during calibration and with skip_spacing (16)
   * - 0x04 .. 0x0C
     - W0 .. W3, DLY, TAP_EN, SOFS, OFS0, OFS1
     - ro
     - current codes
   * - 0x0D
     - THR
     - ro
     - 5:0 current threshold, 13:8 monitor zero
   * - 0x0E
     - MON
     - ro
     - 2:0 ph, 7:4 fine, 8 edge
   * - 0x0F
     - DATA_POS
     - ro
     - 4:0 scan position of the data instant, 12:8 of the eye centre
   * - 0x10 .. 0x13
     - BITS_LO, BITS_HI, ERRS_LO, ERRS_HI
     - ro
     - PRBS7 checker counts; reading 0x10 copies both 32-bit counters
   * - 0x14
     - EYE_CENTRE
     - ro
     - 7:0 signed offset of the eye centre from the data instant, in scan
       positions (16 a UI)
   * - 0x15
     - EYE_OPEN
     - ro
     - 7:0 vertical opening in threshold codes, 15:8 horizontal in positions
   * - 0x16, 0x17
     - EYE_ADDR, EYE_DATA
     - rw, ro
     - eye map: 4:0 position; 5:0 upper and 13:8 lower boundary code
   * - 0x18, 0x19
     - SCAN_PT, SCAN_ERR
     - rw, ro
     - host scan point (4:0 position, 13:8 threshold) and its disagreements in
       1024 samples (15 toggles with each result)
   * - 0x1A, 0x1B
     - TRAIN_ITER, PM_ALIGN
     - ro
     - LMS blocks of the last training; monitored-bit lag and edge of the
       current phase
   * - 0x1C .. 0x1F
     - SPACING_A .. C, SPACING_COUNT
     - rw
     - up to six spacing codes for the search, two a register in 5:0 and
       13:8, and their number in 2:0 (reset 6, 22, 38, 54, 63 and 5). The host
       writes 11, 25, 28, 45, 61 and 5 before the first start, the codes that
       the characterisation records (section 6) and that the logic, model and
       lane benches write. No bench of the project trains on the reset list;
       a run at ss_hot outside them, on a characterisation that also recorded
       its codes, left the data-slicer eye below the specification's limit.
   * - 0x20 .. 0x25
     - SPACING_RESULT0 .. 5
     - ro
     - opening found at each spacing
   * - 0x26, 0x27
     - FINE_LO, FINE_HI
     - ro
     - fine code matched to the next phase, 4 bits a phase

The cause codes are 1 CAL_FAIL of a slicer (detail: slicer), 2 CAL_FAIL of
sofs, 3 CAL_FAIL of the monitor zero, 4 no PRBS7 alignment, 5 no monitor
alignment, 6 DLEV_RANGE (detail bit 0 below the floor, bit 1 above the monitor
range or no tap at full scale), 7 time-out (detail: state) and 8 no open eye at
any spacing.

5.3 Training sequence
---------------------

A start, a change of two_tap, or a host move of the data clock followed by a
start runs the sequence below over the spacing list that the host has written
(section 5.2). Every state has a time-out, scaled by timeout_scale.

1. Both slicers are trimmed with cal asserted, by binary search on a majority of
   256 decisions a step. A trim at either end of its range sets CAL_FAIL.
2. With every weight at code 0, sofs is searched against slicer 0. The monitor
   zero is found after it, and a monitor that does not swing over the whole
   threshold range is left to the step's time-out. A matched pair of trim and
   threshold codes for the level-crossing searches is measured through sofs,
   because the two steps differ by about 27 %.
3. With w0 at +15 alone the received bits are correlated with all 127 PRBS7
   alignments, and a local generator then supplies the sent bit d(n).
4. The monitored-bit lag and the capture edge are found for each phase, and
   again after every phase change, because a phase step can delay the
   divide-by-four by up to a lap. Each phase's fine code that matches the next
   phase is found by level crossing, and so is the data slicers' own instant.
5. For each spacing code, P(k, j) is measured for every tap alone over lags -1
   to 8 while the threshold steps through its range. Sign-sign LMS then moves
   every tap one code a block against sign(Σ c(j) P(k, j)), with samples of
   d(n) = 1 taken against +dLev and of d(n) = 0 against -dLev. dLev starts low
   and rises until the first tap reaches full scale, that tap holds the scale,
   and dLev then follows the held tap's own projected update. After a fixed
   number of blocks each tap takes its mean code. At a trial spacing each tap
   then takes the neighbour that opens the eye wider at the data instant.
6. The eye is scanned at 32 positions by binary search on the threshold, and
   the spacing with the largest opening is trained again.
   At this final spacing the codes climb instead of taking the neighbour. A
   move of one tap, or of two taps in opposite directions, is kept while the
   count of monitor samples beyond two levels falls. The levels sit half the
   measured opening plus 1.5 codes above and below the monitor zero, and a
   count takes 256 cycles, for at most 8 passes.
7. sofs is walked against slicer 0 to errors on both sides and set to the
   midpoint, after a search for the nearest code without errors when the
   trained codes leave slicer 0 in errors. The delay lines' offsets reach the
   summing node through the trained weights, so the sofs of step 2 no longer
   holds. The boundaries at the eye centre are measured again and the eye map
   moves by their shift. Each data slicer's trim is then walked to errors on
   both sides and set to the midpoint, and the monitor zero is re-centred from
   the eye map.
8. DONE. The PRBS7 checker counts bits and errors on the 16-bit word, and the
   host scan point runs when scan_enable is set.

EYE_CENTRE tells the host how far to move the data clocks. The model and lane
benches move them by it and train again, three times in all, whatever it reads.

6. Link model
=============

The model computes the summing-node waveform as
y(t) = Σ\ :sub:`k` a\ :sub:`k`\ (w\ :sub:`k`) C\ :sub:`k`\ (s\ :sub:`k`\ (t)) + v\ :sub:`sofs` + v\ :sub:`offset`,
with s\ :sub:`k`\ (t) = Σ\ :sub:`n` b\ :sub:`n` q\ :sub:`k`\ (t − nT),
where a\ :sub:`k`\ (w) is the VTGA weight table relative to code +15,
q\ :sub:`k` is tap k's response to one transmitted pulse through the channel,
and C\ :sub:`k`\ (s) = s / (1 + \|s/S\ :sub:`k`\|\ :sup:`p`)\ :sup:`1/p`
with p = p\ :sub:`k` is the tap path's compression. S\ :sub:`k` and
p\ :sub:`k` are fitted to the settled level of a run of seven ones through tap
k alone at 0.5, 0.75 and 1.0 of the line amplitude (dly 28), so the level of
long runs follows the delay lines, which are linear only to 250 to 313 mV.
The characterisation of each corner records every tap's response to a pulse
from the bench transmitter wired straight to the pads (a quarter of the line
amplitude, tap k alone at +15, at each of the spacing codes 11, 25, 28, 45 and
61), and the channel is applied in C++:
q\ :sub:`k` = IFFT[R\ :sub:`k` F\ :sub:`ch` / F\ :sub:`0`], with F\ :sub:`ch`
the path through pads, channel and coupling capacitors and F\ :sub:`0` the same
path with the line and connectors taken out. The same folder serves the long and
short channels and an FR-4 trace of any length (``hl_train --channel fr4:INCHES``).

Data slicers decide at the sampling instant measured at that corner, and the
monitor at the instant measured for each phase and fine code, with the capture
hazard of each clk_word edge. Decisions carry 2 mV rms Gaussian noise and
0.01 UI rms Gaussian jitter from fixed seeds. The model bench draws offsets of
10 mV rms for each slicer and 20 mV rms at the summing node, so calibration has
work to do. The lane bench trains the model with no offsets, as its transistor
lane has no mismatch. The Verilated logic runs one clk_div cycle per 16 bits and
writes its codes back every cycle.

The margin figure is a statistical-eye estimate from the PRBS7 levels of the
trained codes with the stated noise and jitter, at an error rate of 1e-12. The
best eye on the code grid is found by an exhaustive search with a pruning
bound on the same model.

7. Results
==========

The figures below come from the whole sign-off run of CI (``make test``) in a
fresh clone of commit d07a63d, on the schematic, except where the link model
or another run is named. Each lane run simulates 245 bits of PRBS7 at a 3 ps
step limit and compares the 136 bits that the demultiplexer delivers after the
settling span. ngspice's devices are noiseless in transient, so a count of
zero errors over 136 bits shows an open
eye and proves no error rate. Rates from the model are estimates with 2 mV rms
noise and 0.01 UI rms jitter.

7.1 Whole lane on trained codes
-------------------------------

At each corner the logic is trained on the link model of that corner, and the
transistor lane then carries PRBS7 over the long channel with the codes, the
data-clock phase and the monitor position that the logic left.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Trained codes (dly; w0, w1, w2, w3)
     - 11; 15, 15, -7, -15
     - 11; 15, 15, -10, -15
     - 11; 15, 15, -9, -14
     - 25; 15, 15, -5, -15
     -
   * - Bit errors / bits counted
     - 0 / 136
     - 0 / 136
     - 0 / 136
     - 0 / 136
     - 0 / 127 or more
   * - Eye height at the slicer input (mV)
     - 63.5
     - 50.8
     - 67.5
     - 63.6
     - 40 at ss
   * - Eye width (UI)
     - 0.91
     - 0.85
     - 0.91
     - 0.91
     - 0.30 at ss
   * - Energy (pJ/bit)
     - 0.43
     - 0.40
     - 0.38
     - 0.47
     - 2.2 at tt
   * - Model error, height / width (%)
     - 0.4 / 1.1
     - 6.6 / 0.9
     - 1.0 / 0.4
     - 1.5 / 4.0
     - 20
   * - Eye centre to sampling instant (ps)
     - 10.5
     - 11.3
     - -0.6
     - 3.4
     -
   * - Longest run, first / last bit, transistors (mV)
     - 42.4 / 49.4
     - 36.2 / 41.4
     - 47.8 / 55.8
     - 47.9 / 52.4
     -
   * - Longest run, first / last bit, model (mV)
     - 41.5 / 47.1
     - 33.6 / 39.7
     - 46.6 / 51.9
     - 47.5 / 50.1
     -

The energy counts the lane supply, the monitor clock path among it, and the
bench bias current. The last two rows give the summing-node level at the first
and last bit of the seven-bit run of ones, where the FFE's low-frequency
response shows. With each tap path's compression in the model (section 6) the
model ends the run 1.7 to 3.9 mV below the transistors at every corner. The
figures are from the sign-off run of commit 15d09b9, on the codes of the climb
at the final spacing (section 5.3, step 6).

7.2 Training on the link model
------------------------------

The model bench trains the logic on the long channel with random offsets of
10 mV rms on each slicer and 20 mV rms at the summing node, and then runs
10\ :sup:`6` bits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Errors / bits (logic's checker)
     - 0 / 1,000,096
     - 0 / 1,000,096
     - 0 / 1,000,096
     - 0 / 1,000,096
     - 0 / 10\ :sup:`6`
   * - Trained codes (dly; w0, w1, w2, w3)
     - 11; 15, 15, -7, -15
     - 11; 15, 15, -9, -14
     - 11; 15, 15, -7, -15
     - 28; 15, 15, -14, -7
     -
   * - Trained eye over the best grid eye
     - 1.000
     - 0.989
     - 0.990
     - 0.936
     - 0.8
   * - Best grid eye at the chosen spacing over the best at any spacing
     - 1.00
     - 1.00
     - 1.00
     - 1.00
     - 0.9
   * - Horizontal margin at 1e-12 (UI, estimate)
     - 0.643
     - 0.531
     - 0.682
     - 0.645
     - 0.2 (stretch)

The figures are from the sign-off run of commit 15d09b9. Before the climb at
the final spacing (section 5.3, step 6) the trained-eye ratio was 0.671 to
0.868 and moved from seed to seed and with sub-picosecond changes of the
characterisation. With the climb, runs of hl_train outside CI with seeds 2 to 5
gave 0.881 to 1.000 at ss_hot and 0.964 to 1.000 at ss_cold (design failures,
section 10.13). The training still answers changes of 0.01 ps in its monitor
table with other codes (section 9.9).

The logic bench runs 14 cases at tt, and twelve pass. The long channel at the
shortest spacing code (dly 11, 16.7 ps) trained alone ends with SPACING_FAIL on
a closed eye (w +11, +15, +13, -5), and the data-instant search follows moves
of the data clock by -15, +10 and +20 ps with -1, 0 and 0 positions against -3,
+2 and +4. Both stand in ``signoff/pending``. With 70 mV on the input pair of
tap 0 the training ends without errors, because the re-centring walks sofs at
the trained codes. The case with an offset beyond the trim range raises
CAL_FAIL, and the reset test in Icarus finds no unknown output.

7.3 Blocks
----------

The block benches give the figures below (CI sign-off run).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - delay
     - shortest / longest delay (ps)
     - 8.5 / 55.9
     - 10.1 / 65.9
     - 8.8 / 68.4
     - 7.1 / 43.4
     - 20 / 40
   * - vtga
     - weight max / min
     - +0.97 / -0.97
     - +0.99 / -0.99
     - +0.95 / -0.95
     - +0.97 / -0.97
     - ±0.75
   * - vtga
     - largest step error (LSB)
     - 0.03
     - 0.10
     - 0.04
     - 0.03
     - 0.5
   * - vtga
     - compression at ±300 mV (dB)
     - 2.07
     - 3.13
     - 1.58
     - 1.57
     - 1.0 (not met)
   * - vtga
     - cursor gain, pad to summing node (V/V)
     - 0.36
     - 0.26
     - 0.39
     - 0.43
     -
   * - monitor
     - fine range / largest step (ps)
     - 38.4 / 3.0
     - 51.8 / 4.4
     - 49.9 / 3.9
     - 25.4 / 2.0
     - 20 / 5
   * - monitor
     - slips
     - 0
     - 0
     - 0
     - 0
     - 0

The two-tap FFE current is 0.47 of the four-tap current at tt (limit 0.55).

7.4 Wire loads doubled
----------------------

The FFE and slicer bench and the offset bench are run at the slow corners with
nominal and doubled wire loads (sign-off run of commit 94369b2). The FFE bench uses the
least-squares codes of the link model for each wire load.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot, nominal
     - ss_hot, doubled
     - Shift
     - ss_cold, nominal
     - ss_cold, doubled
     - Shift
     - Limit (doubled)
   * - FFE codes (dly; w0, w1, w2, w3)
     - 31; 15, 10, -15, 1
     - 15; 15, 15, -15, -6
     -
     - 31; 15, 0, -15, 6
     - 15; 15, 15, -15, -7
     -
     -
   * - FFE eye height (mV)
     - 24.1
     - 45.2
     - +21.1
     - 43.1
     - 65.7
     - +22.6
     - 40
   * - FFE eye width (UI)
     - 0.73
     - 0.85
     - +0.12
     - 0.87
     - 0.86
     - -0.01
     - 0.30
   * - Worst slicer offset after trim, seeds 1 to 4 (mV)
     - 2.78
     - 4.01
     - +1.23
     - 13.3
     - 14.1
     - +0.8
     - 8 (not met at ss_cold)

The FFE eye with doubled wires is larger than with nominal wires because the
least-squares fit picks other codes and another spacing for each load, not
because the doubled loads help, so these shifts are not wire shifts. Since
the FFE bench's tap runs moved from a 2 ps to a 5 ps step and the slicer wire
loads were repaired (design failures, sections 11.9 and 5.13) the nominal fit
at ss_hot chooses dly 31, and its eye fell from 32.0 to 24.1 mV. The FFE
eye at the same codes at both loads is not yet compared. The offset bench
runs the trained codes of the corner at both loads, so its shifts are wire
shifts. At ss_cold both loads put seed 3's sofs at its limit (section 7.5).

7.5 Slicer offsets with mismatch
--------------------------------

The offset bench gives every device a threshold offset (delvtrand) drawn from a
normal distribution of 15 mV sigma, with fixed seeds and the trained codes of
the corner, and replays the logic's searches from settled points. For each
seed the whole FFE with all three slicers is solved at weight 0 and at the
trained codes, and a summing-node deck that carries the seed's own VTGAs, held
at those points, gives the node at every sofs code. Each decision of the
cal, sofs, monitor-zero and re-centring searches then runs, in the logic's
order and walk, on a deck of both data slicers, the monitor and the clock
receivers. That deck is driven from the node's Thevenin equivalent and starts
from its operating point at the decision's own codes, and the second decision
after that point is read (design failures, section 8.10). The monitor is
clocked by the seed's own phase_mux, fine_delay and monitor_clk pulse once in
four cycles, as in the lane. The re-centring walk of sofs takes the node at
every code and decides only where the walk can end (section 8.27).

The residual offset of each data slicer is found on the final codes by
bisection of a current into the summing node, in one continued run, with each
current held for two of that slicer's cycles (section 8.21). The untrimmed
figure is an estimate: the flip on the final codes plus the final trim times
the nominal trim step, less the trained summing node at sofs 0.

A whole-FFE run of the corner's worst seed checks the replay. It starts
settled at the trained weights and the final sofs with the calibrated trims,
steps both trims to their final codes, waits the logic's SETTLE (10.24 ns) and
crosses both flips on a slow current ramp. Its summing node and both flips must
agree with the replay within 0.5 mV (project row offset_dynamic_agreement). A
run that stops on a time step too small is run again with KLU at 3 ps and then
2 ps.

A seed costs about 50 CPU s and the dynamic run about 210 s, so the sign-off
run takes seeds 1 to 4 of the 32, and ``make offset-sweep`` runs all of them
(design failures, section 8.31).

The table gives seeds 1 to 4 in the sign-off run of commit 94369b2, on the
schematic, on the trained codes of the climb (section 7.2), at nominal and
doubled wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot, wires doubled
     - ss_cold, wires doubled
     - Limit
   * - Worst residual offset of a data slicer (mV)
     - 2.94 (seed 4)
     - 2.78 (seed 2)
     - 13.3 (seed 3)
     - 11.0 (seed 3)
     - 4.01 (seed 3)
     - 14.1 (seed 3)
     - 8
   * - Worst untrimmed offset, estimate (mV)
     - 214.6
     - 176.2
     - 236.5
     - 208.9
     - 176.6
     - 235.4
     - reported
   * - Seeds with a search ending at ±31
     - 1
     - 0
     - 1
     - 1
     - 1
     - 1
     -
   * - Nominal trim step (mV)
     - 3.83
     - 3.59
     - 3.22
     - 3.98
     - 3.50
     - 3.10
     -
   * - Dynamic run against the replay (mV)
     - 1.09 (seed 4)
     - 0.06 (seed 2)
     - 0.36 (seed 3)
     - not measured (seed 3)
     - not run
     - not run
     - 0.5 (project row)
   * - CPU per corner-run (s)
     - 578
     - 498
     - 612
     - 665
     - 196
     - 338
     -

Seed 3 ends its sofs search at the trained codes at its limit at ss_cold and
ff_cold, because the climb takes w0 and w1 to +15 and the delay lines' offsets
reach the summing node through them (design failures, section 5.18), and its
residuals of 13.3 and 11.0 mV are the misses. The dynamic run agrees with the
replay within 0.06 mV at ss_hot and 0.36 mV at ss_cold. At tt seed 4 it
differs by 1.09 mV, because the odd trim changes sign (1 to -10) and the hold
charge of its switched legs leaves level_cm 2 mV high when SETTLE ends, which
settled points do not carry (section 8.23). At ff_cold the run stopped on a
time step too small at 4 ps, ran at 3 ps, and its flips lay beyond the ramp,
8 uA past the replay's: the flips there depend on the time step, and about
1 ps is needed (section 8.24). The monitor did not swing over its threshold
range in one seed at ss_hot with doubled wires (section 5.16).

The next table gives all 32 seeds on the schematic from runs of the replay at
commits 99d8f8c to 9f9fedf outside the sign-off run, with the cuts of sections
8.26 and 8.27 but before the residual reads,
summing-node deck and dynamic run of sections 8.21 to 8.23, with four runs side
by side. The dynamic run then still stepped from weight 0, so its differences
are not those of the bench of the sign-off run. A 32-seed sweep of the bench as
released was not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot, wires doubled
     - ss_cold, wires doubled
     - Limit
   * - Worst residual offset of a data slicer (mV)
     - 11.1 (seed 25)
     - 8.69 (seed 13)
     - 13.7 (seed 3)
     - 13.9 (seed 21)
     - 8.71 (seed 13)
     - 27.3 (seed 3)
     - 8
   * - Residuals within 8 mV, of 64
     - 62
     - 61
     - 62
     - 60
     - 61
     - 60
     -
   * - Worst untrimmed offset, estimate (mV)
     - 215.7
     - 180.3
     - 249.9
     - 207.0
     - 182.5
     - 263.5
     - reported
   * - CPU per corner-run (s)
     - 1,624
     - 1,494
     - 1,899
     - 2,167
     - 1,541
     - 1,820
     - 600 (budget)

Most residuals over 8 mV sit at a trim code beside a binary carry, where the
legs make a step of about 9 mV under mismatch (section 5.17). ff_cold seed 12,
whose whole-FFE point failed in the earlier benches, is solved through the
walk of the delay code (section 8.29).

7.6 Delay-line, weight and common-mode loops with mismatch
-----------------------------------------------------------

The loops bench draws the same threshold offsets as the offset bench (15 mV
sigma on every device, 32 fixed seeds) and measures the three loops that they
reach. The whole FFE at weight 0 and dly 0 gives the summing-node common mode
in four-tap mode, the gain of each delay line at 100 MHz and the voltages at
every VTGA port. A second point gives the common mode in two-tap mode, and the
bias, termination and lines alone give the line gains at dly 63. Each VTGA is
then solved alone with its ports held at those voltages, at code 0, at each
magnitude bit alone of either sign and at ±15 and ±7. Every other code is the
sum of its bits, because each bit has its own cell, and it agrees with the
codes solved directly to within 0.006 LSB. Weights are taken relative to the
cursor at +15 through the lines at dly 0, and step errors are in LSB of each
tap's own mean step over codes -15 to +15. No figure meets its limit at any
corner, and each row stands in ``signoff/pending`` as a first attempt
(design failures, sections 1.6, 2.12 and 2.13).

The table gives the worst seed of each figure in parentheses. The figures come
from ``signoff sim`` runs of the bench at each corner on commit ffa6468, whose
circuits are those of this release, and the sign-off run of d07a63d printed
the same figures for the six rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Lowest delay-line gain at 100 MHz, dly 0 and 63
     - 0.0005 (9)
     - 0.0147 (16)
     - 0.0001 (9)
     - 0.0003 (6)
     - 0.9
   * - Highest delay-line gain at 100 MHz, dly 0 and 63
     - 11.47 (12)
     - 5.61 (12)
     - 15.60 (12)
     - 14.89 (22)
     - 1.05
   * - Shunt controls within 20 mV of a rail, of 96
     - 42
     - 23
     - 45
     - 49
     -
   * - Line output common mode (V)
     - 0.434 to 0.621
     - 0.418 to 0.579
     - 0.376 to 0.596
     - 0.456 to 0.677
     -
   * - Largest weight step error (LSB)
     - 3.55 (17)
     - 2.15 (14)
     - 5.82 (17)
     - 8.05 (17)
     - 0.5
   * - Smallest full-scale weight, relative to the cursor at +15
     - 0.336 (28)
     - 0.326 (28)
     - 0.291 (17)
     - 0.115 (17)
     - 0.75
   * - Smallest full scale of the VTGAs alone
     - 0.606 (5)
     - 0.607 (29)
     - 0.462 (3)
     - 0.539 (5)
     -
   * - Summing common mode, four-tap (V)
     - 0.457 to 0.636
     - 0.437 to 0.589
     - 0.428 to 0.609
     - 0.481 to 0.674
     - 0.50 to 0.60
   * - Summing common mode, two-tap (V)
     - 0.492 to 0.656
     - 0.459 to 0.620
     - 0.446 to 0.631
     - 0.518 to 0.701
     - 0.50 to 0.60
   * - Seeds with the common mode outside 0.50 to 0.60 V, of 32
     - 8
     - 15
     - 18
     - 8
     -
   * - Lowest common-mode loop current a side, four-tap and two-tap (µA)
     - 0.23, 0.08
     - 58.3, 10.1
     - 0.00, 0.00
     - 0.00, 0.00
     -

7.7 Monitor kickback
--------------------

The kickback bench measures how far the monitor slicer moves the data
slicers' thresholds when it fires. The bias, the summing load with the four
VTGA tails as current sinks, both data slicers and the monitor share the
summing node, whose common mode lies within 2 mV of the whole FFE's at rest.
The monitor is clocked as in the lane, every fourth 6.25 GHz cycle, from eight
phases 20 ps apart through the phase multiplexer, fine delay and clock gate,
with phase 0 rising with clk_d0, fine code 0 and threshold code +16. A stepper
sets a differential current across the summing node at each data-slicer
instant and searches the threshold of each slicer in each cycle of the
monitor's frame, first with the monitor clock held low, then at phase codes 0
to 7. Each threshold is known to within one code (0.15 to 0.20 mV), so a shift
is given as the largest that its two searches allow. The bench has no
mismatch.

The table gives the figures of ``signoff sim`` runs of the bench at each
corner on commit 95a806e, whose circuits are those of this release. The
sign-off run of d07a63d printed the same bounds (0.30 to 0.53 mV).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Largest threshold shift, bound (mV)
     - 0.36
     - 0.30
     - 0.39
     - 0.53
     - 2
   * - Largest threshold shift, estimate (mV)
     - 0.18
     - 0.15
     - 0.20
     - 0.36
     -
   * - Worst phase code and slicer
     - 0, odd
     - 0, even
     - 0, odd
     - 5, even
     -
   * - One search code at the summing node (mV)
     - 0.18
     - 0.15
     - 0.20
     - 0.18
     -

At ff_cold the bound is 0.36 mV both with fine code 15 and with threshold
code -16 (runs outside CI).

7.8 Data-slicer trim step
-------------------------

The trim bench puts both data slicers on one summing-node model (334 Ω and
15 fF a side at 0.76 of vdd, the source of the characterisation's slicer deck,
where the summing node measures 230 to 320 Ω and 50 to 52 fF a side, design
failures section 9.7) and ramps the differential at 0.5 mV a cycle through 14
to 34 mV on each side. In one run the even slicer is at trim -8 and
the odd one at +8, and in a second run the codes are swapped. A slicer's step
is its flip at -8 less its flip at +8, over 16, to within 0.03 mV. The
planted fault that swaps the trim's sign makes both steps negative, so it is
caught by the lower row, as the sign-off run of d07a63d showed. The table
gives the steps of ``signoff sim`` runs at each corner on commit 5be510a, and
the sign-off run printed the same span (3.20 to 3.88 mV).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Trim step, even / odd slicer (mV)
     - 3.82 / 3.85
     - 3.57 / 3.60
     - 3.20 / 3.23
     - 3.88 / 3.88
     - 2.0 to 4.0


7.9 Cost of the sign-off run
----------------------------

The sign-off run of commit 94369b2 took 2,219 s for ``make test`` on 8 cores
(2,222 s with the package step of CI), against an aim of 30 minutes. signoff
ran the benches side by side, one core each, for 1,766 s, and the three
planted faults took 300 s after them. The table gives each bench's time per
corner-run in that run, from the start and end of its run folder, with eight
runs sharing the eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner-runs
     - tt (s)
     - ss_hot (s)
     - ss_cold (s)
     - ff_cold (s)
     - Doubled wires, ss_hot / ss_cold (s)
     - Sum (min)
   * - delay
     - 4
     - 136
     - 148
     - 148
     - 140
     -
     - 9.5
   * - vtga
     - 4
     - 162
     - 163
     - 283
     - 166
     -
     - 12.9
   * - monitor
     - 4
     - 204
     - 198
     - 209
     - 213
     -
     - 13.7
   * - ffe
     - 4
     - 14
     - 328
     - 398
     -
     - 358 / 383
     - 24.7
   * - trim
     - 4
     - 51
     - 55
     - 51
     - 53
     -
     - 3.5
   * - kickback
     - 4
     - 349
     - 375
     - 367
     - 450
     -
     - 25.7
   * - offset (seeds 1 to 4)
     - 6
     - 579
     - 501
     - 614
     - 667
     - 197 / 339
     - 48.3
   * - loops
     - 4
     - 188
     - 147
     - 254
     - 245
     -
     - 13.9
   * - model
     - 4
     - 29
     - 27
     - 29
     - 29
     -
     - 1.9
   * - logic
     - 1
     - 57
     -
     -
     -
     -
     - 0.9
   * - lane
     - 4
     - 781
     - 743
     - 776
     - 820
     -
     - 52.0

The benches add up to 207 CPU minutes, against 200 in the sign-off run of
15d09b9, although the offset bench replaced 66 minutes by 48 and the model and
logic benches fell from 12.4 and 3.5 minutes to 1.9 and 0.9 by sharing the lane
bench's characterisation (design failures, section 9.5). The machine ran the
same decks more slowly in this run: the kickback bench, unchanged, took 343 to
441 CPU s a corner-run against 174 to 211 s, and the lane's transient 494 to
572 s against 436 s at tt, so the unchanged benches took about 1.2 to 2 times
their former time. The unchanged benches took 156 minutes here against 119
there, and at that speed the whole set would add up to about 160 CPU minutes,
about 20 minutes on eight cores (an estimate, not a run). The offset bench's 32 seeds cost 1,494 to
2,167 CPU s a corner-run outside the sign-off run (section 7.5), so the
sign-off run takes four. The lane and kickback benches are now the largest.
Each bench's time-out in ``signoff/hairline.toml`` is at least twice its time
in this run.

7.10 Not yet measured
---------------------

The two-tap run on the short channel and the flow of the logic are not built,
so the two-tap rows and the flow rows are not measured. The slicer offset rows
are measured on four of the 32 seeds in the sign-off run, and the offset
replay's cross-check is not measured at ff_cold, where its flips lie beyond its
ramp (section 7.5). Each stands in ``signoff/pending``.

8. Corners and crossings
========================

The locked corners combine the slow process with the low supply and the fast
process with the high supply. Each block's shortest bench was also run once,
outside CI, where the specification's ranges cross: the slow process at -40 °C
and 0.735 V (X1), the fast process at 125 °C and 0.665 V (X2), the slow process
with passives at 0.85 at both temperatures (X3h, X3c), and the fast process
with passives at 1.15 (X4). Each was run as ``signoff sim`` on an existing
corner with ``--at`` settings. The delay, vtga, monitor and ffe benches ran on
the circuits before the trim-level capacitors of design failures, section 5.9,
were added. The lane bench, which alone holds the demultiplexer, ran on the
same circuits with the training logic on the main line, at X1, X2 and X4, and
at X3h, where the training failed. At X3c the run, made at low priority beside
the CI run, did not finish within the bench's 30 minutes. Every figure is from the
schematic, and a limit that the lock sets at other corners only is shown for
comparison. The table gives what each block did.

.. list-table::
   :header-rows: 1

   * - Figure
     - X1
     - X2
     - X3h
     - X3c
     - X4
     - Limit
   * - Conditions
     - ss, -40 °C, 0.735 V, passives 1.15
     - ff, 125 °C, 0.665 V, passives 0.85
     - ss, 125 °C, 0.665 V, passives 0.85
     - ss, -40 °C, 0.665 V, passives 0.85
     - ff, -40 °C, 0.735 V, passives 1.15
     -
   * - Shortest delay (ps)
     - 8.93
     - 8.52
     - 8.10
     - 7.21
     - 8.74
     - ≤ 20
   * - Longest delay (ps)
     - 69.53
     - 43.35
     - 43.54
     - 43.43
     - 68.52
     - ≥ 40
   * - Delay monotonic errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - none
   * - Delay-line saturation margin (mV)
     - 48.0
     - 13.7
     - -0.7
     - 59.0
     - 65.4
     - none
   * - Delay-line 1 dB input, least (mV)
     - 309.5
     - 174.3
     - 155.4
     - 219.3
     - 242.0
     - none
   * - Weight max
     - +0.971
     - +0.993
     - +0.839
     - +0.889
     - +1.010
     - ≥ 0.75
   * - Weight min
     - -0.969
     - -0.992
     - -0.842
     - -0.887
     - -1.008
     - ≤ -0.75
   * - Weight monotonic errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Weight DNL (LSB)
     - 0.037
     - 0.018
     - 0.060
     - 0.033
     - 0.035
     - ≤ 0.5
   * - Compression at 300 mV (dB)
     - 0.90
     - 4.09
     - 3.08
     - 1.58
     - 2.54
     - ≤ 1.0
   * - Cursor gain (V/V)
     - 0.394
     - 0.286
     - 0.252
     - 0.379
     - 0.421
     - none
   * - VTGA and summing-load saturation margin (mV)
     - 61.1
     - 2.3
     - -32.0
     - 37.2
     - 83.4
     - none
   * - Monitor fine range (ps)
     - 45.01
     - 32.58
     - 46.64
     - 42.35
     - 30.27
     - ≥ 20
   * - Monitor fine step, largest (ps)
     - 3.51
     - 2.58
     - 3.79
     - 3.34
     - 2.37
     - ≤ 5
   * - Monitor slips
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - FFE eye height, nominal wires (mV)
     - 43.4
     - 29.2
     - 37.7
     - 46.1
     - 48.7
     - none
   * - FFE eye width, nominal wires (UI)
     - 0.807
     - 0.740
     - 0.824
     - 0.907
     - 0.883
     - none
   * - FFE eye height, wires doubled (mV)
     - 42.0
     - 31.2
     - 44.2
     - 51.1
     - 48.5
     - ≥ 40 (locked at ss corners)
   * - FFE eye width, wires doubled (UI)
     - 0.952
     - 0.766
     - 0.866
     - 0.884
     - 0.878
     - ≥ 0.30 (locked at ss corners)
   * - Two-tap over four-tap FFE current
     - 0.467
     - 0.478
     - 0.480
     - 0.469
     - 0.466
     - ≤ 0.55 (locked at tt)
   * - Lane bit errors
     - 0
     - 0
     - not run
     - not run
     - 0
     - 0
   * - Lane bits counted
     - 144
     - 144
     - not run
     - not run
     - 144
     - ≥ 127
   * - Lane eye height (mV)
     - 67.7
     - 39.9
     - not run
     - not run
     - 62.8
     - ≥ 40 (locked at ss corners)
   * - Lane eye width (UI)
     - 0.809
     - 0.867
     - not run
     - not run
     - 0.800
     - ≥ 0.30 (locked at ss corners)
   * - Lane eye centre to sampling instant (ps)
     - +13.5
     - -1.8
     - not run
     - not run
     - -4.4
     - none
   * - Lane energy (pJ/bit)
     - 0.44
     - 0.44
     - not run
     - not run
     - 0.47
     - ≤ 2.2 (locked at tt)
   * - Model eye height error (%)
     - 0.5
     - 3.1
     - not run
     - not run
     - 17.3
     - ≤ 20
   * - Model eye width error (%)
     - 14.2
     - 5.3
     - not run
     - not run
     - 18.2
     - ≤ 20
   * - FFE bench codes, nominal wires (dly; w0 to w3)
     - 31; +15, +0, -15, +6
     - 47; +15, +14, -15, -1
     - 15; +15, +15, -15, -15
     - 47; +15, +11, -15, -2
     - 31; +15, +1, -15, +6
     -
   * - FFE bench codes, wires doubled (dly; w0 to w3)
     - 47; +15, -15, +8, -3
     - 31; +15, +13, -15, -1
     - 15; +15, +15, -15, -15
     - 31; +15, +15, -15, -7
     - 15; +15, -2, -15, +6
     -
   * - Lane trained codes (dly; w0 to w3)
     - 11; +15, +14, -7, -14
     - 25; +15, +11, -6, -12
     - training ended with SPACING_FAIL
     - not run
     - 11; +15, +15, -5, -14
     -
   * - Outcome, delay bench
     - works
     - works
     - works
     - works
     - works
     -
   * - Outcome, vtga bench
     - works
     - works, compression missed
     - works, compression missed
     - works, compression missed
     - works, compression missed
     -
   * - Outcome, monitor bench
     - works
     - works
     - works
     - works
     - works
     -
   * - Outcome, ffe bench
     - works
     - works, doubled-wire eye height missed
     - works
     - works
     - works
     -
   * - Outcome, lane bench
     - works
     - works, eye height 0.08 mV short of the slow-corner limit
     - training failed, lane not run
     - not run
     - works
     -
   * - CPU time, delay bench (min)
     - 1.7
     - 1.5
     - 1.3
     - 1.3
     - 1.7
     -
   * - CPU time, vtga bench (min)
     - 3.1
     - 2.0
     - 2.3
     - 2.8
     - 2.6
     -
   * - CPU time, monitor bench (min)
     - 4.3
     - 4.4
     - 4.0
     - 3.8
     - 4.5
     -
   * - CPU time, ffe bench (min)
     - 19.8
     - 16.7
     - 15.9
     - 18.2
     - 18.3
     -

No block stopped working at any crossing, but at X3h the logic's training on
the link model ended with SPACING_FAIL, so the lane had no codes to run with.
The misses are listed in ``signoff/pending``. Compression is missed at four
crossings, as at every locked corner. At X2 the cursor gain falls to 0.29 V/V,
the compression rises to 4.1 dB and the lane eye is 39.9 mV, and with the
weights of taps 1 to 3 at 0.93, 0.88 and 0.84 of the cursor at X3h the FFE
bench's eye is 37.7 mV. With the training of design failures, section 10.9,
kept off the main line, the lane trained and ran at every crossing with 0
errors, with eyes of 69.7, 40.6, 33.8, 52.0 and 70.4 mV (X1, X2, X3h, X3c,
X4) and model errors up to 21.1 % in height and 24.0 % in width at X2.
