# Pin access against kit cells

The pin access study times OpenROAD's `pin_access` on a block of one library cell and on a block of a kit cell with the same number of signal pins, and counts the access points the detailed router finds on each pin. It is a study and not a gate, so it is run by hand and is part of neither CI nor the Makefile.

## Block

Each block is one row of CoreSite holding seven copies of a single cell. It is read with the tech LEF, the kit LEF and the track script (`make_tracks.tcl`) of the ihp-sg13g2 platform under `$FLOW_HOME/platforms`, and with the cell LEF (`lef/CELL.lef` unless `--lef` names another file).

The vertical layers in the platform routing range (Metal2 to Metal5) are Metal2 and Metal4. The track script puts both on a 0.42 um pitch from x = 0, while the sites are 0.48 um wide. A cell origin on the site grid can therefore take seven offsets against these tracks, and copy k is placed on a site whose origin lies k × 0.06 um past a track (0, 0.06, 0.12, 0.18, 0.24, 0.30 and 0.36 um). Note that the 0.42 um pitch of the track script differs from the 0.48 um PITCH of Metal2 in the tech LEF, and the router follows the track script. TopMetal1 is vertical as well but lies above the routing range, so it is left out of the offsets (with it there would be 133 of them). One period of seven empty sites is left at each end of the row, and each copy follows the one before it at the first site with the next offset, which leaves one empty site between copies of wv_maj3i_1.

`pin_access` skips every pin without a net. With no nets it scanned no pins and returned no access points, so every signal pin of every copy is given a net of its own with that one terminal. The supply pins get no net.

## Runs

Every run is its own `openroad` process. The script sets one thread (`set_thread_count 1`), limits routing to Metal2 to Metal5 as the flow's floorplan step does, and calls `pin_access` without options as the flow's global route step does.

| run | block | purpose |
|---|---|---|
| offset k (k = 0 to 6), for each cell | one copy at offset k | access points per pin at each offset |
| pair i (7 by default, `--pairs`) | seven copies of the library cell, then seven of the kit cell | timing |

The pairs run strictly in turn (cell, kit, cell, kit and so on), so slow spells on a shared machine fall on both cells of a pair. The step time is the difference of `sta::user_run_time` (user CPU of the process) and of `sta::elapsed_run_time` taken just before and just after `pin_access`. The user plus system CPU of the whole process is also taken from `getrusage(RUSAGE_CHILDREN)`. The figure to quote is the median over pairs of the ratio of step CPU times, with the least and greatest pair ratios beside it.

Access points are counted from the block's access point objects after `pin_access` and grouped by pin. The Tcl and Python bindings of OpenROAD do not unpack the per-offset lists of a master pin, so a seven-copy block only gives the sum over offsets, and the per-offset counts come from the one-copy runs. The study checks that every seven-copy run finds exactly that sum.

A run fails the study when `openroad` stops with an error, when its log lacks the pin access statistics, the step time or the count of a pin, when fewer unique instances than copies are reported (two offsets merged), when not every signal pin of every copy was scanned, or when the counts per pin do not add up to the valid access points reported.

## Results

The figures were made on the working tree on top of 035effd (the cell LEFs are those committed at 035effd) with OpenROAD 26Q2 on the machine `vm`, whose 8 cores were shared with other jobs. Two studies ran at a time, each with one `openroad` process at a time. The commands were run from the checkout:

```
build/venv/bin/python -m wuvote.studies.pinaccess wv_maj3i_1 sg13g2_o21ai_1 --out FOLDER
build/venv/bin/python -m wuvote.studies.pinaccess wv_majnp_1 sg13g2_a22oi_1 --out FOLDER
build/venv/bin/python -m wuvote.studies.pinaccess wv_majnp_1 sg13g2_nand4_1 --out FOLDER_nand4
```

The aim is a ratio of 1.5 or less.

The study was run again on the cells of the new router (commit 3327d00, LEFs from `make cells`, wv_maj3i_1 at 6 sites), on the same machine, with the commands below. Pin B of wv_maj3i_1 now finds at least three access points at every offset.

```
build/venv/bin/python -m wuvote.studies.pinaccess wv_maj3i_1 sg13g2_o21ai_1 --lef build/lef/wv_maj3i_1.lef
build/venv/bin/python -m wuvote.studies.pinaccess wv_majnp_1 sg13g2_a22oi_1 --lef build/lef/wv_majnp_1.lef
```

The row of wv_majnp_1 is that of the cell with its keeper (13 sites), run on commit 091f45a with
`--lef lef/wv_majnp_1.lef` on the same machine while no other study ran.

| cell | kit cell | step CPU ratio, median (least, greatest) | step elapsed ratio, median | process CPU ratio, median |
|---|---|---|---|---|
| wv_maj3i_1 | sg13g2_o21ai_1 | 2.10 (1.92, 2.60) | 2.16 | 1.98 |
| wv_majnp_1 | sg13g2_a22oi_1 | 6.09 (4.28, 6.49) | 6.28 | 5.65 |

The figures and tables below the first table are those of the cells committed at 035effd.


| cell | kit cell | step CPU ratio, median (least, greatest) | step elapsed ratio, median | process CPU ratio, median | cell step CPU (s), median | kit step CPU (s), median |
|---|---|---|---|---|---|---|
| wv_maj3i_1 | sg13g2_o21ai_1 | 3.87 (2.75, 5.20) | 4.18 | 3.49 | 5.14 | 1.32 |
| wv_majnp_1 | sg13g2_a22oi_1 | 6.37 (5.08, 8.85) | 6.59 | 6.01 | 14.86 | 2.70 |
| wv_majnp_1 | sg13g2_nand4_1 | 3.96 (2.71, 4.41) | 4.03 | 3.81 | 15.55 | 3.96 |

Both library cells miss the aim by a wide margin. The ratio of wv_majnp_1 depends on the kit cell chosen (6.37 against sg13g2_a22oi_1, 3.96 against sg13g2_nand4_1). On the shared machine the slowest step of a kit cell took up to 1.7 times as long as its fastest, so the medians are the figures to compare.

The access points per pin, as the least over the seven offsets and the sum over them, are listed below.

| cell | pin | least | sum |
|---|---|---|---|
| wv_maj3i_1 | A | 4 | 37 |
| wv_maj3i_1 | B | 1 | 16 |
| wv_maj3i_1 | C | 3 | 25 |
| wv_maj3i_1 | Y | 3 | 28 |
| sg13g2_o21ai_1 | A1 | 4 | 38 |
| sg13g2_o21ai_1 | A2 | 5 | 44 |
| sg13g2_o21ai_1 | B1 | 6 | 75 |
| sg13g2_o21ai_1 | Y | 3 | 28 |
| wv_majnp_1 | A | 5 | 39 |
| wv_majnp_1 | B | 3 | 42 |
| wv_majnp_1 | C | 3 | 36 |
| wv_majnp_1 | CLK | 3 | 28 |
| wv_majnp_1 | Y | 3 | 29 |
| sg13g2_a22oi_1 | A1 | 3 | 26 |
| sg13g2_a22oi_1 | A2 | 3 | 21 |
| sg13g2_a22oi_1 | B1 | 4 | 45 |
| sg13g2_a22oi_1 | B2 | 5 | 46 |
| sg13g2_a22oi_1 | Y | 3 | 35 |
| sg13g2_nand4_1 | A | 3 | 24 |
| sg13g2_nand4_1 | B | 5 | 55 |
| sg13g2_nand4_1 | C | 4 | 153 |
| sg13g2_nand4_1 | D | 5 | 151 |
| sg13g2_nand4_1 | Y | 3 | 25 |

Pin B of wv_maj3i_1 has a single access point when its cell sits 0.06 um past a track, and two at 0.12, 0.24 and 0.30 um. No pin of the kit cells drops below three. Every pin found at least one access point at every offset. The per-offset tables are in `report.md` of each run folder.

The step time does not follow the number of access points. wv_majnp_1 and sg13g2_a22oi_1 offer about the same number (174 and 173 over all pins and offsets), yet wv_majnp_1 takes six times as long, and sg13g2_nand4_1 offers 408 in less time than wv_majnp_1.

## Kit cells

The kit cell for wv_maj3i_1 (A, B, C, Y) is sg13g2_o21ai_1 (A1, A2, B1, Y), the cell it was compared with at review. wv_majnp_1 has five signal pins (A, B, C, CLK, Y), and sg13g2_a22oi_1 (A1, A2, B1, B2, Y) was chosen because it has five signal pins with one output. sg13g2_nand4_1 (A, B, C, D, Y) is the other kit cell with five signal pins and one output and was run as a second reference. A flip-flop cell with D, CLK, RESET_B and Q would be set against sg13g2_dfrbpq_1. The study refuses a pair whose signal pin counts differ.

The review figures (20.4 s for wv_majnp_1 against 18.0 s for sg13g2_dfrbpq_1, 5.8 s for wv_maj3i_1 against 1.8 s for sg13g2_o21ai_1) came from other blocks and are not comparable with these.

## Rerunning

The study is rerun on other cell LEFs by naming them:

```
build/venv/bin/python -m wuvote.studies.pinaccess wv_maj3i_1 sg13g2_o21ai_1 --lef build/lef/wv_maj3i_1.lef --out build/pinaccess/maj3i
```

The run folder receives `report.md` and `report.json`, and one folder per run with its `block.def`, `pin_access.tcl` and `openroad.log`. Without `--out` the folder is `build/pinaccess/CELL-KITCELL`.
