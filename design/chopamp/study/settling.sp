* settling: whole-period output averages of chopamp at every half clk period

* ==============================================================================
* settling.sp    window averages around the steps of both benches
* ==============================================================================

* step cases: 0 none, 1 the offset bench's 1 mV step, 2 the chop bench's 22 uV
* step alone, 3 the chop bench's 22 uV and 1 mV steps
.param case = 0
.param t_step = 62.5u
.param t_large = {case == 1 ? t_step : case == 3 ? 2 * t_step : 1}
.param t_small = {case >= 2 ? t_step : 1}
.param v_large = {case == 3 ? 1m - 22u : 1m}

* supply and the 40 kHz clock
.param duty = 0.5
Vdd  vdd 0 {vdd}
Vsen vsens 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 2n 2n {duty * 25u - 2n} 25u)

* sensor junctions, pnp_05v5 diode-connected at 2 uA each from their own supply
Ij1 vsens ej1 2u
Ij2 vsens ej2 2u
xq1 0 0 ej1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 ej2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* steps in series with one junction
Vsmall mid ej1 pwl(0 0 {t_small} 0 {t_small + 2n} 22u)
Vlarge inp mid pwl(0 0 {t_large} 0 {t_large + 2n} {v_large})

xdut vdd 0 inp ej2 outp outn outp outn clk chopamp
Cp outp 0 2p
Cn outn 0 2p

.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14 chgtol = 1e-15
.options klu

.control
tran 50n 287.5u 0 200n
let out = v(outp) - v(outn)

* one chop period from every half clk period
let start = 0
let k = 0
while start < 237.6u
  let stop = start + 50u
  meas tran window integ out from=$&start to=$&stop
  let window = window / 50u
  echo "window_$&k = $&window"
  let start = start + 12.5u
  let k = k + 1
end
.endc
.end
