* offset: residual offset and gain of one chopamp sample, zero input then a 1 mV step

* ==============================================================================
* offset.sp    residual offset over the sample's own gain
* ==============================================================================

* supply and the 40 kHz clock at a duty of 25 % to 75 %
.param duty = 0.5
Vdd  vdd 0 {vdd}
Vsen vsens 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 2n 2n {duty * 25u - 2n} 25u)

* sensor junctions, pnp_05v5 diode-connected at 2 uA each from their own supply
Ij1 vsens ej1 2u
Ij2 vsens ej2 2u
xq1 0 0 ej1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 ej2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* the 1 mV step at the end of the first window, half a clk period before the second
Vstep inp ej1 pwl(0 0 62.5u 0 62.502u 1m)

xdut vdd 0 inp ej2 outp outn outp outn clk chopamp
Cp outp 0 2p
Cn outn 0 2p

* The divider's state at the operating point is held through .ic on its
* labelled output, and released at the first time point. Without it Newton
* can swing between the two states of the latches, and in one mismatch
* sample at ss_hot the op fell through to a transient op that did not end.
.ic v(xdut.phase) = 0

.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14 chgtol = 1e-15
.options klu

.control
tran 50n 125u 0 200n
let out = v(outp) - v(outn)
let junctions = v(ej1) - v(ej2)

* window averages over one chop period each
meas tran out_zero integ out from=12.5u to=62.5u
let out_zero = out_zero / 50u
meas tran out_step integ out from=75u to=125u
let out_step = out_step / 50u

* The junctions' own mismatch is read at the operating point, before any clock edge.
* Their average in the window would also hold the charge that the input switches
* inject into them, which is the block's own offset.
meas tran junction_dc find junctions at=0

* offset against the junctions' difference, over the sample's own gain
* the size of the move keeps a faulty sample's log10 from voiding the run
let gain = (out_step - out_zero) / 1m
let gain_db = 20 * log10(abs(gain) + 1e-12)
let offset_uv = 1e6 * (out_zero / gain - junction_dc)

* ph1 edges inside the windows: crossings of half the supply between time points
let high = v(xdut.ph1) gt {vdd} / 2
let last = length(high) - 1
let flips = abs(high[1,last] - high[0,last - 1])
let after = time[1,last]
let inside = (after gt 12.5u) * (after le 62.5u) + (after gt 75u) * (after le 125u)
let ph1_edges = mean(flips * inside) * last

echo "offset_uv = $&offset_uv"
echo "gain_db = $&gain_db"
echo "ph1_edges = $&ph1_edges"
.endc
.end
