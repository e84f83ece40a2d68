* chop: chopped gain and supply current of chopamp, 22 uV and 1 mV steps

* ==============================================================================
* chop.sp    chopped transient with 22 uV and 1 mV input steps
* ==============================================================================

* supply and the 40 kHz clock
Vdd  vdd 0 {vdd}
Vsen vsens 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 2n 2n 12.498u 25u)

* sensor junctions, pnp_05v5 diode-connected at 2 uA each from their own supply
Ij1 vsens ej1 2u
Ij2 vsens ej2 2u
xq1 0 0 ej1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 ej2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* steps in series with one junction, each at the end of a window
Vstep inp ej1 pwl(0 0 62.5u 0 62.502u 22u 125u 22u 125.002u 1m)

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
tran 50n 187.5u 0 200n
let out = v(outp) - v(outn)

* window averages over one chop period each
meas tran out_zero integ out from=12.5u to=62.5u
let out_zero = out_zero / 50u
meas tran out_22 integ out from=75u to=125u
let out_22 = out_22 / 50u
meas tran out_1m integ out from=137.5u to=187.5u
let out_1m = out_1m / 50u
meas tran idd_avg integ i(vdd) from=12.5u to=62.5u
let idd_avg = idd_avg / 50u

* A faulty block can move the output the wrong way or not at all, and a failed log10
* would void the run, so the gains take the size of each move and step22_mv its sign.
let gain_db = 20 * log10((abs(out_1m - out_22) + 1e-15) / (1m - 22u))
let gain22_db = 20 * log10((abs(out_22 - out_zero) + 1e-15) / 22u)
let step22_mv = 1e3 * (out_22 - out_zero)
let idd_ua = -1e6 * idd_avg

* ph1 edges inside the windows: crossings of half the supply between time points
let high = v(xdut.ph1) gt {vdd} / 2
let last = length(high) - 1
let flips = abs(high[1,last] - high[0,last - 1])
let after = time[1,last]
let inside = (after gt 12.5u) * (after le 62.5u) + (after gt 75u) * (after le 125u) + (after gt 137.5u) * (after le 187.5u)
let ph1_edges = mean(flips * inside) * last
echo "gain_db = $&gain_db"
echo "gain22_db = $&gain22_db"
echo "step22_mv = $&step22_mv"
echo "idd_ua = $&idd_ua"
echo "ph1_edges = $&ph1_edges"
.endc
.end
