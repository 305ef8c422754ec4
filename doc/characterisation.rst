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

Each output has ``max_capacitance`` 0.2 pF and each input ``max_transition`` 2.5 ns, the ends of
the grid. The area of a cell is the product of its LEF ``SIZE`` from ``build/lef/``.


Arcs and side states
--------------------

An arc runs from one input to one output. A side state is a level of every other input. In a
side state where the output depends on the input, one edge of the input gives the rising output
and the other gives the falling output. For the adder, ``A`` moves ``S`` in all four side states
of ``B`` and ``CI`` (rising with ``A`` where ``B`` equals ``CI``, falling with it otherwise), and
moves ``CO`` only where ``B`` differs from ``CI``.

Every side state and both edges of each input are first screened at three grid points, the
least, the middle and the greatest slew and load (indices 0, 3 and 6 of both axes). One ngspice
run screens one input and measures every output that each edge moves. For each output edge the
characteriser scores every way of making it, a side state with an input edge, by the sum over
the three points of its delay divided by the largest delay at that point, so that each point
counts alike. The way with the greatest score is the slowest and the one with the least is the
fastest. Where two ways score alike, the first in counting order of the side inputs is taken.

The slowest way to each output edge is swept over the full grid and becomes the arc's
unconditional timing group, with the ``timing_sense`` that the function gives over all side
states (``non_unate`` for ``A`` to ``S``). This is the arc that static timing uses for setup and
the one that signoff's ``arcs`` check compares with ngspice. A way that is not the slowest by
score but has the greatest delay at one of the three screening points is swept as well. Each
delay and slew entry of the unconditional group is the greatest over every swept way of that
output edge (the fastest included), because ways that score alike can cross between the
screening points. The fastest way from ``CI`` to a falling ``CO`` is up to 1.1 % slower than the
slowest one at the heavier loads.

An unconditional arc that keeps only the slowest side state hides the fast paths from hold
checks. Every arc with more than one side state therefore also gets the fastest way to each
output edge, swept over the full grid, as a conditional timing group beside the unconditional
one. The group carries ``when`` and ``sdf_cond`` with the full side state (``!B&!CI`` and
``B == 1'b0 && CI == 1'b0``) and the ``timing_sense`` of that state alone. Each such group holds
only the output edges for which its side state is the fastest, so an arc gets one group when one
side state is the fastest for both edges and two groups otherwise. The inverter has one side
state and gets no conditional group.

One ngspice run sweeps one input edge in one side state over the 49 grid points and measures
every output that the edge moves, so the sweep of ``A`` falling with ``B`` high and ``CI`` low
gives the tables of both ``S`` and ``CO``. A sweep that serves several arcs is run once.

The screening of ``A`` at typical (from the run described under `Run time`_) shows how far the
two kinds of group lie apart. The delays in ns at the three screening points are:

=================  =========  ========  ======  ======  ========
output edge        side       A edge    least   middle  greatest
=================  =========  ========  ======  ======  ========
S rise (fastest)   !B&!CI     rise      0.198   0.404   1.525
S rise (slowest)   B&!CI      fall      0.430   0.643   1.933
S fall (fastest)   B&CI       fall      0.200   0.430   1.747
S fall (slowest)   !B&CI      rise      0.408   0.620   1.806
S fall             !B&!CI     fall      0.282   0.509   1.884
=================  =========  ========  ======  ======  ========

The last row is not the slowest way to a falling ``S`` by its score, but it is 4 % slower than
the slowest way at the greatest point. It is therefore swept too, and the unconditional
``cell_fall`` of ``A`` to ``S`` takes its delays wherever they are the greater. In the run of
`Run time`_ ten output edges at the two corners had such a way, which cost four more sweeps.


Transitions
-----------

Each transition starts from the DC operating point of its first input vector. The switching
input begins its ramp 0.05 ns into the run, the side inputs stay at their rails, and every
output carries the same load capacitor, as in signoff's own comparison. The run lasts
``0.05 + ramp + 2 ns + 60 ns/pF * load``. Delay and slew are taken at the last crossing of each
threshold. At one step before the end the characteriser reads the level of every output that
moved, the current of every source, and the charge that each source gave since the ramp began.
An output more than 1 % of VDD from its final rail at that time stops the build, since either
the window is too short or the cell does not switch.

ngspice runs with ``method=gear reltol=1e-4 trtol=0.5 chgtol=1e-16`` and a longest step of a
fiftieth of the run. Truncation error control sets the step on the edges. In a one-off
comparison of all 98 transitions of the inverter at typical against a run at ``reltol=1e-6`` with
a longest step of 1/400 of the ramp (a script that is not kept in the repository), delays agreed
within 0.4 ps, slews within 0.4 % and supply charges within 0.3 %. A ``trtol`` of 1 with
``reltol=1e-3`` ran about twice as fast but missed delays by up to 3.3 ps, more than the 2 ps
that signoff allows.

Each deck holds ``set num_threads=1`` in its ``.control`` block, the kit's ngspice
``.spiceinit`` beside it and ``PDK=ihp-sg13g2`` in its environment, and loads the models once for
all of its transitions through ``alter`` of the input waveforms and load capacitors. Every deck
runs in its own folder under ``build/characterise/CORNER/CELL/``, and the decks are shared out
to a pool of ``SCAFT_JOBS`` workers (every core that the process may use if it is unset). The inputs are fixed, nothing is
drawn at random, and the Liberty files do not depend on the number of workers. Runs with two and
three workers gave identical files.

A deck that ngspice ends with an error, a measure that fails or returns nothing, a value
printed twice, a line of the results file that cannot be read and a missing netlist or LEF each
stop the build with the path of the deck or file. A failed convergence aid of the operating point
is passed over only where the next aid completes.


Energy, capacitance and leakage
-------------------------------

The internal energy of a transition is VDD times the mean of the charge that the supply gave and
the charge that ground took back, less C VDD2 / 2 for each output that moved. The mean is the
same for a rising and a falling output, so both edges show the energy that is lost inside the
cell rather than the charge of the load. Where one input edge moves two outputs (``A`` moving
``S`` and ``CO``), the energy is split evenly between them. The ``rise_power`` and ``fall_power``
tables of each arc come from the sweeps of its slowest side states.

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
                      of the conditional group                                   arc 20 % slower
thresholds            a stand-in output with 2 % steps across 20, 50 and 80 %    3 ps
====================  =========================================================  ==========================

The adder test characterises the adder's schematic on a grid of one point to keep the unit stage
short. In the committed typical Liberty the inverter's input capacitance is 4.80 fF against
5.25 fF of gate oxide, and its energy per transition into 0.1 pF at 0.02 ns is 0.562 pJ against
C VDD2 / 2 of 0.545 pJ.

signoff's ``arcs`` check judges an unconditional arc that has conditional groups beside it only
against the span of all its side states, so it would pass an unconditional table as fast as the
fastest state. A unit test therefore holds every unconditional delay of the committed Liberty
files at or above the delays of its conditional groups at every grid point.

``signoff run signoff/scaft.toml --only logic,liberty,arcs,rebuilt`` passed on the inverter,
the tap and ``scaft_fa_ccmos_1`` at both corners: 13 logic items, 36 liberty items, 132 arcs
items and 5 rebuilt items. Each conditional group was compared with the one side state that its
``when`` allows, and the largest difference of such a group or of an inverter table from
signoff's own ngspice run was 0.6 %.


Run time
--------

With the buffer, the ties and the fills added, ``make`` with ``SCAFT_JOBS=2`` (two workers, on a
shared machine and not pinned to cores) characterised the nine cells at both corners in 180 s of
wall time: 76 ngspice runs with 2,520 transitions. Each new cell added one leakage run at each
corner, and the buffer two screening runs and four sweeps. The figures below are those of the
first three cells.

``make lib`` on two cores (``taskset -c 0,1``, so two workers) characterised the three cells at
both corners in 249 s of wall time: 58 ngspice runs with 2,312 transitions. The 44 sweeps took
453 s of run time, the eight screening runs 35 s and the six leakage runs under 1 s. Seventeen of
the sweeps (182 s of run time, 37 % of all ngspice time) serve only the conditional groups of the
fastest side states. The same build with six workers gave identical files. Each run's time and
the screening table of every arc are written to ``build/characterise/summary.txt``.


Known limits
------------

- The unconditional arc is swept only in the ways that are the slowest by score or at one of the
  three screening points, and in the fastest way. A way that is slower than all of them only
  between the screening points is not found, and the table falls short of the worst case there.
- Internal energy comes from the slowest side state. For the adder, a change that also moves
  ``CO`` costs several times the energy of one that moves only ``S``, so the tables are not an
  average over side states.
- An input edge that moves no output is used for pin capacitance but has no ``internal_power``
  of its own. No cell of the first release has such an edge.
- The conditional groups double the sweeps of the adder. Some add little for their cost, since
  the fastest and slowest ways from ``A`` to ``CO`` differ by at most 6 % at the screening points.
