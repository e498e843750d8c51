Cells
=====

Every row cell is 3.78 um high on the 0.48 um CoreSite, with Metal1 rails 0.44 um wide on its
lower and upper edges and its own ptap and ntap strips under them, so no tap cell is needed.
Pins are Metal1, and each signal pin has at least one Via1 landing at an x that is a multiple of
0.48 um; the pins with one landing only are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - form
     - state
   * - wv_maj3i_1
     - Y = !(AB + BC + CA)
     - static mirror carry gate, 10 transistors, N 0.64 um and P 0.94 um, 6 sites (10.89 um2)
     - drawn and signed off in drc, lvs, pex, lef, original and abutment; characterised at
       typ_1p20V_25C and slow_1p08V_125C, and signed off in logic, liberty and arcs
       (``doc/datasheets/wv_maj3i_1.md``)
   * - wv_majnp_1
     - Y = CLK & (AB + BC + CA)
     - np-dynamic (NORA): N stage precharged high by a PMOS on CLK with an NMOS foot on CLK, P stage
       predischarged low by an NMOS on CLKB with a PMOS foot on CLKB, a keeper on X (a feedback
       inverter and a weak PMOS, 0.3 um wide), its own clock inverter, 15 transistors, 13 sites
       (23.59 um2)
     - drawn and signed off in drc, lvs, pex, lef, original and abutment, characterised at
       typ_1p20V_25C and slow_1p08V_125C with setup to the rising and hold to the falling CLK
       (``doc/datasheets/wv_majnp_1.md``)
   * - wv_tmrdfrq_1
     - TMR D flip-flop, active-low reset
     - three master-slave flip-flops and a voter
     - not built yet
   * - wv_filtw1_1
     - Y = A, with pulses on A of either sense up to the narrow window rejected
     - transient filter: the mirror majority of A, D1 and D2 with an output inverter of three
       fingers, where D1 is A through one tap and D2 is D1 through another, each tap two inverters
       at the full strips with 0.30 um channels, 20 transistors, 17 sites (30.84 um2)
     - drawn and signed off in drc, lvs, pex, lef, original and abutment, characterised at
       typ_1p20V_25C and slow_1p08V_125C and signed off in logic, liberty and arcs, rows
       filter_w1_min, filter_w1_max and filter_w1_chain met with 1 to 100 fF on Y
       (``doc/datasheets/wv_filtw1_1.md``)
   * - wv_filtw2_1
     - Y = A, with pulses on A of either sense up to the wide window rejected
     - transient filter as wv_filtw1_1 with 0.63 um tap channels and an output inverter of two
       fingers, 20 transistors, 19 sites (34.47 um2)
     - as wv_filtw1_1, with the rows filter_w2_min, filter_w2_max and filter_w2_chain
       (``doc/datasheets/wv_filtw2_1.md``)
   * - wv_maj3_2, wv_maj3aoi_1, wv_majflag_1, wv_tmredfrq_1, wv_majbicmos
     - as in the plan
     -
     - not built yet

Rules for cells not built yet
-----------------------------

These rules come from the second design review (``doc/design_review.rst``) and bind the cells
and benches when they are built.

wv_tmredfrq_1
   Each copy has its own feedback voter and DE multiplexer, so a strike on one voter can upset at
   most one copy. The strike bench strikes every voter node around the CLK edge with DE low and
   requires the stored value to be right after the edge.

wv_tmrdfrq_1 and wv_tmredfrq_1
   A run of a setup, hold, recovery or removal search passes only when all three copies store the
   right value, and the Liberty gives the worst copy's figure.

wv_majnp_1
   Setup of A, B and C is to the rising CLK. Hold of A, B and C is characterised and published to
   the falling CLK, because an input change at any time during evaluate can discharge the N stage
   for the rest of the phase.

   Setup and hold are searched from the state that real operation leaves, not from DC precharge.
   Each copy of the cell first runs one clock cycle, with CLK high for 2.5 ns and low for 2.5 ns
   between 50% points. It evaluates a preceding code of A, B and C, the inputs take the measured
   state with 0.02 ns edges as CLK's fall ends, and the measured edge follows the next rise of
   CLK. Nothing precharges the inner nodes n1, n2 and nf of the N stage, so an evaluate that
   discharges them leaves them low, and an input falling in precharge couples them further below
   ground.

   The preceding code of each pin, kind and side state is the worst of all eight at data and
   clock slews of 0.14 ns, and the search uses that code at every grid point. Run 1 of a search
   tries every code at that point, run 2 narrows the codes that may still be the worst, and runs 3
   and 4 search the other points from the worst one, so a search keeps to four runs.

   The tables hold for a precharge of at least 2.5 ns with the inputs settled as it begins. A
   shorter precharge, or side inputs that settle later in it, leave the inner nodes lower and can
   need more setup. How much has not been measured on the cell with its keeper
   (``library:miss:np_precharge_time``).

   A keeper holds X high through the evaluate. MN7 and MP7 invert X onto XB, and MP8 (0.3 um wide,
   0.3 um long) pulls X up while XB is low. It restores X when X shares its charge with a
   discharged n1 or n2 as a top input (A or C) rises alone, and when a data input falls just
   after CLK rises, and it is weak enough that the N stage overrides it when the majority is
   true. Y has no keeper. A low Y floats during evaluate, and CLKB falling at the start of
   evaluate couples it through MN6 to about 0.15 V below ground with 1 fF (``doc/benches.rst``).
   It comes back by leakage over about a microsecond, which is why the evaluate states of its
   Liberty leakage are taken 1.9 to 2 us after CLK rises. npretention holds a low Y for its
   whole 5 us window at both corners (``doc/benches.rst``).

npretention
   hold_ns is measured at Y, as the first time Y crosses VDD/2 away from its evaluated level, for
   both evaluated levels and with the least load of the tables. It is measured from DC precharge,
   after an evaluate that discharges the inner nodes, and with each data input falling at its
   published setup.
