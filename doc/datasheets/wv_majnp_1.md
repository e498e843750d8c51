# wv_majnp_1

wv_majnp_1 is an np-dynamic (NORA) majority gate of drive strength X1 with Y = CLK & (AB + BC + CA). The cell is 6.24 um wide (13 sites of 0.48 um) by 3.78 um high, an area of 23.59 um2. The nearest composition of kit cells is sg13g2_o21ai_1, sg13g2_nand2_1, sg13g2_nand2_1 and sg13g2_and2_1.

CLK is the clock, and the cell works in two phases. While CLK is low (precharge), Y is held low whatever A, B and C are. When CLK rises (evaluate), Y rises if AB + BC + CA is true and otherwise stays low, and it keeps its level until CLK falls. A data input may fall only in precharge, at least the setup time before CLK rises, because an evaluated Y cannot return until the next precharge. It may rise in precharge once the hold time after CLK falls has passed, or during evaluate, where it moves Y after the delay of its arc.

![Layout of wv_majnp_1](../../build/doc/datasheets/wv_majnp_1.png)

The layout picture is drawn by the build from build/gds/wv_majnp_1.gds and is not committed.

Figures are given at the corners typ (typ_1p20V_25C, 1.20 V, 25 C) and slow (slow_1p08V_125C, 1.08 V, 125 C).

## Pins

| pin | direction | capacitance typ (fF) | capacitance slow (fF) | function |
|---|---|---|---|---|
| A | input | 2.76 | 2.66 |  |
| B | input | 2.09 | 1.99 |  |
| C | input | 1.29 | 1.24 |  |
| CLK | input | 5.39 | 5.06 |  |
| Y | output |  |  | `CLK&(A&B \| B&C \| C&A)` |

## Delay

Delays are read at three points of the characterisation grid and are never interpolated. Rise and fall refer to the output edge. CLK to Y is timed with the data inputs set up before CLK rises, and the data arcs with CLK already high. A data input can only move Y away from its precharged level, so its fall delay is shown as -.

| arc | input slew (ns) | load (fF) | rise typ (ps) | rise slow (ps) | fall typ (ps) | fall slow (ps) |
|---|---|---|---|---|---|---|
| CLK to Y | 0.05 | 3 | 184.2 | 296.2 | 65.8 | 94.0 |
| CLK to Y | 0.14 | 10 | 272.6 | 420.9 | 113.9 | 163.1 |
| CLK to Y | 0.38 | 30 | 489.0 | 729.1 | 208.6 | 314.4 |
| A to Y | 0.05 | 3 | 176.2 | 281.3 | - | - |
| A to Y | 0.14 | 10 | 267.2 | 406.5 | - | - |
| A to Y | 0.38 | 30 | 494.0 | 723.5 | - | - |
| B to Y | 0.05 | 3 | 170.9 | 272.8 | - | - |
| B to Y | 0.14 | 10 | 260.6 | 395.7 | - | - |
| B to Y | 0.38 | 30 | 487.2 | 712.0 | - | - |
| C to Y | 0.05 | 3 | 158.4 | 251.4 | - | - |
| C to Y | 0.14 | 10 | 254.2 | 378.5 | - | - |
| C to Y | 0.38 | 30 | 496.4 | 708.9 | - | - |

## Energy

The internal energy of an input is the sum of rise_power and fall_power of its internal_power group at an input slew of 0.05 ns and a load of 3 fF. For CLK it covers one evaluate and one precharge edge of Y. For A, B and C it covers the input moving Y during evaluate and returning in the next precharge, which moves no output. Neither includes the switching energy of the load (CV2).

| pin | typ (fJ) | slow (fJ) |
|---|---|---|
| CLK | 32.43 | 26.43 |
| A | 8.78 | 6.61 |
| B | 8.56 | 6.43 |
| C | 8.51 | 6.37 |

## Setup and hold

Setup is the time by which a falling data input must precede the rising edge of CLK, and hold the time by which a rising data input must follow the falling edge of CLK. Both are taken between the 50% points, and a negative figure lets the data edge come that much after CLK rises (setup) or before CLK falls (hold). A constraint holds when Y moves by less than 10% of VDD into 1 fF in every side state. Rows are the data slew and columns the clock slew.

### Setup

| pin | data slew (ns) | typ, CLK slew 0.02 ns (ps) | typ, CLK slew 0.14 ns (ps) | typ, CLK slew 1 ns (ps) | slow, CLK slew 0.02 ns (ps) | slow, CLK slew 0.14 ns (ps) | slow, CLK slew 1 ns (ps) |
|---|---|---|---|---|---|---|---|
| A | 0.02 | -66.7 | -108.3 | -287.5 | -108.3 | -151.7 | -388.1 |
| A | 0.14 | -124.6 | -165.0 | -343.8 | -167.9 | -218.3 | -468.8 |
| A | 1 | -388.1 | -421.9 | -652.5 | -517.5 | -546.9 | -808.1 |
| B | 0.02 | -75.0 | -113.8 | -301.9 | -116.7 | -162.5 | -416.9 |
| B | 0.14 | -124.6 | -170.8 | -359.4 | -173.3 | -225.8 | -468.8 |
| B | 1 | -388.1 | -421.9 | -652.5 | -517.5 | -562.5 | -825.4 |
| C | 0.02 | -91.7 | -130.0 | -330.6 | -145.8 | -189.6 | -445.6 |
| C | 0.14 | -146.2 | -188.3 | -390.6 | -205.8 | -250.8 | -515.6 |
| C | 1 | -431.2 | -468.8 | -704.4 | -560.6 | -593.8 | -877.3 |

### Hold

| pin | data slew (ns) | typ, CLK slew 0.02 ns (ps) | typ, CLK slew 0.14 ns (ps) | typ, CLK slew 1 ns (ps) | slow, CLK slew 0.02 ns (ps) | slow, CLK slew 0.14 ns (ps) | slow, CLK slew 1 ns (ps) |
|---|---|---|---|---|---|---|---|
| A | 0.02 | -62.5 | -92.1 | -287.5 | -108.3 | -130.0 | -402.5 |
| A | 0.14 | -113.8 | -136.7 | -312.5 | -157.1 | -179.2 | -421.9 |
| A | 1 | -345.0 | -359.4 | -605.8 | -474.4 | -484.4 | -745.8 |
| B | 0.02 | -70.8 | -97.5 | -316.2 | -116.7 | -140.8 | -416.9 |
| B | 0.14 | -113.8 | -140.8 | -343.8 | -162.5 | -190.8 | -453.1 |
| B | 1 | -345.0 | -343.8 | -605.8 | -460.0 | -468.8 | -745.8 |
| C | 0.02 | -58.3 | -81.2 | -258.8 | -95.8 | -119.2 | -359.4 |
| C | 0.14 | -108.3 | -128.3 | -296.9 | -146.2 | -168.3 | -390.6 |
| C | 1 | -359.4 | -359.4 | -605.8 | -460.0 | -468.8 | -728.3 |

## Leakage

The figure cell_leakage_power is the mean over all input states. The least and greatest leakage_power states are given with their condition. A state with CLK high is read in evaluate, after CLK has risen from precharge.

| leakage | typ (pW) | slow (pW) |
|---|---|---|
| cell_leakage_power | 184.7 | 738.0 |
| least state | 125.5 (`!A&!B&!C&!CLK`) | 453.6 (`!A&!B&!C&!CLK`) |
| greatest state | 301.3 (`A&B&C&CLK`) | 1115.9 (`A&B&C&CLK`) |

## Source

The figures come from `python -m wuvote.characteriser.characterise`, which simulates the netlist of `signoff extract` in ngspice. Delay is measured between the 50% points of input and output, and slew between the 20% and 80% points.
This page is generated by `python -m wuvote.studies.datasheet` from the Liberty files in build/lib and the LEF in build/lef and must not be edited.
