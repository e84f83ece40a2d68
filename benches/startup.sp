* startup: chopamp from a 0 V supply ramped in 10 us, every node at 0 V

* ==============================================================================
* startup.sp    supply ramp, settling, common mode and current
* ==============================================================================

.param vcm = -1

* supply ramp and the 40 kHz clock
Vdd  vdd 0 pwl(0 0 10u {vdd})
Vsen vsens 0 pwl(0 0 10u {vdd})
Vclk clk 0 pulse(0 {vdd} 12.5u 5n 5n 12.495u 25u)

* sensor junctions, biased from their own ramp so that idd is the block's alone
Ij1 vsens ej1 2u
Ij2 vsens ej2 2u
xq1 0 0 ej1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 ej2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Bp inp 0 V = {vcm} < 0 ? v(ej1) : {vcm}
Bn inn 0 V = {vcm} < 0 ? v(ej2) : {vcm}

xdut vdd 0 inp inn outp outn outp outn clk chopamp
Cp outp 0 2p
Cn outn 0 2p

.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14 chgtol = 1e-15
.options klu

.control
tran 50n 300u 0 200n uic
let cm = (v(outp) + v(outn)) / 2
let incm = (v(inp) + v(inn)) / 2

* final value: the mean over the last whole chop period
meas tran cm_final integ cm from=250u to=300u
let cm_final = cm_final / 50u
meas tran incm_final integ incm from=250u to=300u
let incm_final = incm_final / 50u
meas tran idd_avg integ i(vdd) from=250u to=300u
let idd_avg = idd_avg / 50u
* last exit from the 50 mV band: the latest time found outside it
let outside = abs(cm - cm_final) > 0.05
let settle_us = 1e6 * vecmax(time * outside)
let cm_error_mv = 1e3 * abs(cm_final - incm_final)
let idd_ua = -1e6 * idd_avg
echo "settle_us = $&settle_us"
echo "cm_error_mv = $&cm_error_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
