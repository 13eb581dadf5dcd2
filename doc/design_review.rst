.. ============================================================================
.. design_review.rst    findings against the Bidrel plan and their cover
.. ============================================================================

Bidrel design review
====================

1. Findings of the first review
-------------------------------

The findings below come from the design review of the plan, which was
written from the specification and the plan before any design work. Each is
stated in the terms of this design, with the case that fails, its severity,
the fix now in the circuit or the logic, and the test or run that covers it.
"Not covered yet" means that the part which carries the fix or the test is
not built, and the item stands in ``signoff/pending``.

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
       during the search and off from ``cal_done``, so the search's
       threshold lies near the middle of each step (0.577 of the step into
       code 16, trim bench at tt on the extraction, ``doc/failures.rst``,
       item 52).
     - Offset bench (``offset.residual_mv``) at five corners and four seeds.
       Controller testbench case ``r1_trip_above_zero``: trip point just above
       zero at code 16 must end on code 16.
   * - R2
     - With 1 pF on ``vcm`` a full-scale step at ss kicks ``vcm`` by about
       0.7 V, which relaxes through the 1 kohm bias with 4 to 5 ns. The array
       is still charging at the end of the 20 ns window, an error of 0.3 to
       0.76 LSB.
     - serious
     - ``vcm_decap`` put about 95 pF of MOS capacitance on the ``vcm`` net,
       and since D3 about 360 pF of MOS and stacked MIM capacitance.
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
       12), and at the integration's current its Id/gm runs from 0.45 V
       (ss_cold) to 0.69 V (ff_hot). With the vpp trim bank of C12 the reach
       at ss_cold exceeds the plan's +-34 mV (C2), and the largest step
       is within 3.6 mV at every corner
       (README, results).
     - Decision bench (``decision.time_ns``) at ss_cold and ss_hot. Trim
       bench largest step (``trim.step_mv``) at every corner, held by the
       project row ``trim_step``. Operating points of the pair in the
       comparator notes.
   * - R5
     - A model search with noise, fed a trim interpolated from three codes,
       disagrees with the transistors by a whole step.
     - serious
     - The agreement bench feeds the model the trip point of all 32 codes,
       bisected to 0.025 mV at the same corner and seed by the trim deck, and
       runs the model's search without noise on them.
     - Agreement bench (``agreement.offset_difference_mv``), held by
       ``model_agreement`` (1 mV) at five corners against the whole
       converter's residual at vcm on transistors.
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
     - With the search unit the reach is symmetric, +-15.5 steps. The drawn
       comparator's wiring moved the centre down by about 3 mV at ss_cold,
       and a third always-on unit on P re-centres it (``doc/failures.rst``,
       item 37).
     - ``trim_range_low`` and ``trim_range_high`` at five corners, on the
       extracted comparator in the whole CI run of commit 3ae8495
       (-34.25 mV and +35.45 mV at ss_cold).
   * - R8
     - A whole-converter run with the gate-level controller takes 15 to 25
       minutes.
     - moderate
     - The power bench runs the converter with d_cosim, records the ``dec``
       stream and replays it on the synthesized controller alone.
     - Power bench (``power.total_uw``) at tt, 7.4 minutes in the whole CI
       run of commit b27672b. The whole job took 28.5 and 31.5 minutes in
       two runs of the same benches, against the 30 aimed at, and stands in
       ``signoff/pending`` as ``ci_time``.
   * - R9
     - The controller output reaches the switches 1.5 ns after the clock
       edge at ss_n40C_1v60, not 1.0 ns. The routed controller needs up to
       1.85 ns, because its clock tree alone takes 0.57 ns.
     - moderate
     - The output budget is taken from the DAC. The settling bench moves
       every controller output 2.0 ns after the clock edge, which leaves the
       DAC 2.8 ns to settle, and the flow's constraints hold every output to
       the same 2.0 ns. The outputs that reset high are stored inverted in
       reset flip-flops.
     - Settling bench at ss_cold and ss_hot with the 2.0 ns delay, on the
       schematic in ``signoff sim`` runs of commit ea8f951
       (``dac_settling`` 0.055 LSB and ``sampling_settling`` 0.0016 LSB at
       ss_cold). Flow bench on the routed controller (``setup_slack`` row,
       0.051 ns at ss_n40C_1v60 on commit 7a4184b).
   * - R10
     - After a full-scale step ``vcm`` is up to 31 mV off for about 80 ns,
       which moves the comparator's common mode.
     - moderate
     - None in the circuit, since the shift is common to both inputs.
     - Offset bench. ``residual_mv`` is the worst of the residuals at
       ``vcm`` and at ``vcm`` shifted by the limit of the ``vcm_wander`` row
       (+-9 mV since D3, +-30 mV before), each also printed.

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
       row ``dac_settling`` at five corners. The model bench runs a short
       settling deck at each corner and carries the share of the release
       and bit steps left at the ``clk_cmp`` edge into every decision.
   * - S2
     - A ``vcm`` wander of +-30 mV changes the trim strength, so a residual
       measured at nominal ``vcm`` alone reads low.
     - moderate
     - ``residual_mv`` is the worst of the residuals at ``vcm`` and at
       ``vcm`` shifted by the ``vcm_wander`` limit (+-9 mV since D3).
     - Offset bench, with its analysis tested in ``tests/test_offset.py``.
   * - S3
     - An Id/gm spread of 1.8 over corners breaks the 3.6 mV step.
     - serious
     - The pair is sized for an Id/gm spread of 1.5 or less, and the largest
       step is a project row.
     - Project row ``trim_step`` (``trim.step_mv`` at most 3.6 mV) at every
       corner. With the MOS-varactor bank the trim strength spread by 1.78
       and the step missed by 0.04 mV at ff_hot after five attempts
       (``doc/failures.rst``, item 7). The vpp bank of C12 spreads it by
       about 1.37 and meets the row.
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

3. Findings of the review of the first cut
------------------------------------------

The landed first cut was reviewed as a whole, from its netlists, benches and
pending list and from the waveforms of the whole-converter dc_codes deck at
tt, ss_cold and ff_cold. Its twelve findings are listed in the following
table. The figures quoted in the table come from single ``signoff sim`` runs
on the schematic, named in ``doc/failures.rst``, unless the README's results
table is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The offset bench drove the bottom plates from ideal rails and an ideal
       ramp to -264 mV, which no switch junction allows, so it measured the
       comparator's trip after a calibration-style sample and never the
       injection difference between calibration and conversion.
     - serious
     - The offset bench converts with the whole top level: vin through
       50 ohm, the real bottom switches, array and top switch. A bench servo
       brackets the 127/128 transition to 0.25 mV at vcm and vcm +-9 mV,
       and the figure is input-referred (transition minus 128 LSB). A run of
       the former fixed 13-conversion deck at 10 ps and reltol 1e-5 gave the
       same 13 codes and residual at tt, sample 1 (``doc/failures.rst``,
       items 25 and 34).
     - Offset bench (``offset.residual_mv``) at five corners and four
       samples, locked row ``residual_offset``. Its analysis is tested in
       ``tests/test_offset.py``.
   * - C2
     - The trim, decision and noise benches loaded the comparator with ideal
       2.05 pF and 0.51 pF. On 256 and 64 kit MIM units the reach at
       ss_cold fell to -29.16 mV, under the locked -30 mV.
     - serious
     - Every comparator bench loads it with ``cap_array`` and the open
       ``top_switch``. The bank was redesigned (C12) and reaches beyond
       +-33 mV at ss_cold on the schematic, the margin kept for extraction.
       On the extraction of the drawn comparator (whole CI run of commit
       3ae8495) the reach is -34.25 mV and +35.45 mV at ss_cold.
     - Locked rows ``trim_range_low`` and ``trim_range_high`` at five
       corners. Project rows ``trim_margin_low`` and ``trim_margin_high``
       (+-33 mV at ss_cold).
   * - C3
     - The trip point moves with the common mode, more the further the code
       is from 16. Half the largest step plus that movement passes 2.5 mV at
       the far codes.
     - serious
     - The trim bench prints a residual bound for every code the search can
       end on: half the largest step, the code's trip movement over the
       ``vcm_wander`` limit and the vote's noise allowance (sigma / 1.875,
       the slope of a majority of five). The trim strength follows the
       strong-inversion pair's Id/gm, which grows about 3 % for vcm +
       30 mV, and at +-30 mV the bound was not met at the far codes after
       three attempts (``doc/failures.rst``, item 15). With the quieter vcm
       of D3 the shift is +-9 mV, and the bound is met at every corner
       (item 50).
     - Project row ``residual_bound`` (``trim.bound_mv``, 2.5 mV at five
       corners). The analysis is tested in ``tests/test_trim.py``.
   * - C4
     - The noise estimate was taken at an operating point below the
       integration's current, and at 1278 uV (ss_cold) broke the plan's
       0.5 mV budget.
     - serious
     - The noise bench holds clk_cmp high and feeds P and Q with noiseless
       sources until P sits at its mid-integration voltage, so the pair
       carries the integration's current. With the new bank the estimate is
       within 0.5 mV at four corners and 525 uV at ff_hot
       (``doc/failures.rst``, item 16).
     - Noise bench (``noise.input_uv``, an estimate from .noise) at five
       corners, reported row ``comparator_noise``.
   * - C5
     - One seed drew a different part in each deck, so the raw offset, the
       trim table and the residual came from different comparators.
     - moderate
     - Mismatch follows instance order, so every deck that holds the
       comparator places it first, then ``cap_array`` and ``top_switch``.
       Each mismatch sample of the trim bench bisects all 32 codes and
       prints the code that the controller's search reaches on that table
       (``trim.predicted_code``).
     - Reported rows ``calibrated_code`` and ``predicted_code`` at five
       corners and four samples, compared after the run by
       ``analysis/same_part.py`` (within one code, in ``make test``), which
       is tested in ``tests/test_same_part.py``.
   * - C6
     - At a high input the input switches' PMOS channel charge lifted the
       bottom plates 0.5 V above the PMOS wells on vref, and the top plate
       fell to -0.21 V at ss_cold when s_conv fired.
     - serious
     - A full-width dummy PMOS on each bottom plate takes up that charge
       while the gate's PMOS lets it go (``doc/failures.rst``, item 19).
     - Settling bench figures ``bottom_over_vref_mv`` and ``top_low_v``,
       held by the project rows ``bottom_plate_excursion`` (200 mV) and
       ``top_plate_low`` (-0.25 V) at five corners.
   * - C7
     - The transient is noiseless, so every vote was 5 of 5, and the closest
       decision at ss_cold pulled the output that should stay high to 60 %
       of vdd.
     - moderate
     - None needed in the circuit. Decisions 10 uV and 1 uV beyond the trip
       point at ss_cold show that set and clear never rise together and that
       dec settles before the controller samples it.
     - Metastable bench, project rows ``metastable_overlap`` and
       ``metastable_settle`` at ss_cold. One calibration with seeded
       trrandom noise sized from .noise, ``make noisy-calibration`` (outside
       CI), lands on the noiseless code (``doc/failures.rst``, item 27).
   * - C8
     - The controller reset opened the top switch, so the plates floated
       near 0 V and the comparator fired on them during reset.
     - moderate
     - ``sample`` is 1 in reset, so the top switch holds both plates at vcm
       and clk_cmp stays low.
     - Controller testbench and gate-level reset test (``make
       controller-check``, locked rows ``controller_bench`` and
       ``reset_test``), both checking the new reset value.
   * - C9
     - The reference had no on-chip decoupling and the benches no package,
       while the reference current peaks at 15 to 21 mA in edges of 100 to
       200 ps.
     - moderate
     - The settling deck carries a package switch (0.2 ohm, 1 nH, 1 pF on
       vref and each supply). At ff_cold with the package the DAC settles to
       0.064 LSB, and a copy of the dc_codes deck with the same package read
       four DC codes one low, within the 1 LSB row. Undamped on-chip
       decoupling made the DAC error worse, because it rings with the
       bond wires, so none is kept (``doc/failures.rst``, item 20).
     - ``make package`` (outside CI), recorded. A damped decoupling network
       is open in ``signoff/pending``.
   * - C10
     - The pending list left out the capture's FFT and histogram and the
       crossings, and no row held the top switch opening first.
     - minor
     - The capture's spectrum and histogram are product code in
       ``analysis/spectrum.py`` and ``analysis/linearity.py``, tested in
       ``tests/test_spectrum.py``. The crossings are
       run by ``make crossings`` and recorded in ``doc/crossings.rst``. The
       high trim reach at ss with the passives low missed (29.72 mV against
       30 mV, and 29.79 mV on the extracted comparator) until a fourth fixed
       unit on P was drawn (``doc/failures.rst``, item 51).
     - Project rows ``top_switch_first`` (150 ps) and
       ``conversion_after_bottom`` (100 ps) at ff_cold, from the settling
       bench.
   * - C11
     - The first vote of each trial sees 0.11 to 0.19 mV more than votes 2
       to 5.
     - minor
     - Each vote now decides on plates sampled again for it (D7).
     - The offset bench measures the residual on the whole converter after
       a power-up.
   * - C12
     - The MOS-varactor bank's own capacitance swing gave 1.25 of the 1.78
       spread of trim strength, so the largest step missed 3.6 mV at
       ff_hot.
     - serious
     - A bank of the kit's vpp capacitors behind PMOS switches, on
       integration capacitance of vpp cells, spreads the trim strength by
       about 1.37 from ss_cold to ff_hot (``doc/failures.rst``, item 14).
     - Project row ``trim_step`` at five corners. On the extracted
       comparator (whole CI run of commit 3ae8495) it reads 2.39 to 3.40 mV,
       worst at ff_hot. The planted bank fault (bits 4 and 3 of the P bank
       crossed) fails it at every corner with 11 to 15 mV.

4. Findings of the review of the drawn comparator and the model
---------------------------------------------------------------

The drawn comparator, the model, the routed controller and the datasheet
were reviewed as landed, with the settling bench at ss_cold, the trim bench
at ff_hot on the extraction and Magic extractions of the trim unit beside
the kit's own vpp cells. The findings are listed in the following table,
with D7, which a power-up of the whole converter showed later. D4 to D6 are
not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The benches simulate the kit's model of the 1.8 um vpp cell
       (0.783 fF), but the drawn cell extracted at 1.229 fF on Magic's
       ratio for the kit's m1m2 noshield cells, so the trim step in silicon
       would be about 1.5 times the simulated one.
     - serious
     - The cell is redrawn with one finger a side on each layer and
       extracts at 0.783 fF on that ratio (``doc/failures.rst``, item 48).
     - ``tests/test_trim_unit.py`` in ``make test``: it draws the cell with
       ``layout/trim_unit.tcl``, extracts it and the kit's 02p4x04p6 and
       04p4x04p6 cells with Magic, and fails outside 10 % of the model or
       when Magic, the kit or a cell is missing.
   * - D2
     - The trim steps into codes 8, 16 and 24 were 0.68, 0.51 and 0.68 of
       the mean at ff_hot on the extraction (trim bench, commit f76a0c9),
       which costs reach.
     - moderate
     - The units beside the riser alley and beside a filler lacked the
       neighbouring column that every other unit node couples to. The
       alley ends and the inner fillers now carry it, and every gate riser
       spans the six tracks, so that no unit's strength depends on its bit
       (item 49). The smallest step is 0.89 of the mean at ff_hot (whole CI
       run of commit a715d7c).
     - Reported row ``trim_step_evenness`` (``trim.least_step_ratio``, the
       smallest step over the mean) at five corners, and ``trim_step``.
   * - D3
     - The vcm net stepped 29.9 mV at ss_cold after a full-scale input
       step, and the trip point's movement over vcm +-30 mV made 1.64 mV of
       the 3.56 mV residual bound at ff_hot (whole CI run of commit
       b27672b).
     - moderate
     - ``vcm_decap`` holds 2800 MOS cells under two layers of MIM plates,
       about 360 pF at ss. The step is 8.22 mV at worst (ss_hot, whole CI
       run of commit a715d7c), and the offset bench and the bound's
       common-mode tables shift vcm by +-9 mV, the limit of the new row
       (item 50).
     - Project row ``vcm_wander`` (``settling.vcm_step_mv``, at most 9 mV)
       at five corners, ``residual_bound`` and ``residual_offset``.
       ``tests/test_offset.py`` fails when a bench's shift differs from
       the row's limit.
   * - D4
     - The input gates' PMOS channel forms between 0.5 and 0.9 V, and the
       second harmonic it causes is the largest spur at every corner (SFDR
       51.6 dB, SNDR 46.94 dB at ss_cold, model).
     - moderate
     - Not made yet.
     - Not covered yet. ``sndr`` is met and the ``sfdr`` stretch row is
       missed.
   * - D5
     - The settling decks load the plates and clk_cmp with 15, 15 and
       20 fF estimates in place of the comparator, and the decision deck
       drives the bottom plates through ideal resistors and clocks the
       comparator through its own inverters.
     - moderate
     - Not made yet.
     - Not covered yet.
   * - D6
     - The layout script assigns tracks and risers by a left-edge packer
       (about 270 lines) in place of fixed tables.
     - minor
     - Not made yet.
     - Not covered yet.
   * - D7
     - After a 0 V power-up the nominal part at tt ended on code 16,
       2.625 mV (offset bench, 89d1b3a, extracted).
     - moderate
     - Reset code 15 drives every trim unit, and each vote samples new
       plates (failures, item 52).
     - ``residual_offset`` from power-up.
