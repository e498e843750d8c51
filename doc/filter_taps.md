# Filter tap length

Each filter passes A through two taps to make D1 and D2 and votes A, D1 and D2, so the delay of one tap sets the longest pulse that never reaches Y. A tap is two inverters with long channels. This study sweeps the channel length of the tap devices of wv_filtw1_1 and wv_filtw2_1, and tries a narrower width at the schematic's length, to find the length that keeps the rejected width within the specification's window at both corners with the most margin.

## Method

A point is the cell's CDL with the l, and for a narrower point the w, of its tap devices replaced (the devices of stages tap1 and tap2 in cells/CELL.toml). It is bisected by the cell's filter bench (benches/filtbench.py with the deck filtw1.sp or filtw2.sp), the same deck that signoff runs on the extracted layout, here on the schematic netlist. The corners are typ (typ_1p20V_25C, cornerMOSlv.lib mos_tt, 1.2 V, 25 C) and slow (slow_1p08V_125C, cornerMOSlv.lib mos_ss, 1.08 V, 125 C). A width is the longest rejected pulse of one sense, high (from 0 to VDD and back) or low.

The kit's models give each source and drain of a schematic device a diffusion of its own, where the layout shares diffusions and adds wiring, so the extracted cell rejects pulses a few percent shorter. Each point's widths are therefore scaled, per corner and sense, by the drawn cell's extracted width (build/filters, from `make filterwidths`) over the schematic width of the point the CDL holds, and the margins and the choice are taken on these extracted estimates. The estimate holds at the drawn point alone, so a new choice is drawn, extracted and swept again.

The lower margin is the least width of both senses and corners over the window's minimum, and the upper margin is the window's maximum over the greatest width. A point holds the window when both margins are at least 1. The chosen point is the point holding the window with the largest smaller margin; a tie goes to the larger other margin, then to the shorter length. Lengths step by 10 nm, because the generator centres each gate on the 5 nm grid. The tap input is the charge that an ideal source with 30 ps edges delivers into the first inverter of one tap, loaded by the second, over a full swing, divided by VDD and averaged over rise and fall, at typ. It adds to the input capacitance of A.

## wv_filtw1_1

The window is 200 to 500 ps (bench filtw1). The taps of the schematic are 0.32 um long with N 0.64 um and P 0.94 um wide. The chosen point is 0.32 um long with N 0.64 um and P 0.94 um wide, with margins of 1.243 and 1.270, and it is the point of the schematic.

The extracted over schematic widths of the drawn cell are 0.9656 (typ high), 0.9617 (typ low), 0.9754 (slow high), 0.9703 (slow low).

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

## wv_filtw2_1

The window is 500 to 1200 ps (bench filtw2). The taps of the schematic are 0.67 um long with N 0.64 um and P 0.94 um wide. The chosen point is 0.67 um long with N 0.64 um and P 0.94 um wide, with margins of 1.189 and 1.204, and it is the point of the schematic.

The extracted over schematic widths of the drawn cell are 0.9916 (typ high), 0.9753 (typ low), 1.0007 (slow high), 0.9802 (slow low).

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

## Run

Generated by wuvote/studies/filtertaps.py, run as `python -m wuvote.studies.filtertaps --jobs 6` on commit 63f350f, on the machine `vm` with ngspice-45. The rows are also written to doc/filter_taps.csv, which the datasheets of the filters read. The run folders hold each point's netlist, decks and ngspice output and are not committed.
