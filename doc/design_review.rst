Design review
=============

The plan of the library was reviewed before any design work, a second review of the plan followed, and the plan's changes were reviewed after step 2, after step 6 and after the shared router. This page keeps the findings with the project's own status. Each finding has a failing case, a severity, the fix taken (or the reason for none) and the test or run that covers it. Where the part is not built yet, the row of ``signoff/pending`` that holds it open is named instead.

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
     - the rows ``fa_xorxnor_xnor_high_m40`` to ``_150`` (``xn`` at A = B = 1, CI = 0, at least 2.97 V), met at 3.3 V (typ) and 3.0 V (slow) at every temperature, and the fault ``xorxnor_cross_pair``, which removes XM7 and XM8 and fails ``fa_xorxnor_xnor_high_m40`` at 2.41 V (slow) and 2.74 V (typ), both in ``signoff run signoff/scaft.toml -j 4`` of commit f4f5b3e; the levels bench prints ``x`` and ``xn`` in every state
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
     - ``lvs`` of ``scaft_fa_xorxnor_1`` with its 16 devices and the published transmission-gate outputs, passed in ``signoff run signoff/scaft.toml -j 4`` of commit f4f5b3e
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
     - ``fa_ccmos_levels`` and ``fa_ccmos_timing`` for the C-CMOS adder, and ``fa_xorxnor_levels`` and ``fa_xorxnor_timing`` for design 2 in ``signoff run signoff/scaft.toml -j 4`` of commit f4f5b3e, where design 2 drew 32.1 to 66.2 uA over its supply and input drivers and its static rows stand in ``signoff/pending`` (``scaft:spec:fa_xorxnor_static_*``)
   * - 2
     - Eight reconstructed design 2 adders in a carry chain with A != B in every bit take 2332 ps (typ rise) from CI0 to CO7, 3.2 times eight single-stage delays and 2.8 times the table chain with slew propagation that STA would compute. CO7's slew (3.4 ns) lies beyond the 2.5 ns slew axis. The case holds.
     - high
     - The study keeps each adder's published output stage, and adds an extracted 8-bit carry chain of each adder in ngspice against OpenSTA on its Liberty. An adder whose outputs are not restored by a stage of its own is released only with output buffers, as a separate cell, and the rca8 block states that its design 2 chain is timed optimistically until then.
     - the carry-chain benches ``fa_ccmos_chain``, ``fa_cpl_chain`` and ``fa_xorxnor_chain`` in ``signoff sim signoff/scaft.toml fa_ccmos_chain fa_cpl_chain fa_xorxnor_chain -j 4`` of commit 00916aa (study page, section "Carry chains"). The extracted design 2 chain took 3303.5 ps (typ, rise) against 934.6 ps from OpenSTA on its Liberty, 3.53 times, and 3.39 times at slow, with CO7's slew at 4.7 ns (typ) and 7.5 ns (slow). The C-CMOS and CPL chains came within 0.999 to 1.041 of OpenSTA. The chain's figure is held by ``tests/test_study_hand.py`` against the same chain stage by stage, and OpenSTA's against a walk of the Liberty tables.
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
     - The characteriser costs 0.38 of the step-2 code's Newton iterations for the adder, with every table within 0.85 % of before. Faults build and test only what they need. A projection of the complete plan from measured per-cell costs came to 36 minutes on two cores at first. The present projection comes to 54 minutes from the fresh-clone ``.ci/run`` of 4226016, and to 77 minutes scaled to the slowest reference characterisation on record (87 minutes if every stage is scaled), so the case is open.
     - the side-by-side run on the characterisation page, the ``.ci/run`` and projection of ``doc/ci.rst``, and ``plan:ci:budget``, open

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
     - ``scaft_fa_xorxnor_1`` drawn with its published stage and no buffer, measured in ``signoff run signoff/scaft.toml -j 4`` of commit f4f5b3e with its misses in ``signoff/pending``, and the study page. For ``chain_ratio``, the goals of at most 1.2 on ``spec.fa_ccmos_chain_ratio_typ``, ``spec.fa_ccmos_chain_ratio_slow``, ``spec.fa_cpl_chain_ratio_typ`` and ``spec.fa_cpl_chain_ratio_slow``, met at 0.999, 1.001, 1.037 and 1.041 in the ``signoff sim`` of the chain benches of commit 00916aa and passed by the ``goals`` check of ``signoff run signoff/scaft.toml --only spec,goals -j 4`` of commit b583156, and design 2's 3.53 (typ) and 3.39 (slow), recorded by goals with no bound (study page, section "Carry chains")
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
     - the projection of ``doc/ci.rst`` (54 minutes from the fresh-clone ``.ci/run`` of 4226016, 77 minutes scaled to the slowest reference characterisation on record), which keeps ``plan:ci:budget`` open, and the side-by-side characterisation run on the characterisation page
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

Review of the plan's changes after step 6
-----------------------------------------

The plan's review of its changes after step 6 (one router for every cell, the flip-flop's constraint tables, the carry-chain bench, the registered block, the measured CI stages and budget, and the build order) gave findings 16 to 20. Figures in the failing cases are those of the review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 16
     - The 45-minute budget was set on the faster of two machines. The same ``.ci/run`` took 22 min 17 s on an idle earlier machine and 17 min 21 s on another, and the project's projections differed by 1.5 times (77 and 51 minutes), so a projection that fits on one machine can pass 60 minutes on a slower one. Without a route cache, every build that drew the CPL adder paid for its routing again (136 s in the unit stage of the run of cac8e8e).
     - high
     - Each projection names the time of one reference characterisation (``scaft_fa_ccmos_1`` at typ, one ngspice run at a time) on the machine that made it, and is scaled to the slowest such time on record. The shared router draws the CPL adder in under a second and keeps nothing, and the projection counts its runs in the unit stage and in the faults' builds.
     - the reference times and the scaled projections of ``doc/ci.rst`` (77 minutes, the 54 minutes of the fresh-clone ``.ci/run`` of 4226016 with its ngspice stages scaled by 196 s over 121.5 s, and 75 minutes from the run of 2dc1287), which keep ``plan:ci:budget`` open, and the router's benchmark on the same page (``make gds`` from a clean ``build/`` on one pinned core, 87.4 s with the adder's own router and 0.95 s with the shared one)
   * - 17
     - OpenSTA reads a two-axis pulse-width table only along its constrained axis, with the related slew at 0, so a clock with 2.5 ns edges needs 4.14 ns by the table but 2.14 ns is taken, and a 3.0 ns pulse is reported as met. signoff's ``arcs`` runs one entry of each constraint table, never the 2.5 ns row or column.
     - medium
     - Pulse widths are one-axis tables over the pin's own slew, as the kit's ``mpw_CONSTRAINT_4x4``. The greatest-slew entry of each constraint table is compared with a second simulation of the project's own.
     - ``plan:cell:scaft_dfrbp_1``, until the flip-flop and the second simulation of its setup, hold and pulse width at the greatest slews are built
   * - 18
     - The registered block times a design 2 carry chain with STA. A chain of eight HV transmission gates with one inverter load on each node (ss, 3.0 V, 125 C) takes 2.49 ns with a 3.96 ns final slew in ngspice, against 1.22 ns stage by stage as STA computes it. A period with less than about 1.3 ns of STA slack on that path fails in silicon.
     - medium
     - The clock period is at least the slowest chain's ``chain_ps`` at slow 150 C plus clock-to-Q and setup, and the block page gives that bound beside the STA slack.
     - ``chain_ps`` of every adder at both corners and four temperatures from the chain benches (study page, Carry chains; the slowest at slow 150 C in the run of 48ec0c9 is design 2's, 5.76 ns), and ``plan:block:rca8_registered`` for the period bound and the slack
   * - 19
     - The slow Liberty is at 125 C, but 150 C is the hot point. An HV inverter into four loads at ss 3.0 V rises in 351 ps at 125 C and 366 ps at 150 C (+4.2 %), and falls in 280 and 295 ps (+5.4 %). A path with under 5 % setup slack at slow passes and fails at 150 C.
     - medium
     - Setup at slow is taken with a late derate equal to the measured ratio of ``chain_ps`` at 150 C and 125 C, at least 1.06. ``chain_ps`` is reported at all four temperatures.
     - ``plan:block:rca8_registered`` for the STA run with the derate; ``chain_ps`` at 150 C over 125 C at slow is 1.042 to 1.049 in the chain benches (study page, Carry chains), so the derate's floor of 1.06 applies
   * - 20
     - The shared router would put Metal2 into XOR2, XNOR2 and the flip-flop, which the template keeps free of it so that the block routes over row cells, and the routing probe behind the 60 % utilisation covered adders only.
     - low
     - The router takes Metal2 only where a cell cannot be wired in poly and Metal1. The cells page states which cells use it, and the registered block is the routing probe for the flip-flop.
     - the cells page's table of Metal2 tracks (none in the inverter, buffer, ties, XOR2 and XNOR2, two in the C-CMOS adder, 30 in the CPL adder), ``tests/test_xor2.py::test_no_metal2`` for XOR2 and XNOR2, and the routed block ``rca8`` with both adders, XOR2 and XNOR2 (block page). The flip-flop's part is held by ``plan:cell:scaft_dfrbp_1`` and ``plan:block:rca8_registered``.

Review of the plan's changes after the shared router
----------------------------------------------------

The plan's review of its changes after the shared router (the sizing rule for a topology that cannot keep full swing, the characterisation of outputs that stop short of a rail, and the tap paragraph) gave findings 21 to 25, from ngspice runs on a schematic reconstruction of design 2 with every NMOS at 0.40 um. Figures in the failing cases are those of the review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 21
     - Design 2, A falling with B = 0 and CI = 1, ss 125 C. The XOR node is pulled low only through two PMOS and stops at 1.13 to 1.22 V, then leaks down for microseconds, so CO ends at 76.3 mV (0.02 ns, 1 fF, 2.10 ns window) and 61.4 mV (2.5 ns, 0.2 pF, 17.85 ns window) against 24.2 mV at the final operating point and a 30 mV settle bound. Because every Liberty file was written only after every run succeeded, one such arc stopped the Liberty of the whole library and CI.
     - high
     - An output is settled when it moves by less than 1 % of VDD over the last fifth of its window. An arc that runs but does not settle or cross the thresholds leaves only its own cell out of that corner's Liberty, named with the level reached, and signoff fails the cell's items unless the miss is listed. A deck that fails still stops the build.
     - the characteriser's unit tests just inside and past the settle bound and of a cell left out of a corner (``tests/test_characterise_settle.py``), and design 2's characterisation at both corners in the ``make lib`` of commit f4f5b3e, which left no cell out once the window grew to 150 ns/pF (at 100 ns/pF one transition of design 2's S at slow, 2.5 ns and 0.2 pF, still moved by 45 mV and left the cell out of the slow library)
   * - 22
     - The first wording sized a topology without full swing for the least worst swing loss alone. S at A = 1, B = 0, CI = 0 depends only on M2 against M3 and M8, so M5, M6 and the output gates give the same worst loss (2.7251 V at 0.40 or 0.80 um) and are set by grid order, while the S low at A = 0, B = 1, CI = 1 halves (0.246 to 0.122 V at 150 C). With M2 at 0.30 um the worst loss is 9.16 % and 9.82 %, inside the 10 % row, with cost ignored.
     - medium
     - Where no point keeps full swing, the sweep picks the least energy-delay product among the points that meet the specification's swing row at both temperatures, and only where none does, among the points within 0.5 % of VDD of the least loss.
     - design 2's sweep table in ``doc/sweep/scaft_fa_xorxnor_1.rst`` (384 points, none within the swing row at both temperatures, the pick among the 12 points within 0.5 % of VDD of the least loss, XM2 at 0.20 um with 9.71 % and 10.14 %)
   * - 23
     - The first wording let a pick that the router cannot place be written up instead of drawn. The least swing loss falls as M2 narrows, and the router draws NMOS only from 0.39 to 0.41 um. Drawn at 0.40 um, design 2 loses 11.86 % (-40 C) and 12.68 % (150 C) and misses its swing rows, against 9.16 % and 9.82 % at the pick, so the study would carry a miss made by the router.
     - medium
     - A pick that the router cannot place is drawn by extending the router before the cell lands.
     - design 2 drawn at its sweep pick (XM2 at 0.20 um, the output NMOS at 0.30 um, the XNOR NMOS at 0.80 um), which ``lvs`` matches to the schematic, and the router's tests at widths from Act.a to the band (``tests/test_router.py``)
   * - 24
     - Design 2's S rises only to 2.62 V at ss 125 C, so 80 % of VDD sits at 92 % of its own swing. Its 20 to 80 % slew into 0.2 pF is 5.87 ns, 2.3 times the tables' greatest input slew, and any cell that it drives at that load is timed by OpenSTA past its table, which ``arcs`` never compares.
     - low
     - Each output's ``max_capacitance`` is the least of the grid's greatest load and the load at which its slowest slew at slow reaches 2.5 ns.
     - the bound's unit tests (``tests/test_characterise_capacitance.py``) and the hand run of ``scaft_xor2_1`` at its bound of 0.105053 pF, whose slowest Y rise at slow lies within 5 % of 2.5 ns (``tests/test_characterise_cases.py``), and the Liberty of design 2, whose S and CO pass their input's slew at the greatest input slews, so that their bound comes from the other rows (0.0281 and 0.0134 pF, see the last review below)
   * - 25
     - The tap paragraph gave 60 % utilisation "because taps cut each row into pieces of about 13.4 um", which holds for the replaced ``tapcell`` only. Under ``tapcell.tcl`` the block's runs are 62 sites (29.76 um), and the middle of such a run is 15.07 um from the tie's Activ, since 15 um is measured to the tap cell's edge. LU.a and LU.b (20 um) still hold.
     - low
     - The plan gives the 60 % as the probe's figure and measures the 15 um to the tap cell's edge.
     - ``tests/test_floorplan.py``, which holds every point of the block's rows within 15 um of a tap cell's edge and fails a point 15.12 um away, the block page's "Not covered" list, which says that the distance is measured to the cell box and not to the tie, and the routed DRC of the block, which runs LU.a and LU.b

Review of the changes after design 2
------------------------------------

Three changes made while design 2 was built (a signal pin's own Metal2 in its LEF pin with the router keeping other nets off the pin's landings, the settle test with its longer window, and the rule for ``max_capacitance``) were given with the requirements and the plan to one fresh reviewer. It read the plan, the router, the LEF writer, the access count, the characteriser and the committed Liberty, and ran ngspice, OpenSTA, OpenROAD's resizer and the kit's KLayout DRC on copies. It reported three findings, and found the landing slots' Metal2 spacing, the grid's rail vias, the LVS of pins with Metal2 and the settle test sound.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - ``max_capacitance`` of 0.001 pF on design 2's S and CO, because a 2.5 ns input slew passes through the transmission gates at every load. OpenROAD's ``repair_design`` on two chained design 2 adders stops with ``RSZ-0169`` (max cap unreasonably small, least buffer input 0.004 pF), and the test block's finish report counted 16 max-capacitance violations that ``make block`` does not read.
     - high
     - The bound is taken from the table rows whose slew at the least load is below 2.5 ns, and the build names the rows left out, which are left to the inputs' ``max_transition``. Design 2's S and CO now have 0.0281 and 0.0134 pF.
     - ``tests/test_characterise_capacitance.py`` (rows past the limit left out in either order, a row just under the limit kept, every row past gives the least load), and OpenSTA's ``report_check_types -max_capacitance -max_slew`` on the routed block of commit 8fab151 at slow, by hand, which found no violation (the closest, ``xorxnor_bit1/CO``, at 0.00 pF of slack). ``make block`` still reads neither count (see the closing list of the block page).
   * - D2
     - Design 2's slow Liberty missed its slowest side states. ``B`` to a falling ``S`` at 2.5 ns and 0.001 pF was 0.956 ns in the table against 1.254 ns for ``B`` falling with ``A`` and ``CI`` high (a hand deck gave 1.255 ns), and ``CI`` to a rising ``S`` slew was 22 % short, because neither way was the greatest at any of the three diagonal screening points. signoff's ``arcs`` compares only the way the table took.
     - high
     - Every side state is also screened at the two off-diagonal corners of the grid (2.5 ns into 0.001 pF, 0.02 ns into 0.2 pF).
     - every way of every arc is now swept, and each unconditional entry is the greatest over all of them (``tests/test_characterise_plan.py``)
   * - D3
     - One of the two counted landings of every design 2 pin and of the CPL adder's CO lay 0.20 um, cut to cut, from a Via1 of the pin's own Metal2 one router level away (V1.b is 0.22 um). The kit's DRC flagged V1.b when a Via1 was dropped there, while the access count and its test passed, because the LEF carried no Via1.
     - medium
     - The router keeps a net's own Via1 off the levels one above and one below the pin row on its landing tracks, the LEF gives every Via1 cut as an obstruction, and the access count takes a landing only at V1.b or more from every cut of the cell that it does not coincide with. Design 2 now routes in 42 rounds on 12 Metal2 tracks.
     - ``tests/test_access.py`` (a same-net cut just under and at V1.a + V1.b, a cut on the landing itself, every pin of the routed adders on two tracks), ``tests/test_lef_metal2.py`` (every Via1 in the OBS), and the routed block of commit 8fab151, whose DRC in signoff's ``routed`` check is clean

Findings from use
-----------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - With side inputs on tie cells, OpenSTA found no path for 29 of 124 input edges, because each conditional group held only its fastest edges.
     - high
     - Every side state gets a group with both edges.
     - ``tests/test_liberty_tied.py``
