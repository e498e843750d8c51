# wv_filtw2_1

wv_filtw2_1 is a wide transient filter of drive strength X1 with Y = A. The cell is 9.12 um wide (19 sites of 0.48 um) by 3.78 um high, an area of 34.47 um2. The nearest composition of kit cells is sg13g2_dlygate4sd3_1, sg13g2_dlygate4sd3_1, sg13g2_dlygate4sd3_1, sg13g2_dlygate4sd3_1, sg13g2_o21ai_1, sg13g2_nand2_1 and sg13g2_nand2_1.

![Layout of wv_filtw2_1](../../build/doc/datasheets/wv_filtw2_1.png)

The layout picture is drawn by the build from build/gds/wv_filtw2_1.gds and is not committed.

Figures are given at the corners typ (typ_1p20V_25C, 1.20 V, 25 C) and slow (slow_1p08V_125C, 1.08 V, 125 C).

## Operation

Y is the majority of A, D1 and D2, where D1 is A through the first tap and D2 is D1 through the second. Each tap is a chain of two inverters of N 0.64 um and P 0.94 um with 0.63 um channels. When A changes and holds, D1 follows one tap's delay later, A and D1 then agree, and Y takes the new level, so the delay of A to Y includes one tap's delay. A pulse on A that is shorter than one tap's delay has ended before D1 moves, so no two inputs of the majority carry it at once and it never reaches Y. The rejected width holds for a pulse that begins after A has held its level for two taps' delay. Closer to a data edge, D2 still holds the old level, and a pulse back to it can reach Y although it is shorter. The specification requires that every pulse of either sense up to at least 500 ps is rejected, and none longer than 1200 ps, at every corner.

## Rejected pulse width

The rejected width is the longest pulse on A of one sense that does not take Y past half the supply. A high pulse goes from 0 to VDD and back, and a low pulse from VDD to 0 and back. Both are bisected on the extracted netlist by the filter bench (benches/filtbench.py, bench filtw2) that signoff runs, here with 5 fF on Y. The bench also runs 1 fF and 100 fF, the ends of the load range of the tables, and the tap study below gives those widths.

| pulse | typ (ps) | slow (ps) |
|---|---|---|
| high | 558.5 | 904.2 |
| low | 587.3 | 932.3 |

The least rejected width, 558.5 ps (high pulse at typ), is 1.117 times the 500 ps minimum, and the 1200 ps maximum is 1.287 times the greatest, 932.3 ps (low pulse at slow).

## Tap length

The tap study (`python -m wuvote.studies.filtertaps`, doc/filter_taps.md) bisects the schematic netlist with the tap devices resized, by the same bench at both corners with the least and greatest load on Y. The layout shares diffusions and adds wiring, so each point's widths are also given scaled, per corner, load and sense, by the drawn cell's extracted over schematic width (the extracted columns). The lower margin is the least extracted estimate of both senses, corners and loads over the 500 ps minimum, and the upper margin is the 1200 ps maximum over the greatest. The study chooses the point that keeps both margins at least 1 with the largest smaller margin. The tap input is the input capacitance of one tap, which adds to that of A. The cell uses the chosen point.

| length (um) | N width (um) | P width (um) | typ 1 fF high (ps) | typ 1 fF low (ps) | typ 100 fF high (ps) | typ 100 fF low (ps) | slow 1 fF high (ps) | slow 1 fF low (ps) | slow 100 fF high (ps) | slow 100 fF low (ps) | typ 1 fF high extracted (ps) | typ 1 fF low extracted (ps) | typ 100 fF high extracted (ps) | typ 100 fF low extracted (ps) | slow 1 fF high extracted (ps) | slow 1 fF low extracted (ps) | slow 100 fF high extracted (ps) | slow 100 fF low extracted (ps) | lower margin | upper margin | tap input typ (fF) | point |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.6 | 0.64 | 0.94 | 528.9 | 556.3 | 588.7 | 631.9 | 844.4 | 876.8 | 934.4 | 999.2 | 522.2 | 541.4 | 584.6 | 631.9 | 842.4 | 857.9 | 935.8 | 1008.0 | 1.044 | 1.190 | 10.07 |  |
| 0.61 | 0.64 | 0.94 | 539.7 | 567.8 | 601.0 | 647.1 | 862.4 | 895.5 | 953.9 | 1023.0 | 532.8 | 552.6 | 596.8 | 647.1 | 860.3 | 876.2 | 955.3 | 1032.0 | 1.066 | 1.163 | 10.22 |  |
| 0.62 | 0.64 | 0.94 | 550.5 | 580.1 | 613.2 | 661.5 | 880.4 | 915.0 | 973.3 | 1046.1 | 543.5 | 564.6 | 609.0 | 661.5 | 878.3 | 895.2 | 974.7 | 1055.2 | 1.087 | 1.137 | 10.36 |  |
| 0.63 | 0.64 | 0.94 | 561.4 | 592.3 | 624.7 | 675.9 | 898.4 | 934.4 | 992.8 | 1069.8 | 554.1 | 576.5 | 620.4 | 675.9 | 896.3 | 914.3 | 994.2 | 1079.2 | 1.108 | 1.112 | 10.51 | chosen, schematic |
| 0.64 | 0.64 | 0.94 | 572.2 | 605.3 | 637.0 | 691.0 | 917.1 | 953.9 | 1012.2 | 1093.6 | 564.8 | 589.1 | 632.6 | 691.0 | 914.9 | 933.3 | 1013.7 | 1103.2 | 1.130 | 1.088 | 10.65 |  |
| 0.65 | 0.64 | 0.94 | 583.7 | 617.5 | 649.2 | 705.4 | 935.1 | 974.0 | 1032.4 | 1117.4 | 576.2 | 601.0 | 644.7 | 705.4 | 932.9 | 953.0 | 1033.9 | 1127.1 | 1.152 | 1.065 | 10.80 |  |
| 0.66 | 0.64 | 0.94 | 594.5 | 630.5 | 661.5 | 720.5 | 953.9 | 994.2 | 1051.8 | 1141.1 | 586.9 | 613.6 | 656.9 | 720.5 | 951.6 | 972.7 | 1053.3 | 1151.1 | 1.174 | 1.042 | 10.94 |  |
| 0.67 | 0.64 | 0.94 | 606.0 | 643.5 | 673.7 | 735.6 | 972.6 | 1015.1 | 1072.0 | 1165.6 | 598.2 | 626.2 | 669.0 | 735.6 | 970.3 | 993.2 | 1073.5 | 1175.8 | 1.196 | 1.021 | 11.09 |  |
| 0.68 | 0.64 | 0.94 | 616.8 | 656.4 | 686.0 | 750.8 | 991.3 | 1035.2 | 1092.2 | 1189.4 | 608.9 | 638.9 | 681.2 | 750.8 | 988.9 | 1012.9 | 1093.7 | 1199.8 | 1.218 | 1.000 | 11.23 |  |
| 0.69 | 0.64 | 0.94 | 628.3 | 670.1 | 698.2 | 765.9 | 1010.0 | 1056.1 | 1112.3 | 1213.9 | 620.3 | 652.2 | 693.4 | 765.9 | 1007.6 | 1033.3 | 1113.9 | 1224.5 | 1.241 | 0.980 | 11.38 |  |
| 0.7 | 0.64 | 0.94 | 639.9 | 683.1 | 710.4 | 781.0 | 1029.5 | 1077.8 | 1132.5 | 1238.3 | 631.6 | 664.8 | 705.5 | 781.0 | 1027.0 | 1054.5 | 1134.1 | 1249.2 | 1.263 | 0.961 | 11.52 |  |
| 0.71 | 0.64 | 0.94 | 651.4 | 696.8 | 722.7 | 796.9 | 1048.2 | 1099.3 | 1153.4 | 1262.8 | 643.0 | 678.1 | 717.7 | 796.9 | 1045.7 | 1075.6 | 1155.0 | 1273.9 | 1.286 | 0.942 | 11.66 |  |
| 0.72 | 0.64 | 0.94 | 662.9 | 710.4 | 734.9 | 812.0 | 1067.7 | 1121.0 | 1173.5 | 1287.3 | 654.4 | 691.4 | 729.8 | 812.0 | 1065.1 | 1096.8 | 1175.2 | 1298.6 | 1.309 | 0.924 | 11.81 |  |
| 0.63 | 0.32 | 0.47 | 659.3 | 613.9 | 709.0 | 683.1 | 1054.7 | 982.7 | 1131.8 | 1103.7 | 650.8 | 597.5 | 704.1 | 683.1 | 1052.2 | 961.5 | 1133.4 | 1113.3 | 1.195 | 1.059 | 5.26 |  |

## Pins

| pin | direction | capacitance typ (fF) | capacitance slow (fF) | function |
|---|---|---|---|---|
| A | input | 13.96 | 12.94 |  |
| Y | output |  |  | `A` |

## Delay

Delays are read at three points of the characterisation grid and are never interpolated. Rise and fall refer to the output edge.

| arc | input slew (ns) | load (fF) | rise typ (ps) | rise slow (ps) | fall typ (ps) | fall slow (ps) |
|---|---|---|---|---|---|---|
| A to Y | 0.05 | 3 | 645.1 | 1016.8 | 603.0 | 957.8 |
| A to Y | 0.14 | 10 | 691.6 | 1075.5 | 645.8 | 1007.3 |
| A to Y | 0.38 | 30 | 790.3 | 1210.9 | 777.0 | 1153.1 |

## Energy

The internal energy of an input is the sum of rise_power and fall_power of its internal_power group at an input slew of 0.05 ns and a load of 3 fF. It covers one rising and one falling output edge and excludes the switching energy of the load (CV2).

| pin | typ (fJ) | slow (fJ) |
|---|---|---|
| A | 98.77 | 77.31 |

## Leakage

The figure cell_leakage_power is the mean over all input states. The least and greatest leakage_power states are given with their condition.

| leakage | typ (pW) | slow (pW) |
|---|---|---|
| cell_leakage_power | 1204.6 | 5509.2 |
| least state | 1191.3 (`A`) | 5407.3 (`A`) |
| greatest state | 1217.9 (`!A`) | 5611.2 (`!A`) |

## Source

The figures come from `python -m wuvote.characteriser.characterise`, which simulates the netlist of `signoff extract` in ngspice. Delay is measured between the 50% points of input and output, and slew between the 20% and 80% points.
The rejected widths come from `python -m wuvote.studies.filterwidth`, which runs the filter bench on the same netlist, and the tap rows from doc/filter_taps.csv.
This page is generated by `python -m wuvote.studies.datasheet` from the Liberty files in build/lib, the LEF in build/lef, the widths in build/filters and doc/filter_taps.csv and must not be edited.
