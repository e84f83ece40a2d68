.. ==============================================================================
.. sizing.rst    corner-constrained sizing of chopamp and its result
.. ==============================================================================

=======================
Sizing of chopamp
=======================

1 Scope
=======

This sheet describes ``jalon size chopamp``, the corner-constrained sizing of the chopamp schematic, the change of topology that mended what the first schematic lost at the crossings, the study at seed 7 with 200 trials, and the sizes chosen from it. The block layout is not drawn, so no figure here is after extraction.

2 Command
=========

The command draws trial sizes for the design variables of ``design/chopamp/space.toml`` with Optuna's TPE sampler, seeded, and starts from the sizes of ``design/chopamp/sizes.toml``, which it runs as its first trial. Trials run one after another, so that one seed gives one study on any machine. The conditions of a trial run side by side, one ngspice thread each, each in its own run folder under ``build/size/chopamp/runs``, on the cores that the process may use. A failed run's deck and log are kept under ``runs/failed``, because the run folders serve the next trial. A progress bar shows the trials done and the best feasible noise so far.

.. code-block:: text

   .venv/bin/jalon size chopamp --seed 7 --trials 200 [--pareto] [--sizes FILE] [--workers N] [-o DIR]

The command writes the files below into ``build/size/chopamp``.

==================  ===========================================================================================
file                content
==================  ===========================================================================================
trials.csv          every trial, its variables, its figures at each condition, feasible or not, and the reason
best_sizes.toml     the sizes of the feasible trial of least worst-case noise, in the form of sizes.toml
noise.png           the worst-case noise of every trial against its number, with the best feasible so far
pareto.csv          with ``--pareto``, the feasible points of NSGA-II that no other point dominates
pareto.png          with ``--pareto``, that front as noise against current, coloured by area
==================  ===========================================================================================

An unknown block, a trial count under 1, an unreadable or incomplete sizes file, a missing ngspice and a space file that cannot be read each give one line on standard error and exit 2. A trial whose run fails, does not converge or cannot measure a figure is recorded as infeasible with the first such reason and is never dropped. A study with no feasible trial says so and exits 1, and writes no sizes.

3 What a trial runs
===================

Each trial fills the schematic template with the generator that ``make`` uses, with the trial's sizes. For the trial, the generator writes each group of parallel fingers as one kit device with ``m`` set to the finger count, where ``make`` writes one device line a finger. Without mismatch the two give the same operating point, and the merged schematic loads in about a third less time. At tt the merged trial gave 26.1661 nV/rtHz, 80.789 deg and 68.759 deg, the same figures to the printed digits as the finger-by-finger trial. The kit devices then report their group's total gm, gds and cgg, which the hand figures of section 5 use.

The trial bench ``benches/size_trial.sp`` holds the static case of the noise and loop benches, with the junction common mode or a forced one, the Tian probes at senp and senn, and the chopper phase set by the 1 kOhm pull on the divider output. It runs in the phase low only. The sizing runner supplies the models, ``.temp``, vdd, vcm and the divider unit, and the switches ``do_noise`` and ``do_loop`` through ``.csparam``. Every condition runs the operating point, which gives the supply current, the output common-mode error against the input common mode, the saturation margin vds - vdsat of every listed device, and the gm, cgg and gds of the hand figures. Noise gives the input-referred noise at 20 kHz and, as the output noise over the input noise at 10 Hz, the static closed-loop gain, which saves the operating point of an ac run. Loop drives one probe side at a time. The nominal block is symmetric, so the differential and common-mode returns separate as the difference and sum of the two outputs, and two ac runs give both loops where the loop bench needs four. The phase margins at tt, 80.789 and 68.759 deg, equal those of the loop bench at tt in the phase low.

The conditions come from the locked limits file and from the space file. Every row that the trial gives names its corners, all four by default, and its own ``at``, and each distinct condition runs once with the analyses that its rows need. The two crossings of the space file add the cases where the first schematic lost its loop gain and margins. The conditions are listed below.

==========================  ============================  ===========  ===================================
condition                   process, vdd, temp, res       analyses     from
==========================  ============================  ===========  ===================================
tt                          tt, 1.80 V, 27 degC, nominal  noise, loop  every row at the four corners
ss_hot                      ss, 1.62 V, 85 degC, high     noise, loop  every row at the four corners
ff_cold                     ff, 1.98 V, -40 degC, low     noise, loop  every row at the four corners
ff_hot                      ff, 1.98 V, 85 degC, high     noise, loop  every row at the four corners
ss_hot_vcm0.55              ss, 1.62 V, 85 degC, high     noise        noise_cm_low, vcm 0.55 V
ss_hot_temp-40_vcm0.85      ss, 1.62 V, -40 degC, high    noise        noise_cm_high, vcm 0.85 V
ff_cold_temp85_vdd1.98      ff, 1.98 V, 85 degC, low      none         current_hot, startup_cm_hot
ss_hot_rlow                 ss, 1.62 V, 85 degC, low      loop         crossing of the space file
hot_hv_ss                   ss, 1.98 V, 85 degC, low      none         crossing of the space file
==========================  ============================  ===========  ===================================

4 Objective and constraints
===========================

The objective is the worst input noise at 20 kHz over the conditions that run noise. The noise efficiency factor is printed beside it, as the noise over that of one ideal bipolar transistor carrying the whole supply current, sqrt(4 kT Vt / (2 Itot)), so that such a transistor scores 1. Every constraint below holds at every condition that gives its figure, so a row is held at the crossings as well as at its own conditions.

=======================================  ===================================  ======================================
constraint                               limit                                figure
=======================================  ===================================  ======================================
noise rows                               35 nV/rtHz or less                   vn_20k_nv
current rows                             60 uA or less                        static supply current
phase_margin, cm_phase_margin            60 deg or more                       pm_deg, pm_cm_deg
startup_cm, startup_cm_hot               50 mV or less                        static output common-mode error
static closed-loop gain                  39.7 to 40.3 dB                      gain_db
DC loop gain                             50 dB or more                        loop gain at 1 Hz
saturation margin                        50 mV or more on each listed device  least vds - vdsat
CH_in and CH_fb on-resistance            1 kOhm or less                       1 / gds of the switch that is on
gain loss 4 (Ron + Rsource) Cgate fch    0.05 dB or less                      section 5
sigma(k)                                 under 1 %                            section 5
first-stage offset, 3 sigma              under 4.5 mV                         section 5
area estimate                            40000 um2 or less                    section 5
=======================================  ===================================  ======================================

The listed devices are in the space file. Diodes, the start-up leg, the switches and the clock path are left out. The static supply current leaves out the clock path's switching current, under 1 uA in the plan, which the chop bench counts, and the static common-mode error stands for the start-up rows, which the startup bench judges on the chosen point. Optuna's constrained TPE receives one constraint a trial, the sum of the normalised violations, or the least slack where nothing fails. A trial with a failed run carries a violation of 1000.

5 Hand figures and their checks
===============================

sigma(k) is the spread of the tail ratio from the kit's matching constant of nfet_01v8, A/sqrt(W L) per device, over the two sink areas and divided by n Vt of 26 mV, the plan's value at -40 degC. At the plan's sink areas of 860 and 430 um2 it gives 2.29 % at 3 sigma, the plan's 2.3 %.

The first-stage offset at 3 sigma adds in quadrature the differences of pair A, of pair B referred by gmB/gmA, of the folding sources by gmF/gmA and of the NMOS sinks by gmK/gmA, each difference sqrt(2) A/sqrt(W L fingers) with the kit's constant of the device's own model, read from ``models_global.spice``. The gm values are those of the operating point at tt.

The switch criteria take the on-resistance as 1 / gds of the conducting switch group, the junction's source resistance as Vt / 2 uA, the divider's as Rg Rf / (Rg + Rf) from one unit measured in the bench, and the gate capacitance as the cgg of pair A or pair B.

The area estimate adds the generators' footprints. A transistor row grows by one finger pitch a finger, so two drawn pairs of the same device, W and L give each row's fixed part and its area a finger. The divider is drawn as it is. The Miller capacitors are drawn as one common-centroid array of 2 x 4 units, the output quad as it is. CH_in and CH_fb need isolated bodies, which no generator draws yet, so each counts the plan's 1100 um2. The clock path counts 500 um2, what remains of the plan's 2700 um2 for choppers and clock after those two, and routing, rings and pins the plan's 10000 um2.

The tests check each hand figure. ``tests/test_size.py`` holds sigma(k) at the plan's areas, the offset of pair A alone and with the folding sources added, the noise efficiency of an ideal bipolar transistor, which must be 1, the switch figures from given gds and cgg, a row estimate against a drawn pair, every limit with a value just past it, the least margin picked in both orders, the Pareto front with unequal points in both orders, and every bad input. ``tests/test_size_study.py`` runs two studies of two trials at tt with one seed and compares their records, a study of two trials at every condition through the command, a front of two points, and one trial at tt against ``signoff sim`` of the noise and loop benches on the schematic that ``make`` builds (section 9).
