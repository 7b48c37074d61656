.. ------------------------------------------------------------------------------
.. design_review.rst  Findings against the dufcal plan
.. ------------------------------------------------------------------------------

=============================
dufcal design review findings
=============================

1 Method
========

The plan was checked against the specification before design work by
working concrete failing cases through it: headroom and range at the worst
corner, the logic's sequences, the budgets and the run time of the longest
simulation. The findings were made by reading and by small numerical
calculations of the plan's own numbers, and no circuit was simulated for
them. A second set of cases was found later in the same way and is listed in
section 3. Each finding names the test or run that covers it. A finding whose
test or run is not built yet says so, and its key stands in signoff/pending.

2 Findings on the plan
======================

The findings below were fixed in the plan before the blocks were drawn up.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 22 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Whole-code rounding of the cumulative table left boundary steps of up
       to 1 LSB. With an ideal DAC and a 0.5 LSB offset, a Monte Carlo of the
       arithmetic broke the DNL limit in 74% of runs.
     - serious
     - A twelfth decision switches the P-side dummy alone, so the raw code
       counts half LSBs. The table is kept in half LSBs as a running sum of
       steps, each rounded to half an LSB, and the output is truncated once.
     - pytest of the golden calibration (offsets of 0.5 LSB either way give no
       missing code and DNL within 0.5 LSB), rows dnl and missing_codes.
     - Half-LSB raw code built in the logic and the core. The pytests of the
       golden calibration (tests/test_calibration.py) pass, and row
       golden_missing_codes is met on 40 samples at slow_hot (golden model on
       schematic mismatch decks). Rows dnl (0.272 LSB at worst, slow_hot) and
       missing_codes (none in 40 samples) are met by the model with the RTL
       (signoff run at 0baf4b7).
   * - R2
     - The P\ :sup:`-1` ROM was fixed at a mean of 528 while the noise mean is
       528 + O, which moves D(i) by 0.24 LSB at boundary 128 for O = 5 LSB.
     - serious
     - D(i) gets the term -O·Bw·(128i - 528)/256².
     - pytest with offsets of -6, 0 and +6 LSB on an ideal converter.
     - Built in the logic and the golden calibration. The logic bench holds
       offsets of -6 and +6 LSB to a table of steps that are all zero.
   * - R3
     - Counting and sigma error at a bin width of 16 codes reached 0.44 LSB at
       three standard deviations.
     - moderate
     - Bins of 8 codes, sigma within 0.4%, last three search steps of 2\
       :sup:`18` samples.
     - Model bench prints the final sigma error, spread of D over seeds
       (make calibration-spread).
     - Spread over 100 seeds (golden model): 3 sigma of D at the outer
       boundary 0.262 LSB, sigma error 0.447% rms. Both sit at or just above
       the plan's figures. The model bench prints the final sigma error:
       0.18% to 0.37% at four corners and 0.86% at slow_cold, one seed a
       corner.
   * - R4
     - The table formula had the wrong sign above mid-scale and doubled a
       3 LSB MSB error to 6 LSB.
     - moderate
     - T2[k] - T2[k-1] = D(k), referred to the mid-scale boundary.
     - pytest of an injected +3 LSB MSB error.
     - Built in the logic. The logic bench recovers injected segment shifts
       of the top three capacitors within one half-LSB step.
   * - R5
     - The DAC's end state, which carries the comparator offset, was handed
       back to the 1 MΩ OUT node every calibration cycle and shifted the noise
       mean by up to 11 LSB.
     - serious
     - At the rising edge of cycle 15 the drivers set the mid pattern on both
       sides in every mode.
     - calpath prints the mean of the sampled codes and the charge handed
       back to OUT (-0.18 LSB at slow_hot, -2.75 LSB at fast_hot). The top
       bench runs zero-mode conversions through the mid pattern. The model
       hands the DAC's state back to OUT at every calibration sampling.
     - Built in the logic and the core. The release edge of the drivers can
       move the hand-back (design notes 5.2), listed in signoff/pending.
   * - R6
     - OUT followed the noise generator with a gain of 0.87 while the DAC was
       released and left the VDDA rails in 3 to 7% of conversions at
       slow_hot.
     - serious
     - A matched dummy load of C0 is switched onto OUT whenever the
       calibration gates are off.
     - calpath at slow_hot prints the range of OUT, -0.05 V to 1.22 V
       (VDDA 1.08 V), and -0.20 V to VDDA + 0.18 V over the five corners.
     - Built in the attenuator.
   * - R7
     - CODE and VALID carried calibration codes for 5.6 s, which the host
       would read as rail faults.
     - moderate
     - VALID only for conversions of VIN, CODE held otherwise.
     - Row valid_in_calibration of the top bench, and every case of the
       logic bench counts VALID from CAL_START to CAL_DONE.
     - Built in the logic.
   * - R8
     - A failed calibration was still marked done, leaving about 112 missing
       codes with CAL_DONE high.
     - moderate
     - The table is accepted only if ATT ended inside its range and every
       \|D(i)\| is at most 16 LSB. Otherwise T2 keeps the offset correction
       alone and CAL_FAIL is set.
     - Logic bench case with the noise input stuck.
     - Built. The logic bench case with the noise input stuck ends with ATT
       at 4095, CAL_FAIL high and the offset correction alone. The golden
       calibration showed that \|D(i)\| cannot exceed Bw/2 = 4 LSB with bins
       of 8 codes, so the 16 LSB limit never trips and only the ATT range
       catches a failed calibration. Its pytest is kept as a listed miss.
   * - R9
     - Comparator noise was not referred through the top-plate gain, so the
       0.6 mV row was 0.67 mV at the input.
     - moderate
     - Top-plate parasitic at most 0.25 pF per side, budget line 0.6/g.
     - comparator_noise divides by g from the DAC netlist. Row
       comparator_noise.
     - Built.
   * - R10
     - The unit capacitor of 1.14 µm square was under the 1.30 µm² of rule
       MIM.f, and DRC would not see the undrawn DAC.
     - moderate
     - 1.145 µm square unit, 1.311 µm², 2.150 fF.
     - tests/test_cdac_rules.py holds every cap_cmim of the DAC to MIM.a,
       MIM.f and MIM.g and to its weight in units.
     - Built.

The StrongARM latch at slow_cold was left open without a failing case,
because short-channel Vtn + \|Vtp\| is about 1.24 V against 1.08 V. The
comparator bench runs at slow_cold, and its result is given in the README.

3 Cases found later
===================

The cases below were found by reading the plan and the specification. Each
was then run on the shortest bench that shows it, and it is listed here
where it held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - SAMPLE fell and DRV_EN rose on the same clock edge, so only about
       0.3 ns of analog delay kept the order. In the routed logic SAMPLE can
       leave 0.5 ns late, and the drivers then move the bottom plates while the
       top plates are still tied to VCM.
     - serious
     - SAMPLE falls at the falling edge of cycle 2, half a clock before
       DRV_EN rises, and rises half a clock after DRV_EN falls. Sampling
       lasts 125 ns.
     - Rows sample_order and drive_order of the top bench, at least 15 ns
       each at every corner.
     - Fixed.
   * - C2
     - Calibration transmission gates have a dead band near mid-rail at
       slow_cold, where Vtn + \|Vtp\| exceeds VDDA, so samples near 0.6 V do
       not settle and the sampled noise is no longer Gaussian.
     - serious
     - Longer-channel devices of lower threshold in every calibration-path
       gate, checked across the OUT range at slow_cold.
     - Gate on-resistance sweep over 0 V to VDDA at every corner, worst
       4.18 kΩ at 0.62 V at slow_cold (design notes 4.2). The model takes the
       settling of the calibration path at five OUT levels from the corner
       (9.7 ns at 0.6 V at slow_cold) and settles each side at its level.
     - Fixed.
   * - C3
     - No whole-circuit run passes a signal through the calibration path, so
       ATT wired in reverse order in the top netlist would pass every bench.
     - serious
     - Inject a known differential signal at the noise generator through a
       real impedance, and hold calibration-mode codes at several ATT values
       to the attenuator's gains.
     - Bench calcodes: the macro and its logic convert a 250 kHz signal fed
       through 1 MΩ into the generator at ATT11, ATT10 and ATT9 alone. Row
       cal_path_gain holds OUT to each attenuator gain and row cal_path_codes
       every code to OUT at its sampling, at typical. The bench holds the
       generator, the attenuator's switch nodes and OUT settled over its
       first 3.9 µs (design notes 4.12). Gain 4.64%, codes within 1.69 LSB
       (calcodes at typical, extracted core); a scratch copy of the top
       netlist with ATT wired in reverse failed the gain row at 99.2%.
     - Fixed.
   * - C4
     - The phase-margin rows could pass on the differential loop of a stage
       while its common-mode loop, of feedback factor 1, crosses near 25 MHz
       with about 21 degrees.
     - serious
     - Both loops of each stage are broken with their real loads, and the
       lower margin is reported.
     - gng_loop prints both margins of each stage, rows gng_stability_1 and
       gng_stability_2.
     - Fixed.
   * - C5
     - The comparator rows are stated on the extracted core, but they are
       judged on the schematic, and nothing loads an extracted netlist.
     - moderate
     - Run both comparator rows, the top, the model and the agreement bench
       on the extracted core once it exists, and fail while it is missing.
     - The core is drawn (layout/core.py) and carries its layout key, so the
       comparator, comparator_noise, top, calcodes, att_leak and mismatch
       benches simulate its extracted netlist, and a missing GDS fails them.
       signoff/dufcal_core.toml holds row comparator_resolve on it with DRC
       and LVS.
     - Fixed. The model and agreement benches take the comparator from the
       extracted core too.

4 Review of the first cut
=========================

The landed first cut was read device by device, with short simulations of
single blocks under the kit's corner and mismatch models. Each finding was
then run on the shortest bench that shows it and fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - The stage-2 offset of the generator was amplified by the stage's DC
       gain of about 75, so its outputs sat up to 1.07 V off balance with
       mismatch at slow_hot and clipped.
     - serious
     - An offset servo on each stage integrates the differential output
       through 25 MΩ into 10 pF and returns it to the stage input through a
       divider of 1/33. Its loop crosses near 1.3 kHz.
     - Row gng_swing (40 samples at typical and slow_hot): offset plus 3.5
       sigma of the total noise inside every OTA output's swing, worst margin
       0.060 V at slow_hot. Row gng_servo_stability, at least 64 degrees.
     - Fixed.
   * - F2
     - Off attenuator gates leaked from OUT at fast_hot, which pulled its
       common mode to 0.39 V and put 7.1 LSB rms of offset on OUT with
       mismatch (att_leak, 40 samples, old attenuator).
     - serious
     - Unselected switch nodes held at VCM instead of VSS.
     - Rows out_level (every corner) and out_offset (40 samples at
       fast_hot): 0.607 V and 0.28 LSB at worst with the firm holds of
       design notes 4.13 (0.604 V and 0.27 LSB with the weak ones).
     - Fixed. At the crossed corner ff, 125 °C, VDDA 1.08 V the offset is
       0.94 LSB, listed in signoff/pending.
   * - F3
     - VDDA gates driven straight from VDDD logic drew current at fast_hot.
     - moderate
     - Every VDDD line of the core meets a receiver with a long, narrow
       PMOS, as in the sampler and the attenuator.
     - The top bench prints idda_ua at every corner (row idda at typical).
     - Fixed.
   * - F4
     - The class-A output stage of the generator OTA cut off about 1.7% of
       the time at slow_cold with its attenuator load.
     - moderate
     - Output stage of 40 reference units (30 µA at slow_cold) and a
       narrower noise bandwidth. Unselected attenuator capacitors were first
       held by a weak NMOS to unload the generator, which broke the
       attenuator's linearity (design notes 4.13); they are held firmly
       again and the output stage carries them.
     - Row gng_drive at every corner: standing current over 4 sigma of the
       load noise current (.noise estimate), 1.08 at worst (slow_cold).
     - Fixed.
   * - F5
     - calpath returned its noise currents to a node that does not exist.
     - moderate
     - Returned to the mid-rail xgng.vcm1.
     - make calpath at slow_hot.
     - Fixed.
   * - F6
     - The range of the attenuator was short at a cold corner, and the
       shortfall rested on 40 conversions.
     - moderate
     - Sampled sigma derived from the generator's .noise through a charge
       model of OUT, checked against calpath within 0.2%. Every attenuator
       capacitor and gate 2.5 times larger than in the first cut, with weak
       holds on unselected nodes.
     - Row att_range at every corner (sampled_sigma): the search ends at
       least two codes inside its range with the sigma 3% off either way.
     - Fixed, with the attenuator linear over the swing (row att_linearity,
       0.50% at worst). make calpath at slow_hot on the final attenuator
       follows the charge model within -1.6% (ATT10 alone).
   * - F7
     - OUT leaves the VDDA rails at the tails of the stimulus.
     - moderate
     - Shown harmless: the DC transfer from OUT to the sampled code keeps
       the density at the seven boundaries within 1% of the Gaussian.
     - make caltransfer: 0.084% at slow_hot, 0.60% at fast_hot (schematic)
       when it was first run.
     - Open. make caltransfer run again at commit 46f6d56 gives 2.30% at
       slow_hot and 50.7% at fast_hot at the boundary of -400 LSB, a static
       bend of the path below about -0.5 V of OUT, and 48.8% at fast_hot
       with the design of commit 4bbb7e5, so a change between the first run
       and that commit bent the path unseen (signoff/pending
       caltransfer_negative_end). Ahead of OUT the attenuator is linear
       over the swing (row att_linearity, att_swing).
   * - F8
     - DAC weights sized at typical drift at the capacitor corners.
     - minor
     - Residual carried in the DNL budget: the 64-code step is 0.913 LSB at
       bcs and 1.071 LSB at wcs, 0.09 LSB of DNL inside a segment.
     - Row golden_dnl_corners (mismatch bench at every corner, golden
       calibration on the weights of the corner): 0.297 LSB at worst.
     - Fixed, in the budget.

The open design issues of the first cut were closed with these findings: the
release edge of the drivers (design notes 3.5) and the leakage at fast_hot
(design notes 4.6).

5 Review of the built design
============================

Once every row of the specification was signed off, the landed design was
read again block by block, with its CI run repeated on a clean clone and
short simulations of single blocks under the kit's mismatch models. A
finding that belongs to later work stays open with that reason, and its key
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - B1
     - Row att_range took the typical attenuator at every corner. With the
       coupling and load of the corner the largest sampled sigma was
       261.4 LSB at slow_cold, and the search had 0 codes to spare.
     - serious
     - The row takes the generator's noise and the attenuator's coupling,
       load, gate capacitance and OUT bias simulated at its own corner, with
       the DAC on OUT. Then the reach is restored (B2).
     - Row att_range (bench att_range, every corner), and row
       model_att_spare on the model's own search.
     - Fixed. The reach is judged at the corner, and the search ends
       at least 410 codes inside its range at every corner (fast_hot) (att_range, schematic, extracted core). The model's
       own search keeps at least 623 codes (fast_hot) (row model_att_spare, model bench,
       the clean-clone CI run of commit 17e7d22).
   * - B2
     - The generator gain spread by about 4% over mismatch, because R1 was a
       single short rhigh. At slow_cold the largest sampled sigma ran from
       245.2 LSB to 271.2 LSB over 40 samples, and 33 of 40 had no code to
       spare.
     - serious
     - R1 built from units of R2's geometry, so that the gain is a matched
       ratio, and the reach raised until the spread fits.
     - Row att_range_mismatch, 40 samples at slow_cold and fast_cold, each
       with at least 2 codes to spare.
     - Fixed. R1 and R2 are built of one rhigh unit (design notes 2.16),
       the gain spreads by about 0.7% over mismatch, and the generator's
       band follows temperature (design notes 2.17). Row
       att_range_mismatch keeps at least 858 codes to spare over 40 samples at fast_cold and 1263 at slow_cold (the clean-clone CI run of commit 17e7d22).
   * - B3
     - The comparator offset, about 8 mV rms at slow_hot, can pass the 16
       codes of over-range in 0.02% to 0.2% of parts.
     - serious
     - A larger input pair or an offset trim, for at most 5.4 mV.
     - Three sigma of the mismatch bench's offset held by a row.
     - Open, later work on the comparator (signoff/pending
       comparator_offset).
   * - B4
     - The logic draws 204 µW, twenty times the VDDA power, most of it in
       the clock tree.
     - serious
     - Small clock buffers, no balancing of the stopped branch, clock gating
       of registers that load once a conversion.
     - Row on the routed logic's power in conversion.
     - Open, later work on the logic (signoff/pending logic_power_budget).
   * - B5
     - The engine clock runs from reset until CAL_START, 1.34 mW.
     - moderate
     - Engine clock off in every state with nothing to do.
     - Flow prints the power before CAL_START and during calibration.
     - Open, later work on the logic (signoff/pending logic_power_budget).
   * - B6
     - The offset deck records its test input as a threshold when a decision
       is slow.
     - moderate
     - A longer deck, and an unresolved decision that fails.
     - pytest of an unresolved decision; no sample prints a test input.
     - Open, later work on the mismatch bench (signoff/pending
       mismatch_offset_window).
   * - B7
     - COMP_CLK is a synthesised gate that can glitch at the start of cycle 3.
     - moderate
     - COMP_CLK built glitch-free.
     - Flow check of the gate's enable, or a structure that cannot glitch.
     - Open, later work on the logic (signoff/pending comp_clk_glitch_check).
   * - B8
     - The whole-circuit run failed to converge for another set of DC inputs.
     - moderate
     - Settings or circuit that converge for any input in range.
     - Whole circuit with other input sets at typical and slow_cold,
       outside CI.
     - Open, later work on the whole-circuit bench (signoff/pending
       whole_circuit_inputs).
   * - B9
     - The DC inputs of the whole-circuit run sit 0.25 LSB above a
       transition, so a code that reads high cannot be seen.
     - moderate
     - Inputs at the centres of the uncalibrated codes.
     - Project row on the whole-circuit codes.
     - Open, later work on the whole-circuit bench (signoff/pending
       whole_circuit_inputs).
   * - B10
     - The tests do not hold the step that picks each worst figure.
     - moderate
     - Tests of each main() with unequal values in both orders.
     - pytest.
     - Open, later work on the scripts (signoff/pending worst_pick_tests).
   * - B11
     - Neither the model nor the sign-off exercises the sampler's tracking.
     - moderate
     - A coherent-sine run of sampler and DAC on transistors, and the
       model's sampler taken from it.
     - Distortion of the sampled charge at slow_cold.
     - Open, later work on the sampler and the model (signoff/pending
       sampler_tracking).
   * - B12
     - A VALID can follow CAL_START in 3 of 16 start phases.
     - minor
     - State the latency or suppress the strobe.
     - Logic bench with the start phase swept.
     - Open, later work on the logic (signoff/pending valid_after_start).
   * - B13
     - The generator can come up enabled without VDDD.
     - minor
     - A weak VDDH-domain pull-down on the enabled node.
     - Power-up run with VDDD absent at fast_hot.
     - Open, later work on the level shifter (signoff/pending
       gng_power_up).
   * - B14
     - The model bench stopped at two of six crossed corners, where the
       generator's fitted second zero lay outside its plausible range.
     - moderate
     - The fit holds each zero below the density's peak and each pole above
       it (design notes 8.7).
     - make model-crossed, outside CI, recorded in doc/design_notes.rst.
     - Fixed. make model-crossed meets every row of the model at the six
       crossed corners (design notes 5).
   * - B15
     - Documents and comments that were not true, and two scripts that
       import each other.
     - minor
     - Each mended.
     - Read.
     - Open, later work on the documents and scripts (signoff/pending
       review_documents). The comment of the generator's spectrum deck on
       its load is mended.
   * - B16
     - Datasheet section 11 claimed half-LSB settling through 4.9 kΩ a side
       at every corner; the slow corners miss.
     - minor
     - The section names that case as failing.
     - Read.
     - Fixed in the datasheet.

6 Review of the background recalibration plan
=============================================

The plan for background recalibration in idle slots, and the offset and
logic budgets, were reviewed before any work on them, by reading and small
numerical calculations. Background recalibration is later work, so the
findings on it stay open until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - The DAC handed its previous sample back to OUT at the next
       calibration sampling, so a background sample would carry about 0.18
       of the host's VIN.
     - serious
     - The top-plate switches close alone in the high half of cycle 15
       while the drivers hold the mid pattern, so the array holds the same
       charge before every sampling. The attenuator is sized without any
       hand-back.
     - Rows sample_order, drive_order, function and function_typical; the
       model and the charge model of OUT carry no hand-back, and calpath at
       slow_hot checks the charge model. The model recalibration at one idle
       slot in 2 and in 16 belongs to background recalibration.
     - Fixed for the foreground calibration. TOP_RESET from the logic
       closes the top-plate switches in the high half of cycle 15 (design
       notes 4.15 and 4.16). Rows sample_order and drive_order keep
       31.2 ns, and function and function_typical 0 LSB at typical
       (the clean-clone CI run of commit 17e7d22). make calpath at
       slow_hot (commit 0550de7) finds the DAC carrying 0.0027 of the codes
       to OUT, against 0.865 before, and the charge model without hand-back
       within -1.92%. The logic bench checks a reset
       before every sampling. The recalibration cases at one idle slot in 2
       and in 16 stay open with background recalibration.
   * - D2
     - Sigma drifts with temperature between the search and the histogram of
       a long background recalibration.
     - serious
     - The engine counts the outer-interval hits during the histogram too
       and rejects a table whose count is off by more than 0.93%.
     - Logic bench case with sigma stepped by 1% after the search.
     - Open, background recalibration is later work (signoff/pending
       background_recalibration).
   * - D3
     - The logic budget of 50 µW is missed even without the clock tree.
     - serious
     - An unbalanced tree of small buffers, gating of registers that load
       once a conversion, and the engine's inputs held still.
     - Project row on the routed logic's power in conversion.
     - Open, later work on the logic (signoff/pending logic_power_budget).
   * - D4
     - The offset budget's arithmetic was wrong: 16 codes are 24.5 mV at the
       comparator, which allows 5.4 mV rms.
     - serious
     - Sigma at most 5.4 mV, three sigma over 40 samples at most 16.3 mV,
       and a run of at least 200 samples outside CI.
     - Row on the mismatch bench's offset, and the recorded 200-sample run.
     - Open, later work on the comparator (signoff/pending
       comparator_offset).
   * - D5
     - The offset tracker's dead band was wider than its own check.
     - moderate
     - Move at 0.6 of a half-LSB step, and check at 0.30 LSB plus one
       window's drift.
     - Logic bench case with the offset held 0.30 LSB from the correction,
       then ramped by 2 LSB.
     - Open, offset tracking is later work (signoff/pending
       background_recalibration).
