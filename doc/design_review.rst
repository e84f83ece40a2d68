.. ==============================================================================
.. design_review.rst    findings on the chopamp plan and what covers them
.. ==============================================================================

===================
Design review table
===================

1 Scope
=======

This table carries the findings of the design review of the chopamp plan into the project. R1 to R14 come from the first review, R15 to R18 from the second, and R19 to R29 from the review of the changed plan. R30 to R36 come from the measurements of the built work, and R37 to R41 from the review of the plan that those measurements changed. R42 to R46 come from the measurements of the chopped benches and the check, and R47 to R52 from the review of the block layout plan. R53 comes from the sizing study. The figures in the failing cases of R42 to R52 are the review's own, measured outside the project, and no run of the project made them. Each row gives the failing case, its severity, the fix made in the plan, and the test or run that now covers it. A row marked open is not yet covered in full, and its item stays in ``signoff/pending`` under the name given.

Each figure from a run of the project names that run. The sign-off run of the schematic at commit 5dd60eb is ``signoff run signoff/chopamp.toml`` at that commit, with no layout drawn, over the four corners tt, ss_hot, ff_cold and ff_hot. Section 4 gives the figures of that run that no row of the pending list can hold.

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
     - informed by the Input switch study (section 8), which chose an nfet_01v8_lvt of 20 um with its body at the input node at 356 Ohm worst case over tt, ss_hot and ss_cold; the noise row stays open (``chopamp:spec:noise``)
   * - R2
     - The plan's noise table used textbook values, and the kit's devices give 37 nV/rtHz at tt and 47 at ss_hot with k = 1.
     - serious
     - k = 2 is the baseline, the folding sources are longer, and the table is rebuilt from .noise of each kit device before layout.
     - open until extraction (``chopamp:spec:noise``). In the sign-off run of the schematic at commit 5dd60eb the noise bench (``benches/noise.sp``) gives 30.897 nV/rtHz at ss_hot, 30.687 at ff_hot, 26.170 at tt and 21.313 at ff_cold, against the specification's 35 nV/rtHz. The device-by-device table is in the Noise budget (section 3).
   * - R3
     - The constant-gm bias scales current as T/R, so 48 uA nominal becomes 62 to 66 uA hot with low resistors, a case no CI corner holds.
     - serious
     - The crossing ss_hot_rlow is added, the nominal total is held to 42 uA, and the sizing loop checks current there.
     - open (``chopamp:spec:current``). ``design/chopamp/study/current_crossings.py`` measures the static current at ss_hot_rlow and at hot_hv_rlow, and R18 gives its figures.
   * - R4
     - With small switches the switch_4x fault moves the offset by only 3 to 4 uV, and the charge held on the gates through the gap was not budgeted.
     - serious
     - The held-charge term is budgeted, the gap is fixed on its own merits, and the shift is predicted before the fault is written.
     - the fault switch_4x in ``signoff/chopamp.toml``, which fails offset_nominal at every corner (-60.4 uV at tt against a prediction of -65.0 uV); the hand calculation and the measurement are in the chopped rows datasheet (Chopped gain, offset and supply current), section 6
   * - R5
     - Chopper crossings drawn as pure mirror images pass through one point on one layer and short inp to inn.
     - serious
     - The second crossing mirrors the first with met1 and met2 exchanged, equal lengths and vias off the axis, and the checker finds shared shapes.
     - ``tests/test_quad.py`` with ``tests/cases/quad_checks.toml`` (the pure mirror drawn as a short, crossings 6 nm longer on either net, paths traded on either net, an extra via, an extra clock crossing, one switch of four times the fingers) and LVS of ``quad`` in ``signoff/prims.toml``
   * - R6
     - Pair A at 0.59 V common mode and pair B at 0.75 V see different tail drain voltages, so k and the gain drift by up to 0.74 dB at ss_hot.
     - serious
     - The output common mode is servoed until pair B's source equals pair A's, and the vcm port is dropped.
     - open (``chopamp:spec:gain``). In the sign-off run of the schematic at commit 5dd60eb the servo holds the output common mode of the startup bench within 9.4292 mV of the input at tt, ss_hot and ff_cold, the worst being ss_hot. R30 gives the case at ff, 85 degC and 1.98 V.
   * - R7
     - A small nfet_01v8 switch with its body at vss reaches 0.48 MOhm at 0.82 V, ss and -40 degC, and the gain drops by 0.12 dB.
     - serious
     - A gain-loss criterion of 0.05 dB joins the on-resistance limit, and the input range is the sensor's 0.55 V to 0.85 V.
     - informed by the Input switch study (section 5), which gives at most 0.0030 dB of gain loss for the chosen switch at ss_cold and 0.85 V; the block's crossings and gain row stay open (``jalon:study-crossings``, ``chopamp:spec:gain``)
   * - R8
     - A dead bias can still give the start-up measure a value, because an unbiased CMFB lets the output follow vdd through the band.
     - serious
     - Settling is the last exit from the band, two more rows judge the final common mode and current, and the fault startup_dead is added.
     - ``benches/startup.sp`` (settle_us, cm_error_mv, idd_ua) and the fault startup_dead in ``signoff/chopamp.toml``, which in the sign-off run of the schematic at commit 5dd60eb fails startup_current at tt and ff_cold. The row stays open until extraction (``chopamp:spec:startup``).
   * - R9
     - With the offset row at tt only, a clock that stalls at ss_hot would pass every other row.
     - serious
     - The offset row runs 40 samples at each corner, within 6 s a sample.
     - ``benches/offset.sp`` on the schematic, 40 samples at each of the four corners, mean +- 3 sigma within -1.97 to 2.07 uV in the sign-off run of commit a032dde (the chopped rows datasheet (Chopped gain, offset and supply current), section 3); extraction stays open (``chopamp:spec:offset``, ``chopamp:spec:offset_corners``)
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
     - ``benches/offset.sp`` on the schematic, 40 samples at each of the four corners, mean +- 3 sigma within -1.97 to 2.07 uV in the sign-off run of commit a032dde (the chopped rows datasheet (Chopped gain, offset and supply current), section 3); extraction stays open (``chopamp:spec:offset``, ``chopamp:spec:offset_corners``)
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
     - ``benches/offset.sp`` prints each sample's gain, and the gain_mismatch row gives 39.81 to 40.21 dB at ss_hot on the schematic (the chopped rows datasheet (Chopped gain, offset and supply current), section 3); extraction stays open (``chopamp:spec:gain_mismatch``)
   * - R16
     - A duty error D of the chopper phases leaves Vos (2D - 1) at the output, so 50.11 % duty takes the whole 10 uV.
     - serious
     - clk runs at 40 kHz with any duty from 25 % to 75 % and is divided by two inside the block, and the crossing clk_duty runs the offset bench at both duty edges.
     - ``tests/test_clock.py`` runs the divider alone at clk duties of 25 % and 75 %; at tt both phases are high 49.957 % of the period and differ by 0.01 ns. The offset bench at 25 %, 50 % and 75 % duty, 10 samples at tt and ss_hot, gives the same offset within 0.01 uV a sample (the chopped rows datasheet (Chopped gain, offset and supply current), section 5); extraction stays open (``chopamp:spec:offset``)
   * - R17
     - At ss, 1.62 V, 85 degC and 0.55 V input the pair source sits at about 0.11 V, where the tail sink leaves saturation and the noise rises.
     - serious
     - The crossings cm_low_hot and cm_high_cold are added, and the locked rows noise_cm_low and noise_cm_high hold the noise at both common-mode edges.
     - open until extraction (``chopamp:spec:noise_cm_low``, ``chopamp:spec:noise_cm_high``). In the sign-off run of the schematic at commit 5dd60eb the noise bench gives 31.064 nV/rtHz at ss_hot with 0.55 V input and 24.759 nV/rtHz at ss, 1.62 V, -40 degC with 0.85 V input.
   * - R18
     - The worst supply current was checked only at 1.62 V, although bias and clock current rise with vdd.
     - serious
     - The crossing hot_hv_rlow and the locked row current_hot at ff, 85 degC, 1.98 V and low resistance are added, and sizing uses both.
     - open (``chopamp:spec:current_hot``, ``chopamp:spec:current``, ``jalon:study-crossings``). The current crossings study, ``.venv/bin/python design/chopamp/study/current_crossings.py`` at commit 5dd60eb in the run folder ``build/study/current``, gives a static block current of 46.1 uA at ss_hot_rlow, and 52.0 uA at ss and 51.7 uA at ff, both at 85 degC, 1.98 V and low resistance, against the specification's 60 uA. The loop bench of the sign-off run of the schematic at commit 5dd60eb gives 36.4 uA to 38.9 uA at the four corners, least at ff_cold and most at ff_hot. All of these are static figures with clk held, so the switching current of the clock path is not in them.
   * - R19
     - The offset and gain_mismatch rows and the switch_4x fault need 240 chopped runs, expected near 12 s each, which the plan's 6 s a sample did not allow.
     - serious
     - The CI budget counts 12 s a sample, one run serves both rows, and every run is single-threaded.
     - one run per sample serves offset and gain_mismatch in ``signoff/chopamp.toml``; a sample takes 31 to 39 s on one thread (the chopped rows datasheet (Chopped gain, offset and supply current), section 8). R39 revises this budget.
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
     - ``benches/offset.sp`` prints each sample's gain, and the gain_mismatch row gives 39.81 to 40.21 dB at ss_hot on the schematic (the chopped rows datasheet (Chopped gain, offset and supply current), section 3); extraction stays open (``chopamp:spec:gain_mismatch``)
   * - R24
     - Averaging from the step reads the gain 0.7 % low.
     - minor
     - The offset bench waits one chop period after the step before it averages.
     - ``benches/offset.sp`` on the schematic, 40 samples at each of the four corners, mean +- 3 sigma within -1.97 to 2.07 uV in the sign-off run of commit a032dde (the chopped rows datasheet (Chopped gain, offset and supply current), section 3); extraction stays open (``chopamp:spec:offset``, ``chopamp:spec:offset_corners``)
   * - R25
     - Unequal coupling of clk and divider edges onto the inputs leaves about 1 uV per fF of difference.
     - minor
     - The offset budget has a line for it, and the clk route is kept away from the inputs and shielded alike on both sides.
     - open (``jalon:block-layout``)
   * - R26
     - The chop bench still named a 20 kHz clock.
     - minor
     - The chop bench drives clk at 40 kHz.
     - ``benches/chop.sp`` drives clk at 40 kHz with 2 ns edges
   * - R27
     - Sizing had no constraint on the tail-ratio spread, so it could pick small sinks.
     - minor
     - sigma(k) under 1 % is a sizing constraint.
     - the sigma(k) constraint of ``jalon size chopamp`` and its hand check at the plan's sink areas in ``tests/test_size.py``; the sizes of trial 142, which the design takes, give 0.878 % (the sizing datasheet, section 9)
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
   * - R30
     - At ff, 85 degC and 1.98 V the PMOS of the output common-mode servo sits 114 mV into triode with low resistance and 152 mV with high resistance, and the output common mode rises well above the input. No CI corner held this case, so the start-up common-mode row never saw it.
     - serious
     - The locked row startup_cm_hot holds the case with low resistance and the fourth corner ff_hot with high resistance, and sizing keeps the servo's saturation margin at both.
     - met on the schematic, extraction open (``chopamp:spec:startup_cm_hot``, ``chopamp:spec:startup_cm``). The servo of the design drives vcmo from xms2's side alone, so that no servo drain follows vcmo, and the sizing holds the servo's saturation margin at both cases (the sizing datasheet, section 6). With the sizes of trial 142, ``signoff sim`` of the startup bench on the tree of commit 967f371 puts the output common mode 19.17 mV from the input at the startup_cm_hot point and 20.80 mV from it at ff_hot (the sizing datasheet, section 9), against 49.290 mV and 77.903 mV in the sign-off run of the schematic at commit 5dd60eb.
   * - R31
     - At ss, 85 degC and 1.62 V with res and cap low the NMOS cascodes have no saturation margin left and the DC loop gain is 41.1 dB. At ss_hot the reference devices of the first-stage CMFB sit 18 mV into triode.
     - serious
     - Sizing holds a saturation margin of 50 mV and a DC loop gain of at least 50 dB at the corners and at these crossings.
     - met at the sizing conditions, crossings outside CI open (``jalon:study-crossings``). The DC loop gain at 1 Hz and the saturation margins are constraints of ``jalon size chopamp`` at the four corners, at ss_hot_rlow and at hot_hv_ss. Trial 142 of the second study at seed 7, which the design takes, gives 50.3 dB at ss_hot_rlow and a least margin of 57.8 mV (xmnn, hot_hv_ss), and xmc2 keeps 103.3 mV or more at ss_hot, against 41.0 dB and -94.7 mV (xmc2) for the first sizes (the sizing datasheet, section 9).
   * - R32
     - A quad with one via of a crossing route removed, or with one switch deleted, is judged clean, and so is a crossing with one segment longer and another shorter by the same amount.
     - serious
     - The generator writes a quad marker, and the check asks for exactly four switches, one connected net for every port, and crossings equal segment by segment.
     - the quad rules of ``jalon check`` and ``tests/cases/quad_checks.toml``: every route via removed on either net of four quads, with and without half dummies, each switch deleted, and paths traded by 6 nm on either net; the landing of every riser now has a via so that the twin is exact
   * - R33
     - The pair generator offers pattern AB and no dummies, and the resistor array draws ratios with no common-centroid order, all of which the check rejects. With two or more odd resistor groups the check allows half a pitch, although one row can do better, as 9 units at 1:1:1 put all three centroids on the centre.
     - minor
     - A generator refuses every option that its check must reject, and the least centroid offset one row allows is computed, reached by the generator and held by the check.
     - the generator cases of ``tests/test_pair.py``, ``tests/test_quad.py``, ``tests/test_resarray.py`` and ``tests/test_ratio.py`` (the least offset against every order of rows up to 9 units), and the least-offset cases of ``tests/test_check_passives.py``. A sweep of 1700 random generator calls (seed 11) outside the repository found two more kinds of cell that a generator drew and its check rejected, gate lengths of an odd number of grid steps and narrow capacitor units of an odd number of steps; the first is now refused and the second drawn on the grid
   * - R34
     - The two crossings of a quad are equal in length but not in extracted capacitance. With the generator of 656e457, the 20/0.15 um quad of CH_in and CH_fb gives out_p 1.9906 fF and out_n 1.8087 fF to ground, 10.1 % apart, in the quad capacitance study run on that commit with the study of f0a342b added (run folder ``build/study/quad_capacitance/20261223-063127`` of that tree).
     - minor
     - The offset budget has a line for it, and every quad is measured after extraction and held within 1 % to ground and 5 % to each clock.
     - the quad capacitance study (``design/chopamp/study/quad_capacitance.py``), recorded in the chopper quad datasheet, section 5. After the mend of the crossing core, its run at commit f0a342b (``build/study/quad_capacitance/20261223-063127``) holds out_p against out_n in every quad the project builds within 0.022 % to ground and 0.000 % to each clock line after extraction.
   * - R35
     - The kit's transistor model gives the input pairs a channel noise of 1.27 to 1.33 times 4kT gm, so a hand budget with textbook factors reads about 24 % below ngspice.
     - minor
     - Hand checks of the noise use the model's own factor.
     - open. The Noise budget (section 3) takes every device's noise from .noise, but the one-finger run that gives the model's factor has not been made, and no item of ``signoff/pending`` holds it.
   * - R36
     - The two sensor junctions alone differ by about 100 uV at 1 sigma, which at 3 sigma is 30 times the offset limit, so an offset read against zero fails.
     - minor
     - The offset bench reads offset_uv against the junction difference.
     - ``benches/offset.sp`` on the schematic, 40 samples at each of the four corners, mean +- 3 sigma within -1.97 to 2.07 uV in the sign-off run of commit a032dde (the chopped rows datasheet (Chopped gain, offset and supply current), section 3); extraction stays open (``chopamp:spec:offset``, ``chopamp:spec:offset_corners``)
   * - R37
     - The transient decks had been moved to reltol = 1e-4 on the strength of one sample. With a 500 ns step one sample then read 40.62 dB and -9.1 uV instead of 39.99 dB and 0.5 uV, and the divider stopped after one toggle on clk edges of 10 ns to 1 us. A stopped clock still prints 39.99 dB and 0 uV.
     - serious
     - The decks fix reltol = 1e-5, chgtol = 1e-15, a 200 ns step and a 2 ns clk edge. Every transient run counts its ph1 edges, and a row on the count fails a stopped clock.
     - ``benches/chop.sp`` and ``benches/offset.sp`` set the tolerances, the 200 ns step and the 2 ns clk edge, and the rows chop_clock and offset_clock hold their ph1 edge counts; ``tests/test_benches.py`` shows a held ph1 counting no edge. The startup bench still drives clk with 5 ns edges and counts no ph1 edges.
   * - R38
     - ngspice's ``meas avg`` was read as ending a window at the first time point after ``to``. A +-1 V square wave averaged over one period reads -3.2 mV with the window 300 ns off a time point, and with the output ripple of a 3 sigma first-stage offset the error reaches 23 uV at the input. R42 corrects the reading, since ``meas avg`` takes only the time points inside its window.
     - serious
     - A window spans two clk periods. Its ends were first placed on corners of the clk source, and that is not safe. ``meas avg`` takes only the time points inside its window, with no interpolation at its ends, and a pulse corner is a time point only to within floating-point residue. R42 replaces the window rule.
     - superseded by R42. Every window average is now an integral over the window divided by its length, and ``tests/test_windows.py`` holds an ideal square wave through each bench's windows.
   * - R39
     - A schematic offset sample took 31 to 39 s, not 16 s, so after extraction the 120 samples need about 110 core-minutes, which is 80 minutes of CI on 2 cores.
     - serious
     - The offset rows run on every core. CI is budgeted on the machine that runs it, 38 minutes on 8 cores, and also timed on 2 cores, and that time is recorded until a shorter sample brings it under the specification's 60 minutes.
     - the offset rows run on every core in ``.ci/run``; the CI times on 8 and on 2 cores are recorded with each landing
   * - R40
     - startup_cm_hot was locked with low resistance, where it passes narrowly, while high resistance fails it, and a row's ``at`` cannot change the resistor corner.
     - serious
     - A fourth corner, ff_hot, runs ff at 1.98 V and 85 degC with res and cap high.
     - every row runs at ff_hot; the static and start-up figures there are given under R30, and with the sizes of trial 142, ``signoff sim`` of the chop bench on the tree of commit 967f371 gives 39.952 dB and 29.304 uA at ff_hot and the startup bench 20.80 mV of common-mode error there (the sizing datasheet, section 9)
   * - R41
     - Whole-period averaging does not remove all of the offset ripple. A first-stage offset of +4.5 mV gives 40.12 dB and -4.4 uV of residual offset, the same three periods later, where the gain budget allowed 0.5 % and the offset budget 1 to 3 uV.
     - serious
     - The gain and offset budgets carry 1.5 % and 4.5 uV for a first-stage offset of 4.5 mV, and sizing holds that offset under 4.5 mV at 3 sigma.
     - the offset and gain_mismatch rows on the schematic, within their limits with the first stage's own offset (the chopped rows datasheet, section 3), and the first-stage offset under 4.5 mV at 3 sigma as a constraint of ``jalon size chopamp``, 2.83 mV at the sizes of trial 142, which the design takes (the sizing datasheet, section 9)
   * - R42
     - R38 had the window rule backwards. ngspice's ``meas avg`` takes only the time points inside its window, with no interpolation at its ends, and a pulse corner is a time point only to within floating-point residue, so a window placed on clk corners is not safe. A +-1 V, 20 kHz square wave averaged over one period reads -6.9 mV over 225 to 275 us and -3.6 uV over 175 to 225 us, with both windows on pulse corners. The settling study of the chopped rows datasheet had read its window from 225 to 275 us 3.5 uV high, with no explanation.
     - serious
     - Every window average is ``meas tran X integ EXPR from=A to=B`` divided by (B - A).
     - every window average of the chop, offset and startup benches and of the chopped settling study is an integral over the window divided by its length. ``tests/test_windows.py`` runs each bench's own window code on an ideal +-0.6 V square wave at every window position the bench uses and at one position off the corners, and holds each under 10 uV at the output. Its ``avg`` case at 225 to 275 us shows the error. The chopped settling study, rerun at commit a032dde with integrals, reads its window from 225 to 275 us with the others (the chopped rows datasheet, section 5).
   * - R43
     - The offset and gain_mismatch rows ran at three of the four corners, with ff_hot left out for CI time, although the specification holds every binding row at every corner and R9 asked for every corner. ff_hot is the fast, hot, high-supply case, where clock charge and well leakage are largest.
     - serious
     - The lock runs both rows at every corner.
     - the lock gives the offset and gain_mismatch rows no corners. ``signoff`` runs the samples of such a row at tt alone, so the project rows offset_corners and gain_mismatch_corners of ``signoff/chopamp.toml`` hold the same limits over 40 samples at each of tt, ss_hot, ff_cold and ff_hot. In the sign-off run of commit a032dde the offset reads -1.97 to 2.07 uV and the gain 39.692 to 40.207 dB, mean +- 3 sigma, the least gain at ff_hot (the chopped rows datasheet, section 3). Open until extraction (``chopamp:spec:offset``, ``chopamp:spec:gain_mismatch``, ``chopamp:spec:offset_corners``, ``chopamp:spec:gain_mismatch_corners``).
   * - R44
     - Twelve one-line changes of the check code pass every check test. Among them, ``count != 4`` turned into ``count < 4`` lets a quad with five switches pass, the tests of dummy pitch and dummy W are dropped, the y coordinate of the centroids is ignored, and the resistor centroid tolerance is set to 4.5 nm.
     - serious
     - Every rule has a case just past its limit and one exactly at an inclusive limit, in both orders where it compares two sides.
     - the cases just past and at each rule's limit in ``tests/test_check_*.py``. Each of the twelve one-line changes is applied to a copy of the check and shown caught (``tests/cases/check_mutations/``).
   * - R45
     - The stand-in tests of the chopped benches pin neither the junction term of offset_uv, nor idd_ua, nor the sign of step22_mv. ``+5*junction_dc`` in place of ``-junction_dc``, a supply current of the wrong sign and an absolute step all pass.
     - minor
     - The stand-ins have unequal junctions, a known supply current and an inverting gain.
     - the stand-ins with unequal junctions, a known supply current and an inverting gain in ``tests/test_benches.py``, each shown to catch its change of the bench (``tests/cases/bench_mutations/``).
   * - R46
     - A 1:2:3 resistor array of 6 units with a unit of the third group moved from the middle to the left end leaves the second group half a pitch off the centre, where one row allows it on the centre, and the check judges it clean.
     - minor
     - Each resistor group is held to the least offset that one row allows for that group.
     - the check holds each resistor group to the least offset one row allows for that group, with the 1:2:3 case in ``tests/test_check_passives.py``.
   * - R47
     - The check takes every net that all fingers share as a source. Pair A and pair B share their drains, so the input pairs give "counts: fingers on source fn differ (gap 16, gbn 8)" and a centroid finding of 10 um, and a 2:2:1:1 marker finds no source with four groups. The divider, with its taps joined inside the cell, reads as one resistor group.
     - serious
     - The marker names each matched set's source net and ratio, and the check judges those sets. The divider is checked with the ends of each group as ports and its taps joined one level up.
     - open (``jalon:check-block-sets``).
   * - R48
     - The schematic has ten diode-connected devices. A diode finger in a row with dummies gives "tied: gate ... is tied to its own drain", a mirrored second-stage row gives counts and centroid findings of up to 21.1 um, and the tail array has five groups where DiffPair takes four.
     - serious
     - A finger with its gate tied to its drain is an active diode. Cells of the row primitive carry a ``row`` marker, under which only the dummy, open, short and grid rules run. DiffPair takes five groups.
     - open (``jalon:check-block-sets``).
   * - R49
     - With the check inside ``make``, the copy of the block for the fault switch_4x cannot be built, because the check rejects a quad with one wide switch, and sign-off counts a failed build as no catch. The fault unit_dropped runs the same risk.
     - serious
     - The check runs in the tests and in ``make check``, never in a target that builds a GDS.
     - open until the faults are caught on the drawn block (``jalon:layout-cells``, ``jalon:block-layout``). The check will run in the tests and in ``make check``, never in a target that builds a GDS.
   * - R50
     - The CI budget took the 20 % cuts off twice. Taken off once, the estimate for CI on 2 cores after extraction is 106 minutes if an extracted sample with resistance and capacitance takes 1.3 times a schematic sample, and 119 minutes at 1.5 times, against CI's hard limit of 120 minutes.
     - serious
     - The budget is restated. Extraction keeps resistance and capacitance only while CI on 2 cores stays under 100 minutes, and takes capacitance alone otherwise.
     - the CI times on 8 and on 2 cores are given in each closing note. With the shortened chopped benches and KLU, ``.ci/run`` on a fresh clone of commit cc040f2 took 53.9 minutes on 2 cores (``taskset -c 0,1``), under the specification's 60 minutes on the schematic, and the item ``jalon:ci-two-core-time`` left the pending list. Extraction will lengthen every sample, so the budget of 13.4 of the plan still decides between "rc" and "c".
   * - R51
     - CapArray refuses two Miller capacitors of one 22.4 um unit each, because two odd groups cannot both take the centre.
     - minor
     - Each capacitor is made of four or more equal units, so the two Miller capacitors are 4 units of 11.2 um each, which draw 1304 um2 together.
     - open (``jalon:layout-cells``, the miller cell).
   * - R52
     - The area table undercounts at the real sizes. The divider at a W of 2 um draws 9984 um2, the tail array 3313 um2 without its ring and each quad with isolated bodies about 1100 um2, so the block comes to about 36000 um2.
     - minor
     - The plan carries the generators' footprints, keeps each cell's area beside its estimate, and sizes with the footprints.
     - open (``jalon:layout-cells``, ``chopamp:spec:area``).
   * - R53
     - The best point of the first sizing study at seed 7 passed every static constraint, yet its chopped gain read 35.005 dB at ss_hot. Its first-stage common-mode loop held 1.4 to 7.9 deg of phase margin and oscillated at about 1 MHz through o1p, o1n and vcmfb, while the static trial settled on the unstable balance. The loop has no row and no bench.
     - serious
     - Each sizing trial breaks the loop between vcmfb and the folding-source gates with a Tian probe and holds its phase margin to 30 deg at every condition with a loop run.
     - the probe and constraint of ``jalon size chopamp``, checked against a ring-down of vcmfb by ``design/chopamp/study/cmfb_ring.py`` and ``tests/test_cmfb_ring.py``. Trial 142, which the design takes, holds 34.0 deg at ff_cold and passes the chopped rows (the sizing datasheet, sections 7 and 9). The 45 deg that such a loop would usually be given is not reached, which the sizing datasheet, section 11, lists.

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
     - measured on the schematic, with the figures under R17, and open until extraction
   * - 4
     - The worst supply current was taken at 1.62 V, although bias and clock current rise with vdd.
     - R18
     - static current measured on the schematic, with the figures under R18. The chopped current row is not built yet (``chopamp:spec:current_hot``).

4 Figures outside the pending list
==================================

The stretch row psrr misses at ff_hot in the sign-off run of the schematic at commit 5dd60eb, with 44.638 dB against the specification's 60 dB. At tt, ss_hot and ff_cold it gives 65.909 to 68.817 dB. Sign-off does not fail a stretch row, so this miss cannot stand in ``signoff/pending`` and is recorded here. The other stretch row, lf_noise, has no bench yet and was not measured.
