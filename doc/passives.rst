.. ==============================================================================
.. passives.rst    resistor and capacitor arrays, datasheet and measurement
.. ==============================================================================

=============================
Resistor and capacitor arrays
=============================

1 Scope
=======

ResArray and CapArray are the passive primitives of jalon-chop. ResArray draws the feedback divider of the chopamp block on res_high_po, and CapArray draws ratioed or matched capacitors on cap_mim_m3_1. Both write their own subcircuit, both are judged by ``jalon check``, and their example cells ``resarray`` and ``caparray`` are signed off in ``signoff/prims.toml``.

2 ResArray
==========

2.1 Drawing
-----------

The units are identical res_high_po bodies of W by L, standing side by side in one row at a pitch of W plus 0.48 um (poly.9). Each unit has a poly head at both ends with contact slots of 0.19 by 2.0 um (licon.1b, licon.1c). The 66/13 marker covers the body exactly, so the L that Magic extracts is the drawn L. The shortest legal L is 0.51 um, because Magic holds its body, 0.16 um shorter than the marker, to the 0.35 um of P+ poly.1a.

The ratio gives the unit count of each group, and ``units`` is the total of active units, a multiple of the ratio's sum. The offset of a group is the distance of its centroid from the row centre, in pitches. In a row of even length every place lies an odd number of half pitches from the centre, so a group of odd count sits at least half a pitch divided by its count off the centre. The parity bound of a ratio is the largest of these terms over its odd groups, and it is zero in a row of odd length or where every count is even.

The generator places the units in the order that gives the least centroid offset, the least value over all orders of one row of the largest group offset. It first looks for an order that puts every group on its own parity term, and otherwise for the least largest offset. The search that finds the order rules out only what its bounds prove impossible, so the offset is exact. It follows the palindrome of interleaved halves with the odd groups in the middle wherever that order qualifies, which covers every ratio with at most two odd groups, and so 11 units at 1:10 are placed as ``bbbbbabbbbb``. In the block's 1:49 divider the single unit sits 0.50 pitch off the centre and the 49 units sit 0.01 pitch off. Three or more odd groups can share the centre as well, as 9 units at 1:1:1 do.

A ratio whose least centroid offset exceeds its parity bound has no common-centroid order in one row, and the generator refuses it with one line that gives both figures. Examples are 1:1:1 with 3 units (1.00 pitch where the counts allow 0.00), 1:1:3 with 5 units (1.00 against 0.00) and 1:1:1:1 with 4 units (1.50 against 0.50). The same ratios with 9, 15 and 8 units are drawn.

Each group is connected in series, alternating ends, or in parallel, by ``connect``. ``dummies`` units at each row end have both heads tied to the body. A ptap ring around the row is the body.

The generator writes two markers on the kit's text layer (83/44), ``ratio A:B`` as given and ``connect WORD`` with one word or one word per group.

2.2 Ports
---------

The ports are listed below in the order of the subcircuit. The group letters run a, b, c, d in the order of the ratio.

======  =====  ===============================
port    metal  function
======  =====  ===============================
pa      met2   first end of group a
na      met2   last end of group a
pb, nb  met2   ends of group b, and so on
b       met1   body ring, the resistors' third terminal
======  =====  ===============================

3 CapArray
==========

3.1 Drawing
-----------

Every unit is one cap_mim_m3_1, a capm rectangle of W by L over a met3 sheet that is the common bottom plate of the whole array. A via3 field joins each capm to its met4 top plate. Each group has a met5 bus over every row, reached through via4 on its plates, and a met4 spine at the left joins the buses of a group. The via3 fields leave the bus bands clear, because Magic does not stack via4 on a MIM contact.

With ``--centroid`` the units take a near-square grid in point-symmetric pairs, so every group's centroid is the array's centre (eight units at 1:1 give ABAB over BABA). A group of odd count needs the centre cell of an odd grid, and counts that cannot be placed so are refused. With ``--dummies`` a full ring of dummy units surrounds the array, each with its top plate tied down to the bottom plate. The markers are ``ratio A:B``, ``centroid`` when asked, and ``dummy ring`` when asked.

3.2 Ports
---------

The ports are listed below in the order of the subcircuit, top plates first as the kit's LVS expects. The array has no substrate port. Magic puts the bottom plate's capacitance to substrate on its own substrate node, and signoff ties that node to ground.

=======  =====  =========================
port     metal  function
=======  =====  =========================
ta, tb   met4   top plate of group a, b
bot      met3   common bottom plate
=======  =====  =========================

4 Checks
========

``jalon check`` judges both arrays from the GDS alone. A resistor unit is poly under 66/13 with a poly head at both ends, and its W is its area over its L. A capacitor unit is one capm polygon, its top plate is the net reached through via3 on the capm, and its bottom plate is the met3 beneath its centre.

The findings are listed below.

===========  ===================================================================================
finding      reported when
===========  ===================================================================================
size         a unit's W or L differs by more than 5 nm from the array's most common value
dummies      a resistor row lacks a dummy at an end, or has unequal dummy counts, or a capacitor dummy ring has a gap or an untied unit
tied         a shorted resistor unit stands between active units, or a shorted capacitor unit inside the ring
open         a group ends on a net that carries no port label
connect      a resistor group is neither one series chain nor one parallel set, or differs from the marker
ratio        the unit counts of the groups, in port order, differ from the marked ratio
centroid     a resistor group sits off the row centre by more than the least offset its row's counts allow plus 5 nm, the counts of a row have no common-centroid order, or two capacitor groups differ by more than 5 nm in x or y when ``centroid`` is marked
===========  ===================================================================================

5 Measurement
=============

5.1 Method
----------

Every figure in this section was printed by one run at commit ce836da, from the repository root with the example cells built by ``make prims``::

   .venv/bin/python benches/passives.py --samples 200 --seed 7

Its run folder was ``build/study/passives/20261222-213643``. The script extracts ``resarray`` and ``caparray`` with ``signoff extract``, simulates the extracted netlists in ngspice at tt and 27 degC with one thread, and compares each figure with a hand calculation from the nominal constants of the kit's combined models. The resistor figures are a DC operating point at 1 mV. The capacitor figure is the current into ``ta`` at 1 kHz with ``bot`` driven and ``tb`` held, once with the whole extracted netlist and once with Magic's wiring capacitors removed.

The hand calculations are as follows.

* A res_high_po unit is a body of 325.0 Ohm/sq over (L + 0.247) / (W - 0.001) squares, derated by 0.514e-3/K and 0.122e-5/K2 from 30 degC, in series with heads of 345.8312 Ohm um over (W - 0.001 + 0.1558). At W 2 um and L 32 um this is 5234.7 Ohm of body and 160.5 Ohm of heads.
* A cap_mim_m3_1 unit is 2.0 fF/um2 over (W + 0.15) by (L + 0.15), which is 206.045 fF at 10 by 10 um.
* The relative sigma of one unit is the body term 2.060e-2 / sqrt(W L) and the head term 6.3e-2 / sqrt(W), each weighted by its share of the unit. The ratio of Rf of n units to Rg of one unit has the sigma of one unit times sqrt(1 + 1/n).

5.2 Results
-----------

The table gives each figure against its hand calculation. The agreement asked is 2 %.

=======================================  ============  ============  ========
figure                                   extracted     hand          error
=======================================  ============  ============  ========
one res_high_po unit, W 2 L 32 um        5395.230 Ohm  5395.226 Ohm  +0.00 %
group b over group a (1:10)              10.000        10.000        +0.00 %
one MIM unit 10 x 10 um, device alone    206.045 fF    206.045 fF    -0.00 %
one MIM unit 10 x 10 um, with wiring     216.386 fF    206.045 fF    +5.02 %
=======================================  ============  ============  ========

The resistor and the MIM device agree, which confirms that Magic reads W and L as drawn and that the subcircuits carry the right model. Extraction with capacitance only gives no wiring resistance, so the heads' contacts and the met2 rows add nothing to the resistor figures.

The MIM unit with its wiring misses the 2 % by 3.0 points. Magic adds 41.4 fF between ``ta`` and ``bot`` for the four units of group a, 10.3 fF a unit, which comes from the edges of the met4 plates and the met5 buses over the met3 sheet. The kit's model already widens each unit by 0.075 um at every edge, 0.3 fF per um of perimeter, so Magic's edge term and the model's may count the same fringe. This was not settled by a field solver, and the figure stays a miss.

5.3 Divider ratio mismatch
--------------------------

The block's divider unit is W 2 um by L 32 um (``design/chopamp/sizes.toml``), with Rg of one unit and Rf of 49. The table compares the hand calculation of the ratio's 3-sigma error with 200 mismatch samples of the same chain, simulated in the kit's tt_mm section with a fresh draw per sample, against the 1.5 % that section 4.5 of the architecture allows for the Rg/Rf unit mismatch.

==============================  ========
source                          3 sigma
==============================  ========
hand calculation                0.857 %
200 samples, seed 7             0.837 %
section 4.5 of the plan         1.5 %
==============================  ========

The two agree within the spread of a 200-sample estimate, about 5 % of the sigma. The sample mean of the ratio was 48.998.
