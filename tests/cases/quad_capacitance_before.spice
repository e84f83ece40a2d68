* quad_capacitance_before.spice    example quad before the crossing mend
* The capacitor lines of the example quad as design/chopamp/study/quad_capacitance.py
* extracted it with signoff extract in run 20261223-012224, on a copy of commit 656e457.
* The device lines are left out.
.subckt example in_p in_n out_p out_n ph1 ph2 b
Cw0 b in_n 7.5703e-16
Cw1 b in_p 7.7971e-16
Cw2 b out_n 2.10666e-15
Cw3 b out_p 2.25597e-15
Cw4 b ph1 8.2538e-16
Cw5 b ph2 6.0807e-16
Cw6 in_n in_p 4.15e-18
Cw7 in_n out_n 5.8721e-16
Cw8 in_n out_p 4.0639e-16
Cw9 in_n ph1 1.8079e-16
Cw10 in_n ph2 9.318e-17
Cw11 in_p out_n 4.0638e-16
Cw12 in_p out_p 5.6491e-16
Cw13 in_p ph1 1.8079e-16
Cw14 in_p ph2 9.318e-17
Cw15 out_n out_p 1.09749e-15
Cw16 out_n ph1 1.3822e-16
Cw17 out_n ph2 9.856e-17
Cw18 out_p ph1 1.5494e-16
Cw19 out_p ph2 9.816e-17
Cw20 ph1 ph2 4.68e-16
.ends example
