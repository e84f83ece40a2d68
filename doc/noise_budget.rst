.. ==============================================================================
.. noise_budget.rst    device-by-device noise table of the chopamp schematic
.. ==============================================================================

============
Noise budget
============

1 Scope
=======

This table rebuilds the noise budget of section 4.6 of the jalon-chop architecture from .noise runs of the chopamp schematic, device by device, as finding R2 of the design review of the chopamp plan asks. It gives the input-referred density at 20 kHz of every block of the first stage at tt and ss_hot, and sets it beside the plan's figures. The figure judged by the noise row is the unchopped density at 20 kHz, which chopping moves to baseband. The study runs outside CI.

2 Method
========

Every figure below was printed by one command, run from the repository root with ``PDK_ROOT`` set to the directory that holds the sky130A kit::

   .venv/bin/python design/chopamp/study/noise_table.py

The script fills the schematic from ``sizes.toml`` with the project's generator into its own run folder, writes one ngspice deck for each condition in a folder below it, and runs both decks side by side with ``num_threads=1`` and ``ngbehavior=hsa``, as sign-off does. The decks load the kit from the combined library ``sky130.lib.spice`` with reltol = 1e-5, vntol = 1e-9 and abstol = 1e-14. The two conditions are listed below.

=========  =======  =======  ======  ===================  =========
condition  process  temp     vdd     input common mode    res, cap
=========  =======  =======  ======  ===================  =========
tt         tt       27 degC  1.80 V  0.700 V              nominal
ss_hot     ss       85 degC  1.62 V  0.592 V              high
=========  =======  =======  ======  ===================  =========

The combined library has no section with ss devices and high resistors and capacitors. For ss_hot the deck therefore includes the ss section and then the kit's files ``parameters_res_high.spice`` and ``parameters_cap_high.spice``, which is the order sign-off also uses. A one-off check outside the script, with one divider unit alone at ss and 85 degC, gave 5.54 kOhm with the ss section alone and 6.31 kOhm with the two files after it, so the later values take effect.

Each deck feeds the block as the noise testbench does. The ideal source ``Vsig`` sits in series with inp at the input common mode, inn is held at the same voltage, the outputs are joined to senp and senn, and each output carries 2 pF. The deck runs ``noise v(outp, outn) vsig lin 1 20k 20k 1``, where the trailing 1 keeps the contribution of every device, and writes every vector of the spectrum with ``wrdata``. The spectra are densities in V/rtHz.

The script groups the whole-device entries by instance, with the finger suffix and the series-unit suffix removed, and sums them in power. The sub-entries of each device (channel, flicker, gate and series terms) are kept apart for the split of section 3. Each group is divided by the gain onoise/inoise to refer it to the input. The root-sum-square of the groups must equal ngspice's total input noise within 2 %, and a failed run, a missing value or a missing group ends the script with a non-zero exit.

The table used a stand-in for the chopper clock. It is a resistor network that holds ph1 and ph1d at vdd and ph2 and ph2d at vss through 1 Ohm each, with phase tied to vss through 1 kOhm. In a static .noise run the clock only sets which switches conduct, so the table is the case with ph1 asserted. The script writes this stand-in into its run folder when the design has no clock subcircuit. At the time of the run ``design/chopamp/clock.spice`` held the same network, uncommitted, and the script used it.

The figures come from run ``build/study/noise/20261222-185401``, made at commit a7ad174 of the repository. The two runs took 4.1 s (tt) and 4.5 s (ss_hot), 4.5 s in all side by side.

3 Results
=========

The table below gives the input-referred density of each block at 20 kHz in nV/rtHz. Each block is both halves of the differential circuit. The divider and CH_fb terms are already divided by k, because the run refers every source through the gain of the whole block.

===================  ========================================================  ======  ======
block                instances                                                 tt      ss_hot
===================  ========================================================  ======  ======
pair A               xma1, xma2                                                17.43   20.73
pair B               xmb1, xmb2                                                12.31   14.62
folding sources      xmfp, xmfn                                                10.68   12.44
PMOS cascodes        xmcp, xmcn                                                0.59    0.74
NMOS sinks           xmkp, xmkn                                                8.30    9.52
NMOS cascodes        xmnp, xmnn                                                0.16    0.12
CH_in switches       xchin                                                     1.36    1.89
CH_fb switches       xchfb                                                     0.67    0.93
divider Rg           xrg1, xrg2                                                6.55    7.71
divider Rf           xrfp, xrfn                                                0.94    1.11
CMFB                 xmc1 to xmc6, xmcd                                        0.00    0.00
servo                xmsd, xmsp, xmsn, xms1 to xms5                            0.00    0.00
bias                 beta multiplier, start-up, gate lines                     0.00    0.00
others               tail sinks, second stage, CH_out, clock                   0.14    0.20
root-sum-square                                                                26.17   30.90
ngspice total                                                                  26.17   30.90
===================  ========================================================  ======  ======

The root-sum-square of the groups equals ngspice's total to better than 0.001 % at both conditions. The noise row's limit is 35 nV/rtHz, which leaves 11.7 % of margin at ss_hot on the schematic. The noise testbench under sign-off, ``signoff sim signoff/chopamp.toml noise --schematic``, printed 26.182 nV/rtHz at tt and 30.896 nV/rtHz at ss_hot at the earlier commit 7dabf25, with the input common mode taken from the junctions at 0.698 V and 0.592 V. It was not run again for this commit.

CMFB, servo and bias each stay below 0.001 nV/rtHz, because in the symmetric schematic their noise reaches both outputs alike. The tail sinks give less still for the same reason. Mismatch and layout give them a differential share that this table does not hold. Of the others, the second stage gives 0.14 nV/rtHz at tt and 0.20 nV/rtHz at ss_hot, and CH_out under 0.01 nV/rtHz.

The split of pair A by noise source is given below in nV/rtHz. Gate current and series resistance add the rest of the whole-device figure.

===================  ======  ======
pair A               tt      ss_hot
===================  ======  ======
channel thermal      16.90   20.19
flicker              4.27    4.69
whole devices        17.43   20.73
===================  ======  ======

Pair A runs at 6.18 uA per side at tt with a gm/Id of 23.9 1/V, and at 6.15 uA with 21.0 1/V at ss_hot, so it stays in weak inversion. The ratio gmA/gmB is 2.00 at tt and 2.01 at ss_hot.

4 Against the plan
==================

The table below sets the run beside the plan's rows of section 4.6 of the jalon-chop architecture, in nV/rtHz. Where a plan row holds two blocks of section 3, the run figure is their root-sum-square.

========================================  =======  ======  ===========  ==========
plan row                                  plan tt  run tt  plan ss_hot  run ss_hot
========================================  =======  ======  ===========  ==========
pair A, two devices at 6 uA               18.7     17.43   22.0         20.73
pair B, referred by 1/k                   13.2     12.31   15.6         14.62
folding PMOS sources, L 8 um              12       10.68   14           12.44
NMOS cascoded sinks, large area           5        8.30    6            9.53
CH_in, two switches at 1 kOhm             5.8      1.36    6.3          1.89
CH_fb, two switches, referred by 1/k      2.9      0.67    3.2          0.93
divider, referred by 1/k                  9.0      6.61    9.9          7.79
not in the plan                           none     0.61    none         0.76
total                                     28.2     26.17   33.0         30.90
========================================  =======  ======  ===========  ==========

Pair A, pair B, the folding sources and the total lie 6 % to 10 % under the plan. Four rows differ by more than 20 %, and one is new.

* NMOS cascoded sinks, 66 % over at tt and 59 % at ss_hot. The sinks are four fingers of 0.5/15 um at 2.1 uA per side, sized for a vdsat of about 0.35 V at tt so that their gm stays low, but at this current they still give 5.8 nV/rtHz of channel noise and 6.0 nV/rtHz of flicker noise at tt. The plan gives 5 nV/rtHz without a device size. An earlier run of the same script, with six fingers and a cascode gate line at half its present current, gave 7.46 nV/rtHz at tt with the sinks in triode, below the 50 mV saturation margin of section 7 of the architecture, so that lower figure was not kept. An operating point of the present sizes, run outside the script, puts the sinks 89 mV above vdsat at tt and 127 mV at ss_hot.
* CH_in, 77 % under at tt and 70 % at ss_hot. The switches are the 20 um nfet_01v8_lvt devices chosen by the input switch study, at 59 Ohm at tt and 97 Ohm at ss_hot, while the plan's row took the 1 kOhm ceiling of section 4.2.
* CH_fb, 77 % under at tt and 71 % at ss_hot. It uses the same switch as CH_in, at 59 Ohm and 95 Ohm, and counts at half its voltage through k.
* Divider, 27 % under at tt and 21 % at ss_hot. The divider unit is a res_high_po of 2/32 um at 5.40 kOhm at tt and 6.31 kOhm at ss_hot, so Rg//Rf is 5.29 kOhm and 6.18 kOhm per side against the plan's 9.8 kOhm.
* Not in the plan, 0.61 nV/rtHz at tt and 0.76 nV/rtHz at ss_hot. The PMOS cascodes (0.59 and 0.74) and the second stage make up this row, and neither was in the plan's table.

5 The model's channel noise factor
=================================

The hand figures of the plan take the channel noise of a pair device as 4kT gm times 2/3 n. The kit's model (tnoimod = 1) gives more. ``design/chopamp/study/finger_noise.py`` takes the operating point of pair A's first finger in the schematic of ``sizes.toml`` at tt and ss_hot, sets one lone finger of nfet_01v8_lvt to the same gate, drain and source voltages, and reads its drain current noise at 100 MHz, above its flicker corner, through a current-controlled source. It runs the finger of the present sizes, 4.2/1.8 um, and the 4.8/1.5 um finger of the first sizes at the same voltages. The run ``build/study/finger_noise/20261223-225156`` at commit c402a24 gave the figures below.

=========  ==========  =======  =======  =============  =====  ==========
condition  finger      id (uA)  gm (uS)  Sid / 4kT gm   n      2/3 n
=========  ==========  =======  =======  =============  =====  ==========
tt         4.2/1.8 um  0.2886   6.907    1.280          1.62   1.08
tt         4.8/1.5 um  0.3651   8.781    1.267
ss_hot     4.2/1.8 um  0.2877   6.045    1.336          1.54   1.03
ss_hot     4.8/1.5 um  0.3659   7.691    1.320
=========  ==========  =======  =======  =============  =====  ==========

n is Id / (gm Vt) of the schematic's finger. The model's factor is 1.27 to 1.34, 19 % over 2/3 n at tt and 30 % at ss_hot in power, so a hand budget with the textbook factor reads the pairs 8 % to 12 % low in nV/rtHz. Hand checks of the pairs' noise take the model's own factor from this table.

6 Not run
=========

The table holds the ph1 case only. With the stand-in clock the noise testbench also runs one phase twice, so the ph2 case, in which the other two switches of each quad conduct, was not run. The study did not run ff_cold, the crossings, or the input common-mode edges of the noise_cm_low and noise_cm_high rows. It did not run mismatch or extraction, so the CMFB, servo, bias and tail terms carry no differential share. The chopped noise and its folding to baseband belong to the chopped noise study and were not run here. The noise of the junction source is not in the table.
