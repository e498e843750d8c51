# wv_filtw2_1

wv_filtw2_1 is a wide transient filter of drive strength X1 with Y = A. The cell is 8.64 um wide (18 sites of 0.48 um) by 3.78 um high, an area of 32.66 um2. The nearest composition of kit cells is sg13g2_dlygate4sd3_1, sg13g2_dlygate4sd3_1, sg13g2_dlygate4sd3_1, sg13g2_dlygate4sd3_1, sg13g2_o21ai_1, sg13g2_nand2_1 and sg13g2_nand2_1.

![Layout of wv_filtw2_1](../../build/doc/datasheets/wv_filtw2_1.png)

The layout picture is drawn by the build from build/gds/wv_filtw2_1.gds and is not committed.

Figures are given at the corners typ (typ_1p20V_25C, 1.20 V, 25 C) and slow (slow_1p08V_125C, 1.08 V, 125 C).

## Operation

Y is the majority of A, D1 and D2, where D1 is A through the first tap and D2 is D1 through the second. Each tap is a chain of two inverters of N 0.64 um and P 0.94 um with 0.67 um channels. When A changes and holds, D1 follows one tap's delay later, A and D1 then agree, and Y takes the new level, so the delay of A to Y includes one tap's delay. A pulse on A that is shorter than one tap's delay has ended before D1 moves, so no two inputs of the majority carry it at once and it never reaches Y. The specification requires that every pulse of either sense up to at least 500 ps is rejected, and none longer than 1200 ps, at every corner.

## Rejected pulse width

The rejected width is the longest pulse on A of one sense that does not take Y past half the supply. A high pulse goes from 0 to VDD and back, and a low pulse from VDD to 0 and back. Both are bisected on the extracted netlist by the filter bench (benches/filtbench.py, bench filtw2) that signoff runs.

| pulse | typ (ps) | slow (ps) |
|---|---|---|
| high | 594.5 | 966.1 |
| low | 626.2 | 996.4 |

The least rejected width, 594.5 ps (high pulse at typ), is 1.189 times the 500 ps minimum, and the 1200 ps maximum is 1.204 times the greatest, 996.4 ps (low pulse at slow).

## Tap length

The tap study (`python -m wuvote.studies.filtertaps`, doc/filter_taps.md) bisects the schematic netlist with the tap devices resized, by the same bench at both corners. The layout shares diffusions and adds wiring, so each point's widths are also given scaled, per corner and sense, by the drawn cell's extracted over schematic width (the extracted columns). The lower margin is the least extracted estimate of both senses and corners over the 500 ps minimum, and the upper margin is the 1200 ps maximum over the greatest. The study chooses the point that keeps both margins at least 1 with the largest smaller margin. The tap input is the input capacitance of one tap, which adds to that of A. The cell uses the chosen point.

| length (um) | N width (um) | P width (um) | typ high (ps) | typ low (ps) | slow high (ps) | slow low (ps) | typ high extracted (ps) | typ low extracted (ps) | slow high extracted (ps) | slow low extracted (ps) | lower margin | upper margin | tap input typ (fF) | point |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.6 | 0.64 | 0.94 | 523.9 | 554.9 | 839.4 | 878.2 | 519.5 | 541.2 | 840.0 | 860.8 | 1.039 | 1.394 | 10.07 |  |
| 0.61 | 0.64 | 0.94 | 534.7 | 567.1 | 856.6 | 897.7 | 530.2 | 553.1 | 857.3 | 879.9 | 1.060 | 1.364 | 10.22 |  |
| 0.62 | 0.64 | 0.94 | 545.5 | 579.4 | 874.6 | 917.1 | 540.9 | 565.1 | 875.3 | 898.9 | 1.082 | 1.335 | 10.36 |  |
| 0.63 | 0.64 | 0.94 | 556.3 | 591.6 | 892.7 | 936.6 | 551.6 | 577.0 | 893.3 | 918.0 | 1.103 | 1.307 | 10.51 |  |
| 0.64 | 0.64 | 0.94 | 567.1 | 603.8 | 910.7 | 956.0 | 562.3 | 588.9 | 911.3 | 937.1 | 1.125 | 1.281 | 10.65 |  |
| 0.65 | 0.64 | 0.94 | 577.9 | 616.1 | 928.7 | 976.2 | 573.1 | 600.9 | 929.4 | 956.8 | 1.146 | 1.254 | 10.80 |  |
| 0.66 | 0.64 | 0.94 | 588.7 | 629.1 | 946.7 | 996.4 | 583.8 | 613.5 | 947.4 | 976.6 | 1.168 | 1.229 | 10.94 |  |
| 0.67 | 0.64 | 0.94 | 599.5 | 642.0 | 965.4 | 1016.5 | 594.5 | 626.2 | 966.1 | 996.4 | 1.189 | 1.204 | 11.09 | chosen, schematic |
| 0.68 | 0.64 | 0.94 | 611.0 | 655.0 | 983.4 | 1037.4 | 605.9 | 638.8 | 984.1 | 1016.8 | 1.212 | 1.180 | 11.23 |  |
| 0.69 | 0.64 | 0.94 | 621.9 | 668.7 | 1002.1 | 1058.3 | 616.6 | 652.2 | 1002.9 | 1037.3 | 1.233 | 1.157 | 11.38 |  |
| 0.7 | 0.64 | 0.94 | 632.7 | 681.6 | 1020.9 | 1079.2 | 627.3 | 664.8 | 1021.6 | 1057.8 | 1.255 | 1.134 | 11.52 |  |
| 0.71 | 0.64 | 0.94 | 644.2 | 695.3 | 1039.6 | 1100.8 | 638.8 | 678.2 | 1040.4 | 1079.0 | 1.278 | 1.112 | 11.66 |  |
| 0.72 | 0.64 | 0.94 | 655.0 | 709.0 | 1058.3 | 1122.4 | 649.5 | 691.5 | 1059.1 | 1100.1 | 1.299 | 1.091 | 11.81 |  |
| 0.67 | 0.32 | 0.47 | 706.1 | 662.9 | 1131.8 | 1066.2 | 700.2 | 646.5 | 1132.6 | 1045.1 | 1.293 | 1.060 | 5.55 |  |

## Pins

| pin | direction | capacitance typ (fF) | capacitance slow (fF) | function |
|---|---|---|---|---|
| A | input | 14.49 | 13.46 |  |
| Y | output |  |  | `A` |

## Delay

Delays are read at three points of the characterisation grid and are never interpolated. Rise and fall refer to the output edge.

| arc | input slew (ns) | load (fF) | rise typ (ps) | rise slow (ps) | fall typ (ps) | fall slow (ps) |
|---|---|---|---|---|---|---|
| A to Y | 0.05 | 3 | 687.6 | 1085.7 | 643.8 | 1023.8 |
| A to Y | 0.14 | 10 | 742.7 | 1157.5 | 691.8 | 1083.6 |
| A to Y | 0.38 | 30 | 872.5 | 1338.8 | 842.3 | 1262.9 |

## Energy

The internal energy of an input is the sum of rise_power and fall_power of its internal_power group at an input slew of 0.05 ns and a load of 3 fF. It covers one rising and one falling output edge and excludes the switching energy of the load (CV2).

| pin | typ (fJ) | slow (fJ) |
|---|---|---|
| A | 98.08 | 76.78 |

## Leakage

The figure cell_leakage_power is the mean over all input states. The least and greatest leakage_power states are given with their condition.

| leakage | typ (pW) | slow (pW) |
|---|---|---|
| cell_leakage_power | 1201.7 | 5324.9 |
| least state | 1196.8 (`!A`) | 5281.1 (`!A`) |
| greatest state | 1206.5 (`A`) | 5368.7 (`A`) |

## Source

The figures come from `python -m wuvote.characteriser.characterise`, which simulates the netlist of `signoff extract` in ngspice. Delay is measured between the 50% points of input and output, and slew between the 20% and 80% points.
The rejected widths come from `python -m wuvote.studies.filterwidth`, which runs the filter bench on the same netlist, and the tap rows from doc/filter_taps.csv.
This page is generated by `python -m wuvote.studies.datasheet` from the Liberty files in build/lib, the LEF in build/lef, the widths in build/filters and doc/filter_taps.csv and must not be edited.
