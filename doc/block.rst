Test block rca8
===============

``rca8`` holds three 8-bit ripple-carry adders built from the library's own cells, one of
``scaft_fa_ccmos_1``, one of ``scaft_fa_cpl_1`` and one of the design 2 adder ``scaft_fa_xorxnor_1``, fed
by the same operands. The CPL and design 2 sums are each compared bit by bit with the C-CMOS sum, and a
``mismatch`` output is asserted when either differs. The block is placed and routed by
OpenROAD-flow-scripts on the project's ``scaft_hv`` platform. It exists to show that every row cell with a
function can be placed, routed, filled and signed off in a block, and to time the carry chains with routed
parasitics.

Function and ports
------------------

The C-CMOS chain adds the two 8-bit operands with the carry-in held low and drives ``sum``, ``cout`` and
``fits``. ``fits`` is high when the 8-bit sum is right whether the operands are read as unsigned numbers or
as two's complement. An unsigned overflow sets the carry out of bit 7, and a two's complement overflow makes
the carries into and out of bit 7 differ, so ``fits`` is the complement of the OR of those two carries. The
CPL chain and the design 2 chain add the same operands, each with its own carry-in held low, and
``mismatch`` is high when any of the eight sum bits or the carry out of either chain differs from the C-CMOS
chain's.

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
     - ``a + b``, low 8 bits, from the C-CMOS chain
   * - ``cout``
     - output
     - carry out of bit 7, from the C-CMOS chain
   * - ``fits``
     - output
     - ``!(carry[7] | carry[8])``, high when the sum overflows neither as unsigned nor as two's complement
   * - ``mismatch``
     - output
     - high when the CPL or the design 2 chain disagrees with the C-CMOS chain on a sum bit or on the
       carry out

The block has no clock and no register. Its supplies are ``VDD`` (3.3 V) and ``VSS``.

Netlist
-------

``block/rca8/rca8.v`` is a structural netlist of ``scaft_`` instances, because ABC cannot map logic
onto a library without AND, NAND, OR or NOR cells. Every row cell that has a function has at least one
instance with a purpose. The flow adds taps, endcaps and fill.

The CPL and the design 2 chains are each compared with the C-CMOS chain in the same way. Sum bits 0 to 3
are compared by XOR2, whose output is high where they differ, and sum bits 4 to 7 and the carries out by
XNOR2, whose output is high where they agree. Until the library has NAND2 and NOR2, the differences are ORed
by full adders with the carry-in tied high (MAJ(x, y, 1) = x | y) and the agreements ANDed by full adders
with the carry-in tied low (MAJ(x, y, 0) = x & y), all of them ``scaft_fa_ccmos_1``. For each compared chain
the OR of the differences is inverted and ANDed with the agreements (``cpl_equal`` and ``xorxnor_equal``).
``both_and`` ANDs the two into ``equal``, and ``mismatch`` is its complement. Each tied carry-in has its own
tie cell. The instances of the design 2 chain and of its comparison carry the prefix ``xorxnor_``.

.. list-table::
   :header-rows: 1

   * - cell
     - instances
     - use
   * - ``scaft_fa_ccmos_1``
     - 26
     - ``bit0`` to ``bit7``, the C-CMOS ripple chain; ``overflow_or``, an OR of ``carry[7]`` and
       ``carry[8]``; ``low_or0`` to ``low_or2`` and ``xorxnor_low_or0`` to ``xorxnor_low_or2``, the ORs of
       the low bits' differences; ``high_and0`` to ``high_and3``, ``equal_and``, ``xorxnor_high_and0`` to
       ``xorxnor_high_and3`` and ``xorxnor_equal_and``, the ANDs of the agreements; ``both_and``, the AND of
       the two comparisons
   * - ``scaft_fa_cpl_1``
     - 8
     - ``cpl_bit0`` to ``cpl_bit7``, the CPL ripple chain
   * - ``scaft_fa_xorxnor_1``
     - 8
     - ``xorxnor_bit0`` to ``xorxnor_bit7``, the design 2 ripple chain
   * - ``scaft_xor2_1``
     - 8
     - ``compare0`` to ``compare3`` and ``xorxnor_compare0`` to ``xorxnor_compare3``, sum bits 0 to 3
   * - ``scaft_xnor2_1``
     - 10
     - ``compare4`` to ``compare7`` and ``xorxnor_compare4`` to ``xorxnor_compare7``, sum bits 4 to 7, and
       ``compare_carry`` and ``xorxnor_compare_carry``, the carries out
   * - ``scaft_tielo``
     - 14
     - ``carry_in``, ``cpl_carry_in`` and ``xorxnor_carry_in``, the chains' carry-ins; ``and_tie0`` to
       ``and_tie4``, ``xorxnor_and_tie0`` to ``xorxnor_and_tie4`` and ``both_tie``, the carry-ins of the ANDs
   * - ``scaft_tiehi``
     - 7
     - ``overflow_high``, ``or_tie0`` to ``or_tie2`` and ``xorxnor_or_tie0`` to ``xorxnor_or_tie2``, the
       carry-ins of the ORs
   * - ``scaft_buf_1``
     - 9
     - drivers of ``sum[7:0]`` and ``cout``
   * - ``scaft_inv_1``
     - 4
     - ``low_invert`` and ``xorxnor_low_invert``, and the drivers of ``fits`` and ``mismatch``

The sum outputs of the adders that serve as OR and AND gates are left open.

``block/rca8/rca8_tb.v`` applies all 65,536 pairs of operands, holds each for 20 ns, and compares
``sum``, ``cout`` and ``fits`` with the sums that it computes itself, unsigned and signed, and ``mismatch``
with 0. It runs on the committed Verilog models of ``verilog/`` with their ``specify`` delays (Icarus
Verilog with ``-gspecify``). ``tests/test_rca8.py`` runs it and expects 65,536 passes and no failure. It
also plants faults in copies of the netlist, each of which the bench must fail: in the C-CMOS chain a cut
carry chain, the carry-in tied high, the overflow OR made an AND, the flag driven by a buffer and one sum
output left open, in the CPL chain and in the design 2 chain a cut carry chain in the low bits and in the
high bits and the carry-in tied high, in each comparison an XOR2 made an XNOR2 and an XNOR2 made an XOR2,
and the ``mismatch`` driver made a buffer. A wrong carry into ``cpl_bit4`` or into ``xorxnor_bit4`` must
show in ``mismatch`` alone. Because every chain agrees with the C-CMOS chain on every pair, a comparison
that flags less than it should (an OR of differences made an AND, an AND of agreements made an OR) is never
seen by the bench. Two such cases in the CPL comparison are listed misses (non-strict xfail). The same
blindness holds for the ORs and ANDs of the design 2 comparison and for ``both_and``, which have no planted
case.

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
     - 72.00 x 98.28 um
     -
   * - core
     - origin (4.80, 3.78) um, 62.40 x 90.72 um (130 sites, 24 rows), 5,660.9 um\ :sup:`2`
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
       wide, at a pitch equal to the core width (62.40 um) and an offset of a quarter of it (15.60 um);
       the straps are the block's supply pins
     - the kit's TopMetal1 pitch of 75.6 um does not fit this core (PDN-0185)
   * - grid vias
     - cut pitch 0.96 um (two tracks) from the follow-pins to TopMetal1, with both straps centred on
       vertical tracks (x = 20.40 and 51.60 um); ``pdn.tcl`` stops if a strap is off the tracks
     - every Via1 cut of the grid lies on a track, so it coincides with a cell's own Via1 on the rail
       or keeps V1.b from it
   * - taps
     - the project's ``tapcell.tcl`` with ``scaft_tap_1`` as tap and endcap, at sites 0, 64 and 128 of
       every row
     - every point within 15 um of a tap, every free run longer than the widest row cell
   * - edge rows
     - ``cpl_bit0`` fixed at site 2 of the first row and ``cpl_bit7`` at site 2 of the last
     - the widest cell must be shown to fit between the taps of the first and last rows
   * - utilisation
     - 53.9 % of the core for the netlist, 58.5 % with taps and endcaps
     - at most 60 %, which 23 rows would exceed (60.9 %)

The floorplan numbers are written once, in ``block/rca8/config.mk`` (``DIE_AREA``, ``CORE_AREA``,
``SCAFT_EDGE_CELL``, ``SCAFT_EDGE_INSTANCES``) and ``block/platform/config.mk`` (``SCAFT_TAP_DISTANCE``,
``TAP_CELL_NAME``), and the Tcl reads them from there.

Taps and free runs
~~~~~~~~~~~~~~~~~~

Logic cells are tapless, so every row needs ties at both ends and near every point. The platform's
``tapcell.tcl`` places ``scaft_tap_1`` instances itself through OpenROAD's database, fixed on the site grid
with the row's orientation, and never calls ``tapcell``. Every row, first and last included, is tapped by
the same rule:

- A tap stands at each end of the row as its endcap.
- The row gets the fewest inner taps that keep every point within ``SCAFT_TAP_DISTANCE`` (15 um) of a tap.
  The middle of a free run lies half the run from the nearer tap, so a run may be at most 62 sites
  (29.76 um).
- The inner taps are spread so that the free runs differ by one site at most.
- Every free run must be longer than the widest row cell of the library, or the script stops with an
  error that names the row.

A row of *n* free runs of *r* sites is 2 + *n* (*r* + 2) sites long, with *r* from one site more than the
widest row cell to 62. Row lengths between those ranges cannot be tapped, so the core's width is chosen from
them. ``tapcell`` was not kept because its checkerboard leaves only 28 free sites between taps in the first
and last rows at a distance of 15 um, too few for the CPL adder.

The block's rows are 130 sites long, with taps at sites 0, 64 and 128 and two free runs of 62 sites
(29.76 um). The farthest point of a row lies 14.88 um from a tap, and the shortest run is 13 sites
longer than ``scaft_fa_cpl_1`` (49 sites, 23.52 um), the widest row cell.

``make block`` checks the placed taps of the final DEF and stops if any free run between neighbouring
taps is no longer than the widest row cell of the LEF, if a row does not begin and end with a tap, if a tap
lies off the site grid or overlaps another, or if any point of a row lies more than ``SCAFT_TAP_DISTANCE``
from a tap of its own row. It also stops if the first or the last row holds no ``SCAFT_EDGE_CELL``.
``tests/test_floorplan.py`` runs ``tapcell.tcl`` and ``edge_rows.tcl`` in OpenROAD on the block's netlist
and ``CORE_AREA`` and holds the same limits, the core origin, the row count, the utilisation with taps and
a CPL adder in the first and last rows. It also runs ``tapcell.tcl`` on rows just inside and just past each
limit (a single run one site longer than the widest cell and one as long as it, a single run of 62 sites
and a row one site longer, which needs a third tap and so cannot be tapped with runs longer than the CPL
adder) and plants faults in written DEFs (a short run, a point 15.12 um from a tap, a missing endcap, a tap off the grid,
overlapping taps, an edge row without the CPL adder, a garbled or missing DEF). It builds the power grid on
the block's core and requires every Via1 cut of the grid to lie on a vertical track, and on a core of 128
sites, whose straps fall half a site off the tracks, it requires ``pdn.tcl`` to stop.

Flow
----

The flow runs from the netlist with ``SYNTH_NETLIST_FILES``, so no synthesis runs. The netlist is
kept as written. ``keep_netlist.tcl`` runs before the floorplan, marks every signal net
``dont_touch``, joins every ``VDD`` and ``VSS`` pin to its supply, and then marks every instance
``dont_touch``. The order matters because ``global_connect`` leaves a ``dont_touch`` instance off the
supplies, and the power grid cannot add pins to a ``dont_touch`` supply net (ODB-0376). Repair after
CTS and after global routing is skipped, global placement is not timing driven, and the detailed
router's seed is fixed (``OR_SEED = 7``). The flow runs on two cores (``NUM_CORES = 2``).
``block/rca8/edge_rows.tcl`` runs right after the taps are placed (``POST_TAPCELL_TCL``) and fixes
``cpl_bit0`` and ``cpl_bit7`` beside the left endcaps of the first and last rows. The design 2 adder
(27 sites) is narrower than the CPL adder (49 sites), so none of its instances is fixed.

``make block`` compares the flow's final netlist with the source, instance by instance and pin by
pin, and stops on any difference, so the bench's result holds for the routed block's connections. The
router's antenna check finds nothing, so no diode is needed.

``make block`` writes ``build/block/rca8.odb``, ``.gds``, ``.def``, ``.v``, ``.sdc`` and ``.spef``.
The flow runs in ``build/block/work/``, and the results are copied into place only after the flow,
the tap and edge-row checks and timing at both corners have passed. Every run first removes the results of the run
before. Each of these stops ``make block`` with a one-line error and a non-zero exit, and leaves no
database or GDS in ``build/block/``:

- a netlist that names a cell missing from the LEF, either Liberty file or ``build/gds/``;
- a kit or project platform file that is missing;
- a flow step that fails (the error names the step's log);
- a final netlist that differs from the source;
- a tap placement that breaks the limits above;
- a first or last row without a ``SCAFT_EDGE_CELL``;
- an OpenSTA run that fails, finds no path, or leaves a driver with a load unannotated.

``tests/test_block_flow.py`` plants the first three, through a copy of the netlist with a
``scaft_nand2_1``, a copy of the platform files without ``tapcell.tcl``, and a copy whose
``pdn.tcl`` raises an error. ``tests/test_block_timing.py`` checks the timing step on a hand-written
chain of inverters with its own parasitics.

Results
-------

``make block NUM_CORES=2`` on commit 8fab151 (run on two pinned cores of a machine that other work
shared) passed the flow, the tap and edge-row checks and timing at both corners in about 2 minutes. Before that commit it stopped in global routing,
because the detailed router's pin access found no access point for ``xorxnor_bit0/CO`` (DRT-0073). The
LEF of ``scaft_fa_xorxnor_1`` then declared every Metal2 shape as OBS, and both vertical tracks on which
CO offers a Via1 landing carried Metal2 inside the cell, CO's own strap on one and another net's on the
other. The cells page describes the changes to the LEF and to the router that mended it.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - core area
     - 5,660.9 um\ :sup:`2` (62.40 x 90.72 um), die 7,076.2 um\ :sup:`2`
   * - utilisation
     - 53.9 % for the netlist (3,051.8 um\ :sup:`2`), 58.5 % with taps and endcaps (3,313.1 um\ :sup:`2`)
   * - instances
     - 94 of the netlist, 72 taps and endcaps, 374 fill cells (34 ``scaft_fill_1``, 50 ``_2``, 290 ``_4``)
   * - taps
     - sites 0, 64 and 128 of all 24 rows, free runs of 62 sites, farthest point 14.88 um from a tap
   * - edge rows
     - ``cpl_bit0`` in the first row and ``cpl_bit7`` in the last
   * - wirelength
     - 2,238 um after detailed routing (Metal2 1,225 um, Metal3 1,003 um, Metal4 9 um)
   * - detailed routing
     - 0 violations (6 after the first pass)
   * - antennas
     - 0 net and 0 pin violations

OpenSTA reads the final netlist, the SDC and the parasitics that OpenRCX extracts with the kit's
rules, once with each corner's Liberty. The same parasitics serve both corners. The worst path at
both corners runs from ``b[0]`` through the CPL carry chain, the XNOR2 of sum bit 7, the AND of the
agreements and ``both_and`` to ``mismatch``:

.. list-table::
   :header-rows: 1

   * - corner
     - worst path
     - arrival
     - slack against 20 ns
   * - typ (3.30 V, 25 C)
     - ``b[0]`` falling, ``cpl_bit0/CO`` to ``cpl_bit6/CO``, ``cpl_bit7/S``, ``compare7``, ``high_and1``
       to ``high_and3``, ``equal_and``, ``both_and``, ``mismatch`` rising
     - 6.985 ns
     - 13.015 ns
   * - slow (3.00 V, 125 C)
     - the same
     - 10.826 ns
     - 9.174 ns

A CPL carry stage takes 0.43 to 0.44 ns at typ and 0.68 to 0.70 ns at slow. The first stage takes 0.92 ns
at typ and 1.47 ns at slow from ``b[0]``.

The worst path through the design 2 chain was reported from the same run by OpenSTA, with the first
five lines of ``sta_typ.tcl`` and ``sta_slow.tcl`` in the flow's work folder (Liberty, netlist, SDC and
parasitics) followed by ``report_checks -through xorxnor_bit6/CO -format full -fields {slew cap}
-digits 3``:

.. list-table::
   :header-rows: 1

   * - corner
     - path through the design 2 chain
     - arrival
     - carry stage
   * - typ (3.30 V, 25 C)
     - ``a[0]`` falling, ``xorxnor_bit0/CO`` to ``xorxnor_bit6/CO``, ``xorxnor_bit7/S``,
       ``xorxnor_compare7``, ``xorxnor_high_and1`` to ``xorxnor_high_and3``, ``xorxnor_equal_and``,
       ``both_and``, ``mismatch`` rising
     - 5.173 ns
     - 0.14 to 0.17 ns
   * - slow (3.00 V, 125 C)
     - the same with ``a[0]`` and the carries rising
     - 8.166 ns
     - 0.26 to 0.30 ns

The first stage takes 0.71 ns at typ and 0.82 ns at slow from ``a[0]``. The carry's slew grows along the
chain, from 0.36 to 0.49 ns at typ and from 0.75 to 1.40 ns at slow between ``xorxnor_bit0/CO`` and
``xorxnor_bit6/CO``.

OpenSTA times the design 2 chain from its Liberty, which understates a chain of unrestored stages. A
design 2 stage passes its carry in through a transmission gate with no restoring stage, so each carry
node is loaded through the gates by every node after it, while each Liberty table holds one stage into a
lumped load. In the second review of the plan (design review page, case 2), a reconstruction of design 2 in an
8-bit carry chain took 3.2 times eight single-stage delays and 2.8 times what STA computes from its
tables. The study's chain bench measures the same on the extracted cells: eight design 2 adders take
3.53 (typ 25 C) and 3.39 (slow 125 C) times OpenSTA's CI0-to-CO7 arrival on their Liberty, against
1.00 for the C-CMOS adder and 1.04 for the CPL adder (study page, Carry chains). The design 2 figures
above are therefore no bound on that chain's delay.

Sign-off
--------

``[routed]`` in ``signoff/scaft.toml`` names ``build/block/rca8.odb`` and ``build/block/rca8.gds``.
After the ``make block`` above, ``signoff run signoff/scaft.toml --only routed`` passed all 15 items
in 14 s. Every row cell, ``scaft_fa_xorxnor_1`` included, was found in the block as now drawn, and the
kit's KLayout decks found no violation (LU.a and LU.b among the rules run). A trial on a copy of the views
with the grid's default Via1 pitch of 0.41 um failed V1.a at two points where a grid cut overlapped the
rail via of a ``scaft_fa_cpl_1`` under the VSS strap, which led to the grid vias above.
``make test`` runs ``make block`` before ``signoff``.

Not covered
-----------

- Timing uses one extraction for both corners, at the kit's nominal RC, and reports only the latest
  arrival. Minimum delays and hold are not reported.
- The routed netlist is not simulated with its delays. The bench runs on the source netlist, which
  the flow must keep unchanged.
- The flow's own ``make drc`` and ``make lvs`` are not used. Sign-off runs the kit's decks.
- The tap distance is measured from a point of the row to the nearer edge of a tap's cell box, not to the
  tie diffusion inside it. The kit's LU.a and LU.b (20 um) are checked by the routed DRC.
- The bench cannot see a comparison that flags less than it should, because every chain agrees with the
  C-CMOS chain on every pair of operands.
- The design 2 chain is timed from its Liberty, stage by stage, which understates an unrestored chain
  (see Results).
- ``make block`` reads neither the max-capacitance nor the max-slew count of the routed block. A check
  by hand with OpenSTA (``report_check_types -max_capacitance -max_slew``) on the block of commit
  8fab151 at slow found no violation, the closest being ``xorxnor_bit1/CO`` at 0.00 pF of slack against
  its bound of 0.0134 pF.
