npperiod: least 50% duty clock period of wv_majnp_1, by bisection
.param vdd=1.2
.param per=4n ramp=50p

xdut y a b c clk vdd 0 wv_majnp_1
cy y 0 1f
vvdd vdd 0 {vdd}

* evaluate k starts at per/2 + k*per
vclk clk 0 pulse(0 {vdd} {per/2} {ramp} {ramp} {per/2-ramp} {per})

* codes 0 7 0 3 1 5 2 6 4 7 0 (A is the high bit), so every code is evaluated
* and every Y = 1 is followed by a Y = 0; inputs change in mid precharge
va a 0 pwl(0 0
+ {1*per+per/4} 0 {1*per+per/4+ramp} {vdd}
+ {2*per+per/4} {vdd} {2*per+per/4+ramp} 0
+ {5*per+per/4} 0 {5*per+per/4+ramp} {vdd}
+ {6*per+per/4} {vdd} {6*per+per/4+ramp} 0
+ {7*per+per/4} 0 {7*per+per/4+ramp} {vdd}
+ {10*per+per/4} {vdd} {10*per+per/4+ramp} 0
+ )
vb b 0 pwl(0 0
+ {1*per+per/4} 0 {1*per+per/4+ramp} {vdd}
+ {2*per+per/4} {vdd} {2*per+per/4+ramp} 0
+ {3*per+per/4} 0 {3*per+per/4+ramp} {vdd}
+ {4*per+per/4} {vdd} {4*per+per/4+ramp} 0
+ {6*per+per/4} 0 {6*per+per/4+ramp} {vdd}
+ {8*per+per/4} {vdd} {8*per+per/4+ramp} 0
+ {9*per+per/4} 0 {9*per+per/4+ramp} {vdd}
+ {10*per+per/4} {vdd} {10*per+per/4+ramp} 0
+ )
vc c 0 pwl(0 0
+ {1*per+per/4} 0 {1*per+per/4+ramp} {vdd}
+ {2*per+per/4} {vdd} {2*per+per/4+ramp} 0
+ {3*per+per/4} 0 {3*per+per/4+ramp} {vdd}
+ {6*per+per/4} {vdd} {6*per+per/4+ramp} 0
+ {9*per+per/4} 0 {9*per+per/4+ramp} {vdd}
+ {10*per+per/4} {vdd} {10*per+per/4+ramp} 0
+ )

.control
* the relaxed run at 4 ns also measures the delays, then 20 steps halve the interval from
* 100 ps (where the clock pulse has no flat top left) to 4 ns
let fails = 100p
let passes = 4n
let step = 0
while step <= 20
  if step = 0
    let trial = passes
  else
    let trial = (fails + passes) / 2
  end
  set period = "$&trial"
  alterparam per = $period
  reset
  let stop = 12 * $period
  * max step 0.987 ps: with 1 ps, which divides the edge times, ngspice 45 can stop a hair
  * short of a source's breakpoint with 'Timestep too small' (seen at periods of 1075 and 2050 ps)
  tran 1p $&stop 0 0.987p

  echo "npbench begin"
  let period_ps = $period * 1e12
  echo "period_ps = $&period_ps"
  meas tran supply find v(vdd) at=1p
  let top = 0.9 * supply
  let half = 0.5 * supply
  let bottom = 0.1 * supply

  * a level is read as the clock edge that ends its phase passes 90% (fall) or 10% (rise)
  let wrong = 0
  let cycle = 0
  while cycle < 11
    let rising = cycle + 1
    let following = cycle + 2
    echo "cycle = $&cycle"
    meas tran evaluate_start when v(clk)=$&bottom rise=$&rising
    meas tran evaluate_end when v(clk)=$&top fall=$&rising
    meas tran precharge_end when v(clk)=$&bottom rise=$&following
    meas tran in_a find v(a) at=$&evaluate_end
    meas tran in_b find v(b) at=$&evaluate_end
    meas tran in_c find v(c) at=$&evaluate_end
    meas tran y_eval find v(y) at=$&evaluate_end
    meas tran y_pre find v(y) at=$&precharge_end
    let ones = (in_a gt half) + (in_b gt half) + (in_c gt half)
    let want = ones ge 2
    let wrong = wrong + (want and (y_eval lt top)) + ((not want) and (y_eval gt bottom)) + (y_pre gt bottom)

    if step = 0 and want
      echo "edge = $&cycle"
      meas tran evaluate_delay trig v(clk) val=$&half rise=$&rising targ v(y) val=$&half rise=1 td=$&evaluate_start
      meas tran precharge_delay trig v(clk) val=$&half fall=$&rising targ v(y) val=$&half fall=1 td=$&evaluate_end
      meas tran precharge_x trig v(clk) val=$&half fall=$&rising targ v(xdut.x) val=$&top rise=1 td=$&evaluate_end
    end
    let cycle = cycle + 1
  end

  let passed = wrong eq 0
  echo "verdict = $&passed"
  echo "npbench end"
  if step > 0
    if passed
      let passes = trial
    else
      let fails = trial
    end
  end
  * free the run's vectors before the next
  destroy all
  let step = step + 1
end
.endc
