* ramp: a slow rising edge through a pull-up stack onto a MOS capacitor

.subckt ramp vdd vss a y
XM1 ramp  a    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XM2 ramp  a    stack vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25
XM3 stack vss  vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.6
XM4 vdd   ramp vdd   vdd sky130_fd_pr__pfet_01v8 W=2.5  L=2.5
XM5 y     ramp vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
XM6 y     ramp vdd   vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
.ends
