Full-adder study
================

The study measures every adder topology on its extracted netlist at the typ and slow corners and at -40, 25, 125 and 150 C, and picks the topology for the library's arithmetic. No bench of the study exists yet. Its rows stand in ``signoff/pending`` under ``plan:study:`` and ``scaft:spec:``, and this page states the definitions that the benches must follow.

Benches
-------

Each adder ``NAME`` has a levels bench ``NAME_levels`` and a timing bench ``NAME_timing``. Inputs are driven from ideal ramps through ``scaft_buf_1``, each on its own supply, and each output drives four ``scaft_inv_1`` inputs on a supply of their own. A delay that cannot be measured voids the timing run only.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - definition
   * - ``swing_loss_pct``
     - levels
     - the worst of the highest low output and VDD less the lowest high output, over the 8 input states by operating point and over the settled ends of the transient sequence, as a share of VDD
   * - ``static_na``
     - levels
     - mean over the 8 input states, by operating point, of the current from the cell's supply plus the current from the input drivers' supplies, less the drivers' own current with the cell disconnected
   * - ``delay_ps``
     - timing
     - worst 50 % to 50 % delay from a switching input pin to any output that switches
   * - ``energy_fj``
     - timing
     - charge from the cell's supply and the input drivers' supplies in a fixed window after each transition, less the settled static current over that window and less the drivers' own charge with the cell disconnected, times VDD, averaged over the transitions
   * - ``pdp_fj``
     - timing
     - mean power from the cell's supply and the input drivers' supplies over the sequence at its 10 ns step, static power included and the drivers' own power with the cell disconnected taken off, times ``delay_ps``
   * - ``chain_ratio``
     - carry chain
     - CI0-to-CO7 delay of an extracted 8-bit carry chain in ngspice, over the same delay from OpenSTA on the adder's Liberty

Static current, energy and power are taken over the input drivers as well as the cell's own supply, because a pass-input adder draws its static current through its inputs, and each subtracts the drivers' own share with the cell disconnected. A reconstruction of design 2 at A = B = 0, CI = 1 draws 13.5 uA from CI's driver and picoamperes from its own VDD (``tests/cases/review2``, case 1). The energy hand check covers a lone inverter into a known capacitor (C V\ :sup:`2` / 2 per transition, within 10 %) and a buffer driven through a driver of its own, with and without the subtraction.

Release
-------

The winner is the topology with the least ``pdp_fj`` among those that meet every row of the specification. Every released adder must also have ``chain_ratio`` of at most 1.2, bounded by a goal. A topology whose outputs are driven through transmission gates with no restoring stage of its own (design 2) stays in the study with its published stage and is not released, because STA on its Liberty understates a chain of such adders by a factor of 2.5 to 3.2 (``tests/cases/review2``, case 2). A buffered variant is not a way out, because its first inverter draws 11.6 to 49.3 uA from the degraded XOR level (``tests/cases/plan_review``, finding R1).

The release is cut after the last build step, once ``signoff/pending`` is empty. The locked 100 nA static rows of the TG/pseudo-nMOS adder and of design 2 cannot be met, so no release is possible until the specification's owner settles those rows.
