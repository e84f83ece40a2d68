.. ==============================================================================
.. clock_layout.rst    layout of the clock path cell chopclk
.. ==============================================================================

====================
Clock path layout
====================

1 Scope
=======

This sheet describes chopclk, the layout of the clock path of ``design/chopamp/clock.spice`` (139 transistors), drawn by the project's logic generator from kit transistors, and its clock duty figures after extraction beside those of the schematic. No kit standard cell is copied or instanced. The cell is signed off on its own by ``signoff/chopclk.toml``. The block around it is not drawn.

2 Ports and area
================

The cell has the ports of the subcircuit, listed below. The rails run along the full length of the cell, and every other port leaves the channel on a met3 column that ends at the top edge, so that clk and the four phases sit on one edge, away from the block's inputs.

========  =====  ==========================  ==========================================
port      layer  place                       use
========  =====  ==========================  ==========================================
vdd       met1   top rail, over the ntap     supply
vss       met1   bottom rail, over the ptap  ground
clk       met3   top edge                    40 kHz clock in
phase     met3   top edge                    divider output, pulled by the static benches
ph1, ph2  met3   top edge                    chopper phases of CH_in and CH_fb
ph1d      met3   top edge                    delayed phase of CH_out
ph2d      met3   top edge                    delayed phase of CH_out
========  =====  ==========================  ==========================================

``signoff run signoff/chopclk.toml`` on the tree of commit 6a4968a gives chopclk.area_um2 = 2949.9 um2, for a cell about 198 um long and 15 um tall. Section 4.10 of the plan gives 2700 um2 to the choppers, the clock divider and the clock generator together. The clock path alone takes 9 % more than that whole line, so the line is missed. Two parts set the area. The delays' stacks and capacitors are long (four 15 um gates, sixteen of 1.6 um, two capacitors of 6 by 3 um and four of 2.5 by 2.5 um), and the single P row is 6 um tall for the two largest capacitors. The sizing's area estimate now counts the drawn cell (the sizing datasheet, section 5).

3 Layout
========

``jalon prim logic`` reads the subcircuit and draws every device as the schematic sizes it. N devices sit in one row and P devices in another. An N and a P device on one gate net share a poly column, and neighbouring devices of one width that meet on one net share a diffusion strip. A pull-up stack whose gates sit on vss takes its poly down to a contact beside the vss rail. The channel between the rows holds one met2 track for each net that joins more than one strip or gate, found by the left-edge method. Met1 verticals join the strips to their tracks, and poly contacts join the gates. The gate net of a MOS capacitor, which carries a slow ramp, keeps both neighbouring tracks free over its span, so that no switching net runs beside it. Every diffusion chain carries the logic marker box of the layout check, which then holds the chains to the port rules and to a gate contact on every gate, with no dummy rule.

``design/chopamp/clock.place`` gives the placement order. The ph1 and ph2 sections are mirror images about their cross-coupled nor pair, and so are the ph1d and ph2d sections. Each gap delay sits between its drivers and its nor, so that the outputs ph1_late and ph2_late, the nets whose load moves the phase balance most, run only across the nor pair. The phase buffers sit between the ph section and ramp a. Placed in the order of the schematic, with the ports at the left edge, the same generator gave a ph1 and ph2 high-time difference of -2.1 ns and a ph1d and ph2d difference of -52.9 ns at ss_hot, in runs of ``signoff run signoff/chopclk.toml`` on the working tree before commit 3a452f2.

4 Sign-off
==========

``signoff run signoff/chopclk.toml`` on the tree of commit 6a4968a ends in SIGNOFF PASS. The KLayout deck and Magic's full rules find no DRC error, netgen matches Magic's flattened extraction to ``design/chopamp/clock.spice``, and the extraction with wiring capacitance (``parasitics = "c"``, the default) is the netlist of the spec runs. The clock duty bench ``benches/clock_duty.sp`` runs on that netlist at tt, ss_hot and ff_cold, with clk at 25, 50 and 75 % duty, and the block's own switches as loads: on each of ph1 and ph2 the two switches of CH_in and the two of CH_fb, 16 fingers of 5/0.15 um nfet_01v8_lvt, and on each of ph1d and ph2d the two switches of CH_out, 2 fingers of 2/0.15 um. The spec group took 23 s on 8 cores, which two CI runs shared at the time. The loads were first written as one kit instance with m = 16 or m = 2. They are now one instance a finger, and ``signoff run signoff/chopclk.toml`` on the working tree after commit 7acebc5 gave the figures of section 5 to the printed digits.

The rows of the configuration are the project's own. The ph1 and ph2 high-time difference must stay within 1 ns. The ph1d and ph2d difference is held to 10 ns, the divider's delay difference that the offset budget of the plan allows in the 50 us chop period. Both gaps are held to 10 to 40 ns and the supply current to 1 uA, the clock current of the plan. The delays are printed against the 150 to 250 ns that ``tests/test_clock.py`` holds at tt, and gate nothing.

5 Figures after extraction
==========================

The figures below come from ``signoff run signoff/chopclk.toml`` (layout) and ``signoff sim signoff/chopclk.toml clock_duty --schematic`` (schematic), both on the tree of commit 6a4968a. Every figure but the supply current is the same to the printed digits at 25, 50 and 75 % clk duty, because the divider acts on the rising edges of clk alone. The supply current is the one at 50 %. High times are over one chop period of 50 us, and a difference is ph1 less ph2, or ph1d less ph2d.

=================================  ==========  ==========  ==========  ==========  ===========  ===========
figure                             tt sch      tt lay      ss_hot sch  ss_hot lay  ff_cold sch  ff_cold lay
=================================  ==========  ==========  ==========  ==========  ===========  ===========
ph1 high time (ns)                 24979.00    24974.20    24967.50    24959.65    24986.20     24983.20
ph2 high time (ns)                 24978.95    24973.95    24967.50    24959.30    24986.20     24983.05
difference (ns)                    0.01        0.21        0.02        0.34        0.00         0.17
ph1d, ph2d difference (ns)         0.06        -4.29       0.10        -6.64       0.02         -2.72
gap of ph1 and ph2 (ns)            20.22       24.85       31.38       38.96       13.21        16.12
gap of ph1d and ph2d (ns)          20.34       24.85       31.57       38.96       13.27        16.11
least ph1d or ph2d delay (ns)      203.65      225.01      319.22      354.87      129.99       143.09
greatest ph1d or ph2d delay (ns)   204.29      227.87      320.10      359.19      130.46       144.98
ph1 rise, 10 to 90 % (ns)          1.53        1.63        1.92        2.06        1.19         1.27
ph1 fall, 90 to 10 % (ns)          0.68        0.74        1.00        1.07        0.49         0.52
supply current (uA)                0.0273      0.0422      0.0235      0.0372      0.0312       0.0473
=================================  ==========  ==========  ==========  ==========  ===========  ===========

The high times are the printed duty of each phase times the 50 us span, so their last digit carries the 0.0001 % step of the printed duty, and the difference row is the bench's own figure. The ph1 and ph2 difference stays within 0.34 ns at every corner and duty.

6 Figures that the layout moves by more than 10 %
=================================================

The extraction adds 374.5 fF of wiring capacitance in 378 capacitors at tt. The same extracted decks at 50 % duty run with those capacitors removed, outside the repository, gave the figures below. Their delays and gaps lie within 2 % of the schematic's and their currents 4 to 6 % above, so the changes that follow come from that capacitance, except part of the two differences.

==============================  ==========  ==========  ==========
figure without wiring           tt          ss_hot      ff_cold
==============================  ==========  ==========  ==========
ph1 and ph2 difference (ns)     0.25        0.47        0.13
ph1d and ph2d difference (ns)   2.36        4.37        1.30
gap of ph1 and ph2 (ns)         20.52       31.93       13.37
ph1d or ph2d delay (ns)         204.81      321.45      130.59
supply current (uA)             0.0287      0.0250      0.0325
==============================  ==========  ==========  ==========

* The delays grow by 10 to 12 %. The ramp nodes ramp_a and ramp_b carry 7.3 and 7.1 fF of wiring, charged through the same 30 um of pull-up as the 6 by 3 um capacitor.
* The gaps grow by 21 to 24 %. The gap delays' ramps ph1_slow and ph2_slow carry 6.2 and 6.0 fF beside their 2.5 by 2.5 um capacitors, and their outputs are driven by inverters of 0.5 um length.
* The supply current grows by 52 to 58 %, as the clock nets now charge their wiring on every edge. It stays under 0.05 uA against the 1 uA of the plan.
* The ph1d and ph2d difference moves from under 0.1 ns to -2.7 to -6.6 ns. Without the wiring it is +1.3 to +4.4 ns, so the junction areas of the two sides, which are drawn alike but not as exact mirror images, move it one way and the wiring the other. At ss_hot, -6.64 ns in 50 us leaves 2D - 1 = 1.3e-4, 0.6 uV of residual offset with the first stage's 4.5 mV at 3 sigma, inside the plan's 2 uV.
* The ph1 and ph2 difference moves from under 0.02 ns to 0.17 to 0.34 ns, within its 1 ns.

7 Not run
=========

* Mismatch was not simulated on the extracted cell, so the differences above are those of the nominal devices.
* Wire resistance was not extracted (``parasitics = "c"``).
* The cell has rails with taps but no ntap and ptap rings of its own, which section 4.7 of the plan places round it in the block, and no shield lines beside the phase outputs. Both belong to the block layout, which is not drawn.
* The clock line of the area budget is missed (section 2).
