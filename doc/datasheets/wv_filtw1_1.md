# wv_filtw1_1

wv_filtw1_1 is a narrow transient filter of drive strength X1 with Y = A. The cell is 8.16 um wide (17 sites of 0.48 um) by 3.78 um high, an area of 30.84 um2. The nearest composition of kit cells is sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd1_1, sg13g2_o21ai_1, sg13g2_nand2_1 and sg13g2_nand2_1.

![Layout of wv_filtw1_1](../../build/doc/datasheets/wv_filtw1_1.png)

The layout picture is drawn by the build from build/gds/wv_filtw1_1.gds and is not committed.

Figures are given at the corners typ (typ_1p20V_25C, 1.20 V, 25 C) and slow (slow_1p08V_125C, 1.08 V, 125 C).

## Operation

Y is the majority of A, D1 and D2, where D1 is A through the first tap and D2 is D1 through the second. Each tap is a chain of two inverters of N 0.64 um and P 0.94 um with 0.3 um channels. When A changes and holds, D1 follows one tap's delay later, A and D1 then agree, and Y takes the new level, so the delay of A to Y includes one tap's delay. A pulse on A that is shorter than one tap's delay has ended before D1 moves, so no two inputs of the majority carry it at once and it never reaches Y. The rejected width holds for a pulse that begins after A has held its level for two taps' delay. Closer to a data edge, D2 still holds the old level, and a pulse back to it can reach Y although it is shorter. The specification requires that every pulse of either sense up to at least 200 ps is rejected, and none longer than 500 ps, at every corner.

## Rejected pulse width

The rejected width is the longest pulse on A of one sense that does not take Y past half the supply. A high pulse goes from 0 to VDD and back, and a low pulse from VDD to 0 and back. Both are bisected on the extracted netlist by the filter bench (benches/filtbench.py, bench filtw1) that signoff runs, here with 5 fF on Y. The bench also runs 1 fF and 100 fF, the ends of the load range of the tables, and the tap study below gives those widths.

| pulse | typ (ps) | slow (ps) |
|---|---|---|
| high | 242.6 | 382.4 |
| low | 244.7 | 385.2 |

The least rejected width, 242.6 ps (high pulse at typ), is 1.213 times the 200 ps minimum, and the 500 ps maximum is 1.298 times the greatest, 385.2 ps (low pulse at slow).

## Tap length

The tap study (`python -m wuvote.studies.filtertaps`, doc/filter_taps.md) bisects the schematic netlist with the tap devices resized, by the same bench at both corners with the least and greatest load on Y. The layout shares diffusions and adds wiring, so each point's widths are also given scaled, per corner, load and sense, by the drawn cell's extracted over schematic width (the extracted columns). The lower margin is the least extracted estimate of both senses, corners and loads over the 200 ps minimum, and the upper margin is the 500 ps maximum over the greatest. The study chooses the point that keeps both margins at least 1 with the largest smaller margin. The tap input is the input capacitance of one tap, which adds to that of A. The cell uses the chosen point.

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

## Pins

| pin | direction | capacitance typ (fF) | capacitance slow (fF) | function |
|---|---|---|---|---|
| A | input | 9.46 | 8.86 |  |
| Y | output |  |  | `A` |

## Delay

Delays are read at three points of the characterisation grid and are never interpolated. Rise and fall refer to the output edge.

| arc | input slew (ns) | load (fF) | rise typ (ps) | rise slow (ps) | fall typ (ps) | fall slow (ps) |
|---|---|---|---|---|---|---|
| A to Y | 0.05 | 3 | 311.3 | 483.8 | 302.0 | 469.8 |
| A to Y | 0.14 | 10 | 350.1 | 535.2 | 354.6 | 529.8 |
| A to Y | 0.38 | 30 | 413.7 | 635.6 | 469.8 | 670.4 |

## Energy

The internal energy of an input is the sum of rise_power and fall_power of its internal_power group at an input slew of 0.05 ns and a load of 3 fF. It covers one rising and one falling output edge and excludes the switching energy of the load (CV2).

| pin | typ (fJ) | slow (fJ) |
|---|---|---|
| A | 75.13 | 59.49 |

## Leakage

The figure cell_leakage_power is the mean over all input states. The least and greatest leakage_power states are given with their condition.

| leakage | typ (pW) | slow (pW) |
|---|---|---|
| cell_leakage_power | 752.6 | 3962.5 |
| least state | 721.2 (`A`) | 3714.9 (`A`) |
| greatest state | 784.0 (`!A`) | 4210.1 (`!A`) |

## Source

The figures come from `python -m wuvote.characteriser.characterise`, which simulates the netlist of `signoff extract` in ngspice. Delay is measured between the 50% points of input and output, and slew between the 20% and 80% points.
The rejected widths come from `python -m wuvote.studies.filterwidth`, which runs the filter bench on the same netlist, and the tap rows from doc/filter_taps.csv.
This page is generated by `python -m wuvote.studies.datasheet` from the Liberty files in build/lib, the LEF in build/lef, the widths in build/filters and doc/filter_taps.csv and must not be edited.
