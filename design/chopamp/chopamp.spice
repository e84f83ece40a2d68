* chopamp schematic template, filled from sizes.toml by jalon/blocks/schematic.py

* ==============================================================================
* chopamp.spice    chopper-stabilised front end, schematic
* ==============================================================================

* Fields in braces are sizes.toml entries. A line ending in '$ repeat KEY' is one
* finger, written KEY times by the generator, because m= would give all fingers
* one mismatch draw. '$ series KEY' chains KEY resistor units.

.subckt chopamp vdd vss inp inn outp outn senp senn clk

* ------------------------------------------------------------------------------
* clock path
* ------------------------------------------------------------------------------

xclock vdd vss clk phase ph1 ph2 ph1d ph2d chopclk

* ------------------------------------------------------------------------------
* choppers
* ------------------------------------------------------------------------------

* CH_in and CH_fb sit at the pair gates, with each switch pair's body at its input
xchin  inp inn gap gan ph1 ph2 inp inn chquad_in
xchfb  fbp fbn gbp gbn ph1 ph2 fbp fbn chquad_in

* CH_out follows the first stage and switches after CH_in
xchout o1p o1n g2p g2n ph1d ph2d vss vss chquad_out

* ------------------------------------------------------------------------------
* first stage, pairs and tails
* ------------------------------------------------------------------------------

* pair A, k = 2 against pair B at half the width and current
xma1 fn gap sa vss sky130_fd_pr__nfet_01v8_lvt W={pair_a.w} L={pair_a.l} $ repeat {pair_a.fingers}
xma2 fp gan sa vss sky130_fd_pr__nfet_01v8_lvt W={pair_a.w} L={pair_a.l} $ repeat {pair_a.fingers}
xmb1 fp gbp sb vss sky130_fd_pr__nfet_01v8_lvt W={pair_b.w} L={pair_b.l} $ repeat {pair_b.fingers}
xmb2 fn gbn sb vss sky130_fd_pr__nfet_01v8_lvt W={pair_b.w} L={pair_b.l} $ repeat {pair_b.fingers}

* tail sinks, 2:1 in unit fingers on one gate line
xmta sa vbt vss vss sky130_fd_pr__nfet_01v8 W={tail.w} L={tail.l} $ repeat {tail.a_fingers}
xmtb sb vbt vss vss sky130_fd_pr__nfet_01v8 W={tail.w} L={tail.l} $ repeat {tail.b_fingers}

* ------------------------------------------------------------------------------
* first stage, folded cascode
* ------------------------------------------------------------------------------

* folding sources under first-stage CMFB
xmfp fp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 W={fold.w} L={fold.l} $ repeat {fold.fingers}
xmfn fn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 W={fold.w} L={fold.l} $ repeat {fold.fingers}

* PMOS cascodes
xmcp o1p vbpc fp vdd sky130_fd_pr__pfet_01v8_lvt W={pcas.w} L={pcas.l} $ repeat {pcas.fingers}
xmcn o1n vbpc fn vdd sky130_fd_pr__pfet_01v8_lvt W={pcas.w} L={pcas.l} $ repeat {pcas.fingers}

* NMOS cascoded sinks
xmnp o1p vbnc kp vss sky130_fd_pr__nfet_01v8 W={ncas.w} L={ncas.l} $ repeat {ncas.fingers}
xmnn o1n vbnc kn vss sky130_fd_pr__nfet_01v8 W={ncas.w} L={ncas.l} $ repeat {ncas.fingers}
xmkp kp vbn vss vss sky130_fd_pr__nfet_01v8 W={sink.w} L={sink.l} $ repeat {sink.fingers}
xmkn kn vbn vss vss sky130_fd_pr__nfet_01v8 W={sink.w} L={sink.l} $ repeat {sink.fingers}

* ------------------------------------------------------------------------------
* first-stage CMFB
* ------------------------------------------------------------------------------

* o1p and o1n against vref, the reference side feeding the diode of the folding sources
xmc1 vdd o1p sc1 vss sky130_fd_pr__nfet_01v8_lvt W={cmfb.w} L={cmfb.l} $ repeat {cmfb.fingers}
xmc2 vcmfb vref sc1 vss sky130_fd_pr__nfet_01v8_lvt W={cmfb.w} L={cmfb.l} $ repeat {cmfb.fingers}
xmc3 vdd o1n sc2 vss sky130_fd_pr__nfet_01v8_lvt W={cmfb.w} L={cmfb.l} $ repeat {cmfb.fingers}
xmc4 vcmfb vref sc2 vss sky130_fd_pr__nfet_01v8_lvt W={cmfb.w} L={cmfb.l} $ repeat {cmfb.fingers}
xmc5 sc1 vbt vss vss sky130_fd_pr__nfet_01v8 W={tail.w} L={tail.l} $ repeat {cmfb.tail_fingers}
xmc6 sc2 vbt vss vss sky130_fd_pr__nfet_01v8 W={tail.w} L={tail.l} $ repeat {cmfb.tail_fingers}
xmcd vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 W={fold.w} L={fold.l} $ repeat {cmfb.diode_fingers}

* ------------------------------------------------------------------------------
* second stage
* ------------------------------------------------------------------------------

* common source, g2p drives outn
xm2p outn g2p vss vss sky130_fd_pr__nfet_01v8 W={stage2.nw} L={stage2.nl} $ repeat {stage2.nfingers}
xm2n outp g2n vss vss sky130_fd_pr__nfet_01v8 W={stage2.nw} L={stage2.nl} $ repeat {stage2.nfingers}
xl2p outn vcmo vdd vdd sky130_fd_pr__pfet_01v8 W={stage2.pw} L={stage2.pl} $ repeat {stage2.pfingers}
xl2n outp vcmo vdd vdd sky130_fd_pr__pfet_01v8 W={stage2.pw} L={stage2.pl} $ repeat {stage2.pfingers}

* Miller capacitors
xccp outn g2p sky130_fd_pr__cap_mim_m3_1 W={miller.w} L={miller.l}
xccn outp g2n sky130_fd_pr__cap_mim_m3_1 W={miller.w} L={miller.l}

* ------------------------------------------------------------------------------
* output common-mode servo
* ------------------------------------------------------------------------------

* PMOS pair compares the two tail nodes; sb above sa raises vcmo and lowers the output.
* vcmo is held low-impedance by a diode of the load device, so that the output node
* carries the only low-frequency pole of the common-mode loop. The diode's sink copies
* the second-stage devices at their own gates, so the servo only trims what is left.
xmsd vcmo vcmo vdd vdd sky130_fd_pr__pfet_01v8 W={stage2.pw} L={stage2.pl} $ repeat {servo.diode_fingers}
xmsp vcmo g2p vss vss sky130_fd_pr__nfet_01v8 W={stage2.nw} L={stage2.nl} $ repeat {servo.sink_fingers}
xmsn vcmo g2n vss vss sky130_fd_pr__nfet_01v8 W={stage2.nw} L={stage2.nl} $ repeat {servo.sink_fingers}

* Only ms2's side reaches vcmo, through the mirror ms3, and ms8 sources the half
* tail current that ms3 sinks at balance. ms1 drains into a diode. Driving vcmo
* from ms1 put its drain within a threshold of its gate at sa, and it left
* saturation on fast devices when hot. A PMOS mirror to return ms1's current
* was tried too, and its chop and startup runs took far longer than these.
xms1 sq   sa  ss   vdd sky130_fd_pr__pfet_01v8_lvt W={servo.w}  L={servo.l}  $ repeat {servo.fingers}
xms2 sd   sb  ss   vdd sky130_fd_pr__pfet_01v8_lvt W={servo.w}  L={servo.l}  $ repeat {servo.fingers}
xms3 vcmo sd  vss  vss sky130_fd_pr__nfet_01v8     W={servo.nw} L={servo.nl} $ repeat {servo.nfingers}
xms4 sd   sd  vss  vss sky130_fd_pr__nfet_01v8     W={servo.nw} L={servo.nl} $ repeat {servo.nfingers}
xms6 sq   sq  vss  vss sky130_fd_pr__nfet_01v8     W={servo.nw} L={servo.nl} $ repeat {servo.nfingers}
xms5 ss   vbp vdd  vdd sky130_fd_pr__pfet_01v8     W={bias.pw}  L={bias.pl}  $ repeat {servo.tail_fingers}
xms8 vcmo vbp vdd  vdd sky130_fd_pr__pfet_01v8     W={bias.pw}  L={bias.pl}  $ repeat {servo.source_fingers}

* ------------------------------------------------------------------------------
* feedback divider
* ------------------------------------------------------------------------------

xrg1 fbp mid vss sky130_fd_pr__res_high_po W={divider.w} L={divider.l}
xrg2 mid fbn vss sky130_fd_pr__res_high_po W={divider.w} L={divider.l}
xrfp senp fbp vss sky130_fd_pr__res_high_po W={divider.w} L={divider.l} $ series {divider.rf_units}
xrfn senn fbn vss sky130_fd_pr__res_high_po W={divider.w} L={divider.l} $ series {divider.rf_units}

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------

* beta multiplier in weak inversion, I = n Vt ln(K) / R
xmb0 vbc vbc vss vss sky130_fd_pr__nfet_01v8 W={bias.nw} L={bias.nl} $ repeat 1
xmbk vbp vbc rb vss sky130_fd_pr__nfet_01v8 W={bias.nw} L={bias.nl} $ repeat {bias.ratio}
xrb  rb  vss vss sky130_fd_pr__res_high_po W={bias.r_w} L={bias.r_l} $ series {bias.r_units}
xmp0 vbc vbp vdd vdd sky130_fd_pr__pfet_01v8 W={bias.pw} L={bias.pl} $ repeat 1
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W={bias.pw} L={bias.pl} $ repeat 1

* start-up leg: pulls vbp down while the core carries no current
xmu1 su vss vdd vdd sky130_fd_pr__pfet_01v8 W={startup.pw} L={startup.pl} $ repeat 1
xmu2 su vbc vss vss sky130_fd_pr__nfet_01v8 W={bias.nw} L={bias.nl} $ repeat {startup.sense}
xmu3 vbp su vss vss sky130_fd_pr__nfet_01v8 W={startup.kw} L={startup.kl} $ repeat 1

* tail gate line
xmpt vbt vbp vdd vdd sky130_fd_pr__pfet_01v8 W={bias.pw} L={bias.pl} $ repeat {bias.tail_branch}
xmdt vbt vbt vss vss sky130_fd_pr__nfet_01v8 W={tail.w} L={tail.l} $ repeat {tail.ref_fingers}

* sink gate line
xmpn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W={bias.pw} L={bias.pl} $ repeat 1
xmdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 W={sink.w} L={sink.l} $ repeat {sink.ref_fingers}

* NMOS cascode gate line
xmpc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 W={bias.pw} L={bias.pl} $ repeat {ncas.ref_branch}
xmdc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W={ncas.ref_w} L={ncas.ref_l} $ repeat 1

* PMOS cascode gate line, fed from an NMOS copy of the core current
xmnq vbpc vbc vss vss sky130_fd_pr__nfet_01v8 W={bias.nw} L={bias.nl} $ repeat 1
xmdq vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W={pcas.ref_w} L={pcas.ref_l} $ repeat 1

* CMFB reference, a replica of the second-stage device
xmpr vref vbp vdd vdd sky130_fd_pr__pfet_01v8 W={bias.pw} L={bias.pl} $ repeat 1
xmdr vref vref vss vss sky130_fd_pr__nfet_01v8 W={stage2.nw} L={stage2.nl} $ repeat {stage2.ref_fingers}

.ends chopamp

* ==============================================================================
* chopper quads
* ==============================================================================

.subckt chquad_in in_p in_n out_p out_n ph1 ph2 body_p body_n
xs1 in_p ph1 out_p body_p sky130_fd_pr__nfet_01v8_lvt W={ch_in.w} L={ch_in.l} $ repeat {ch_in.fingers}
xs3 in_p ph2 out_n body_p sky130_fd_pr__nfet_01v8_lvt W={ch_in.w} L={ch_in.l} $ repeat {ch_in.fingers}
xs4 in_n ph2 out_p body_n sky130_fd_pr__nfet_01v8_lvt W={ch_in.w} L={ch_in.l} $ repeat {ch_in.fingers}
xs2 in_n ph1 out_n body_n sky130_fd_pr__nfet_01v8_lvt W={ch_in.w} L={ch_in.l} $ repeat {ch_in.fingers}
.ends chquad_in

.subckt chquad_out in_p in_n out_p out_n ph1 ph2 body_p body_n
xs1 in_p ph1 out_p body_p sky130_fd_pr__nfet_01v8_lvt W={ch_out.w} L={ch_out.l} $ repeat {ch_out.fingers}
xs3 in_p ph2 out_n body_p sky130_fd_pr__nfet_01v8_lvt W={ch_out.w} L={ch_out.l} $ repeat {ch_out.fingers}
xs4 in_n ph2 out_p body_n sky130_fd_pr__nfet_01v8_lvt W={ch_out.w} L={ch_out.l} $ repeat {ch_out.fingers}
xs2 in_n ph1 out_n body_n sky130_fd_pr__nfet_01v8_lvt W={ch_out.w} L={ch_out.l} $ repeat {ch_out.fingers}
.ends chquad_out
