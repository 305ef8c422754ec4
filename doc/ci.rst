Continuous integration time
===========================

``.ci/run`` installs what the build uses and calls ``make test``, which prints the time of every
stage and of every ``[[fault]]`` entry. CI runs on two cores with a limit of 60 minutes. The
library of the complete plan must fit in 45 minutes, so that 15 minutes stay in hand.

Measured stages
---------------

The run behind the figures below is ``.ci/run`` on a fresh clone of the commit that merged the
cheaper characteriser, pinned to two cores (``taskset -c 0,1``) with an empty HOME, on a machine
that other work shared. It held nine cells (``scaft_inv_1``, ``scaft_buf_1``, ``scaft_tiehi``,
``scaft_tielo``, the tap, three fills and ``scaft_fa_ccmos_1``), the routed block ``rca8`` and the
study benches of the C-CMOS adder with the kit row. The signoff stage comes from a second run of
``make signoff`` in the same clone, after the fault ``slowest_only_arcs`` had been given the
pytest option that prints failed tests (the first run failed that fault for want of it).

==============  =======  ====================================================================
stage           time     what it holds
==============  =======  ====================================================================
install         22 s     Debian packages and the virtual environment
unit            56 s     406 unit tests; 20 s of them run both study benches on the schematic
views           3 s      GDS and LEF of nine cells, extraction
check-devices   2 s
lib             90 s     characterisation at typ and slow, 76 ngspice runs, 2,376 transients
verilog         1 s
block           34 s     ``make block``: the flow, the netlist and tap checks, OpenSTA twice
signoff         250 s    every check; ``spec`` 191 s and ``faults`` 58 s of it
==============  =======  ====================================================================

Checks of ``signoff run`` share the two cores, so their own times overlap and do not add up. The
faults' own times in that run were 18 s for ``nonswitching_output`` and for ``rule_spacing_drc``,
4 s each for ``lv_device_both_views``, ``tgo_off_adder_device`` and ``slowest_only_arcs``, and
1 s for ``rule_spacing_table``.

Cost per cell and bench
-----------------------

ngspice run time of the characteriser, from ``build/characterise/summary.txt`` of the same run,
one core per run:

=========================  ==========  =====================================================
cell kind                  per corner  basis
=========================  ==========  =====================================================
no arc (tap, ties, fills)  0.05 s      one leakage run
inverter-like              1.0 s       ``scaft_inv_1`` (1.0 s typ, 0.9 s slow), ``scaft_buf_1`` 1.3 s
two-input gate             15 s        first an estimate (about 400 transients at 0.036 s), then
                                       measured once the gates were drawn: 11.1 to 14.5 s for
                                       ``scaft_xor2_1`` and ``scaft_xnor2_1`` at either corner, in
                                       the ``make`` that rebuilt the views with them (8 workers)
adder                      83 s        ``scaft_fa_ccmos_1``: 85.9 s typ, 80.7 s slow, 25 and 23 runs
flip-flop                  185 s       estimate, below
=========================  ==========  =====================================================

The flip-flop's setup, hold and recovery tables are an estimate, not a measurement. The plan's
figure of about 2,350 transients a corner for its constraint tables at 7 x 7, at the adder's cost
per transient scaled by 24 of 28 devices (0.072 s), gives 170 s a corner, and its clock-to-Q arcs
about 200 transients more (15 s). The constraint search is to be measured on one table before
the flip-flop is built.

Study benches, one run on one core at the slow corner and 150 C (from the run that built them):

=====================  ==========  ==========  ================================
cell                   levels      timing      per cell, 2 corners x 4 temps
=====================  ==========  ==========  ================================
adder (C-CMOS)         3.7 s       13.5 s      138 s
kit adder              3.7 s       9.2 s       103 s
XOR2 or XNOR2 (kit)    0.7 s       1.1 s       14 s
=====================  ==========  ==========  ================================

In the measured run, 270 s of bench time took 191 s of wall time in ``spec`` on two cores, so
one second of bench time costs 0.71 s of wall time there.

Projection of the complete plan
-------------------------------

The complete plan holds the cells of the plan's Cells section, the flip-flop, four more drives
of the inverter and buffer, three corners, every study bench at two corners and four
temperatures with the kit row, the carry-chain bench of each adder, the block with every adder
and the compressor, and every fault of the plan. Each adder is costed as the C-CMOS adder,
which overstates the 14- and 16-device adders and understates the 32-device CPL adder by about
15 %. The fast corner is costed as the typical one.

=================  ========  ==============================================================
stage              time      basis
=================  ========  ==============================================================
install            22 s      as measured
unit               90 s      56 s measured, about 3 s more for each of the eleven new cells
views and devices  13 s      5 s measured for nine cells, scaled to twenty
lib                960 s     per corner 5 adders (415 s), XOR2 and XNOR2 (30 s), six
                             inverter-like cells (8 s), the flip-flop (185 s), six cells with
                             no arc; 640 s a corner, three corners, two workers
verilog            2 s
block              160 s     34 s measured with 9 adders, about 120 s with 45 adders and the
                             comparison, 40 s for the compressor
signoff spec       656 s     924 s of bench time (adders 590 s with PMajFA1's two start
                             levels, XOR2 and XNOR2 32 s, kit row 152 s, carry chains 150 s)
                             at 0.71 s of wall time each
signoff, the rest  230 s     cell checks scaled by six adder equivalents and three corners
                             (about 150 s), faults 80 s for seven entries
total              36 min    2,133 s
=================  ========  ==============================================================

The projection is 36 minutes, 9 minutes inside the 45-minute budget. Characterisation is the
largest stage, and half of it is the flip-flop's estimate and the third corner. The quarter of
the step-2 adder cost that the plan aims for is not reached: the characteriser now costs 0.38 of
that code's Newton iterations for the adder (see the characterisation page), and the
projection fits at that cost.

Before and after
----------------

===============  ==========================  ==========================  ==========================
stage            three cells (step 2 code)   nine cells and the block    nine cells, block, study,
                                                                         cheaper characteriser
===============  ==========================  ==========================  ==========================
install          13 s                        not run                     22 s
unit             10 s                        38 s                        56 s
views            2 s                         6 s                         3 s
check-devices    1 s                         6 s                         2 s
lib              185 s                       345 s                       90 s
verilog          0 s                         0 s                         1 s
block            none                        53 s                        34 s
signoff          104 s                       160 s                       250 s
===============  ==========================  ==========================  ==========================

The first column is a fresh clone of the commit that brought in the two-command set-up, run with
``make`` and then ``make test`` on ``taskset -c 0,1``. The second is ``make test`` in the working
tree after the block was merged, on ``taskset -c 6,7`` while other work loaded the machine, so
its ``lib`` time is long. The third is the run described at the top of this page.
