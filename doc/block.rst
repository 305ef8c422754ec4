Test block rca8
===============

``rca8`` is an 8-bit ripple-carry adder built from the library's own cells, placed and routed by
OpenROAD-flow-scripts on the project's ``scaft_hv`` platform. It exists to show that every row cell
with a function can be placed, routed, filled and signed off in a block, and to time a carry chain of
``scaft_fa_ccmos_1`` with routed parasitics.

Function and ports
------------------

The block adds two 8-bit operands with the carry-in held low. ``fits`` is high when the 8-bit sum is
right whether the operands are read as unsigned numbers or as two's complement. An unsigned overflow
sets the carry out of bit 7, and a two's complement overflow makes the carries into and out of bit 7
differ, so ``fits`` is the complement of the OR of those two carries.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``a[7:0]``, ``b[7:0]``
     - input
     - operands
   * - ``sum[7:0]``
     - output
     - ``a + b``, low 8 bits
   * - ``cout``
     - output
     - carry out of bit 7
   * - ``fits``
     - output
     - ``!(carry[7] | carry[8])``, high when the sum overflows neither as unsigned nor as two's complement

The block has no clock and no register. Its supplies are ``VDD`` (3.3 V) and ``VSS``.

Netlist
-------

``block/rca8/rca8.v`` is a structural netlist of ``scaft_`` instances, because ABC cannot map logic
onto a library without AND, NAND, OR or NOR cells. Every row cell that has a function has at least one
instance with a purpose. The flow adds taps, endcaps and fill.

.. list-table::
   :header-rows: 1

   * - cell
     - instances
     - use
   * - ``scaft_fa_ccmos_1``
     - 9
     - ``bit0`` to ``bit7``, the ripple chain, and ``overflow_or``, an OR of ``carry[7]`` and ``carry[8]``
       as an adder with its carry-in tied high (MAJ(x, y, 1) = x | y)
   * - ``scaft_tielo``
     - 1
     - ``carry_in``, the carry-in of ``bit0``
   * - ``scaft_tiehi``
     - 1
     - ``or_high``, the carry-in of ``overflow_or``
   * - ``scaft_buf_1``
     - 9
     - drivers of ``sum[7:0]`` and ``cout``
   * - ``scaft_inv_1``
     - 1
     - driver of ``fits``

The sum output of ``overflow_or`` is left open.

``block/rca8/rca8_tb.v`` applies all 65,536 pairs of operands, holds each for 20 ns, and compares
``sum``, ``cout`` and ``fits`` with the sums that it computes itself, unsigned and signed. It runs on
the committed Verilog models of ``verilog/`` with their ``specify`` delays (Icarus Verilog with
``-gspecify``). ``tests/test_rca8.py`` runs it and expects 65,536 passes and no failure, and also
plants five faults in copies of the netlist (a cut carry chain, the carry-in tied high, the OR made
an AND by a low carry-in, the flag driven by a buffer, one sum output left open), each of which the
bench must fail.

The SDC (``block/rca8/rca8.sdc``) times every path from an input to an output against a virtual
clock ``vclk`` of 20 ns with no input or output delay. Inputs are driven by ``scaft_buf_1`` and
every output carries 10 fF.

Platform
--------

``make block`` assembles the platform in ``build/platform/``. From the kit's ORFS platform
(``$FLOW_HOME/platforms/ihp-sg13g2``) it copies the technology LEF, the KLayout technology and layer
properties, the layer map, the RC settings (``setRC.tcl``), the OpenRCX rules and ``fastroute.tcl``.
The KLayout technology is given the layer map's absolute path, because the flow copies it elsewhere.
The kit's folder is never written. From the project it takes ``block/platform/`` (``config.mk``,
``make_tracks.tcl``, ``tapcell.tcl``, ``pdn.tcl``, ``keep_netlist.tcl``), the committed LEF, written
into one file ``lef/scaft_hv.lef`` with the site first because the flow reads ``SC_LEF`` as one file,
the committed Liberty of both corners, and the cells' GDS from ``build/gds/``.

The platform names the cells that the flow needs: ``scaft_buf_1`` as the buffer (the flow stops
without one, RSZ-0022), ``scaft_tiehi`` and ``scaft_tielo`` for tie-fanout repair, ``scaft_tap_1`` as
tap and endcap, and ``scaft_fill_1``, ``_2`` and ``_4`` as ``FILL_CELLS``. No decap cell is listed.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - reason
   * - die
     - 40.32 x 45.36 um
     -
   * - core
     - origin (4.80, 3.78) um, 30.72 x 37.80 um (64 sites, 10 rows), 1,161.2 um\ :sup:`2`
     - the origin is a whole number of sites and rows, so that the die's tracks and the cells' agree;
       in the routing probe of "Scaft architecture" (section Block) another origin made the floorplan
       snap the core (IFP-0028) and lose a row
   * - tracks
     - x = 0.24 + k x 0.48 um and y = k x 0.42 um on Metal1 to Metal5
     - the template's tracks; the kit's ``make_tracks.tcl`` (Metal1 y pitch 0.48 um, Metal2 x pitch
       0.42 um) does not match them
   * - routing layers
     - Metal2 to Metal5
     - the kit's
   * - power grid
     - Metal1 follow-pins 0.44 um wide on the rails; one VDD and one VSS strap on TopMetal1, 2.20 um
       wide, at a pitch equal to the core width (30.72 um) and an offset of a quarter of it (7.68 um);
       the straps are the block's supply pins
     - the kit's TopMetal1 pitch of 75.6 um does not fit this core (PDN-0185)
   * - taps
     - ``tapcell -distance 15`` with ``scaft_tap_1`` as tap and endcap
     - the distance is tapcell's checkerboard step
   * - utilisation
     - 46 % of the core for the netlist, 55 % with taps and endcaps
     - at most 60 %

The floorplan numbers are written once, in ``block/rca8/config.mk`` (``DIE_AREA``, ``CORE_AREA``) and
``block/platform/config.mk`` (``SCAFT_TAP_DISTANCE``, ``TAP_CELL_NAME``), and the Tcl reads them from
there.

Taps and free runs
~~~~~~~~~~~~~~~~~~

Logic cells are tapless, so every row needs ties at both ends and within 15 um of every site.
``tapcell`` places the taps by a pattern that depends on the row length and the row count. The
first and last rows get taps twice as often as the others, and near the right end of a row tapcell
shifts or adds taps in ways that can leave a short run. A row of the widest cell plus its two endcaps
(31 sites) gets a tap at site 27 of its first and last rows, which leaves a free run of 25 sites,
shorter than the 27-site adder. In a one-off sweep of row lengths from 31 to 200 sites in a core of
five rows (a script that is not kept in the repository), every free run was longer than 27 sites only
at 34, 35, 64, 65, 94, 95 and 125 sites. The block uses 64 sites. The same length in a core of four
rows gave a tap at site 60 in the second row, so the pattern must be checked at the block's own row
count. In the routed block the taps stand at these sites:

.. list-table::
   :header-rows: 1

   * - rows
     - taps and endcaps at site
     - free runs (sites)
     - farthest site from a tap
   * - first and last
     - 0, 30, 60, 62
     - 28, 28
     - 6.48 um
   * - 2, 4, 6, 8
     - 0, 31, 62
     - 29, 29
     - 6.96 um
   * - 1, 3, 5, 7
     - 0, 62
     - 60
     - 14.16 um

The shortest free run is 28 sites (13.44 um), one site longer than ``scaft_fa_ccmos_1`` (12.96 um).
``make block`` checks the placed taps of the final DEF and stops if any free run between neighbouring
taps is no longer than the widest row cell of the LEF, if a row does not begin and end with a tap, or
if a site centre lies more than ``SCAFT_TAP_DISTANCE`` from a tap of its own row.
``tests/test_floorplan.py`` runs ``tapcell.tcl`` in OpenROAD on an empty core of the block's
``CORE_AREA`` and holds the same limits, the core origin, the row count and the utilisation with taps.

Flow
----

The flow runs from the netlist with ``SYNTH_NETLIST_FILES``, so no synthesis runs. The netlist is
kept as written. ``keep_netlist.tcl`` runs before the floorplan, marks every signal net
``dont_touch``, joins every ``VDD`` and ``VSS`` pin to its supply, and then marks every instance
``dont_touch``. The order matters because ``global_connect`` leaves a ``dont_touch`` instance off the
supplies, and the power grid cannot add pins to a ``dont_touch`` supply net (ODB-0376). Repair after
CTS and after global routing is skipped, global placement is not timing driven, and the detailed
router's seed is fixed (``OR_SEED = 7``). The flow runs on two cores (``NUM_CORES = 2``).

``make block`` compares the flow's final netlist with the source, instance by instance and pin by
pin, and stops on any difference, so the bench's result holds for the routed block's connections. The
router's antenna check finds nothing, so no diode is needed.

``make block`` writes ``build/block/rca8.odb``, ``.gds``, ``.def``, ``.v``, ``.sdc`` and ``.spef``.
The flow runs in ``build/block/work/``, and the results are copied into place only after the flow,
the tap check and timing at both corners have passed. Every run first removes the results of the run
before. Each of these stops ``make block`` with a one-line error and a non-zero exit, and leaves no
database or GDS in ``build/block/``:

- a netlist that names a cell missing from the LEF, either Liberty file or ``build/gds/``;
- a kit or project platform file that is missing;
- a flow step that fails (the error names the step's log);
- a final netlist that differs from the source;
- a tap placement that breaks the limits above;
- an OpenSTA run that fails, finds no path, or leaves a driver with a load unannotated.

``tests/test_block_flow.py`` plants the first three, through a copy of the netlist with a
``scaft_nand2_1``, a copy of the platform files without ``tapcell.tcl``, and a copy whose
``pdn.tcl`` raises an error. ``tests/test_block_timing.py`` checks the timing step on a hand-written
chain of inverters with its own parasitics.

Results
-------

The figures below come from one run of ``taskset -c 0,1 make block`` on commit c4e75b0, pinned to
two cores of a shared machine, which took 27 s from a clean ``build/block/`` (the GDS of the cells included).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - core area
     - 1,161.2 um\ :sup:`2` (30.72 x 37.80 um), die 1,828.9 um\ :sup:`2`
   * - instances
     - 21 of the netlist, 28 taps and endcaps, 87 fill cells (13 ``scaft_fill_1``, 11 ``_2``, 63 ``_4``)
   * - wirelength
     - 488 um after detailed routing (Metal2 307 um, Metal3 181 um)
   * - detailed routing
     - 0 violations
   * - antennas
     - 0 net and 0 pin violations

OpenSTA reads the final netlist, the SDC and the parasitics that OpenRCX extracts with the kit's
rules, once with each corner's Liberty. The same parasitics serve both corners. The worst path at
both corners runs from ``b[0]`` through the carry chain and ``overflow_or`` to ``fits``:

.. list-table::
   :header-rows: 1

   * - corner
     - worst path
     - arrival
     - slack against 20 ns
   * - typ (3.30 V, 25 C)
     - ``b[0]`` falling, ``bit0/CO`` to ``bit7/CO``, ``overflow_or/CO``, ``fits`` rising
     - 3.810 ns
     - 16.190 ns
   * - slow (3.00 V, 125 C)
     - the same
     - 5.803 ns
     - 14.197 ns

A carry stage takes 0.36 to 0.50 ns at typ and 0.55 to 0.76 ns at slow. ``bit6`` is the slowest
stage because ``carry[7]`` also drives ``overflow_or``.

Sign-off
--------

``[routed]`` in ``signoff/scaft.toml`` names ``build/block/rca8.odb`` and ``build/block/rca8.gds``.
In the run of ``signoff run signoff/scaft.toml --only routed`` that followed the ``make block`` run
above, every row cell was found in the block as now drawn, the kit's KLayout decks found no violation
(LU.a and LU.b among the rules run), and LVS matched 294 devices. ``make test`` runs ``make block``
before ``signoff``. In the run of ``make test`` on commit 14c7e5f, pinned to two cores while other
work shared the machine, the ``block`` stage took 40 s, ``routed`` passed the same 11 items in the
whole ``signoff run``, and the run ended ``SIGNOFF OPEN`` with only the specification's rows open.

Not covered
-----------

- Timing uses one extraction for both corners, at the kit's nominal RC, and reports only the latest
  arrival. Minimum delays and hold are not reported.
- The routed netlist is not simulated with its delays. The bench runs on the source netlist, which
  the flow must keep unchanged.
- The flow's own ``make drc`` and ``make lvs`` are not used. Sign-off runs the kit's decks.
