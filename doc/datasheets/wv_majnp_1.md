# wv_majnp_1

wv_majnp_1 is an np-dynamic (NORA) majority gate of drive strength X1 with Y = CLK & (AB + BC + CA). The cell is 5.28 um wide (11 sites of 0.48 um) by 3.78 um high, an area of 19.96 um2. The nearest composition of kit cells is sg13g2_o21ai_1, sg13g2_nand2_1, sg13g2_nand2_1 and sg13g2_and2_1.

CLK is the clock, and the cell works in two phases. While CLK is low (precharge), Y is held low whatever A, B and C are. When CLK rises (evaluate), Y rises if AB + BC + CA is true and otherwise stays low, and it keeps its level until CLK falls. A data input may fall only in precharge, at least the setup time before CLK rises, because an evaluated Y cannot return until the next precharge. It may rise in precharge once the hold time after CLK falls has passed, or during evaluate, where it moves Y after the delay of its arc.

![Layout of wv_majnp_1](../../build/doc/datasheets/wv_majnp_1.png)

The layout picture is drawn by the build from build/gds/wv_majnp_1.gds and is not committed.

Figures are given at the corners typ (typ_1p20V_25C, 1.20 V, 25 C) and slow (slow_1p08V_125C, 1.08 V, 125 C).

## Pins

| pin | direction | capacitance typ (fF) | capacitance slow (fF) | function |
|---|---|---|---|---|
| A | input | 2.87 | 2.77 |  |
| B | input | 2.17 | 2.09 |  |
| C | input | 1.48 | 1.43 |  |
| CLK | input | 5.65 | 5.29 |  |
| Y | output |  |  | `CLK&(A&B \| B&C \| C&A)` |

## Delay

Delays are read at three points of the characterisation grid and are never interpolated. Rise and fall refer to the output edge. CLK to Y is timed with the data inputs set up before CLK rises, and the data arcs with CLK already high. A data input can only move Y away from its precharged level, so its fall delay is shown as -.

| arc | input slew (ns) | load (fF) | rise typ (ps) | rise slow (ps) | fall typ (ps) | fall slow (ps) |
|---|---|---|---|---|---|---|
| CLK to Y | 0.05 | 3 | 139.0 | 218.0 | 64.3 | 91.7 |
| CLK to Y | 0.14 | 10 | 219.2 | 331.8 | 111.7 | 160.1 |
| CLK to Y | 0.38 | 30 | 414.7 | 625.2 | 204.9 | 309.3 |
| A to Y | 0.05 | 3 | 139.8 | 217.7 | - | - |
| A to Y | 0.14 | 10 | 223.1 | 334.0 | - | - |
| A to Y | 0.38 | 30 | 420.2 | 632.3 | - | - |
| B to Y | 0.05 | 3 | 130.7 | 203.4 | - | - |
| B to Y | 0.14 | 10 | 212.0 | 317.2 | - | - |
| B to Y | 0.38 | 30 | 405.7 | 612.4 | - | - |
| C to Y | 0.05 | 3 | 117.4 | 182.3 | - | - |
| C to Y | 0.14 | 10 | 199.4 | 296.1 | - | - |
| C to Y | 0.38 | 30 | 387.7 | 587.4 | - | - |

## Energy

The internal energy of an input is the sum of rise_power and fall_power of its internal_power group at an input slew of 0.05 ns and a load of 3 fF. For CLK it covers one evaluate and one precharge edge of Y. For A, B and C it covers the input moving Y during evaluate and returning in the next precharge, which moves no output. Neither includes the switching energy of the load (CV2).

| pin | typ (fJ) | slow (fJ) |
|---|---|---|
| CLK | 21.76 | 17.71 |
| A | 2.90 | 1.70 |
| B | 2.35 | 1.23 |
| C | 2.29 | 1.22 |

## Setup and hold

Setup is the time by which a falling data input must precede the rising edge of CLK, and hold the time by which a rising data input must follow the falling edge of CLK. Both are taken between the 50% points, and a negative figure lets the data edge come that much after CLK rises (setup) or before CLK falls (hold). A constraint holds when Y moves by less than 10% of VDD into 1 fF in every side state. Rows are the data slew and columns the clock slew.

### Setup

| pin | data slew (ns) | typ, CLK slew 0.02 ns (ps) | typ, CLK slew 0.14 ns (ps) | typ, CLK slew 1 ns (ps) | slow, CLK slew 0.02 ns (ps) | slow, CLK slew 0.14 ns (ps) | slow, CLK slew 1 ns (ps) |
|---|---|---|---|---|---|---|---|
| A | 0.02 | -16.7 | 0.0 | -28.8 | -29.2 | -27.1 | -57.5 |
| A | 0.14 | -27.1 | -39.2 | -78.1 | -54.2 | -73.3 | -109.4 |
| A | 1 | 28.8 | 15.6 | -47.3 | -71.9 | -78.1 | -168.3 |
| B | 0.02 | -33.3 | -59.6 | -100.6 | -45.8 | -86.7 | -172.5 |
| B | 0.14 | -54.2 | -85.8 | -125.0 | -86.7 | -125.0 | -203.1 |
| B | 1 | -28.8 | -46.9 | -116.5 | -143.8 | -156.2 | -272.1 |
| C | 0.02 | -45.8 | -75.8 | -129.4 | -66.7 | -108.3 | -201.2 |
| C | 0.14 | -70.4 | -105.0 | -187.5 | -102.9 | -148.3 | -265.6 |
| C | 1 | -28.8 | -46.9 | -168.3 | -143.8 | -171.9 | -324.0 |

### Hold

| pin | data slew (ns) | typ, CLK slew 0.02 ns (ps) | typ, CLK slew 0.14 ns (ps) | typ, CLK slew 1 ns (ps) | slow, CLK slew 0.02 ns (ps) | slow, CLK slew 0.14 ns (ps) | slow, CLK slew 1 ns (ps) |
|---|---|---|---|---|---|---|---|
| A | 0.02 | -37.5 | -48.8 | -115.0 | -62.5 | -75.8 | -172.5 |
| A | 0.14 | -75.8 | -75.0 | -125.0 | -102.9 | -105.8 | -171.9 |
| A | 1 | -86.2 | -62.5 | -168.3 | -201.2 | -171.9 | -255.8 |
| B | 0.02 | -41.7 | -59.6 | -143.8 | -70.8 | -86.7 | -201.2 |
| B | 0.14 | -75.8 | -85.8 | -140.6 | -113.8 | -120.8 | -203.1 |
| B | 1 | -115.0 | -93.8 | -203.3 | -244.4 | -203.1 | -308.3 |
| C | 0.02 | -33.3 | -27.1 | -28.8 | -50.0 | -48.8 | -71.9 |
| C | 0.14 | -70.4 | -63.3 | -78.1 | -97.5 | -90.0 | -93.8 |
| C | 1 | -71.9 | -46.9 | -168.3 | -186.9 | -156.2 | -238.3 |

## Leakage

The figure cell_leakage_power is the mean over all input states. The least and greatest leakage_power states are given with their condition. A state with CLK high is read in evaluate, after CLK has risen from precharge.

| leakage | typ (pW) | slow (pW) |
|---|---|---|
| cell_leakage_power | 134.0 | 612.8 |
| least state | 73.8 (`!A&!B&!C&CLK`) | 341.9 (`!A&!B&!C&!CLK`) |
| greatest state | 278.6 (`A&B&C&CLK`) | 927.9 (`A&B&C&CLK`) |

## Source

The figures come from `python -m wuvote.characteriser.characterise`, which simulates the netlist of `signoff extract` in ngspice. Delay is measured between the 50% points of input and output, and slew between the 20% and 80% points.
This page is generated by `python -m wuvote.studies.datasheet` from the Liberty files in build/lib and the LEF in build/lef and must not be edited.
