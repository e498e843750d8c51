npcascade: four wv_majnp_1 in series over every code and every one-bit change
.param vdd=1.2
.param per=4n ramp=50p

* Y of each stage drives A of the next; B and C are shared
x1 y1 a b c clk vdd 0 wv_majnp_1
x2 y2 y1 b c clk vdd 0 wv_majnp_1
x3 y3 y2 b c clk vdd 0 wv_majnp_1
x4 y4 y3 b c clk vdd 0 wv_majnp_1
c4 y4 0 1f
vvdd vdd 0 {vdd}

* the four stages evaluate in one phase, so the period is four times np_period's bound of
* 1 ns and each stage has 500 ps; evaluate k starts at per/2 + k*per
vclk clk 0 pulse(0 {vdd} {per/2} {ramp} {ramp} {per/2-ramp} {per})

* codes 0 4 0 2 6 2 0 1 5 1 3 7 5 7 6 4 5 4 6 7 3 2 3 1 0 (A is the high bit), a walk
* over all 24 one-bit changes; inputs change in mid precharge
va a 0 pwl(0 0
+ {1*per+per/4} 0 {1*per+per/4+ramp} {vdd}
+ {2*per+per/4} {vdd} {2*per+per/4+ramp} 0
+ {4*per+per/4} 0 {4*per+per/4+ramp} {vdd}
+ {5*per+per/4} {vdd} {5*per+per/4+ramp} 0
+ {8*per+per/4} 0 {8*per+per/4+ramp} {vdd}
+ {9*per+per/4} {vdd} {9*per+per/4+ramp} 0
+ {11*per+per/4} 0 {11*per+per/4+ramp} {vdd}
+ {20*per+per/4} {vdd} {20*per+per/4+ramp} 0
+ )
vb b 0 pwl(0 0
+ {3*per+per/4} 0 {3*per+per/4+ramp} {vdd}
+ {6*per+per/4} {vdd} {6*per+per/4+ramp} 0
+ {10*per+per/4} 0 {10*per+per/4+ramp} {vdd}
+ {12*per+per/4} {vdd} {12*per+per/4+ramp} 0
+ {13*per+per/4} 0 {13*per+per/4+ramp} {vdd}
+ {15*per+per/4} {vdd} {15*per+per/4+ramp} 0
+ {18*per+per/4} 0 {18*per+per/4+ramp} {vdd}
+ {23*per+per/4} {vdd} {23*per+per/4+ramp} 0
+ )
vc c 0 pwl(0 0
+ {7*per+per/4} 0 {7*per+per/4+ramp} {vdd}
+ {14*per+per/4} {vdd} {14*per+per/4+ramp} 0
+ {16*per+per/4} 0 {16*per+per/4+ramp} {vdd}
+ {17*per+per/4} {vdd} {17*per+per/4+ramp} 0
+ {19*per+per/4} 0 {19*per+per/4+ramp} {vdd}
+ {21*per+per/4} {vdd} {21*per+per/4+ramp} 0
+ {22*per+per/4} 0 {22*per+per/4+ramp} {vdd}
+ {24*per+per/4} {vdd} {24*per+per/4+ramp} 0
+ )

* max step 0.987 ps, which divides no edge time (see npperiod)
.tran 1p {26*per} 0 0.987p

.control
run
echo "npbench begin"
meas tran supply find v(vdd) at=1p
let top = 0.9 * supply
let bottom = 0.1 * supply

* a level is read as the clock edge that ends its phase passes 90% (fall) or 10% (rise)
let cycle = 0
while cycle < 25
  let rising = cycle + 1
  let following = cycle + 2
  echo "cycle = $&cycle"
  meas tran evaluate_end when v(clk)=$&top fall=$&rising
  meas tran precharge_end when v(clk)=$&bottom rise=$&following
  meas tran in_a find v(a) at=$&evaluate_end
  meas tran in_b find v(b) at=$&evaluate_end
  meas tran in_c find v(c) at=$&evaluate_end
  meas tran y1_eval find v(y1) at=$&evaluate_end
  meas tran y2_eval find v(y2) at=$&evaluate_end
  meas tran y3_eval find v(y3) at=$&evaluate_end
  meas tran y4_eval find v(y4) at=$&evaluate_end
  meas tran y1_pre find v(y1) at=$&precharge_end
  meas tran y2_pre find v(y2) at=$&precharge_end
  meas tran y3_pre find v(y3) at=$&precharge_end
  meas tran y4_pre find v(y4) at=$&precharge_end
  let cycle = cycle + 1
end
echo "npbench end"
.endc
