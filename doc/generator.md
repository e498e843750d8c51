# Generator

The generator turns a hand-written CDL and a generator source (`cells/CELL.toml`) into a GDS and a LEF. It is run as `python -m wuvote.generator.build CELL`, and its probes, which are inputs of the tests and not library cells, as `python -m wuvote.generator.build PROBE --sources tests/cases/generator --out build/probes`.

## Cell model

`wuvote/generator/cellmodel.py` reads the devices of each stage of the source. A device is drawn as one finger when it fits its strip (N 0.64 um, P 0.94 um), against the strip's edge on the side of the middle channel when it is narrower, and as equal fingers when it is wider or gives `ng`. A width that does not fold into fingers on the 5 nm grid, a finger narrower than a contacted diffusion (0.30 um), a length under 0.13 um or with gate edges off the grid, `m` other than 1, a thick-oxide model and a bulk other than the tapped supply are refused with the device's name.

A source is refused before placement, with the net's name, when a pin reaches no device or when a net that is no pin reaches gates alone (one gate or several), because nothing drives such a net and a lone gate has nothing to join. A drain or source alone on a net is drawn as a bare diffusion with its contact, as the planted cut faults need.

A column holds a P and an N finger on one gate net, a P and an N finger on the two gate nets of a declared split pair (`split = [["CLK", "CLKB"]]` in the stage, N on the first), or one finger alone. Neighbouring columns share a diffusion where the facing nets agree in every strip that holds two fingers. The gate pitch is 0.51 um across a contacted diffusion, 0.31 um across one whose net joins only the two facing terminals between fingers of equal width, and 1.02 um across a diffusion break, plus half the excess length of each gate over 0.13 um.

A device narrower than its strip is drawn against the strip's edge on the side of the middle channel. Two neighbours of unequal width that share a diffusion take the contacted pitch and a stepped Activ: the narrower finger's Activ covers the shared contact with 0.07 um around it, and the wider one ends 0.23 um (Act.c) past its own gate, which leaves 0.15 um to the narrower gate's endcap. The shared contact takes only the rows that fit the narrower finger. Activ is drawn per finger, and the fingers of one diffusion merge in the GDS.

## Placement

`wuvote/generator/place.py` places each stage with CP-SAT as a circuit (AddCircuit) through a depot, with one node per column and orientation and a self-loop on every node not used. Which columns are used decides the pairing of P and N fingers, and every finger is covered exactly once. An arc costs the true gate pitch between its two columns. The objective is the stage width, then the summed span of its signal nets, and a last series of solves fixes the lexicographically least order among the optimal ones, so a stage and its mirror image give one answer. CP-SAT runs with one worker, seed 1, probing off and a deterministic time limit of 20 per solve (2 for each tie-break solve). An optimal order that the loop cuts leaves its cost as a lower bound on the stage's later answers. Probing and the bound change the time a solve takes and not its answer: the first eight orders of every stage of the cells and probes, each cut in turn, are those found without them.

Stages are joined in the source's order. Each stage may be mirrored, and the choice that makes the cell narrowest, then mirrors fewest stages, is taken. Where the cell has room left in its last site, uncontacted gaps are widened to the contacted pitch from the left, so the gates beside them can take a contact.

The contact of an end column's outer diffusion lies 0.26 um from the cell edge, so the diffusion keeps 0.11 um to the edge. With the cell's own pSD, 0.07 um past the edge, that meets pSD.c (0.18 um) in a cell drawn alone, and NW.c with the NWell's 0.24 um. The placed columns are centred in the cell's sites by their true extent, the end of the last column included, because the two end columns differ when their channel lengths differ. wv_filtw1_1, first drawn with 0.3 um taps at its left end and 0.13 um devices at its right, failed pSD.c by 5 nm at its left edge before these two changes. `tests/test_template.py` and `tests/test_route.py` (the case `edge_long`, a 0.5 um inverter beside a 0.13 um one, 10 nm short of 4 sites) cover them.

A cut removes from a stage every order with the same sequence of column signatures, where a signature is what the router sees of a column (the gate net, the left and right diffusion nets, and the width and length of each finger, without finger or device names), and its mirror image. CP-SAT holds it with one Boolean per column and position, built at the first cut, so an uncut stage solves the model it always did. A cut holds only at the width and at the drawn gaps of the stage where z3 proved the order unroutable, and the loop makes new placers, with no cuts, when it widens the cell. A stage whose order a cut already holds at the present width and gaps is placed again without asking z3.

A stage that ends short of OPTIMAL fails `make cells` unless `signoff/pending` lists `library:miss:place_CELL_STAGE`, and a listed stage that is OPTIMAL fails too until its row is dropped.

## Routing

`wuvote/generator/geometry.py` computes, for the placed cell, every shape the router may draw, in nm, and which pairs of shapes may not be drawn together. `wuvote/generator/route.py` holds the z3 model, which chooses among them and knows no geometry beyond the clashes, the run extents and which shapes touch.

Metal1 runs on nine tracks: b0 between the VSS rail and the N strip, n0 and n1 over the N strip, m0 and m1 between the strips, p0 and p1 over the P strip, t0 and t1 above it. b0 keeps 0.22 um from the VSS rail, and a run on t1, 0.18 um from the VDD rail, is at most 1.0 um long (M1.e).

A signal net that has two terminals or is a pin is drawn as a tree. It takes one horizontal Metal1 run, or two on different tracks when it has three or more terminals, each run a track with two ends. Every run meets a contact, strap or branch of one of the net's terminals, and a second run meets the first through one terminal that reaches both or through two neighbouring gates joined by a runner. Each diffusion takes its contacts on both rows of its strip or on one, and reaches a run on a row it holds or by a vertical branch, either straight or after a jog along its contact row over the gate beside it. A supply diffusion takes a Metal1 strap to its rail or, since every supply diffusion faces its tap, a 0.24 um Activ tie straight to the tap strip across the implant edge of the template (a VSS tie crosses the tap's pSD edge at y = 0.18 um, a VDD tie the P strip's pSD edge at 3.6 um). A tie keeps 0.07 um (Gat.d) from every GatPoly and 0.14 um (Cnt.e) from the Cont of a gate contact, so a tie cuts its channel's GatPoly runner as a strap cuts its Metal1 track.

Each gate takes one contact, or is joined to a neighbouring gate of its net by a GatPoly runner below the N strip or above the P strip, so a net may join any run of its gates on either side, or between the strips where two adjacent full columns share their gate net. A contact sits on the gate column between the strips, on a stub whose pad runs from the gate to the next diffusion, shifted until its pad is flush with the gate's far edge, below the N strip or above the P strip, with its Metal1 wide (0.26 by 0.16 um) or tall (0.16 by 0.26 um), and reaches a run on its own level or by a branch. A run that meets no diffusion's contacts may be joined to the rest through GatPoly alone, so it must be long enough to meet the Metal1 area rule (M1.d) by itself.

Two shapes of different nets must keep the kit's space on Metal1, GatPoly and Cont, and two shapes of one net must touch without a notch or keep the space. A shape is kept apart from all the shapes to its right that it clashes with by one constraint (it is not drawn, or none of them is), and a run from all the shapes that one position of its ends would touch in the same way. The run extents are order-encoded Booleans, so the model holds only Boolean and pseudo-Boolean constraints, and z3 runs with relevancy filtering off.

Each answer is checked for nets in pieces: the chosen Metal1 and GatPoly of each net are merged where they touch, and a net whose terminals or chosen shapes lie in more than one piece adds a cut for each piece, that one of the shapes able to touch the piece from outside be drawn (with a piece that holds no terminal, that the piece not be drawn). z3 is then asked again. A solve that needs more than 400 such cuts ends UNKNOWN. With the joins of the second run required in the model, none of the library cells and probes needs a cut, and the cut is exercised by the tests.

A pin takes at least one Via1 landing and should take two, on distinct Metal2 tracks (x on the 0.48 um site grid), each landing a Metal1 rectangle of the kit's Via1_XX (0.29 by 0.21 um) or Via1_YX (0.21 by 0.29 um) over Metal1 of its net. z3 gives its first answer within an rlimit of 50,000,000. After it, up to 20 rounds ask for fewer pins short of two landings until z3 proves none can be served, then for shorter runs and branches and fewer second runs, and the 20 rounds share an rlimit of 4,000,000. Each round's bound is a z3 assumption, so the cuts found under it stay in the model. A route ends ROUTED, UNROUTABLE or UNKNOWN (undecided at the first rlimit or past the cut count, which fails the cell), and a routed answer records whether its rounds ended proven, at the round cap or at the rlimit, with the goal, answer, pins short, length and rlimit count of every check (`z3` in `build/place/CELL.json`), and its runs and cuts. A pin left with one landing fails `make cells` unless `library:miss:landings_CELL` is listed.

Every constraint is added under the stages whose order its shapes depend on (those with a gate within a contacted pitch of the shapes), as z3 assumptions, and z3 minimises the unsat core of an unroutable cell. The loop tries the narrowest placement first. An unroutable order is cut only from the stages in the core, which are placed again while the others keep their order. A stage of the core whose next order would widen the cell keeps its order while another stage of the core can move within the width, and when none can, every stage of the core is cut as before. When no stage of the core has another order, or the core is empty, the width is used up and the loop tries one site more, up to two. It stops after 40 attempts, or after the count a source gives as `attempts`, and returns a route it already holds. A cell that does not route fails `make cells` unless `library:miss:build_CELL` is listed. A route that leaves pins with one landing is kept while up to three more attempts at its width look for one with fewer such pins.

## Drawing and LEF

`wuvote/generator/draw.py` draws the rails, taps, wells, Activ, the gates and the chosen shapes (the Activ ties among them) with the kit's layer numbers, and Metal2 per net where a cell has it (none does yet). `wuvote/generator/lef.py` writes the pins as the merged Metal1 of their nets, OBS over every other Metal1 and every Metal2 shape, ANTENNAGATEAREA on inputs (gate width times length of every finger on the pin) and ANTENNADIFFAREA on outputs (the Activ of the pin's diffusions between gates).

## Results

The table below was written by `python -m wuvote.studies.generator_report --cells wv_maj3i_1 wv_majnp_1 wv_filtw1_1 wv_filtw2_1 --probes probe_inv probe_tgate probe_invchain probe_dfrbq probe_dfrq --build BUILD` from the build of the working tree on top of 36dcaa0 (the cells' sources of that commit), whose `make cells` (4 jobs) and `make probes` (2 jobs) run `python -m wuvote.generator.build CELL --exact-misses` as one make job per cell, and the probes with `--sources tests/cases/generator --out build/probes`, and from the drc and lvs items of `signoff run signoff/wuvote.toml --only drc,lvs` and of `signoff run signoff/probes.toml --only drc,lvs`. It ran on the 8-core development machine, where other jobs loaded some cores. The stages column gives the CP-SAT solves of the placement that was drawn (for a probe that did not route, the stages in the unsat cores of its attempts), and the attempts column the routes tried by the loop. The rounds are those after the first answer, and the rlimit count is z3's own count over every check of the drawn route, or over every attempt of one that was not drawn. The CPU time covers reading the sources, placing and routing, and not the drawing or the connectivity check that follow. The trunks column is the summed length of the drawn Metal1 runs.

| cell | devices | fingers | sites | stages (CP-SAT) | attempts | z3 rounds after the first answer, end, rlimit count | CPU s | landings per pin | trunks, um | drc | lvs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| wv_maj3i_1 | 10 | 10 | 6 | mirror OPTIMAL (6 solves) | 4 | 13, rlimit, 4,753,888 | 19.3 | A 1, B 2, C 2, Y 1 | 3.995 | pass | pass |
| wv_majnp_1 | 15 | 15 | 13 | nstage OPTIMAL (9 solves); pstage OPTIMAL (4 solves) | 3 | 15, rlimit, 7,133,695 | 21.1 | A 2, B 2, C 2, CLK 2, Y 2 | 15.265 | pass | pass |
| wv_filtw1_1 | 20 | 24 | 17 | tap1 OPTIMAL (3 solves); tap2 OPTIMAL (3 solves); mirror OPTIMAL (6 solves); output OPTIMAL (4 solves) | 1 | 6, rlimit, 14,983,198 | 13.9 | A 2, Y 2 | 13.875 | pass | pass |
| wv_filtw2_1 | 20 | 22 | 19 | tap1 OPTIMAL (3 solves); tap2 OPTIMAL (3 solves); mirror OPTIMAL (6 solves); output OPTIMAL (3 solves) | 1 | 9, rlimit, 7,425,751 | 13.2 | A 2, Y 2 | 14.895 | pass | pass |
| probe_inv | 2 | 2 | 3 | inverter OPTIMAL (2 solves) | 1 | 4, proven, 94,050 | 0.7 | A 2, Y 2 | 0.990 | pass | pass |
| probe_tgate | 4 | 4 | 5 | clock OPTIMAL (2 solves); pass OPTIMAL (2 solves) | 2 | 7, proven, 1,743,826 | 4.6 | A 2, CLK 2, Y 2 | 3.245 | pass | pass |
| probe_invchain | 8 | 10 | 12 | first OPTIMAL (2 solves); second OPTIMAL (2 solves); third OPTIMAL (2 solves); last OPTIMAL (3 solves) | 1 | 20, round cap, 1,157,458 | 2.7 | A 2, Y 2 | 7.125 | pass | pass |
| probe_dfrbq | 26 | 26 | 20, none routed | every stage OPTIMAL; unsat core: master, slave | 2 | UNROUTABLE, 5,807,757 | 25.1 | | | not drawn | not drawn |
| probe_dfrq | 26 | 26 | 21, none routed | every stage OPTIMAL; unsat core: clock, master, slave | 2 | UNROUTABLE, 8,927,336 | 25.2 | | | not drawn | not drawn |

The filters wv_filtw1_1 and wv_filtw2_1 route in one attempt at 17 and 19 sites, with two landings on each pin, from four stages of which the two taps hold the long channels (0.30 and 0.63 um) and the output stage the inverter of three or two fingers. wv_maj3i_1 is drawn at 6 sites, one fewer than before the tree router, with Activ ties on one of its VSS diffusions and two VDD diffusions, and pins A and Y keep one landing each. wv_majnp_1 routes at 13 sites in 3 attempts with two landings on every pin, with its keeper (MN7 at 0.64 um, MP7 and MP8 at 0.3 um) in the N stage. The inverter probe takes 3 sites, as the kit's sg13g2_inv_1 does, with an Activ tie on each supply and two landings on each pin. The transmission-gate probe now has two landings on every pin. The inverter chain keeps its 12 sites and takes a second run on one of its nets.

## CPU time

The cells were built one process each with `python -m wuvote.generator.build CELL` (the probes with `--sources tests/cases/generator`) on the 8-core development machine under the load of other jobs. Before is the generator of commit 035effd, after is commit 3327d00, as in the table above.

| cell | sites, before | attempts, before | CPU s, before | sites, after | attempts, after | CPU s, after | runs | cuts |
|---|---|---|---|---|---|---|---|---|
| wv_maj3i_1 | 7 | 10 | 22.8 | 6 | 4 | 12.5 | 6 | 0 |
| wv_majnp_1 | 11 | 5 | 20.5 | 11 | 5 | 22.1 | 11 | 0 |
| probe_inv | 5 | 5 | 1.0 | 3 | 1 | 0.7 | 2 | 0 |
| probe_tgate | 5 | 3 | 2.7 | 5 | 2 | 4.3 | 5 | 0 |
| probe_invchain | 12 | 1 | 1.9 | 12 | 1 | 3.7 | 6 | 0 |

Before the second run had to meet the first in the model, the answers left nets in pieces and the cuts alone joined them. wv_maj3i_1 then took 304 cuts in one attempt at 6 sites and 14 CPU-seconds, mostly for pin nets whose run carried only a landing, and the first 21-site attempt of probe_dfrq ended UNKNOWN after 262 cuts. Requiring every run to meet a terminal and the second run to meet the first brought every build above to no cuts.

## Reset flip-flop probes

Two reset flip-flops of 26 devices in four stages (clock, master, slave, output) are kept as probes. `probe_dfrbq` has an inverter keeper in the master and a NAND keeper with RESET_B in the slave, with 0.3 um keepers and split clock columns. `probe_dfrq` is the circuit the TMR copies will use: each latch has a transmission gate and a clocked keeper, so the transmission gate's N half pairs with the keeper's P half on one clock and the keeper's N half with the transmission gate's P half on the other (the crossed arrangement of the kit's sg13g2_dfrbpq_1), and no column is split. The master keeps m2 high through a NAND with RESET_B and the slave keeper is a clocked NAND with RESET_B, so RESET_B low forces Q low in either clock phase. Its latch devices are 0.3 and 0.42 um wide. `tests/test_probe_dfrq.py` simulates the CDL at typ (1.2 V, 27 C, 10 fF on Q) and checks capture on the rising CLK, hold in both phases, reset in both phases and its release: CLK to Q is 170.5 ps rising and 150.9 ps falling, RESET_B to Q 224.1 ps with CLK high and 232.6 ps with CLK low (`python -m tests.cases.benches.probe_dfrq_bench`, working tree on top of 035effd).

Neither routes. Every stage places to its OPTIMAL order, at 20 sites for probe_dfrbq and 21 for probe_dfrq, against the 27 of sg13g2_dfrbpq_1, because the unequal neighbours now share a stepped Activ where they had a break. Both attempts that each source allows are proven UNROUTABLE at that width (table above), and the probes stay listed as `library:miss:build_probe_dfrbq` and `library:miss:build_probe_dfrq`. A run of probe_dfrq with 10 attempts (`attempts = 10` in a copy of its source, with the router of commit bed891b) tried ten orders at 21 sites, all UNROUTABLE with the clock, master and slave stages in the unsat core (the master and slave alone in one), in 131.8 CPU-seconds. Routed by hand outside the loop, on a working tree on top of 035effd before bed891b with the same joins of the second run, the first 21-site order of probe_dfrq is still UNROUTABLE in 6.4 CPU-seconds with every pin landing removed, so the pins are not what blocks it, and the same order placed in a 25-site cell (the extra width left at the ends) is UNROUTABLE in 37.9 CPU-seconds. The kit's cell routes the same circuit in 27 sites with narrow devices offset within and stacked in the P strip, poly wires to contacts away from the gates and nets of three or four runs, none of which the router offers yet (`library:miss:router_narrow_offset`, `router_p_stack`, `router_poly_wire` and `router_runs`).

## Pin access

`python -m wuvote.studies.pinaccess CELL KITCELL` times OpenROAD's `pin_access` on one row of seven copies of a cell, one at each offset of its origin against the 0.42 um vertical tracks, against the same block of a kit cell with as many signal pins, in alternate `openroad` processes of one thread each, and gives the median of the per-pair ratios of step CPU time. The method and the access points per pin at each offset are in `doc/pin_access.md`. It is a study and not a CI gate. The aim is 1.5 times the kit cell or better.

The figures below come from `python -m wuvote.studies.pinaccess wv_maj3i_1 sg13g2_o21ai_1 --lef build/lef/wv_maj3i_1.lef` and `python -m wuvote.studies.pinaccess wv_majnp_1 sg13g2_a22oi_1 --lef build/lef/wv_majnp_1.lef`, seven pairs each with the default run folders, on the LEFs of the build above (commit 3327d00) (OpenROAD 26Q2, the 8-core development machine shared with other jobs). Before is the same study on the LEFs committed at 035effd.

| cell | kit cell | step CPU ratio, before | step CPU ratio, median (least, greatest) | least access points of a pin at one offset, before | least, now |
|---|---|---|---|---|---|
| wv_maj3i_1 | sg13g2_o21ai_1 | 3.87 | 2.10 (1.92, 2.60) | 1 (pin B) | 3 |
| wv_majnp_1 | sg13g2_a22oi_1 | 6.37 | 6.09 (4.28, 6.49) | 3 | 3 |

Both cells still miss the aim, and are listed as `library:miss:pin_access_wv_maj3i_1` and `library:miss:pin_access_wv_majnp_1`. The step time does not follow the count of access points: wv_majnp_1 offers about as many as sg13g2_a22oi_1 and takes four to seven times as long, no better than before within the spread of the pairs, and the cause within the detailed router was not found. The row of wv_majnp_1 is that of the cell with its keeper (13 sites), from the same command with `--lef lef/wv_majnp_1.lef` on commit 091f45a.

## TMR flip-flop estimate

At the kit's 27 sites a copy makes a TMR flip-flop of about 91 sites with the voter, against 94 for three sg13g2_dfrbpq_1 and the kit composition of the majority, so each site a copy saves counts three times. D, CLK, RESET_B and the output of the copy furthest from the voter run on Metal2 over the copies (finding W3), which the composition issue builds.

## Limits

- Two landings per pin do not fit every cell at its narrowest width. The loop keeps the narrower cell and lists the pins short of a second landing.
- The router does not use Metal2 inside a cell.
- A net takes at most two Metal1 runs, and the second must meet the first through one terminal or one runner between neighbouring gates.
- A device narrower than its strip stays against the middle channel's edge, and no two devices are stacked in one strip.
- GatPoly runners join neighbouring gates of one net; no poly wire ends at a contact away from a gate.
- The rounds stop at 20 after the first answer or at their shared rlimit, so routes are drawn with wires a little longer than the shortest their orders allow.
