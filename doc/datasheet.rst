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

The tap codes and the data-clock phase are chosen by the C++ link model from
block simulations made at the same corner. The lane has no clock recovery of its
own: the bench moves its data clocks to the phase that the model reports, as a
host would.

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

5. Logic and monitor path
=========================

The training logic, the monitor clock path in the lane, and the benches that
exercise them are not built yet. The rules below are part of their description
and will be tested by the logic bench.

* After every change of the monitor phase, the monitored bit index and the
  capture edge are searched again before any count is used, because a phase step
  delays the divide-by-four by up to a full lap of the eight phases. The link
  model's monitor divider keeps its state across phase changes.
* The data slicers' own sampling instant is found by comparing decisions with the
  slicer trim and the monitor threshold offset by the same amount, to a level
  that data transitions cross near the sampling instant. Agreement at threshold
  zero is flat across an open eye and cannot locate it. Fine codes are matched to
  the next phase the same way.
* Sign-sign LMS takes samples with d(n) = +1 against +dLev and with d(n) = -1
  against -dLev. The difference of the two error counts tracks the monitor zero,
  and their sum adapts the weights, so an offset that appears only at full weight
  is not taken for signal amplitude.

6. Link model
=============

The model computes the summing-node waveform as the sum over taps of the tap
weight times the tap's response to the channel pulse,
y(t) = Σ\ :sub:`n` b\ :sub:`n` Σ\ :sub:`k` a\ :sub:`k`\ (w\ :sub:`k`) q\ :sub:`k`\ (t − nT),
where q\ :sub:`k` is the summing-node response of the transistor FFE to one
transmitted pulse through the long channel with tap k alone at code +15, and
a\ :sub:`k`\ (w) is the weight table of the VTGA relative to code +15, measured
at 100 MHz from pad to summing node. Both come from ngspice runs at the corner
being signed off. The codes are fitted by least squares on the code grid at the
best of three spacing codes, and the sampling instant is the fitted cursor
instant. The bench clock is then placed so that the data slicers' measured
sampling instant falls there. Eye height and width of the model and of the
transistors are measured by the same C++ code on the same bits.

The channel is a C++ RLGC ladder model with skin and dielectric loss and two
connectors, cascaded as ABCD matrices with the transmitter, coupling capacitors
and receiver input. ngspice sees a rational fit of the channel's S21 with its
bulk delay taken out, followed by an ideal T line. In the lane deck the T line
carries 50 ps in place of the full bulk delay, which shifts every waveform by a
constant and saves 40 bits of simulation.

7. Results
==========

The figures below come from the whole sign-off run that CI makes
(``make test``), on the schematic, except where the link model is named. Each
lane run simulates 256 bits of PRBS7 and compares the 144 bits that the
demultiplexer delivers after the settling span. ngspice's devices are
noiseless in transient, so a count of zero errors over 144 bits shows an open
eye and proves no error rate.

7.1 Whole lane
--------------

The whole lane carries PRBS7 over the long channel at every corner with the codes
that the link model fitted at that corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - Bit errors / bits counted
     - 0 / 144
     - 0 / 144
     - 0 / 144
     - 0 / 144
     - 0 / 127 or more
   * - Eye height at the slicer input (mV)
     - 58.4
     - 54.7
     - 63.5
     - 57.2
     - 40 at ss
   * - Eye width (UI)
     - 0.85
     - 0.87
     - 0.80
     - 0.63
     - 0.30 at ss
   * - Energy (pJ/bit)
     - 0.42
     - 0.38
     - 0.36
     - 0.46
     - 2.2 at tt
   * - Model error, height / width (%)
     - 3.8 / 1.4
     - 14.7 / 2.0
     - 3.0 / 1.7
     - 15.2 / 40.5
     - 20
   * - Eye centre to sampling instant (ps)
     - -7.8
     - -0.7
     - -5.6
     - 12.1
     -

The model's width error at ff_cold is not met and stands in ``signoff/pending``.
The energy counts the lane supply and the bench bias current. It is far below
the current budget of the plan because the first-cut blocks draw less than
their budgets (delay line 1.23 mA, VTGA 0.77 mA, slicers 60 µA).

7.2 Blocks
----------

The block benches give the figures below at tt. Figures at the other corners
are in the sign-off report (``build/signoff/hairline/report.json``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - Limit
   * - delay
     - shortest / longest delay (ps)
     - 8.3 / 55.7
     - 20 or less / 40 or more
   * - vtga
     - weight max / min
     - +0.97 / -0.98
     - +0.75 / -0.75
   * - vtga
     - compression at ±300 mV (dB)
     - 2.04
     - 1.0 (not met)
   * - vtga
     - cursor gain, pad to summing node (V/V)
     - 0.37
     - 1.0 budget (not met)
   * - ffe
     - eye height / width on the long channel
     - 58.8 mV / 0.85 UI
     -
   * - ffe
     - two-tap current over four-tap
     - 0.47
     - 0.55
   * - monitor
     - fine range / largest step / slips
     - 38.4 ps / 3.0 ps / 0
     - 20 ps / 5 ps / 0
   * - sampling
     - data slicer sampling instant after the bench clock edge (ps)
     - 16.2
     -

7.3 Not yet measured
--------------------

The seeded-mismatch offset bench, the model bench with training by the logic,
the logic bench and the flow are not built, so the slicer offset rows, the
model error-rate rows and the logic rows are not measured. Each stands in
``signoff/pending``.
