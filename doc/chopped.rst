.. ==============================================================================
.. chopped.rst    chopped gain, offset and current of chopamp
.. ==============================================================================

=======================================
Chopped gain, offset and supply current
=======================================

1 Scope
=======

This sheet gives the figures of the two chopped testbenches of chopamp on the schematic: the gain at a 22 uV and a 1 mV step, the supply current, and the residual offset over 40 mismatch samples at each of tt, ss_hot and ff_cold. It also gives the checks of those figures, the runs at other clk duties, and the two faults that the benches guard, switch_4x and unit_dropped. The block layout is not drawn, so no figure here is after extraction.

2 Testbenches
=============

Both benches feed chopamp from two diode-connected pnp_05v5 junctions (W3p40L3p40) at 2 uA each, biased from their own supply, with the step in series with the junction at inp. clk runs at 40 kHz from the supply with 2 ns edges, each output carries 2 pF, and the outputs join senp and senn. Every transient sets reltol = 1e-5, vntol = 1e-9, abstol = 1e-14, chgtol = 1e-15 and a 200 ns maximum step. Each average spans one chop period, two clk periods, and starts and ends on a rising edge of clk, where ngspice always places a time point. The windows are listed below.

========  ======================  ===================  =====================================================
bench     window                  input                figures
========  ======================  ===================  =====================================================
chop      25 to 75 us             junctions alone      idd_ua, the supply current with the clock path
chop      100 to 150 us           22 uV step at 75 us  gain22_db and step22_mv, against the first window
chop      175 to 225 us           1 mV step at 150 us  gain_db, against the second window
offset    25 to 75 us             junctions alone      offset_uv
offset    100 to 150 us           1 mV step at 75 us   gain_db, the sample's own gain
========  ======================  ===================  =====================================================

offset_uv is the first window's differential output over the same sample's gain, less the difference of the two junctions at the operating point. The junctions alone differ by about 100 uV at 1 sigma, so an offset read against zero would fail the row. The difference is read before the first clock edge because the input switches inject charge into the junctions at every edge, and that charge is the block's own offset. Both benches count the edges of ph1 inside their windows, two in each, so a run in which the divider stopped fails the rows chop_clock and offset_clock.

3 Results
=========

The figures below come from one run, the ``signoff run signoff/chopamp.toml`` of ``.ci/run`` on a fresh clone of commit 819a25a, called the sign-off run below. The chopped rows at the four corners are as follows.

=======  ======  =========  =======  =========  ==================
corner   gain    gain_22uv  current  ph1 edges  offset_nominal
=======  ======  =========  =======  =========  ==================
tt       39.998  39.997     37.37    6          0.0
ss_hot   40.000  39.999     36.72    6          0.0
ff_cold  39.992  39.990     36.44    6          0.0
ff_hot   39.830  39.829     38.93    6          0.0
=======  ======  =========  =======  =========  ==================

Gain is in dB, current in uA, and offset_nominal, the offset of the sample without mismatch, in uV. The limits of the specification are 40 dB +-0.5 dB for both gains, 60 uA for the current and -10 to 10 uV for the offset. current_hot, at ff, 85 degC, 1.98 V and res and cap low, is 51.74 uA.

The offset bench ran 40 mismatch samples at each of tt, ss_hot and ff_cold, and every sample counted four ph1 edges. The mean +- 3 sigma figures are as follows.

=======  ===================  =====================
corner   offset (uV)          gain (dB)
=======  ===================  =====================
tt       -1.04 to 1.13        39.838 to 40.164
ss_hot   -1.96 to 2.06        39.810 to 40.207
ff_cold  -0.84 to 0.89        39.817 to 40.170
=======  ===================  =====================

The offset row holds -10 to 10 uV and the gain_mismatch row 39.5 to 40.5 dB. The 3 sigma offset stays within a fifth of its limit, and the gain within 0.19 dB of 40 dB.

4 Checks of the figures
=======================

The tests ``tests/test_benches.py`` check the figures in three ways.

* An ideal chopped stand-in (``tests/cases/chop_standin.spice``) with a gain of 100 and a +-0.6 V differential square wave on ph1 runs through both benches. The offset bench reads it under 0.1 uV at the input, which is 10 uV at the output, and the chop bench reads 40.000 dB within 0.0008 dB. With its ph1 held, both benches count no ph1 edge.
* An operating point of the schematic at tt gives the ratio of the two tail currents, k = 2.00178. With Rf/Rg = 49, k (1 + Rf/Rg) is 40.008 dB, against 39.998 dB from the chop bench at tt in the sign-off run. The 0.01 dB between them is the finite loop gain.
* The row step22_polarity holds the output move of the +22 uV step positive at every corner. It is 2.157 mV at ff_hot and 2.200 mV at tt.

5 Clock duty
============

The offset bench ran once outside CI with clk at 25 %, 50 % and 75 % duty at tt and ss_hot, 10 mismatch samples each, as ``signoff sim signoff/chopamp.toml offset --schematic --corner tt,ss_hot --samples 10 --at duty=0.25,0.5,0.75``. The figures below are mean +- 3 sigma of the 10 samples.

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

The divider toggles on the rising edge of clk only, so the chopper phases do not follow the duty of clk. The offset of one sample moves by at most 0.01 uV between duties, and the sample without mismatch reads 0.0 uV at every duty.

6 Fault switch_4x
=================

6.1 Fault
---------

The fault draws S1 of CH_in, the ph1 switch from inp to the gate node gap of pair A, with 16 fingers of 5/0.15 um in place of 4. The patch ``tests/faults/switch_4x.patch`` gives CH_in its own copy of the input quad, so CH_fb and CH_out keep theirs. It must break the row offset_nominal, which holds the offset of the sample without mismatch within -10 to 10 uV at every corner. The switch sizes and the non-overlap gap are those of the design.

6.2 Mechanism
-------------

The extra 60 um of S1 draws a charge dQ from the inp side when ph1 rises and returns it when ph1 falls. Three terms reach the gates of pair A. CH_out switches on the delayed phases ph1d and ph2d, 130 to 320 ns after ph1 and ph2, so it demodulates all three with the same sign.

* At the rising edge of ph1, dQ flows through the source resistance Rs while CH_out still stands in ph2. The term is -dQ Rs / T.
* At the falling edge of ph1, a part Qheld of dQ stays on gap for the non-overlap gap t_gap while CH_out still stands in ph1. The term is -(Qheld / Cg) t_gap / T.
* When S4 closes, Qheld drains into inn through Rs, still inside ph1 of CH_out. The term is -Qheld Rs / T.

T is the chop period of 50 us. Pair A runs in weak inversion, so its output follows 2 n Vt tanh(v / (2 n Vt)) of a gate step v. Each term is reduced by this transfer at the amplitude of its step, which is dQ or Qheld over the capacitance of the node that holds it.

While ph1 falls, S1 conducts over the first fraction f = Vov / vdd of the swing, until the gate reaches Vin + Vth. Ron Cg of the wide switch is about 10 ps, against a fall of ph1 of 0.4 to 0.9 ns in the unpatched schematic, so the charge released in that time divides by capacitance and gap takes the share a = Cg / (Cg + Cinp). The gate-side overlap charge of the rest of the swing goes wholly to gap, and the inp-side overlap charge and the body charge go to inp. With Qov the overlap charge of one side, Qch the channel charge and Qbody the body charge of one 20 um switch,

   dQ = 3 (2 Qov + Qch + Qbody)

   Qheld = 3 (Qov (1 - f) + 2 Qov f a + Qch a)

6.3 Hand calculation
--------------------

The charge of one 20 um switch is taken from the Input switch study as follows. The study's figures are for tt and are used at every corner.

=====================================  =====================  ===============================================
quantity                               value                  source
=====================================  =====================  ===============================================
overlap charge of one side, Qov        5.19 fF x vdd          section 6, 18.7 fC for both sides at 1.8 V
channel charge, Qch                    20.76 fF x Vov         section 7, Cox 8.325 fF/um2, 4 x 4.948 x 0.126 um
body charge, Qbody                     7.7 fC                 section 6, 39.5 - 13.1 - 18.7 fC
=====================================  =====================  ===============================================

The other inputs come from an operating point and a 55 us transient of the unpatched schematic at each corner. Each was run as ``ngspice -b probe.sp`` in ``/tmp/switch4x/probe/CORNER``, on the signoff deck of the offset bench with its control block replaced. Rs is Vt / 2 uA. Cg is the gap node, 16 fingers of pair A at their operating-point Cgg plus the overlaps of S1 at 4x and of S4. Cinp is the inp node, the junction's Cpi plus Cgb of the off switch S3 and the overlaps of S1 at 4x and of S3. t_gap is the time from ph1 falling to ph2 rising, both at vdd / 2. 2 n Vt is 2 Id / gm of one finger of pair A. The values and the three terms are given below.

===================================  =======  =======  =======  =======
quantity                             tt       ss_hot   ff_cold  ff_hot
===================================  =======  =======  =======  =======
vdd (V)                              1.800    1.620    1.980    1.980
input common mode Vin (V)            0.698    0.592    0.814    0.592
Vth of S1 (V)                        0.620    0.592    0.649    0.542
Vov = vdd - Vin - Vth (V)            0.483    0.435    0.517    0.846
Rs (kOhm)                            12.93    15.43    10.05    15.43
Cg (fF)                              503      499      517      494
Cinp (fF)                            97       90       108      87
a                                    0.839    0.847    0.828    0.850
dQ (fC)                              109.2    100.7    116.9    137.4
Qheld (fC)                           58.3     52.9     62.7     84.9
Qheld / Cg (mV)                      115.8    106.0    121.2    171.6
t_gap (ns)                           20.98    32.51    13.71    14.66
2 n Vt (mV)                          83.6     95.4     72.0     95.4
rising-edge term, linear (uV)        -28.2    -31.1    -23.5    -42.4
held term, linear (uV)               -48.6    -68.9    -33.2    -50.3
drain term, linear (uV)              -15.1    -16.3    -12.6    -26.2
sum, linear (uV)                     -91.9    -116.3   -69.3    -118.9
sum through pair A (uV)              -65.0    -89.4    -45.1    -77.6
===================================  =======  =======  =======  =======

Through pair A the held charge is the largest term at tt, ss_hot and ff_cold, and the rising-edge term at ff_hot. The prediction for the fault is the sum through pair A.

6.4 Measurement
---------------

The fault entry of ``signoff/chopamp.toml`` runs offset_nominal at the four corners with the patch applied, and the sign-off run counts the fault as caught. The table gives the prediction beside the offset measured in that run.

=======  ============  ============
corner   predicted     measured
=======  ============  ============
tt       -65.0 uV      -60.4 uV
ss_hot   -89.4 uV      -78.2 uV
ff_cold  -45.1 uV      -40.1 uV
ff_hot   -77.6 uV      -71.8 uV
=======  ============  ============

The prediction is 8 to 14 % above the measurement at every corner, and the linear sum 1.5 to 1.7 times above it. The fault breaks offset_nominal at every corner. The plan records -46 uV at tt for the same fault on the first schematic, whose pair A was narrower.

The prediction treats the source as a linear 13 kOhm, which it is not for these charges. At tt the turn-off charge of the wide S1 pulls ej1 down by 0.74 V, after which the junction cuts off and its 2 uA source restores the node. Without the fault each junction dips by 0.33 V at every chopper edge, alike on both sides. An earlier form of the offset bench subtracted the junctions' average over the window, which holds these dips, and it read +71.2 uV for the fault at tt (the same patch, on the tree of commit 3fc403c with that bench not yet committed). The bench now subtracts the junctions' difference at the operating point. The effect of these dips on the offset budget of the plan (section 4.7), which assumes a linear source, was not studied.

7 Fault unit_dropped
====================

The patch ``tests/faults/unit_dropped.patch`` leaves out the Rg unit between fbp and the divider centre, so fbp follows senp through Rf with no current. The fault entry runs the gain row at the four corners. In the sign-off run the fault is caught, and the chop bench read 2.7 dB at tt, 11.3 dB at ss_hot, 29.4 dB at ff_cold and 21.2 dB at ff_hot, far outside 40 dB +-0.5 dB, and the 22 uV step moved the output the wrong way at tt and ff_cold. The benches take the size of each output move for the gains, so that a fault that turns the output the wrong way still prints a figure, and step22_polarity judges the sign.

8 Cost
======

One offset sample of 150 us took 31 to 39 s on one thread, measured from the times of the run folders' files in a run of ``signoff run signoff/chopamp.toml`` on 8 cores of the same benches before commit 819a25a, in which the spec check took 637 s. The times of the whole ``.ci/run`` on this machine and on 2 cores are recorded with each landing.

9 Settling
==========

``design/chopamp/study/chopped_settling.py`` runs the offset bench's circuit at tt with one mismatch sample (seed 1) for 300 us and averages the output over every window of two clk periods that starts on a rising clk edge, input-referred through the gain of 100. Its run ``build/study/chopped_settling/20261223-031545``, with the step moved out of the run, gives -163.843 uV for the window from 0 to 50 us and -108.322 to -108.329 uV for every window from 25 us on. The first window of both benches, from 25 to 75 us, therefore reads within 0.01 uV of the settled value.

Its run ``build/study/chopped_settling/20261223-031418`` puts the 1 mV step at 75 us, 80 us and 87.5 us. Every window from 100 us to 250 us reads 898.562 to 898.566 uV for all three step times, so the offset bench's second window, from 100 to 150 us, does not depend on where in the period the step lands, and it settles within 12.5 us of the step. The window from 225 to 275 us reads 901.9 to 902.1 uV in all three runs, 3.5 uV above the others, although nothing changes at its start. This was not explained. No window of the two benches reaches that late.

10 Not run
==========

Nothing here is after extraction. The chopped benches ran at the four corners only, not at the crossings of the plan. The fault switch_4x was not run with mismatch samples. The settling study ran at tt with one mismatch sample only.
