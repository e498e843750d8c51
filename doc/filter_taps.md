# Filter tap length

Each filter passes A through two taps to make D1 and D2 and votes A, D1 and D2, so the delay of one tap sets the longest pulse that never reaches Y. A tap is two inverters with long channels. This study sweeps the channel length of the tap devices of wv_filtw1_1 and wv_filtw2_1, and tries a narrower width at the schematic's length, to find the length that keeps the rejected width within the specification's window at both corners and every load on Y with the most margin.

## Method

A point is the cell's CDL with the l, and for a narrower point the w, of its tap devices replaced (the devices of stages tap1 and tap2 in cells/CELL.toml). It is bisected by the cell's filter bench (benches/filtbench.py with the deck filtw1.sp or filtw2.sp), the same deck that signoff runs on the extracted layout, here on the schematic netlist. The corners are typ (typ_1p20V_25C, cornerMOSlv.lib mos_tt, 1.2 V, 25 C) and slow (slow_1p08V_125C, cornerMOSlv.lib mos_ss, 1.08 V, 125 C), and Y is loaded with 1 fF and 100 fF, the least and greatest loads of the bench, at each. A width is the longest rejected pulse of one sense, high (from 0 to VDD and back) or low.

The kit's models give each source and drain of a schematic device a diffusion of its own, where the layout shares diffusions and adds wiring, so the extracted cell rejects pulses a few percent shorter. Each point's widths are therefore scaled, per corner, load and sense, by the drawn cell's width (its extracted netlist from `make extract`, bisected by the same deck) over the schematic width of the point the CDL holds, and the margins and the choice are taken on these extracted estimates. The estimate holds at the drawn point alone, so a new choice is drawn, extracted and swept again.

The lower margin is the least width of both senses, corners and loads over the window's minimum, and the upper margin is the window's maximum over the greatest width. A point holds the window when both margins are at least 1. The chosen point is the point holding the window with the largest smaller margin; a tie goes to the larger other margin, then to the shorter length. Lengths step by 10 nm, because the generator centres each gate on the 5 nm grid. The tap input is the charge that an ideal source with 30 ps edges delivers into the first inverter of one tap, loaded by the second, over a full swing, divided by VDD and averaged over rise and fall, at typ. It adds to the input capacitance of A.

## wv_filtw1_1

The window is 200 to 500 ps (bench filtw1). The taps of the schematic are 0.3 um long with N 0.64 um and P 0.94 um wide. The chosen point is 0.3 um long with N 0.64 um and P 0.94 um wide, with margins of 1.202 and 1.169, and it is the point of the schematic.

The extracted over schematic widths of the drawn cell are 0.9714 (typ 1 fF high), 0.9772 (typ 1 fF low), 0.9613 (typ 100 fF high), 0.9676 (typ 100 fF low), 0.9835 (slow 1 fF high), 0.9872 (slow 1 fF low), 0.9703 (slow 100 fF high), 0.9752 (slow 100 fF low).

| length (um) | N width (um) | P width (um) | typ 1 fF high (ps) | typ 1 fF low (ps) | typ 100 fF high (ps) | typ 100 fF low (ps) | slow 1 fF high (ps) | slow 1 fF low (ps) | slow 100 fF high (ps) | slow 100 fF low (ps) | typ 1 fF high extracted (ps) | typ 1 fF low extracted (ps) | typ 100 fF high extracted (ps) | typ 100 fF low extracted (ps) | slow 1 fF high extracted (ps) | slow 1 fF low extracted (ps) | slow 100 fF high extracted (ps) | slow 100 fF low extracted (ps) | lower margin | upper margin | tap input typ (fF) | point |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.28 | 0.64 | 0.94 | 231.6 | 231.2 | 269.5 | 258.2 | 359.8 | 359.8 | 418.2 | 405.1 | 225.0 | 226.0 | 259.1 | 249.8 | 353.8 | 355.2 | 405.7 | 395.0 | 1.125 | 1.232 | 5.40 |  |
| 0.29 | 0.64 | 0.94 | 239.4 | 239.7 | 276.6 | 265.2 | 372.1 | 373.6 | 429.1 | 416.4 | 232.5 | 234.3 | 265.9 | 256.6 | 366.0 | 368.8 | 416.4 | 406.1 | 1.163 | 1.201 | 5.54 |  |
| 0.3 | 0.64 | 0.94 | 247.5 | 248.9 | 283.6 | 273.0 | 385.2 | 387.7 | 440.8 | 428.1 | 240.5 | 243.3 | 272.7 | 264.2 | 378.9 | 382.8 | 427.7 | 417.5 | 1.202 | 1.169 | 5.69 | chosen, schematic |
| 0.31 | 0.64 | 0.94 | 255.7 | 258.2 | 291.1 | 281.2 | 398.3 | 402.2 | 452.5 | 440.8 | 248.4 | 252.3 | 279.8 | 272.1 | 391.8 | 397.1 | 439.1 | 429.9 | 1.242 | 1.139 | 5.84 |  |
| 0.32 | 0.64 | 0.94 | 263.8 | 267.4 | 298.5 | 289.7 | 411.4 | 417.1 | 464.9 | 454.6 | 256.3 | 261.3 | 287.0 | 280.3 | 404.6 | 411.8 | 451.1 | 443.3 | 1.281 | 1.108 | 5.98 |  |
| 0.33 | 0.64 | 0.94 | 272.3 | 276.9 | 306.3 | 298.9 | 424.9 | 432.3 | 477.3 | 468.8 | 264.5 | 270.6 | 294.4 | 289.2 | 417.9 | 426.8 | 463.1 | 457.2 | 1.323 | 1.080 | 6.13 |  |
| 0.34 | 0.64 | 0.94 | 280.8 | 286.8 | 314.4 | 308.1 | 438.7 | 447.9 | 490.4 | 483.3 | 272.8 | 280.3 | 302.3 | 298.1 | 431.4 | 442.2 | 475.8 | 471.3 | 1.364 | 1.051 | 6.28 |  |
| 0.3 | 0.32 | 0.47 | 302.8 | 270.2 | 337.1 | 292.8 | 472.0 | 429.8 | 524.4 | 467.0 | 294.1 | 264.0 | 324.1 | 283.4 | 464.2 | 424.4 | 508.8 | 455.4 | 1.320 | 0.983 | 2.84 |  |

## wv_filtw2_1

The window is 500 to 1200 ps (bench filtw2). The taps of the schematic are 0.63 um long with N 0.64 um and P 0.94 um wide. The chosen point is 0.63 um long with N 0.64 um and P 0.94 um wide, with margins of 1.108 and 1.112, and it is the point of the schematic.

The extracted over schematic widths of the drawn cell are 0.9872 (typ 1 fF high), 0.9732 (typ 1 fF low), 0.9931 (typ 100 fF high), 1.0000 (typ 100 fF low), 0.9976 (slow 1 fF high), 0.9784 (slow 1 fF low), 1.0015 (slow 100 fF high), 1.0088 (slow 100 fF low).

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

## Run

Generated by wuvote/studies/filtertaps.py, run as `python -m wuvote.studies.filtertaps --jobs 4` on the working tree on top of 6758635, on the machine `vm` with ngspice-45. The rows are also written to doc/filter_taps.csv, which the datasheets of the filters read. The run folders hold each point's netlist, decks and ngspice output and are not committed.
