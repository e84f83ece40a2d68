* loop: differential and common-mode loop gain of chopamp by Tian probe

* ==============================================================================
* loop.sp    Tian probe at senp and senn, both chopper phases
* ==============================================================================

* The probe opens the loop where the level above joins outp to senp and outn to
* senn. Each side has a voltage source in series and a current source into the
* divider side; the four runs give the return ratio (Tian's two-injection form).
.param vcm        = -1
.param phase_high = 0

* supply and clock held low
Vdd vdd 0 {vdd}
Vsen vsens 0 {vdd}
Vclk clk 0 0

* input at the junction common mode, or at vcm when given
Ij1 vsens ej1 2u
xq1 0 0 ej1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Bcm inp 0 V = {vcm} < 0 ? v(ej1) : {vcm}
Vinn inn inp 0

* probes
Vpp senp outp dc 0 ac 0
Vpn senn outn dc 0 ac 0
Ipp 0 senp dc 0 ac 0
Ipn 0 senn dc 0 ac 0

xdut vdd 0 inp inn outp outn senp senn clk chopamp
Cp outp 0 2p
Cn outn 0 2p

* The block's operating point needs gmin stepping, which drops a .nodeset, so a
* 1 kOhm pull on the labelled divider output chooses the chopper phase instead.
* Once the divider holds that state the pull carries no current.
Vphase phase_set 0 {phase_high * vdd}
Rphase phase_set xdut.phase 1k
.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14
.options klu

.control
let run = 0
foreach high 0 1
  alterparam phase_high = $high
  reset
  op
  let phase_v = v(xdut.phase)
  let idd_static_ua = -1e6 * i(vdd)
  echo "phase_v = $&phase_v"
  echo "idd_static_ua = $&idd_static_ua"

  * differential mode, voltage then current injection
  alter vpp acmag = 1
  alter vpn acmag = 1
  alter vpn acphase = 180
  ac dec 20 100 100meg
  let a = (v(outp) - v(outn)) / 2
  let b = (i(vpp) - i(vpn)) / 2
  set first = $curplot
  alter vpp acmag = 0
  alter vpn acmag = 0
  alter ipp acmag = 1
  alter ipn acmag = 1
  alter ipn acphase = 180
  ac dec 20 100 100meg
  let c = (v(outp) - v(outn)) / 2
  let d = (i(vpp) - i(vpn)) / 2
  let a = {$first}.a
  let b = {$first}.b
  let rr = (2 * (b * c - a * d) + a - d + 1) / (2 * (a * d - b * c) - a + d)
  let mag = abs(rr)
  let phs = 180 / pi * cph(rr)
  meas ac ugf_hz when mag = 1 fall = 1
  meas ac phase_at_ugf find phs when mag = 1 fall = 1
  let pm_deg = 180 + phase_at_ugf
  let ugf_khz = ugf_hz / 1e3
  let loop_gain_100hz_db = db(mag[0])
  echo "pm_deg = $&pm_deg"
  echo "ugf_khz = $&ugf_khz"
  echo "loop_gain_100hz_db = $&loop_gain_100hz_db"

  * common mode, voltage then current injection
  alter ipp acmag = 0
  alter ipn acmag = 0
  alter ipn acphase = 0
  alter vpp acmag = 1
  alter vpn acmag = 1
  alter vpn acphase = 0
  ac dec 20 100 100meg
  let a = (v(outp) + v(outn)) / 2
  let b = (i(vpp) + i(vpn)) / 2
  set first = $curplot
  alter vpp acmag = 0
  alter vpn acmag = 0
  alter ipp acmag = 1
  alter ipn acmag = 1
  ac dec 20 100 100meg
  let c = (v(outp) + v(outn)) / 2
  let d = (i(vpp) + i(vpn)) / 2
  let a = {$first}.a
  let b = {$first}.b
  let rr = (2 * (b * c - a * d) + a - d + 1) / (2 * (a * d - b * c) - a + d)
  let mag = abs(rr)
  let phs = 180 / pi * cph(rr)
  meas ac ugf_cm_hz when mag = 1 fall = 1
  meas ac phase_cm find phs when mag = 1 fall = 1
  let pm_cm_deg = 180 + phase_cm
  let ugf_cm_khz = ugf_cm_hz / 1e3
  echo "pm_cm_deg = $&pm_cm_deg"
  echo "ugf_cm_khz = $&ugf_cm_khz"
  alter ipp acmag = 0
  alter ipn acmag = 0
end
.endc
.end
