.. ==============================================================================
.. design_review.rst    findings on the chopamp plan and what covers them
.. ==============================================================================

==================
Design review table
==================

1 Scope
=======

This table carries the findings of the design review of the chopamp plan into the project: R1 to R14 from the first review, R15 to R18 from the second, and R19 to R29 from the review of the changed plan. Each row gives the failing case, its severity, the fix made in the plan, and the test or run that now covers it. A row marked open has no test yet, and its item stays in ``signoff/pending`` under the name given.

2 Findings
==========

The rows follow the review's order of severity.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 1/0.15 um nfet_01v8 input switch has 16 to 20 kOhm at ss_hot, and four such switches alone add about 28 nV/rtHz of input noise.
     - serious
     - Each CH_in and CH_fb switch stays at or under 1 kOhm at every corner and crossing, and the switch terms are in the noise table.
     - informed by the input switch study (``doc/switch_study.rst``), which chose an nfet_01v8_lvt of 20 um with its body at the input node at 356 Ohm worst case over tt, ss_hot and ss_cold; the noise row stays open (``chopamp:spec:noise``)
   * - R2
     - The plan's noise table used textbook values, and the kit's devices give 37 nV/rtHz at tt and 47 at ss_hot with k = 1.
     - serious
     - k = 2 is the baseline, the folding sources are longer, and the table is rebuilt from .noise of each kit device before layout.
     - the noise bench (``benches/noise.sp``) on the schematic gives 30.9 nV/rtHz at ss_hot, 26.2 at tt and 21.4 at ff_cold in ``signoff run signoff/chopamp.toml``; the device table is in ``doc/noise_budget.rst``; extraction stays open (``chopamp:spec:noise``)
   * - R3
     - The constant-gm bias scales current as T/R, so 48 uA nominal becomes 62 to 66 uA hot with low resistors, a case no CI corner holds.
     - serious
     - The crossing ss_hot_rlow is added, the nominal total is held to 42 uA, and the sizing loop checks current there.
     - ``design/chopamp/study/current_crossings.py`` gives a static block current of 46.6 uA at ss_hot_rlow and 53.0 uA at 85 degC, 1.98 V and low resistance, against 38.0 uA at tt from the loop bench; the chopped current row stays open (``chopamp:spec:current``)
   * - R4
     - With small switches the switch_4x fault moves the offset by only 3 to 4 uV, and the charge held on the gates through the gap was not budgeted.
     - serious
     - The held-charge term is budgeted, the gap is fixed on its own merits, and the shift is predicted before the fault is written.
     - open (``jalon:fault-switch_4x``)
   * - R5
     - Chopper crossings drawn as pure mirror images pass through one point on one layer and short inp to inn.
     - serious
     - The second crossing mirrors the first with met1 and met2 exchanged, equal lengths and vias off the axis, and the checker finds shared shapes.
     - ``tests/test_quad.py`` (the pure mirror drawn as a short, crossings 6 nm longer on either net, an extra via, an extra clock crossing, one switch of four times the fingers) and LVS of ``quad`` in ``signoff/prims.toml``; per-path lengths stay open (``jalon:check-crossings``)
   * - R6
     - Pair A at 0.59 V common mode and pair B at 0.75 V see different tail drain voltages, so k and the gain drift by up to 0.74 dB at ss_hot.
     - serious
     - The output common mode is servoed until pair B's source equals pair A's, and the vcm port is dropped.
     - the schematic's servo; the startup bench holds the output common mode within 8.1 mV of the input at every corner, and the current crossings study shows 51 mV at ff, 85 degC, 1.98 V; the gain row stays open (``chopamp:spec:gain``)
   * - R7
     - A small nfet_01v8 switch with its body at vss reaches 0.48 MOhm at 0.82 V, ss and -40 degC, and the gain drops by 0.12 dB.
     - serious
     - A gain-loss criterion of 0.05 dB joins the on-resistance limit, and the input range is the sensor's 0.55 V to 0.85 V.
     - informed by the input switch study (``doc/switch_study.rst``), which gives at most 0.0030 dB of gain loss for the chosen switch at ss_cold and 0.85 V; the block's crossings and gain row stay open (``jalon:study-crossings``, ``chopamp:spec:gain``)
   * - R8
     - A dead bias can still give the start-up measure a value, because an unbiased CMFB lets the output follow vdd through the band.
     - serious
     - Settling is the last exit from the band, two more rows judge the final common mode and current, and the fault startup_dead is added.
     - ``benches/startup.sp`` (settle_us, cm_error_mv, idd_ua) and the fault startup_dead in ``signoff/chopamp.toml``, which fails startup_current at tt and ff_cold; the row stays open until extraction (``chopamp:spec:startup``)
   * - R9
     - With the offset row at tt only, a clock that stalls at ss_hot would pass every other row.
     - serious
     - The offset row runs 40 samples at each corner, within 6 s a sample.
     - open (``chopamp:spec:offset``)
   * - R10
     - Parallel Optuna workers do not repeat for a given seed.
     - minor
     - Trials run one after another and only a trial's corners run side by side.
     - open (``jalon:size-optuna``)
   * - R11
     - A guard ring deleted entirely gives no finding, because the checker judges only a ring it finds.
     - minor
     - A cell that asks for a ring carries a marker, a missing ring is a finding, and the fault ring_missing is added.
     - the ring rules of ``jalon check`` (a ring asked by the ``guard ring`` marker or by ``--ring``, diffusion, li and met1 each one shape with one hole, every device inside the hole), the faults ring_missing and ring_open of ``signoff/prims.toml`` on the signed-off cell pair_ring, and ``tests/test_check_ring.py``
   * - R12
     - The offset bench applied no step, so it could not divide each sample by its own gain, and the start-up measure took any crossing.
     - minor
     - The offset bench ends with a 1 mV step, and start-up settling is the last exit from the band.
     - open (``chopamp:spec:offset``)
   * - R13
     - The pnp model has no process corner, so the cold common mode is 0.818 V at every process, and self-heating at -40 degC is 1.64 uW.
     - minor
     - Section 3.2 of the plan was corrected.
     - none needed
   * - R14
     - The chopped trnoise cross-check needs about 300 periods and 25 minutes, too long for the tests.
     - minor
     - The source-alone trnoise check runs in the tests, and the chopped run is a study recorded apart.
     - open (``jalon:study-trnoise``, ``jalon:study-chopped-noise``)
   * - R15
     - Only the offset row had mismatch samples, so a gain outside +-0.5 dB under mismatch passed, and the offset bench never reported the gain it divided by.
     - serious
     - The locked row gain_mismatch judges the offset bench's per-sample gain over 40 samples at each corner, and the tail sinks are sized from the kit's matching constant.
     - open (``chopamp:spec:gain_mismatch``)
   * - R16
     - A duty error D of the chopper phases leaves Vos (2D - 1) at the output, so 50.11 % duty takes the whole 10 uV.
     - serious
     - clk runs at 40 kHz with any duty from 25 % to 75 % and is divided by two inside the block, and the crossing clk_duty runs the offset bench at both duty edges.
     - ``tests/test_clock.py`` runs the divider alone at clk duties of 25 % and 75 %; at tt both phases are high 49.957 % of the period and differ by 0.01 ns; the offset row stays open (``chopamp:spec:offset``)
   * - R17
     - At ss, 1.62 V, 85 degC and 0.55 V input the pair source sits at about 0.11 V, where the tail sink leaves saturation and the noise rises.
     - serious
     - The crossings cm_low_hot and cm_high_cold are added, and the locked rows noise_cm_low and noise_cm_high hold the noise at both common-mode edges.
     - open (``chopamp:spec:noise_cm_low``, ``chopamp:spec:noise_cm_high``)
   * - R18
     - The worst supply current was checked only at 1.62 V, although bias and clock current rise with vdd.
     - serious
     - The crossing hot_hv_rlow and the locked row current_hot at ff, 85 degC, 1.98 V and low resistance are added, and sizing uses both.
     - open (``chopamp:spec:current_hot``, ``jalon:study-crossings``)
   * - R19
     - The offset and gain_mismatch rows and the switch_4x fault need 240 chopped runs, expected near 12 s each, which the plan's 6 s a sample did not allow.
     - serious
     - The CI budget counts 12 s a sample, one run serves both rows, and every run is single-threaded.
     - open (``chopamp:spec:offset``, ``jalon:fault-switch_4x``)
   * - R20
     - The tail sinks need a 2:1 common-centroid array, which no primitive drew, and the rule that groups on one source have equal counts would flag it.
     - serious
     - DiffPair takes a ratio, writes it as a marker text, and the check holds the finger counts to that ratio with all centroids equal.
     - partly: the ratioed DiffPair, the examples ratio21 and ratio221 signed off in ``signoff/prims.toml``, and the ratio cases of ``tests/cases/pair_checks.toml``; the block's own check is open (``jalon:block-layout``)
   * - R21
     - Holding clk does not choose the state of the divider, so a static bench could judge one phase twice.
     - minor
     - The static benches set the phase by ``.nodeset`` on the labelled divider output and print it, and a test confirms the two phases differ.
     - ``tests/test_benches.py`` (the noise bench on the schematic prints phase_v of 0 V and vdd) and ``tests/test_clock.py`` (a nodeset on phase alone fixes the divider). In the block the operating point needs gmin stepping, which drops a nodeset, so the static benches pull the labelled phase net through 1 kOhm instead
   * - R22
     - A ``.param`` default for vcm cannot follow the temperature, and a later ``.param`` silently wins.
     - minor
     - A negative default selects the junction voltage through a behavioural source, and the bench prints vcm_v.
     - ``tests/test_benches.py`` (vcm = 0.55 prints 0.55, the default prints the junction voltage)
   * - R23
     - The tail sink device was not named, and nfet_01v8_lvt's matching constant would take the k term to 3.7 %.
     - minor
     - The tail sinks are nfet_01v8, at 2.3 % for k at 3 sigma.
     - open (``chopamp:spec:gain_mismatch``)
   * - R24
     - Averaging from the step reads the gain 0.7 % low.
     - minor
     - The offset bench waits one chop period after the step before it averages.
     - open (``chopamp:spec:offset``)
   * - R25
     - Unequal coupling of clk and divider edges onto the inputs leaves about 1 uV per fF of difference.
     - minor
     - The offset budget has a line for it, and the clk route is kept away from the inputs and shielded alike on both sides.
     - open (``jalon:block-layout``)
   * - R26
     - The chop bench still named a 20 kHz clock.
     - minor
     - The chop bench drives clk at 40 kHz.
     - open (``chopamp:spec:gain``); the startup bench already drives clk at 40 kHz
   * - R27
     - Sizing had no constraint on the tail-ratio spread, so it could pick small sinks.
     - minor
     - sigma(k) under 1 % is a sizing constraint.
     - open (``jalon:size-optuna``)
   * - R28
     - The tail sinks with dummies and ring take about 2300 um2, not 1500.
     - minor
     - The area estimate of the plan was corrected.
     - open (``chopamp:spec:area``)
   * - R29
     - At tt, 27 degC and 0.55 V the pair source sits at 0.096 V, lower than at ss_hot.
     - minor
     - cm_edges is named as the tail headroom case and joins the sizing constraints.
     - open (``jalon:study-crossings``, ``jalon:size-optuna``)

3 Cases of the second reading
=============================

A second reading of the plan and the specification raised four cases without simulation. Each held for the plan, and each is the same case as one finding above. The table gives the finding and where the case stands now.

.. list-table::
   :header-rows: 1
   :widths: 8 42 10 40

   * - case
     - failing case
     - finding
     - status
   * - 1
     - The gain rows run one nominal circuit, while the tail-sink mismatch moves k and the offset bench only divides by each sample's gain.
     - R15
     - not built yet: the locked row gain_mismatch waits for the offset bench (``chopamp:spec:gain_mismatch``)
   * - 2
     - A clock duty of 50.11 % leaves the whole 10 uV of offset, and the port gave clk no tolerance.
     - R16
     - not built yet in the offset row: clk is divided by two inside the block, and the divider's duty is tested alone (``chopamp:spec:offset``)
   * - 3
     - The input common-mode edges were forced only at tt, where the tails keep their headroom.
     - R17
     - measured on the schematic: 31.1 nV/rtHz at ss_hot and 0.55 V, 24.8 nV/rtHz at ss, -40 degC and 0.85 V; open until extraction
   * - 4
     - The worst supply current was taken at 1.62 V, although bias and clock current rise with vdd.
     - R18
     - measured on the schematic: 53.0 uA static at ss and 52.5 uA at ff, 85 degC, 1.98 V, low resistance; the chopped current row is not built yet (``chopamp:spec:current_hot``)
