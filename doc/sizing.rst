.. ==============================================================================
.. sizing.rst    corner-constrained sizing of chopamp and its result
.. ==============================================================================

=================
Sizing of chopamp
=================

1 Scope
=======

This sheet describes ``jalon size chopamp``, the corner-constrained sizing of the chopamp schematic, a change of topology tried for what the first schematic lost at the crossings, the study at seed 7 with 200 trials on that topology, and why the design keeps the first schematic and its sizes for now. The block layout is not drawn, so no figure here is after extraction.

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

The first-stage common-mode loop has no row of the specification. Its limit of 30 deg comes from two points, both at tt with the servo of section 6. Trial 118 of the study of section 7 holds 1.6 deg there and oscillates in the chop bench, while the first sizes hold 22.4 deg and ring for under a microsecond after each clock edge, which the chopped rows pass (section 8). A chip team would ask 45 deg of such a loop, and no point tried by hand reached it without breaking the bias (section 10).

The listed devices are in the space file. Diodes, the start-up leg, the switches and the clock path are left out. The static supply current leaves out the clock path's switching current, under 1 uA in the plan, which the chop bench counts, and the static common-mode error stands for the start-up rows, which the startup bench judges on the chosen point. Optuna's constrained TPE receives one constraint a trial, the sum of the normalised violations, or the least slack where nothing fails. A trial with a failed run carries a violation of 1000.

5 Hand figures and their checks
===============================

sigma(k) is the spread of the tail ratio from the kit's matching constant of nfet_01v8, A/sqrt(W L) per device, over the two sink areas and divided by n Vt of 26 mV, the plan's value at -40 degC. At the plan's sink areas of 860 and 430 um2 it gives 2.29 % at 3 sigma, the plan's 2.3 %.

The first-stage offset at 3 sigma adds in quadrature the differences of pair A, of pair B referred by gmB/gmA, of the folding sources by gmF/gmA and of the NMOS sinks by gmK/gmA, each difference sqrt(2) A/sqrt(W L fingers) with the kit's constant of the device's own model, read from ``models_global.spice``. The gm values are those of the operating point at tt.

The switch criteria take the on-resistance as 1 / gds of the conducting switch group, the junction's source resistance as Vt / 2 uA, the divider's as Rg Rf / (Rg + Rf) from one unit measured in the bench, and the gate capacitance as the cgg of pair A or pair B.

The area estimate adds the generators' footprints. A transistor row grows by one finger pitch a finger, so two drawn pairs of the same device, W and L give each row's fixed part and its area a finger. The divider is drawn as it is. The Miller capacitors are drawn as one common-centroid array of 2 x 4 units, the output quad as it is. CH_in and CH_fb need isolated bodies, which no generator draws yet, so each counts the plan's 1100 um2. The clock path counts 500 um2, what remains of the plan's 2700 um2 for choppers and clock after those two, and routing, rings and pins the plan's 10000 um2.

The phase margin of the first-stage common-mode loop is checked against a second simulation, ``design/chopamp/study/cmfb_ring.py``. It kicks vcmfb with a 20 nA current step at tt in the trial schematic and reads the ring-down of vcmfb as one pair of closed-loop poles. The decrement between the first two peaks of the sign opposite to the first swing gives the damping, and with the ring frequency it gives the crossing frequency and phase margin of a loop with two poles. The first swing is left out because it also carries the direct response to the step. At commit 7c6cdc0 the two methods gave the figures below, on the first sizes with the servo of section 6 and on the sizes of trial 118 with the same servo.

============  ==================  ===================  ==================  ===================
sizes         Tian margin (deg)   ring margin (deg)    Tian crossing       ring crossing
============  ==================  ===================  ==================  ===================
first         22.4                18.2                 2655 kHz            2837 kHz
trial 118     1.6                 1.1                  4127 kHz            4166 kHz
============  ==================  ===================  ==================  ===================

The loop has more than two poles, so the two margins of the first sizes differ by 4.2 deg. ``tests/test_cmfb_ring.py`` runs the comparison on the present sizes and holds the margins within 8 deg and the crossings within 15 %, which a factor of 2 in either figure breaks. It also reads back damped sine waves of known damping, with and without a direct first swing, and fails on a flat response and on a schematic without the probe.

The tests check each hand figure. ``tests/test_size.py`` holds sigma(k) at the plan's areas, the offset of pair A alone and with the folding sources added, the noise efficiency of an ideal bipolar transistor, which must be 1, the switch figures from given gds and cgg, a row estimate against a drawn pair, every limit with a value just past it, the least margin picked in both orders, the Pareto front with unequal points in both orders, and every bad input. ``tests/test_size_study.py`` runs two studies of two trials at tt with one seed and compares their records, a study of two trials at every condition through the command, a front of two points, and one trial at tt against ``signoff sim`` of the noise and loop benches on the schematic that ``make`` builds (section 9).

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

7 Study at seed 7
=================

``jalon size chopamp --seed 7 --trials 200`` ran at commit 7f93d86 on this machine with 8 ngspice runs side by side. It took 4702 s (78.4 minutes, 23.5 s a trial) as a benchmark, not a timed test, and found 91 feasible trials, the first at trial 58. Of the 109 infeasible trials, 11 ended in a run that failed, each a loop that never crossed unity gain within the sweep, and 69 had their worst violation or their failed run at ss_hot_rlow. The best feasible trial is trial 118, with a worst noise of 33.22 nV/rtHz at ss_hot with the input common mode at 0.55 V. The next four feasible trials lie within 0.07 nV/rtHz of it.

8 The chosen point and its sign-off
===================================

Trial 118 was chosen first, and commit fca3636 wrote its sizes to ``design/chopamp/sizes.toml`` with the tried topology. Against the first schematic it widens pair A and pair B to 7.8/1.4 um, lengthens the tail sinks to 3 um, narrows and shortens the folding sources to 1.5/6 um, halves the NMOS sink fingers to 2 at 18 um, widens the CMFB pairs to 3.5/0.5 um with 6 tail fingers, doubles the divider's unit resistance with units of 1 x 40 um, gives the second-stage loads 2/4 um, sets the Miller capacitors to 18.8 um squares and raises the bias resistor to 15 units. Its static margins, from trial 118 of the study, and those of the first schematic, from the first-schematic run of section 6, are as follows.

==============================  ==========================  ==========================
figure                          first schematic             trial 118
==============================  ==========================  ==========================
worst noise                     31.06 nV/rtHz               33.22 nV/rtHz
noise efficiency factor         10.74                       10.72
least phase margin              78.3 deg (ss_hot_rlow)      75.4 deg (ss_hot_rlow)
least common-mode phase margin  64.0 deg (ss_hot_rlow)      71.0 deg (ff_hot)
least DC loop gain              41.0 dB (ss_hot_rlow)       50.7 dB (ss_hot_rlow)
least saturation margin         -151.6 mV (xms1, ff_hot)    56.5 mV (xmkn, ff_cold)
worst output common-mode error  77.8 mV (ff_hot)            16.9 mV (ss, -40 degC, 0.85 V)
static current at the hot case  51.70 uA                    44.09 uA
sigma(k)                        0.722 %                     0.589 %
first-stage offset, 3 sigma     2.76 mV                     2.38 mV
area estimate                   not formed                  32850 um2
==============================  ==========================  ==========================

The hot case is ff, 85 degC, 1.98 V with low resistance, the condition of current_hot. The area of the first schematic is not formed, because its servo lacks parts that the estimate of the tried topology counts.

The sign-off of commit fca3636, ``.ci/run`` on a fresh clone on six of the eight cores, passed its tests and the primitives' sign-off, and its chop bench then read the gains below. It was stopped there, because its startup runs had each taken over 8 minutes of one core, where those of the first schematic take about 78 s, so the run could not end within the CI budget.

=======  ========  ==========  =========  ==========
corner   gain_db   gain22_db   step22_mv  idd_ua
=======  ========  ==========  =========  ==========
tt       40.003    40.002      2.200      32.12
ss_hot   35.005    35.108      1.253      35.33
ff_cold  40.002    not read    not read   31.49
ff_hot   39.985    not read    not read   33.57
=======  ========  ==========  =========  ==========

At ss_hot the chopped gain misses the specification's 39.5 dB by 4.5 dB, and the supply current stands 3.4 uA above the static 31.9 uA of the trial, which points to a dynamic fault of the chopped loop that the static trial cannot see. The same chop and startup benches on the tried topology at the first sizes also ran well past the first schematic's times before they were stopped, unread. The design therefore keeps the first schematic's template and sizes, and ``jalon:size-optuna`` stays on the pending list until the chopped figures, or a static figure that predicts them, join the constraints.

9 Checks against signoff
========================

``tests/test_size_study.py`` runs one trial at tt on the sizes of ``sizes.toml`` and ``signoff sim`` of the noise and loop benches at tt on the schematic that ``make`` builds, finger by finger. It holds the noise within 0.2 %, both phase margins within 0.2 deg, the loop gain at 100 Hz within 0.1 dB, the unity-gain frequency within 1 % and the static current within 0.1 %.

10 Open points
==============

* The trial runs the phase low alone. Both phases agree to the printed digits in the loop bench at tt, and the sign-off benches judge both.
* cm_edges, tt at 0.55 and 0.85 V, is not a condition of the space, so R29 stays open (``jalon:study-crossings``).
* No front of NSGA-II was run beyond the two points of its test.
* The chopped gain, offset and start-up figures are not constraints of a trial, and the study's best point failed the chopped gain at ss_hot.
* A trial whose loop never crosses unity gain fails as a run, and so gives the sampler no figures to learn from.
