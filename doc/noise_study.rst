.. ==============================================================================
.. noise_study.rst    chopped noise of chopamp, folded and simulated
.. ==============================================================================

=====================
Chopped noise study
=====================

1 Scope
=======

ngspice has no periodic noise analysis, so the chopped noise of chopamp is found in two independent ways, as section 6 of the plan asks. The first folds the static .noise spectrum of each source by where the source sits, and gives the stretch row lf_noise. The second runs the chopped block in a transient with a noise source sized from .noise and placed after CH_in. Both run on the schematic of ``sizes.toml``. The block layout is not drawn, so no figure here is after extraction.

2 Folding
=========

The bench ``benches/lfnoise.sp`` runs the static case of the noise bench in each chopper phase, with the ideal source at the junctions' common mode. Each phase gets two .noise runs that keep every device's share: the baseband from 0.05 to 20 Hz at 10 points a decade, and the odd harmonics of the 20 kHz chop frequency from the 1st to the 99th. The post script ``benches/lfnoise.py`` then sorts the sources by place. The first stage between CH_in, CH_fb and CH_out (the pairs, the tails, the folded cascode and the first-stage CMFB) is moved by the choppers. Every other source (CH_in, CH_fb and CH_out themselves, the divider, the second stage, the servo, the bias, the clock path and the bench's own parts) reaches the baseband unmoved. A device that neither list names stops the script, as does a sum of the devices' shares that misses ngspice's total by more than 2 %.

The chopped part, referred to the input by the static gain at each harmonic, folds to baseband as the sum over odd k of 8 / (pi^2 k^2) S(k fch), and the weight left after the 99th harmonic takes the density of the 99th, so that a white spectrum folds to itself. The unmoved part is added at each baseband frequency. vn_lf_uvrms is the root of the integral of that baseband density from 0.1 to 10 Hz, each grid step taken as a power law. The script prints it for both phases, and then the figures of the worse phase: vn_lf_uvrms, the baseband density at 10 Hz, the folded chopped density alone and the static density at 20 kHz of the noise row. The figures come from the static spectrum, as a line of the script's output says.

``tests/test_noise_fold.py`` folds a white spectrum, which must come back unchanged, and a 1/f spectrum with a 200 Hz corner against its closed form W (1 + 7 zeta(3) fc / (pi^2 fch)). It also integrates white and 1/f densities against their closed forms, picks the worse phase in both orders, and fails on an unknown source, a short sum, a spectrum that does not reach a harmonic and garbled or missing raw files.

``signoff sim signoff/chopamp.toml lfnoise --schematic`` at commit c402a24 gave the figures below. Both phases gave the same figures, as the static circuit is symmetric in its phases.

=======  ================  ===================  ===================  ========================
corner   vn_lf (uVrms)     baseband (nV/rtHz)   folded (nV/rtHz)     static 20 kHz (nV/rtHz)
=======  ================  ===================  ===================  ========================
tt       0.0873            27.74                27.44                28.12
ss_hot   0.1026            32.60                32.22                32.98
ff_cold  0.0717            22.79                22.56                23.18
ff_hot   0.1019            32.37                32.02                32.77
=======  ================  ===================  ===================  ========================

The stretch row lf_noise holds 0.5 uVrms, and the worst corner, ss_hot, gives a fifth of it. The baseband density lies 1 % to 2 % under the static density at 20 kHz. The chopped sources fold to a density a little under their static value at 20 kHz, which still holds some 1/f. The unmoved sources, 3.2 to 5.0 nV/rtHz, add 0.2 to 0.4 nV/rtHz to the folded density.

3 The noise source
==================

``design/chopamp/study/trnoise.py fit`` runs .noise of the same static case at tt in the phase low from 0.5 Hz to 1 MHz, keeps the chopped sources, and fits their input-referred density from 1 Hz to 100 kHz as W + A / f^alpha, by least squares on the relative error, with alpha searched from 0.8 to 1.6 in steps of 0.005. It writes the fit, the source sized from it and the .noise spectrum to ``design/chopamp/study/trnoise.toml``. The run ``build/study/trnoise/20261223-224449`` at commit c402a24 gave the figures below.

=======================  ======================  ==========================================
quantity                 value                   use
=======================  ======================  ==========================================
white level W            25.645 nV/rtHz          white part
flicker term A           4.934e-12 V^2/Hz        density of the 1/f part at 1 Hz
exponent alpha           1.075                   slope of the 1/f part
corner                   4025 Hz                 where the two parts are equal
worst fit error          5.3 %                   from 1 Hz to 100 kHz
na                       40.55 uV rms            white samples every nt
nt                       200 ns                  sample time
namp                     2.365 uV                deviation of the Kasdin sequence
=======================  ======================  ==========================================

A fixed 1/f slope of 1 left the fit up to 30 % off in its band, since the kit's flicker noise falls a little faster than 1/f. The source's white samples have a one-sided density of 2 na^2 nt, and a Kasdin sequence of deviation namp a sample has 2 namp^2 nt (2 pi f nt)^-alpha below 1 / nt, which ``tests/test_trnoise.py`` holds against the fit by hand.

An ngspice trnoise source with these four figures was run alone into a resistor for four runs of 0.25 s, and its Welch spectrum agreed with the .noise spectrum within 5.0 % in five bands from 1 kHz to 100 kHz (run ``build/study/trnoise/20261223-225337`` at commit 82a5427). The same runs gave different samples each time. ngspice 45 here gives a trnoise source a new random sequence on every run whatever rndseed, setseed or ``.options seed`` say, which a deck alone into a resistor showed in repeated runs. The study therefore draws the same sequence that trnoise would draw, white samples of rms na every nt and a Kasdin 1/f^alpha sequence of deviation namp, from numpy with a fixed seed, and feeds it to ngspice through a PWL source, which puts a breakpoint on every sample as trnoise does.

``trnoise.py check`` holds that sequence, 1 s at seed 7, against the .noise spectrum in five bands from 1 kHz to 100 kHz, each within 10 %, and runs 2 ms of it through ngspice to show that the PWL source gives the samples back. The run ``build/study/trnoise/20261223-225613`` gave a worst band of 2.2 % and a largest difference through ngspice of 2.1e-8 of the sequence's rms. ``tests/test_trnoise.py`` runs the same check, a source twice as strong that must fail it, the same seed twice, and the pass-through.

4 Chopped transient
===================

The study netlist is the schematic with the source in series between CH_in's output and pair A's gate, inside the chopped domain. It runs the chop bench's circuit at tt with the junctions alone at the input, for 0.5 ms of settling and 300 chop periods, on one thread, with the sequence of seed 7. The transient holds no device noise, so the record shows how the choppers move the first stage's own noise and nothing else. ``trnoise.py analyse`` takes the differential output after the settling at the run's own 200 ns step, divides it by the chopped gain at tt, 40.006 dB from the chop bench, and averages a Welch spectrum of 2 ms Hann segments from 500 Hz to 5 kHz, under the chop frequency and above the lowest frequency that 15 ms of record resolve. The spread is the standard error of that band mean over the 7 whole segments that do not overlap.

The run ``build/study/trnoise/20261223-225619`` was made with the tree of commit 2141d82 and took 3998 s on one core, and ``trnoise.py analyse`` at commit a16e5b1 and after read it. The two results are below, both at the input and for the chopped sources alone.

==============================  ===========================  ==============================
method                          baseband density (nV/rtHz)   0.1 to 10 Hz (uVrms)
==============================  ===========================  ==============================
chopped transient               29.26 +- 3.28                0.0921 +- 0.0103
folding of the same spectrum    27.44                        0.0863
==============================  ===========================  ==============================

The transient gives no frequency under 67 Hz, so its 0.1 to 10 Hz figure takes its baseband density as flat down to 0.1 Hz, which the folding supports, since the chopped 1/f noise sits about the chop frequency. The two methods differ by 1.82 nV/rtHz, 0.55 times the transient's spread. With the unmoved sources of section 2, 4.07 nV/rtHz at tt, added in power, the transient gives 29.54 nV/rtHz against the 27.74 nV/rtHz of the lfnoise bench.

The first reading of this record, by the version of ``analyse`` in the run's own tree, resampled the output to 1 us and counted the spread from the number of overlapping segments and bins. It gave 29.55 +- 1.72 nV/rtHz, which put the folding 1.2 spreads away. Band means of segments that do not overlap scattered far more than that count allows, because neighbouring bins of a Hann window and half-overlapping segments are correlated. Read the same way with segments of 1, 2 and 5 ms and bands from 500 Hz to 5 kHz, 1 to 8 kHz and 2 to 10 kHz, the record gave 27.8 to 33.1 nV/rtHz with standard errors of 0.7 to 3.4 nV/rtHz, so the spread is now taken from the scatter of whole segments.

5 Not run
=========

The folding and the transient run on the schematic alone. The transient ran at tt alone and with one seed, and its record of 300 chop periods leaves a spread of 11 % on the density. The runs with ngspice's own trnoise source could not be repeated, so they are not part of the result. The junctions' own noise is not in the ideal-source figures.
