* unit_dropped_probe: chopped and static output of chopamp under fault unit_dropped

* ==============================================================================
* unit_dropped_probe.sp    oscillation or latch of the faulty loop
* ==============================================================================

* A run folder holds a copy of this deck with its corner in the three lines below,
* and the schematic built from the tree under study as cells.spice.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.include cells.spice

.param clk_on     = 1
.param phase_high = 0
.param rphase     = 1e12

* supply and the 40 kHz clock, held low in the static runs
Vdd  vdd 0 {vdd}
Vsen vsens 0 {vdd}
Vclk clk 0 pulse(0 {clk_on * vdd} 0 2n 2n 12.498u 25u)

* sensor junctions, pnp_05v5 diode-connected at 2 uA each from their own supply
Ij1 vsens ej1 2u
Ij2 vsens ej2 2u
xq1 0 0 ej1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 0 0 ej2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* steps in series with one junction, each on a clk corner
Vstep inp ej1 pwl(0 0 75u 0 75.002u 22u 150u 22u 150.002u 1m)

xdut vdd 0 inp ej2 outp outn outp outn clk chopamp
Cp outp 0 2p
Cn outn 0 2p

* The static runs set the chopper phase by a 1 kOhm pull on the divider output, as
* benches/noise.sp does. In the chopped run the pull is 1 TOhm and leaves the divider free.
Vphase phase_set 0 {phase_high * vdd}
Rphase phase_set xdut.phase {rphase}

.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14 chgtol = 1e-15

.control
foreach case 0 1 2

  * chopped, then static in each phase
  if $case = 0
    set label = chopped
  end
  if $case = 1
    alterparam clk_on = 0
    alterparam rphase = 1k
    reset
    set label = static_low
  end
  if $case = 2
    alterparam phase_high = 1
    reset
    set label = static_high
  end

  tran 50n 225u 0 200n
  let out = v(outp) - v(outn)
  let cm = (v(outp) + v(outn)) / 2
  let last = length(out) - 1
  let after = time[1,last]

  * window averages and gains, as benches/chop.sp reads them
  meas tran out_zero integ out from=25u to=75u
  let out_zero = out_zero / 50u
  meas tran out_22 integ out from=100u to=150u
  let out_22 = out_22 / 50u
  meas tran out_1m integ out from=175u to=225u
  let out_1m = out_1m / 50u
  let gain_db = 20 * log10((abs(out_1m - out_22) + 1e-15) / (1m - 22u))
  let gain22_db = 20 * log10((abs(out_22 - out_zero) + 1e-15) / 22u)
  let step22_mv = 1e3 * (out_22 - out_zero)
  echo "$label gain_db = $&gain_db"
  echo "$label gain22_db = $&gain22_db"
  echo "$label step22_mv = $&step22_mv"

  * ph1 edges over the whole run
  let high = v(xdut.ph1) gt {vdd} / 2
  let flips = abs(high[1,last] - high[0,last - 1])
  let ph1_edges = mean(flips) * last
  echo "$label ph1_edges = $&ph1_edges"

  * each window of one chop period
  foreach start 25 100 175
    let t0 = $start * 1e-6
    let t1 = t0 + 50e-6
    meas tran out_avg integ out from=$&t0 to=$&t1
    let out_avg = out_avg / (t1 - t0)
    meas tran out_pp pp out from=$&t0 to=$&t1
    meas tran cm_avg integ cm from=$&t0 to=$&t1
    let cm_avg = cm_avg / (t1 - t0)
    meas tran cm_pp pp cm from=$&t0 to=$&t1

    * The outputs are read 1 ns before the window end, because the last window ends on
    * the final time point and a find there can fall outside the run by a rounding step.
    let t_end = t1 - 1e-9
    meas tran outp_end find v(outp) at=$&t_end
    meas tran outn_end find v(outn) at=$&t_end

    * sign changes of the output about its window mean
    let above = out gt out_avg
    let turns = abs(above[1,last] - above[0,last - 1])
    let inside = (after gt t0) * (after le t1)
    let crossings = mean(turns * inside) * last

    let out_avg_mv = 1e3 * out_avg
    let out_pp_mv = 1e3 * out_pp
    let cm_pp_mv = 1e3 * cm_pp
    echo "$label window $start us out_avg_mv = $&out_avg_mv out_pp_mv = $&out_pp_mv crossings = $&crossings"
    echo "$label window $start us cm_avg_v = $&cm_avg cm_pp_mv = $&cm_pp_mv outp_end_v = $&outp_end outn_end_v = $&outn_end"
  end
end
.endc
.end
