* two_inverters: two inverters in a row, for the logic generator's tests

.subckt two_inverters vdd vss a y
XM1 mid a   vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XM2 mid a   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25
XM3 y   mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XM4 y   mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25
.ends

* a body off its rail
.subckt wrong_body vdd vss a y
XM1 y a vss vdd sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25
.ends

* a device of a model the generator does not draw
.subckt wrong_model vdd vss a y
XM1 y a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ends

* a multiplier, which the generator refuses
.subckt with_multiplier vdd vss a y
XM1 y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2
.ends

* a width off the 5 nm grid
.subckt off_grid vdd vss a y
XM1 y a vss vss sky130_fd_pr__nfet_01v8 W=0.423 L=0.15
.ends

* a port that reaches no device
.subckt idle_port vdd vss a y z
XM1 y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25
.ends

* no device at all
.subckt empty vdd vss a
.ends

* an nfet held off by a gate on vss
.subckt rail_gate vdd vss a y
XM1 y vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XM2 y a   vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25
.ends
