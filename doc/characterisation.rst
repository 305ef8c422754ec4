Characterisation
================

``make lib`` extracts every cell afresh (``make extract``, which runs
``signoff extract signoff/scaft.toml`` into ``build/extracted/``) and then runs the characteriser,
``python -m scaft.characterise``, on those netlists. It simulates every cell of the library at
both corners with ngspice and the kit's device models and writes one Liberty file per corner to
``build/lib/``. A run for some cells or one corner only must name its own output folder with
``--out``, so that a partial library never takes the place of the whole one in ``build/lib/``.
``make verilog`` then writes a Verilog model of each cell from the typical Liberty file to
``build/verilog/``. ``make`` copies both into the committed ``lib/`` and ``verilog/``, and
signoff's ``rebuilt`` check holds the committed files to the ones just built. Both kinds of file begin with a line that says
which target generated them, and neither is edited by hand.

The characteriser is driven by a table of cell functions in ``scaft/cells/functions.py``, which
holds each output of each cell as a Liberty Boolean expression (``S`` of ``scaft_fa_ccmos_1`` is
``A^B^CI``). The inputs are the remaining ports of the extracted netlist, in their netlist order,
less ``VDD`` and ``VSS``. A new cell needs one line in that table and nothing else. The build
stops if a function names a port that the netlist lacks, or if an input moves no output.


Corners and conventions
-----------------------

=======  ==================================  ======  ===========  ======================================
corner   models                              VDD     temperature  Liberty file
=======  ==================================  ======  ===========  ======================================
typ      ``cornerMOShv.lib`` ``mos_tt``      3.30 V  25 C         ``lib/scaft_hv_typ_3p30V_25C.lib``
slow     ``cornerMOShv.lib`` ``mos_ss``      3.00 V  125 C        ``lib/scaft_hv_slow_3p00V_125C.lib``
=======  ==================================  ======  ===========  ======================================

Each file holds every cell in a library named by its corner, as the kit names its own
(``scaft_hv_typ_3p30V_25C`` and ``scaft_hv_slow_3p00V_125C``), so that OpenSTA can read both at
once. They use the units of the kit's
``sg13g2_stdcell`` Liberty: ns, pF, V, uA, kohm and pW, with internal energy in pF V2 (pJ).
Delays are taken between the 50 % points of input and output, and slews between the 20 % and
80 % points. Every input is a straight ramp, so a slew ``s`` in the tables is a ramp of
``s / 0.6`` from rail to rail. ``VDD`` is the primary power pin and ``VSS`` the primary ground
pin of every cell, and every signal pin is related to both.

The tables are indexed by the input slew and the load on the output:

=========  ====================================================
axis       index
=========  ====================================================
slew (ns)  0.02, 0.06, 0.15, 0.35, 0.7, 1.4, 2.5
load (pF)  0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2
=========  ====================================================

Each input has ``max_transition`` 2.5 ns, the greatest input slew of the grid. The area of a cell
is the product of its LEF ``SIZE`` from ``build/lef/``.

Each output's ``max_capacitance`` is the lesser of the grid's greatest load (0.2 pF) and the load
at which the output's slowest slew at the slow corner reaches 2.5 ns, so that no cell that it
drives is timed past its own table. The slowest slew at each load is the greatest entry of that
load's column over the rows of every transition table of the output (every arc, both edges and
every input slew) whose slew at the least load is below 2.5 ns. A row that is at 2.5 ns or more
already at the least load passes its input's slew through, as a transmission-gate output does at
an input slew of 2.5 ns, and no load bounds it, so it is left to the inputs' ``max_transition``
and the build names the output and the rows left out. The bound is interpolated linearly in load
between the two columns on either side of 2.5 ns, and both corners' Liberty files carry the value
from the slow tables. A cell that the slow library leaves out (see `Transitions`_) takes the bound
from its own corner's tables, and the build says so. An output whose every row is past 2.5 ns at
the least load gets the least load of the grid, 0.001 pF, and the build names it.

The first form of the rule took every row. It gave design 2's S and CO 0.001 pF, and OpenROAD's
resizer then stops on any netlist with such a driver (``RSZ-0169``, max cap unreasonably small,
below the least buffer input of 0.004 pF), and the test block counted 16 max-capacitance violations
that nothing reported (design review, the review of the changes after design 2).

=================  ======  ====================  =====================================
cell               pin     max_capacitance (pF)  slowest slew at slow into 0.2 pF (ns)
=================  ======  ====================  =====================================
scaft_inv_1        Y       0.2                   2.39
scaft_buf_1        X       0.2                   2.30
scaft_tiehi        L_HI    0.2                   no arc
scaft_tielo        L_LO    0.2                   no arc
scaft_xor2_1       Y       0.105053              4.47
scaft_xnor2_1      Y       0.104401              4.46
scaft_fa_ccmos_1   S       0.186823              2.67
scaft_fa_ccmos_1   CO      0.187371              2.66
scaft_fa_cpl_1     S       0.137271              3.63
scaft_fa_cpl_1     CO      0.136952              3.62
scaft_fa_xorxnor_1 S       0.0280506             7.89
scaft_fa_xorxnor_1 CO      0.0133993             5.20
=================  ======  ====================  =====================================

The values are those of the committed slow Liberty, made by the ``make lib`` run of commit 8fab151
(``SCAFT_JOBS=2`` on two pinned cores while other work shared the machine, 407 s of wall time, 235
runs and 8,796 transients, no cell left out). The bounds of design 2's S and CO leave out 4 and 2
rows of their tables, whose slew is 2.5 ns or more at the least load. The hand run of
the Checks table reproduces the bound of ``scaft_xor2_1``.


Arcs and side states
--------------------

An arc runs from one input to one output. A side state is a level of every other input. In a
side state where the output depends on the input, one edge of the input gives the rising output
and the other gives the falling output. For the adder, ``A`` moves ``S`` in all four side states
of ``B`` and ``CI`` (rising with ``A`` where ``B`` equals ``CI``, falling with it otherwise), and
moves ``CO`` only where ``B`` differs from ``CI``.

Every side state and both edges of each input are first screened at five grid points: the
least, the middle and the greatest slew and load (indices 0, 3 and 6 of both axes), and the two
other corners of the grid, the greatest slew into the least load and the least slew into the
greatest load. One ngspice run screens one input and measures every output that each edge moves.
Then every way of making each output edge, a side state with an input edge, is swept over the
full grid. The sweep runs the 44 grid points that the screening left, and its five screening
points are taken from the screening run, which ran the same transitions with the same settings.
One sweep measures every output that its input edge moves, so the sweep of ``A`` falling with
``B`` high and ``CI`` low gives the tables of both ``S`` and ``CO``. An adder therefore takes 24
sweeps at each corner (three inputs, four side states, two edges), XOR2 and XNOR2 take 8, and the
inverter and the buffer take 2.

Each arc has one unconditional timing group, with the ``timing_sense`` that the function gives
over all side states (``non_unate`` for ``A`` to ``S``). Each of its delay and slew entries is the
greatest over every side state of that output edge, so the group holds the worst case at every
grid point even where two side states cross between points. This is the group that static timing
uses for setup and the one that signoff's ``arcs`` check compares with ngspice.

An arc with more than one side state also has a conditional timing group for every side state in
which the input moves the output: four for ``A`` to ``S`` of an adder, two for ``A`` to ``CO``,
and two for each XOR2 and XNOR2 arc. The group carries ``when`` and ``sdf_cond`` with the full side
state (``!B&!CI`` and ``B == 1'b0 && CI == 1'b0``), the ``timing_sense`` of that state alone, and
both output edges, each from the sweep of that state. The inverter has one side state and no
conditional group.

OpenSTA uses the groups in two ways. With no constant on the cell's inputs, every group is
enabled, so the latest arrival comes from the unconditional group and the earliest, which hold
checks use, from the fastest side state of each edge. Once constants make the ``when`` of a
group true (a side input on ``scaft_tiehi`` or ``scaft_tielo``, or ``set_case_analysis``),
OpenSTA disables the unconditional group of that arc and times both edges from the group of that
state, whose tables signoff's ``arcs`` check compares with that state alone (see `Checks`_).

The screening gives the slowest and the fastest way to each output edge, scored by the sum over
the five points of its delay divided by the largest delay at that point, so that each point
counts alike. Where two ways score alike, the first in counting order of the side inputs is
taken. The slowest way's sweep gives the arc's internal energy (see
`Energy, capacitance and leakage`_), and ``build/characterise/summary.txt`` marks both ways.

The screening of ``A`` at typical shows how far the side states lie apart. The delays in ns at
the three diagonal screening points (from a run before the off-diagonal points were added) are:

=================  =========  ========  ======  ======  ========
output edge        side       A edge    least   middle  greatest
=================  =========  ========  ======  ======  ========
S rise (fastest)   !B&!CI     rise      0.199   0.406   1.529
S rise (slowest)   B&!CI      fall      0.437   0.649   1.939
S fall (fastest)   B&CI       fall      0.201   0.432   1.748
S fall (slowest)   !B&CI      rise      0.414   0.626   1.812
S fall             !B&!CI     fall      0.285   0.513   1.888
=================  =========  ========  ======  ======  ========

The last row is not the slowest way to a falling ``S`` by its score, but it is 4 % slower than
the slowest way at the greatest point, which is why each entry of the unconditional group is the
greatest over all side states and not the table of one of them.


Transitions
-----------

Each transition starts from the DC operating point of its first input vector. The switching
input begins its ramp 0.05 ns into the run, the side inputs stay at their rails, and every
output carries the same load capacitor, as in signoff's own comparison. The run lasts
``0.05 + ramp + 2 ns + 150 ns/pF * load``. Delay and slew are taken at the last crossing of each
threshold. At one step before the end the characteriser reads the level of every output that
moved, the current of every source, and the charge that each source gave since the ramp began.

The window grows by 150 ns for each pF of load, so that an output which settles is seen to do so
under the test below. With 60 ns/pF, XOR2 and XNOR2 at the slow corner into 0.2 pF were still
rising by 30 to 38 mV (1.0 to 1.3 % of VDD) over the last fifth of their window, at 2.985 to
2.991 V. With 80 or 100 ns/pF both gates settle, and their characterisation at slow took 16.6
and 16.1 s of wall time on two workers, so the longer window costs no measurable time. With
100 ns/pF the design 2 adder's S, rising after ``A`` falls with ``B`` low and ``CI`` high at
2.5 ns and 0.2 pF, still moved by 45 mV over the last fifth of its 26 ns window at slow (ending
at 2.991 V). With 150 ns/pF every transition of the library settles.

An output is settled when it moves by less than 1 % of VDD over the last fifth of the window, from
``end - (end - 0.05 ns) / 5`` to the end, measured as the difference of its greatest and least
voltage there. The test asks nothing of the level itself, because outputs that stop short of their
rails are part of some topologies. Design 2's CO, after ``A`` falls with ``B`` low and ``CI``
high, creeps down for microseconds behind a leaking XOR node at ss 125 C, and its S rises only
to about 2.62 V. Such a cell's output levels are given to signoff's ``logic`` by the ``levels``
key. Delays and slews keep the library's thresholds of VDD. The deck measures delay and slew of an
output only where the output spans both 20 % and 80 % of VDD inside the window, and prints a flag
that says whether it did.

An arc whose output does not settle, or does not span the slew thresholds, is a property of its
cell and is never filled with estimated values. The cell is left out of that corner's Liberty
file, the build prints the arc, the corner and the level reached, and ``summary.txt`` lists every
such transition. The other cells of the library are written as usual. signoff then fails the
cell's items unless a row in ``signoff/pending`` lists the miss.

The leakage run finds the operating point of every input vector and writes the voltage of the
outputs and of every net inside the cell. Each sweep gives ngspice the voltages of its first input
vector as ``.nodeset``, so that the operating point at the start of each of its transients
converges in about 9 Newton iterations instead of 81. The values only seed the solver, and with
them no table entry of the adder moved by more than 0.07 %. A screening run mixes input vectors
and starts without them. Sweeps therefore wait for the leakage
run as well as for the screening runs of their cell.

ngspice runs with ``method=gear reltol=1e-4`` and a longest step of a fiftieth of the run. The
truncation error control sets the step on the edges, and the deck sets its tolerances before each
transient by the load:

==========================  ==========================
load (pF)                   tolerances
==========================  ==========================
below 0.005                 ``trtol=0.5 chgtol=3e-15``
0.005 to below 0.025        ``trtol=0.5 chgtol=1e-14``
0.025 and above             ``trtol=0.5 chgtol=3e-14``
==========================  ==========================

The charge floor ``chgtol`` sets how finely the small charges of the cell's own nodes and of a
light load are followed. A floor above the charge that the load swings passes over the edges of
a light output, which shows first in its slew, so each floor stays at or below the charge that the
least load of its row swings. A uniform floor of 1e-14 moved slews at 1 fF by up to 1.9 %, and
one of 3e-14 moved them by up to 4.1 %, against 0.9 % at 5 fF and above for 1e-14.

Two sweeps of the adder (``A`` falling with ``B`` low and ``CI`` high at typical, ``A`` falling
with ``B`` high and ``CI`` low at slow) were compared with runs at ``reltol=1e-6 trtol=0.2
chgtol=1e-17`` and a longest step of 1/400 of the run. With the tolerances above, delays agreed
within 0.34 % (3.5 ps), slews within 1.0 % and internal energies (taken as described under
`Energy, capacitance and leakage`_) within 0.43 %. The single setting used before,
``trtol=0.5 chgtol=1e-16``, agreed within 0.07 %, 0.36 % and 0.42 % (energies as they were taken
then) at about 2.2 times the Newton iterations. On the inverter's two sweeps at typical, delays
agreed within 2.5 ps, slews within 0.9 % and internal energies into 0.2 pF within 0.6 %. The
scripts of these comparisons are not kept in the repository.

Each deck holds ``set num_threads=1`` in its ``.control`` block, the kit's ngspice
``.spiceinit`` beside it and ``PDK=ihp-sg13g2`` in its environment, and loads the models once for
all of its transitions through ``alter`` of the input waveforms and load capacitors. Every deck
runs in its own folder under ``build/characterise/CORNER/CELL/``, and the decks are shared out
to a pool of ``SCAFT_JOBS`` workers (every core that the process may use if it is unset). The inputs are fixed, nothing is
drawn at random, and the Liberty files do not depend on the number of workers. Runs with two and
three workers gave identical files.

A deck that ngspice ends with an error, a measure that fails or returns nothing, a value
printed twice, a delay or slew that the crossing flag does not call for, a line of the results
file that cannot be read, an operating point that is missing or cannot be read, and a missing
netlist or LEF each stop the build with the path of the deck or file. A failed convergence aid of the operating point
is passed over only where the next aid completes.


Energy, capacitance and leakage
-------------------------------

The internal energy of a transition is VDD times the mean of the charge that the supply gave and
the charge that ground took back, less the charge that went into the load of each output that
moved. The mean is the same for a rising and a falling output, so both edges show the energy that
is lost inside the cell rather than the charge of the load. ngspice sums the load's current over
the same steps as the supplies' currents, and that sum is taken off in place of C VDD, so that the
error of the sum on the load's large current cancels and only the cell's own charge is left. With
C VDD taken off instead, the inverter's internal energy into 0.2 pF with the tolerances above fell
9.7 % short of the reference run, because the sum over the steps missed 0.16 % of the load's
charge, a tenth of the inverter's own charge at that load. With the load's sum taken off it agreed
within 0.6 %. Where one input edge moves two outputs (``A`` moving ``S`` and ``CO``), the energy is
split evenly between them. The ``rise_power`` and ``fall_power`` tables of each arc come from the
sweeps of its slowest side states.

Each input has ``rise_capacitance`` and ``fall_capacitance`` from the charge that its driver gave
over a rising or falling edge at the least slew and load, divided by VDD and averaged over the
side states. ``capacitance`` is their mean. The charge includes the Miller charge of outputs that
switch.

Leakage is the power that every source gives the cell at the DC operating point of each input
vector, never at the end of a transient. Each vector is a ``leakage_power`` group whose ``when``
names every input, and ``cell_leakage_power`` is their mean.

``scaft_tap_1`` has no signal pin. It is in both Liberty files with its area, its supply pins,
its leakage from one operating point (0 pW), ``dont_touch`` and ``dont_use``, so that the flow can
place it and OpenSTA knows every instance of the block. signoff's ``logic`` and ``arcs`` checks
pass over a row cell whose ports are all supplies, so the tap needs no ``bench`` or ``reason``
key. Its Verilog model has only the ports ``VDD`` and ``VSS``. The fill cells are written the
same way.

``scaft_tiehi`` and ``scaft_tielo`` have an output and no input. Their function is the constant
``1`` or ``0``, so the characteriser runs no transient for them. Each gets one operating point
for its leakage, and its output pin has a function and no ``timing`` or ``internal_power``
group. The Verilog model assigns ``1'b1`` or ``1'b0`` and has no ``specify`` block. No device of
a tie has a voltage across it in its one state, so its leakage is at the solver's resolution:
-3.6e-6 pW for ``scaft_tiehi`` and -6.5e-5 pW for ``scaft_tielo`` in the typical Liberty, and
5.9e-6 and 1.8e-5 pW in the slow one, kept as measured. signoff's ``arcs`` check has no arc of a
tie to simulate and leaves this figure unjudged. Its ``logic`` check found each tie's output at
its rail at both corners.


Verilog models
--------------

``scaft/verilog.py`` reads the typical Liberty file. Each output becomes a continuous assignment
of its function, and each unconditional arc a ``specify`` path whose rise and fall delays are the
``cell_rise`` and ``cell_fall`` entries at the middle grid point (slew 0.35 ns, load 0.025 pF), in
whole picoseconds with a time unit of 1 ps. Icarus applies these delays with ``-gspecify``, and
Yosys reads the models with and without ``-specify``. The conditional groups have no
``specify`` path, so an SDF file that annotates them by condition finds no matching path in the
models.


Checks
------

Besides signoff, the unit tests hold the characteriser to a second method for each kind of
figure.

====================  =========================================================  ==========================
figure                second method                                              bound
====================  =========================================================  ==========================
inverter delay, slew  a ``.meas`` deck of one rise and one fall at slew 0.35 ns  3 %
                      and 0.05 pF, with a longest step of 0.2 ps
pin capacitance       gate area of the schematic times the oxide capacitance     30 %
                      from the kit's ``toxo``
internal energy       C VDD2 / 2 per transition of the inverter into 0.1 pF      10 %
leakage               a separate ``.op`` of the inverter with ``A`` high         1 %
adder minimum delay   a ``.meas`` deck of ``A`` raising ``S`` in the side state  3 %, and the unconditional
                      of the fastest of its four conditional groups              arc 20 % slower
thresholds            a stand-in output with 2 % steps across 20, 50 and 80 %    3 ps
adder slew            a ``.meas`` deck on the extracted adder, ``A`` raising     the table at most 1 %
                      ``S`` with ``B`` and ``CI`` high, at 0.35 ns and 0.025 pF  below it
max_capacitance       a ``.meas`` deck on the extracted XOR2 at slow, every way  5 % of 2.5 ns
                      of raising ``Y`` at 2.5 ns input slew into the bound
settling              stand-in outputs that move by 0.99 % and 1.01 % of VDD     settled and not settled
                      over the last fifth, one that creeps 14 % short of its
                      rail and one still on its edge
cells left out        a library of the inverter and a stand-in that rises to     the stand-in named and
                      less than 70 % of VDD, and the same with a broken deck     left out, the build
                                                                                 stopped
====================  =========================================================  ==========================

The adder test characterises the adder's schematic on a grid of one point to keep the unit stage
short. That point is a screening point, so the test runs no sweep deck, and the inverter's test
covers the sweeps. In the committed typical Liberty the inverter's input capacitance is 4.80 fF
against 5.25 fF of gate oxide, and its energy per transition into 0.1 pF at 0.02 ns is 0.562 pJ
against C VDD2 / 2 of 0.545 pJ.

The adder slew deck is ``tests/cases/characterise/fa_a_rise_b1_ci1.sp``, run on
``build/extracted/`` (the test runs ``make extract`` first where that netlist is missing) and
compared with the committed typical Liberty. Its point (0.35 ns and 0.025 pF) is a screening
point, where the unconditional table holds the greatest slew of every side state.

signoff's ``arcs`` check judges an unconditional arc that has conditional groups beside it only
against the span of all its side states, so it would pass an unconditional table as fast as the
fastest state. A unit test therefore holds every unconditional delay of the committed Liberty
files at or above the delays of its conditional groups at every grid point.

``tests/test_liberty_tied.py`` reads each committed Liberty file with OpenSTA. For every cell with
two inputs or more it places one instance for each input and side state, with the input driven
from a port through ``scaft_buf_1``, every side input on ``scaft_tiehi`` or ``scaft_tielo``, and
each output on a port and four ``scaft_inv_1``. It requires a timing path for every input edge
that moves an output, to the output edge that the function gives, 124 edges at each corner.
Hand-made libraries whose groups lack one edge, in either order, show that the test finds it.

``signoff run signoff/scaft.toml`` (signoff 1.6c), run on the Liberty files of `Run time`_ and
the block built from them, passed 49 logic items, 129 liberty items, 1,007 arcs items and 29
rebuilt items, and ended ``SIGNOFF OPEN`` on the listed spec rows alone. Each conditional group
was compared with the one side state that its ``when`` allows, in 311 delay and 311 slew items.
The largest difference of such a table from signoff's own ngspice run was 2.85 % (0.89 ps) for a
delay (design 2, ``CI`` to a rising ``S`` with ``A`` and ``B`` low, at 1.4 ns and 0.001 pF, typ)
and 0.74 % (0.80 ps) for a slew, and every pin capacitance passed.


Run time
--------

The committed Liberty files come from ``python -m scaft.characterise`` on the code of the commit
that gave every side state its conditional group, with ``SCAFT_JOBS=2`` and pinned to two cores
(``taskset -c 6,7``) while short tests ran on other cores. It characterised the thirteen cells
at both corners in 411.1 s of wall time: 240 ngspice runs with 9,016 transients. The 184 sweeps
took 707.0 s of run time, the 30 screening runs 105.7 s and the 26 leakage runs 3.2 s. The
ngspice run time of each cell, one core per run, was:

====================  ==========  ==========  =======================
cell                  typ         slow        runs at each corner
====================  ==========  ==========  =======================
scaft_fa_ccmos_1      142.7 s     142.5 s     28
scaft_fa_cpl_1        180.3 s     142.4 s     28
scaft_fa_xorxnor_1    66.5 s      59.3 s      28
scaft_xor2_1          20.7 s      14.9 s      11
scaft_xnor2_1         19.3 s      19.1 s      11
scaft_inv_1           1.9 s       1.3 s       4
scaft_buf_1           2.4 s       1.8 s       4
====================  ==========  ==========  =======================

The ties, the tap and the fills take one leakage run of 0.1 s each. Before every side state had
its group, ``make lib`` of commit 8fab151 ran 235 runs with 8,796 transients in 407 s of wall
time (``SCAFT_JOBS=2`` on two pinned cores while other work shared the machine), because the ways
swept for the greatest delay and slew and for the fastest states already covered all but five of
the 184 ways. Each run's time and the screening table of every arc are written to
``build/characterise/summary.txt``. With the code of 24f9fcc, runs with two and three workers gave
identical files.

The characteriser was compared with the one it replaced (commit 50f8d3b) on the adder alone:
``python -m scaft.characterise scaft_fa_ccmos_1 --out DIR`` at both corners with
``SCAFT_JOBS=2``, both pinned to the same two cores and run one after the other on the same
extracted netlist, in four pairs. The new side ran the characteriser of commit 24f9fcc. Other work shared the machine, so the times of one code differ from pair to
pair by up to a third:

=====  ===========  ====================  ====================  =======
cores  run first    50f8d3b: wall, run    new: wall, run        new/old
=====  ===========  ====================  ====================  =======
2, 3   50f8d3b      249.7 s, 490.4 s      89.1 s, 175.4 s       0.36
2, 3   new          231.3 s, 453.1 s      118.6 s, 232.7 s      0.51
4, 6   50f8d3b      277.3 s, 543.2 s      90.5 s, 177.0 s       0.33
4, 6   new          265.1 s, 517.2 s      89.4 s, 176.3 s       0.34
=====  ===========  ====================  ====================  =======

The wall time is that of the whole command, and the run time is the sum of the ngspice runs' own
times. Every run of 50f8d3b had 48 ngspice runs with 2,104 transients, and every run of the new
code 48 runs with 1,984. The processor time (user and system, ngspice included) of the last two
pairs was 510.4 s and 443.8 s for 50f8d3b and 178.3 s and 176.6 s for the new code.

The Newton iterations, which the machine's load does not change, came to 2,759,381 before and
1,047,352 after (0.38), counted with ``rusage`` in runs of the same code with three workers. The
transient count fell by the three screening points of each sweep. The Liberty files of the two
codes differ by at most:

===========  ========  ========
entry        typ       slow
===========  ========  ========
delay        0.58 %    0.36 %
slew         0.85 %    0.84 %
energy       0.76 %    0.66 %
capacitance  0.034 %   0.024 %
leakage      0         0
===========  ========  ========

``python -m scaft.characterise.difference OLD NEW`` gives these figures, with the place of each.
Over the whole library, the largest changes against the files committed before were in the
inverter: 0.49 ps (4.9 %) on a ``cell_fall`` of 9.9 ps at 2.5 ns and 0.005 pF, and 3.6 % on an
internal energy into 0.2 pF, where the energy measure of this page lies closer to the reference
run. Slews moved by at most 0.87 % and pin capacitances by 0.05 %.

At step 2, ``make lib`` on two cores characterised the first three cells at both corners in 249 s
of wall time with 58 ngspice runs of 2,312 transients.

Other ways to save time were measured and dropped:

- A shorter window, ``1 ns + 30 ns/pF`` after the ramp in place of the ``2 ns + 60 ns/pF`` of that
  time, saved no measurable time on one sweep, because the steps after the output settles are few and cheap, and
  it moved internal energies by up to 2.4 %. A longest step of a twentieth of the run left every
  result as it was, so the truncation error control alone sets the steps.
- ``method=trap`` ran a sweep 1.3 times faster, but its currents ring at the end of a transient
  and moved the input charge by up to 5.3 %.
- ``reltol=1e-3`` ran a sweep 1.7 times faster and moved slews by 1.5 % and energies by 2.5 %.
  Against one ``chgtol=3e-15`` for every load, ``trtol=0.7``, ``reltol=1.5e-4`` or
  ``chgtol=5e-15`` saved a further 7 to 10 % of the Newton iterations and moved slews at 1 fF by
  1.0 to 1.1 %.
- Conditional groups on a grid of their own were dropped, because the fastest ways' tables are
  not linear between points. Interpolated from 4 x 4 of the 7 x 7 points, they missed the full
  tables by up to 10 % (3 x 3, up to 17.5 %). Leaving out only the slew of 0.06 ns, the one row
  or column whose loss misses by less than 2 %, would save about 6 % of the sweep time at up to
  1.1 %.
- The screening runs now count toward the sweeps, so fewer screening transients would save only
  those of the eight ways that no sweep runs, 24 of the 1,984 transients.


Known limits
------------

- Internal energy comes from the slowest side state. For the adder, a change that also moves
  ``CO`` costs several times the energy of one that moves only ``S``, so the tables are not an
  average over side states.
- An input edge that moves no output is used for pin capacitance but has no ``internal_power``
  of its own. No cell of the first release has such an edge.
- Every way of every arc is swept, so the sweeps of a cell grow faster than its inputs: 24 at
  each corner for a three-input adder, 64 for a cell of four inputs that each move an output in
  every side state.
