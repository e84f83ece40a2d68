* pair_offset: input offset of the example pair at a 12 uA tail

* ==============================================================================
* pair_offset.sp    balance the drain currents, read the gate difference
* ==============================================================================

.param vcm = 0.9
.param vdrain = 1.2

* supplies and bias
Vdd    vdd 0 {vdd}
Vdrain vd  0 {vdrain}
Itail  s   0 12u
Vga    ga  0 {vcm}

* drain current sense
Vda vd da 0
Vdb vd db 0

* gate B servo: raises gb while pair A carries more current
Bgb gb 0 V = {vcm} + 1e8 * (i(Vda) - i(Vdb))

Xdut da db ga gb s 0 pair

.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14
.options klu
.control
op
let vos_mv = 1000 * (v(gb) - v(ga))
let ia_ua = 1e6 * i(Vda)
let ib_ua = 1e6 * i(Vdb)
echo "vos_mv = $&vos_mv"
echo "ia_ua = $&ia_ua"
echo "ib_ua = $&ib_ua"
.endc
.end
