npretention: wv_majnp_1 held in evaluate, every code, Y loaded with 1 fF

* one copy per code ABC, inputs tied to the rails
x000 y000 0 0 0 clk vdd 0 wv_majnp_1
x001 y001 0 0 vdd clk vdd 0 wv_majnp_1
x010 y010 0 vdd 0 clk vdd 0 wv_majnp_1
x011 y011 0 vdd vdd clk vdd 0 wv_majnp_1
x100 y100 vdd 0 0 clk vdd 0 wv_majnp_1
x101 y101 vdd 0 vdd clk vdd 0 wv_majnp_1
x110 y110 vdd vdd 0 clk vdd 0 wv_majnp_1
x111 y111 vdd vdd vdd clk vdd 0 wv_majnp_1
c000 y000 0 1f
c001 y001 0 1f
c010 y010 0 1f
c011 y011 0 1f
c100 y100 0 1f
c101 y101 0 1f
c110 y110 0 1f
c111 y111 0 1f
vvdd vdd 0 {vdd}

* precharge for 1 ns, then evaluate and hold for the 5000 ns window
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd})

.control
* a level that outlasts the window is reported as the window's length
let window = 5000n
let stop = window + 2n
* max step 0.987 ns, which divides no edge time (see npperiod)
tran 1n $&stop 0 0.987n
echo "npbench begin"
meas tran supply find v(vdd) at=1p
let half = 0.5 * supply
let window_ns = window * 1e9
echo "window_ns = $&window_ns"
meas tran clock_rise when v(clk)=$&half rise=1
let settled = clock_rise + 1n
let finish = clock_rise + window

echo "code = 0"
meas tran y_start find v(y000) at=$&settled
meas tran lost when v(y000)=$&half rise=1 td=$&settled
meas tran y_end find v(y000) at=$&finish

echo "code = 1"
meas tran y_start find v(y001) at=$&settled
meas tran lost when v(y001)=$&half rise=1 td=$&settled
meas tran y_end find v(y001) at=$&finish

echo "code = 2"
meas tran y_start find v(y010) at=$&settled
meas tran lost when v(y010)=$&half rise=1 td=$&settled
meas tran y_end find v(y010) at=$&finish

echo "code = 3"
meas tran y_start find v(y011) at=$&settled
meas tran lost when v(y011)=$&half fall=1 td=$&settled
meas tran y_end find v(y011) at=$&finish

echo "code = 4"
meas tran y_start find v(y100) at=$&settled
meas tran lost when v(y100)=$&half rise=1 td=$&settled
meas tran y_end find v(y100) at=$&finish

echo "code = 5"
meas tran y_start find v(y101) at=$&settled
meas tran lost when v(y101)=$&half fall=1 td=$&settled
meas tran y_end find v(y101) at=$&finish

echo "code = 6"
meas tran y_start find v(y110) at=$&settled
meas tran lost when v(y110)=$&half fall=1 td=$&settled
meas tran y_end find v(y110) at=$&finish

echo "code = 7"
meas tran y_start find v(y111) at=$&settled
meas tran lost when v(y111)=$&half fall=1 td=$&settled
meas tran y_end find v(y111) at=$&finish
echo "npbench end"
.endc
