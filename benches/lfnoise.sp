* lfnoise: chopped noise of chopamp from 0.1 Hz to 10 Hz, folded from the static spectrum

* ==============================================================================
* lfnoise.sp    static spectra for the folding of benches/lfnoise.py
* ==============================================================================

* ngspice has no periodic noise analysis. Each chopper phase gets two .noise
* runs of the static case, the baseband from 0.05 to 20 Hz and the odd harmonics
* of the 20 kHz chop frequency up to the 99th, with every device's share kept.
* benches/lfnoise.py folds the chopped part and prints the figures.

.param phase_high = 0

* supply and clock held low
Vdd vdd 0 {vdd}
Vsen vsens 0 {vdd}
Vclk clk 0 0

* sensor junctions set the common mode, the ideal source drives inp
Ij1 vsens ej1 2u
Ij2 vsens ej2 2u
xq1 0 0 ej1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 ej2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Bcm  cm  0 V = v(ej1)
Bn   inn 0 V = v(cm)
Vsig inp cm dc 0 ac 1

xdut vdd 0 inp inn outp outn outp outn clk chopamp
Cp outp 0 2p
Cn outn 0 2p

* the chopper phase by a 1 kOhm pull on the labelled divider output, as in noise.sp
Vphase phase_set 0 {phase_high * vdd}
Rphase phase_set xdut.phase 1k
.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14

.control
set filetype = ascii

* phase low
op
noise v(outp, outn) vsig dec 10 0.05 20 1
setplot previous
write base_low.raw
noise v(outp, outn) vsig lin 50 20k 1.98meg 1
setplot previous
write harmonics_low.raw

* phase high
alterparam phase_high = 1
reset
op
noise v(outp, outn) vsig dec 10 0.05 20 1
setplot previous
write base_high.raw
noise v(outp, outn) vsig lin 50 20k 1.98meg 1
setplot previous
write harmonics_high.raw
echo "lfnoise_runs = 4"
.endc
.end
