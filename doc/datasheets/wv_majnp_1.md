# wv_majnp_1

wv_majnp_1 is an np-dynamic (NORA) majority gate of drive strength X1 with Y = CLK & (AB + BC + CA). The cell is 5.28 um wide (11 sites of 0.48 um) by 3.78 um high, an area of 19.96 um2. The nearest composition of kit cells is sg13g2_o21ai_1, sg13g2_nand2_1, sg13g2_nand2_1 and sg13g2_and2_1.

CLK is the clock, and the cell works in two phases. While CLK is low (precharge), Y is held low whatever A, B and C are. When CLK rises (evaluate), Y rises if AB + BC + CA is true and otherwise stays low, and it keeps its level until CLK falls. A data input may fall only in precharge, at least the setup time before CLK rises, because an evaluated Y cannot return until the next precharge. It may rise in precharge once the hold time after CLK falls has passed, or during evaluate, where it moves Y after the delay of its arc.

![Layout of wv_majnp_1](../../build/doc/datasheets/wv_majnp_1.png)

The layout picture is drawn by the build from build/gds/wv_majnp_1.gds and is not committed.

Figures are given at the corners typ (typ_1p20V_25C, 1.20 V, 25 C) and slow (slow_1p08V_125C, 1.08 V, 125 C).

## Pins

| pin | direction | capacitance typ (fF) | capacitance slow (fF) | function |
|---|---|---|---|---|
| A | input | 2.60 | 2.50 |  |
| B | input | 2.01 | 1.92 |  |
| C | input | 1.36 | 1.31 |  |
| CLK | input | 5.39 | 5.05 |  |
| Y | output |  |  | `CLK&(A&B \| B&C \| C&A)` |

## Delay

Delays are read at three points of the characterisation grid and are never interpolated. Rise and fall refer to the output edge. CLK to Y is timed with the data inputs set up before CLK rises, and the data arcs with CLK already high. A data input can only move Y away from its precharged level, so its fall delay is shown as -.

| arc | input slew (ns) | load (fF) | rise typ (ps) | rise slow (ps) | fall typ (ps) | fall slow (ps) |
|---|---|---|---|---|---|---|
| CLK to Y | 0.05 | 3 | 148.6 | 233.1 | 67.3 | 96.7 |
| CLK to Y | 0.14 | 10 | 228.7 | 346.9 | 115.2 | 165.6 |
| CLK to Y | 0.38 | 30 | 424.9 | 641.1 | 209.1 | 315.7 |
| A to Y | 0.05 | 3 | 145.3 | 226.2 | - | - |
| A to Y | 0.14 | 10 | 228.0 | 342.1 | - | - |
| A to Y | 0.38 | 30 | 423.6 | 639.0 | - | - |
| B to Y | 0.05 | 3 | 139.3 | 216.9 | - | - |
| B to Y | 0.14 | 10 | 220.5 | 330.8 | - | - |
| B to Y | 0.38 | 30 | 414.2 | 625.8 | - | - |
| C to Y | 0.05 | 3 | 125.7 | 194.7 | - | - |
| C to Y | 0.14 | 10 | 207.1 | 308.1 | - | - |
| C to Y | 0.38 | 30 | 394.5 | 598.1 | - | - |

## Energy

The internal energy of an input is the sum of rise_power and fall_power of its internal_power group at an input slew of 0.05 ns and a load of 3 fF. For CLK it covers one evaluate and one precharge edge of Y. For A, B and C it covers the input moving Y during evaluate and returning in the next precharge, which moves no output. Neither includes the switching energy of the load (CV2).

| pin | typ (fJ) | slow (fJ) |
|---|---|---|
| CLK | 23.86 | 19.40 |
| A | 3.53 | 2.16 |
| B | 3.28 | 1.94 |
| C | 3.13 | 1.84 |

## Setup and hold

Setup is the time by which a falling data input must precede the rising edge of CLK, and hold the time by which a rising data input must follow the falling edge of CLK. Both are taken between the 50% points, and a negative figure lets the data edge come that much after CLK rises (setup) or before CLK falls (hold). A constraint holds when Y moves by less than 10% of VDD into 1 fF in every side state. Rows are the data slew and columns the clock slew.

### Setup

| pin | data slew (ns) | typ, CLK slew 0.02 ns (ps) | typ, CLK slew 0.14 ns (ps) | typ, CLK slew 1 ns (ps) | slow, CLK slew 0.02 ns (ps) | slow, CLK slew 0.14 ns (ps) | slow, CLK slew 1 ns (ps) |
|---|---|---|---|---|---|---|---|
| A | 0.02 | -25.0 | -43.3 | -57.5 | -37.5 | -70.4 | -100.6 |
| A | 0.14 | -37.9 | -64.2 | -93.8 | -65.0 | -101.7 | -156.2 |
| A | 1 | 0.0 | -15.6 | -64.6 | -100.6 | -125.0 | -202.9 |
| B | 0.02 | -33.3 | -59.6 | -100.6 | -45.8 | -86.7 | -158.1 |
| B | 0.14 | -54.2 | -84.2 | -125.0 | -81.2 | -124.2 | -203.1 |
| B | 1 | -28.8 | -46.9 | -116.5 | -143.8 | -156.2 | -254.8 |
| C | 0.02 | -45.8 | -81.2 | -143.8 | -70.8 | -113.8 | -230.0 |
| C | 0.14 | -75.8 | -110.8 | -187.5 | -108.3 | -155.0 | -281.2 |
| C | 1 | -43.1 | -62.5 | -168.3 | -158.1 | -187.5 | -341.2 |

### Hold

| pin | data slew (ns) | typ, CLK slew 0.02 ns (ps) | typ, CLK slew 0.14 ns (ps) | typ, CLK slew 1 ns (ps) | slow, CLK slew 0.02 ns (ps) | slow, CLK slew 0.14 ns (ps) | slow, CLK slew 1 ns (ps) |
|---|---|---|---|---|---|---|---|
| A | 0.02 | -41.7 | -54.2 | -115.0 | -66.7 | -81.2 | -172.5 |
| A | 0.14 | -75.8 | -80.0 | -125.0 | -108.3 | -111.7 | -171.9 |
| A | 1 | -86.2 | -78.1 | -185.8 | -215.6 | -187.5 | -273.3 |
| B | 0.02 | -50.0 | -65.0 | -158.1 | -79.2 | -92.1 | -215.6 |
| B | 0.14 | -86.7 | -94.2 | -156.2 | -124.6 | -132.5 | -234.4 |
| B | 1 | -129.4 | -109.4 | -220.8 | -258.8 | -234.4 | -343.3 |
| C | 0.02 | -33.3 | -37.9 | -57.5 | -58.3 | -59.6 | -100.6 |
| C | 0.14 | -70.4 | -73.3 | -93.8 | -102.9 | -100.0 | -125.0 |
| C | 1 | -86.2 | -78.1 | -168.3 | -201.2 | -171.9 | -255.8 |

## Leakage

The figure cell_leakage_power is the mean over all input states. The least and greatest leakage_power states are given with their condition. A state with CLK high is read in evaluate, after CLK has risen from precharge.

| leakage | typ (pW) | slow (pW) |
|---|---|---|
| cell_leakage_power | 132.7 | 600.3 |
| least state | 67.7 (`!A&!B&!C&CLK`) | 341.9 (`!A&!B&!C&!CLK`) |
| greatest state | 278.6 (`A&B&C&CLK`) | 927.9 (`A&B&C&CLK`) |

## Source

The figures come from `python -m wuvote.characteriser.characterise`, which simulates the netlist of `signoff extract` in ngspice. Delay is measured between the 50% points of input and output, and slew between the 20% and 80% points.
This page is generated by `python -m wuvote.studies.datasheet` from the Liberty files in build/lib and the LEF in build/lef and must not be edited.
