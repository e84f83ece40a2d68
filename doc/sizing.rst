.. ==============================================================================
.. sizing.rst    corner-constrained sizing of chopamp and its result
.. ==============================================================================

=================
Sizing of chopamp
=================

1 Scope
=======

This sheet describes ``jalon size chopamp``, the corner-constrained sizing of the chopamp schematic, the output common-mode servo that replaced the first one, the first-stage common-mode loop that a first study left oscillating, the two studies at seed 7 with 200 trials, and the sizes that the design takes from the second. The block layout is not drawn, so no figure here is after extraction.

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

The first-stage common-mode loop has no node of its own where a probe could sit, so the trial moves the gates of the folding sources xmfp and xmfn onto a node vcmfb_fold and joins it to vcmfb through a Tian probe pair, vcmfb_probe and icmfb_probe. The diode xmcd stays on vcmfb, on the driving side. Two more ac runs then give that loop's return ratio, its phase margin pm_cmfb_deg and its crossing frequency ugf_cmfb_khz. The signed-off schematic carries no probe.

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
first-stage common-mode loop             30 deg or more                       pm_cmfb_deg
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

The first-stage common-mode loop has no row of the specification. Its limit of 30 deg comes from two points, both at tt with the servo of section 6. Trial 118 of the first study of section 8 holds 1.6 deg there and oscillates in the chop bench, while the first sizes hold 22.4 deg and ring for under a microsecond after each clock edge, and pass the chopped rows (sections 6 and 7). A chip team would ask 45 deg of such a loop, and no single trial outside the study reached it without losing 15 dB of DC loop gain (section 7).

The listed devices are in the space file. Diodes, the start-up leg, the switches and the clock path are left out. The static supply current leaves out the clock path's switching current, under 1 uA in the plan, which the chop bench counts, and the static common-mode error stands for the start-up rows, which the startup bench judges on the chosen point. Optuna's constrained TPE receives one constraint a trial, the sum of the normalised violations, or the least slack where nothing fails. A trial with a failed run carries a violation of 1000.

5 Hand figures and their checks
===============================

sigma(k) is the spread of the tail ratio from the kit's matching constant of nfet_01v8, A/sqrt(W L) per device, over the two sink areas and divided by n Vt of 26 mV, the plan's value at -40 degC. At the plan's sink areas of 860 and 430 um2 it gives 2.29 % at 3 sigma, the plan's 2.3 %.

The first-stage offset at 3 sigma adds in quadrature the differences of pair A, of pair B referred by gmB/gmA, of the folding sources by gmF/gmA and of the NMOS sinks by gmK/gmA, each difference sqrt(2) A/sqrt(W L fingers) with the kit's constant of the device's own model, read from ``models_global.spice``. The gm values are those of the operating point at tt.

The switch criteria take the on-resistance as 1 / gds of the conducting switch group, the junction's source resistance as Vt / 2 uA, the divider's as Rg Rf / (Rg + Rf) from one unit measured in the bench, and the gate capacitance as the cgg of pair A or pair B.

The area estimate adds the generators' footprints. A transistor row grows by one finger pitch a finger, so two drawn pairs of the same device, W and L give each row's fixed part and its area a finger. The divider is drawn as it is. The Miller capacitors are drawn as one common-centroid array of 2 x 4 units, the output quad as it is. CH_in and CH_fb need isolated bodies, which no generator draws yet, so each counts the plan's 1100 um2. The clock path counts 2950 um2, the drawn chopclk cell (the clock layout datasheet), and routing, rings and pins the plan's 10000 um2. Both studies of section 8 ran with 500 um2 for the clock path, what remained of the plan's 2700 um2 for choppers and clock after the two quads, so their area figures are 2450 um2 under the present estimate. Trial 142 then estimates 33780 um2 against the specification's 40000 um2.

The phase margin of the first-stage common-mode loop is checked against a second simulation, ``design/chopamp/study/cmfb_ring.py``. It kicks vcmfb with a 20 nA current step at tt in the trial schematic and fits eight damped modes to the first 4 us of the ring-down of vcmfb, resampled every 5 ns, by the matrix pencil method. The ring rides on slower modes of the other loops, which is why its peaks alone are not read. The ringing pair of largest amplitude, a pair whose damping is under 0.707 and whose amplitude is over a twentieth of the largest mode's, is read as the loop's pair of closed-loop poles, and its damping and frequency give the crossing frequency and phase margin of a loop with two poles. A pair damped more would stand for a margin over 65 deg. Run at commit f02d2d5, the two methods gave the figures below, all with the servo of section 6.

============  ==================  ===================  ==================  ===================
sizes         Tian margin (deg)   ring margin (deg)    Tian crossing       ring crossing
============  ==================  ===================  ==================  ===================
first         22.4                26.7                 2655 kHz            2722 kHz
trial 118     1.6                 1.4                  4127 kHz            4168 kHz
trial 142     35.2                33.3                 3625 kHz            3930 kHz
============  ==================  ===================  ==================  ===================

The loop has more than two poles, so the margins differ by up to 4.3 deg and the crossings by up to 8 %. ``tests/test_cmfb_ring.py`` runs the comparison on the present sizes and holds the margins within 8 deg and the crossings within 15 %, which a factor of 2 in either figure breaks. It also reads back damped sine waves of known damping, with a direct first swing and with a slow mode beneath, and fails on a flat response, on one that does not ring and on a schematic without the probe.

The tests check each hand figure. ``tests/test_size.py`` holds sigma(k) at the plan's areas, the offset of pair A alone and with the folding sources added, the noise efficiency of an ideal bipolar transistor, which must be 1, the switch figures from given gds and cgg, a row estimate against a drawn pair, every limit with a value just past it, the least margin picked in both orders, the Pareto front with unequal points in both orders, and every bad input. ``tests/test_size_study.py`` runs two studies of two trials at tt with one seed and compares their records, a study of two trials at every condition through the command, a front of two points, and one trial at tt against ``signoff sim`` of the noise and loop benches on the schematic that ``make`` builds (section 10). ``tests/test_size.py`` also holds the break of the first-stage common-mode loop, which must move the folding-source gates alone and fails on a schematic without them, and that loop's margin just past its limit.

6 The output common-mode servo
==============================

The first schematic drove vcmo, the gate line of the output loads, straight from the drain of the servo PMOS xms1, whose gate sits on pair A's tail node sa at 0.2 to 0.4 V. Its source then sits a threshold above sa while vcmo, one PMOS diode below vdd, follows the supply, so xms1 left saturation on fast devices when hot and the output common mode rose. Two mends were tried.

The first mend folds both pair drains into NMOS diodes, xms4 and xms6, and returns xms1's current to vcmo through the NMOS mirror xms7 and the PMOS mirror xms8 and xms9. It is the template of commit 7f93d86, on which the first study of section 8 ran. Its chop and startup runs at the first sizes ran well past the first schematic's times and were stopped unread, and no study looked further into why.

The servo of the design takes the second mend. Only xms2's side reaches vcmo, through the NMOS mirror xms3, and xms8, a copy of the bias PMOS with half the fingers of the servo tail xms5, sources the half tail current that xms3 sinks at balance. xms1 drains into the NMOS diode xms6. No servo drain follows vcmo and no slow node is added. The servo keeps half of its pair's transconductance, and the output common-mode loop then held 70.8 deg of phase margin or more at the sizing conditions, against 64.0 deg with the first servo. The servo tail doubles to two bias fingers, 1.1 uA more supply current at tt.

The table below gives the static output common-mode error and the least saturation margin of the listed devices at the first sizes with the first servo and with the servo of the design. The first columns come from ``design/chopamp/study/trial_figures.py --revision a7b855f --drop ms7 ms9`` with the sizing code of commit aea0a72, and the second from ``trial_figures.py`` on the tree of commit 37fcb19. Margins are vds - vdsat in mV.

========================  ====================  =====================  =====================  ======================
condition                 first, cm (mV)        first, margin          design, cm (mV)        design, margin
========================  ====================  =====================  =====================  ======================
ff_hot                    77.8                  -151.6 (xms1)          13.6                   75.6 (xmkn)
ff_cold_temp85_vdd1.98    49.2                  -113.7 (xms1)          10.5                   53.7 (xms1)
ss_hot                    9.4                   -18.2 (xmc2)           16.0                   -18.1 (xmc2)
ss_hot_rlow               8.4                   -94.7 (xmc2)           14.9                   -94.6 (xmc2)
ss_hot_temp-40_vcm0.85    17.5                  -1.4 (xmc2)            28.5                   -1.3 (xmc2)
========================  ====================  =====================  =====================  ======================

With the servo of the design, xms1 keeps 53.7 mV of margin at the hot case and the output common mode stays within 28.5 mV of the input at every sizing condition. The margins of xmc2 and the DC loop gain at ss_hot_rlow, 41.0 dB, are those of the first sizes, which the servo does not touch. The DC loop gain is low there because the feedback divider loads the class-A second stage: its gain is close to gm2 times the divider's resistance, which falls with low res_high_po, while the bias current rises as T/R.

``signoff sim signoff/chopamp.toml chop startup --schematic`` on the tree of commit 37fcb19, first sizes with the servo of the design, gave the figures below. Each of the ten runs took under 6 minutes of one core, as those of the first schematic do.

========================  ========  ==========  ==========  ===========  =============  ==========
corner                    gain_db   gain22_db   idd_ua      settle_us    cm_error_mv    step22_mv
========================  ========  ==========  ==========  ===========  =============  ==========
tt                        40.007    40.006      38.445      4.80         8.66           2.2015
ss_hot                    40.020    40.020      37.794      4.32         15.95          2.2051
ff_cold                   39.996    39.995      37.486      5.45         3.42           2.1988
ff_hot                    39.961    39.961      39.950      3.74         13.63          2.1900
ff_cold_temp85_vdd1.98    39.962    39.962      53.141      3.64         10.53          2.1903
========================  ========  ==========  ==========  ===========  =============  ==========

startup_cm_hot is then met by 39.5 mV and startup_cm at ff_hot by 36.4 mV, against 0.7 mV and a miss of 27.9 mV with the first servo.

7 The first-stage common-mode loop
==================================

The sizes of trial 118 of the first study (section 8) missed the chopped gain at ss_hot with either servo. A 60 us run of the chop bench at ss_hot, first sizes against trial 118 with the servo of the design, shows why. With the sizes of trial 118, o1p and o1n swing together by 0.65 V, vcmfb by 0.17 V and the outputs by 90 mV, at about 1 MHz, from the first microsecond to the end of the run. With the first sizes the same nodes ring for about a microsecond after each clock edge and then rest. The first-stage common-mode loop oscillates, and the static trial could not see it, because the operating point settles on the unstable balance.

The trial now probes that loop (section 3). In ``trial_figures.py`` runs with the servo of the design, on the tree of commit 37fcb19, trial 118 holds 1.4 to 7.9 deg of phase margin there at the five conditions with a loop run, and the first sizes 22.1 to 34.1 deg, crossing unity gain at 2.35 to 3.55 MHz. The return ratio of the first sizes at tt has its dominant pole at about 5 kHz on o1p and o1n and a second pole near 150 kHz, and the return from o1 to vcmfb has a notch near 2.5 MHz. Single trials at tt and ff_cold, run with a script outside the repository, moved the margin little with the CMFB pair alone. The CMFB pair at 0.5/3 um gave about 30 deg, 30 um Miller capacitors as well about 35 deg, and half the CMFB tail as well 46 to 50 deg, at the cost of 15 dB of DC loop gain at tt.

8 Studies at seed 7
==================

Two studies ran with ``jalon size chopamp --seed 7 --trials 200`` on this machine, 8 ngspice runs side by side, each as a benchmark and not as a timed test.

The first ran at commit 7f93d86, with the servo folded through two mirrors and without the probe of the first-stage common-mode loop. It took 4702 s (78.4 minutes, 23.5 s a trial) and found 91 feasible trials, the first at trial 58. The best was trial 118, with a worst noise of 33.22 nV/rtHz at ss_hot with the input common mode at 0.55 V. Commit fca3636 took its sizes, and its sign-off read a chopped gain of 35.005 dB at ss_hot, against the specification's 39.5 dB, with the supply current 3.4 uA above the static figure. Its startup runs each took over 8 minutes of one core and the run was stopped. Section 7 gives the cause.

The second ran on the tree of commit 37fcb19, with the servo of the design and the first-stage common-mode loop held to 30 deg. It took 5496 s (91.6 minutes, 27.5 s a trial), with two ring-down runs of one core each sharing the machine for some minutes. It found 47 feasible trials, the first at trial 126. Of the 153 infeasible trials, 5 ended in a run whose loop never crossed unity gain within the sweep, 89 had their worst violation at ss_hot_rlow, and the worst violations were the DC loop gain in 70 trials, the noise at 0.55 V in 27, the first-stage common-mode margin in 14 and the output common-mode margin in 14. The best feasible trial is trial 142, with a worst noise of 33.18 nV/rtHz at ss_hot with the input common mode at 0.55 V. The next feasible trial, 184, gives 34.23 nV/rtHz.

9 The chosen point and its sign-off
===================================

Commit 967f371 writes the sizes of trial 142 to ``design/chopamp/sizes.toml``. Against the first sizes it narrows and lengthens the pairs to 4.2/1.8 um with k = 4, so that pair B keeps 4 fingers and the divider 24 units of 1 x 44 um a side, widens the tail sinks to 15/1.5 um, makes the folding sources 1.0/4 um, shortens the PMOS cascode reference to 1 um, lengthens the NMOS cascode reference to 18 um, gives the NMOS sinks 2 fingers at 14 um, shortens the CMFB pairs to 0.5 um, gives the second stage 8 fingers with loads of 2.5/7 um, sets the Miller capacitors to 27.2 um squares, lengthens the servo pair to 2.5 um and raises the bias resistor to 16 units.

The static margins of the chosen point come from ``design/chopamp/study/trial_figures.py`` on the tree of commit 967f371, and those of the first schematic from the run of section 6 at a7b855f. The first-stage common-mode margin of the first sizes is that of the servo of the design (section 7), since the first schematic was not run with the probe.

==================================  ==========================  ==========================
figure                              first schematic             trial 142
==================================  ==========================  ==========================
worst noise                         31.06 nV/rtHz               33.18 nV/rtHz
noise efficiency factor             10.74                       9.98
least phase margin                  78.3 deg (ss_hot_rlow)      85.6 deg (ss_hot_rlow)
least common-mode phase margin      64.0 deg (ss_hot_rlow)      72.0 deg (ff_cold)
least first-stage CM phase margin   22.1 deg (ff_cold)          34.0 deg (ff_cold)
least DC loop gain                  41.0 dB (ss_hot_rlow)       50.3 dB (ss_hot_rlow)
least saturation margin             -151.6 mV (xms1, ff_hot)    57.8 mV (xmnn, hot_hv_ss)
worst output common-mode error      77.8 mV (ff_hot)            28.8 mV (ss, -40 degC, 0.85 V)
static current at the hot case      51.70 uA                    38.55 uA
sigma(k)                            0.722 %                     0.878 %
first-stage offset, 3 sigma         2.76 mV                     2.83 mV
area estimate                       not formed                  31330 um2
==================================  ==========================  ==========================

The hot case is ff, 85 degC, 1.98 V with low resistance, the condition of current_hot. The area of the first schematic is not formed, because the estimate counts the parts of the present servo. The chosen point keeps 1.8 nV/rtHz below the specification's 35 nV/rtHz at its worst condition and 0.3 dB above the 50 dB of DC loop gain at ss_hot_rlow, the two constraints that bound it.

``signoff sim signoff/chopamp.toml chop startup --schematic`` on the tree of commit 967f371 gave the chopped and start-up figures below. Each run took under 7 minutes of one core.

========================  ========  ==========  ==========  ===========  =============  ==========
corner                    gain_db   gain22_db   idd_ua      settle_us    cm_error_mv    step22_mv
========================  ========  ==========  ==========  ===========  =============  ==========
tt                        40.006    40.001      27.840      5.59         3.62           2.2001
ss_hot                    40.021    40.017      27.715      5.01         9.56           2.2043
ff_cold                   39.999    39.992      27.224      6.26         0.06           2.1979
ff_hot                    39.952    39.948      29.304      4.52         20.80          2.1869
ff_cold_temp85_vdd1.98    39.951    39.948      38.608      4.37         19.17          2.1868
========================  ========  ==========  ==========  ===========  =============  ==========

startup_cm_hot is met by 30.8 mV and startup_cm at ff_hot by 29.2 mV.

The first sign-off of the chosen point, in ``.ci/run`` on a fresh clone of commit e2391dc, ended in error because offset sample 32 at ss_hot did not finish within the 30 minutes that ``signoff`` gives a run. Its operating point failed in Newton, in gmin stepping and in source stepping, and the transient operating point that ngspice tries last did not end. The nodes left moving were those of the divider's latches in the clock path, which has two stable states at the operating point. The same deck finished in under 30 s with the divider's output held by ``.ic v(xdut.phase) = 0``, and gave the same offset, -0.186 uV, with phase held at vdd. The chop and offset benches now hold phase so, and the hold is released at the first time point. The start-up bench ramps the supply from 0 V with ``uic`` and needs no hold.

``signoff run signoff/chopamp.toml`` on the tree of commit 8260888, with the hold, met every row on the schematic, and its four faults were caught. The spec group took 709 s and the faults 256 s on 8 cores. The figures that the sizing does not hold are below, and the chopped and start-up figures are those of the table above to the printed digits.

==============================  ===============================  ======================
row                             worst on the schematic           where
==============================  ===============================  ======================
noise                           32.98 nV/rtHz                    ss_hot
noise_cm_low                    33.17 nV/rtHz                    ss_hot, 0.55 V
noise_cm_high                   26.64 nV/rtHz                    ss, -40 degC, 0.85 V
phase_margin                    86.0 deg                         ff_cold
cm_phase_margin                 72.0 deg                         ff_cold
offset_corners                  -1.59 to 1.49 uV                 ss_hot
gain_mismatch_corners           39.75 to 40.35 dB                ss_hot
psrr, a stretch row             60.44 dB                         ss_hot
==============================  ===============================  ======================

The offset and gain spreads are mean +- 3 sigma of 40 mismatch samples. The gain comes closest to a limit, 0.15 dB inside 40.5 dB at ss_hot.

10 Checks against signoff
=========================

``tests/test_size_study.py`` runs one trial at tt on the sizes of ``sizes.toml`` and ``signoff sim`` of the noise and loop benches at tt on the schematic that ``make`` builds, finger by finger. It holds the noise within 0.2 %, both phase margins within 0.2 deg, the loop gain at 100 Hz within 0.1 dB, the unity-gain frequency within 1 % and the static current within 0.1 %.

11 Open points
=============

* The trial runs the phase low alone. Both phases agree to the printed digits in the loop bench at tt, and the sign-off benches judge both.
* cm_edges, tt at 0.55 and 0.85 V, is not a condition of the space, so R29 stays open (``jalon:study-crossings``).
* No front of NSGA-II was run beyond the two points of its test.
* The chopped gain, offset and start-up figures are not constraints of a trial. The probe of the first-stage common-mode loop stands for the fault that the first study's best point showed, and the chosen point passes the chopped rows in sign-off, but another dynamic fault would again reach sign-off unseen.
* The first-stage common-mode loop is held to 30 deg, below the 45 deg a chip team would ask. The chosen point holds 34.0 deg at ff_cold.
* A trial whose loop never crosses unity gain fails as a run, and so gives the sampler no figures to learn from.
