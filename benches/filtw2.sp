filtw2: longest high and low pulse on A that does not reach Y, wv_filtw2_1

xhigh yhigh ahigh vdd 0 wv_filtw2_1
xlow ylow alow vdd 0 wv_filtw2_1

.control
let shortest = 50p
let longest = 3n
let settle = 5n
.endc
.include filtpulse.inc
.end
