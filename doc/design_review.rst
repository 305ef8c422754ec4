Design review
=============

The plan of the library was reviewed before any design work, and a second review of the plan followed. This page keeps the findings with the project's own status. Each finding has a failing case, a severity, the fix taken (or the reason for none) and the test or run that covers it. Where the part is not built yet, the row of ``signoff/pending`` that holds it open is named instead.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Design 2 without its cross-coupled PMOS still passes output swing and logic. The pair restores only the XNOR high at A = B = 1 (3.0 V with it, 2.15 V without, ss 125 C).
     - high
     - The XOR, XNOR and restoring nodes of every adder are labelled in the top cell, and design 2 gets a row on the XNOR high at A = B = 1.
     - ``plan:fault:xorxnor_cross_pair`` and ``plan:cell:scaft_fa_xorxnor_1``
   * - 2
     - A degraded level that drives an inverter leaves its output at full swing, and shows only as 4 to 5 uA of static current.
     - high
     - The locked limits hold static supply current (100 nA) beside output swing for every adder, XOR2 and XNOR2.
     - the locked ``static`` rows, which ``fa_ccmos_levels`` runs for the C-CMOS adder (cell and input drivers, drivers alone taken off), the hand check ``test_static_current_against_a_separate_operating_point_and_by_hand``, and ``scaft:spec:*`` for the cells not built yet
   * - 3
     - One swing row over four temperatures hides a second miss, and a delay that never crosses 50 % voids the swing figure too.
     - medium
     - One row per temperature, and separate levels and timing benches.
     - the locked rows, one for each temperature, the separate benches ``fa_ccmos_levels`` and ``fa_ccmos_timing``, and the fault ``nonswitching_output``
   * - 4
     - ``tapcell -distance 35`` gives taps 70 um apart in each row and breaks LU.a and LU.b (20 um).
     - high
     - ``scaft_tap_1`` is also the endcap, and the flow places taps with ``-distance 15``.
     - routed DRC of the test block (signoff's ``routed``, LU.a and LU.b among the rules run), and the tap check of ``make block``
   * - 5
     - Leakage read at the end of a transient rings from +67 pA to -1.88 nA, against -3 fA to -125 pA by operating point.
     - medium
     - Static current and Liberty leakage come from an operating point for each input state.
     - the characteriser's unit test that compares one leakage state with a separate ``.op``, and for the study ``fa_ccmos_levels`` (``static_na`` by operating point) with the hand check ``test_static_current_against_a_separate_operating_point_and_by_hand``
   * - 6
     - Energy from the adder's own supply alone makes pass-input topologies look cheap (141 uA from the A driver against 31 uA from VDD in a design 2 state).
     - high
     - Energy includes the input drivers' supply, for the kit row too.
     - ``fa_ccmos_timing`` and the kit's timing benches, and the hand check ``test_energy_of_a_driven_buffer_with_and_without_the_drivers_alone``
   * - 7
     - A hand check of C V\ :sup:`2` per transition misses a factor of 2, because the supply gives C V\ :sup:`2` / 2 per input change.
     - medium
     - The check is C V\ :sup:`2` / 2 per transition, within 10 %.
     - the characteriser's energy test on an inverter into a known capacitor, and the study's hand check ``test_energy_of_an_inverter_into_one_picofarad_is_c_v2_over_2``
   * - 8
     - A pseudo-nMOS low output draws 41 uA, so energy over a 10 ns step scales with the step.
     - medium
     - Energy in a fixed window after each transition less the settled static current, static current reported apart, PDP as the paper defines it.
     - ``fa_ccmos_timing`` (``energy_fj`` in a 5 ns window less the settled current, ``pdp_fj``), ``fa_ccmos_levels`` (``static_na``), and the tests ``test_timing_figures_of_a_known_run`` and ``test_pdp_of_an_inverter_into_one_picofarad_is_power_times_delay_by_hand``
   * - 9
     - ORFS synthesis of rca8 aborts in ABC with a library of no AND, NAND, OR or NOR, and the routed check fails a row cell with no instance.
     - high
     - The block is a structural netlist run with ``SYNTH_NETLIST_FILES``, and every row cell has an instance with a function.
     - signoff's ``routed`` on the test block, and ``tests/test_rca8.py``, which runs the block's bench and holds every row cell with a function to an instance
   * - 10
     - Design 2 cannot have 16 devices and a static output inverter.
     - medium
     - Each adder keeps its published output stage.
     - the device count in ``lvs`` once ``scaft_fa_xorxnor_1`` exists
   * - 11
     - Every side state on the full grid costs about 40 CPU minutes, and ngspice runs two threads unless told otherwise.
     - high
     - Side states are screened at three grid points and only the slowest is swept, one run measures every output, and each deck sets ``num_threads=1``. Sweeps reuse the screening points and start from the leakage run's operating points, and tolerances follow the load.
     - ``tests/test_threads.py`` and the test session's refusal of any deck without ``set num_threads=1``, and the ``.ci/run`` on two cores that ``doc/ci.rst`` names (characterisation 90 s for nine cells at both corners)
   * - 12
     - PMOS capacitors in PMajFA1 need an NWell island 1.80 um (NW.b1) from every other well, which the row cannot hold.
     - medium
     - NMOS capacitors in the shared PWell, with power-up at both levels and drift at 150 C reported.
     - ``plan:cell:scaft_fa_majority_1`` and ``plan:study:majority_start``

Second review of the plan
-------------------------

A second review found five cases by reading the plan and the specification. Cases 1 to 4 were each run as the shortest ngspice simulation that would show them, on schematics, with reconstructions of design 2 and of the pseudo-nMOS stage where those cells are not drawn yet. The decks and their report are in ``tests/cases/review2/`` (run from that folder as ``PDK=ihp-sg13g2 ngspice -b caseN.sp`` beside the kit's ``.spiceinit``). Figures below come from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Design 2 at A = B = 0, CI = 1 passes 13.5 uA (typ, reconstructed, XOR at 0.90 V) from CI's driver through the carry gates into A's driver, and 30 to 44 uA with the XOR node forced to the plan's 1.1 to 1.24 V, while the cell's VDD carries picoamperes. Read on the cell's supply alone, ``static_na`` and ``pdp_fj`` leave out 26 to 37 % of the static power at typ. The case holds in part, because the ratioed XOR and XNOR states of the reconstruction also draw 71 to 87 uA from the cell's own VDD, so its 100 nA row fails either way.
     - high
     - ``static_na`` and ``pdp_fj`` are taken over the cell's supply and its input drivers' supplies, less the drivers' own current with the cell disconnected, as ``energy_fj`` is. The definitions are written in the study page.
     - ``fa_ccmos_levels`` and ``fa_ccmos_timing`` for the C-CMOS adder, and the levels and timing benches of design 2 when it is drawn (``plan:cell:scaft_fa_xorxnor_1``)
   * - 2
     - Eight reconstructed design 2 adders in a carry chain with A != B in every bit take 2332 ps (typ rise) from CI0 to CO7, 3.2 times eight single-stage delays and 2.8 times the table chain with slew propagation that STA would compute. CO7's slew (3.4 ns) lies beyond the 2.5 ns slew axis. The case holds.
     - high
     - The study keeps each adder's published output stage, and adds an extracted 8-bit carry chain of each adder in ngspice against OpenSTA on its Liberty. An adder whose outputs are not restored by a stage of its own is released only with output buffers, as a separate cell, and the rca8 block states that its design 2 chain is timed optimistically until then.
     - ``plan:study:carry_chain``
   * - 3
     - The reconstructed pseudo-nMOS carry stage draws 41.1 uA with its output low at typ 25 C, and its output is low in four states of eight, so the mean is 20.6 uA (14.3 to 25.7 uA from -40 to 150 C) against the locked 100 nA. Its static rows can never pass, and design 2's fail as well (case 1). The plan keeps such misses in ``signoff/pending`` and cuts no release while that list holds a row, so no release can ever be cut. Rows of steps not yet built also block any release cut before the last step. The case holds.
     - high
     - The release is moved after the last build step. The conflict between the locked static rows of the TG/pseudo-nMOS adder and design 2 and the release rule can only be settled by the specification's owner, so it stays open.
     - ``plan:release:static_rows``, open
   * - 4
     - In the 28T mirror adder (schematic, 0.8/1.6 um devices, 20 fF), A rising with B = CI = 0 moves S in 262 ps at typ, and the slowest A-to-S rise (B = 0, CI = 1) takes 549 ps. Liberty with only the slowest side state overstates the shortest arc by 287 ps (typ) and 453 ps (slow), which makes a hold check optimistic. The case holds.
     - medium
     - The characteriser also sweeps the fastest side state of every arc that has more than one, and writes it as a conditional timing group beside the slowest default arc. OpenSTA then takes the least delay from it.
     - see the characterisation page and the fault ``slowest_only_arcs``
   * - 5
     - The first release was budgeted at 56 of 60 minutes on 2 cores. The fast corner, two more adders, the compressor, drives and the flip-flop add sweeps, benches and checks beyond that. ``.ci/run`` on a fresh clone limited to two cores took 6 min 10 s with the three cells of step 1 (install 16 s, unit tests 13 s, views 5 s, characterisation 230 s, signoff 105 s). The adder alone takes 40 of the 44 sweeps, so three adders with XOR2 and XNOR2 come to about 13 minutes of characterisation, and five adders at three corners to about 33 minutes before any bench or routed check. The case holds.
     - medium
     - The characteriser costs 0.38 of the step-2 code's Newton iterations for the adder, with every table within 0.85 % of before. Faults build and test only what they need. A projection of the complete plan from measured per-cell costs comes to 36 minutes on two cores.
     - the side-by-side run on the characterisation page, and the ``.ci/run`` and projection of ``doc/ci.rst``

Changes to the plan
-------------------

The cases above led to six changes to the plan, listed in ``tests/cases/plan_review/plan_changes.md``: conditional arcs for the fastest side state, static current and PDP over the input drivers, an 8-bit carry-chain figure, the release after the last build step, the tap's implant inside its cell box, and the first sizing of the C-CMOS adder. One reviewer, given only the requirements and the amended plan, hunted faults in it with short simulations on schematics (decks in ``tests/cases/plan_review/``). Its five findings follow, with the fix taken.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A buffered variant of design 2 restores S to full swing, but its first inverter sees the XOR low of 1.10 to 1.24 V at A = B = 0 and draws 11.6 to 49.3 uA (``degraded_in.sp``, ss, -40 to 150 C). The variant would pass logic and swing with microamperes of static current, and no locked row names it.
     - high
     - The buffered variant is dropped. Design 2 stays in the study with its published stage and is not released. ``chain_ratio`` is bounded (at most 1.2) by a goal for every released adder once the carry-chain bench exists.
     - the study page, and ``plan:study:carry_chain``
   * - R2
     - Fastest-state sweeps add about 56 full sweeps a corner, so the first release's CI grows from 56 to 61 to 66 minutes on 2 cores. A release after step 11 with three corners and five adders needs 80 to 110 minutes.
     - high
     - The CI budget is redone from the stage times that ``make test`` prints (see the characterisation page).
     - the stage times of ``.ci/run`` and the projection of ``doc/ci.rst``
   * - R3
     - One fastest side state per arc is optimistic for non-unate arcs. In the 28T adder (A to S, ss, 0.3 ns slew) the fastest S rise is at (B, CI) = (0, 0) and the fastest S fall at (1, 1), and OpenSTA with one ``when`` group gives an S-fall minimum 221 ps (41 %) too high (``sidestates.sp``, ``sta/``).
     - medium
     - The fastest side state is taken separately for each output edge of an arc, and a ``when`` group is written for each distinct state found.
     - the unit test ``test_adder_fastest_side_state_against_one_transition``, and the fault ``slowest_only_arcs``
   * - R4
     - With the locked static rows binding for the TG/pseudo-nMOS adder and design 2, no release can ever be cut, and the study page still promised one.
     - medium
     - The conflict goes to the specification's owner, with the proposal that rows of topologies that are not released become stretch rows or carry out-of-reach records. Until then no release is possible, and the pending list says so.
     - ``plan:release:static_rows``
   * - R5
     - ``energy_fj`` counted the drivers' own energy while ``static_na`` and ``pdp_fj`` subtract it: 317.7 fJ against 264.2 fJ for one A edge of the 28T adder (``energy_drv.sp``, tt).
     - low
     - ``energy_fj`` subtracts the drivers-alone run too, and its hand check adds a driven case (a buffer into a known capacitor, with and without the subtraction).
     - ``fa_ccmos_timing`` (``energy_alone_fj`` is printed beside ``energy_fj``), and the hand check ``test_energy_of_a_driven_buffer_with_and_without_the_drivers_alone``

Review of the plan's changes after step 2
-----------------------------------------

The plan's own review of its changes after step 2 gave three findings (13 to 15 in its numbering). They are kept here with the project's status.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 13
     - From the measured figures, five adders at half cost and three corners, the small cells, signoff's other checks, faults, the block and the timing benches come to 49 minutes before the flip-flop's constraint tables, against a 45-minute budget.
     - high
     - Half cost is the bar for characterisation and a quarter the aim. The projection counts three corners, the flip-flop and every bench.
     - the projection of ``doc/ci.rst`` (36 minutes, from the ``.ci/run`` that it names), and the side-by-side characterisation run on the characterisation page
   * - 14
     - ``tapcell`` places taps every 30 sites in the first and last rows, so only 28 sites lie free between them, and a 42-site CPL adder fails detailed placement there.
     - medium
     - ``tapcell`` is replaced by the platform's own ``tapcell.tcl``. Every row, first and last included, has a tap at each end and the fewest inner taps that keep every point within 15 um of one, spread so that the free runs differ by one site at most, and the script stops if a run would be no longer than the widest row cell. The block's rows are 130 sites with two runs of 62 sites, and ``block/rca8/edge_rows.tcl`` fixes one CPL adder in the first row and one in the last before placement.
     - ``tests/test_floorplan.py``, which runs ``tapcell.tcl`` and ``edge_rows.tcl`` in OpenROAD on the block's netlist and core and holds every run above the CPL adder and every point within 15 um, and runs ``tapcell.tcl`` on rows just inside and past each limit. The tap and edge-row check of ``make block`` reads the final DEF, and in the runs named in "Test block rca8" (section Results) the routed block held a CPL adder in its first and last rows and ``routed`` passed every item.
   * - 15
     - PMajFA1's capacitive node at VDD/3 or 2VDD/3 in six of eight states drives an inverter that draws 15 to 45 uA, so at most two topologies can meet every row.
     - medium
     - None in the design. No row is eased, and the conflict with the release rule is left to the specification's owner.
     - ``plan:release:static_rows``, and the levels bench of PMajFA1 when it is drawn (``plan:cell:scaft_fa_majority_1``)
