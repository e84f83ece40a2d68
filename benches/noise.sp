* noise: input-referred noise of chopamp on the static case, both chopper phases

* ==============================================================================
* noise.sp    .noise in each chopper phase, ideal and junction sources
* ==============================================================================

* A negative vcm takes the input common mode from the junctions, which follow
* the temperature; signoff sets vcm for the common-mode edge rows.
.param vcm     = -1
.param phase_high = 0
.param system  = 0

* supply and clock held low
Vdd vdd 0 {vdd}
Vsen vsens 0 {vdd}
Vclk clk 0 0

* sensor junctions, pnp_05v5 diode-connected at 2 uA each from their own supply
Ij1 vsens ej1 2u
Ij2 vsens ej2 2u
xq1 0 0 ej1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 ej2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* input: the ideal source at the common mode, or the junctions themselves
Bcm  cm  0 V = {vcm} < 0 ? v(ej1) : {vcm}
Bp   bp  0 V = {system} > 0.5 ? v(ej1) : v(cm)
Bn   inn 0 V = {system} > 0.5 ? v(ej2) : v(cm)
Vsig inp bp dc 0 ac 1

* block, output joined to the divider top
xdut vdd 0 inp inn outp outn outp outn clk chopamp
Cp outp 0 2p
Cn outn 0 2p

* The block's operating point needs gmin stepping, which drops a .nodeset, so a
* 1 kOhm pull on the labelled divider output chooses the chopper phase instead.
* Once the divider holds that state the pull carries no current.
Vphase phase_set 0 {phase_high * vdd}
Rphase phase_set xdut.phase 1k
.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14

* The default solver stays. With .options klu, ngspice 45 runs .noise but leaves
* inoise_spectrum empty, so every noise figure of this deck would be lost.

.control

* phase low
op
let phase_v = v(xdut.phase)
let vcm_v = v(cm)
echo "phase_v = $&phase_v"
echo "vcm_v = $&vcm_v"
noise v(outp, outn) vsig lin 2 1k 20k
setplot previous
let vn_1k_nv = 1e9 * inoise_spectrum[0]
let vn_20k_nv = 1e9 * inoise_spectrum[1]
echo "vn_20k_nv = $&vn_20k_nv"
echo "vn_1k_nv = $&vn_1k_nv"

* phase high
alterparam phase_high = 1
reset
op
let phase_v = v(xdut.phase)
echo "phase_v = $&phase_v"
noise v(outp, outn) vsig lin 2 1k 20k
setplot previous
let vn_1k_nv = 1e9 * inoise_spectrum[0]
let vn_20k_nv = 1e9 * inoise_spectrum[1]
echo "vn_20k_nv = $&vn_20k_nv"
echo "vn_1k_nv = $&vn_1k_nv"

* junction source, phase high
alterparam system = 1
reset
op
noise v(outp, outn) vsig lin 2 1k 20k
setplot previous
let system_20k_nv = 1e9 * inoise_spectrum[1]
echo "system_20k_nv = $&system_20k_nv"
.endc
.end
