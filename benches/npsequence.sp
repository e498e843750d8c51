npsequence: wv_majnp_1 after an evaluate with one input alone high, then another input alone rising in the next evaluate

* each copy has its own clock and input buffers from the kit, driven by ideal 50 ps edges
.subckt npseq y ck a0 b0 c0 vdd
xck clk ck vdd 0 sg13g2_buf_4
xa a a0 vdd 0 sg13g2_buf_1
xb b b0 vdd 0 sg13g2_buf_1
xc c c0 vdd 0 sg13g2_buf_1
xdut y a b c clk vdd 0 wv_majnp_1
cy y 0 1f
.ends

vsupply vdd 0 {vdd}

* clock l: 2 us high and 2.5 ns low; clock s: 200 ns high and 2.5 ns low; rises at 2.5 ns, between 50% points
vckl ckl 0 pwl(0 0 2.475n 0 2.525n {vdd} 2002.475n {vdd} 2002.525n 0 2004.975n 0 2005.025n {vdd}
+ 4004.975n {vdd} 4005.025n 0)
vcks cks 0 pwl(0 0 2.475n 0 2.525n {vdd} 202.475n {vdd} 202.525n 0 204.975n 0 205.025n {vdd}
+ 404.975n {vdd} 405.025n 0)

* the first input rises 0.25 ns into the first evaluate and falls in the middle of the precharge;
* the second rises 0.25 ns into the second evaluate
vfl fl 0 pwl(0 0 2.725n 0 2.775n {vdd} 2003.725n {vdd} 2003.775n 0)
vtl tl 0 pwl(0 0 2005.225n 0 2005.275n {vdd})
vfs fs 0 pwl(0 0 2.725n 0 2.775n {vdd} 203.725n {vdd} 203.775n 0)
vts ts 0 pwl(0 0 205.225n 0 205.275n {vdd})

* copies 0 to 5 on clock l, 6 to 11 on clock s: first, then B C, A C, B A, C A, A B, C B
xs0 y0 ckl 0 fl tl vdd npseq
xs1 y1 ckl fl 0 tl vdd npseq
xs2 y2 ckl tl fl 0 vdd npseq
xs3 y3 ckl tl 0 fl vdd npseq
xs4 y4 ckl fl tl 0 vdd npseq
xs5 y5 ckl 0 tl fl vdd npseq
xs6 y6 cks 0 fs ts vdd npseq
xs7 y7 cks fs 0 ts vdd npseq
xs8 y8 cks ts fs 0 vdd npseq
xs9 y9 cks ts 0 fs vdd npseq
xs10 y10 cks fs ts 0 vdd npseq
xs11 y11 cks 0 ts fs vdd npseq

.control
* max step 0.987 ns, which divides no edge time (see npperiod)
tran 10p 4006n 0 0.987n
echo "npbench begin"
meas tran supply find v(vdd) at=1n
let half = 0.5 * supply
foreach n 0 1 2 3 4 5 6 7 8 9 10 11
  echo "copy = $n"
  meas tran rise1 when v(xs{$n}.clk)=$&half rise=1
  meas tran fall1 when v(xs{$n}.clk)=$&half fall=1
  meas tran rise2 when v(xs{$n}.clk)=$&half rise=2
  meas tran fall2 when v(xs{$n}.clk)=$&half fall=2
  let settled = rise1 + 1n
  meas tran y_start1 find v(y$n) at=$&settled
  meas tran lost1 when v(y$n)=$&half rise=1 td=$&settled
  let settled = rise2 + 1n
  meas tran y_start2 find v(y$n) at=$&settled
  meas tran lost2 when v(y$n)=$&half rise=1 td=$&settled
end
echo "npbench end"
.endc
.end
