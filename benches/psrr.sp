* psrr: supply rejection of chopamp at 20 kHz on the static case

* ==============================================================================
* psrr.sp    static .ac with a supply ripple, both chopper phases
* ==============================================================================

* The schematic is symmetric, so the differential output hardly moves with vdd.
* The ripple is therefore read single-ended at outp and referred to the input
* through the differential gain, which is what an unbalanced load would see.
.param vcm        = -1
.param phase_high = 0
.param ripple     = 1
.param signal     = 0

Vdd vdd 0 dc {vdd} ac {ripple}
Vsen vsens 0 {vdd}
Vclk clk 0 0

Ij1 vsens ej1 2u
xq1 0 0 ej1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Bcm cm 0 V = {vcm} < 0 ? v(ej1) : {vcm}
Vsig inp cm dc 0 ac {signal}
Vinn inn cm 0

xdut vdd 0 inp inn outp outn outp outn clk chopamp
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
foreach high 0 1
  alterparam phase_high = $high
  alterparam ripple = 1
  alterparam signal = 0
  reset
  ac lin 1 20k 20k
  let supply = abs(v(outp))
  set first = $curplot
  alterparam ripple = 0
  alterparam signal = 1
  reset
  ac lin 1 20k 20k
  let gain = abs(v(outp) - v(outn))
  let psrr_20k_db = db(gain / {$first}.supply)
  echo "psrr_20k_db = $&psrr_20k_db"
end
.endc
.end
