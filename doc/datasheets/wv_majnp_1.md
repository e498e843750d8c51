# wv_majnp_1

wv_majnp_1 is an np-dynamic (NORA) majority gate of drive strength X1 with Y = CLK & (AB + BC + CA). The cell is 5.28 um wide (11 sites of 0.48 um) by 3.78 um high, an area of 19.96 um2. The nearest composition of kit cells is sg13g2_o21ai_1, sg13g2_nand2_1, sg13g2_nand2_1 and sg13g2_and2_1.

CLK is the clock, and the cell works in two phases. While CLK is low (precharge), Y is held low whatever A, B and C are. When CLK rises (evaluate), Y rises if AB + BC + CA is true and otherwise stays low, and it keeps its level until CLK falls. A data input may fall only in precharge, at least the setup time before CLK rises, because an evaluated Y cannot return until the next precharge. It may rise in precharge once the hold time after CLK falls has passed, or during evaluate, where it moves Y after the delay of its arc.

![Layout of wv_majnp_1](../../build/doc/datasheets/wv_majnp_1.png)

The layout picture is drawn by the build from build/gds/wv_majnp_1.gds and is not committed.

Figures are given at the corners typ (typ_1p20V_25C, 1.20 V, 25 C) and slow (slow_1p08V_125C, 1.08 V, 125 C).

## Pins

| pin | direction | capacitance typ (fF) | capacitance slow (fF) | function |
|---|---|---|---|---|
| A | input | 2.55 | 2.45 |  |
| B | input | 2.06 | 1.97 |  |
| C | input | 1.46 | 1.41 |  |
| CLK | input | 5.84 | 5.46 |  |
| Y | output |  |  | `CLK&(A&B \| B&C \| C&A)` |

## Delay

Delays are read at three points of the characterisation grid and are never interpolated. Rise and fall refer to the output edge. CLK to Y is timed with the data inputs set up before CLK rises, and the data arcs with CLK already high. A data input can only move Y away from its precharged level, so its fall delay is shown as -.

| arc | input slew (ns) | load (fF) | rise typ (ps) | rise slow (ps) | fall typ (ps) | fall slow (ps) |
|---|---|---|---|---|---|---|
| CLK to Y | 0.05 | 3 | 149.6 | 235.4 | 66.2 | 94.8 |
| CLK to Y | 0.14 | 10 | 229.4 | 348.6 | 113.7 | 163.5 |
| CLK to Y | 0.38 | 30 | 425.7 | 642.4 | 207.3 | 313.0 |
| A to Y | 0.05 | 3 | 146.7 | 229.2 | - | - |
| A to Y | 0.14 | 10 | 229.7 | 345.0 | - | - |
| A to Y | 0.38 | 30 | 427.3 | 643.2 | - | - |
| B to Y | 0.05 | 3 | 141.0 | 220.4 | - | - |
| B to Y | 0.14 | 10 | 222.5 | 334.2 | - | - |
| B to Y | 0.38 | 30 | 418.3 | 630.6 | - | - |
| C to Y | 0.05 | 3 | 126.9 | 197.4 | - | - |
| C to Y | 0.14 | 10 | 208.9 | 310.7 | - | - |
| C to Y | 0.38 | 30 | 398.8 | 602.8 | - | - |

## Energy

The internal energy of an input is the sum of rise_power and fall_power of its internal_power group at an input slew of 0.05 ns and a load of 3 fF. For CLK it covers one evaluate and one precharge edge of Y. For A, B and C it covers the input moving Y during evaluate and returning in the next precharge, which moves no output. Neither includes the switching energy of the load (CV2).

| pin | typ (fJ) | slow (fJ) |
|---|---|---|
| CLK | 23.63 | 19.26 |
| A | 3.40 | 2.08 |
| B | 3.16 | 1.87 |
| C | 3.04 | 1.80 |

## Setup and hold

Setup is the time by which a falling data input must precede the rising edge of CLK, and hold the time by which a rising data input must follow the falling edge of CLK. Both are taken between the 50% points, and a negative figure lets the data edge come that much after CLK rises (setup) or before CLK falls (hold). A constraint holds when Y moves by less than 10% of VDD into 1 fF in every side state. Rows are the data slew and columns the clock slew.

### Setup

| pin | data slew (ns) | typ, CLK slew 0.02 ns (ps) | typ, CLK slew 0.14 ns (ps) | typ, CLK slew 1 ns (ps) | slow, CLK slew 0.02 ns (ps) | slow, CLK slew 0.14 ns (ps) | slow, CLK slew 1 ns (ps) |
|---|---|---|---|---|---|---|---|
| A | 0.02 | -29.2 | -48.8 | -71.9 | -41.7 | -75.8 | -115.0 |
| A | 0.14 | -48.8 | -73.3 | -109.4 | -75.8 | -112.5 | -171.9 |
| A | 1 | -28.8 | -31.2 | -81.9 | -129.4 | -140.6 | -237.5 |
| B | 0.02 | -33.3 | -65.0 | -100.6 | -50.0 | -92.1 | -172.5 |
| B | 0.14 | -59.6 | -90.0 | -125.0 | -92.1 | -130.8 | -218.8 |
| B | 1 | -57.5 | -62.5 | -133.8 | -158.1 | -187.5 | -289.4 |
| C | 0.02 | -50.0 | -81.2 | -143.8 | -75.0 | -119.2 | -230.0 |
| C | 0.14 | -81.2 | -115.8 | -187.5 | -119.2 | -161.7 | -281.2 |
| C | 1 | -57.5 | -93.8 | -185.6 | -186.9 | -203.1 | -358.5 |

### Hold

| pin | data slew (ns) | typ, CLK slew 0.02 ns (ps) | typ, CLK slew 0.14 ns (ps) | typ, CLK slew 1 ns (ps) | slow, CLK slew 0.02 ns (ps) | slow, CLK slew 0.14 ns (ps) | slow, CLK slew 1 ns (ps) |
|---|---|---|---|---|---|---|---|
| A | 0.02 | -41.7 | -54.2 | -115.0 | -75.0 | -81.2 | -186.9 |
| A | 0.14 | -75.8 | -80.8 | -125.0 | -113.8 | -112.5 | -187.5 |
| A | 1 | -100.6 | -78.1 | -185.8 | -230.0 | -187.5 | -273.3 |
| B | 0.02 | -50.0 | -65.0 | -158.1 | -83.3 | -97.5 | -230.0 |
| B | 0.14 | -86.7 | -95.8 | -156.2 | -124.6 | -135.0 | -234.4 |
| B | 1 | -143.8 | -125.0 | -220.8 | -273.1 | -234.4 | -343.3 |
| C | 0.02 | -37.5 | -37.9 | -57.5 | -62.5 | -65.0 | -100.6 |
| C | 0.14 | -75.8 | -74.2 | -93.8 | -108.3 | -100.0 | -125.0 |
| C | 1 | -100.6 | -78.1 | -168.3 | -230.0 | -171.9 | -273.3 |

## Leakage

The figure cell_leakage_power is the mean over all input states. The least and greatest leakage_power states are given with their condition. A state with CLK high is read in evaluate, after CLK has risen from precharge.

| leakage | typ (pW) | slow (pW) |
|---|---|---|
| cell_leakage_power | 131.9 | 601.6 |
| least state | 65.1 (`!A&!B&!C&CLK`) | 341.9 (`!A&!B&!C&!CLK`) |
| greatest state | 278.6 (`A&B&C&CLK`) | 927.9 (`A&B&C&CLK`) |

## Source

The figures come from `python -m wuvote.characteriser.characterise`, which simulates the netlist of `signoff extract` in ngspice. Delay is measured between the 50% points of input and output, and slew between the 20% and 80% points.
This page is generated by `python -m wuvote.studies.datasheet` from the Liberty files in build/lib and the LEF in build/lef and must not be edited.
