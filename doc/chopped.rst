.. ==============================================================================
.. chopped.rst    chopped gain, offset and current of chopamp
.. ==============================================================================

=======================================
Chopped gain, offset and supply current
=======================================

1 Scope
=======

This sheet gives the figures of the two chopped testbenches of chopamp on the schematic: the gain at a 22 uV and a 1 mV step, the supply current, and the residual offset over 40 mismatch samples at each of the four corners tt, ss_hot, ff_cold and ff_hot. It also gives the checks of those figures, the study of the settling before each window, the choice of solver, the runs at other clk duties, and the two faults that the benches guard, switch_4x and unit_dropped. The block layout is not drawn, so no figure here is after extraction.

2 Testbenches
=============

Both benches feed chopamp from two diode-connected pnp_05v5 junctions (W3p40L3p40) at 2 uA each, biased from their own supply, with the step in series with the junction at inp. clk runs at 40 kHz from the supply with 2 ns edges, each output carries 2 pF, and the outputs join senp and senn. Every transient sets reltol = 1e-5, vntol = 1e-9, abstol = 1e-14, chgtol = 1e-15 and a 200 ns maximum step, and runs the KLU solver (section 6).

Each window spans one chop period, two clk periods. Its average is the integral of the output over the window divided by the window's length. ``meas avg`` is not used, because it takes only the time points inside its window without interpolating at the ends, and a clk corner is a time point only to within floating-point residue. Each window starts 12.5 us, half a clk period, after the start of the run or after the step before it, which the study of section 5 found to be enough. Each step comes at the end of a window. The windows are listed below.

========  ======================  =====================  =====================================================
bench     window                  input                  figures
========  ======================  =====================  =====================================================
chop      12.5 to 62.5 us         junctions alone        idd_ua, the supply current with the clock path
chop      75 to 125 us            22 uV step at 62.5 us  gain22_db and step22_mv, against the first window
chop      137.5 to 187.5 us       1 mV step at 125 us    gain_db, against the second window
offset    12.5 to 62.5 us         junctions alone        offset_uv
offset    75 to 125 us            1 mV step at 62.5 us   gain_db, the sample's own gain
========  ======================  =====================  =====================================================

offset_uv is the first window's differential output over the same sample's gain, less the difference of the two junctions at the operating point. The junctions alone differ by 111 uV at 1 sigma at tt, over the 10 samples of the clock duty run of section 7, so an offset read against zero would fail the row. The difference is read before the first clock edge because the input switches inject charge into the junctions at every edge, and that charge is the block's own offset. Both benches count the edges of ph1 inside their windows, two in each, so a run in which the divider stopped fails the rows chop_clock, offset_clock and offset_nominal_clock.

Both benches hold the divider output phase at 0 V through ``.ic`` while the operating point is found, and release it at the first time point. The divider's latches have two stable states there, and without the hold one mismatch sample at ss_hot, with the sizes of trial 142, failed Newton, gmin and source stepping and then stalled in ngspice's transient operating point (the sizing datasheet, section 9). Which state the divider starts in moves no window figure, because each window spans whole chop periods. That sample read -0.186 uV with phase held at either rail.

3 Results
=========

The figures below come from one run, ``signoff run signoff/chopamp.toml`` on the tree of commit 8260888, with the sizes of trial 142 (the sizing datasheet, section 9), on 8 cores, called the sign-off run below. The chopped rows at the four corners are as follows.

=======  ======  =========  =======  =========  ==================  ===========
corner   gain    gain_22uv  current  ph1 edges  offset_nominal      step22_mv
=======  ======  =========  =======  =========  ==================  ===========
tt       40.006  40.001     27.84    6          -0.00001            2.200
ss_hot   40.021  40.017     27.72    6          -0.00001            2.204
ff_cold  39.999  39.992     27.22    6          -0.00000            2.198
ff_hot   39.952  39.948     29.30    6          -0.00001            2.187
=======  ======  =========  =======  =========  ==================  ===========

Gain is in dB, current in uA, offset_nominal, the offset of the sample without mismatch, in uV, and step22_mv, the output move of the 22 uV step, in mV. The limits of the specification are 40 dB +-0.5 dB for both gains, 60 uA for the current and -10 to 10 uV for the offset. current_hot, at ff, 85 degC, 1.98 V and res and cap low, is 38.61 uA.

The offset bench ran 40 mismatch samples at each of the four corners, and every sample counted four ph1 edges. The locked rows offset and gain_mismatch name no corners, and ``signoff`` runs the samples of such a row at tt alone, so the project rows offset_corners and gain_mismatch_corners hold the same limits over the same 40 samples at every corner. The mean +- 3 sigma figures are as follows.

=======  ===================  =====================
corner   offset (uV)          gain (dB)
=======  ===================  =====================
tt       -1.14 to 1.06        39.810 to 40.247
ss_hot   -1.59 to 1.49        39.751 to 40.350
ff_cold  -1.10 to 0.98        39.803 to 40.247
ff_hot   -0.95 to 0.85        39.757 to 40.186
=======  ===================  =====================

The offset row holds -10 to 10 uV and the gain_mismatch row 39.5 to 40.5 dB. The widest offset is 1.59 uV at ss_hot, 16 % of the limit. The gain comes closest to a limit at ss_hot, 0.15 dB inside 40.5 dB. The tt figures of offset_corners are those of the locked row offset in the same run.

The first schematic, in the sign-off run of ``.ci/run`` on a fresh clone of commit a032dde, read a gain of 39.830 to 40.000 dB with the least at ff_hot, 36.44 to 38.93 uA, current_hot 51.74 uA, offset spreads within -1.97 to 2.07 uV and gain spreads within 39.692 to 40.207 dB.

4 Checks of the figures
=======================

The tests check the window code and the figures of both benches in four ways.

* ``tests/test_windows.py`` reads each bench's window lines, the ``meas integ`` and the division by the window's length, and runs them on an ideal +-0.6 V square wave that turns at every rising clk edge of that bench. Every window the bench uses, and one window moved 3.3 us off the clk corners, must read under 10 uV at the output, which is 0.1 uV at the input. A ``meas avg`` over 225 to 275 us of the same wave must read over 10 uV, so that the test is seen to fail where it should.
* An ideal chopped stand-in (``tests/cases/chop_standin.spice``) with a gain of 100 and a +-0.6 V differential square wave on ph1 runs through both benches. The offset bench reads it under 0.1 uV at the input, and the chop bench reads 40.000 dB within 0.0008 dB. With its ph1 held, both benches count no ph1 edge.
* A stand-in of known figures (``tests/cases/chop_standin_known.spice``) pins the terms that the ideal stand-in leaves at zero. With an own offset of 37 uV and a 0.2 uA load on the inp junction, which parts the junctions by kT/q ln(2 / 1.8) = 2.72 mV, the offset bench must read 37 uV within 0.1 uV. With 43 uA drawn from vdd the chop bench must read idd_ua = 43 uA within 0.01 uA, and with a gain of -100 it must read step22_mv = -2.2 mV. Three changed copies of the benches, ``+5*junction_dc`` in place of ``-junction_dc``, a supply current of the wrong sign and the absolute value of the step, each fail their test (``tests/cases/bench_mutations/``).
* An operating point of the schematic at tt gives the ratio of the two tail currents, k = 2.00178, in the deck of ``test_chopped_gain_against_the_tail_ratio_and_the_divider`` run at commit cc040f2. With Rf/Rg = 49, k (1 + Rf/Rg) is 40.008 dB, against 39.998 dB from the chop bench at tt in the sign-off run of a032dde. The 0.01 dB between them is the finite loop gain. With the sizes of trial 142 (the sizing datasheet, section 9) the same test in ``.ci/run`` at commit 967f371 read k = 4.00306, and with Rf/Rg = 24 that gives 40.007 dB, against 40.006 dB from ``signoff sim`` of the chop bench at tt, and the sign-off run of 8260888 read the same 40.006 dB.

The row step22_polarity holds the output move of the +22 uV step at 1 mV or more at every corner, so that a step that does not move the output fails it. In the sign-off run it is 2.187 mV at ff_hot and 2.200 mV at tt.

5 Settling before the windows
=============================

The study bench ``design/chopamp/study/settling.sp`` has the circuit of the two chopped benches and averages the differential output over one chop period from every half clk period, 0 to 237.5 us, in a run of 287.5 us. Its parameter case places the steps of the benches, with none (0), the offset bench's 1 mV step at 62.5 us (1), the chop bench's 22 uV step alone at 62.5 us (2), and the chop bench's 22 uV step with its 1 mV step at 125 us (3). It runs through ``signoff sim`` with the configuration ``design/chopamp/study/settling.toml``, so that its mismatch samples carry the seeds of the first ten samples of the offset row.

.. code-block:: text

   signoff sim design/chopamp/study/settling.toml settling --schematic --corner tt,ss_hot --samples 10 --at case=0,1,2,3
   .venv/bin/python design/chopamp/study/settling.py

``design/chopamp/study/settling.py`` forms the figures of both benches from windows that start a given time after the start or after the step, and the same figures from windows 100 us later, and prints the worst difference over the ten samples. The study's criteria are 0.05 uV for the offset and 0.01 dB for each gain. The runs were made in ``build/signoff/settling.sim.settling`` on the schematic of commit f0a342b, which commit c5254b4 left unchanged, with the study deck and configuration as committed in c5254b4, and the figures come from ``settling.py`` as committed in a032dde. The runs took 18 minutes on 8 cores. Its worst differences are given below.

=======  ==========  ==========  ===============  ==============  ==============
corner   settling    offset_uv   offset gain_db   chop gain22_db  chop gain_db
=======  ==========  ==========  ===============  ==============  ==============
tt       0 us        -3.3870     -0.1608          -0.1609         -0.2234
tt       12.5 us     -0.0034     0.0001           0.0014          0.0000
tt       25 us       -0.0034     0.0001           0.0013          not run
ss_hot   0 us        -5.7905     -0.2081          -0.2117         -0.3094
ss_hot   12.5 us     0.0062      -0.0001          -0.0033         0.0001
ss_hot   25 us       0.0067      0.0000           -0.0035         not run
=======  ==========  ==========  ===============  ==============  ==============

Offsets are in uV at the input and gains in dB. A window that starts with the run or on the step is outside both criteria at both corners, and a window that starts 12.5 us later is inside them, with at most 0.0062 uV and 0.0033 dB. Both benches were shortened to that settling, the offset bench from 150 to 125 us and the chop bench from 225 to 187.5 us. The chop bench's 1 mV window at 25 us of settling would need its reference window after the end of the 287.5 us run, so it was not formed. The 22 uV gain is the most sensitive figure, because 0.01 dB of its 2.2 mV move is 2.5 uV at the output.

The earlier settling study, ``design/chopamp/study/chopped_settling.py``, runs the offset bench's circuit at tt with one mismatch sample of the kit's tt_mm models (seed 1) for 300 us, with the 1 mV step at 75, 80 or 87.5 us. It averaged its windows with ``meas avg`` and read the window from 225 to 275 us 3.5 uV above the others, input-referred, in all three runs. It now integrates over its windows and averages all eleven windows of the run, where it had dropped the last one. Its run ``build/study/chopped_settling/20261223-074214`` at commit a032dde reads every window from 100 to 250 us within 898.542 to 898.544 uV for all three step times, the window from 225 to 275 us included, so the 3.5 uV was the error of ``meas avg`` at clk corners. The windows at 0 and 25 us read -108.327 and -108.324 uV for this sample.

6 Solver
========

Every deck of the project runs ngspice's KLU solver except the noise bench. The solver was chosen after each deck of an earlier sign-off run, the ``.ci/run`` of a fresh clone of commit c5254b4 with the same benches, ran at tt once as written and once with the solver line changed, with the sign-off run's ``.spiceinit``, one thread each, outside the repository. The offset bench ran its first mismatch sample and the others the sample without mismatch. The pair_offset bench of ``signoff/prims.toml`` ran its first mismatch sample, and ``benches/clock_duty.sp`` ran at a clk duty of 25 % as ``tests/test_clock.py`` fills it. The figures and times are given below.

============  ==========================  ==========================  ========  ===========
bench         figure with KLU             figure with the default     KLU (s)   default (s)
============  ==========================  ==========================  ========  ===========
offset        -0.05038 uV, 39.9351 dB     -0.05034 uV, 39.9351 dB     30.5      35.1
chop          39.998 dB, 37.3691 uA       39.998 dB, 37.3701 uA       48.8      53.3
startup       5.0919 us, 4.4516 mV        5.09186 us, 4.4516 mV       78.1      88.6
loop          80.6153 deg, 182.433 kHz    80.6153 deg, 182.433 kHz    4.3       4.1
psrr          65.9093 dB                  65.9093 dB                  3.5       3.1
pair_offset   0.254497 mV                 0.254497 mV                 0.3       0.2
clock_duty    20.18 ns gap, 203.66 ns     20.18 ns gap, 203.66 ns     11.5      13.9
noise         no figure, error            26.1701 nV/rtHz             2.7       3.0
============  ==========================  ==========================  ========  ===========

Every other figure the decks print agrees within 0.05 %, or within 0.0001 uV for the offset. With KLU the transient benches ran 8 to 17 % faster and the small-signal benches, which take a few seconds, up to 13 % slower, with seven runs sharing the 8 cores. The noise bench runs .noise with KLU but leaves ``inoise_spectrum`` empty, so its figures fail to print and the run ends in an error. It keeps the default solver, with the reason in a comment of the deck.

7 Clock duty
============

The offset bench ran with clk at 25 %, 50 % and 75 % duty at tt and ss_hot, 10 mismatch samples each, as ``signoff sim signoff/chopamp.toml offset --schematic --corner tt,ss_hot --samples 10 --at duty=0.25,0.5,0.75`` on commit c5254b4, in ``build/signoff/chopamp.sim.offset``. It took 5.7 minutes on 8 cores. The figures below are mean +- 3 sigma of the 10 samples.

=======  =====  ===================  ===================
corner   duty   offset (uV)          gain (dB)
=======  =====  ===================  ===================
tt       25 %   -0.94 to 0.73        39.854 to 40.135
tt       50 %   -0.94 to 0.73        39.854 to 40.135
tt       75 %   -0.94 to 0.73        39.854 to 40.135
ss_hot   25 %   -1.68 to 1.20        39.810 to 40.204
ss_hot   50 %   -1.68 to 1.20        39.810 to 40.204
ss_hot   75 %   -1.68 to 1.20        39.810 to 40.204
=======  =====  ===================  ===================

The divider toggles on the rising edge of clk only, so the chopper phases do not follow the duty of clk. The offset of one sample moves by at most 0.0095 uV between duties, and the sample without mismatch reads under 0.01 uV at every duty.

8 Fault switch_4x
=================

8.1 Fault
---------

The fault draws S1 of CH_in, the ph1 switch from inp to the gate node gap of pair A, with 16 fingers of 5/0.15 um in place of 4. The patch ``tests/faults/switch_4x.patch`` gives CH_in its own copy of the input quad, so CH_fb and CH_out keep theirs. It must break the row offset_nominal, which holds the offset of the sample without mismatch within -10 to 10 uV at every corner. The switch sizes and the non-overlap gap are those of the design.

8.2 Mechanism
-------------

The extra 60 um of S1 draws a charge dQ from the inp side when ph1 rises and returns it when ph1 falls. Three terms reach the gates of pair A. CH_out switches on the delayed phases ph1d and ph2d, 203.66 ns after ph1 and ph2 at tt in the clock_duty run of section 6, so it demodulates all three with the same sign.

* At the rising edge of ph1, dQ flows through the source resistance Rs while CH_out still stands in ph2. The term is -dQ Rs / T.
* At the falling edge of ph1, a part Qheld of dQ stays on gap for the non-overlap gap t_gap while CH_out still stands in ph1. The term is -(Qheld / Cg) t_gap / T.
* When S4 closes, Qheld drains into inn through Rs, still inside ph1 of CH_out. The term is -Qheld Rs / T.

T is the chop period of 50 us. Pair A runs in weak inversion, so its output follows 2 n Vt tanh(v / (2 n Vt)) of a gate step v, and each term is reduced by this transfer at the amplitude of its step. All three terms are negative, so the fault moves the offset negative at every corner.

An earlier form of this sheet gave a prediction of each term at each corner. Its operating-point inputs (Cg, Cinp, t_gap, the threshold of S1 and 2 n Vt of pair A) came from a probe deck that was not kept, so the prediction is no longer given. A junction at 2 uA is a linear source resistance only for a charge that moves its node by much less than Vt, and the charge of the wide S1 moves it by far more. The effect of such dips on the offset budget of the plan (section 4.7), which assumes a linear source, was not studied.

8.3 Measurement
---------------

The fault entry of ``signoff/chopamp.toml`` runs offset_nominal at the four corners with the patch applied. In the sign-off run the fault is caught, and the offsets read as follows.

=======  ============  =========
corner   offset (uV)   gain (dB)
=======  ============  =========
tt       -60.34        39.999
ss_hot   -78.16        39.994
ff_cold  -40.10        39.995
ff_hot   -71.74        39.833
=======  ============  =========

The fault moves the offset negative at every corner, as the mechanism above gives, and breaks offset_nominal at every corner by a factor of 4 or more, while the gain stays within 0.01 dB of the unpatched bench. The plan records -46 uV at tt for the same fault on the first schematic, whose pair A was narrower.

9 Fault unit_dropped
====================

The patch ``tests/faults/unit_dropped.patch`` leaves out the Rg unit between fbp and the divider centre. The centre then hangs on the remaining Rg unit alone, no current flows in either half of the divider, and both fb nodes follow their outputs through Rf, so pair B sees the whole output instead of a fiftieth of it. The fault entry runs the gain row at the four corners. In the sign-off run the fault is caught, and the chop bench reads as follows.

=======  =========  ===========  ===========
corner   gain (dB)  gain22 (dB)  step22_mv
=======  =========  ===========  ===========
tt       24.88      41.09        -2.494
ss_hot   23.08      42.05        2.786
ff_cold  27.85      53.69        -10.634
ff_hot   12.84      51.47        8.244
=======  =========  ===========  ===========

The benches take the size of each output move for the gains, so that a fault that turns the output the wrong way still prints a figure, and step22_polarity judges the sign.

The probe deck ``design/chopamp/study/unit_dropped_probe.sp`` shows what the faulty block does. It runs the chop bench's circuit, with its earlier steps at 75 and 150 us, once chopped and twice with clk held low and the chopper phase set low or high by a 1 kOhm pull on the divider output. It ran at tt, and at ff with -40 degC and 1.98 V but typical res and cap, on the tree of commit a032dde with the patch applied and without it, in run folders outside the repository. With the fault the differential output swings 1.45 to 2.17 V peak to peak in every window of every run, chopped or static, and crosses its window mean 71 to 78 times in 50 us, an oscillation of 0.71 to 0.78 MHz, while the window means stay within 30 mV of zero. Without the fault the chopped output ripples by 1.0 to 1.3 mV, the static output holds still, and every run reads 39.99 to 40.00 dB. ``benches/loop.sp`` on the patched schematic of commit f0a342b, whose schematic sources are those of a032dde, gives a phase margin of -81.6 deg at 2.70 MHz at tt, against 80.6 deg at 182 kHz without the patch, so the static loop is unstable with the fault. The gains that the benches read under the fault are averages of an oscillation that does not lock to the chop period, and their size and sign carry no meaning. The sign-off run of commit 819a25a read 2.7 dB at tt with the earlier windows, the sign-off run of a032dde 24.88 dB, and the probe reads 28.58 dB.

10 Cost
=======

One offset sample of the shortened bench at tt (sample 1) took 30.5 s on one thread with KLU, in the solver comparison of section 6. The spec check of the sign-off run of a032dde took 700 s on 8 cores, and the whole ``.ci/run`` of that commit 20.0 minutes. The spec check of the sign-off run of 8260888 took 709 s and its faults 256 s on 8 cores. On 2 cores (``taskset -c 0,1``), ``.ci/run`` on a fresh clone of commit cc040f2, with the same benches, took 53.9 minutes, of which the spec check took 2404 s and the faults 670 s. On 2 cores at commit a16e5b1, with the chopclk sign-off and the lfnoise bench added, ``.ci/run`` on a fresh clone with an empty HOME took 3462 s (57.7 minutes), of which the chopamp spec check took 2491 s and its faults 537 s, while another CI run used the other six cores.

11 Not run
==========

Nothing here is after extraction. The chopped benches ran at the four corners only, not at the crossings of the plan. The fault switch_4x was not run with mismatch samples. The settling study ran at tt and ss_hot with ten mismatch samples, not at ff_cold or ff_hot, and on the first schematic only, not on the sizes of trial 142.
