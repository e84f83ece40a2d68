* quad_capacitance_wire.spice    a lone met1 wire, for the hand check
* A met1 wire of 20 by 0.4 um labelled a, and a ptap of 1 um square 30 um away labelled b,
* drawn with jalon.draw.Canvas and extracted with signoff extract. The capacitor line is
* the whole subcircuit.
.subckt wire a b
Cw0 a b 1.8615e-15
.ends wire
