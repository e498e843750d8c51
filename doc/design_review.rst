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
     - The router (``wuvote/route.py``) has Metal1 rows in the bottom channel, over both strips,
       between the strips and above the P strip, and a GatPoly jumper track outside Activ below the
       N strip and above the P strip. An order that z3 proves unroutable goes back to CP-SAT as a
       cut on its net sequence and on its mirror image.
     - ``tests/test_place.py``: every pairing, order and flip of wv_maj3i_1 is enumerated (14
       distinct net sequences without a diffusion break, all 7 sites wide), routed in order of cost,
       and the first routable one equals the placer's result. A refused order comes back as a cut.
       ``signoff`` drc, lvs, abutment and lef pass on wv_maj3i_1 in ``make library``. A run that
       routes between the strips alone was not made.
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
     - The bench prints the width of each sense under one name.
     - Not built yet: the ``filter_w1`` and ``filter_w2`` rows are pending.
   * - R5
     - The delay-chain comparison sets the rejected width against a bare chain delay.
     - serious
     - The reference deck holds the same chain and majority, bisected the same way.
     - Not built yet: ``filter_w1_chain`` and ``filter_w2_chain`` are pending.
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
     - ``wuvote/characterise.py`` puts a whole 5 by 5 table of one input and side state into one
       ngspice run, with one copy of the cell per grid point, and runs every deck of every cell and
       corner on one pool. ``.ci/run`` prints the wall time and core-minutes of the characterise
       stage, and ``doc/budget.md`` records them. The constraint search is not built yet, because
       no sequential cell is built; the TMR flip-flops that the finding is about keep their
       ``library:cell`` rows.
   * - R8
     - One fault entry per voter is needed, or the first caught cell hides the others.
     - minor
     - Ten ``[[fault]]`` entries.
     - Not built yet: the ``library:fault:*`` rows are pending.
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
     - Not built yet: ``library:study:comparison`` is pending.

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
     - pending row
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
     - ``library:miss:np_hold_to_falling_clk``
   * - S3
     - npretention watches the dynamic node. At the slow corner the P stage starts to conduct
       after a fall of about 0.35 V, so Y can be lost well before the node reaches VDD/2.
     - serious
     - hold_ns is measured at Y, as the first time Y crosses VDD/2 away from its evaluated level,
       for both levels and with the least load.
     - ``library:miss:np_retention_at_y``
   * - S4
     - Setup and hold of a TMR flip-flop judged at Q pass as soon as two copies capture, which
       leaves the third copy with the old bit and lets one strike change Q.
     - serious
     - A run of any constraint search of a TMR cell passes only when all three copies store the
       right value, and the worst copy's figure is published.
     - ``library:miss:tmr_constraint_every_copy``
