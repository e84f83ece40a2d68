.. ==============================================================================
.. quad.rst    chopper quad, datasheet and crossing capacitance
.. ==============================================================================

============
Chopper quad
============

1 Scope
=======

ChopperQuad (``jalon/prim/quad.py``) draws the four switches of a chopper in one line, with the two crossing output nets, and writes its own subcircuit. Its example cell ``quad`` (nfet_01v8, 1/0.15 um, one finger, half dummies) is built by ``make prims`` and signed off in ``signoff/prims.toml``, and the chopamp block will use it for CH_in, CH_fb and CH_out. This sheet gives the drawing, the ports, the crossing rule, and the extracted capacitance of the two crossings.

.. code-block:: text

   .venv/bin/jalon prim quad --dev nfet_01v8 --w 1 --l 0.15 --half-dummies

2 Drawing
=========

The switches stand left to right as S1, S3, S4 and S2. S4 and S2 are the mirror images of S3 and S1 about the axis halfway between S3 and S4.

======  =====  ===============  =======
switch  gate   between          place
======  =====  ===============  =======
S1      ph1    in_p and out_p   left, outer
S3      ph2    in_p and out_n   left, inner
S4      ph2    in_n and out_p   right, inner
S2      ph1    in_n and out_n   right, outer
======  =====  ===============  =======

Each switch is one row of ``fingers`` gates of W/fingers by L on shared diffusion, 1.8 um from the next row. Below each row run the met2 source (in) and drain (out) buses and the row's body tap, with a met1 strap and li; above it run the met2 gate buses. ``--half-dummies`` adds (fingers + 1) // 2 dummy gates at each end of every row, tied to the net of the strip beside them. Met2 lines join the ph1 buses of S1 and S2 and the ph2 buses of S3 and S4 above the rows, and the in buses of S1 and S3 (in_p) and of S4 and S2 (in_n). Li straps join the body taps of neighbouring rows. The devices are nfet_01v8, nfet_01v8_lvt or pfet_01v8_lvt, with fingers of at most 5 um. The generator writes the text ``quad`` on the marker layer, and the check then holds the cell to exactly four switches.

3 Ports
=======

The ports are listed in the order of the subcircuit.

=====  =====  ==============================================
port   metal  function
=====  =====  ==============================================
in_p   met2   input, S1 and S3; pin at S1's in bus
in_n   met2   input, S4 and S2; pin at S2's in bus
out_p  met2   output, S1 and S4; pin at S1's out bus
out_n  met2   output, S3 and S2; pin at S2's out bus
ph1    met2   clock of S1 and S2
ph2    met2   clock of S3 and S4
b      met1   body, every switch; pin at S1's tap
=====  =====  ==============================================

4 The crossing rule
===================

out_p joins S1 to S4 and out_n joins S2 to S3, so the two cross at the axis. Each out bus runs past the end of its row away from the axis to a met2 riser 0.6 um beyond it, which falls to one of two tracks below the rows. The outer risers (S1, S2) fall to the upper track and the inner risers (S3, S4) to the lower track, 1.2 um below it. Each net runs in met1 on the upper track from its outer riser towards the axis and in met1 on the lower track from the axis to its inner riser.

Away from the axis out_n's route is the mirror of out_p's on the same layers. At the axis the nets must cross, and there they form a core 1.8 um wide whose two uprights stand 0.3 um either side of the axis. out_p's met1 runs on along the upper track under out_n's met2 and down the right upright to a via halfway. From there its met2 runs down to the lower track and along it over out_n's met1, to the via at the core's right edge. out_n's core is the mirror of out_p's with met1 and met2 exchanged. Each net therefore lies under the other over the same length, and the core turned upside down is itself with the two nets exchanged. Each net also has a via where its twin changes layer at the core's edges, so that the vias of the two nets are mirror images. Both nets carry the same length of each layer and five vias each.

The upper track lies at least 1.2 um below the lowest tap, and its edge at least 8 um below the lower of the two clock lines, which the core sees through the gap between S3 and S4. 8 um is the coupling halo of the kit's extraction rules (section 5). When the lower clock line stands 7 um or more above the bottom of the taps, as in CH_in, the first limit sets the track. In smaller quads the second does.

The check (``jalon/check/quad.py``) holds each net of the pair against the mirror of its twin, piece by piece, on the same layer or with met1 and met2 exchanged. It also holds their total length on each layer to 5 nm, their via counts, and their clock crossings. ``tests/test_quad.py`` edits the example quad and other quads to show what it finds.

5 Crossing capacitance
======================

5.1 What was found
------------------

Before this change the whole out_n route was the mirror of out_p's with met1 and met2 exchanged, with a jog that made each net's met1 and met2 equally long. Equal lengths do not give equal capacitance. Met1 lies closer to the substrate than met2, and the extraction rules of the kit's Magic technology file give it a larger area and fringe capacitance (25.78 aF/um\ :sup:`2` and 40.57 aF/um against 17.5 and 37.76). Under the exchange, each piece of one net is on the other layer in the other net, and it meets different neighbours there. Equal lengths of each layer could only balance if every met1 piece of out_p had a met1 piece of out_n in the same surroundings, and the route had none.

The before run of section 5.4 shows the result. In the 20/0.15 um quad of CH_in and CH_fb, out_p had 1.9906 fF and out_n 1.8087 fF to ground, 10.1 % apart, and every quad of that run missed the 1 % ground limit. All but the three 20/0.15 um quads also missed the 5 % limit to ph1. The same rules couple facing edges on one layer up to 8 um apart (their sidehalo of 8 um), so in small quads the clock line seen through the gap between S3 and S4 can couple to the lower track.

An earlier probe at 5dd60eb cut the route at its vias and moved its tracks away from the rows, to find which neighbours make the difference. It kept no deck that can be rerun from that commit, so its figures are not given here.

5.2 The change
--------------

The layers are now exchanged only in the core (section 4). Everything else is the mirror of the other net on the same layer, so it cannot differ. The core is symmetric about its own middle with the nets exchanged, so it gives both nets the same capacitance as long as its surroundings look the same from above and from below. The rows and the clock lines are only above it. The track depth rule of section 4 keeps them apart from the core, beyond the halo for the clock line in the gap, and far enough for the rows' bottoms to have no measurable effect.

Three other drawings were tried and left. Their runs were not kept, so no figure of theirs is given.

* The same core 0.6 um below the taps missed the limits.
* That core under extended out buses that hide the clock line missed the ground limit.
* An upright core in a wider gap between S3 and S4 has its two connectors at two heights, which the check's piece-by-piece mirror rule rejects.

5.3 Method
----------

``design/chopamp/study/quad_capacitance.py`` draws every quad the project builds:

* the example quad, whose options it reads from the Makefile;
* the block's quads, whose device and sizes section it reads from ``design/chopamp/chopamp.spice`` and whose sizes it reads from ``design/chopamp/sizes.toml``. A section's w is one finger, so a switch is w times fingers.

CH_in and CH_fb are both ``chquad_in``, one drawing. The block layout is not drawn, so each block quad is drawn with and without half dummies. The study also draws the three probe quads of the issue. The 20/0.15 um probe is the same drawing as CH_in without dummies.

``signoff extract`` takes only cells of a configuration (or of the kit), so the study writes ``quads.toml`` into its run folder and extracts from it. The study then reads the capacitance of out_p and out_n to ground and to each clock line from each extracted netlist. Ground is the body b, plus Magic's substrate node where it is apart from b (in pfet quads). The reader fails on a missing, cut or garbled file and on a net or net pair that is not there, rather than reading zero. The study holds out_p against out_n within 1 % to ground and 5 % to each clock line, taken against the smaller of the two, and exits 1 when a quad misses. It writes ``report.txt`` and ``figures.csv`` into ``build/study/quad_capacitance/<timestamp>/``.

As a hand check, the kit's constants give a lone met1 wire of 20 by 0.4 um 8 um\ :sup:`2` at 25.78 aF/um\ :sup:`2` plus 40.8 um at 40.57 aF/um, 1.8615 fF. ``tests/test_quad_capacitance.py`` holds a recorded extraction of such a wire, 30 um from its tap, to that figure within 2 %, and holds half of it, twice it, and the area or fringe term alone outside that band.

5.4 Figures
-----------

The table gives the capacitance in fF before the change and after it. The difference is the absolute difference over the smaller value. A figure outside its limit is marked with an asterisk.

==========  ========  ========================  ========================  ========================
quad        run       ground out_p / out_n      ph1 out_p / out_n         ph2 out_p / out_n
==========  ========  ========================  ========================  ========================
example     before    2.2560 / 2.1067 7.09 %*   0.1549 / 0.1382 12.1 %*   0.0982 / 0.0986 0.41 %
example     after     2.6315 / 2.6317 0.01 %    0.1377 / 0.1377 0.00 %    0.0979 / 0.0979 0.00 %
ch_in       before    1.9906 / 1.8087 10.1 %*   0.2754 / 0.2754 0.02 %    0.2595 / 0.2598 0.10 %
ch_in       after     1.9947 / 1.9947 0.00 %    0.2752 / 0.2752 0.00 %    0.2595 / 0.2595 0.00 %
ch_in_hd    before    2.6113 / 2.3664 10.3 %*   0.2754 / 0.2754 0.02 %    0.2595 / 0.2598 0.10 %
ch_in_hd    after     2.5977 / 2.5978 0.00 %    0.2752 / 0.2752 0.00 %    0.2595 / 0.2595 0.00 %
ch_out      before    1.5502 / 1.4404 7.63 %*   0.0674 / 0.0533 26.3 %*   0.0407 / 0.0411 0.79 %
ch_out      after     1.7873 / 1.7877 0.02 %    0.0530 / 0.0530 0.00 %    0.0406 / 0.0406 0.00 %
ch_out_hd   before    2.3351 / 2.1826 6.99 %*   0.1678 / 0.1538 9.14 %*   0.1128 / 0.1131 0.28 %
ch_out_hd   after     2.5870 / 2.5874 0.02 %    0.1535 / 0.1535 0.00 %    0.1126 / 0.1126 0.00 %
probe_20    before    1.9906 / 1.8087 10.1 %*   0.2754 / 0.2754 0.02 %    0.2595 / 0.2598 0.10 %
probe_20    after     1.9947 / 1.9947 0.00 %    0.2752 / 0.2752 0.00 %    0.2595 / 0.2595 0.00 %
probe_5     before    2.6072 / 2.3835 9.39 %*   0.0995 / 0.0835 19.2 %*   0.0714 / 0.0721 0.95 %
probe_5     after     2.9578 / 2.9581 0.01 %    0.0827 / 0.0827 0.00 %    0.0709 / 0.0709 0.00 %
probe_042   before    1.4112 / 1.3068 7.98 %*   0.0480 / 0.0293 64.2 %*   0.0157 / 0.0162 2.99 %
probe_042   after     1.8238 / 1.8239 0.01 %    0.0286 / 0.0286 0.00 %    0.0155 / 0.0155 0.00 %
==========  ========  ========================  ========================  ========================

The drawings are:

* example: nfet_01v8, 1/0.15 um, one finger, half dummies;
* ch_in: CH_in and CH_fb, nfet_01v8_lvt, 20/0.15 um in 4 fingers;
* ch_out: CH_out, nfet_01v8_lvt, 2/0.15 um in one finger;
* probe_20: nfet_01v8_lvt, 20/0.15 um in 4 fingers;
* probe_5: nfet_01v8_lvt, 5/0.15 um in 4 fingers, half dummies;
* probe_042: nfet_01v8_lvt, 0.42/0.15 um in one finger.

``_hd`` marks half dummies.

Both runs were made anew for this sheet, on one core, while the project stood at commit f0a342b. They replace the runs at 2b5e261 and on a copy of 656e457 that the sheet gave before. The before run draws with the generator of 656e457. Its tree is ``git archive 656e457`` unpacked into a folder, with ``design/chopamp/study/quad_capacitance.py`` of f0a342b copied in. Each run is ``python design/chopamp/study/quad_capacitance.py`` from the root of its tree, followed there by ``signoff run RUN/quads.toml -j 1 --only drc,lvs --out RUN/signoff``, with RUN its run folder. The runs are listed below.

======  ============================================  ==============================================================
run     code                                          run folder
======  ============================================  ==============================================================
before  656e457, with the study of f0a342b added      build/study/quad_capacitance/20261223-063127 of that tree
after   f0a342b                                       build/study/quad_capacitance/20261223-063127
======  ============================================  ==============================================================

The before run exits 1 and the after run exits 0. The before run's report gives no commit, because the unpacked tree holds no repository. The after run's report marks f0a342b as having local changes, which were edits of the chopamp sign-off files that the study does not read.

The capacitor lines of the example quad from two earlier runs are kept in ``tests/cases/quad_capacitance_before.spice`` and ``quad_capacitance_after.spice``, and each file's header names its run. Read with the study's reader, they give the example rows of the table above, and the tests hold the first to miss and the second to pass.

5.5 What it costs and what it leaves out
----------------------------------------

The change deepens the route of small quads, whose clock line is close to the rows. In the signoff runs of section 5.4 the example quad grows from 85.5 to 142.2 um\ :sup:`2`. CH_out grows from 72.7 to 104.4 um\ :sup:`2` (99.0 to 142.2 with half dummies) and CH_in from 158.2 to 173.5 um\ :sup:`2` (232.5 to 255.0). DRC and LVS pass for every quad of both runs. The longer risers and the core move an output's capacitance to ground by -0.014 to +0.575 fF, the most being out_n of probe_5, and after the change the two outputs of each quad agree within 0.022 %.

Mirror symmetry makes the two nets equal for any extraction. The core's balance, though, rests on the 8 um halo of Magic's rules, and a field solver would still see a small coupling from the clock line beyond it.

Not measured:

* resistance;
* mismatch;
* corners other than the typical extraction rules;
* the block's own wiring to the quads;
* pfet quads, none of which is in the table.
