Design review findings
======================

The plan went through a design review before any design work, and a second set of cases was
found later by reading the plan and the specification. Each finding is listed here with the case that fails, its
severity, the fix taken and the test or run that covers it. A finding whose part is not built yet
keeps its rows in ``signoff/pending`` until that part lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Y of the mirror gate joins an N drain to a P drain and splits the channel between the strips,
       so a router with tracks between the strips alone cannot route wv_maj3i_1 in any order.
     - serious
     - The router (``wuvote/generator/route.py``) has Metal1 rows in the bottom channel, over both strips,
       between the strips and above the P strip, and a GatPoly jumper track outside Activ below the
       N strip and above the P strip. An order that z3 proves unroutable goes back to CP-SAT as a
       cut on its net sequence and on its mirror image.
     - ``tests/test_place.py``: every pairing, order and flip of wv_maj3i_1 is enumerated
       (491,520 orders), and the placer's optimum and least order agree with the enumeration; a
       cut order comes back neither way. The test routes none of them: that the loop returns the
       narrowest routable order is shown by ``make cells``, where wv_maj3i_1 is drawn at 6 sites
       after two of its 6-site orders prove unroutable (``doc/generator.md``), by
       ``tests/test_loop.py`` with a stand-in router, and by ``tests/test_route.py`` on the
       inverter probe. ``signoff`` drc, lvs, abutment and lef pass on wv_maj3i_1 in
       ``.ci/run``. A run that routes between the strips alone was not made.
   * - R2
     - The low level of YN of wv_majbicmos sits near V_BE of the npn13G2 and never crosses the
       thresholds that characterisation and the logic check use.
     - serious
     - ``precharge``, ``levels`` for YN and a Liberty with a direction only, as planned.
     - Not built yet: ``library:cell:wv_majbicmos`` and ``wuvote:spec:bicmos_swing`` are pending.
   * - R3
     - In the block, wv_majnp_1 on the register clock races the flip-flops, and the flag voter has
       no triplicated signal to compare.
     - serious
     - wv_majnp_1 runs on the inverted clock, and each data bit arrives on three pins.
     - Not built yet: ``library:block:tmr_register`` is pending.
   * - R4
     - The filter bench judges both window rows on the larger pulse sense, so a narrow glitch of
       the other sense can pass.
     - serious
     - ``benches/filtbench.py`` bisects a high and a low pulse in the same run, each in its own
       bracket, and prints ``width_ps`` once for each sense, so every filter row is judged on both.
     - ``tests/test_filterbench.py``: unequal senses in both orders are both printed with their own
       values, and widths just past each limit are printed as they are. The rows filter_w1_min,
       filter_w1_max, filter_w2_min and filter_w2_max of ``signoff run`` on wv_filtw1_1 and
       wv_filtw2_1 (``doc/benches.rst``).
   * - R5
     - The delay-chain comparison sets the rejected width against a bare chain delay.
     - serious
     - ``benches/chain_w1.sp`` and ``benches/chain_w2.sp`` build the same taps, mirror majority and
       output inverter from the kit's devices, and include the same pulse sources and bisection
       (``benches/filtpulse.inc``) as the cell decks. On the schematic the gap is 0, so on the
       extracted netlist it measures the layout's parasitics alone.
     - The rows filter_w1_chain and filter_w2_chain, and the chain decks' devices held to the cells'
       CDL by ``tests/test_filterbench.py``. A swapped sense is not caught by the 15% row, because
       the two senses of one deck lie within 7% of each other (``library:miss:filter_chain_sense``).
   * - R6
     - A strike inside one copy of a TMR flip-flop never moves Q, so a bisection on Q climbs to its
       ceiling and passes, and its run count is over every time limit.
     - serious
     - One 200 fC run per node and level, the struck copy must flip, Q must not move.
     - Not built yet: ``wuvote:spec:tmr_upset`` is pending.
   * - R7
     - Characterisation of the TMR flip-flops is far over its share of the CI budget.
     - serious
     - One deck per table, a bracketing secant search of at most six runs.
     - ``wuvote/characteriser/characterise.py`` puts a whole 5 by 5 table of one input and side state into one
       ngspice run, with one copy of the cell per grid point, and runs every deck of every cell and
       corner on one pool. ``.ci/run`` prints the wall time and core-minutes of the characterise
       stage, and ``doc/budget.md`` records them. The first constraint search is that of
       wv_majnp_1 (``wuvote/characteriser/constraint.py``): every grid point and side state of one pin's setup
       or hold moves together in one deck, over 4 runs at most. It narrows each bracket by
       trying evenly spaced offsets inside it rather than by a secant step, and each copy runs
       its own transient within the deck. The searches' figures are in ``doc/budget.md``. The TMR
       flip-flops are not built yet and keep their ``library:cell`` rows.
   * - R8
     - One fault entry per voter is needed, or the first caught cell hides the others.
     - minor
     - Ten ``[[fault]]`` entries.
     - Five entries are built and caught by ``signoff run``: cut_wv_maj3i_1, cut_wv_majnp_1 and
       precharge_removed (logic), and filter_taps_narrow and filter_taps_wide, two entries on one
       patch that fail the rows filter_w1_max and filter_w2_min. The other five keep their
       ``library:fault:*`` rows.
   * - R9
     - The kit's cells do not share one NWell or pSD edge, so a template read from one cell
       depends on which cell is read.
     - minor
     - ``template/read_kit.py`` records the edge that most cells share (NWell at 1.75 um and pSD at
       1.76 um in 72 of 84 cells) and lists each exception with its cell. A tie goes to the value of
       the alphabetically first cell, so the result never depends on the order of reading.
     - ``tests/test_read_kit.py``: two and three disagreeing cells in both orders, a missing cell,
       a garbled GDS, and the committed ``template/sg13g2.json`` against a fresh read of the kit.
   * - R10
     - No chain of sg13g2_dlygate4sd3_1 fits the window of the narrow filter.
     - minor
     - The comparison names two sg13g2_dlygate4sd1_1 per tap for the narrow filter.
     - ``python -m wuvote.studies.filterwidth`` bisects the kit compositions with the filter benches,
       and ``doc/comparison.md`` gives their rejected widths. One sg13g2_dlygate4sd3_1 per tap
       rejects 688.3 and 751.6 ps at slow_1p08V_125C, over the 500 ps limit, as the finding says.
       Two sg13g2_dlygate4sd1_1 per tap reject a 600.5 ps low pulse there, over the limit too, so
       the fix does not give a composition inside the window
       (``library:miss:comparison_kit_filter_window``).

Second review
-------------

These cases were found by reading the plan and the specification, and nothing was simulated
for them. None of the parts they concern is built yet, so each case was not simulated here either.
Each rule below is carried in ``doc/cells.rst`` with the cell it binds, and each case stands in
``signoff/pending`` as a ``library:miss`` row until the part lands with a test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17

   * - id
     - failing case
     - severity
     - rule for the part
     - pending row, or what covers it
   * - S1
     - wv_tmredfrq_1 with DE low takes the held value of all three copies from one voter. A 200 fC
       strike on that voter just before CLK rises gives all three copies the wrong value, and no
       good copy is left to correct it. The tmr_upset row strikes only nodes inside a copy.
     - serious
     - Each copy has its own feedback voter and DE multiplexer. The strike bench also strikes
       every voter node around the CLK edge with DE low and requires the stored value to be right
       after the edge.
     - ``library:miss:tmr_shared_voter_strike``
   * - S2
     - Inputs of wv_majnp_1 that change while CLK is high (100 to 010 through 110) leave Y at 1
       for the rest of evaluate, while a hold time to the rising CLK reports no violation.
     - serious
     - Setup of A, B and C stays to the rising CLK, and hold is characterised and published to
       the falling CLK, so any change during evaluate is a hold violation.
     - Met and its row dropped. ``wuvote/characteriser/constraint.py`` searches setup (input falling before
       the rising CLK) and hold (input rising after the falling CLK) at 3 by 3 slews, and
       ``lib/`` publishes them as ``setup_rising`` and ``hold_falling`` on A, B and C.
       ``signoff`` notes that no allowed input sequence shows these checks and does not simulate
       them, so ``tests/test_constraint.py`` compares the search at two off-diagonal grid points
       (0.02 ns data with 1.0 ns clock, and the reverse) with a plain 11-step bisection of
       single-copy decks from the same preceding clock cycle: the search's figure must be at most
       2 ps earlier than the bisection's and later by less than its last bracket step and 3 ps.
       The same test asks for a milder preceding code that needs more than 10 ps less, which the
       cell with its keeper no longer gives (``library:miss:np_code_spread_setup``). Every search
       starts from a real clock cycle (``doc/cells.rst``). The published holds are in
       ``doc/datasheets/wv_majnp_1.md``, by slews and corner.
   * - S3
     - npretention watches the dynamic node, but Y can be lost long before that node reaches
       VDD/2. At the slow corner a low Y is lost while the N-stage node is still at 1.03 to 1.04 V
       and the P-stage PMOS is still off, because its off-state leakage into Y outpaces the off
       predischarge NMOS (a run of the cell before its keeper).
     - serious
     - hold_ns is measured at Y, as the first time Y crosses VDD/2 away from its evaluated level,
       for both levels and with the least load.
     - Met and its row dropped. ``benches/npretention.sp``, run by ``benches/npretention.py``,
       reads Y of all eight codes with 1 fF and prints the least hold of each level, and ``tests/test_benches.py`` checks the
       reduction with either level lost first (``doc/benches.rst``).
   * - S4
     - Setup and hold of a TMR flip-flop judged at Q pass as soon as two copies capture, which
       leaves the third copy with the old bit and lets one strike change Q.
     - serious
     - A run of any constraint search of a TMR cell passes only when all three copies store the
       right value, and the worst copy's figure is published.
     - ``library:miss:tmr_constraint_every_copy``

Review of the generator change
------------------------------

The Generator section of the plan was rewritten after the first generator was tried on the next
cells, and a reviewer read the change against the kit's rules without running the solvers. The
generator of ``wuvote/generator/cellmodel.py``, ``wuvote/generator/place.py``, ``wuvote/generator/geometry.py``,
``wuvote/generator/route.py`` and ``wuvote/generator/draw.py`` carries the fixes below. ``doc/generator.md`` describes
it and records the run of every cell and probe.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - A one-column gate inside a stage has no legal contact between the strips: a contact on the
       column comes 0.095 um from the next strap, and a stub 0.04 um from the next gate.
     - serious
     - A gate contact may sit on the column, on a stub whose pad runs from the gate, shifted until
       its pad is flush with the gate's far edge, below the N strip or above the P strip, each
       with wide or tall Metal1, or the gate joins a gate of its net by a GatPoly runner. The
       geometry refuses every placement that breaks a space, and z3 chooses among the rest.
     - ``tests/test_route.py`` routes the inverter probe, whose only contact is a stub beside the
       output strap, and finds it unroutable in 3 sites. ``tests/test_generator.py`` builds the
       three probes; ``make probes`` runs ``signoff`` drc and lvs on them, and ``make library``
       runs drc, lvs and abutment on wv_maj3i_1 and wv_majnp_1.
   * - G2
     - The outer channels cannot carry every net that passes the middle copy of a TMR flip-flop.
     - serious
     - Not built yet. The router has no Metal2; the drawing and LEF carry Metal2 under OBS when a
       cell has it. The reset flip-flop probe shows that one copy does not route in Metal1 and
       GatPoly alone, and the estimate in ``doc/generator.md`` puts D, CLK, RESET_B and the far
       copy's output on four Metal2 tracks across the middle copy.
     - ``library:miss:build_probe_dfrbq`` and the estimate in ``doc/generator.md``;
       ``tests/test_lef.py`` covers the Metal2 obstruction. The TMR cells keep their
       ``library:cell`` rows.
   * - G3
     - A cut of the whole cell lands on the wrong stage of a multi-stage cell.
     - serious
     - Each constraint is assumed under the stages its shapes depend on, z3 minimises the unsat
       core of an unroutable cell, and only the stages in the core are cut and placed again.
     - ``tests/test_route.py``: test_only_the_stage_in_the_core_is_cut (two stages of wv_majnp_1,
       only the N stage in the core: the P stage keeps its order), test_core_names_the_stages
       (a real z3 core), test_empty_core_ends_the_width.
   * - G4
     - A new solver release can change the committed views through a different one of two
       optimal orders.
     - serious
     - Placement ends on the lexicographically least optimal order, stage mirroring takes the
       least of equal choices, and the solver versions are pinned.
     - ``tests/test_place.py`` enumerates every pairing, order and flip of wv_maj3i_1 and checks
       that the placer returns the least optimal order; ``signoff`` rebuilt compares the
       committed LEF with the one just built.
   * - G5
     - The connectivity check neither read GatPoly outside Activ nor merged folded fingers.
     - minor
     - GatPoly conducts as drawn, and parallel devices of equal kind, length and terminals are
       merged on both sides before the comparison, their widths summed.
     - ``tests/test_connect.py`` (a cut poly runner between fingers, one device against two
       fingers and four CDL forms); the inverter-chain probe, whose last inverter is folded,
       passes in ``tests/test_generator.py`` and ``make probes``.
   * - G6
     - A long Metal1 trunk beside a rail needs 0.22 um from it (M1.e).
     - minor
     - Track b0 keeps 0.22 um from the VSS rail, and a trunk on t1, 0.18 um from the VDD rail, is
       at most 1.0 um long.
     - ``tests/test_route.py`` (test_run_limit_beside_the_rails); ``signoff`` drc.
   * - G7
     - Drawing and LEF left out Via1, Metal2 and their OBS.
     - minor
     - ``wuvote/generator/draw.py`` draws Metal2 per net and ``wuvote/generator/lef.py`` writes OBS over every Metal2
       shape. No cell uses Metal2 yet.
     - ``tests/test_lef.py``; ``signoff`` lef on both cells.
   * - G8
     - Clock pairs and the uncontacted pitch were not in the placement model.
     - minor
     - A column may split its poly between the two nets of a declared pair, and an arc costs the
       true pitch (0.31 um where the facing node needs no contact).
     - ``tests/test_place.py`` (split column of the transmission-gate probe, the 2.86 um optimum
       of wv_maj3i_1 with one uncontacted gap). The reset flip-flop probe places at 23 sites
       against the 27 of sg13g2_dfrbpq_1 (``doc/generator.md``), but does not route yet.

Review of the router and budget change
--------------------------------------

The In-cell routing, Characterisation and Budget parts of the plan were rewritten after the reset
flip-flop probe failed to route and CI took 102 core-minutes for two cells. A reviewer read the
change against the kit's rules and the kit's flip-flop without running the solvers. V3 and V4
were taken up with the budget repairs, and V1, V2 and V5 with the router that draws nets as trees
of Metal1 runs, GatPoly runners and Activ ties.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - An Activ supply tie cuts the GatPoly runner of its outer channel: a runner across the tie
       forms a device with both sides on the supply, so a channel that mixes straps and ties has
       no through path.
     - serious
     - A supply diffusion takes a Metal1 strap or a 0.24 um Activ tie straight to its tap strip.
       The tie is a candidate shape that clashes with any GatPoly within 0.07 um (Gat.d) and with
       a gate contact's Cont within 0.14 um (Cnt.e), and a strap clashes with the Metal1 track it
       crosses. The tie geometry was checked clean in the kit's DRC and LVS on drawn test cells
       (VSS tie across the tap's pSD edge at y = 0.18 um, VDD tie across the P pSD edge at 3.6 um).
     - ``tests/test_geometry.py`` (a tie against a runner at 69 and 70 nm and against a gate
       contact's Cont at 139 and 140 nm, in both orders, through ``clash`` and ``Clashes``),
       ``tests/test_connect.py`` (test_poly_across_tie_fails: a runner drawn across a VSS or VDD
       tie, with and without a strap, fails the connectivity check naming the extra device),
       ``tests/test_runs.py`` (no GatPoly within 0.07 um of a chosen tie in the routed inverter
       probe). No routed probe has a runner that the clash turns away, so
       ``library:miss:v1_route_guard`` is listed. drc and lvs of the probes and of wv_maj3i_1
       and wv_majnp_1 in ``signoff run``, whose routes take ties.
   * - V2
     - Cuts kept across widths remove the orders that route once the cell is widened (probe_inv
       routed at 5 sites only, wv_maj3i_1 at 7 in sequences that fail at 6).
     - serious
     - A cut removes every order of the stage with the same column signatures (gate nets,
       diffusion nets, widths and lengths, without finger names) and its mirror, and holds only at
       the width and the stage's drawn gaps where z3 proved it. The loop makes new placers, so
       clears every cut, when it widens the cell. A stage of the unsat core whose next order
       would widen the cell keeps its order while another stage of the core can move.
     - ``tests/test_loop.py`` (a stand-in router refuses an order at one width and routes it one
       site wider, and the loop returns that order at the wider width; the same for wv_maj3i_1's
       stage at 6 and 7 sites), ``tests/test_place.py`` (a cut removes the order with its folded
       fingers exchanged, and holds only at its width and gaps). The routing changes of the same
       issue draw probe_inv at 3 sites and wv_maj3i_1 at 6 (``doc/generator.md``), so the
       widening cases of the review no longer arise in those cells. Cuts do not record the
       neighbouring stages' orders, on which z3's proof also rests (``library:miss:cut_context``).
   * - V3
     - The generator's budget rested on a round cap that the measured runs already hit, and the
       fault rebuilds had no budget line of their own.
     - serious
     - The router's rounds after its first answer are bounded by count, and each cell's CPU time
       is recorded by the build. ``.ci/run`` prints the fault rebuilds apart from the rest of
       ``signoff run``.
     - ``.ci/run`` at 92f0847 on 8 cores: the fault rebuilds took 9.4 to 12.0 CPU-seconds each
       in the generator and 0.5 core-minutes together, and each cell builds in under 30
       CPU-seconds (``doc/budget.md``, ``doc/generator.md``). The generator's bound is tested in
       ``tests/test_route.py`` (round cap and shared rlimit of the rounds after the first answer).
   * - V4
     - The characterisation budget could not hold the TMR constraint searches, and the plan gave
       two run limits.
     - serious
     - One limit of four runs per constraint search. The TMR tables are 2 by 2.
     - ``wuvote/characteriser/constraint.py`` runs at most four runs per search, tested in
       ``tests/test_constraint.py`` (test_every_search_takes_at_most_four_runs). In ``.ci/run``
       at 92f0847 the characterise stage took 42.7 core-minutes for the two current cells, of
       which the searches of wv_majnp_1 take about 11, so it is listed as
       ``library:miss:budget_characterise`` (``doc/budget.md``). The TMR figure waits for the TMR
       characterisation and keeps ``library:cell:wv_tmrdfrq_1``.
   * - V5
     - Two narrow devices cannot be stacked in the N strip, which is 0.64 um high where two
       contacted devices need 0.81 um.
     - minor
     - Stacking is allowed in the P strip only. It is not built yet: a column holds one finger per
       strip, so the placer stacks in neither strip, and neighbours of unequal width share a
       stepped Activ instead of a break (the wider ending 0.23 um, Act.c, past its gate).
     - ``library:miss:router_p_stack`` stays listed. The stepped Activ is covered by
       ``tests/test_runs.py`` (step_nor2) and ``tests/test_cellmodel.py``, and by drc of the
       probes in ``signoff/probes.toml``. Stacked P devices under one gate were drawn by hand and
       found clean in the kit's DRC and LVS, and read right by the connectivity check
       (``tests/test_connect.py``).

Review of the TMR composition
-----------------------------

The TMR flip-flop was then planned as a composition of three routed copies and a voter. None of
its parts is built yet, so every finding keeps ``library:cell:wv_tmrdfrq_1`` and, for W2,
``library:fault:d_reset_swap``. The composition waits for its copy, the reset flip-flop of
probe_dfrq, which the router does not route yet (``library:miss:build_probe_dfrq``).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The connectivity check reads labels from every level and ``signoff`` reads ports from the
       top cell only, so a label in a copy splits Q into four pieces, and a label missing from the
       top cell leaves D without a port.
     - serious
     - Port labels in the top cell only; the check flattens X lines and names inner nets x1_n.
     - Not built yet: the CDL reader refuses X lines.
   * - W2
     - A D and RESET_B swap patched into a flat CDL leaves the layout's joins unchanged, so the
       build stops in its connectivity check and ``signoff`` counts no catch.
     - serious
     - The TMR CDL calls the copy on X lines, the composition takes its joins from them, and the
       patch swaps D and RESET_B on those lines.
     - Not built yet: ``library:fault:d_reset_swap``.
   * - W3
     - A copy cannot keep a Metal1 or GatPoly path free for passing nets, because the kit's
       flip-flop uses both layers of both outer channels for its own nets.
     - serious
     - The four passing nets run on Metal2 at 0.41 um pitch under OBS, and each copy offers a Via1
       landing under each of its pins' tracks.
     - Not built yet: ``library:cell:wv_tmrdfrq_1``.
   * - W4
     - Subcells of two TMR cells with the same name would merge when the block's GDS is merged.
     - minor
     - Each subcell is named after its cell, and no subcell name repeats across the library.
     - Not built yet: ``library:cell:wv_tmrdfrq_1`` and ``wuvote:routed:*``.

Faults found after landing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - wv_majnp_1 lost a low Y 37.5 ns into an evaluate where a top input rose alone after n1 and
       n2 were discharged.
     - serious
     - A keeper on X.
     - npretention: sequences and published setups.
   * - L2
     - With 100 fF on Y, allowed by its Liberty, wv_filtw1_1 rejected 641 ps pulses at
       slow_1p08V_125C, and wv_filtw2_1 1204 ps.
     - serious
     - Wider output inverters, retuned taps.
     - filtw1 and filtw2 at 1, 5 and 100 fF.
