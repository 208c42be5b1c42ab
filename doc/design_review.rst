======================
Design review findings
======================

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below is a failing case that they
worked through by hand. The table gives its severity, the fix taken into the
plan, and the test or run that now covers it. Where nothing covers a finding
yet, the table says so and the item stands in ``signoff/pending``.

1. Findings of the first review
===============================

The first review produced twelve findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed summing-load bleed sized for four taps exceeds the tail
       current in two-tap mode, so the summing node rises to the rail and the
       cursor gain falls to about 0.3.
     - serious
     - The bleed is four legs mirrored from the tap references, each switched
       with its tap_en bit. A tap alone is set by weight codes, never by
       tap_en.
     - ffe bench: ``sum_cm_four``, ``sum_cm_two``, ``cursor_gain_four`` and
       ``cursor_gain_two`` at every corner.
   * - R2
     - The summing-node offset at weight 0 exceeds the slicer trim range, and
       trained weights add offset that a trim at weight 0 does not see.
     - serious
     - Slicer input short (cal), a ±200 mV summing-node offset DAC (sofs),
       a bleed of at least eight instances, a ±120 mV slicer trim and a
       re-centring walk after training.
     - Circuit features are in sum_load and slicer. The offset bench that
       runs the trim sequence with mismatch is not built yet (pending).
   * - R3
     - Sign-sign LMS with a sign-only projection follows the cursor term, so
       tap 1 and an adapted dLev drift together.
     - serious
     - dLev is a fixed register per mode, c(j) keeps its signed count and
       P(k, j) is accumulated over the whole threshold range.
     - model bench: ``trained_eye_ratio`` (trained eye over the best eye on
       the code grid, project row) at every corner. The least-squares weights
       are printed beside it for reference.
   * - R4
     - The one-in-four monitor gate timed by the word clock crosses a monitor
       clock edge in every phase sweep, so part of the eye map reads a runt.
     - serious
     - The divide-by-four enable is clocked by the selected phase ahead of the
       fine delay, and the capture edge is chosen per phase.
     - monitor bench: ``slips`` at every corner. logic bench: the monitor
       alignment is searched per phase in every training case.
   * - R5
     - The model samples at the bench clock phase, while the slicers decide
       30 ps to 0.9 UI later.
     - serious
     - The sampling instant of the data slicers is measured at each corner and
       the model samples there.
     - lane bench: ``sampling_instant_ps`` and ``centre_offset_ps`` (distance
       between the transistor eye centre and the sampling instant).
   * - R6
     - NMOS stacks do not fit under a 0.45 V common mode at ss_cold.
     - serious
     - Every tail is one device, the VTGA DAC is made of gate-switched unit
       sources and loads carry PMOS bleeds so common modes sit near 0.55 V.
     - delay and vtga benches: ``sat_margin_mv`` at every corner.
   * - R7
     - An offset bench with 256-decision majority steps needs 16 CPU hours.
     - serious
     - One decision per step after a settling cycle in the noiseless
       transient; the majority stays in the logic.
     - offset bench: ``cpu_seconds`` at every corner. The estimate was low
       (finding C3), and the two-cycle step is shorter than the trim legs
       need (C2). The replay of settled points now decides each step once
       from its settled point, at 1,494 to 2,167 CPU s a 32-seed corner-run
       (design failures, sections 8.26, 8.27 and 8.31).
   * - R8
     - A fixed switched-load fine delay either overlaps the next phase at ss or
       leaves a hole at ff.
     - moderate
     - Four fine bits, steps of 5 ps or less at ss_cold, range of 20 ps or
       more at ff_cold, and the logic matches fine codes to the next phase.
     - monitor bench: ``fine_range_ps`` and ``fine_step_max_ps`` at every
       corner. The logic matches fine codes to the next phase in every
       training.
   * - R9
     - Delay-line gain compounds through three lines and pushes tap 3 past its
       linear range or below its weight.
     - moderate
     - Gain 0.9 to 1.05 per line, linear range scaled by the lines before it,
       weights stated from pad to summing node.
     - delay bench: gain and linear range per line. vtga bench: weights from
       pad to summing node.
   * - R10
     - The coupling capacitor charges to the first bit, and a 20-inch line
       holds 42 UI, so a 200-bit run counts fewer than 127 bits.
     - moderate
     - The transmitter holds zero differential for the operating point, the
       coupling time constant is 22 ns, and the bulk delay of the line is
       taken out of the lane deck.
     - lane bench: ``bits_counted``.
   * - R11
     - Faults and the lane length were left out of the CPU budget.
     - moderate
     - Circuit faults aim at short benches: the delay bench
       (``tap_delay_long``) and the one-deck trim bench
       (``slicer_trim_step_min``). The logic fault builds only the training
       bench that its test runs.
     - faults: 3 of 3 caught in 233 s in the sign-off run of d07a63d; the
       cost of each bench in datasheet section 7.9. The layout fault is
       pending.
   * - R12
     - The 600 mVppd amplitude has two readings.
     - moderate
     - 600 mVppd into a matched 100 Ω, a Thevenin source of 1.2 Vppd behind
       2 × 50 Ω.
     - Stated in the datasheet and written in the lane deck.

2. Findings of the second review
================================

A second reading of the plan found three cases in the monitor path and the
training sequence. Each holds for the plan as written, and each now has a case
in the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - Stepping the monitor phase from 0 to 7 and back to 0 delays the
       free-running divide-by-four by 160 ps, so the stored bit index and
       capture edge point 2 UI away and about half the monitor bits disagree
       with d(n).
     - serious
     - Every phase change is followed by a new search of the bit index and
       capture edge before any count is used. The model's monitor divider
       keeps its state across phase changes.
     - logic bench: case ``monitor_phase_walk``.
   * - R14
     - With an open eye, every monitor position inside the eye agrees with the
       data slicers at threshold 0, so the data slicers' own sampling instant
       is not found and EYE_CENTRE can be wrong by up to 24 ps.
     - serious
     - Decisions are compared with the slicer trim and monitor threshold
       offset equally to a level that data transitions cross near the
       sampling instant. Fine codes are matched the same way.
     - logic bench: case ``data_clock_offsets`` (a listed miss while it
       fails, see ``signoff/pending``).
   * - R15
     - An input-pair offset of a VTGA cancels at weight code 0 and appears at
       full weight, so LMS using only d(n) = +1 samples halves the cursor and
       the eye.
     - serious
     - d(n) = -1 samples are taken against -dLev too. The difference of the
       two error counts tracks the monitor zero and their sum adapts the
       weights.
     - logic bench: case ``vtga_offset_full_weight``.

3. Review of the first lane and of the training plan
====================================================

The first transistor lane was read from its netlists and from a whole sign-off
run, and the training plan was read against its measured figures. The table
gives the repairs to the lane (F1 to F4) and the findings on the training plan
(R16 to R19).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The VTGA weight is expansive in code (0.009 per code near 0, 0.095 from
       code 14 to 15), so sign-sign LMS hunts by about 13 % of the cursor
       around the top codes.
     - serious
     - One Gilbert cell per magnitude bit, each with its own tails and
       degeneration, so the weight is a sum of equal unit transconductances.
     - vtga bench: ``weight_dnl_lsb`` (project row, at most 0.5 LSB) at every
       corner.
   * - F2
     - The vtga bench stops with 'timestep too small' at ss_cold, so three
       binding rows are unmeasured there.
     - serious
     - The slicer latches of the fixture powered up balanced and regenerated at
       the first weight step. Their outputs now start at a defined level.
     - vtga bench: the weight rows at ss_cold.
   * - F3
     - The monitor clock path is not in the lane, so its kickback and its
       energy are missing from every lane figure.
     - serious
     - phase_mux, fine_delay and monitor_clk are in lane.sp, fed by eight bench
       phases through 50 Ω, with the monitor where the training left it.
     - lane bench: every row, ``energy_pj_per_bit`` counts the monitor path.
   * - F4
     - ``monitor_slips`` reads 64 at ss_cold with a 2 ps step and 0 with 5 ps.
     - serious
     - A bench artefact: the timing run woke the divider one count apart from
       the sweep. Both now share netlist, step and sources.
     - monitor bench: ``slips`` at every corner.
   * - R16
     - Sign-sign LMS on lags -1 to 3 leaves the ISI of longer runs and settles
       near a DC gain of 0.018 V/V.
     - serious
     - c(j) and P(k, j) span lags -1 to 8, and the trained eye is held to the
       best eye on the code grid.
     - model bench: ``trained_eye_ratio`` at every corner.
   * - R17
     - A fixed dLev sets the size of the equalised signal, so the spacing
       search ranks eye-to-cursor ratios.
     - serious
     - The scale is pinned by the first tap to reach full scale. dLev then
       moves with the held tap's own projected update, so the loop rests where
       holding that tap at full scale is itself the optimum.
     - model bench: ``spacing_choice_ratio`` (project row, at least 0.9) at
       every corner, tt and ff_cold among them. logic bench: case
       ``unreachable_dlev``.
   * - R18
     - A tap between two codes toggles every block, so training ends only on
       its time-out.
     - serious
     - A fixed number of blocks is a normal exit. Each tap then takes its mean
       code over the last 16 blocks and moves to a neighbour code while that
       opens the eye wider at the data instant.
     - logic bench: ``startup_no_timeout`` over every normal start-up.
   * - R19
     - The monitor zero found before sofs takes in the FFE offset.
     - serious
     - The monitor zero is found after sofs, with every weight at 0, and again
       whenever sofs changes.
     - logic bench: case ``ffe_offset_monitor_zero`` with 45 mV at weight 0.

4. Review of the corners and of the offset bench
================================================

The offset bench with seeded mismatch, the crossings of the specification's
ranges and the sign-off run at every corner were read for faults that the
earlier reviews missed. The table gives what was found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With 15 mV sigma on every device the summing-node offset at the
       trained codes (71 mV rms at tt) differs from that at weight 0, where
       sofs is found, and lies beyond the data-slicer trims in most seeds.
     - serious
     - sofs is searched again at the trained codes before the trims are
       re-centred.
     - offset bench: ``trimmed_max_mv`` at every corner.
   * - C2
     - The trim levels jumped 70 mV on a code change, and a trim-leg gate
       needs 2 to 4 ns to settle, so a search step of two clock cycles sees a
       fraction of the trim.
     - serious
     - 2 pF on each trim level, 4-fin SLVT level switches (within 1 % in
       1 ns at ss_cold), and the bench decides six cycles after a trim change
       and nine after a sofs change.
     - offset bench: ``trimmed_max_mv`` and ``limit_seeds``.
   * - C3
     - A decision cycle costs about 0.4 CPU s for the slicers and summing load
       and about 3 s with the whole FFE, 10 to 30 times the plan's estimate.
     - moderate
     - The decision transient holds the VTGAs at their operating-point
       currents with the resistance and capacitance that they add, checked
       against the whole FFE's operating point to 0.5 mV in every seed.
     - offset bench: ``reduced_deck_difference_max_mv`` and ``cpu_seconds``.
   * - C4
     - At the fast process with 125 °C and 0.665 V the lane eye is 39.9 mV and
       the compression 4.1 dB, because the cursor gain falls to 0.29 V/V.
     - moderate
     - None yet. The case is listed in ``signoff/pending`` with its figure.
     - crossing runs outside CI (datasheet section 8).
   * - C5
     - A 5 ps step limit misjudges StrongARM decisions near the threshold by
       10 mV and more, because the regeneration time constant is about 4 ps.
     - serious
     - The offset bench runs at 4 ps, within the 3 mV scatter of 1 to 4 ps.
     - offset bench: the residual on each seed (design failures, section 8.4).
   * - C6
     - When the weights and sofs take their trained codes the summing-node
       common mode moves by up to 80 mV, and the trim levels, held to ground
       by 2 pF on a 10 MΩ string, lag it by 100 ns to microseconds while the
       re-centring steps every 20 to 30 ns.
     - serious
     - level_a and level_b are held to level_cm, so the steps follow at once,
       and level_cm has 0.5 pF, so it follows within about 25 ns.
     - offset bench: ``trimmed_max_mv`` at every corner.
   * - C7
     - The summing-node common mode spreads from 0.457 to 0.636 V over the
       seeds at tt, because the common-mode loop's amplifier carries the
       offsets of its own devices.
     - moderate
     - None yet. The offset bench measures the slicers and trims with that
       spread; the lane bench has no mismatch.
     - offset bench: the operating points of each seed.

5. Review after the logic, model and corners landings
=====================================================

The landed tree was read block by block: the netlists with single-block
mismatch checks at tt, the offset bench with its run folders, the training
logic with a Yosys synthesis, and a trial of the stock asap7 flow through
clock-tree synthesis. The table gives each finding with the run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The offset bench ran the whole FFE and slicers for 35.6 ns a seed
       at a 4 ps step, about 80 CPU minutes a corner-run against 8, and CI
       took 93 minutes.
     - moderate
     - A replay of settled points was built and cost more, about 4 CPU
       minutes a seed (design failures, section 8.9). A second replay on a
       Thevenin summing node cost about 1 CPU s a decision and 35 to 55 CPU
       minutes for 32 seeds (section 8.17). The third solves every decision
       and whole-FFE point by Newton from node sets and decides the sofs walk
       only where it can end (sections 8.26 and 8.27), at 1,494 to 2,167 CPU
       s a 32-seed corner-run, still over the budget (section 8.31). It is
       the sign-off run's offset bench with seeds 1 to 4, and the whole sweep
       is ``make offset-sweep``.
     - offset bench: ``cpu_seconds`` and ``seeds`` at every corner; the CPU
       table of datasheet section 7.9.
   * - R21
     - The bench read slicer 0 1.3 ns after a sofs step, where the logic
       waits 10.24 ns, so at ss_cold seed 4 the search ran to sofs -24 and
       left 77.5 mV. Flips after an operating point differed from the stepped
       sequence by up to 25 mV at ff_cold.
     - serious
     - The replay showed that first decisions after an operating point are
       off by about 1 mV a trim code (design failures, section 8.10), that
       the two data slicers kick each other by up to 2 mV (section 5.14), and
       that level_cm lags the common-mode step at ss_cold beyond the SETTLE
       wait (section 5.15). The dynamic cross-check's remaining differences
       are explained: the residual bisections read the latch a cycle late
       (section 8.21), the sofs scaling put the node up to 0.66 mV off
       (section 8.22), and the dynamic run stepped from weight 0, which the
       logic does long before its trim walks (section 8.23). The worst of
       seeds 1 to 4 agrees within 0.06 mV at ss_hot and 0.36 mV at ss_cold.
       tt seed 4 is 1.09 mV off from level_cm after a trim sign change, and
       at ff_cold the flips depend on the time step (section 8.24). No
       circuit fix is made yet.
     - offset bench: ``offset_dynamic_agreement`` at every corner, pending;
       dynamic runs outside CI at tt seed 4, ss_cold seed 4 with doubled
       wires and ff_cold seed 2 (sections 8.23 and 8.24).
   * - R21a
     - The whole-FFE operating point of ff_cold seed 12 at weight 0 is
       found by neither source nor gmin stepping, so the bench stopped at
       ff_cold.
     - moderate
     - The loops bench solves the same point with gmin stepping started at
       once and KLU (design failures, sections 8.7 and 8.12). In the replay
       the walk of the delay code from dly 0 reaches the weight-0 point, and
       both points, the trained one included, converge by Newton from
       node sets built on the walk's last point (section 8.29). The sign-off
       run's four seeds do not include seed 12.
     - loops bench at ff_cold; ``make offset-sweep CORNER=ff_cold`` (32
       seeds, all points solved, section 8.31).
   * - R22
     - The offset bench clocked the monitor slicer on clk0 every cycle, where
       the lane clocks it every fourth cycle through its phase multiplexer,
       fine delay and clock gate. Fired beside it, seed 2's even slicer
       flipped at -30 mV in place of 0 mV at ff_cold.
     - serious
     - A kickback bench clocks the monitor as the lane does at every phase
       code and bounds the shift of each data slicer's threshold, against the
       monitor clock held still, at 2 mV, a quarter of the 8 mV offset limit.
       The offset bench's replay clocks the monitor by the seed's own
       phase_mux, fine_delay and monitor_clk pulse once in four cycles, as
       the lane does (design failures, section 8.17).
     - kickback bench: ``monitor_kickback`` at every corner.
   * - R23
     - The delay-line gain loop compares a 35 mV replica step through single
       1-fin pairs (about 30 mV sigma), so under 15 mV threshold mismatch
       every seed has a line outside 0.9 to 1.05 and up to half the shunt
       controls rail.
     - serious
     - None yet. Comparison and common-mode pairs of eight or more instances,
       a reference step near 0.15 of vdd and a limited shunt range are
       proposed (design failures, section 1.6). The rows stand in
       ``signoff/pending``.
     - loops bench: ``line_gain_low`` and ``line_gain_high`` at 32 seeds,
       every corner.
   * - R24
     - The VTGA cells' quads and unit sources are single devices in weak
       inversion, so the largest step error is 2.2 to 8.1 LSB (worst on the
       carry between 7 and 8) and full scale falls to 0.115 of the cursor.
     - serious
     - None yet. One instance a unit, out of weak inversion, and per-code
       weights in the model are proposed (design failures, section 2.12). The
       rows stand in ``signoff/pending``.
     - loops bench: ``weight_step_mismatch`` and ``full_scale_mismatch`` at
       32 seeds, every corner.
   * - R25
     - The summing common-mode loop's target sits at the window's floor and
       its PMOS only sources current, so the common mode spans 0.428 to
       0.701 V over the seeds and the loop shuts off in some seeds.
     - serious
     - None yet. A reference ratio near 0.78, resized bleed legs and an
       amplifier and bleed reference of several instances are proposed
       (design failures, section 2.13). The rows stand in
       ``signoff/pending``.
     - loops bench: ``sum_cm_low`` and ``sum_cm_high`` in four-tap and
       two-tap mode at 32 seeds, every corner.
   * - R26
     - The logic maps to about 39,500 cells and 3,708 flops, holds several
       products and a wide popcount in one clk_div cycle, and misses setup by
       1,431 ps at the slow corner after clock-tree synthesis.
     - serious
     - None yet. The logic is to be split into step modules with a shared,
       pipelined multiplier and one clock tree.
     - nothing yet. The flow rows stand in ``signoff/pending``.
   * - R27
     - The training ranks codes in whole threshold codes where a tap code
       moves the eye 0.5 to 2 mV, and its projections rest on about 1,000
       samples a tap.
     - serious
     - The final spacing climbs on counts beyond two levels set equally
       about the monitor zero, with single and paired tap moves and 256
       cycles a count (design failures, section 10.13). The P accumulation,
       LMS blocks and data-instant levels are unchanged.
     - model bench: ``trained_eye_ratio`` at every corner; hl_train with
       seeds 2 to 5 and a ±0.3 ps sampling shift, run outside CI.
   * - R28
     - Seventeen capacitor lines in each slicer netlist ran the name into the
       first node, so the wire loads on the level, step and leg-gate nets
       were missing and ngspice built a junk node.
     - moderate
     - The lines are repaired (design failures, section 5.13).
     - ctest ``netlist.blocks``, with the garbled case ``netlist.garbled``.
