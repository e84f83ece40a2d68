* chop_standin_known: chopped chopamp stand-in of known figures for the chop and offset benches

* ==============================================================================
* chop_standin_known.spice    stand-in of known offset, load, supply and sign
* ==============================================================================

* The ripple and the swing of the supply current follow the bench's clk. At a clk
* duty of one half, any window of whole clk periods averages them away wherever
* it sits. ph1 is clk itself here, with two edges a clk period, and no
* test of this stand-in reads that count.
.param stopped         = 0
.param standin_gain    = 100
.param standin_offset  = 0
.param standin_load    = 0
.param standin_supply  = 0

.subckt chopamp vdd vss inp inn outp outn senp senn clk

* clock as the stand-in sees it
Bph1    ph1    vss V = (1 - {stopped}) * v(clk, vss)
Bswing  swing  vss V = 0.3 * (2 * v(clk, vss) / v(vdd, vss) - 1)

* outputs with the own offset at the input
Bp      drivep vss V = 0.75 + {standin_gain} / 2 * (v(inp, inn) + {standin_offset}) + v(swing, vss)
Bn      driven vss V = 0.75 - {standin_gain} / 2 * (v(inp, inn) + {standin_offset}) - v(swing, vss)
Rp      drivep outp 100
Rn      driven outn 100

* load on the inp junction
Iload   inp vss {standin_load}

* supply current, 25 % up while clk is high and down while it is low
Bsupply vdd vss I = {standin_supply} * (1 + 0.25 * (2 * v(clk, vss) / v(vdd, vss) - 1))
.ends chopamp
