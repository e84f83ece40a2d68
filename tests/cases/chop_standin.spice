* chop_standin: ideal chopped chopamp for the chop and offset benches

* ==============================================================================
* chop_standin.spice    gain of 100 with a square-wave ripple on ph1
* ==============================================================================

* The outputs carry a gain of 100 and a +-0.3 V square wave on each side, a
* +-0.6 V differential ripple that toggles with ph1 on every clk rise. With
* stopped = 1 ph1 holds low, as a stalled divider would. The 100 Ohm outputs
* keep the 2 pF loads from stalling the time step at the ripple edges.
.param stopped = 0

.subckt chopamp vdd vss inp inn outp outn senp senn clk
Vtoggle toggle vss pulse(0 1.8 0 2n 2n 24.998u 50u)
Bph1 ph1 vss V = (1 - {stopped}) * v(toggle, vss)
Bp drivep vss V = 0.75 + 50 * v(inp, inn) + 0.3 * (2 * v(ph1, vss) / 1.8 - 1)
Bn driven vss V = 0.75 - 50 * v(inp, inn) - 0.3 * (2 * v(ph1, vss) / 1.8 - 1)
Rp drivep outp 100
Rn driven outn 100
.ends chopamp
