# wv_majnp_1

wv_majnp_1 is an np-dynamic (NORA) majority gate of drive strength X1 with Y = CLK & (AB + BC + CA). The cell is 5.28 um wide (11 sites of 0.48 um) by 3.78 um high, an area of 19.96 um2. The nearest composition of kit cells is sg13g2_o21ai_1, sg13g2_nand2_1, sg13g2_nand2_1 and sg13g2_and2_1.

CLK is the clock, and the cell works in two phases. While CLK is low (precharge), Y is held low whatever A, B and C are. When CLK rises (evaluate), Y rises if AB + BC + CA is true and otherwise stays low, and it keeps its level until CLK falls. A data input may fall only in precharge, at least the setup time before CLK rises, because an evaluated Y cannot return until the next precharge. It may rise in precharge once the hold time after CLK falls has passed, or during evaluate, where it moves Y after the delay of its arc.

![Layout of wv_majnp_1](../../build/doc/datasheets/wv_majnp_1.png)

The layout picture is drawn by the build from build/gds/wv_majnp_1.gds and is not committed.

Figures are given at the corners typ (typ_1p20V_25C, 1.20 V, 25 C) and slow (slow_1p08V_125C, 1.08 V, 125 C).

## Pins

| pin | direction | capacitance typ (fF) | capacitance slow (fF) | function |
|---|---|---|---|---|
| A | input | 2.85 | 2.74 |  |
| B | input | 2.19 | 2.11 |  |
| C | input | 1.46 | 1.41 |  |
| CLK | input | 5.65 | 5.29 |  |
| Y | output |  |  | `CLK&(A&B \| B&C \| C&A)` |

## Delay

Delays are read at three points of the characterisation grid and are never interpolated. Rise and fall refer to the output edge. CLK to Y is timed with the data inputs set up before CLK rises, and the data arcs with CLK already high. A data input can only move Y away from its precharged level, so its fall delay is shown as -.

| arc | input slew (ns) | load (fF) | rise typ (ps) | rise slow (ps) | fall typ (ps) | fall slow (ps) |
|---|---|---|---|---|---|---|
| CLK to Y | 0.05 | 3 | 139.0 | 217.5 | 64.7 | 92.1 |
| CLK to Y | 0.14 | 10 | 219.0 | 331.4 | 112.4 | 160.7 |
| CLK to Y | 0.38 | 30 | 414.5 | 624.8 | 206.0 | 310.5 |
| A to Y | 0.05 | 3 | 139.5 | 217.1 | - | - |
| A to Y | 0.14 | 10 | 222.8 | 333.4 | - | - |
| A to Y | 0.38 | 30 | 419.9 | 631.8 | - | - |
| B to Y | 0.05 | 3 | 130.4 | 202.8 | - | - |
| B to Y | 0.14 | 10 | 211.5 | 316.6 | - | - |
| B to Y | 0.38 | 30 | 405.4 | 611.8 | - | - |
| C to Y | 0.05 | 3 | 117.2 | 181.8 | - | - |
| C to Y | 0.14 | 10 | 199.2 | 295.7 | - | - |
| C to Y | 0.38 | 30 | 387.5 | 587.0 | - | - |

## Energy

The internal energy of an input is the sum of rise_power and fall_power of its internal_power group at an input slew of 0.05 ns and a load of 3 fF. For CLK it covers one evaluate and one precharge edge of Y. For A, B and C it covers the input moving Y during evaluate and returning in the next precharge, which moves no output. Neither includes the switching energy of the load (CV2).

| pin | typ (fJ) | slow (fJ) |
|---|---|---|
| CLK | 21.70 | 17.68 |
| A | 2.86 | 1.65 |
| B | 2.28 | 1.17 |
| C | 2.26 | 1.18 |

## Setup and hold

Setup is the time by which a falling data input must precede the rising edge of CLK, and hold the time by which a rising data input must follow the falling edge of CLK. Both are taken between the 50% points, and a negative figure lets the data edge come that much after CLK rises (setup) or before CLK falls (hold). A constraint holds when Y moves by less than 10% of VDD into 1 fF in every side state. Rows are the data slew and columns the clock slew.

### Setup

| pin | data slew (ns) | typ, CLK slew 0.02 ns (ps) | typ, CLK slew 0.14 ns (ps) | typ, CLK slew 1 ns (ps) | slow, CLK slew 0.02 ns (ps) | slow, CLK slew 0.14 ns (ps) | slow, CLK slew 1 ns (ps) |
|---|---|---|---|---|---|---|---|
| A | 0.02 | -28.8 | -57.6 | -80.0 | -41.6 | -83.2 | -150.4 |
| A | 0.14 | -48.0 | -73.6 | -118.4 | -76.8 | -115.2 | -201.6 |
| A | 1 | -3.2 | -16.0 | -92.8 | -115.2 | -134.4 | -243.2 |
| B | 0.02 | -41.6 | -76.8 | -144.0 | -60.8 | -108.8 | -243.2 |
| B | 0.14 | -70.4 | -105.6 | -172.8 | -105.6 | -147.2 | -281.6 |
| B | 1 | -60.8 | -86.4 | -179.2 | -179.2 | -208.0 | -358.4 |
| C | 0.02 | -51.2 | -89.6 | -160.0 | -76.8 | -124.8 | -262.4 |
| C | 0.14 | -76.8 | -112.0 | -208.0 | -115.2 | -160.0 | -316.8 |
| C | 1 | -38.4 | -67.2 | -201.6 | -156.8 | -182.4 | -368.0 |

### Hold

| pin | data slew (ns) | typ, CLK slew 0.02 ns (ps) | typ, CLK slew 0.14 ns (ps) | typ, CLK slew 1 ns (ps) | slow, CLK slew 0.02 ns (ps) | slow, CLK slew 0.14 ns (ps) | slow, CLK slew 1 ns (ps) |
|---|---|---|---|---|---|---|---|
| A | 0.02 | -38.4 | -57.6 | -124.8 | -70.4 | -83.2 | -188.8 |
| A | 0.14 | -73.6 | -80.0 | -128.0 | -112.0 | -112.0 | -185.6 |
| A | 1 | -96.0 | -80.0 | -185.6 | -220.8 | -192.0 | -281.6 |
| B | 0.02 | -48.0 | -67.2 | -153.6 | -80.0 | -96.0 | -224.0 |
| B | 0.14 | -86.4 | -96.0 | -163.2 | -124.8 | -134.4 | -236.8 |
| B | 1 | -144.0 | -134.4 | -230.4 | -275.2 | -252.8 | -348.8 |
| C | 0.02 | -32.0 | -35.2 | -41.6 | -60.8 | -60.8 | -76.8 |
| C | 0.14 | -70.4 | -70.4 | -83.2 | -105.6 | -96.0 | -108.8 |
| C | 1 | -92.8 | -80.0 | -176.0 | -217.6 | -185.6 | -265.6 |

## Leakage

The figure cell_leakage_power is the mean over all input states. The least and greatest leakage_power states are given with their condition. A state with CLK high is read in evaluate, after CLK has risen from precharge.

| leakage | typ (pW) | slow (pW) |
|---|---|---|
| cell_leakage_power | 133.9 | 611.3 |
| least state | 73.2 (`!A&!B&!C&CLK`) | 341.9 (`!A&!B&!C&!CLK`) |
| greatest state | 278.6 (`A&B&C&CLK`) | 927.9 (`A&B&C&CLK`) |

## Source

The figures come from `python -m wuvote.characteriser.characterise`, which simulates the netlist of `signoff extract` in ngspice. Delay is measured between the 50% points of input and output, and slew between the 20% and 80% points.
This page is generated by `python -m wuvote.studies.datasheet` from the Liberty files in build/lib and the LEF in build/lef and must not be edited.
