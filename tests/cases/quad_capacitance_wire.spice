* quad_capacitance_wire.spice    a lone met1 wire over substrate, extracted, for the hand check
* met1 20 x 0.4 um labelled a, and a ptap 1 um square 30 um away labelled b, drawn with
* jalon.draw.Canvas and extracted by signoff extract (Magic, sky130A) on 2026-12-23
* wire, extracted by Magic
.subckt wire a b
Cw0 a b 1.8615e-15
.ends wire
