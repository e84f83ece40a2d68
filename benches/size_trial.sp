* size_trial: operating point, gain, noise and loop of chopamp for one sizing trial

* ==============================================================================
* size_trial.sp    static figures of one sizing trial at one condition
* ==============================================================================

* The sizing runner supplies the models, .temp, the parameters vdd, vcm, unit_w
* and unit_l, and the switches do_noise and do_loop, and puts the saturation
* margin lines of the listed devices in place of the line '* margins'. A negative
* vcm takes the junction common mode. The trial runs in the phase low alone. The
* trial schematic carries a probe pair, vcmfb_probe and icmfb_probe, between vcmfb
* and the folding-source gates, which the signed-off schematic does not.
.param phase_high = 0

* supply and clock held low
Vdd  vdd   0 {vdd}
Vsen vsens 0 {vdd}
Vclk clk   0 0

* input at the junction common mode, or at vcm when given
Ij1  vsens ej1 2u
xq1  0 0 ej1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Bcm  cm  0 V = {vcm} < 0 ? v(ej1) : {vcm}
Vsig inp cm dc 0 ac 1
Vinn inn cm 0

* Tian probes at senp and senn
Vpp senp outp dc 0 ac 0
Vpn senn outn dc 0 ac 0
Ipp 0 senp dc 0 ac 0
Ipn 0 senn dc 0 ac 0

xdut vdd 0 inp inn outp outn senp senn clk chopamp
Cp outp 0 2p
Cn outn 0 2p

* one divider unit alone, for the source resistance that CH_fb sees
Vru ru 0 1
xru ru 0 0 sky130_fd_pr__res_high_po W={unit_w} L={unit_l}

* chopper phase by a pull on the labelled divider output, as in the noise bench
Vphase phase_set 0 {phase_high * vdd}
Rphase phase_set xdut.phase 1k
.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14

* The default solver stays, since KLU leaves the noise spectrum empty.

.control

* operating point, margins and the figures of the hand checks
op
let vcm_v = v(cm)
let idd_ua = -1e6 * i(vdd)
let out_cm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(cm))
let r_unit_ohm = -1 / i(vru)
echo "vcm_v = $&vcm_v"
echo "idd_ua = $&idd_ua"
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "r_unit_ohm = $&r_unit_ohm"
* margins

* Noise at 20 kHz, and the closed-loop gain at 10 Hz as the output noise over
* the input-referred noise, which saves the operating point of an ac run.
if do_noise > 0
  noise v(outp, outn) vsig lin 2 10 20k
  setplot previous
  let gain_db = db(onoise_spectrum[0] / inoise_spectrum[0])
  let vn_20k_nv = 1e9 * inoise_spectrum[1]
  echo "gain_db = $&gain_db"
  echo "vn_20k_nv = $&vn_20k_nv"
end

* One probe side is driven at a time. The nominal block is symmetric, so the
* differential and common-mode returns separate as half-sum and half-difference,
* each carrying half the injection, which the factor 2 restores.
if do_loop > 0
  alter vsig acmag = 0
  alter vpp acmag = 1
  ac dec 20 1 100meg
  let adm = v(outp) - v(outn)
  let bdm = i(vpp) - i(vpn)
  let acm = v(outp) + v(outn)
  let bcm = i(vpp) + i(vpn)
  set first = $curplot
  alter vpp acmag = 0
  alter ipp acmag = 1
  ac dec 20 1 100meg
  let cdm = v(outp) - v(outn)
  let ddm = i(vpp) - i(vpn)
  let ccm = v(outp) + v(outn)
  let dcm = i(vpp) + i(vpn)
  let a = {$first}.adm
  let b = {$first}.bdm
  let rr = (2 * (b * cdm - a * ddm) + a - ddm + 1) / (2 * (a * ddm - b * cdm) - a + ddm)
  let mag = abs(rr)
  let phs = 180 / pi * cph(rr)
  meas ac ugf_hz when mag = 1 fall = 1
  meas ac phase_at_ugf find phs when mag = 1 fall = 1
  let pm_deg = 180 + phase_at_ugf
  let ugf_khz = ugf_hz / 1e3
  let loop_gain_db = db(mag[0])
  meas ac mag_100hz find mag at = 100
  let loop_gain_100hz_db = db(mag_100hz)
  echo "pm_deg = $&pm_deg"
  echo "ugf_khz = $&ugf_khz"
  echo "loop_gain_db = $&loop_gain_db"
  echo "loop_gain_100hz_db = $&loop_gain_100hz_db"
  let a = {$first}.acm
  let b = {$first}.bcm
  let rr = (2 * (b * ccm - a * dcm) + a - dcm + 1) / (2 * (a * dcm - b * ccm) - a + dcm)
  let mag = abs(rr)
  let phs = 180 / pi * cph(rr)
  meas ac ugf_cm_hz when mag = 1 fall = 1
  meas ac phase_cm find phs when mag = 1 fall = 1
  let pm_cm_deg = 180 + phase_cm
  echo "pm_cm_deg = $&pm_cm_deg"

  * first-stage common-mode loop, broken between vcmfb and the folding-source gates
  alter ipp acmag = 0
  alter v.xdut.vcmfb_probe acmag = 1
  ac dec 20 1 100meg
  let afb = v(xdut.vcmfb)
  let bfb = i(v.xdut.vcmfb_probe)
  set second = $curplot
  alter v.xdut.vcmfb_probe acmag = 0
  alter i.xdut.icmfb_probe acmag = 1
  ac dec 20 1 100meg
  let a = {$second}.afb
  let b = {$second}.bfb
  let c = v(xdut.vcmfb)
  let d = i(v.xdut.vcmfb_probe)
  let rr = (2 * (b * c - a * d) + a - d + 1) / (2 * (a * d - b * c) - a + d)
  let mag = abs(rr)
  let phs = 180 / pi * cph(rr)
  meas ac ugf_cmfb_hz when mag = 1 fall = 1
  meas ac phase_cmfb find phs when mag = 1 fall = 1
  let pm_cmfb_deg = 180 + phase_cmfb
  let loop_cmfb_db = db(mag[0])
  let ugf_cmfb_khz = ugf_cmfb_hz / 1e3
  echo "pm_cmfb_deg = $&pm_cmfb_deg"
  echo "ugf_cmfb_khz = $&ugf_cmfb_khz"
  echo "loop_cmfb_db = $&loop_cmfb_db"
end
.endc
.end
