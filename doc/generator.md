# Generator

The generator turns a hand-written CDL and a generator source (`cells/CELL.toml`) into a GDS and a LEF. It is run as `python -m wuvote.generator.build CELL`, and its probes, which are inputs of the tests and not library cells, as `python -m wuvote.generator.build PROBE --sources tests/cases/generator --out build/probes`.

## Cell model

`wuvote/generator/cellmodel.py` reads the devices of each stage of the source. A device is drawn as one finger when it fits its strip (N 0.64 um, P 0.94 um), against the strip's edge on the side of the middle channel when it is narrower, and as equal fingers when it is wider or gives `ng`. A width that does not fold into fingers on the 5 nm grid, a finger narrower than a contacted diffusion (0.30 um), a length under 0.13 um or with gate edges off the grid, `m` other than 1, a thick-oxide model and a bulk other than the tapped supply are refused with the device's name.

A source is refused before placement, with the net's name, when a pin reaches no device or when a net that is no pin reaches gates alone (one gate or several), because nothing drives such a net and a lone gate has nothing to join. A drain or source alone on a net is drawn as a bare diffusion with its contact, as the planted cut faults need.

A column holds a P and an N finger on one gate net, a P and an N finger on the two gate nets of a declared split pair (`split = [["CLK", "CLKB"]]` in the stage, N on the first), or one finger alone. Neighbouring columns share a diffusion where the facing nets agree in both strips. The gate pitch is 0.51 um across a contacted diffusion, 0.31 um across one whose net joins only the two facing terminals, and 1.02 um across a diffusion break, plus half the excess length of each gate over 0.13 um.

## Placement

`wuvote/generator/place.py` places each stage with CP-SAT as a circuit (AddCircuit) through a depot, with one node per column and orientation and a self-loop on every node not used. Which columns are used decides the pairing of P and N fingers, and every finger is covered exactly once. An arc costs the true gate pitch between its two columns. The objective is the stage width, then the summed span of its signal nets, and a last series of solves fixes the lexicographically least order among the optimal ones, so a stage and its mirror image give one answer. CP-SAT runs with one worker, seed 1, probing off and a deterministic time limit of 20 per solve (2 for each tie-break solve). An optimal order that the loop cuts leaves its cost as a lower bound on the stage's later answers. Probing and the bound change the time a solve takes and not its answer: the first eight orders of every stage of the cells and probes, each cut in turn, are those found without them.

Stages are joined in the source's order. Each stage may be mirrored, and the choice that makes the cell narrowest, then mirrors fewest stages, is taken. Where the cell has room left in its last site, uncontacted gaps are widened to the contacted pitch from the left, so the gates beside them can take a contact.

A stage that ends short of OPTIMAL fails `make cells` unless `signoff/pending` lists `library:miss:place_CELL_STAGE`, and a listed stage that is OPTIMAL fails too until its row is dropped.

## Routing

`wuvote/generator/geometry.py` computes, for the placed cell, every shape the router may draw, in nm, and which pairs of shapes may not be drawn together. `wuvote/generator/route.py` holds the z3 model, which chooses among them and knows no geometry beyond the clashes and the trunk extents.

Metal1 runs on nine tracks: b0 between the VSS rail and the N strip, n0 and n1 over the N strip, m0 and m1 between the strips, p0 and p1 over the P strip, t0 and t1 above it. b0 keeps 0.22 um from the VSS rail, and a trunk on t1, 0.18 um from the VDD rail, is at most 1.0 um long (M1.e). Every signal net that has two terminals or is a pin gets one trunk, a track with two ends. Each diffusion takes its contacts on both rows of its strip or on one, and reaches its trunk on a row it holds or by a vertical branch, either straight or after a jog along its contact row over the gate beside it. Each gate takes one contact or is joined by a GatPoly runner outside the strips to a gate of its net that has one. A contact sits on the gate column between the strips, on a stub whose pad runs from the gate to the next diffusion, shifted until its pad is flush with the gate's far edge, below the N strip or above the P strip, with its Metal1 wide (0.26 by 0.16 um) or tall (0.16 by 0.26 um). Two shapes of different nets must keep the kit's space on Metal1, GatPoly and Cont, and two shapes of one net must touch without a notch or keep the space. A shape is kept apart from all the shapes to its right that it clashes with by one constraint (it is not drawn, or none of them is), and a trunk from all the shapes that one position of its ends would touch in the same way. Expanded, these are the clauses of one clash each, and z3 reads them in a fraction of the time. The trunk extents are order-encoded Booleans, so the model holds only Boolean and pseudo-Boolean constraints, and z3 runs with relevancy filtering off.

A pin takes at least one Via1 landing and should take two, on distinct Metal2 tracks (x on the 0.48 um site grid), each landing a Metal1 rectangle of the kit's Via1_XX (0.29 by 0.21 um) or Via1_YX (0.21 by 0.29 um) over Metal1 of its net. z3 gives its first answer within an rlimit of 50,000,000. After it, up to 20 rounds ask for fewer pins short of two landings until z3 proves none can be served, then for shorter trunks and branches, and the 20 rounds share an rlimit of 4,000,000. A route ends ROUTED, UNROUTABLE or UNKNOWN (undecided at the first rlimit, which fails the cell), and a routed answer records whether its rounds ended proven, at the round cap or at the rlimit, with the goal, answer, pins short, length and rlimit count of every check (`z3` in `build/place/CELL.json`). A pin left with one landing fails `make cells` unless `library:miss:landings_CELL` is listed.

Every constraint is added under the stages whose order its shapes depend on (those with a gate within a contacted pitch of the shapes), as z3 assumptions, and z3 minimises the unsat core of an unroutable cell. The loop tries the narrowest placement first. An unroutable order is cut, with its mirror image, only from the stages in the core, which are placed again while the others keep their order. When none of them has another order, or the core is empty, the width is used up and the loop tries one site more, up to two. It stops after 40 attempts, or after the count a source gives as `attempts`, and a cell that does not route fails `make cells` unless `library:miss:build_CELL` is listed. A route that leaves pins with one landing is kept while up to three more attempts at its width look for one with fewer such pins. CP-SAT gives a stage with the same cuts the same answer, so a wider pass takes the orders it shares with a narrower one from the loop's record instead of solving them again.

## Drawing and LEF

`wuvote/generator/draw.py` draws the rails, taps, wells, Activ, the gates and the chosen shapes with the kit's layer numbers, and Metal2 per net where a cell has it (none does yet). `wuvote/generator/lef.py` writes the pins as the merged Metal1 of their nets, OBS over every other Metal1 and every Metal2 shape, ANTENNAGATEAREA on inputs (gate width times length of every finger on the pin) and ANTENNADIFFAREA on outputs (the Activ of the pin's diffusions between gates).

## Results

The table below was written by `python -m wuvote.studies.generator_report --cells wv_maj3i_1 wv_majnp_1 --probes probe_inv probe_tgate probe_invchain probe_dfrbq --build BUILD` from a build of the working tree on top of commit 00ac345, made as `make cells probes` makes it (`python -m wuvote.generator.build CELL --exact-misses`, one process per cell, and the probes with `--sources tests/cases/generator --out build/probes`), and from `signoff run signoff/wuvote.toml --only drc,lvs` and `signoff run signoff/probes.toml --only drc,lvs` on that build. It ran on the 8-core development machine while other jobs loaded it (load average 4 to 6). The stages column gives the CP-SAT solves of the placement that was drawn (for a probe that did not route, the stages in the unsat cores of its attempts), and the attempts column the routes tried by the loop. The rounds are those after the first answer, and the rlimit count is z3's own count over every check of the drawn route, or over every attempt of one that was not drawn. The CPU time covers reading the sources, placing and routing, and not the drawing or the connectivity check that follow. The trunks column is the summed length of the drawn trunks.

| cell | devices | fingers | sites | stages (CP-SAT) | attempts | z3 rounds after the first answer, end, rlimit count | CPU s | landings per pin | trunks, um | drc | lvs |
|---|---|---|---|---|---|---|---|---|---|---|---|
| wv_maj3i_1 | 10 | 10 | 7 | mirror OPTIMAL (6 solves) | 10 | 12, proven, 1,568,869 | 23.5 | A 2, B 1, C 1, Y 2 | 4.465 | pass | pass |
| wv_majnp_1 | 12 | 12 | 11 | nstage OPTIMAL (7 solves); pstage OPTIMAL (4 solves) | 5 | 20, round cap, 2,779,326 | 20.7 | A 2, B 2, C 2, CLK 2, Y 2 | 12.705 | pass | pass |
| probe_inv | 2 | 2 | 5 | inverter OPTIMAL (2 solves) | 5 | 4, proven, 145,245 | 1.6 | A 2, Y 2 | 0.930 | pass | pass |
| probe_tgate | 4 | 4 | 5 | clock OPTIMAL (2 solves); pass OPTIMAL (2 solves) | 3 | 19, proven, 922,275 | 2.1 | A 1, CLK 2, Y 1 | 1.345 | pass | pass |
| probe_invchain | 8 | 10 | 12 | first OPTIMAL (2 solves); second OPTIMAL (2 solves); third OPTIMAL (2 solves); last OPTIMAL (3 solves) | 1 | 20, round cap, 714,118 | 1.1 | A 2, Y 2 | 3.285 | pass | pass |
| probe_dfrbq | 26 | 26 | 23, none routed | every stage OPTIMAL; unsat core: master | 2 | UNROUTABLE, 2,107,903 | 10.5 | | | not drawn | not drawn |

wv_maj3i_1 is placed at 6 sites with one uncontacted gap, but none of its 6-site orders routes, so it is drawn at 7 sites with every gap contacted, as before. The inverter probe takes 5 sites against the 3 of the kit's sg13g2_inv_1, because the kit's cell offers its input a single Via1 landing and the probe gives each pin two. The inverter chain takes 12 sites for its five columns of 0.5 um gates. Its stages are mirrored so that the first and second, and the third and last, share their supplies, and one diffusion break is left between the second and third.

## CPU time

A cell of up to 12 devices must build in 30 CPU-seconds or less. The generator of commit ab7a133 took 93 and 124 CPU-seconds for the two library cells. In the routed attempt of wv_maj3i_1, building the z3 model took 7.9 CPU-seconds (122,696 clauses, one for each pair of clashing shapes, made one z3 call at a time), z3's first answer 3.3 and the nine rounds after it 3.3. In each of the three routed attempts of wv_majnp_1 the same parts took 15.3, 5.9 and 15.7, and one round, the proof that no further pin could take a second landing, took 11.4 of them. Each CP-SAT placement took about 2 CPU-seconds.

The model is now built with one constraint per shape and its clashes, verdicts of pairs already judged at another x are reused, z3 runs without relevancy filtering, and CP-SAT runs without probing and with the bound of its last cut. These leave every constraint and every placement as it was. The rounds after the first answer are bounded by count to 20, which share an rlimit of 4,000,000, about 1.5 CPU-seconds at the rate measured on wv_majnp_1 (0.81 CPU-seconds for its 20 rounds and 2,000,000 of count). The further orders after a route short of landings stay at three, and the reset flip-flop probe is given two attempts instead of six.

Both columns below were measured side by side on the 8-core development machine under the load of other jobs, with the commands of the table above. Before is the generator of commit ab7a133, which 00ac345 leaves unchanged, and after is the working tree on top of 00ac345.

| cell | attempts, before | CPU s, before | attempts, after | CPU s, after |
|---|---|---|---|---|
| wv_maj3i_1 | 10 | 93.5 | 10 | 23.5 |
| wv_majnp_1 | 5 | 124.2 | 5 | 20.7 |
| probe_inv | 5 | 3.4 | 5 | 1.6 |
| probe_tgate | 3 | 9.6 | 3 | 2.1 |
| probe_invchain | 1 | 2.2 | 1 | 1.1 |
| probe_dfrbq | 6 | 193.1 | 2 | 10.5 |

No cell lost a landing or width by the bounds. Every pin keeps the landings it had, and every drawn route is shorter than before, because the old ten checks ended at their cap on every cell while the 20 rounds now run further.

| cell | landings per pin | trunks before, um | trunks after, um | rounds after the first answer | proven at, without the bound | trunks when proven, um |
|---|---|---|---|---|---|---|
| wv_maj3i_1 | A 2, B 1, C 1, Y 2 | 4.640 | 4.465 | 12, proven | 12 | 4.465 |
| wv_majnp_1 | A 2, B 2, C 2, CLK 2, Y 2 | 13.195 | 12.705 | 20, round cap | 34 | 11.950 |
| probe_inv | A 2, Y 2 | 0.945 | 0.930 | 4, proven | 4 | 0.930 |
| probe_tgate | A 1, CLK 2, Y 1 | 1.445 | 1.345 | 19, proven | 19 | 1.345 |
| probe_invchain | A 2, Y 2 | 4.110 | 3.285 | 20, round cap | 28 | 3.285 |

The round cap cuts rounds 21 to 34 of wv_majnp_1, which would shorten its trunks by 0.755 um (6%) and leave its branches as they are, and rounds 21 to 28 of probe_invchain, which would shorten its branches by 1.390 um and leave its trunks as they are. The unbounded figures come from routing the drawn order again with no cap on rounds or their rlimit.

## Reset flip-flop probe

`tests/cases/generator/probe_dfrbq.cdl` is the copy of the TMR flip-flop: two clock inverters, a master latch (transmission gate on a split CLK column, NAND with RESET_B, a 0.3 um keeper inverter and keeper gate) and a slave latch (transmission gate, inverter, a 0.3 um NAND keeper with RESET_B and its keeper gate), then an output inverter, 26 devices in four stages. Every stage places to its OPTIMAL order, at 23 sites against the 27 of the kit's sg13g2_dfrbpq_1, with diffusion breaks where the 0.3 um keepers meet full-width devices. It does not route in Metal1 and GatPoly. Each latch has two split columns (CLK on one half, the inverted clock on the other), and only one half of a split column can take its contact between the strips. The other halves need contacts below or above the strips, where the runners of ckn, ckp and RESET_B across both latches already lie, and a pad there must keep 0.18 um from any runner of another net. With the first router, each of six attempts ended UNROUTABLE at 23 or 24 sites with the clock stage or the master alone in the unsat core, in 193 CPU-seconds. The probe is now given two attempts (`attempts = 2` in its source), which `make probes` makes once per run and the tests never make. Both end UNROUTABLE at 23 sites with the master alone in the core, in 10.5 CPU-seconds, and the probe stays listed as `library:miss:build_probe_dfrbq`.

## TMR flip-flop estimate

From the measured copy, three copies of 23 sites and a non-inverting voter of about 10 sites (wv_maj3i_1 and an inverter) make a TMR flip-flop of about 79 sites (37.9 um), against 95 sites for three sg13g2_dfrbpq_1 and the kit composition of the majority. With the voter between the first and second copy, D, CLK, RESET_B and the output of the third copy must pass the second copy (finding G2). Inside a copy the outer channels are already taken by the copy's own clock and reset runners, and every supply diffusion's strap cuts tracks b0 and t0, so none of the four fits in Metal1 and GatPoly. They need Metal2 under OBS: four horizontal Metal2 tracks at the 0.41 um pitch of its width and space take 1.64 um of the 3.78 um height, over the whole width of the middle copy. The same Metal2, joined by Via1 to the split halves' contacts, is what the copy itself lacks.

## Limits

- Two landings per pin do not fit every cell at its narrowest width. The loop keeps the narrower cell and lists the pins short of a second landing.
- The router does not use Metal2. A net that must pass a stage whose straps cut the middle channel, beyond what the outer channels and the strip rows carry, makes the cell unroutable, and so does a stage with more split columns than the outer channels can contact.
- Devices narrower than their strip share a diffusion only with fingers of equal width; unequal neighbours get a diffusion break.
- The rounds stop at 20 after the first answer, so wv_majnp_1 and probe_invchain are drawn with wires a little longer than the shortest their orders allow (see CPU time).
