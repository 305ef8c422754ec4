Cells
=====

Every cell is drawn by its own layout code in ``scaft/cells/NAME.py`` on the primitives of ``scaft/draw/``, from the schematic ``cells/NAME.spice``. The layout code places each schematic device by its instance name, and the build stops when a device is missing, extra, or differs in model, gate net, diffusion nets, width or length. All devices are ``sg13_hv_nmos`` or ``sg13_hv_pmos`` with L = 0.45 um, and ``make check-devices`` holds every schematic and every extracted netlist to that.

Areas are those that signoff's ``lvs`` check reports as ``CELL.area_um2`` in a whole run of ``signoff run signoff/scaft.toml`` (5.4432 um\ :sup:`2` for the inverter, 3.6288 um\ :sup:`2` for the tap and 48.989 um\ :sup:`2` for the adder).

scaft_inv_1
-----------

Inverter, Y = !A, three sites (1.44 x 3.78 um, 5.44 um\ :sup:`2`, the same area as the kit's ``sg13g2_inv_1``).

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (um)
     - drain, gate, source, body
   * - XMN
     - sg13_hv_nmos
     - 0.80
     - Y, A, VSS, VSS
   * - XMP
     - sg13_hv_pmos
     - 1.60
     - Y, A, VDD, VDD

Both devices use the full width of their band. The gate contact lies between the bands on the NWell edge, and pin A covers the vertical track at x = 0.72 um. Pin Y joins both drains on Metal1 and covers the track at x = 1.20 um.

scaft_tap_1
-----------

Well tie and endcap, two sites (0.96 x 3.78 um, 3.63 um\ :sup:`2`), with no device. A P+ substrate tie under VSS and an N+ NWell tie under VDD are each reached by a Metal1 tongue from the rail. The substrate tie's implant stays half of pSD.b inside the cell box on every side, so that the tap keeps pSD.j1 from the NMOS gates of any cell in a flipped row and pSD.b from a flipped tap. The row template page gives the other placement rules of both ties.

scaft_fa_ccmos_1
----------------

Circuit
~~~~~~~

``scaft_fa_ccmos_1`` is the 28-transistor complementary CMOS mirror adder of Figure 1 of
"Performance Analysis of High Speed Hybrid CMOS Full Adder Circuits for Low Voltage VLSI Design".
The carry stage drives the carry complement ``co_n`` and the sum stage derives the sum
complement ``s_n`` from it. Two inverters restore the true outputs. ::

   co_n = !(A B + CI (A + B))
   s_n  = !(A B CI + co_n (A + B + CI))
   S    = !s_n
   CO   = !co_n

Because both functions are self-dual, each stage's PMOS network can have the same
series-parallel structure as its NMOS network instead of the dual structure. No path has more
than three devices in series, and the pull-up and pull-down paths of a stage have the same depth.

====  =========  ===========================
port  direction  function
====  =========  ===========================
A     input      addend
B     input      addend
CI    input      carry in
S     output     sum, A xor B xor CI
CO    output     carry out, majority of A B CI
VDD   supply     3.3 V
VSS   supply     ground
====  =========  ===========================

Devices
~~~~~~~

Every device is a single finger (``ng=1``) with L = 0.45 um. NMOS bodies are on VSS and PMOS
bodies on VDD. The internal nodes are ``nc1`` and ``nc2`` (carry NMOS), ``pc1`` and ``pc2``
(carry PMOS), ``ns1`` to ``ns3`` (sum NMOS) and ``ps1`` to ``ps3`` (sum PMOS).

======  ============  ======  =====  =====  ======
device  kind          W (um)  drain  gate   source
======  ============  ======  =====  =====  ======
XNC1    sg13_hv_nmos  0.55    nc1    A      VSS
XNC2    sg13_hv_nmos  0.55    nc1    B      VSS
XNC3    sg13_hv_nmos  0.55    co_n   CI     nc1
XNC4    sg13_hv_nmos  0.55    nc2    A      VSS
XNC5    sg13_hv_nmos  0.55    co_n   B      nc2
XPC1    sg13_hv_pmos  1.45    pc1    A      VDD
XPC2    sg13_hv_pmos  1.45    pc1    B      VDD
XPC3    sg13_hv_pmos  1.45    co_n   CI     pc1
XPC4    sg13_hv_pmos  1.45    pc2    A      VDD
XPC5    sg13_hv_pmos  1.45    co_n   B      pc2
XNS1    sg13_hv_nmos  0.55    ns1    A      VSS
XNS2    sg13_hv_nmos  0.55    ns1    B      VSS
XNS3    sg13_hv_nmos  0.55    ns1    CI     VSS
XNS4    sg13_hv_nmos  0.55    s_n    co_n   ns1
XNS5    sg13_hv_nmos  0.55    ns2    A      VSS
XNS6    sg13_hv_nmos  0.55    ns3    B      ns2
XNS7    sg13_hv_nmos  0.55    s_n    CI     ns3
XPS1    sg13_hv_pmos  1.45    ps1    A      VDD
XPS2    sg13_hv_pmos  1.45    ps1    B      VDD
XPS3    sg13_hv_pmos  1.45    ps1    CI     VDD
XPS4    sg13_hv_pmos  1.45    s_n    co_n   ps1
XPS5    sg13_hv_pmos  1.45    ps2    A      VDD
XPS6    sg13_hv_pmos  1.45    ps3    B      ps2
XPS7    sg13_hv_pmos  1.45    s_n    CI     ps3
XNIS    sg13_hv_nmos  0.55    S      s_n    VSS
XPIS    sg13_hv_pmos  1.45    S      s_n    VDD
XNIC    sg13_hv_nmos  0.55    CO     co_n   VSS
XPIC    sg13_hv_pmos  1.45    CO     co_n   VDD
======  ============  ======  =====  =====  ======

Sizing
~~~~~~

Every NMOS is 0.55 um wide and every PMOS 1.45 um. The sizes are chosen for the slow corner
(cornerMOShv ``mos_ss``, 3.0 V, 125 C), where the hv PMOS is much the weaker device. The PMOS
width is bounded by the layout at 1.46 um, where the highest row of gate contacts between the
bands meets Cnt.e against the PMOS diffusion. The PMOS is set just below that bound and the NMOS
is sized to carry the same current, so that with the equal stack depths of the mirror networks
each stage pulls up and down with about the same strength. The output inverters use the same
sizes. The cell's width is set by its gate count and not by these widths.

The drain currents below come from one operating point of ``benches/hv_drive_ss.sp`` at the slow
corner, with each device at full gate and drain bias.

======  ==========  ===============
device  W (um)      drain current
======  ==========  ===============
NMOS    0.80        274 uA
NMOS    0.55        188 uA
PMOS    1.60        203 uA
PMOS    1.45        184 uA
======  ==========  ===============

Per micrometre of width the PMOS gives 127 uA against 342 uA for the NMOS. These sizes are a
starting point. The sizing sweep of the study, at the slow corner at -40 and 150 C, has not been
run yet and will replace them.

Layout
~~~~~~

The cell is 27 sites wide, 12.96 x 3.78 um, or 48.99 um2 (the ``area_um2`` figure of signoff's
lvs check). Three diffusion strips run from left to right.

=====================  ==========================================
strip                  gates from left to right
=====================  ==========================================
S inverter             XNIS
sum stage              XNS4, XNS2, XNS1, XNS3, XNS5, XNS6, XNS7
carry stage, CO        XNC2, XNC1, XNC3, XNC5, XNC4, XNIC
=====================  ==========================================

The PMOS of each gate shares its poly column (XPS4 above XNS4, and so on). The sum stage begins
with the ``co_n`` gate and the carry stage ends with the CO inverter, so the two ``co_n`` gates and
the two outputs lie outside the span of the input wiring.

Wiring is in poly and Metal1, on horizontal rows at a pitch of 0.34 um. The pins lie on the
horizontal tracks instead, as the last two rows of the table show.

=======================  ==================================================
height (um)              Metal1
=======================  ==================================================
0.42                     VSS contacts, strapped down to the rail
0.60                     other NMOS contacts
0.81                     jumpers of ``ns1`` and ``nc1`` over the VSS contacts
1.15                     CI line and its gate contacts
1.49                     A line and its gate contacts, ``s_n`` to XNIS
1.83                     B line and its gate contacts, ``co_n`` gate contacts
2.21                     ``co_n`` across the cell
2.55                     ``s_n`` across the sum stage, ``pc1`` jumper
2.89                     ``ps1`` jumper
3.36                     VDD contacts, strapped up to the rail
0.84 (track)             CI pin block, tabs of S and CO to their second track
1.26 and 1.68 (tracks)   A and B pin blocks, from the CI line to the B line
=======================  ==================================================

The NMOS contacts of ``s_n`` (right end of the sum stage) and of ``co_n`` (carry stage) lie under
the input lines, so each joins its PMOS row in Metal2 on one vertical track, at x = 6.96 um for
``s_n`` and x = 10.32 um for ``co_n``. The LEF declares both as OBS.

Every signal pin is Metal1 and keeps M1.b from the rails and from every other net. Each input pin
is a block over two vertical tracks, joined to its input line, and each output is a column over
one vertical track with a tab to the next track inwards. The table gives each pin shape and the
access points that it holds. An access point is a crossing of a vertical track (x = 0.24 + k x
0.48 um) and a horizontal track (y = k x 0.42 um) where a Via1 with its Metal1 enclosure (V1.c on
two sides and V1.c1 on the other two, in either orientation) lies wholly inside the pin shapes and
keeps M1.b from the Metal1 of every other net.

===  =======  =======  =======  =======  ====================  ======================  ======
pin  x0 (um)  x1 (um)  y0 (um)  y1 (um)  vertical tracks (um)  horizontal tracks (um)  points
===  =======  =======  =======  =======  ====================  ======================  ======
S    0.135    0.385    0.40     3.38     0.24                  0.84 to 2.94            6
S    0.225    0.825    0.695    0.985    0.72                  0.84                    1
B    2.535    3.225    1.07     1.91     2.64 and 3.12         1.26 and 1.68           4
CI   5.415    6.105    0.40     1.23     5.52 and 6.00         0.84                    2
A    11.175   11.865   1.07     1.91     11.28 and 11.76       1.26 and 1.68           4
CO   12.135   12.635   0.695    0.985    12.24                 0.84                    1
CO   12.475   12.825   0.40     3.38     12.72                 0.84 to 2.94            6
===  =======  =======  =======  =======  ====================  ======================  ======

The tracks at y = 0.42 and 3.36 um hold no access point, because a landing there would come
closer to a rail than M1.b. The CI pin reaches only the track at y = 0.84 um, because the A line
lies M1.b above the CI line. Each input block is 0.69 um wide, so that wherever one of its edges
lies closer than 0.22 um to another net, the parallel run stays below the 1.0 um at which M1.e
applies.

The pin shapes and the counts are those of the layout code at the run named under Runs below.
``tests/test_access.py`` counts the access points of every signal pin of every cell from the
drawn cell, and requires at least one for every pin and two vertical tracks for every pin of an
adder.

Labelled internal nets
~~~~~~~~~~~~~~~~~~~~~~

``co_n`` and ``s_n`` carry Metal1 text labels in the top cell, under the schematic's net names.
``signoff extract`` keeps these names, so a bench that instantiates the extracted netlist as
``x1`` probes them as ``v(x1.co_n)`` and ``v(x1.s_n)``.

Runs
~~~~

The layout with the pins above was built by ``make`` with ``SCAFT_JOBS=2`` (GDS, LEF,
extraction, Liberty at typ and slow from 58 ngspice runs of 2,312 transients, and Verilog). It then
passed ``signoff run signoff/scaft.toml --only
drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,rebuilt`` (signoff 1.6c) together with
``scaft_inv_1`` and ``scaft_tap_1``, and ``make unit`` passed. That signoff run gave the area of
48.989 um2 and a ``wiring_fF`` figure of 18.07 fF. The pex check on the layout before the input
pins were widened gave 17.61 fF. The input capacitances below are those of the Liberty files that
the same ``make`` wrote, beside those of the Liberty files of the earlier layout.

====  ===================  ================  ====================  =================
pin   typ, earlier (fF)    typ, now (fF)     slow, earlier (fF)    slow, now (fF)
====  ===================  ================  ====================  =================
A     17.82                18.03             17.21                 17.42
B     17.36                17.54             16.86                 17.04
CI    11.41                11.52             11.09                 11.19
====  ===================  ================  ====================  =================

``benches/fa_ccmos_states.sp`` was run on the netlist that ``signoff extract signoff/scaft.toml``
wrote for this layout (``build/extracted/scaft_fa_ccmos_1.spice``) at the typical corner
(cornerMOShv ``mos_tt``, 3.3 V, 25 C), one operating point for each input state. It gave the same
figures to the printed digits as on the layout before the pin change. The deck runs in a folder
two levels below ``build/`` beside a copy of the kit's ngspice ``.spiceinit``, with
``PDK=ihp-sg13g2`` in the environment because that file reads it.

==  ==  ==  =====  ======  =====================
A   B   CI  S (V)  CO (V)  supply current (pA)
==  ==  ==  =====  ======  =====================
0   0   0   0.0    0.0     0.51
0   0   1   3.3    0.0     0.67
0   1   0   3.3    0.0     0.60
0   1   1   0.0    3.3     0.68
1   0   0   3.3    0.0     0.61
1   0   1   0.0    3.3     0.60
1   1   0   0.0    3.3     0.64
1   1   1   3.3    3.3     0.71
==  ==  ==  =====  ======  =====================

Every low output was below 1 nV and every high output was 3.3 V to the printed digits, and
``s_n`` and ``co_n`` were the complements of S and CO in every state. Apart from the
characterisation, no transient, timing or energy bench has been run on this cell yet.
