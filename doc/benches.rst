Benches of wv_majnp_1 and the transient filters
===============================================

The rows np_cases, np_race, np_period and np_retention of ``signoff/wuvote.limits.toml`` are
judged on four ngspice decks under ``benches/``. Each deck instantiates wv_majnp_1 by name, so
``signoff`` simulates the netlist it extracts from the layout, and feeds the cell from ``{vdd}``
at each corner. The decks are listed as ``[[bench]]`` entries in ``signoff/wuvote.toml``, and
each is followed by ``benches/npreduce.py``, which reads the run's ``run.log`` and prints the
judged figure.

Stimulus and levels
-------------------

Clock and inputs come from ideal sources with straight 50 ps edges (0 to 100%, so 30 ps from
20% to 80%, inside the 20 ps to 1 ns range of the characterisation tables). The clock has a 50%
duty cycle at its 50% points. Except in npcases, A, B and C change in the middle of precharge,
where they meet both the setup to the rising CLK and the hold to the falling CLK. Every Y that
is not an input of another cell carries 1 fF, the least load of the tables.

A level is read as the clock edge that ends its phase crosses 90% of the supply (falling, end of
evaluate) or 10% (rising, end of precharge). At these points the foot MN5 is still on, or not
yet on, and CLKB has not moved. A level is right when it lies within 10% of its rail, so Y = 1
needs at least 0.9 VDD and Y = 0 at most 0.1 VDD. A low Y below ground counts as right. The
floating low Y is pulled about 0.15 V below ground by the gate-to-drain coupling of MN6 when
CLKB falls, which the y_low_max figures below show.

Every transient runs with a maximum step of 0.987 ps (0.987 ns in npretention), which divides
no edge time. In a scan of trial periods on the npperiod deck with a maximum step of 1 ps,
ngspice 45 stopped with "Timestep too small" at a source's edge at 1075, 2050 and 3025 ps, and
with 0.987 ps it ran these periods through.

npcases
-------

One cell is clocked at 1 ns for 18 cycles. Every cycle starts from code 000, and inputs rise
50, 150 and 250 ps after the clock's 50% rise and fall again in mid precharge.

.. list-table::
   :header-rows: 1

   * - case
     - cycles
     - Y
   * - no input rises
     - 0
     - 0
   * - one input rises (A, B, C alone)
     - 2, 4, 6
     - 0
   * - two inputs rise together (AB, BC, CA)
     - 7, 8, 9
     - 1
   * - two inputs rise one after another (A then B, B then A, B then C, C then B, C then A,
       A then C)
     - 10 to 15
     - 1
   * - three inputs rise together
     - 1, 3, 5
     - 1
   * - three inputs rise one after another (A, B, C and C, B, A)
     - 16, 17
     - 1

Each single input follows a cycle in which all three rose, because that cycle leaves n1 and n2
discharged. A or C alone then shares X with the discharged n1 or n2, which is the worst droop of
X for the floating P stage. The deck prints, per cycle, the inputs and Y at the end of evaluate and
Y at the end of precharge. The reduction counts wrong levels against the majority of the inputs
it reads. It fails unless the run prints exactly the 18 cycles and the inputs of each cycle give
the code of its case in the table above.

npcascade
---------

Four cells are chained, Y of each into A of the next, with B and C shared by all four. Stage k
must give maj(Y of stage k-1, B, C), which equals the first stage's Y when B and C differ, so A
travels the whole chain in codes 101, 110, 001 and 010. The inputs walk the 25 codes 0 4 0 2 6 2
0 1 5 1 3 7 5 7 6 4 5 4 6 7 3 2 3 1 0 (A is the high bit), which take each of the 24 one-bit
changes once and evaluate every code. Each stage is read at the end of evaluate and of
precharge. The reduction fails unless the run prints exactly the 25 cycles and the inputs it
reads take each of the 24 changes.

All four stages evaluate in one phase, so the clock runs at 4 ns, four times the 1 ns bound of
np_period, and each stage has the 500 ps of evaluate that the bound grants one cell. At 1 ns
the chain does not settle (see the figures below), so an np chain needs an evaluate phase of its
depth times the stage delay.

npperiod
--------

One cell runs the codes 0 7 0 3 1 5 2 6 4 7 0, so every code is evaluated, every Y = 1 is
followed by a Y = 0, and 111 is followed by 000 twice. A run at 4 ns measures the delays at each
rising Y, and 20 bisection steps then halve the interval from 100 ps to 4 ns through
``alterparam``. A step passes when every level of its 11 cycles is right. The deck steers the
bisection by its own count and prints a verdict, and the reduction counts again, fails if the
two differ, and prints the least passing period. A run must print all 11 cycles and evaluate all
eight codes, and the run at 4 ns must measure an edge in each of the five cycles in which Y
rises, or the reduction fails.

.. list-table::
   :header-rows: 1

   * - figure
     - measured
   * - min_period_ps
     - least passing period of the 21 runs
   * - evaluate_delay_ps
     - CLK rising 50% to Y rising 50%, slowest code, at 4 ns
   * - precharge_delay_ps
     - CLK falling 50% to Y falling 50%, slowest code, at 4 ns
   * - precharge_x_ps
     - CLK falling 50% to X back at 90% of VDD, slowest code, at 4 ns

npretention
-----------

npretention is a command bench, ``benches/npretention.py``, which signoff runs once per corner on
the extracted netlist. It runs three decks and prints every hold it finds under ``hold_ns``, so
the row holds only if each of them does.

The first deck, ``benches/npretention.sp``, has eight cells, one per code, with their inputs tied
to the rails. CLK is low for 1 ns and then held high. For each code the deck reads Y 1 ns after
the clock's 50% rise, the first time after that at which Y crosses VDD/2 away from its evaluated
level, and Y at the end of a 5000 ns window. hold_ns is that crossing time less the clock's 50%
rise, and a level that no copy loses in the window is reported as 5000 ns. Such a figure is a
lower bound. The reduction prints the least hold of the Y = 1 codes and then that of the Y = 0
codes. It fails if a code is missing or printed twice.

The second deck, ``benches/npsequence.sp``, starts from operation rather than from DC. Each of
twelve cells has its own kit sg13g2_buf_4 on CLK and sg13g2_buf_1 on A, B and C, driven by ideal
50 ps edges. In the first evaluate one input alone rises 0.25 ns after the clock and falls again
in the middle of the precharge, and in the second evaluate another input alone rises 0.25 ns
after the clock. Y = 0 is right in both. The six ordered pairs of inputs run once with CLK high
for 2 us and once with CLK high for 200 ns, low for 2.5 ns in both. The hold of an evaluate is
the time from the clock's 50% rise at the cell's pin to the first crossing of VDD/2, or the
evaluate's length where Y never crosses. The least of the 24 evaluates is printed.

The third deck is written by the script from the Liberty of the corner (``lib/``). Each data
input falls at its published setup for data and clock slews of 0.14 ns, in each side state that
lets it decide Y and after each of the eight preceding codes, with the clock and inputs of the
constraint search (``wuvote/characteriser/constraint.py``). The measured evaluate then lasts
200 ns, and the hold is the time from the clock's 50% rise to the first crossing of VDD/2. Y
must also be within 10% of VDD of ground 2 ns into the evaluate, where the search reads it, or
the run holds for no time. The least of the 48 runs is printed.

Y = 1 is held statically, because X is tied low through the on NMOS network and Y is driven
through MP1 and MP2. Y = 0 floats, and the off MP2 leaks into it. The keeper holds X at VDD, so
MP2 stays off, and no code lost Y = 0 within the 5000 ns window at either corner.

Figures
-------

The figures were made by the whole ``signoff run signoff/wuvote.toml`` on the working tree on top
of 38650ee, with the keeper of wv_majnp_1, which ran every bench at both corners on the extracted
netlist. np_cases, np_race, np_period and np_retention were met at both corners. Each run's
output is in ``build/signoff/wuvote/spec/BENCH/CORNER/``. One bench at one corner is run by
``signoff sim signoff/wuvote.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - limit
   * - npcases.wrong
     - 0
     - 0
     - at most 0
   * - npcases y_high_min, y_low_max, y_pre_max (V)
     - 1.195, -0.168, 0.003
     - 1.059, -0.156, 0.004
     -
   * - npcascade.wrong
     - 0
     - 0
     - at most 0
   * - npcascade y_high_min, y_low_max, y_pre_max (V)
     - 1.191, -0.125, 0.006
     - 1.072, -0.113, 0.006
     -
   * - npperiod.min_period_ps
     - 392.4
     - 610.5
     - at most 1000
   * - npperiod evaluate_delay_ps
     - 146.6
     - 238.4
     -
   * - npperiod precharge_delay_ps
     - 51.0
     - 74.9
     -
   * - npperiod precharge_x_ps
     - 92.9
     - 135.2
     -
   * - npretention.hold_ns, Y = 1
     - 5000 (lower bound)
     - 5000 (lower bound)
     - at least 100
   * - npretention.hold_ns, Y = 0
     - 5000 (lower bound)
     - 5000 (lower bound)
     - at least 100
   * - npretention.hold_ns, sequences
     - 200.0 (lower bound)
     - 200.0 (lower bound)
     - at least 100
   * - npretention.hold_ns, published setups
     - 200 (lower bound)
     - 200 (lower bound)
     - at least 100

Every npretention figure is a lower bound, because each level was still held when its window
ended.

``signoff sim signoff/wuvote.toml npcascade --at per=1e-9`` ran the cascade at a 1 ns clock on
the same tree. It gave 12 wrong levels at typ_1p20V_25C, at stages 3 and 4 (in codes 101 and
110), and 18 at slow_1p08V_125C, at stages 2 to 4.

Least period against the delays
-------------------------------

The sum of the evaluate delay and the time X takes to come back is 239.4 ps at typ_1p20V_25C
and 373.6 ps at slow_1p08V_125C. The least period is 1.64 and 1.63 times that sum (1.99 and
1.95 times the sum with the precharge delay of Y instead). With a 50% duty cycle both phases are
half the period, so the period is twice the longer of the two phase requirements, and the
shorter phase idles for the difference. Evaluate is the longer one here. The failing step just
under the least period has a single wrong level at both corners, Y of code 101 under 0.9 VDD at
the end of evaluate, and 101 is also the code with the slowest evaluate delay at 4 ns. At
392.4 ps the high phase lasts 196.2 ps, and Y is read 20 ps before its end, where the falling
clock crosses 90%. This leaves 176.2 ps for Y to reach 0.9 VDD, about 30 ps more than the 50%
delay of 146.6 ps. The low phase of 196.2 ps is then a little more than twice the 92.9 ps that
X needs. The same holds at slow_1p08V_125C, where 610.5 ps gives 285.2 ps to the read point
against 238.4 ps to 50% and 135.2 ps for X.

Reduction and tests
-------------------

``benches/npreduce.py`` takes the bench's name (npcases, npcascade, npperiod or npretention)
and reads ``$SIGNOFF_DIR/run.log``. The decks print their figures between the lines
``npbench begin`` and ``npbench end``, and inside them every line must be a figure of the
expected name, printed once where it belongs, or, in npretention only, the failed crossing
measure ``lost``. An empty output, a missing block or end, a line it cannot parse, a value that is
no number, a failed measure and a missing figure make it exit with 1 and a message on stderr,
and it prints no figure then. An input between 10% and 90% of the supply is refused too, as is
a run with more or fewer cycles than its deck prints, an npcases cycle that reads another code
than its case, an npcascade walk that misses a change, an npperiod run short of a code or an
edge, and an npretention output that lacks a code or prints one twice.

``benches/npretention.py`` runs its three decks itself, each in its own folder under
``$SIGNOFF_DIR`` (``quiet``, ``sequence`` and ``setup``), and reads them with ``retention``,
``sequences`` and ``setups`` of ``npreduce.py``. ngspice writes its own log (``-o``), because
through a pipe a failed measure's error line arrived after its card. Besides the failures above,
the script refuses a sequence output with other than 12 copies or with a copy whose evaluate is
more than 1% off its clock's high time, a crossing before the evaluate begins, a setup output
with another number of runs than the deck makes or a run that prints another copy, and a Liberty
that is missing or lacks the cell, its setup_rising group or the 0.14/0.14 ns point.

``tests/test_benches.py`` runs the reductions on the outputs in ``tests/cases/benches/`` and
needs no ngspice. It covers wrong counts of 0 and 1 with levels a hair either side of 0.9 and
0.1 VDD, least periods of 999.99 and 1000.01 ps, holds of 99.9 and 100.1 ns for each level,
unequal stages, steps, edges and codes in both orders, and each broken output above for every
bench. For npcases and npcascade, y_high_min, y_low_max and y_pre_max are each checked on two
outputs that hold the same unequal levels in opposite orders, so that a reduction taking the
wrong extreme, or the first or last level, fails. Apart from the broken outputs, the cases carry
their deck's cycles, 18 for npcases, 25 for npcascade and 11 in each of the 21 npperiod runs.
For npcases and npcascade, a case with one cycle missing and one with an extra cycle must fail.
The npcases and npcascade cases are written by ``tests/cases/benches/cycle_cases.py`` and the
npperiod cases by ``tests/cases/benches/period_cases.py``. Tests hold each reduction's cycle
count to the loop in its deck, the npcases codes to the deck's clock and input sources, and the
npcascade count to the 24 input changes of its deck. The reductions are also run on the
``run.log`` of one real run of each bench, kept in ``tests/fixtures/benches/``. The npcases and
npcascade logs were made by
``signoff sim signoff/wuvote.toml npcases npcascade --corner typ_1p20V_25C -j 1`` on the
extracted netlist, and they reduce to the typ_1p20V_25C figures in the table above. The sequence
and setup cases are written by ``tests/cases/benches/retention_cases.py``, with holds of 99.9
and 100.1 ns, unequal holds in both orders, a crossing in the first evaluate and one that falls
in the next, and a Y that is not low as the evaluate begins. ``tests/test_npretention.py``
reads the setups of the committed Liberty, refuses the changed and missing ones above, and
checks that the setup deck makes 48 runs with A's data edge at its published setup.
``build/venv/bin/python -m pytest -q tests/test_benches.py`` passed its 143 tests on the
working tree on top of e84ad04.

Transient filters
-----------------

wv_filtw1_1 and wv_filtw2_1 pass a level on A to Y only once A has held it for one tap's delay. Y
is the majority of A, D1 (A through one tap of two long-channel inverters) and D2 (D1 through a
second tap), so a pulse on A shorter than one tap's delay never reaches Y. The rows
filter_w1_min, filter_w1_max, filter_w2_min and filter_w2_max judge the longest rejected pulse
of each sense, and filter_w1_chain and filter_w2_chain its gap to a hand-built deck of the same
circuit. The ``[[bench]]`` entries filtw1 and filtw2 of ``signoff/wuvote.toml`` are command
benches. ``signoff`` runs ``python3 benches/filtbench.py filtw1`` (or filtw2) once per corner,
and the script composes and simulates two decks itself at each of three loads on Y and prints
the figures.

.. list-table::
   :header-rows: 1

   * - bench
     - cell deck
     - chain deck
     - bracket
     - settle time
   * - filtw1
     - ``benches/filtw1.sp``
     - ``benches/chain_w1.sp``
     - 50 ps to 1.5 ns
     - 2.5 ns
   * - filtw2
     - ``benches/filtw2.sp``
     - ``benches/chain_w2.sp``
     - 50 ps to 3 ns
     - 5 ns

The cell deck includes ``$SIGNOFF_HEADER`` (models, temperature and ``vdd`` of the corner) and
``$SIGNOFF_NETLIST`` (the extracted cell), and the chain deck includes the header alone. Both
include ``benches/filtpulse.inc``, which holds the sources, the loads and the bisection. The
script sets the load on each Y with ``.param cload`` to 1, 5 and 100 fF in turn: the least load
of the Liberty tables, the load of the studies, and the greatest load of the tables, which is
also the ``max_capacitance`` of Y. Each deck and load runs in its own folder, ``cell_1ff`` to
``chain_100ff`` under ``$SIGNOFF_DIR``, which keeps the composed ``deck.sp``, a ``.spiceinit``
that loads the kit's OSDI models with one thread, and ngspice's own log ``ngspice.out``.

Filter stimulus and reach
~~~~~~~~~~~~~~~~~~~~~~~~~

Each deck holds two copies of the filter. xhigh receives a high pulse on an input that rests at
0 V, and xlow a low pulse on an input that rests at VDD. The pulses come from ideal PWL sources
with straight full-swing edges of 30 ps (0 to 100%). The first edge is centred at 200 ps, and
the width of a pulse is the time between the 50% points of its two edges. Each Y carries the
load of the run.
Every transient starts from the DC operating point, so the cell starts at its rest state, and it
runs with ``tran 5p`` for 200 ps plus the longest trial plus the settle time.

A pulse reaches Y when Y crosses VDD/2. For a high pulse, the maximum of Y over the transient
must exceed half the supply, and for a low pulse its minimum must fall below it. The supply is
read from the VDD node at 1 ps. A Y that stops exactly at VDD/2 counts as rejected.

Bisection
~~~~~~~~~

Both senses are bisected in the same run of 14 steps, each within its own bracket. Step 0 tries
the shortest pulse and step 1 the longest, and the bracket holds only if the shortest pulse is
rejected and the longest reaches Y. Steps 2 to 13 try the midpoint of the bracket. A trial that
reaches Y becomes the upper end of the bracket and a rejected trial its lower end. The twelve
halvings leave a final bracket of (longest - shortest) / 4096, which is 0.354 ps for
filtw1 and 0.720 ps for filtw2. The width reported is the lower end of that bracket, the longest
trial that was rejected, so the true width lies less than one final bracket above it.

The deck steers the bisection itself with ``alterparam`` and ``reset``. For every step it
prints the supply, the extreme of each Y, the step number and the two trials in ps between the
lines ``filtbench begin`` and ``filtbench end``. The trials are printed to six significant
digits, and the reduction recomputes each midpoint from the printed trials with 0.05 ps allowed
for that rounding.

.. list-table::
   :header-rows: 1

   * - figure
     - values
     - measured
   * - width_ps
     - high, then low
     - longest rejected pulse of the cell deck
   * - chain_width_ps
     - high, then low
     - longest rejected pulse of the chain deck
   * - chain_gap_pct
     - high, then low
     - ``100 * abs(width - chain_width) / chain_width``, each sense against its own chain width

The script prints ``load_ff`` and then the six figures for each load. Every printed value is
judged, so each row must hold in both senses at every load. The widths are printed to four
decimals, which keeps every digit of a trial.

Hand-built chain decks
~~~~~~~~~~~~~~~~~~~~~~

``benches/chain_w1.sp`` and ``benches/chain_w2.sp`` build the filter again from the kit's
devices, with the same sizes as ``cells/wv_filtw1_1.cdl`` and ``cells/wv_filtw2_1.cdl``. Each of
the two taps is two inverters with N 0.64 um and P 0.94 um at a channel length of 0.30 um
(filtw1) or 0.63 um (filtw2). The majority is the mirror gate on A, D1 and D2 followed by an
output inverter of three fingers (filtw1) or two (filtw2) of N 0.64 um and P 0.94 um, all at
0.13 um. The decks are bisected exactly as the cell decks, with the same
bracket and settle time.

The chain decks carry no wiring and no drawn diffusion. Their devices keep the model's default
``pre_layout=1``, as the schematic does, while the extracted netlist sets ``pre_layout=0`` and
adds the drawn diffusion and the wire capacitance. Run on the schematic
(``signoff sim signoff/wuvote.toml filtw1 filtw2 --schematic`` on the working tree on top of
6758635 with the sizes above), both benches gave the chain's widths exactly at both corners and
all three loads, with a gap of 0.0000%. On the extracted netlist the gap therefore measures the
layout alone, and it came to 0.00 to 3.87% (see the figures below). The row allows 15% for these
parasitics, while a width off by a factor of 2 gives a gap of at least 50% and fails.

A swapped sense is not caught by the gap row. The two senses of one deck differed by up to 8.2%
(chain_w2 at typ_1p20V_25C and 100 fF, 624.731 against 675.867 ps), so comparing each sense of
the cell with the other sense of its chain deck gives a gap of at most 8.7% in the runs below. A deck that
drives a copy with the wrong sense fails the reduction instead, because that copy's Y rests
beyond VDD/2 and the 50 ps pulse already counts as reaching Y.

Filter figures
~~~~~~~~~~~~~~

The figures were made by ``signoff sim signoff/wuvote.toml filtw1 filtw2``, with ``--out`` set to a
scratch folder, on the working tree on top of 6758635 with the taps and output inverters of the
cells' CDL (0.30 um taps and three output fingers in wv_filtw1_1, 0.63 um and two in wv_filtw2_1),
on this machine with ngspice 45. The benches ran at both corners and all three loads on the
netlists extracted from the layouts that ``make cells`` drew, and every filter row was met.

.. list-table::
   :header-rows: 1

   * - figure (high, low)
     - load
     - typ_1p20V_25C
     - slow_1p08V_125C
     - limit
   * - filtw1.width_ps
     - 1 fF
     - 240.454, 243.286
     - 378.870, 382.764
     - 200 to 500
   * - filtw1.width_ps
     - 5 fF
     - 242.578, 244.702
     - 382.410, 385.242
     - 200 to 500
   * - filtw1.width_ps
     - 100 fF
     - 272.668, 264.172
     - 427.722, 417.456
     - 200 to 500
   * - filtw1.chain_gap_pct
     - 1, 5, 100 fF
     - 2.27 to 3.87
     - 1.28 to 2.97
     - at most 15
   * - filtw2.width_ps
     - 1 fF
     - 554.150, 576.477
     - 896.252, 914.258
     - 500 to 1200
   * - filtw2.width_ps
     - 5 fF
     - 558.472, 587.280
     - 904.175, 932.263
     - 500 to 1200
   * - filtw2.width_ps
     - 100 fF
     - 620.410, 675.867
     - 994.202, 1079.190
     - 500 to 1200
   * - filtw2.chain_gap_pct
     - 1, 5, 100 fF
     - 0.00 to 2.74
     - 0.15 to 2.27
     - at most 15

The least width of each filter comes with 1 fF at typ_1p20V_25C and the greatest with 100 fF at
slow_1p08V_125C. The extracted cell rejected a shorter pulse than its chain deck in every run but
three of filtw2 at 100 fF: at slow_1p08V_125C it rejected pulses 1.4 ps (high) and 9.4 ps (low)
longer, and at typ_1p20V_25C the low pulse ended on the same trial as the chain's.

Filter reduction and tests
~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/filtbench.py`` exits with 1, a message on stderr and no figure when ngspice is not on
PATH or exits non-zero, when ``$PDK_ROOT`` holds no OSDI folder of the kit, and when an output
has no block, stops inside one, or holds other than 14 steps. A step with a missing, repeated,
unexpected, unparsed, failed or infinite figure, or with a wrong step number, fails too, and so
does a bracket that does not hold in either sense and a trial more than 0.05 ps from the
midpoint of its bracket, which is how a deck that bisects wrongly shows. The script exits with 2
without ``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST`` and ``SIGNOFF_DIR``, and for a bench other than
filtw1 and filtw2.

``tests/test_filterbench.py`` runs the reduction on outputs in ``tests/cases/benches/``, written
by ``tests/cases/benches/filter_cases.py``. The generator bisects in seconds as the deck does
and prints the trials as ngspice does, and it gave every trial of the real run below. The cases
cover unequal senses in both orders, widths of 500.293 and 199.744 ps (filtw1) and 1200.18 and
499.414 ps (filtw2) printed past their limits, each sense's bracket failing at either end, a
trial 0.07 ps off the midpoint, a bracket moved at the wrong end, and each broken output above.
The gap is checked per sense in both orders against hand arithmetic. The tests also run the
script's ``main`` with a stand-in ngspice, with none on PATH, with ngspice on a netlist that does
not exist, and with a kit folder that does not exist. They hold the step count and the printed
figures to ``benches/filtpulse.inc``, the bracket and settle time of each chain deck to its cell
deck, the devices of each chain deck to the cell's CDL, and the bench names to
``signoff/wuvote.toml``. The reduction is also run on
``tests/fixtures/benches/filtw1_cell_typ_1p20V_25C.txt``, the cell deck's ``ngspice.out`` from
a filtw1 run at typ_1p20V_25C with 5 fF on an earlier drawing of the cell (0.3 um taps and an
output inverter of one finger, working tree on top of d89e142), which reduces to 230.542 and
229.48 ps.
``build/venv/bin/python -m pytest -q tests/test_filterbench.py`` passed its 69 tests on the
working tree on top of e84ad04.
