# wv_filtw1_1

wv_filtw1_1 is a narrow transient filter of drive strength X1 with Y = A. The cell is 7.20 um wide (15 sites of 0.48 um) by 3.78 um high, an area of 27.22 um2. The nearest composition of kit cells is sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd1_1, sg13g2_o21ai_1, sg13g2_nand2_1 and sg13g2_nand2_1.

![Layout of wv_filtw1_1](../../build/doc/datasheets/wv_filtw1_1.png)

The layout picture is drawn by the build from build/gds/wv_filtw1_1.gds and is not committed.

Figures are given at the corners typ (typ_1p20V_25C, 1.20 V, 25 C) and slow (slow_1p08V_125C, 1.08 V, 125 C).

## Operation

Y is the majority of A, D1 and D2, where D1 is A through the first tap and D2 is D1 through the second. Each tap is a chain of two inverters of N 0.64 um and P 0.94 um with 0.32 um channels. When A changes and holds, D1 follows one tap's delay later, A and D1 then agree, and Y takes the new level, so the delay of A to Y includes one tap's delay. A pulse on A that is shorter than one tap's delay has ended before D1 moves, so no two inputs of the majority carry it at once and it never reaches Y. The specification requires that every pulse of either sense up to at least 200 ps is rejected, and none longer than 500 ps, at every corner.

## Rejected pulse width

The rejected width is the longest pulse on A of one sense that does not take Y past half the supply. A high pulse goes from 0 to VDD and back, and a low pulse from VDD to 0 and back. Both are bisected on the extracted netlist by the filter bench (benches/filtbench.py, bench filtw1) that signoff runs.

| pulse | typ (ps) | slow (ps) |
|---|---|---|
| high | 248.6 | 393.0 |
| low | 248.9 | 393.7 |

The least rejected width, 248.6 ps (high pulse at typ), is 1.243 times the 200 ps minimum, and the 500 ps maximum is 1.270 times the greatest, 393.7 ps (low pulse at slow).

## Tap length

The tap study (`python -m wuvote.studies.filtertaps`, doc/filter_taps.md) bisects the schematic netlist with the tap devices resized, by the same bench at both corners. The layout shares diffusions and adds wiring, so each point's widths are also given scaled, per corner and sense, by the drawn cell's extracted over schematic width (the extracted columns). The lower margin is the least extracted estimate of both senses and corners over the 200 ps minimum, and the upper margin is the 500 ps maximum over the greatest. The study chooses the point that keeps both margins at least 1 with the largest smaller margin. The tap input is the input capacitance of one tap, which adds to that of A. The cell uses the chosen point.

| length (um) | N width (um) | P width (um) | typ high (ps) | typ low (ps) | slow high (ps) | slow low (ps) | typ high extracted (ps) | typ low extracted (ps) | slow high extracted (ps) | slow low extracted (ps) | lower margin | upper margin | tap input typ (fF) | point |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.28 | 0.64 | 0.94 | 225.6 | 223.5 | 352.0 | 349.1 | 217.8 | 214.9 | 343.3 | 338.8 | 1.075 | 1.456 | 5.40 |  |
| 0.29 | 0.64 | 0.94 | 233.4 | 232.0 | 364.4 | 362.9 | 225.4 | 223.1 | 355.4 | 352.2 | 1.115 | 1.407 | 5.54 |  |
| 0.3 | 0.64 | 0.94 | 241.2 | 240.8 | 376.7 | 376.7 | 232.9 | 231.6 | 367.5 | 365.6 | 1.158 | 1.361 | 5.69 |  |
| 0.31 | 0.64 | 0.94 | 249.3 | 249.7 | 389.8 | 390.9 | 240.7 | 240.1 | 380.3 | 379.3 | 1.200 | 1.315 | 5.84 |  |
| 0.32 | 0.64 | 0.94 | 257.4 | 258.9 | 402.9 | 405.8 | 248.6 | 248.9 | 393.0 | 393.7 | 1.243 | 1.270 | 5.98 | chosen, schematic |
| 0.33 | 0.64 | 0.94 | 265.6 | 268.1 | 416.0 | 420.6 | 256.5 | 257.8 | 405.8 | 408.2 | 1.282 | 1.225 | 6.13 |  |
| 0.34 | 0.64 | 0.94 | 273.7 | 277.6 | 429.5 | 435.9 | 264.3 | 267.0 | 418.9 | 422.9 | 1.322 | 1.182 | 6.28 |  |
| 0.32 | 0.32 | 0.47 | 313.4 | 277.6 | 491.8 | 445.1 | 302.6 | 267.0 | 479.7 | 431.9 | 1.335 | 1.042 | 2.99 |  |

## Pins

| pin | direction | capacitance typ (fF) | capacitance slow (fF) | function |
|---|---|---|---|---|
| A | input | 10.14 | 9.53 |  |
| Y | output |  |  | `A` |

## Delay

Delays are read at three points of the characterisation grid and are never interpolated. Rise and fall refer to the output edge.

| arc | input slew (ns) | load (fF) | rise typ (ps) | rise slow (ps) | fall typ (ps) | fall slow (ps) |
|---|---|---|---|---|---|---|
| A to Y | 0.05 | 3 | 303.6 | 471.2 | 283.9 | 442.7 |
| A to Y | 0.14 | 10 | 356.2 | 544.4 | 345.8 | 518.9 |
| A to Y | 0.38 | 30 | 461.3 | 709.9 | 495.8 | 716.2 |

## Energy

The internal energy of an input is the sum of rise_power and fall_power of its internal_power group at an input slew of 0.05 ns and a load of 3 fF. It covers one rising and one falling output edge and excludes the switching energy of the load (CV2).

| pin | typ (fJ) | slow (fJ) |
|---|---|---|
| A | 65.78 | 52.28 |

## Leakage

The figure cell_leakage_power is the mean over all input states. The least and greatest leakage_power states are given with their condition.

| leakage | typ (pW) | slow (pW) |
|---|---|---|
| cell_leakage_power | 694.2 | 3664.9 |
| least state | 689.3 (`!A`) | 3621.2 (`!A`) |
| greatest state | 699.0 (`A`) | 3708.7 (`A`) |

## Source

The figures come from `python -m wuvote.characteriser.characterise`, which simulates the netlist of `signoff extract` in ngspice. Delay is measured between the 50% points of input and output, and slew between the 20% and 80% points.
The rejected widths come from `python -m wuvote.studies.filterwidth`, which runs the filter bench on the same netlist, and the tap rows from doc/filter_taps.csv.
This page is generated by `python -m wuvote.studies.datasheet` from the Liberty files in build/lib, the LEF in build/lef, the widths in build/filters and doc/filter_taps.csv and must not be edited.
