Continuous integration time
===========================

``.ci/run`` installs what the build uses and calls ``make test``, which prints the time of every
stage and of every ``[[fault]]`` entry. CI runs on two cores with a limit of 60 minutes. The
library of the complete plan must fit in 45 minutes on the slowest machine on record, so that 15
minutes stay in hand.

Measured stages
---------------

The run behind the figures below is ``.ci/run`` on a fresh clone of commit f32f27d, pinned to
two cores (``taskset -c 0,1``) with an empty HOME, on the machine of this session while little
else ran. It held thirteen cells (``scaft_inv_1``, ``scaft_buf_1``, ``scaft_tiehi``,
``scaft_tielo``, the tap, three fills, ``scaft_xor2_1``, ``scaft_xnor2_1``, ``scaft_fa_ccmos_1``,
``scaft_fa_cpl_1`` and ``scaft_fa_xorxnor_1``, the last two drawn by the shared router), the routed
block ``rca8`` with three adder chains and the comparison, the study benches of the three adders,
both gates and the kit row, the carry-chain benches of the three adders, and seven faults. Every
way of every arc was swept, so that each side state has a conditional group with both edges.
``make test`` took 1,491 s and the whole ``.ci/run`` 25 min 16 s. ``signoff run`` ended
``SIGNOFF OPEN``.

==============  =======  ====================================================================
stage           time     what it holds
==============  =======  ====================================================================
install         25 s     Debian packages and the virtual environment
unit            338 s    916 unit tests, 2 expected failures
views           8 s      GDS and LEF of thirteen cells, extraction
check-devices   7 s
lib             343 s    characterisation at typ and slow, 240 runs and 9,016 transients
verilog         0 s
block           77 s     ``make block``: the flow, the netlist, tap and edge-row checks,
                         OpenSTA twice
signoff         718 s    every check; ``spec`` 636 s, ``arcs`` 198 s (1,007 items), ``logic``
                         129 s and ``faults`` 81 s of it
==============  =======  ====================================================================

Checks of ``signoff run`` share the two cores, so their own times overlap and do not add up. The
faults' own times were 29 s for ``rule_spacing_drc``, 24 s for ``nonswitching_output``, 11 s for
``xorxnor_cross_pair``, 9 s for ``tgo_off_adder_device``, 8 s for ``lv_device_both_views``, 4 s
for ``slowest_only_arcs`` and 1 s for ``rule_spacing_table``.

The ngspice run time of the characterisation in that run, one core per run, was 112.3 s (typ)
and 107.9 s (slow) for ``scaft_fa_ccmos_1``, 136.6 s and 123.6 s for ``scaft_fa_cpl_1``, 52.4 s and
56.1 s for ``scaft_fa_xorxnor_1``, 14.4 to 17.5 s for XOR2 and XNOR2 and 1.1 to 2.4 s for the
inverter and the buffer. Each adder took 28 runs at each corner.

The run of 48ec0c9 on the previous session's machine, before every side state had its group, took
26 min 52 s: install 24 s, unit 315 s, views 9 s, check-devices 5 s, lib 433 s (235 runs and
8,796 transients), block 74 s and signoff 751 s (``spec`` 665 s, ``arcs`` 186 s), with
``make test`` at 1,587 s. Its ngspice run time was 144.3 s (typ) and 154.3 s (slow) for
``scaft_fa_ccmos_1``, 181.8 s and 149.9 s for ``scaft_fa_cpl_1`` and 67.3 s and 49.8 s for
``scaft_fa_xorxnor_1``.

The run of 4226016 the same afternoon, before the chain benches, took 20 min 51 s: install 24 s,
unit 194 s, views 7 s, check-devices 6 s, lib 356 s, block 64 s and signoff 600 s (``spec``
524 s, ``faults`` 76 s), with ``make test`` at 1,227 s, while a four-core carry-chain run and a
two-core characterisation used other cores of the machine.

In the run of 4226016 the ngspice run time of the characterisation, one core per run, was 121.5 s (typ)
and 115.6 s (slow) for ``scaft_fa_ccmos_1``, 141.4 s and 139.9 s for ``scaft_fa_cpl_1``, 55.0 s and
47.0 s for ``scaft_fa_xorxnor_1``, 15 to 20 s for XOR2 and XNOR2 and about 1.5 s for the inverter
and the buffer. The code of that commit screens at three points; the two off-diagonal points
added after it cost 56 transients more over the library (``make lib`` of 8fab151).

The earlier run of 2dc1287, on the machine of the projection below, took 22 min 20 s with twelve
cells: install 28 s, unit 167 s, views 6 s, check-devices 7 s, lib 385 s, block 68 s and signoff
679 s (``spec`` 590 s).

Router
------

``make gds`` from a clean ``build/`` (the virtual environment kept) on one pinned core
(``taskset -c 7``), with the code before and after the shared router, back to back in one run:

============================  =========  ==========================================
code                          make gds   the CPL adder's routing
============================  =========  ==========================================
4cf597b, the adder's own      87.4 s     400 rounds at most, routes kept in
router                                   ``build/cache/``
2dc1287, the shared router    0.95 s     16 rounds, nothing kept
============================  =========  ==========================================

Every build that draws the CPL adder now routes it afresh in under a second. In a run of the unit
tests on one pinned core (``taskset -c 6``) with a timer around the router, the router drew 62
cells in 49.5 s of the 215 s that the tests took, 23 %. The same share of the unit stage above is
about 38 s. Of the faults check, two builds (``rule_spacing_drc`` and ``tgo_off_adder_device``)
route the adder, about 2 s of its 88 s.

The machine of the run of cac8e8e is slower per ngspice run than the one behind the earlier
figures. The characterisation of ``scaft_fa_ccmos_1`` alone at both corners (``python -m
scaft.characterise scaft_fa_ccmos_1 --out DIR``, ``SCAFT_JOBS=2`` on two pinned cores) took 179 s of wall time with
the code of commit 90a80e8 and 174 s with the current code, against 167 s of run time, or about
85 s of wall time, for the same adder before it was re-sized on the earlier machine.

Cost per cell and bench
-----------------------

ngspice run time of the characteriser at one corner, one core per run, from the logs of the run of
f32f27d above and of the run of 2dc1287, which the first projection below uses:

=========================  =========  =========  ==============================================
cell kind                  f32f27d    2dc1287    basis
=========================  =========  =========  ==============================================
no arc (tap, ties, fills)  0.1 s      0.1 s      one leakage run
inverter-like              2 s        2 s        ``scaft_inv_1`` and ``scaft_buf_1``, 1.1 to
                                                 2.4 s (f32f27d) and 1.8 to 2.2 s (2dc1287)
two-input gate             16 s       19 s       ``scaft_xor2_1`` and ``scaft_xnor2_1``, 14.4
                                                 to 17.5 s and 18 to 21 s
adder                      98 s       165 s      f32f27d: the mean of ``scaft_fa_ccmos_1``,
                                                 ``scaft_fa_cpl_1`` and ``scaft_fa_xorxnor_1``
                                                 at both corners, 28 runs each. 2dc1287:
                                                 ``scaft_fa_ccmos_1`` 186 s typ and 137 s slow
                                                 (25 and 23 runs), ``scaft_fa_cpl_1`` 165 s
                                                 typ and 173 s slow (25 and 24 runs)
logic gates, all seven     115 s      none       estimate: 48 sweeps (4 for each of NAND2,
                                                 NOR2, AND2 and OR2, 10 for AOI21 and for
                                                 OAI21, 12 for MUX2) at about 2 s, the cost of
                                                 a sweep of XOR2, and 17 screening runs at
                                                 about 1 s
flip-flop                  236 s      390 s      estimate: 185 s on the earlier machine, times
                                                 2.1, and for f32f27d times 112.3 / 186
=========================  =========  =========  ==============================================

The flip-flop's setup, hold and recovery tables are an estimate, not a measurement. The plan's
figure of about 2,350 transients a corner for its constraint tables at 7 x 7, at the adder's cost
per transient scaled by 24 of 28 devices, gave 170 s a corner on the earlier machine and its
clock-to-Q arcs 15 s more. Every way of every arc is swept, so that each side state's conditional
group holds both edges, and a sweep serves the unconditional group and a conditional group alike.

The study benches took 636 s of wall time in ``spec`` in the run of f32f27d, for the three
adders, both gates and the kit's adder and gates at two corners and four temperatures, and the
carry chains of the three adders. In an earlier spec run on three shared
cores the CPL adder's 8 levels runs took 118 s and its 8 timing runs 360 s of wall time, and the
C-CMOS adder's 123 s and 379 s.

Projection of the complete plan
-------------------------------

The complete plan holds the cells of the plan's Cells section, the flip-flop, four more drives
of the inverter and buffer, three corners, every study bench at two corners and four
temperatures with the kit row, the carry-chain bench of each adder, the block with every adder
and the compressor, and every fault of the plan. Each adder is costed as the two measured ones,
and the fast corner as the typical one. The figures are those of the machine of the run of
2dc1287.

=================  ========  ==============================================================
stage              time      basis
=================  ========  ==============================================================
install            28 s      as measured
unit               300 s     167 s measured, of which about 38 s is the router, and about
                             45 s more for each of the three adders still to come
views and devices  25 s      13 s measured for twelve cells, scaled to twenty
lib                1,900 s   per corner 5 adders (825 s), XOR2 and XNOR2 (40 s), six
                             inverter-like cells (12 s), the flip-flop (390 s) and cells with
                             no arc; 1,267 s a corner, three corners, two workers
verilog            1 s
block              200 s     68 s measured with two chains, five chains and the compressor
signoff spec       1,430 s   590 s measured for two adders, the gates and the kit row, about
                             180 s for each further adder, and the carry chains (300 s)
signoff, the rest  400 s     89 s measured beside spec, scaled by the cells and corners,
                             and the faults
total              71 min    4,284 s
=================  ========  ==============================================================

The projection is 71 minutes on the machine that made it, over both the 45-minute budget and
the 60-minute limit. Characterisation is 44 % of it and the study benches 33 %. The measured
stages of the current library, 22 minutes, fit the budget. The shared router took the CPL
adder's routing out of the unit stage (136 s in the run of cac8e8e) and let the spacing fault
build again. The sweeps of conditional groups are no longer a saving, because every side state's
group needs its sweeps, so the next saving to weigh is the third corner.

Reference characterisation
--------------------------

Machines differ in ngspice speed, so every projection names the time that one reference
characterisation took on the machine that made it. The reference is ``scaft_fa_ccmos_1`` at typ
with one ngspice run at a time. The projection is then scaled by the slowest reference time on
record over its own. The table lists every machine on which a projection was made, by the run
made on it, and the machine of the latest measurement.

.. list-table::
   :header-rows: 1
   :widths: 28 16 40 16

   * - machine, by its run
     - reference time
     - how it was measured
     - projection made there
   * - ``.ci/run`` of 4422a83, 2026-12-20, the earlier machine
     - 85.9 s
     - ngspice run time in the characteriser's summary of that run, two workers on two pinned
       cores. The adder was sized at NMOS 0.55 um and PMOS 1.45 um then, so this is not the present
       reference.
     - 36 minutes
   * - ``.ci/run`` of cac8e8e, 2026-12-20
     - 196 s
     - ngspice run time in the characteriser's log of that run, two workers on two pinned cores
     - 77 minutes
   * - ``.ci/run`` of 4cf597b, 2026-12-20 (17 min 21 s, the run in the plan's section on
       continuous integration)
     - not on record
     - none. The plan scaled the 77 minutes to this run and gives about 51 minutes without
       naming its method. The ratio of this whole ``.ci/run`` to that of cac8e8e (26 min 18 s)
       gives 50.8 minutes.
     - about 51 minutes, scaled
   * - ``.ci/run`` of 2dc1287, 2026-12-20 11:15 UTC
     - 186 s
     - ngspice run time in the characteriser's log of that run, two workers on two pinned cores
     - 71 minutes
   * - ``python -m scaft.characterise`` at 748a234, 2026-12-20 14:20 UTC, a later machine
     - 126 s and 115 s
     - wall time of ``SCAFT_JOBS=1 taskset -c 7 python -m scaft.characterise scaft_fa_ccmos_1
       --corner typ --out DIR --build DIR``, twice back to back (ngspice run time 125.5 s and
       114.3 s). The load average rose from 0.02 to 3.4 during the runs, from ngspice runs of
       other work on other cores.
     - none
   * - ``.ci/run`` of 4226016, 2026-12-20 17:00 UTC, the same later machine
     - 121.5 s
     - ngspice run time in the characteriser's log of that run, two workers on two pinned cores,
       with the characteriser of that commit (the greatest-slew sweeps, 28 runs for the adder at
       typ against 25 before)
     - 54 minutes, below
   * - ``.ci/run`` of 48ec0c9, 2026-12-20 17:49 UTC, the same later machine
     - 144.3 s
     - as for 4226016, with the same characteriser and the two off-diagonal screening points
     - none
   * - ``.ci/run`` of f32f27d, 2026-12-21 02:33 UTC, this session's machine
     - 112.3 s
     - as for 4226016, with every way of every arc swept (28 runs for the adder at typ)
     - 58 minutes, below

The slowest reference time on record is 196 s, from the run of cac8e8e. The projection of the
complete plan above was made with a reference time of 186 s, so on the slowest machine on record
it comes to 4,284 s times 196 / 186, which is 4,514 s or 75 minutes, and on the machine of
748a234 to 4,284 s times 126 / 186, about 48 minutes.

Projection from the run of f32f27d
----------------------------------

The same plan projected from the measured run of f32f27d, with each adder still to come costed as
the mean of the three measured ones. The seven logic gates of the plan's Cells section were left
out of the earlier projections and are counted here:

=================  ========  ==============================================================
stage              time      basis
=================  ========  ==============================================================
install            25 s      as measured
unit               428 s     338 s measured, about 45 s for each of the two adders still to
                             come
views and devices  23 s      15 s measured for thirteen cells, scaled to twenty
lib                1,336 s   per corner five adders at 98 s of run time each, XOR2 and XNOR2
                             (32 s), six inverter-like cells (10 s), the seven logic gates
                             (115 s) and the flip-flop (236 s), from the table above; 884 s a
                             corner, three corners, two workers, and the extraction
verilog            1 s
block              200 s     77 s measured with three chains; five chains, the compressor and
                             the registered block
signoff spec       1,086 s   636 s measured for three adders, the gates, the kit row and three
                             carry chains, about 130 s for each further adder and about 95 s
                             for each further chain
signoff, the rest  400 s     82 s measured beside ``spec``, scaled by the cells and corners, and
                             the faults of the plan
total              58 min    3,499 s
=================  ========  ==============================================================

Scaled to the slowest reference time on record, the two stages that ngspice dominates (``lib``
and ``spec``, 2,422 s) grow by 196 / 112.3 to 4,227 s, and the projection to 5,304 s or
88 minutes. Scaling every stage by the same ratio would give 102 minutes. Both lie over the
45-minute budget and the 60-minute limit, and ``plan:ci:budget`` stays in ``signoff/pending``.
The reference of 196 s was taken when the adder took 25 runs at typ, against 28 now, so the ratio
overstates the slower machine by up to a tenth. The projection from the run of 4226016, without
the logic gates, was 54 minutes on its machine and 77 minutes scaled.

A reference time from one run is no bound on its machine. The two reference runs of 748a234
on one machine differ by 9 %, and the runs of 4226016 and 48ec0c9 on another by 19 %. Two later
``.ci/run`` of 39af4b2 and 748a234 on the machine of 2dc1287 have no reference time on record,
and their ``lib`` stages took 486 s and 355 s against 385 s in the run of 2dc1287.

Before and after
----------------

===============  =====================  =====================  =====================  =====================  =====================
stage            three cells            nine cells and the     nine cells, block,     twelve cells, both     twelve cells, the
                 (step 2 code)          block                  study, cheaper         adder chains, own      shared router
                                                               characteriser          CPL router
===============  =====================  =====================  =====================  =====================  =====================
install          13 s                   not run                22 s                   33 s                   28 s
unit             10 s                   38 s                   56 s                   276 s                  167 s
views            2 s                    6 s                    3 s                    7 s                    6 s
check-devices    1 s                    6 s                    2 s                    6 s                    7 s
lib              185 s                  345 s                  90 s                   427 s                  385 s
verilog          0 s                    0 s                    1 s                    0 s                    0 s
block            none                   53 s                   34 s                   85 s                   68 s
signoff          104 s                  160 s                  250 s                  744 s                  679 s
===============  =====================  =====================  =====================  =====================  =====================

The first column is a fresh clone of the commit that brought in the two-command set-up, run with
``make`` and then ``make test`` on ``taskset -c 0,1``. The second is ``make test`` in the working
tree after the block was merged, on ``taskset -c 6,7`` while other work loaded the machine, so
its ``lib`` time is long. The third is ``.ci/run`` on a fresh clone of the commit that merged the cheaper
characteriser, on the earlier machine. The fourth is ``.ci/run`` on a fresh clone of commit cac8e8e,
on two pinned cores of its machine while other work used the rest of it. A later ``.ci/run`` of
commit 2540c66, which adds only documents, a test table and pending rows to it, on the same two
cores of an otherwise idle machine, took 22 min 17 s: install 37 s, unit 260 s, views 5 s,
check-devices 5 s, lib 350 s, verilog 1 s, block 78 s and signoff 601 s. The fifth is the run
of 2dc1287 described above.
