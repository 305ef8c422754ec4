Full-adder study
================

The study measures every adder topology on its extracted netlist at the typ and slow corners and at -40, 25, 125 and 150 C, and picks the topology for the library's arithmetic. Each cell has a levels bench and a timing bench, and the kit's own cells run through the same benches as a reference. The C-CMOS adder ``scaft_fa_ccmos_1``, the CPL adder ``scaft_fa_cpl_1``, design 2 ``scaft_fa_xorxnor_1``, the library's XOR2 and XNOR2 (``scaft_xor2_1``, ``scaft_xnor2_1``) and the kit's full adder, XOR2 and XNOR2 are measured. The CPL adder's benches (``fa_cpl``) also print the levels of its eight labelled rails (``x``, ``xn``, ``xb``, ``xnb``, ``s_p``, ``s_n``, ``co_p`` and ``co_n``) in every input state, and design 2's (``fa_xorxnor``) those of its XOR and XNOR nodes (``x`` and ``xn``). The TG/pseudo-nMOS and majority adders are not built yet, and their rows stand in ``signoff/pending``.

Benches
-------

The decks ``benches/NAME_levels.sp`` and ``benches/NAME_timing.sp`` are written by ``python -m scaft.study.benches`` and committed with it. The generator reads a library cell's ports from its schematic, its function from the table of cell functions (``scaft/cells/functions.py``) and its labelled internal nodes from the text labels that its layout code draws. A kit cell's ports come from the kit's ``sg13g2_stdcell.spice`` and its function from a table in ``scaft/study/subjects.py``. A new cell therefore needs only an entry in the study's list of subjects, and no bench text of its own. ``tests/test_study_benches.py`` holds the committed decks to what the generator writes.

Every deck has the same circuit, which follows the load bench (Figure 22) of "Performance Analysis of High Speed Hybrid CMOS Full Adder Circuits for Low Voltage VLSI Design".

.. list-table::
   :header-rows: 1

   * - part
     - supply
     - use
   * - ideal ramp of 50 ps into a driver, one for each input
     - ``vdriver``
     - drives the cell's input pin
   * - a second, identical driver for each input, its output open
     - ``valone``
     - the drivers alone, taken off static current, energy and power
   * - the cell
     - ``vcell``
     - its own supply
   * - four loads on each output
     - ``vload``
     - not counted

Drivers are ``scaft_buf_1`` and loads are ``scaft_inv_1`` for the library's cells, and ``sg13g2_buf_1`` and ``sg13g2_inv_1`` for the kit's. Every supply is ``{vdd}``, so it follows the corner or the row's condition.

The input sequence is an Euler circuit over the ordered pairs of distinct input vectors, found by Hierholzer's walk from vector 0 in a fixed order. It passes once along every pair, so an adder steps through 56 transitions (57 vectors) and a two-input cell through 12. Each vector, the first included, is held for 10 ns. The plan puts the 28T adder's settling within 1 % at 1.9 ns at ss 150 C, so each step ends settled.

The levels bench takes the operating point of every input state, with the ideal sources set by ``alter``, and prints each output, each labelled node and the three counted supply currents. It then runs the sequence as a transient (Gear integration, 1 ns step) and writes the inputs and outputs with ``wrdata``. Gear is used because trapezoidal steps of 1 ns ring by about 20 mV on a settled output, which read as a swing loss of 0.66 % in a trial run of the adder at ss 150 C.

The timing bench runs the sequence alone (Gear, ``reltol=1e-4``, ``trtol=1``, 200 ps step) and writes the inputs, the outputs and the currents of ``vcell``, ``vdriver`` and ``valone``. With these settings the adder's worst delay at ss 150 C came within 0.3 % of a run at a 2 ps step (989.2 ps against 986.9 ps, in trial runs of a hand-written copy of the deck), at 13 s a run on one core.

Figures
-------

``python -m scaft.study.figures KIND NAME`` is the ``post`` of each bench. It reads the lines that the deck echoed into ``run.log`` and the waveforms that ``wrdata`` wrote in the run's folder, and prints the figures. Each current is taken as the one that its supply delivers.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - definition
   * - ``swing_loss_pct``
     - levels
     - the worst of the highest low output and VDD less the lowest high output, over the 8 input states by operating point and over the last 1 ns of every step of the sequence, as a share of VDD
   * - ``swing_loss_op_pct``, ``swing_loss_tran_pct``
     - levels
     - the same over the operating points alone and over the sequence alone
   * - ``static_na``
     - levels
     - mean over the input states, by operating point, of the current from ``vcell`` plus the current from ``vdriver``, less the current from ``valone``
   * - ``NODE_at_STATE``
     - levels
     - the level in volts of each labelled node in each input state by operating point, with the state's bits in port order (``s_n_at_011``)
   * - ``delay_ps``
     - timing
     - worst 50 % to 50 % delay, over the transitions, from the earliest switching input pin to the last crossing of an output that switches
   * - ``energy_fj``
     - timing
     - charge from ``vcell`` and ``vdriver`` less that from ``valone`` in a 5 ns window from each transition, less the settled current (the mean over the last 1 ns of the step) over that window, times VDD, averaged over the transitions
   * - ``energy_cell_fj``, ``energy_driver_fj``, ``energy_alone_fj``
     - timing
     - the same for each supply alone, so ``energy_fj`` is the first two less the third
   * - ``power_uw``
     - timing
     - mean power from ``vcell`` and ``vdriver`` less ``valone`` over the sequence from its first transition, static power included
   * - ``pdp_fj``
     - timing
     - ``power_uw`` times ``delay_ps`` (the paper's definition)
   * - ``area_um2``
     - timing
     - the sum of the LEF SIZE of the cell's macros (``lef/NAME.lef``, or the kit's ``sg13g2_stdcell.lef``), not a simulation
   * - ``chain_ps``, ``chain_ratio``
     - carry chain
     - CI0-to-CO7 delay of an extracted 8-bit carry chain in ngspice, and that delay over the same path's from OpenSTA on the adder's Liberty (see "Carry chains")

Static current, energy and power are taken over the input drivers as well as the cell's own supply, because a pass-input adder draws its static current through its inputs. A reconstruction of design 2 at A = B = 0, CI = 1 draws 13.5 uA from CI's driver and picoamperes from its own VDD (``tests/cases/review2``, case 1).

The timing post also writes ``timing_transitions.csv`` in the run's folder, with the delay, the switching output and the energy of each supply for every transition.

A timing run is void when a switching input pin does not cross VDD/2 within its step, when an output that must switch does not cross it in the right sense before the end of the 5 ns energy window, or when an output ends a step on the wrong side of VDD/2. The post then prints ``delay_ps``, ``energy_fj``, ``pdp_fj`` and ``power_uw`` as ``failed`` with the first reason, and signoff counts each of them as a figure with no value. The levels bench is a separate run, so its figures still stand. Input the post cannot trust stops it with an error and no figure. This covers a missing ``run.log``, waveform file or ``cells.spice``, a ``cells.spice`` that defines no netlist of one of the bench's cells, a garbled or unfinished line, a state or setting printed twice or not at all, a sequence other than the generator's, columns other than the subject's, a transient that ends before the sequence, and a supply other than the corner's.

At -40 and 25 C the adder's ``static_na`` is 0.02 to 0.6 pA, 2e-7 to 6e-6 of the 100 nA bar, which signoff takes for a figure printed without its prefix. The levels benches therefore list it in ``as_printed``, and its unit is held by the hand check below.

Design 2's XNOR row
-------------------

In design 2 (``scaft_fa_xorxnor_1``) the XNOR's own NMOS pass devices leave the XNOR node a
threshold below VDD at A = B = 1, and only the cross-coupled PMOS (XM7 and XM8) pulls it to the
rail. The output gates do not need that level for their function, so output swing and signoff's
``logic`` check pass with the pair removed. The rows ``fa_xorxnor_xnor_high_m40`` to
``fa_xorxnor_xnor_high_150`` therefore bound the labelled node ``xn`` at A = B = 1 and CI = 0 by
operating point (the levels bench's figure ``xn_at_110``), one row per temperature, at least
2.97 V at both corners.

The bound lies between the levels with and without the pair. On the schematic at the sweep's
widths with ideal sources (ngspice by hand, deck not kept), the node stood at the rail with the pair
(3.3 V at typ, 3.0 V at slow) and without it at 2.71 to 2.85 V at typ and 2.38 to 2.92 V at slow
from -40 to 150 C. With CI = 1 the sum gates lift it to 2.83 to 3.0 V at slow without the pair, so
the rows take CI = 0. 2.97 V is 99 % of the slow corner's supply, the share that the sizing sweep
counts as full swing, and lies 50 mV above the highest level found without the pair. On the
extracted netlist the node stood at 3.3 V at typ and 3.0 V at slow at every temperature
(``signoff run signoff/scaft.toml -j 4`` of commit f4f5b3e).

The fault ``xorxnor_cross_pair`` (``tests/faults/xorxnor_cross_pair.patch``) removes XM7 and XM8
from the schematic and the layout code. signoff builds the faulted copy with ``make gds`` (the
router then draws the cell in 21 sites in place of 27), extracts it and runs the row
``fa_xorxnor_xnor_high_m40`` alone. In the run of f4f5b3e the row failed at 2.41 V at slow and
2.74 V at typ.

Carry chains
------------

Each adder has a carry-chain bench, ``benches/NAME_chain.sp``, which ``python -m scaft.study.benches`` writes from the adder's ports and commits beside the other decks. ``tests/test_study_benches.py`` holds it to the generator. Eight extracted adders form a ripple, each CO driving the next CI. CI0 comes from the generator's 50 ps ideal ramp through ``scaft_buf_1``, and every S and CO7 drive four ``scaft_inv_1`` inputs, as in the load bench. The operands are held by ideal sources, as the characteriser holds side inputs, with A = 1 and B = 0 in even bits and A = 0 and B = 1 in odd bits. With A and B unequal in every bit each CO follows CI0 and each S is its complement. The alternation puts both of the adder's propagate states into the path, which in design 2 are its ratioed XOR and XNOR states.

CI0 rises at 5 ns and falls at 45 ns, and the transient runs to 85 ns with the timing bench's settings (Gear, ``reltol=1e-4``, ``trtol=1``, 200 ps step). The deck takes KLU as ngspice's solver, because the default one spent 29.5 s factoring the matrix of eight C-CMOS adders at -40 C against 1.8 s at 25 C (one run each), and KLU gave the same figures within 0.02 ps. The deck sets the carries low and the sums high by ``.nodeset``, because ngspice found no operating point of eight C-CMOS adders at -40 C from its own start. The deck writes CI0, every CO and every S with ``wrdata``.

``python -m scaft.study.chain NAME`` is the post. It measures from CI0 at the first adder's CI pin (the driver's output) at 50 % to the last 50 % crossing of CO7 in the same sense within the 40 ns step, for each edge. Where the run's corner, temperature and supply are those of a Liberty file of the library (typ at 3.3 V and 25 C, slow at 3.0 V and 125 C), it also times the same chain in OpenSTA and prints the ratio.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``chain_rise_ps``, ``chain_fall_ps``
     - CI0 to CO7 for CI0 rising and falling, in ngspice
   * - ``chain_ps``
     - the greater of the two
   * - ``chain_rise_slew_ps``, ``chain_fall_slew_ps``
     - CO7's 20 to 80 % slew in ngspice
   * - ``chain_sta_rise_ps``, ``chain_sta_fall_ps``, ``chain_sta_ps``
     - OpenSTA's arrival at CO7 less its arrival at the first CI, by edge, and the greater of the two
   * - ``chain_sta_rise_slew_ps``, ``chain_sta_fall_slew_ps``
     - OpenSTA's slew at CO7
   * - ``chain_ratio``
     - ``chain_ps`` over ``chain_sta_ps``
   * - ``chain_ratio_rise``, ``chain_ratio_fall``
     - each edge in ngspice over the same edge in OpenSTA

The post also writes ``chain_stages.csv`` in the run's folder, with the arrival and slew of every carry in ngspice and in OpenSTA. A chain run is void when CI0 does not cross VDD/2 in its step, when a carry does not cross VDD/2 after CI0 in CI0's sense, or when a carry or a sum ends a step on the wrong side of VDD/2. The post then prints the chain's figures and the ratios as ``failed`` with the first reason. Input that the post cannot trust stops it with an error and no figure, as for the other benches.

Timing the chain
~~~~~~~~~~~~~~~~

The post writes a Verilog netlist of the deck's chain (the driver, the eight adders and the 36 loads, with the loads' outputs open) and an OpenSTA script. The script reads the committed Liberty of the run's corner (``lib/scaft_hv_typ_3p30V_25C.lib`` at typ, ``lib/scaft_hv_slow_3p00V_125C.lib`` at slow), sets the driver's input slew to 30 ps (the ramp's 20 to 80 % time, from the Liberty's slew thresholds) and reports the worst path of each edge from the driver's input to CO7 in JSON. No wire parasitics are read. The extracted cells' own parasitics are inside the Liberty, and the bench has no wires between cells either, so both sides see pin capacitance alone.

The A and B arcs into CO are disabled with ``set_disable_timing``. OpenSTA takes each pin's slew as the greatest over every arc into it, whether or not that arc carries an arrival, so the held operands would otherwise give every carry the slew of an A or B edge with no input slew, which the bench never makes. In the CPL chain at typ that raised the carries' rise slew from 207.2 to 217.5 ps and lowered ``chain_ratio`` from 1.037 to 1.031. ``set_case_analysis`` on A and B is not used, so OpenSTA takes the slowest of the unconditional and conditional arcs of each edge, as it does for a chain in a block. With case analysis OpenSTA would disable the unconditional CI-to-CO arc wherever the held A and B make a conditional group's ``when`` true, and time each carry from the group of that state.

The ratio is taken only at typ 25 C and slow 125 C. There the post compares the Liberty's ``nom_temperature`` and ``nom_voltage`` with the run's temperature and supply and stops with an error if they differ, so a typ chain cannot be divided by a slow arrival. At the other six points it runs no OpenSTA, prints no ``chain_ratio`` and says so in a note. A missing Liberty file, a missing ``sta``, any warning or error in OpenSTA's log, a path that misses a carry, or a report that is not exactly one path also stops the post with no figure. OpenSTA's JSON report gives four significant digits, which is 1 ps or less on these chains.

Rows and goals
~~~~~~~~~~~~~~

``signoff/scaft.toml`` has three stretch rows for each adder: ``NAME_chain`` (``chain_ps`` at both corners and the four temperatures), ``NAME_chain_ratio_typ`` (typ, 25 C) and ``NAME_chain_ratio_slow`` (slow, 125 C). The goals bound ``chain_ratio`` at 1.2 for the C-CMOS and CPL adders at each corner. Design 2's two ratios have goals with no bound, which record them and fail if no run printed them.

A trial configuration of design 2's chain alone (not committed), run with ``signoff run --only spec,goals`` of signoff 1.6c, showed how signoff reads these.

- A goal names a row's figure as ``spec.ROW``. A goal on the bench figure ``fa_xorxnor_chain.chain_ratio`` failed with "this run measured no figure" and the list of the run's figures, which held only ``spec.ROW`` names.
- A row of several points gives a goal one figure. That is its greatest value under ``max``, its least under ``min``, and with no limit the value of its first point (``spec.fa_xorxnor_chain`` read 2774.8, typ at -40 C, where the row ran from 2774.8 to 5745.6 ps). A goal on a row over both corners would therefore see one corner only, so each ratio row holds one corner and has its own goal.
- A row over points where the post prints no ratio (both corners at 25 and 125 C) was reported as not measured, with 2 of 4 runs giving no value. As a stretch row it gated nothing, and a goal on it failed with "this run measured no figure".
- A post that exits with an error leaves a stretch row not applicable rather than failed. Only a goal then fails the run. This is why design 2's ratios have goals as well.

In ``signoff run signoff/scaft.toml --only spec,goals -j 4 -v`` of commit b583156 (signoff 1.6c, started 16:57 UTC, 250 s on four cores) the ``goals`` check passed its four items, with the ratios of the table below, and recorded design 2's two. The ``spec`` check stood open on the rows that ``signoff/pending`` lists.

Measured chains
~~~~~~~~~~~~~~~

The figures below come from ``signoff sim signoff/scaft.toml fa_ccmos_chain fa_cpl_chain fa_xorxnor_chain -j 4 --out /tmp/chainsim`` of commit 00916aa (signoff 1.6c, started 16:53 UTC, 78 s on four cores), on the netlists that ``signoff extract`` wrote.

.. list-table:: ``chain_ps`` (ps)
   :header-rows: 1

   * - adder
     - corner
     - -40 C
     - 25 C
     - 125 C
     - 150 C
   * - ``scaft_fa_ccmos_1``
     - typ
     - 2531.9
     - 2892.8
     - 3528.2
     - 3699.4
   * - ``scaft_fa_ccmos_1``
     - slow
     - 3227.3
     - 3673.9
     - 4440.0
     - 4642.9
   * - ``scaft_fa_cpl_1``
     - typ
     - 3396.6
     - 3915.9
     - 4833.3
     - 5080.1
   * - ``scaft_fa_cpl_1``
     - slow
     - 4306.2
     - 4951.2
     - 6064.2
     - 6358.5
   * - ``scaft_fa_xorxnor_1``
     - typ
     - 2774.8
     - 3303.5
     - 4130.2
     - 4333.4
   * - ``scaft_fa_xorxnor_1``
     - slow
     - 3847.7
     - 4516.0
     - 5511.9
     - 5745.6

The C-CMOS chain is slower on its falling edge and the CPL and design 2 chains on their rising edge, at every point. At slow the chains take 4.2 to 4.9 % longer at 150 C than at 125 C (1.046 for C-CMOS, 1.049 for CPL, 1.042 for design 2), and the slowest chain at slow 150 C is the CPL adder's, 6358.5 ps.

.. list-table:: ``chain_ratio`` at the Liberty's own points
   :header-rows: 1

   * - adder
     - point
     - ngspice rise / fall (ps)
     - OpenSTA rise / fall (ps)
     - ``chain_ratio``
     - rise / fall ratio
     - goal
   * - ``scaft_fa_ccmos_1``
     - typ 25 C
     - 2686.2 / 2892.8
     - 2715.8 / 2896.8
     - 0.999
     - 0.989 / 0.999
     - at most 1.2, met
   * - ``scaft_fa_ccmos_1``
     - slow 125 C
     - 4111.2 / 4440.0
     - 4149.0 / 4434.8
     - 1.001
     - 0.991 / 1.001
     - at most 1.2, met
   * - ``scaft_fa_cpl_1``
     - typ 25 C
     - 3915.9 / 3701.2
     - 3777.2 / 3689.1
     - 1.037
     - 1.037 / 1.003
     - at most 1.2, met
   * - ``scaft_fa_cpl_1``
     - slow 125 C
     - 6064.2 / 5833.2
     - 5820.4 / 5824.6
     - 1.041
     - 1.042 / 1.001
     - at most 1.2, met
   * - ``scaft_fa_xorxnor_1``
     - typ 25 C
     - 3303.5 / 2627.2
     - 934.6 / 908.6
     - 3.535
     - 3.535 / 2.892
     - recorded
   * - ``scaft_fa_xorxnor_1``
     - slow 125 C
     - 5511.9 / 4391.4
     - 1626.2 / 1516.2
     - 3.389
     - 3.389 / 2.896
     - recorded

STA on the Liberty of the two restoring adders times their chains within 4.2 %. The CPL adder's rising chain is the one it understates, by 3.7 % (typ) and 4.2 % (slow). STA's slews fall short of ngspice's by up to 12 % for the C-CMOS carries and by 11 to 28 % for the CPL carries (CPL fall at typ, 221 against 307 ps). The cause of the short slews was not looked into. The delays still agree within 4.2 %. STA understates design 2's chain 3.4 to 3.5 times on the rising edge and 2.9 times on the falling edge, so its Liberty cannot time a ripple of it.

The figures above were measured before the CPL and design 2 adders were rerouted to keep their
pins' landings clear of other nets' Metal2 and of their own Via1 (cells page, Pin access). In the
fresh-clone ``.ci/run`` of commit 48ec0c9, the run that the study table names, the C-CMOS chains gave
the same figures, the design 2 chains 2782.5 to 4346.9 ps at typ and 3856.1 to 5762.2 ps at slow
(within 0.3 % of the table), and the CPL chains 3030.0 to 4544.5 ps at typ and 3815.4 to 5654.8 ps at
slow, 11 % less than above. ``chain_ratio`` was 0.999 (typ) and 1.001 (slow) for the C-CMOS adder,
1.048 and 1.034 for the CPL adder, and 3.50 and 3.35 for design 2, and the ``goals`` check passed
its four items. The slowest chain at slow 150 C is then design 2's, 5762.2 ps, before the CPL
adder's, 5654.8 ps.

Design 2 against the second review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second review's case 2 ran a schematic reconstruction of design 2 in an 8-bit chain against its own one-adder ramp tables chained in Python. The extracted adder at the sweep's widths, against OpenSTA on its Liberty, gives a larger ratio at both corners.

.. list-table::
   :header-rows: 1

   * - figure
     - case 2, typ rise
     - this bench, typ rise
     - case 2, slow rise
     - this bench, slow rise
   * - chain, CI0 to CO7
     - 2332 ps
     - 3303.5 ps
     - 3953 ps
     - 5511.9 ps
   * - table chain (case 2) or OpenSTA
     - 825 ps
     - 934.6 ps
     - 1608 ps
     - 1626.2 ps
   * - ratio
     - 2.83
     - 3.53
     - 2.46
     - 3.39
   * - CO7 slew, chain
     - 3426 ps
     - 4693 ps
     - 5397 ps
     - 7504 ps
   * - CO7 slew, table chain or OpenSTA
     - 842 ps
     - 612 ps
     - 1252 ps
     - 1001 ps

On the falling edge the ratios are 2.62 and 2.52 in case 2 against 2.89 and 2.90 here. Per bit, the extracted chain at typ (rise) adds 172, 333, 531, 445, 497, 404, 497 and 424 ps, and OpenSTA 78, 94, 99, 104, 108, 111, 112 and 230 ps (the last into the four loads). In case 2 the increments shrank along the chain (361 to 146 ps). Here they stay between 400 and 530 ps from the third bit on, while each carry's slew in ngspice grows to 4.7 ns (typ) and 7.5 ns (slow), past the Liberty's 2.5 ns slew axis. OpenSTA's carry slews stay at 0.14 to 0.61 ns (typ) and 0.22 to 1.0 ns (slow).

Checks of the chain figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_study_hand.py`` compares both sides with an independent computation, and ``tests/test_study_chain.py`` tests the post on synthetic runs (the greater edge in either order, void runs just past each limit, every missing or garbled input, and the refusal of the other corner's Liberty). The values below were printed by the tests' cases, run by hand with the same code.

.. list-table::
   :header-rows: 1

   * - figure
     - against
     - bound
     - values
   * - ``chain_rise_ps``, ``chain_fall_ps``, ``chain_ps``
     - the C-CMOS adder's chain on schematics at typ 25 C against the same chain built stage by stage (``tests/cases/study/chain_first.sp``, ``chain_stage.sp`` and ``chain_last.sp``). Each stage is loaded by the two stages after it (the last by four inverters) and driven by an ideal ramp whose 20 to 80 % time is the CO slew of the stage before it in its own deck, the first through the driver. The stages' 50 % delays are summed, from runs at a 5 ps step with trapezoidal integration.
     - 3 %
     - rise 2510.8 ps against 2459.6 ps, fall 2708.0 ps against 2668.8 ps
   * - ``chain_sta_*``
     - every carry's arrival and CO7's slew against a walk of the Liberty's tables in Python (bilinear and extrapolated past the axes, each stage's load from its pins' rise or fall capacitance, the greatest delay and slew over the CI arcs of the edge), for the three adders at both corners
     - 0.5 %
     - every carry's arrival and CO7's slew within 0.1 % (0.027 to 0.098 % at worst)

A swapped edge would fail the first check, because the chain's rising edge lies 5.9 % below the falling edge stage by stage, and its falling edge 10.1 % above the rising one. In the second check every adder has a carry whose rising and falling arrivals differ by more than the bound. A factor of 2 would fail both. The second check also failed before the A and B arcs were cut, by up to 2 % in design 2, because the hand walk takes the CI arcs alone.

Cost of the chains
~~~~~~~~~~~~~~~~~~

One run of each chain bench outside signoff, on the decks of commit 00916aa (ngspice on the extracted netlists, then the post, each run pinned to one core with four at once on cores 2 to 5), took these times in seconds. The post's own work took under 1 s, OpenSTA included, apart from starting Python.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - -40 C
     - 25 C
     - 125 C
     - 150 C
   * - ``fa_ccmos_chain``
     - typ
     - 15.1
     - 12.4
     - 11.9
     - 12.0
   * - ``fa_ccmos_chain``
     - slow
     - 14.1
     - 16.6
     - 14.2
     - 12.6
   * - ``fa_cpl_chain``
     - typ
     - 16.5
     - 15.9
     - 15.9
     - 12.8
   * - ``fa_cpl_chain``
     - slow
     - 16.7
     - 16.6
     - 15.4
     - 14.5
   * - ``fa_xorxnor_chain``
     - typ
     - 6.5
     - 6.4
     - 6.4
     - 6.2
   * - ``fa_xorxnor_chain``
     - slow
     - 6.5
     - 6.8
     - 6.3
     - 5.7

The three benches come to 284 s of one core at the 24 points. The machine was shared with other work, and repeated runs of one point differed by about 1 s. With ngspice's default solver the C-CMOS and CPL chains took 32 to 40 s each at -40 C, and the three benches 325 s. The unit tests of the chain add about 80 s of one core (``tests/test_study_chain.py`` about 20 s, the stage-by-stage check about 55 s, the OpenSTA walk about 3 s, one run each with pytest).

Stretch rows and the kit's corners
----------------------------------

signoff runs only the benches that a ``[[spec]]`` row names. The locked swing and static rows run the levels benches of the C-CMOS adder, XOR2 and XNOR2. Their timing figures, and every figure of the kit's cells, have stretch rows in ``signoff/scaft.toml``. These are measured and printed and gate nothing.

The kit's cells run at the kit's own supplies. Their rows name one corner each and set ``vdd`` by their ``at`` key, as the following table shows, and each runs at -40, 25, 125 and 150 C. signoff's header loads the ``mos_tt`` or ``mos_ss`` section of both ``cornerMOSlv.lib`` and ``cornerMOShv.lib``, so the kit's thin-oxide devices take the process of the corner.

.. list-table::
   :header-rows: 1

   * - kit corner
     - configuration corner
     - models
     - VDD
   * - typical
     - ``typ``
     - ``cornerMOSlv.lib`` ``mos_tt``
     - 1.20 V
   * - slow
     - ``slow``
     - ``cornerMOSlv.lib`` ``mos_ss``
     - 1.08 V

A ``command`` bench with ``no_corners`` would have needed a second runner of its own. Rows at the kit's supplies run the very decks and post that the library's cells use.

The kit's full adder is ``kit_fa``, a subcircuit in the deck that joins two ``sg13g2_xor2_1`` (``p = A ^ B`` and ``S = p ^ CI``), one ``sg13g2_a22oi_1`` (``co_n = !(A B + CI p)``) and one ``sg13g2_inv_1`` (``CO``). Its labelled nodes are ``p`` and ``co_n``, and its area is 45.36 um\ :sup:`2`. signoff extracts every kit cell that a bench instantiates from the kit's GDS, as it extracts the library's cells. ``signoff extract signoff/scaft.toml sg13g2_xor2_1`` writes the same netlist into ``build/extracted/`` for a run by hand. Kit cells are only instantiated by name, and nothing of the kit is copied into the library or committed.

Runs by hand
------------

``python -m scaft.study.run KIND NAME --corner typ --temp 25`` runs a bench outside signoff in its own folder under ``build/study/runs``. It takes the netlists that ``signoff extract`` wrote into ``build/extracted`` (or, with ``--extracted ''``, the schematics and the kit's netlist), adds the models of the corner, runs ngspice and prints the same figures. The corners ``kit_typ`` and ``kit_slow`` give the kit's supplies. The unit tests use it on schematics.

Hand checks
-----------

Each figure that signoff does not simulate again is compared once with a hand calculation or a second simulation, in ``tests/test_study_hand.py``. The bounds are those of the tests. The values were printed by one run of the tests' cases by hand, with the same code, on the schematics at typ 25 C.

.. list-table::
   :header-rows: 1

   * - figure
     - against
     - bound
     - values
   * - ``static_na``
     - a separate operating point (``tests/cases/study/static_leaky.sp``) of an inverter with 1 MOhm on its output and 2 MOhm on its input, and VDD / R by hand
     - 1 %, and 2 % by hand
     - 2468.7 nA, against 2469.9 nA and 2475 nA by hand
   * - ``swing_loss_pct``
     - the level of Y of the same inverter in the same separate operating point
     - 1 %
     - 0.3071 %, against 0.3070 %
   * - ``NODE_at_STATE``
     - ``s_n`` of the adder as the complement of S, worked from the inputs
     - 1 % of VDD
     - every state
   * - ``energy_fj``
     - C V\ :sup:`2` / 2 per transition of an inverter into 1 pF, with a 40 ns step and a 30 ns window
     - 10 %
     - 5687 fJ, against 5445 fJ
   * - ``energy_fj``
     - a hand-written deck (``tests/cases/study/energy_buf.sp``) of ``scaft_buf_1`` through a driver of its own, integrated by ``.meas`` with and without the driver alone
     - 3 %
     - 195.5 fJ, against 195.9 fJ with the subtraction and 249.6 fJ without it
   * - ``delay_ps``
     - a ``.meas`` of one A edge of the adder with B = CI = 0 at a 5 ps step (``tests/cases/study/delay_adder.sp``)
     - 2 %
     - A rise 382.2 ps against 382.5 ps, A fall 461.8 ps against 461.0 ps, on the adder at 0.50/1.37 um
   * - ``pdp_fj``
     - C V\ :sup:`2` over two steps for the inverter into 1 pF, times the bench's delay
     - 10 %
     - 142.2 uW against 136.1 uW by hand
   * - ``area_um2``
     - 27 sites of 0.48 x 3.78 um for the adder, and 45.36 um\ :sup:`2` for the kit's adder
     - exact
     - 48.9888 um\ :sup:`2` and 45.36 um\ :sup:`2`

Each test also shows that its bound refuses what a factor of 2, a swapped edge or a left-out driver would give. The reductions themselves (the pick of the worst delay and of the worst swing in either order, a known synthetic run, the void cases and every garbled input) are tested in ``tests/test_study_figures.py``.

Fault
-----

The fault ``nonswitching_output`` (``tests/faults/nonswitching_output.patch``) ties the gates of the adder's S output inverter to VSS in its schematic, so that S stays at VDD. It is caught by the own test ``tests/test_study_hand.py::test_the_adder_gives_figures_from_both_benches``, which runs both benches on the adder's schematic. In the faulted copy the test fails with ``the timing run is void, while the levels run gave its figures`` (the levels run gave a swing loss of 100 %), and signoff's ``says`` asks for that sentence.

A signoff ``fails = "spec:ROW"`` was not used, for two reasons. The specification bounds no delay, and the timing rows are stretch rows, which a fault cannot fail. A delay row of the project's own would add a bound that the specification does not have. A failing row also cannot tell a void run from a measured miss, so it could not show that the levels run still gives its figures. The own test checks both halves in one run.

Cost
----

The benches run only inside signoff's ``spec`` check. One run of each bench by hand (``python -m scaft.study.run``, pinned to one core with ``taskset``) on the extracted netlists at ss 150 C took these times.

.. list-table::
   :header-rows: 1

   * - bench
     - levels (s)
     - timing (s)
   * - ``fa_ccmos``
     - 3.7
     - 13.5
   * - ``kit_fa``
     - 3.7
     - 9.2
   * - ``kit_xor2``, ``kit_xnor2``
     - 0.7
     - 1.1
   * - ``xor2``
     - 0.9
     - 2.0
   * - ``xnor2``
     - 0.9
     - 2.2

Each bench runs at 8 points (two corners and four temperatures), about 320 s of one core for all of them. The whole ``signoff run signoff/scaft.toml -j 2`` (signoff 1.6c, the run that the table below names) took 359 s on the shared machine, not pinned to its cores, of which the ``spec`` check took 271 s and the ``faults`` check 86 s. Alone, ``--only spec -j 2`` took 166 s on the same tree. Before XOR2 and XNOR2 were added, ``taskset -c 4,5 signoff run signoff/scaft.toml --only spec,faults -j 2`` took 4 min 50 s on two cores, of which the ``spec`` check took 207 s and the ``faults`` check 82 s, and ``make unit`` on two cores (``taskset -c 2,3``) ran 403 tests in 65 s, of which the study's hand checks took about 50 s.

Results
-------

``make study`` writes the table below from signoff's report of the last run (``build/signoff/scaft/report.json`` and ``spec/values.csv`` beside it), and draws its figures into ``build/study``. Each page holds one corner, with one panel for each of swing loss, static current, delay, energy, PDP and ``chain_ps`` against temperature. Every adder of the study's list of subjects has a line in each panel, and so has the kit's adder at its own supply (``adders_typ.png`` and ``adders_slow.png``). XOR2, XNOR2 and the kit's XOR2 and XNOR2 have pages of the same kind without the chain (``others_typ.png`` and ``others_slow.png``). Swing loss, static current, energy and PDP are drawn on a log scale, because the topologies lie decades apart, and the limits of the locked rows are drawn as dotted lines. A figure that the report does not hold at a point is named in its panel and leaves a break in its line, so it is never drawn as zero. In the table a figure outside its row's limit is marked as a miss, and a row that failed with no value is listed under the table. The kit's rows give its supply in the VDD column. The table's first lines name the run by signoff's version, the date of its report, the commit, the checks run, the verdict and a digest of the inputs, and name no file. signoff's report holds no commit, so the commit is the one checked out when ``make study`` runs, unless ``--commit`` names the commit of the run that wrote the report.

.. include:: study_table.rst

The table ends with the standing of the library's adders, which ``make study`` also prints. An adder meets a row when signoff passed the row and none of its values lies past the row's limit, so a row that gave no value, or that the report does not hold, counts as missed. The locked swing and static rows and the design's own rows (design 2's XNOR rows) count, and stretch rows, which have no limit, do not. Among the adders that meet every row, the one with the least PDP stands first. Each adder's PDP is taken as the greatest over both corners and the four temperatures, and an adder with no PDP at one of those eight points is not ranked. The kit's adder is a reference and not a candidate.

In the run that the table names, the C-CMOS and CPL adders met all eight of their rows at both corners and their chain-ratio goals, and the C-CMOS adder has the least PDP, 32.2 fJ at its greatest (typ, 150 C) against 76.7 fJ for the CPL adder (slow, 150 C). Design 2 met its four XNOR rows and its swing row at -40 C, and missed seven of its twelve rows, its swing rows at 25, 125 and 150 C and its static rows at every temperature. Its greatest PDP was 238.0 fJ. The TG/pseudo-nMOS and majority adders are not built, so their rows gave no value and they do not stand. This standing is not yet the study's pick, because two topologies are missing.

The CPL adder was measured in the same run, on the netlist that ``signoff extract`` wrote for its 49-site layout from the shared router at the sizing sweep's widths. Every locked swing and static row of the CPL adder was met at both corners. It lost at most 4.1e-5 % of its swing and drew at most 1.60 nA (typ, 150 C). Its worst delay was 1292 ps at typ and 1646 ps at slow (both at 150 C), its energy 453 to 586 fJ a transition and its PDP 48 to 77 fJ, on 88.91 um\ :sup:`2`. Against the C-CMOS adder in the same run it takes 1.6 times the delay, 1.5 times the energy and 2.3 to 2.4 times the PDP, on 1.8 times the area. In the run of 2dc1287, before the router kept the pins' landings clear, it took 1305 ps and 1667 ps at 150 C. Its earlier 45-site layout, measured in the same way on a fresh clone of commit 8ac8b2e, took 1270 ps and 1616 ps at 150 C, so the layout on the tracks costs 4 % of delay at the cell's own pins.

The sweep's pick, 0.40 um inverter PMOS where the first drawing had 0.60 um, lies 1.6 % below the first drawing's energy-delay product on the schematic, but on the extracted netlist it is slower. An earlier spec run of the first drawing (signoff 1.6c, 06:23 UTC, not committed) gave 1164 ps at typ and 1488 ps at slow at 150 C with the same energy within 0.3 %, so the pick costs about 9 % of delay once the cell's wiring is extracted. The sweep runs on schematics and does not see that wiring. The pick stands, because the sizing rule of the library takes the sweep's least product.

Design 2 was measured in the whole ``signoff run signoff/scaft.toml`` of ``.ci/run`` on a fresh
clone of commit 48ec0c9 (signoff 1.6c, the run of 17:49 UTC that the table names), on the netlist
that ``signoff extract`` wrote for its 27-site layout at the sizing sweep's widths. It met its swing
rows only at -40 C. It lost 9.53 % (typ) and 9.71 % (slow) of VDD at -40 C, and 10.06 %, 11.14 %
and 11.37 % at typ (9.79 %, 10.05 % and 10.14 % at slow) at 25, 125 and 150 C, always at S with
A = 1, B = 0 and CI = 0, where the ratioed XOR node stands at 2.97 to 2.99 V (typ) and 2.70 to
2.71 V (slow) and the transmission gates pass it on. Its mean static current over the states was
46.2 to 66.2 uA at typ and 32.1 to 45.2 uA at slow, 320 to 660 times the 100 nA row, because the
ratioed XOR and XNOR states conduct from VDD and through the input drivers by construction. These
seven misses stand in ``signoff/pending``. Its worst delay was 884 to 1249 ps at typ and 1164 to
1622 ps at slow, its energy 296 to 376 fJ a transition and its PDP 195 to 238 fJ, on
48.99 um\ :sup:`2`. Against the C-CMOS adder in the same run it takes 1.54 to 1.73 times the delay
at every point, 0.95 to 0.98 times the energy a transition, and 6.6 to 11.1 times the PDP, because
its static current flows through the whole step. Its XOR node at A = B = 0 stood at 0.78 to
0.91 V (typ) and 0.60 to 0.89 V (slow), 20 to 30 % of VDD, which the output gates do not restore
either. The figures of the runs of f4f5b3e and 4226016, before the router kept the pins' landings
clear, were up to 8 % lower in delay, energy and PDP, and the same in swing and static current.

In that run every locked swing and static row of the C-CMOS adder, XOR2 and XNOR2 was met at both corners, and ``signoff/pending`` holds none of them. The adder, now at the sizing sweep's widths of 0.50/1.37 um, lost at most 3.5e-5 % of its swing and drew at most 1.03 nA (typ, 150 C). Its worst delay was 1004 ps (slow, 150 C), its energy 302 to 397 fJ a transition and its PDP 20 to 32 fJ. The kit's adder at its own 1.20 V and 1.08 V took at most 442 ps, 31 to 41 fJ and 1.1 to 1.4 fJ, on 45.36 um\ :sup:`2` against the adder's 48.99 um\ :sup:`2`, and drew up to 38 nA at 150 C. XOR2 lost at most 0.0036 % of its swing and drew at most 0.62 nA. Its worst delay was 542 ps, its energy 157 to 203 fJ and its PDP 5.8 to 9.0 fJ on 25.40 um\ :sup:`2`, against at most 207 ps, 12 to 16 fJ, 0.20 to 0.26 fJ and up to 12.3 nA for the kit's ``sg13g2_xor2_1`` at its own supplies on 14.52 um\ :sup:`2`. XNOR2 lost at most 0.0036 % and drew at most 0.66 nA, with a worst delay of 598 ps, 165 to 213 fJ and a PDP of 6.9 to 10.5 fJ, against at most 179 ps, 12 to 16 fJ, 0.17 to 0.23 fJ and up to 12.8 nA for ``sg13g2_xnor2_1``. The adder's static current at slow 25 C, 0.036 nA, comes almost wholly from one state (A = B = CI = 1), where the operating point after gmin stepping reads 222 pA from the cell against about 0.1 pA in the other states and at the other temperatures, so that figure is a residue of the solver and not a leakage. Figures at 150 C lie beyond the temperature at which the kit's slow corner is specified, so they are model extrapolation.

Release
-------

The winner is the topology with the least ``pdp_fj`` among those that meet every row of the specification. Every released adder must also have ``chain_ratio`` of at most 1.2, bounded by a goal. A topology whose outputs are driven through transmission gates with no restoring stage of its own (design 2) stays in the study with its published stage and is not released, because STA on its Liberty understates a chain of such adders, by a factor of 3.53 at typ 25 C and 3.39 at slow 125 C in the chain bench (see Carry chains), as a reconstruction had shown before (``tests/cases/review2``, case 2). A buffered variant is not a way out, because its first inverter draws 11.6 to 49.3 uA from the degraded XOR level (``tests/cases/plan_review``, finding R1).

The release is cut after the last build step, once ``signoff/pending`` is empty. The locked 100 nA static rows of the TG/pseudo-nMOS adder and of design 2 cannot be met, so no release is possible until the specification's owner settles those rows.
