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
     - Not covered yet: the logic is not built (pending). The least-squares
       fit of the link model is kept as the reference for the trained eye.
   * - R4
     - The one-in-four monitor gate timed by the word clock crosses a monitor
       clock edge in every phase sweep, so part of the eye map reads a runt.
     - serious
     - The divide-by-four enable is clocked by the selected phase ahead of the
       fine delay, and the capture edge is chosen per phase.
     - Not covered yet: monitor clock path and monitor bench are pending.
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
     - Not covered yet: the offset bench is pending.
   * - R8
     - A fixed switched-load fine delay either overlaps the next phase at ss or
       leaves a hole at ff.
     - moderate
     - Four fine bits, steps of 5 ps or less at ss_cold, range of 20 ps or
       more at ff_cold, and the logic matches fine codes to the next phase.
     - Not covered yet: monitor bench pending.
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
     - Circuit faults aim at the delay and vtga benches.
     - CI wall time is recorded with each run. The faults are pending.
   * - R12
     - The 600 mVppd amplitude has two readings.
     - moderate
     - 600 mVppd into a matched 100 Ω, a Thevenin source of 1.2 Vppd behind
       2 × 50 Ω.
     - Stated in the datasheet and written in the lane deck.

2. Findings of the second review
================================

A second reading of the plan found three cases in the monitor path and the
training sequence. Each holds for the plan as written. None of the parts is
built yet, so each rule below is part of the description of the logic and
monitor path (datasheet, section 5), and each case stands in
``signoff/pending`` until its test exists.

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
     - Not covered yet (pending): a logic-bench case that walks the phase a
       full lap and back.
   * - R14
     - With an open eye, every monitor position inside the eye agrees with the
       data slicers at threshold 0, so the data slicers' own sampling instant
       is not found and EYE_CENTRE can be wrong by up to 24 ps.
     - serious
     - Decisions are compared with the slicer trim and monitor threshold
       offset equally to a level that data transitions cross near the
       sampling instant. Fine codes are matched the same way.
     - Not covered yet (pending): a logic-bench case at several known data
       clock offsets on the short channel.
   * - R15
     - An input-pair offset of a VTGA cancels at weight code 0 and appears at
       full weight, so LMS using only d(n) = +1 samples halves the cursor and
       the eye.
     - serious
     - d(n) = -1 samples are taken against -dLev too. The difference of the
       two error counts tracks the monitor zero and their sum adapts the
       weights.
     - Not covered yet (pending): an FFE offset case in the logic bench.
