npcases: wv_majnp_1 with one, two and three inputs rising during evaluate, from code 000
.param vdd=1.2

xdut y a b c clk vdd 0 wv_majnp_1
cy y 0 1f
vvdd vdd 0 {vdd}

* 1 ns clock, 50% duty, 50 ps edges; evaluate k starts at 0.5 ns + k ns
vclk clk 0 pulse(0 {vdd} 500p 50p 50p 450p 1n)

* inputs rise 50, 150 and 250 ps into evaluate and fall in mid precharge
va a 0 pwl(0 0
+ 1550p 0 1600p {vdd} 2250p {vdd} 2300p 0 $ cycle 1, ABC together
+ 2550p 0 2600p {vdd} 3250p {vdd} 3300p 0 $ cycle 2, A alone
+ 3550p 0 3600p {vdd} 4250p {vdd} 4300p 0 $ cycle 3, ABC together
+ 5550p 0 5600p {vdd} 6250p {vdd} 6300p 0 $ cycle 5, ABC together
+ 7550p 0 7600p {vdd} 8250p {vdd} 8300p 0 $ cycle 7, AB together
+ 9550p 0 9600p {vdd} 10250p {vdd} 10300p 0 $ cycle 9, CA together
+ 10550p 0 10600p {vdd} 11250p {vdd} 11300p 0 $ cycle 10, A then B
+ 11650p 0 11700p {vdd} 12250p {vdd} 12300p 0 $ cycle 11, B then A
+ 14650p 0 14700p {vdd} 15250p {vdd} 15300p 0 $ cycle 14, C then A
+ 15550p 0 15600p {vdd} 16250p {vdd} 16300p 0 $ cycle 15, A then C
+ 16550p 0 16600p {vdd} 17250p {vdd} 17300p 0 $ cycle 16, A, B, C in turn
+ 17750p 0 17800p {vdd} 18250p {vdd} 18300p 0 $ cycle 17, C, B, A in turn
+ )
vb b 0 pwl(0 0
+ 1550p 0 1600p {vdd} 2250p {vdd} 2300p 0 $ cycle 1, ABC together
+ 3550p 0 3600p {vdd} 4250p {vdd} 4300p 0 $ cycle 3, ABC together
+ 4550p 0 4600p {vdd} 5250p {vdd} 5300p 0 $ cycle 4, B alone
+ 5550p 0 5600p {vdd} 6250p {vdd} 6300p 0 $ cycle 5, ABC together
+ 7550p 0 7600p {vdd} 8250p {vdd} 8300p 0 $ cycle 7, AB together
+ 8550p 0 8600p {vdd} 9250p {vdd} 9300p 0 $ cycle 8, BC together
+ 10650p 0 10700p {vdd} 11250p {vdd} 11300p 0 $ cycle 10, A then B
+ 11550p 0 11600p {vdd} 12250p {vdd} 12300p 0 $ cycle 11, B then A
+ 12550p 0 12600p {vdd} 13250p {vdd} 13300p 0 $ cycle 12, B then C
+ 13650p 0 13700p {vdd} 14250p {vdd} 14300p 0 $ cycle 13, C then B
+ 16650p 0 16700p {vdd} 17250p {vdd} 17300p 0 $ cycle 16, A, B, C in turn
+ 17650p 0 17700p {vdd} 18250p {vdd} 18300p 0 $ cycle 17, C, B, A in turn
+ )
vc c 0 pwl(0 0
+ 1550p 0 1600p {vdd} 2250p {vdd} 2300p 0 $ cycle 1, ABC together
+ 3550p 0 3600p {vdd} 4250p {vdd} 4300p 0 $ cycle 3, ABC together
+ 5550p 0 5600p {vdd} 6250p {vdd} 6300p 0 $ cycle 5, ABC together
+ 6550p 0 6600p {vdd} 7250p {vdd} 7300p 0 $ cycle 6, C alone
+ 8550p 0 8600p {vdd} 9250p {vdd} 9300p 0 $ cycle 8, BC together
+ 9550p 0 9600p {vdd} 10250p {vdd} 10300p 0 $ cycle 9, CA together
+ 12650p 0 12700p {vdd} 13250p {vdd} 13300p 0 $ cycle 12, B then C
+ 13550p 0 13600p {vdd} 14250p {vdd} 14300p 0 $ cycle 13, C then B
+ 14550p 0 14600p {vdd} 15250p {vdd} 15300p 0 $ cycle 14, C then A
+ 15650p 0 15700p {vdd} 16250p {vdd} 16300p 0 $ cycle 15, A then C
+ 16750p 0 16800p {vdd} 17250p {vdd} 17300p 0 $ cycle 16, A, B, C in turn
+ 17550p 0 17600p {vdd} 18250p {vdd} 18300p 0 $ cycle 17, C, B, A in turn
+ )

.control
* max step 0.987 ps, which divides no edge time (see npperiod)
tran 1p 19n 0 0.987p
echo "npbench begin"
meas tran supply find v(vdd) at=100p
let top = 0.9 * supply
let bottom = 0.1 * supply

* a level is read as the clock edge that ends its phase passes 90% (fall) or 10% (rise)
let cycle = 0
while cycle < 18
  let falling = cycle + 1
  let rising = cycle + 2
  echo "cycle = $&cycle"
  meas tran evaluate_end when v(clk)=$&top fall=$&falling
  meas tran precharge_end when v(clk)=$&bottom rise=$&rising
  meas tran in_a find v(a) at=$&evaluate_end
  meas tran in_b find v(b) at=$&evaluate_end
  meas tran in_c find v(c) at=$&evaluate_end
  meas tran y_eval find v(y) at=$&evaluate_end
  meas tran y_pre find v(y) at=$&precharge_end
  let cycle = cycle + 1
end
echo "npbench end"
.endc
