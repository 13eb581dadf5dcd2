.. ============================================================================
.. design_review.rst    findings against the Bidrel plan and their cover
.. ============================================================================

Bidrel design review
====================

1. Findings of the first review
-------------------------------

The findings below come from the design review of the plan, which was
written from the specification and the plan before any design work. Each is
stated in the terms of this design, with the case that fails, its severity, the fix now in the circuit or the
logic, and the test or run that covers it. "Not covered yet" means that the part
which carries the fix or the test is not built, and the item stands in
``signoff/pending``.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain binary search keeps the highest code whose trip point is still
       negative. At ff_hot with a 4 mV step and a raw trip point of +0.1 mV it
       ends on code 15 at -3.9 mV instead of code 16 at +0.1 mV.
     - serious
     - One extra trim unit on node Q, switched by ``trim_search``, is on
       during the search and off from ``cal_done``, so the residual lies
       within half a step.
     - Offset bench (``offset.residual_mv``) at five corners and four seeds.
       Controller testbench case ``r1_trip_above_zero``: trip point just above
       zero at code 16 must end on code 16.
   * - R2
     - With 1 pF on ``vcm`` a full-scale step at ss kicks ``vcm`` by about
       0.7 V, which relaxes through the 1 kohm bias with 4 to 5 ns. The array
       is still charging at the end of the 20 ns window, an error of 0.3 to
       0.76 LSB.
     - serious
     - ``vcm_decap`` puts about 80 pF of MOS capacitance on the ``vcm`` net.
     - Settling bench (``settling.error_lsb``) at ss_cold and ss_hot, both
       step directions, with the 1 kohm bias path and the decap in place.
   * - R3
     - If ``d`` changes to the MSB code at the edge that ends sampling, a
       late ``d`` overlaps ``s_conv``. With a previous code of 0 and an input
       of 1.2 V the floating top plate goes to about -0.53 V and the top switch
       conducts, about 0.5 LSB for every 10 ps of overlap.
     - serious
     - The controller loads ``d = 1000_0000`` when sampling starts, so only
       ``s_conv`` changes at clock 2.
     - Controller testbench check ``d_during_sample``. The dc_codes bench
       converts 253 right after 2, at tt in CI (``function_typical``) and at
       every corner (``dc_codes``).
   * - R4
     - A pair in weak inversion (inversion coefficient about 0.2) needs a
       trim ratio of about 3.6 at code 31, which slows the decision past 3 ns
       at ss and gives end-code steps of 5 mV at ff_hot.
     - serious
     - The input pair (native, 4 / 0.5 um) is out of weak inversion at
       every corner. It runs in strong inversion, not near the inversion
       coefficient of 1 that the plan asks for (``doc/failures.rst``, item
       12): its Id/gm spreads by 1.43 over corners and the decision takes
       0.98 ns at ss_hot, the two aims of that rule. The plan asked for a reach of 34 mV
       at ss_cold with steps of 3.6 mV or less. In the whole signoff run of
       CI on 2026-12-25 (schematic) the bank reaches -30.2 and +30.4 mV
       there (the locked 30 mV is met, the plan's 34 mV is not) and its
       largest step is 3.64 mV at ff_hot (see S3).
     - Decision bench (``decision.time_ns``) at ss_cold and ss_hot. Trim
       bench largest step (``trim.step_mv``) at every corner, held by the
       project row ``trim_step``. Operating points of the pair in the
       comparator notes.
   * - R5
     - A model search with noise, fed a trim interpolated from three codes,
       disagrees with the transistors by a whole step.
     - serious
     - The agreement bench is to feed the model the trip point of all 32
       codes, bisected to 0.05 mV at the same corner and seed, and to run the
       model's search without noise.
     - Not covered yet. The model and the agreement bench are not built, and
       ``model_agreement`` stands in ``signoff/pending``.
   * - R6
     - Identical top and reference switches on a 4:1 capacitance ratio inject
       unequal charge, 8 to 14 mV of offset.
     - moderate
     - The ``C_ref`` switch in ``top_switch`` is scaled by C_ref / C_top.
     - Trim bench ``raw_mv`` (comparator alone) and the offset bench, which
       includes the top switch and the array.
   * - R7
     - With +15 steps against -16, a -4 mV systematic offset fails
       ``trim_range_high``.
     - minor
     - With the search unit the reach is symmetric, +-15.5 steps.
     - ``trim_range_low`` and ``trim_range_high`` at five corners.
   * - R8
     - A whole-converter run with the gate-level controller takes 15 to 25
       minutes.
     - moderate
     - The power bench runs the converter with d_cosim, records the ``dec``
       stream and replays it on the synthesized controller alone.
     - Power bench (``power.total_uw``) at tt.
   * - R9
     - The controller output reaches the switches 1.5 ns after the clock
       edge at ss_n40C_1v60, not 1.0 ns.
     - moderate
     - 1.5 ns is budgeted, leaving the DAC 3.3 ns to settle.
     - dc_codes bench at ss_cold and ss_hot. The flow's output constraint is
       not covered yet (the routed flow is not built).
   * - R10
     - After a full-scale step ``vcm`` is up to 31 mV off for about 80 ns,
       which moves the comparator's common mode.
     - moderate
     - None in the circuit, since the shift is common to both inputs.
     - Offset bench. ``residual_mv`` is the worst of the residuals at
       ``vcm`` and at ``vcm`` +-30 mV, each also printed.

2. Findings of the second review
--------------------------------

A second review of the plan gave four further cases, worked out on paper with
nothing simulated. Each is listed in the following table with the bench or
row of this design that now measures it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - DAC settling within the bit clock was budgeted but never measured.
     - moderate
     - The error of the top plate at the ``clk_cmp`` edge, for the worst bit
       transitions, is held to 0.25 LSB at every corner.
     - Settling bench figure ``settling.dac_error_lsb``, held by the project
       row ``dac_settling`` at five corners. Its use in the model is not
       covered yet, because the model is not built.
   * - S2
     - A ``vcm`` wander of +-30 mV changes the trim strength, so a residual
       measured at nominal ``vcm`` alone reads low.
     - moderate
     - ``residual_mv`` is the worst of the residuals at ``vcm`` and at
       ``vcm`` +-30 mV.
     - Offset bench, with its analysis tested in ``tests/test_offset.py``.
   * - S3
     - An Id/gm spread of 1.8 over corners breaks the 3.6 mV step.
     - serious
     - The pair is sized for an Id/gm spread of 1.5 or less, and the largest
       step is a project row.
     - Project row ``trim_step`` (``trim.step_mv`` at most 3.6 mV) at every
       corner. The pair's Id/gm spreads by 1.5, but the trim's strength by
       1.8 with the MOS bank, and the step is 3.64 mV at ff_hot (same
       run as R4, schematic) with the
       locked reach met at ss_cold: still open, in ``signoff/pending``
       (five attempts in ``doc/failures.rst``, item 7).
   * - S4
     - A calibration that starts while ``vref`` is still charging through
       10 ohm into 100 nF (1 us time constant) trims against a moving
       reference.
     - moderate
     - ``rst_n`` must stay low for at least 10 us after the supplies and the
       reference are applied (README, operating requirements).
     - Startup bench (``benches/startup.sp``) at tt: the reference is
       applied from 0 V and rst_n released 10 us later. Project rows
       ``startup_drift`` (largest top-plate drift within one trim bit, at
       most 0.2 mV, the margin of the offset budget) and ``startup_codes``
       (codes 127 and 128 after that calibration). Its analysis is tested in
       ``tests/test_startup.py``, where a release after 2 us fails the
       drift limit.
