Continuous integration time
===========================

``.ci/run`` installs what the build uses and calls ``make test``, which prints the time of every
stage and of every ``[[fault]]`` entry. CI runs on two cores with a limit of 60 minutes. The
library of the complete plan must fit in 45 minutes, so that 15 minutes stay in hand.

Measured stages
---------------

The run behind the figures below is ``.ci/run`` on a fresh clone of commit cac8e8e, pinned to
two cores (``taskset -c 0,1``) with an empty HOME. A single-core test run and, during its block
and signoff stages, two characterisation runs of two cores each used other cores of the machine.
It held twelve cells (``scaft_inv_1``, ``scaft_buf_1``, ``scaft_tiehi``,
``scaft_tielo``, the tap, three fills, ``scaft_xor2_1``, ``scaft_xnor2_1``, ``scaft_fa_ccmos_1``
and ``scaft_fa_cpl_1``), the routed block ``rca8`` with both adder chains and the comparison, and
the study benches of both adders, both gates and the kit row. ``make test`` took 1,545 s and the
whole ``.ci/run`` 26 min 18 s. ``signoff run`` ended ``SIGNOFF OPEN``.

==============  =======  ====================================================================
stage           time     what it holds
==============  =======  ====================================================================
install         33 s     Debian packages and the virtual environment
unit            276 s    617 unit tests; the first drawing of the CPL adder routes it (136 s)
views           7 s      GDS and LEF of twelve cells, extraction; the routes are kept by then
check-devices   6 s
lib             427 s    characterisation at typ and slow, 167 ngspice runs, 5,882 transients
verilog         0 s
block           85 s     ``make block``: the flow, the netlist, tap and edge-row checks,
                         OpenSTA twice
signoff         744 s    every check; ``spec`` 599 s and ``faults`` 143 s of it
==============  =======  ====================================================================

Checks of ``signoff run`` share the two cores, so their own times overlap and do not add up. The
faults' own times were 140 s for ``rule_spacing_drc`` (its build routes the CPL adder for 400
rounds under the lowered rule and fails, see ``signoff/pending``), 37 s for
``nonswitching_output``, 9 s each for ``lv_device_both_views`` and ``tgo_off_adder_device``, 5 s
for ``slowest_only_arcs`` and 1 s for ``rule_spacing_table``.

This machine is slower per ngspice run than the one behind the earlier figures. The
characterisation of ``scaft_fa_ccmos_1`` alone at both corners (``python -m scaft.characterise
scaft_fa_ccmos_1 --out DIR``, ``SCAFT_JOBS=2`` on two pinned cores) took 179 s of wall time with
the code of commit 90a80e8 and 174 s with the current code, against 167 s of run time, or about
85 s of wall time, for the same adder before it was re-sized on the earlier machine.

Cost per cell and bench
-----------------------

ngspice run time of the characteriser, from the log of the same run, one core per run:

=========================  ==========  =====================================================
cell kind                  per corner  basis
=========================  ==========  =====================================================
no arc (tap, ties, fills)  0.05 s      one leakage run
inverter-like              1.5 s       ``scaft_inv_1`` and ``scaft_buf_1``, 1 to 2 s
two-input gate             28 s        ``scaft_xor2_1`` and ``scaft_xnor2_1``, 25 to 31 s
adder                      176 s       ``scaft_fa_ccmos_1`` 196 s typ and 156 s slow (25 and 23
                                       runs), ``scaft_fa_cpl_1`` 173 s typ and 179 s slow (24
                                       and 23 runs)
flip-flop                  390 s       estimate: 185 s on the earlier machine, times 2.1
=========================  ==========  =====================================================

The flip-flop's setup, hold and recovery tables are an estimate, not a measurement. The plan's
figure of about 2,350 transients a corner for its constraint tables at 7 x 7, at the adder's cost
per transient scaled by 24 of 28 devices, gave 170 s a corner on the earlier machine and its
clock-to-Q arcs 15 s more. Conditional groups alone took 286 s of the 752 s of sweep time.

The study benches took 599 s of wall time in ``spec`` for the two adders, the two gates and the
kit's adder and gates at two corners and four temperatures. In an earlier spec run on three shared
cores the CPL adder's 8 levels runs took 118 s and its 8 timing runs 360 s of wall time, and the
C-CMOS adder's 123 s and 379 s.

The layout code of the CPL adder routes the cell in about 136 s on one core and keeps the routes
in ``build/cache/``. A fresh clone pays that once in the unit stage, and the fault
``rule_spacing_drc`` pays it again for 400 rounds before it fails.

Projection of the complete plan
-------------------------------

The complete plan holds the cells of the plan's Cells section, the flip-flop, four more drives
of the inverter and buffer, three corners, every study bench at two corners and four
temperatures with the kit row, the carry-chain bench of each adder, the block with every adder
and the compressor, and every fault of the plan. Each adder is costed as the two measured ones,
and the fast corner as the typical one. The figures are those of this machine.

=================  ========  ==============================================================
stage              time      basis
=================  ========  ==============================================================
install            33 s      as measured
unit               450 s     276 s measured, 136 s of it one router run, and about 60 s more
                             for each of the three adders still to come
views and devices  25 s      13 s measured for twelve cells, scaled to twenty
lib                2,003 s   per corner 5 adders (880 s), XOR2 and XNOR2 (56 s), six
                             inverter-like cells (9 s), the flip-flop (390 s) and cells with
                             no arc; 1,335 s a corner, three corners, two workers
verilog            1 s
block              250 s     85 s measured with two chains, five chains and the compressor
signoff spec       1,440 s   599 s measured for two adders, the gates and the kit row, about
                             180 s for each further adder, and the carry chains (300 s)
signoff, the rest  400 s     145 s measured beside spec, scaled by the cells and corners,
                             and the faults
total              77 min    4,602 s
=================  ========  ==============================================================

The projection is 77 minutes, over both the 45-minute budget and the 60-minute limit, and
``plan:ci:budget`` is back in ``signoff/pending``. Characterisation is 44 % of it and the
study benches 31 %. The measured stages of the current library, 26 minutes, fit the budget.
The first savings to weigh are the router's run in the unit stage, whose routes are the same on
every run, the conditional-only sweeps (38 % of the sweep time), and the third corner.

Before and after
----------------

===============  =====================  =====================  =====================  =====================
stage            three cells            nine cells and the     nine cells, block,     twelve cells, both
                 (step 2 code)          block                  study, cheaper         adder chains, this
                                                               characteriser          machine
===============  =====================  =====================  =====================  =====================
install          13 s                   not run                22 s                   33 s
unit             10 s                   38 s                   56 s                   276 s
views            2 s                    6 s                    3 s                    7 s
check-devices    1 s                    6 s                    2 s                    6 s
lib              185 s                  345 s                  90 s                   427 s
verilog          0 s                    0 s                    1 s                    0 s
block            none                   53 s                   34 s                   85 s
signoff          104 s                  160 s                  250 s                  744 s
===============  =====================  =====================  =====================  =====================

The first column is a fresh clone of the commit that brought in the two-command set-up, run with
``make`` and then ``make test`` on ``taskset -c 0,1``. The second is ``make test`` in the working
tree after the block was merged, on ``taskset -c 6,7`` while other work loaded the machine, so
its ``lib`` time is long. The third is ``.ci/run`` on a fresh clone of the commit that merged the cheaper
characteriser, on the earlier machine. The fourth is the run described at the top of this page.
A later ``.ci/run`` of commit 2540c66, which adds only documents, a test table and pending rows to
it, on the same two cores of an otherwise idle machine, took 22 min 17 s: install 37 s, unit 260 s, views 5 s, check-devices 5 s, lib 350 s,
verilog 1 s, block 78 s and signoff 601 s.
