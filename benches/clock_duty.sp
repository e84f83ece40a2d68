* clock_duty: chopper phases of the clock path at one clk duty

* ==============================================================================
* clock_duty.sp    phase duty, gap, delay and supply current
* ==============================================================================

* signoff supplies the models, vdd, temp and the clk duty, and tests/test_clock.py
* puts its own header in front. The deck sets no duty of its own, since its
* .param would come after the supplied one and win.
.param period = 25u
.param edge   = 2n

* supply and clk at 40 kHz
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1u {edge} {edge} {duty * period - edge} {period})

Xdut vdd 0 clk phase ph1 ph2 ph1d ph2d chopclk

* switch loads of the block at the sizes of sizes.toml
* Each of ph1 and ph2 drives two switches of CH_in and two of CH_fb, 16 fingers
* of 5/0.15 um, and each of ph1d and ph2d two switches of CH_out, 2 fingers of
* 2/0.15 um. Their channels sit at the input common mode, and the CH_out bodies
* on vss, one instance a finger. tests/test_clock.py holds these lines to sizes.toml.
Vcm cm 0 0.6
xload_ph1_1  cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_2  cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_3  cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_4  cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_5  cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_6  cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_7  cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_8  cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_9  cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_10 cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_11 cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_12 cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_13 cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_14 cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_15 cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1_16 cm ph1  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_1  cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_2  cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_3  cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_4  cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_5  cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_6  cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_7  cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_8  cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_9  cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_10 cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_11 cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_12 cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_13 cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_14 cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_15 cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph2_16 cm ph2  cm cm sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15
xload_ph1d_1  cm ph1d cm 0  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
xload_ph1d_2  cm ph1d cm 0  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
xload_ph2d_1  cm ph2d cm 0  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
xload_ph2d_2  cm ph2d cm 0  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15

.nodeset v(phase) = {vdd}

* The charge tolerance is cut to 1 fC. At the default 10 fC a time step that
* flips a latch node of a few fF passes the truncation check, and the divider
* changes state with no clk edge while clk ramps. 1 fC holds for clk edges up
* to 300 ns; edges of 1 us need 0.1 fC.
.options reltol = 1e-5 vntol = 1e-9 abstol = 1e-14 chgtol = 1e-15
.options klu

.control
set num_threads = 1

* three clk periods; edges are counted from the first ph1 rise after 20 us
tran 500n 76.6u
let half  = 0.5 * v(vdd)[0]
let low   = 0.1 * v(vdd)[0]
let high  = 0.9 * v(vdd)[0]

* ph1 and ph2 edges over one whole chopper period
meas tran r1 when v(ph1)=$&half rise=1 td=20u
let start = r1 - 1u
meas tran f1 when v(ph1)=$&half fall=1 td=$&r1
meas tran r2 when v(ph1)=$&half rise=2 td=$&start
meas tran s1 when v(ph2)=$&half rise=1 td=$&r1
meas tran e1 when v(ph2)=$&half fall=1 td=$&s1

* delayed phases after each edge of the phases
meas tran dr1 when v(ph1d)=$&half rise=1 td=$&r1
meas tran df1 when v(ph1d)=$&half fall=1 td=$&f1
meas tran dr2 when v(ph1d)=$&half rise=2 td=$&start
meas tran ds1 when v(ph2d)=$&half rise=1 td=$&s1
meas tran de1 when v(ph2d)=$&half fall=1 td=$&e1

* non-overlap: the falling phase below 10 % until the rising one passes 10 %
meas tran ga1 when v(ph2)=$&low fall=1 td=$&start
meas tran gb1 when v(ph1)=$&low rise=1 td=$&start
meas tran gc1 when v(ph1)=$&low fall=1 td=$&start
meas tran gd1 when v(ph2)=$&low rise=1 td=$&start
meas tran ga2 when v(ph2)=$&low fall=2 td=$&start
meas tran gb2 when v(ph1)=$&low rise=2 td=$&start
meas tran ha1 when v(ph2d)=$&low fall=1 td=$&start
meas tran hb1 when v(ph1d)=$&low rise=1 td=$&start
meas tran hc1 when v(ph1d)=$&low fall=1 td=$&start
meas tran hd1 when v(ph2d)=$&low rise=1 td=$&start
meas tran ha2 when v(ph2d)=$&low fall=2 td=$&start
meas tran hb2 when v(ph1d)=$&low rise=2 td=$&start

* 10 to 90 % edges of ph1 under its load
meas tran up10   when v(ph1)=$&low rise=1 td=$&start
meas tran up90   when v(ph1)=$&high rise=1 td=$&start
meas tran down90 when v(ph1)=$&high fall=1 td=$&r1
meas tran down10 when v(ph1)=$&low fall=1 td=$&r1

* supply current over the same period
meas tran idd avg i(Vdd) from=$&r1 to=$&r2

* figures
let span                 = r2 - r1
let ph1_duty_pct         = 100 * (f1 - r1) / span
let ph2_duty_pct         = 100 * (e1 - s1) / span
let ph1d_duty_pct        = 100 * (df1 - dr1) / (dr2 - dr1)
let ph2d_duty_pct        = 100 * (de1 - ds1) / (dr2 - dr1)
let imbalance_ns         = 1e9 * ((f1 - r1) - (e1 - s1))
let imbalance_delayed_ns = 1e9 * ((df1 - dr1) - (de1 - ds1))
let gaps                 = vector(3)
let gaps[0]              = gb1 - ga1
let gaps[1]              = gd1 - gc1
let gaps[2]              = gb2 - ga2
let gap_ns               = 1e9 * minimum(gaps)
let gaps[0]              = hb1 - ha1
let gaps[1]              = hd1 - hc1
let gaps[2]              = hb2 - ha2
let gap_delayed_ns       = 1e9 * minimum(gaps)
let delays               = vector(4)
let delays[0]            = dr1 - r1
let delays[1]            = df1 - f1
let delays[2]            = ds1 - s1
let delays[3]            = de1 - e1
let delay_ns             = 1e9 * delays[0]
let delay_min_ns         = 1e9 * minimum(delays)
let delay_max_ns         = 1e9 * maximum(delays)
let rise_ns              = 1e9 * (up90 - up10)
let fall_ns              = 1e9 * (down10 - down90)
let idd_ua               = -1e6 * idd

echo "ph1_duty_pct = $&ph1_duty_pct"
echo "ph2_duty_pct = $&ph2_duty_pct"
echo "imbalance_ns = $&imbalance_ns"
echo "gap_ns = $&gap_ns"
echo "delay_ns = $&delay_ns"
echo "delay_min_ns = $&delay_min_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "ph1d_duty_pct = $&ph1d_duty_pct"
echo "ph2d_duty_pct = $&ph2d_duty_pct"
echo "imbalance_delayed_ns = $&imbalance_delayed_ns"
echo "gap_delayed_ns = $&gap_delayed_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
