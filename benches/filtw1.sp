filtw1: longest high and low pulse on A that does not reach Y, wv_filtw1_1

xhigh yhigh ahigh vdd 0 wv_filtw1_1
xlow ylow alow vdd 0 wv_filtw1_1

.control
let shortest = 50p
let longest = 1.5n
let settle = 2.5n
.endc
.include filtpulse.inc
.end
