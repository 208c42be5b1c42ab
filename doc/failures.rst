=================
Design failures
=================

Each entry records a design failure met while building the lane: what failed,
its cause and its fix. Entries are added in the order they were met.

1. Delay line
=============

1.1 Gain compounded through three lines
   At the slow codes the gain of one line ranged from 0.73 to 1.2 over the
   corners, because gm/Id moves with temperature and the PMOS bleeds leave
   saturation when hot. A replica unit cell now runs a common-mode loop on the
   bleed gates and a gain loop that drives NMOS shunts across every degeneration
   resistor. Gain is 0.95 to 1.00 at every corner.

1.2 Output common mode outside its window
   With a fixed bleed ratio the output common mode left 0.50 to 0.60 V at
   ff_cold, and tap 1 sat at 0.499 V at ss_hot. The replica common-mode loop
   with a target of 0.772 of vdd holds 0.504 to 0.568 V.

1.3 Bandwidth at the 40 ps setting (budget not met)
   The slow path with switched loads reaches 3.3 to 4.3 GHz against the 5 GHz
   budget, because two loaded stages give a delay-bandwidth product of about
   0.17 where 0.2 is needed. Three attempts were made: source peaking (lost
   delay), loads on the output node (slowed the fast path) and a third slow
   stage (0.21, but 0.38 mA more and a lower 20 ps bandwidth). Two stages were
   kept. The tap-delay rows are met.

1.4 Linear range (budget not met)
   The line is linear to 250 to 313 mV differential peak (196 mV at ss_hot)
   against ±300 mV, because a +150 mV swing a side above a 0.50 V common mode
   pushes the PMOS bleeds into triode at 0.665 V. Moving the input pair from
   SLVT to LVT raised the range from 160 to 290 mV at tt.

1.5 Bench time
   The first delay bench took 6.5 minutes a corner because every operating
   point went through gmin stepping. Node sets from one solved reference point
   and shorter stop times bring it to about 2 minutes.

2. VTGA and summing load
========================

2.1 Cursor gain (budget not met)
   The cursor gain from pad to summing node is 0.26 to 0.44 V/V against 1.0.
   The PMOS bleeds that hold the summing common mode at 0.50 to 0.60 V carry
   about 1.3 mA a side, and their output conductance holds the effective load
   near 300 Ω. A 0.8 mA tail that stays linear to ±0.35 V cannot give 3.3 mS
   into that load. The lane still carries data because the slicers need only
   an open eye in the noiseless transient. A fix needs less standing current
   in the summing node, for example tails scaled with the weight.

2.2 Compression at ±300 mV (row tap_compression, first attempt)
   Compression is 1.5 to 3.2 dB against 1 dB. VTGA0 with its load alone
   compresses 0.57 to 0.73 dB, and the three-line chain adds the rest (1.74 dB at
   tt for a 0.385 V pad peak), which is the linear-range shortfall of 1.4.

2.3 Weight against code
   Early weight curves were not monotonic because unit gates settled slowly
   through weak-inversion PMOS pull-ups and a 10 kΩ line resistor. NMOS pass
   devices and a decoupling capacitor on the gate line fix it. The curve is
   monotonic but strongly convex (code 14 gives 0.75 and code 15 gives 1.0),
   because the degeneration resistor makes each pair's transconductance nearly
   independent of its tail until the tail is almost empty. The link model uses
   the measured table.

2.4 Saturation at ss_hot
   The bleed legs run in triode at 125 °C (margin -29.5 mV). The margin is met
   at ss_cold. Larger legs would add summing-node capacitance.

3. Termination, bias and monitor clock path
===========================================

3.1 Pad common mode
   A replica fed by a fixed current gave 0.49 V at ss and 0.61 V at ff because
   the resistor spread and the supply move together. The replica is now mostly
   a ratio of vdd and tracks the delay-line output within 16 mV.

3.2 Termination spread (check not met)
   The termination is 85 to 115 Ω differential at the fast and slow corners,
   which is the ±15 % resistor spread. A trim code or a servo loop would need a
   new port.

3.3 Bias accuracy
   Plain mirrors moved ±25 % over 0.2 to 0.5 V of output voltage. Stacked
   mirrors with source resistors hold a few percent up to 0.45 V. The reference
   sink then ran out of headroom at ss_cold, fixed with an SLVT PMOS reference
   and lighter degeneration.

3.4 Fine delay
   One loaded node could not settle within the 80 ps half period, so steps grew
   threefold with code. The loads are spread over four stages. NMOS-only load
   switches made rising and falling delays differ until the clock pulse
   collapsed, fixed with transmission gates. At ss_hot the step was 6.4 to
   7.3 ps because the first edge after a code change shares charge with the
   newly switched loads. The bench measures the second edge, and the unit load
   is 0.35 fF, giving 4.39 ps.

3.5 Monitor latches
   The first keeper latch was as strong as its 1-fin driver and could not be
   written, so clk_mon pulsed every cycle (128 slips). RVT keepers and a 2-fin
   driver fix it.

4. Lane benches
===============

4.1 Tap responses taken from a step
   The first characterisation decks drove the transmitter high for one bit and
   never back to zero, so each tap response was a step and the fitted codes
   were meaningless. The PWL writer now returns to zero differential after the
   last bit.

4.2 Operating point of the FFE with slicer loads
   With the data slicers' clocks low, the StrongARM tail and the SR latch have
   no DC path and a symmetric solution, and the operating point failed after
   gmin and source stepping. Every deck now sets ``rshunt`` to 10 GΩ, which
   gives such nodes a path and loads no signal.

4.3 Weight table time
   Measuring all four tap tables took 124 operating points of about 3 s each.
   The four VTGAs are one circuit at one input common mode, so the table of
   VTGA0 now serves every tap, and its operating points start from node sets of
   one solved point.

4.4 Sampling-instant deck
   The first deck measured ``v(in_p,in_n)``, which ngspice does not offer in a
   measure, and treated the missing clock-to-q of a late step as a failed run.
   The measure now compares the two nodes, and only the early run must produce
   a clock-to-q.

5. Slicers and clock receiver
=============================

5.1 Operating point at -40 °C
   Every slicer deck returned NaN on every node at -40 °C, because BSIM-CMG
   internal nodes and stacks of off devices have no DC path. KLU and gmin
   options did not help. ``rshunt`` of 10 GΩ fixes it, as in 4.2.

5.2 Input switches
   In the first cut the gate and source pins of the input switches were
   swapped, leaving the comparator gates floating. The pin order was fixed.

5.3 Hysteresis of 6 mV
   The NAND SR latch loaded the StrongARM outputs with a gate load that
   followed the stored bit. Inverters now isolate the outputs, and a NOR latch
   follows. Hysteresis is under 0.1 mV.

5.4 Precharge of the middle nodes
   The middle nodes did not precharge completely within the 80 ps low phase.
   4-fin SLVT reset devices fix it.

5.5 Trim legs
   Legs biased at 0.4 V gave only 2 mV full scale, because they starve while the
   tail is still high. Series-switched legs left charge on floating nodes, so
   code 0 was 4.7 mV off and idle legs conducted in reverse. Symmetric levels
   taken from vdd spread the LSB by 20 to 30 % over corners. The trim now uses
   gate-switched legs beside the input pair, held by small capacitors, with
   levels hung one-sided below the input common mode, and the LSB spread is
   -10 % to +3 %.

5.6 Trim and threshold range at ss_cold (budget not met)
   The data-slicer trim reaches ±108.5 mV at ss_cold against ±120 mV, and the
   monitor threshold ±135.8 mV against ±150 mV. The legs are about 9 % weaker at
   the lower supply, and the LSB must stay at 4 mV or less at ff_cold. A seventh
   bit, or a step that scales with the supply, would close it.

5.7 Calibration offset
   With the first cal wiring one comparator gate recovered from the clock kick
   through two switches and the other through one, an offset of more than 11 mV
   in cal mode alone. Both gates are now taken from the common mode of in_p and
   in_n through equal switches.

6. Demultiplexer
================

6.1 No operating point with TSPC flops
   With LVT TSPC flops the operating point failed at tt, ss_cold and ff_cold,
   because the dynamic nodes float on picoamps of leakage and drive gates. While
   rst is high the internal clocks are now held low and every flop output is
   cleared, and every device is SLVT. Clearing only the divider was not enough.
   A deck that holds the demultiplexer must start with rst high.

6.2 Sampling too early
   With a two-inverter clock buffer the accepted data delay at tt was -45 to
   +101 ps, leaving 31 ps at the slowest slicer clock-to-q. Three inverters and a
   1.5 fF trim capacitor centre the window on 49 ps. One stage with a 3.5 fF trim
   left the internal edge too slow and failed at ss_cold.

6.3 Wrong words at ss_hot
   Outputs held high drooped from 0.66 to 0.47 V when the clock fell, by charge
   sharing with the node inside the pull-down stack. The clocked NMOS now sits
   next to the output.

6.4 Glitches at the clock edge
   Outputs that should stay high dipped to about 0.30 V. A stronger pull-down of
   the internal node and a 1-fin output pull-down in the shift register keep the
   dips above 75 % of the supply at ss_cold. They are reduced, not removed.

7. Link model
=============

7.1 Eye width at ff_cold (row model_eye_width_error, first attempt)
   At ff_cold the transistor eye at the data-slicer input is 0.63 UI wide, and
   the model's differs by 40.5 %, against 1.4 to 2.0 % at the other corners.
   The height agrees within 15.2 %. The cause is not analysed yet. The model
   superposes single-pulse tap responses, so an edge-dependent effect of the
   fast corner (slicer kickback into the summing node or a compressing tap)
   would be missed by it.

8. Bench numerics in the sign-off run
=====================================

8.1 VTGA bench aborts
   After the final slicer netlist, the power-up transient of the vtga bench
   stopped with 'timestep too small' at tt (node ibias_in) with rshunt of
   1 TΩ. With 10 GΩ it runs at tt, ss_hot and ff_cold but stops at ss_cold. The
   weight rows are not measured at ss_cold and stand in ``signoff/pending``.

8.2 Monitor bench step
   The monitor sweep with a 5 ps maximum step stopped with 'timestep too small'
   at ff_cold. With 2 ps it completes at every corner, but reports 64 slips at
   ss_cold, where the 5 ps run reported none. Whether the slips are real is not
   yet known. The row stands in ``signoff/pending``.
