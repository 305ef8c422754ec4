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
     - the ``static`` rows of the locked limits, open under ``scaft:spec:*`` until the levels benches exist (``plan:study:levels_benches``)
   * - 3
     - One swing row over four temperatures hides a second miss, and a delay that never crosses 50 % voids the swing figure too.
     - medium
     - One row per temperature, and separate levels and timing benches.
     - the locked rows, and ``plan:fault:nonswitching_output``
   * - 4
     - ``tapcell -distance 35`` gives taps 70 um apart in each row and breaks LU.a and LU.b (20 um).
     - high
     - ``scaft_tap_1`` is also the endcap, and the flow places taps with ``-distance 15``.
     - routed DRC of the test block, ``plan:block:rca8``
   * - 5
     - Leakage read at the end of a transient rings from +67 pA to -1.88 nA, against -3 fA to -125 pA by operating point.
     - medium
     - Static current and Liberty leakage come from an operating point for each input state.
     - the characteriser's unit test that compares one leakage state with a separate ``.op``
   * - 6
     - Energy from the adder's own supply alone makes pass-input topologies look cheap (141 uA from the A driver against 31 uA from VDD in a design 2 state).
     - high
     - Energy includes the input drivers' supply, for the kit row too.
     - ``plan:study:timing_benches`` and ``plan:study:hand_checks``
   * - 7
     - A hand check of C V\ :sup:`2` per transition misses a factor of 2, because the supply gives C V\ :sup:`2` / 2 per input change.
     - medium
     - The check is C V\ :sup:`2` / 2 per transition, within 10 %.
     - the characteriser's energy test on an inverter into a known capacitor, and ``plan:study:hand_checks``
   * - 8
     - A pseudo-nMOS low output draws 41 uA, so energy over a 10 ns step scales with the step.
     - medium
     - Energy in a fixed window after each transition less the settled static current, static current reported apart, PDP as the paper defines it.
     - ``plan:study:timing_benches``
   * - 9
     - ORFS synthesis of rca8 aborts in ABC with a library of no AND, NAND, OR or NOR, and the routed check fails a row cell with no instance.
     - high
     - The block is a structural netlist run with ``SYNTH_NETLIST_FILES``, and every row cell has an instance with a function.
     - ``plan:block:rca8``
   * - 10
     - Design 2 cannot have 16 devices and a static output inverter.
     - medium
     - Each adder keeps its published output stage.
     - the device count in ``lvs`` once ``scaft_fa_xorxnor_1`` exists
   * - 11
     - Every side state on the full grid costs about 40 CPU minutes, and ngspice runs two threads unless told otherwise.
     - high
     - Side states are screened at three grid points and only the slowest is swept, one run measures every output, and each deck sets ``num_threads=1``.
     - the stage times that ``make test`` prints in CI
   * - 12
     - PMOS capacitors in PMajFA1 need an NWell island 1.80 um (NW.b1) from every other well, which the row cannot hold.
     - medium
     - NMOS capacitors in the shared PWell, with power-up at both levels and drift at 150 C reported.
     - ``plan:cell:scaft_fa_majority_1`` and ``plan:study:majority_start``
