* quad_capacitance_after.spice    example quad after the crossing mend
* The capacitor lines of the example quad as design/chopamp/study/quad_capacitance.py
* extracted it with signoff extract in run 20261223-012222, on commit e1f47e8 with the
* mend of commit 2b5e261 applied. The device lines are left out.
.subckt example in_p in_n out_p out_n ph1 ph2 b
Cw0 b in_n 7.8139e-16
Cw1 b in_p 7.8139e-16
Cw2 b out_n 2.63173e-15
Cw3 b out_p 2.63152e-15
Cw4 b ph1 8.4746e-16
Cw5 b ph2 6.0807e-16
Cw6 in_n in_p 4.15e-18
Cw7 in_n out_n 5.6155e-16
Cw8 in_n out_p 4.0122e-16
Cw9 in_n ph1 1.8079e-16
Cw10 in_n ph2 9.318e-17
Cw11 in_p out_n 4.0122e-16
Cw12 in_p out_p 5.6155e-16
Cw13 in_p ph1 1.8079e-16
Cw14 in_p ph2 9.318e-17
Cw15 out_n out_p 1.4301e-15
Cw16 out_n ph1 1.377e-16
Cw17 out_n ph2 9.793e-17
Cw18 out_p ph1 1.377e-16
Cw19 out_p ph2 9.793e-17
Cw20 ph1 ph2 4.68e-16
.ends example
