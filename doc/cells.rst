Cells
=====

Every cell is drawn by its own layout code in ``scaft/cells/NAME.py`` on the primitives of ``scaft/draw/``, from the schematic ``cells/NAME.spice``. The layout code places each schematic device by its instance name, and the build stops when a device is missing, extra, or differs in model, gate net, diffusion nets, width or length. All devices are ``sg13_hv_nmos`` or ``sg13_hv_pmos`` with L = 0.45 um, and ``make check-devices`` holds every schematic and every extracted netlist to that.

Areas are those that signoff's ``lvs`` check reports as ``CELL.area_um2``. For the inverter, the tap and the adder they come from a whole run of ``signoff run signoff/scaft.toml`` (5.4432 um\ :sup:`2` for the inverter, 3.6288 um\ :sup:`2` for the tap and 48.989 um\ :sup:`2` for the adder). For the buffer, the ties and the fills they come from ``signoff run signoff/scaft.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,rebuilt`` on all nine cells, which passed every item and gave the same figures for the first three. For XOR2 and XNOR2 (25.4016 um\ :sup:`2` each) they come from the same items run on all eleven cells, named under scaft_fa_ccmos_1, section Runs. For the design 2 adder (48.989 um\ :sup:`2`) it comes from the run named under scaft_fa_xorxnor_1, section Runs. The kit's areas are the SIZE of its macros in ``sg13g2_stdcell.lef``, whose site is also 0.48 x 3.78 um.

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

Well tie and endcap, two sites (0.96 x 3.78 um, 3.63 um\ :sup:`2`), with no device. A P+ substrate tie under VSS and an N+ NWell tie below VDD are each reached by a Metal1 tongue from the rail. The substrate tie's implant stays half of pSD.b inside the cell box on every side, so that the tap keeps pSD.j1 from the NMOS gates of any cell in a flipped row and pSD.b from a flipped tap. The NWell tie (0.34 x 0.565 um, one contact) lies in a hole of a PMOS implant that covers the rest of the well as far as a logic cell's implant reaches. The row template page gives the other placement rules of both ties.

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
XNC1    sg13_hv_nmos  0.50    nc1    A      VSS
XNC2    sg13_hv_nmos  0.50    nc1    B      VSS
XNC3    sg13_hv_nmos  0.50    co_n   CI     nc1
XNC4    sg13_hv_nmos  0.50    nc2    A      VSS
XNC5    sg13_hv_nmos  0.50    co_n   B      nc2
XPC1    sg13_hv_pmos  1.37    pc1    A      VDD
XPC2    sg13_hv_pmos  1.37    pc1    B      VDD
XPC3    sg13_hv_pmos  1.37    co_n   CI     pc1
XPC4    sg13_hv_pmos  1.37    pc2    A      VDD
XPC5    sg13_hv_pmos  1.37    co_n   B      pc2
XNS1    sg13_hv_nmos  0.50    ns1    A      VSS
XNS2    sg13_hv_nmos  0.50    ns1    B      VSS
XNS3    sg13_hv_nmos  0.50    ns1    CI     VSS
XNS4    sg13_hv_nmos  0.50    s_n    co_n   ns1
XNS5    sg13_hv_nmos  0.50    ns2    A      VSS
XNS6    sg13_hv_nmos  0.50    ns3    B      ns2
XNS7    sg13_hv_nmos  0.50    s_n    CI     ns3
XPS1    sg13_hv_pmos  1.37    ps1    A      VDD
XPS2    sg13_hv_pmos  1.37    ps1    B      VDD
XPS3    sg13_hv_pmos  1.37    ps1    CI     VDD
XPS4    sg13_hv_pmos  1.37    s_n    co_n   ps1
XPS5    sg13_hv_pmos  1.37    ps2    A      VDD
XPS6    sg13_hv_pmos  1.37    ps3    B      ps2
XPS7    sg13_hv_pmos  1.37    s_n    CI     ps3
XNIS    sg13_hv_nmos  0.50    S      s_n    VSS
XPIS    sg13_hv_pmos  1.37    S      s_n    VDD
XNIC    sg13_hv_nmos  0.50    CO     co_n   VSS
XPIC    sg13_hv_pmos  1.37    CO     co_n   VDD
======  ============  ======  =====  =====  ======

Sizing
~~~~~~

Every NMOS is 0.50 um wide and every PMOS 1.37 um, the widths with the least energy-delay product
in the sizing sweep (see Sizing sweep below). The output inverters use the same sizes. The layout
code draws the adder only within a narrow range of widths. Below 0.42 um NMOS no contact of a
signal net fits inside the pin limits. Above 0.66 um NMOS or 1.46 um PMOS the three rows of gate
contacts between the bands meet Cnt.e against the diffusion. Below 1.37 um PMOS the upper wiring
rows, which follow the PMOS diffusion, reach the VDD contacts. The sweep's pick lies on that last
bound. The cell's width is set by its gate count and not by these widths.

The widths before the sweep were 0.55 um and 1.45 um. They were chosen so that the NMOS carries the
same current as a PMOS just below the upper bound, so that with the equal stack depths of the
mirror networks each stage pulls up and down with about the same strength. The sweep's pick keeps
that balance, as the drain currents below show. They come from one operating point of
``benches/hv_drive_ss.sp`` at the slow corner (cornerMOShv ``mos_ss``, 3.0 V, 125 C), with each
device at full gate and drain bias.

======  ==========  ===============
device  W (um)      drain current
======  ==========  ===============
NMOS    0.80        274 uA
NMOS    0.50        172 uA
PMOS    1.60        203 uA
PMOS    1.37        174 uA
======  ==========  ===============

Per micrometre of width the PMOS gives 127 uA against 342 uA for the NMOS.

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
0.575                    other NMOS contacts
0.81                     jumpers of ``ns1`` and ``nc1`` over the VSS contacts
1.15                     CI line and its gate contacts
1.49                     A line and its gate contacts, ``s_n`` to XNIS
1.83                     B line and its gate contacts, ``co_n`` gate contacts
2.29                     ``co_n`` across the cell
2.63                     ``s_n`` across the sum stage, ``pc1`` jumper
2.97                     ``ps1`` jumper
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
adder and every input of XOR2 and XNOR2.

Labelled internal nets
~~~~~~~~~~~~~~~~~~~~~~

``co_n`` and ``s_n`` carry Metal1 text labels in the top cell, under the schematic's net names.
``signoff extract`` keeps these names, so a bench that instantiates the extracted netlist as
``x1`` probes them as ``v(x1.co_n)`` and ``v(x1.s_n)``.

Runs
~~~~

The adder at the sweep's widths was built by ``make`` with ``SCAFT_JOBS=2`` together with the rest of
the library, XOR2 and XNOR2 included (GDS, LEF, extraction, Liberty at typ and slow from 120 ngspice
runs of 4,184 transients in 346 s, and Verilog). All eleven cells then passed ``signoff run
signoff/scaft.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,rebuilt -j 2``
(signoff 1.6c). That run gave the adder's area of 48.989 um2 and a ``wiring_fF`` figure of
17.87 fF, against 18.07 fF at 0.55/1.45 um. The input capacitances below are those of the Liberty
files that the same ``make`` wrote, beside those of the Liberty files at 0.55/1.45 um.

====  =====================  ====================  ======================  =====================
pin   typ, 0.55/1.45 (fF)    typ, 0.50/1.37 (fF)   slow, 0.55/1.45 (fF)    slow, 0.50/1.37 (fF)
====  =====================  ====================  ======================  =====================
A     18.03                  17.23                 17.42                   16.66
B     17.54                  16.22                 17.04                   15.76
CI    11.52                  11.05                 11.19                   10.75
====  =====================  ====================  ======================  =====================

The typical delays of the Verilog model, at the middle grid point, rose by 1 to 4 % (A to S,
648/625 ps rising/falling before, 662/649 ps now).

``benches/fa_ccmos_states.sp`` was run on the netlist that ``signoff extract signoff/scaft.toml``
wrote for this layout (``build/extracted/scaft_fa_ccmos_1.spice``) at the typical corner
(cornerMOShv ``mos_tt``, 3.3 V, 25 C), one operating point for each input state. The deck runs in a
folder two levels below ``build/`` beside a copy of the kit's ngspice ``.spiceinit``, with
``PDK=ihp-sg13g2`` in the environment because that file reads it.

==  ==  ==  =====  ======  =====================
A   B   CI  S (V)  CO (V)  supply current (pA)
==  ==  ==  =====  ======  =====================
0   0   0   0.0    0.0     0.48
0   0   1   3.3    0.0     0.63
0   1   0   3.3    0.0     0.56
0   1   1   0.0    3.3     0.64
1   0   0   3.3    0.0     0.58
1   0   1   0.0    3.3     0.57
1   1   0   0.0    3.3     0.61
1   1   1   3.3    3.3     0.68
==  ==  ==  =====  ======  =====================

Every low output was below 1 nV and every high output was 3.3 V to the printed digits, and
``s_n`` and ``co_n`` were the complements of S and CO in every state. The study's levels and
timing benches of this cell, at both corners and four temperatures, are described on the study
page.

scaft_buf_1
-----------

Buffer, X = A, in two inverting stages. Five sites (2.40 x 3.78 um, 9.07 um\ :sup:`2`, against
7.26 um\ :sup:`2` for the kit's four-site ``sg13g2_buf_1``).

====  =========  ========
port  direction  function
====  =========  ========
A     input      data in
X     output     A
VDD   supply     3.3 V
VSS   supply     ground
====  =========  ========

======  ============  ======  =====  =====  ======
device  kind          W (um)  drain  gate   source
======  ============  ======  =====  =====  ======
XN0     sg13_hv_nmos  0.50    n1     A      VSS
XP0     sg13_hv_pmos  1.00    n1     A      VDD
XN1     sg13_hv_nmos  0.80    X      n1     VSS
XP1     sg13_hv_pmos  1.60    X      n1     VDD
======  ============  ======  =====  =====  ======

Sizing
~~~~~~

The output stage uses the full width of both bands and drives as ``scaft_inv_1`` does, which
keeps the library's ``_1`` drive. A stronger output would need a second
finger and at least two more sites, which is a later drive strength. The first stage is made
smaller to lighten the buffer's load on the net that drives it, which is the reason a flow
inserts a buffer. Its size was chosen with ``benches/buf_sizing_ss.sp``, run once with ngspice on
schematic devices at the slow corner (cornerMOShv ``mos_ss``, 3.0 V, 125 C). An ideal ramp of
0.15 ns drives a 0.8/1.6 um inverter, which drives each candidate buffer into a capacitor. The
input capacitance is the charge that the buffer's input takes on a rise from an ideal ramp,
divided by VDD. Delays run from the ramp's 50 % point to the buffer's output at 50 %.

=================  ==================  ===============  ===============  ================  ================
first stage (um)   input capacitance   rise at 25 fF    fall at 25 fF    rise at 100 fF    fall at 100 fF
=================  ==================  ===============  ===============  ================  ================
0.42/0.84          2.86 fF             450 ps           411 ps           1041 ps           842 ps
0.50/1.00          3.38 fF             445 ps           398 ps           1036 ps           829 ps
0.60/1.20          4.02 fF             442 ps           388 ps           1033 ps           818 ps
0.80/1.60          5.32 fF             442 ps           379 ps           1033 ps           809 ps
=================  ==================  ===============  ===============  ================  ================

Against a first stage as large as the output stage, 0.5/1.0 um takes 36 % less input
capacitance and loses 3 ps on the rise and 19 ps on the fall into 25 fF (an adder input of
17.8 fF and some wire). Going down to 0.42/0.84 um, about the least NMOS on which a contact of a
signal net fits inside the pin limits, saves 0.52 fF more for another 5 to 13 ps. The committed
typical Liberty gives the buffer 3.79 fF of input capacitance and a delay of 274 ps rising and
305 ps falling at the middle grid point (slew 0.35 ns, load 0.025 pF), from the ``make`` run that
built it.

Layout
~~~~~~

Both stages share one diffusion strip in each band, starting at x = 0.17 um: the ``n1`` drain
column (x = 0.32 um), the first gate (A, x = 0.735 um), the shared supply contacts
(x = 1.15 um), the output gate (``n1``, x = 1.565 um) and the X drain column (x = 1.98 um). The
output stage's wider diffusion starts Gat.d right of the first gate's poly. The band therefore
steps out between the two gates, and the shared contacts lie on the narrower part alone (one VSS
contact, three VDD contacts).

``n1`` joins its drains in the left column and runs on a strap at y = 0.73 to 0.89 um, under
pin A, to the gate contact of the output stage at y = 1.29 um, Cnt.e above the NMOS diffusion.
Pin A is a bar over the track at x = 0.72 um from y = 1.07 um, around the gate contact at
y = 1.68 um, widened to the track at x = 1.20 um from y = 1.535 to 2.245 um. Pin X is the drain
column widened over the track at x = 2.16 um for the full pin height, and reaching back over the
track at x = 1.68 um from y = 1.955 to 3.085 um, clear of ``n1``'s gate contact. The strips start
0.02 um further in than the template's edge gap, so that ``n1``'s gate contact keeps M1.b from
pin A's landing at x = 1.20 um. The layout code computes this start from the rule table, and a
table with a smaller Cnt.f moves it further in.

scaft_tiehi
-----------

Constant 1 for inputs that a design ties high. Three sites (1.44 x 3.78 um, 5.44 um\ :sup:`2`,
against 7.26 um\ :sup:`2` for the kit's ``sg13g2_tiehi``). Its LEF class is ``CORE TIEHIGH``.

====  =========  ========
port  direction  function
====  =========  ========
L_HI  output     1
VDD   supply     3.3 V
VSS   supply     ground
====  =========  ========

The port names ``L_HI`` and ``L_LO`` are those of the kit's own tie cells, and so those that the
ORFS platform of the kit names in ``TIEHI_CELL_AND_PORT`` and ``TIELO_CELL_AND_PORT``. A design
or a flow configuration written for the kit's library then finds the same pins here.

======  ============  ======  =====  =====  ======
device  kind          W (um)  drain  gate   source
======  ============  ======  =====  =====  ======
XMN     sg13_hv_nmos  0.50    lo     lo     VSS
XMP     sg13_hv_pmos  1.60    L_HI   lo     VDD
======  ============  ======  =====  =====  ======

The output comes through XMP, never from a rail by metal. XMN is diode-connected, and ``lo``
has no other DC path, so ``lo`` settles at VSS and holds XMP fully on. In use, no device has a
voltage across it and the cell draws only junction leakage. Two devices do this, fewer than the
plan's estimate of about four. The driver uses the full PMOS band. The diode is narrower than
its band so that its gate contact, Cnt.e above its diffusion at y = 0.99 um, leaves room for the
output pin on four horizontal tracks.

The strips are those of the inverter: the source column at x = 0.305 um, the shared gate at
x = 0.72 um and the drain column at x = 1.135 um. ``lo`` joins the diode's drain to its gate
contact on a strap at y = 0.91 to 1.07 um. Pin L_HI is a block over the tracks at x = 0.72 and
1.20 um from y = 1.25 to 3.38 um, which holds XMP's drain contacts. Because it is wider than
0.3 um over more than 1 um, it keeps M1.e (0.22 um) from the VDD source column.

scaft_tielo
-----------

Constant 0, the mirror of ``scaft_tiehi`` about the middle of the row. Three sites (1.44 x
3.78 um, 5.44 um\ :sup:`2`, against 7.26 um\ :sup:`2` for the kit's ``sg13g2_tielo``). Its LEF
class is ``CORE TIELOW``.

====  =========  ========
port  direction  function
====  =========  ========
L_LO  output     0
VDD   supply     3.3 V
VSS   supply     ground
====  =========  ========

======  ============  ======  =====  =====  ======
device  kind          W (um)  drain  gate   source
======  ============  ======  =====  =====  ======
XMP     sg13_hv_pmos  1.00    hi     hi     VDD
XMN     sg13_hv_nmos  0.80    L_LO   hi     VSS
======  ============  ======  =====  =====  ======

The diode-connected XMP holds ``hi`` at VDD, and XMN passes VSS to L_LO. The diode's gate
contact lies Cnt.e below its diffusion at y = 2.29 um, and pin L_LO is a block over the tracks at
x = 0.72 and 1.20 um from y = 0.40 to 2.03 um, which holds XMN's drain contacts.

scaft_fill_1
------------

Row fill of one site (0.48 x 3.78 um, 1.81 um\ :sup:`2`, the same area as the kit's
``sg13g2_fill_1``). It has no device and no signal pin. It draws the row frame of the logic
cells and nothing else: both rails with their pins, NWell, pSD, ThickGateOx, DigiBnd and prBoundary, to the
extents of the row template. A gap between cells that the flow fills therefore leaves the wells,
the PMOS implant and the oxide as continuous as two abutted logic cells would. Unlike the kit's
fills, it holds no diffusion or poly. Its LEF class is ``CORE SPACER``. Like the tap, it is in
both Liberty files with its area, its supply pins, ``dont_touch`` and ``dont_use``, and its
Verilog model has only ``VDD`` and ``VSS``.

scaft_fill_2
------------

Row fill of two sites (0.96 x 3.78 um, 3.63 um\ :sup:`2`, the same area as the kit's
``sg13g2_fill_2``), drawn as ``scaft_fill_1``.

scaft_fill_4
------------

Row fill of four sites (1.92 x 3.78 um, 7.26 um\ :sup:`2`, the same area as the kit's
``sg13g2_fill_4``), drawn as ``scaft_fill_1``.

scaft_xor2_1
------------

Exclusive OR, Y = A ^ B, fourteen sites (6.72 x 3.78 um, 25.40 um\ :sup:`2`, against
14.52 um\ :sup:`2` for the kit's eight-site ``sg13g2_xor2_1``).

Circuit
~~~~~~~

Two input inverters make ``an`` = !A and ``bn`` = !B, and a complementary complex gate makes the
output. ::

   Y = !(A B + an bn)

The NMOS network holds the series pairs A, B and ``an``, ``bn`` in parallel. The PMOS network holds
the parallel pairs A, B and ``an``, ``bn`` in series, joined at ``p1``. In every input state one
network conducts from its rail to Y and the other is off, so the output swings from rail to rail and
the cell draws only leakage when it is settled. The kit's ``sg13g2_xor2_1`` uses ten devices and a
NOR2 in place of the inverters. The twelve devices here are those of "Scaft architecture", section Cells.

====  =========  ========
port  direction  function
====  =========  ========
A     input      operand
B     input      operand
Y     output     A xor B
VDD   supply     3.3 V
VSS   supply     ground
====  =========  ========

Devices
~~~~~~~

Every device is a single finger with L = 0.45 um. NMOS bodies are on VSS and PMOS bodies on VDD. The
internal nodes are ``an``, ``bn``, ``n1`` and ``n2`` (between the NMOS of each series pair) and
``p1``.

======  ============  ======  =====  =====  ======
device  kind          W (um)  drain  gate   source
======  ============  ======  =====  =====  ======
XNIA    sg13_hv_nmos  0.60    an     A      VSS
XPIA    sg13_hv_pmos  0.60    an     A      VDD
XNIB    sg13_hv_nmos  0.60    bn     B      VSS
XPIB    sg13_hv_pmos  0.60    bn     B      VDD
XN1     sg13_hv_nmos  0.60    Y      B      n1
XN2     sg13_hv_nmos  0.60    n1     A      VSS
XN3     sg13_hv_nmos  0.60    n2     bn     VSS
XN4     sg13_hv_nmos  0.60    Y      an     n2
XP1     sg13_hv_pmos  1.60    p1     B      VDD
XP2     sg13_hv_pmos  1.60    p1     A      VDD
XP3     sg13_hv_pmos  1.60    Y      bn     p1
XP4     sg13_hv_pmos  1.60    Y      an     p1
======  ============  ======  =====  =====  ======

Sizing
~~~~~~

The widths are the sizing sweep's pick (see Sizing sweep below) over four groups: the inverters'
NMOS and PMOS, and the complex gate's NMOS and PMOS. The complex gate's PMOS sits at the full PMOS
band. The inverters drive only the complex gate, and the sweep found them best at equal NMOS and
PMOS widths, which keeps their input capacitance small. The sweep's ten best points lie within
1.5 % of one another.

Layout
~~~~~~

Three diffusion strips run from left to right: the B inverter, the complex gate and the A inverter.
Each inverter's gate lies on a vertical track (x = 0.72 and 6.00 um) and shares no diffusion with
the complex gate.

==================  ================  ==============================================  ==============================
strip               x (um)            NMOS terminals and gates                        PMOS terminals
==================  ================  ==============================================  ==============================
B inverter          0.155 to 1.285    ``bn``, XNIB, VSS                               ``bn``, VDD
complex gate        1.495 to 5.115    Y, XN1, ``n1``, XN2, VSS, XN3, ``n2``, XN4, Y   ``p1``, VDD, ``p1``, Y, ``p1``
A inverter          5.435 to 6.565    VSS, XNIA, ``an``                               VDD, ``an``
==================  ================  ==============================================  ==============================

The complex gate's four columns carry B, A, ``bn`` and ``an`` from left to right (x = 2.06, 2.89,
3.72 and 4.55 um), each an NMOS over its PMOS on one straight poly column. Because the PMOS strip
needs a contact at every terminal, the NMOS nodes ``n1`` and ``n2`` keep a contact's spacing but
have no contact. They are labelled on the diffusion layer (Activ, 1/0), where Magic takes a label.

Wiring is in poly and Metal1. The left inverter reaches the first column by a poly bridge and the
third on the lowest row. A, which the right inverter takes, must reach the second column across Y,
so it climbs beside the third and fourth columns to a row of its own in the PMOS band and crosses
over Y's PMOS contact there.

=====================  ==========================================================
height (um)            Metal1 or poly
=====================  ==========================================================
0.42                   VSS contacts, strapped down to the rail
0.73 to 0.945          output row joining both NMOS ends of Y, and the Y pin
1.205                  ``bn`` to the third column, ``an`` to the fourth
1.545                  A from its pin to the fourth column, and from the third
                       column to the second column's gate contact
1.68                   the inverters' gate contacts, and the poly bridge from
                       the B inverter to the first column (poly 1.53 to 1.83)
1.465 to 2.245         input pin blocks
2.92                   A across Y's PMOS contact, from x = 3.72 to 4.55 um
2.97                   ``p1`` under the VDD contact, from the first ``p1``
                       column to the second
3.26                   ``p1`` over Y's PMOS contact, from the second ``p1``
                       column to the third
3.36                   VDD contacts, strapped up to the rail
=====================  ==========================================================

The ``p1`` row over Y's contact runs 1.7 um beside the VDD rail, which is wider than 0.3 um, so it
keeps M1.e (0.22 um) from the rail instead of M1.b. Y's PMOS contact is the lowest that fits on the
PMOS diffusion, and the crossing row must lie M1.b above it. The complex gate's PMOS therefore
cannot be narrower than 1.13 um. Every NMOS and the inverters' PMOS can go down to 0.41 um, the least
width on which a contact of a signal net fits inside the pin limits. ``tests/test_xor2.py`` holds
each of these bounds.

Every signal pin is Metal1. Each input pin is a block over two vertical tracks around its inverter's
gate contact, from M1.b above the lowest row to a landing on the track at y = 2.10 um. The output
pin is the output row, with the vertical from it to Y's PMOS contact (x = 4.135 um, between tracks)
as a second shape. The output lands only on y = 0.84 um, but on six vertical tracks. The internal
nodes ``an``, ``bn`` and ``p1`` carry Metal1 text labels in the top cell, and ``n1`` and ``n2``
diffusion labels, all under the schematic's net names.

Runs
~~~~

Both gates were built by the ``make`` run and passed the signoff items named under scaft_fa_ccmos_1,
section Runs. That run gave 8.04 fF of ``wiring_fF`` for ``scaft_xor2_1`` and 7.95 fF for
``scaft_xnor2_1``. The Liberty files of the same ``make`` give these input capacitances and, in the
Verilog models, these typical delays at the middle grid point (slew 0.35 ns, load 0.025 pF).

=============  ====  ============  =============  ==============================
cell           pin   typ (fF)      slow (fF)      typ delay to Y, rise/fall (ps)
=============  ====  ============  =============  ==============================
scaft_xor2_1   A     9.30          9.02           398/492
scaft_xor2_1   B     7.07          6.83           393/505
scaft_xnor2_1  A     7.46          7.20           406/456
scaft_xnor2_1  B     6.77          6.57           460/524
=============  ====  ============  =============  ==============================

Each input drives one inverter and one column of the complex gate. In XOR2, A also carries the
route that crosses over Y in the PMOS band, the longest wiring of the cell, and it takes 2.2 fF more
than B. The study's levels and timing benches of both gates, at both corners and four
temperatures, are described on the study page.

In that ``make`` run the two gates took 81 s and 77 s of ngspice time (22 runs each), about 80 s
of the wall time on two workers, and their study benches add about 48 s of one core to signoff's
``spec`` check. ``make unit`` then ran 509 tests, of which 508 passed. The one that fails,
``tests/test_rca8.py::test_every_row_cell_with_a_function_has_an_instance``, stays as a listed
miss, because the test block ``rca8`` has no instance of either gate yet.

scaft_xnor2_1
-------------

Exclusive NOR, Y = !(A ^ B), fourteen sites (6.72 x 3.78 um, 25.40 um\ :sup:`2`, against
14.52 um\ :sup:`2` for the kit's eight-site ``sg13g2_xnor2_1``).

The cell is drawn by the same layout code as ``scaft_xor2_1``, with the roles of its nets exchanged.
::

   Y = !(A bn + an B)

The NMOS network holds the series pairs A, ``bn`` and ``an``, B in parallel, and the PMOS network the
parallel pairs A, ``bn`` and ``an``, B in series through ``p1``. The ports are those of
``scaft_xor2_1``, with Y the complement of A xor B.

======  ============  ======  =====  =====  ======
device  kind          W (um)  drain  gate   source
======  ============  ======  =====  =====  ======
XNIA    sg13_hv_nmos  0.60    an     A      VSS
XPIA    sg13_hv_pmos  0.90    an     A      VDD
XNIB    sg13_hv_nmos  0.60    bn     B      VSS
XPIB    sg13_hv_pmos  0.90    bn     B      VDD
XN1     sg13_hv_nmos  0.60    Y      A      n1
XN2     sg13_hv_nmos  0.60    n1     bn     VSS
XN3     sg13_hv_nmos  0.60    n2     an     VSS
XN4     sg13_hv_nmos  0.60    Y      B      n2
XP1     sg13_hv_pmos  1.60    p1     A      VDD
XP2     sg13_hv_pmos  1.60    p1     bn     VDD
XP3     sg13_hv_pmos  1.60    Y      an     p1
XP4     sg13_hv_pmos  1.60    Y      B      p1
======  ============  ======  =====  =====  ======

The widths are the third point of the sizing sweep over the same four groups, 0.5 % above its
least product. The sweep's pick, with 0.5/1.4 um in the complex gate, stopped the characterisation
at the slow corner. Into the Liberty table's greatest load (0.2 pF) after its slowest input edge
(2.5 ns), Y rose through the two 1.4 um PMOS in series to only 2.968 V within the characteriser's
window, short of the 2.970 V (1 % of VDD) that it requires. The third point is the best with the
complex gate's PMOS at 1.6 um, which ``scaft_xor2_1`` settles at 2.986 V in the same case. The
sweep's ten best points lie within 1 % of one another.

The A inverter stands on the left and the B inverter on the right. The columns carry A, ``bn``,
``an`` and B from left to right. A reaches the first column by a poly bridge and ``an`` the third on
the lowest row, as in ``scaft_xor2_1``. On the right, B reaches the fourth column by a second poly
bridge, and ``bn`` leaves the B inverter's output on the lowest row, climbs beside the fourth column
to the crossing row and comes down beside the third to the second column's gate contact. The pins,
heights and bounds are those of ``scaft_xor2_1``, with A on the left and B on the right.

scaft_fa_cpl_1
--------------

Circuit
~~~~~~~

``scaft_fa_cpl_1`` is a complementary pass-transistor logic (CPL) full adder with swing
restoration, 32 transistors. Section 2 of "Performance Analysis of High Speed Hybrid CMOS Full
Adder Circuits for Low Voltage VLSI Design" describes it only in words: 32 transistors, many
intermediate nodes together with their complements, small stack height, swing restoration, and
output inverters whose low-swing gates cost static power. Its transcript has no transistor-level
figure of it, so the circuit below is a reconstruction from that text.

Every network is an NMOS pass network that drives two complementary rails, and every rail pair
carries a cross-coupled PMOS pair. The NMOS passes a high level only up to VDD less a threshold,
and the PMOS pair then pulls the high rail to VDD and turns itself off. Every node therefore
settles at a rail, and the output inverters see full-swing gates, which is the swing restoration
of the text and removes the static current that the text attributes to plain CPL. ::

   an, bn, cin  = !A, !B, !CI                      input inverters
   x  = A ? bn : B       xn = A ? B : bn           XOR and XNOR rails
   xb = !xn              xnb = !x                  rail buffers
   s_p = CI ? xnb : xb   s_n = CI ? xb : xnb       sum rails
   co_p = x ? CI : B     co_n = x ? cin : bn       carry rails
   S  = !s_n             CO = !co_n

The sum network is gated by CI and cin and passes the buffered XOR rails, so that the XOR rails
drive only gates. The carry network is gated by the XOR rails and passes CI, cin, B and bn (when
A = B, the carry is B). B rather than A is passed because the XOR strip ends on ``bn`` and B's contact lies in it, so
the carry strips can sit next to the XOR strip. The three input inverters (6 devices), the twelve
pass devices, the three restoring pairs (6), the two rail buffers (4) and the two output inverters
(4) make the 32 devices.

====  =========  ===========================
port  direction  function
====  =========  ===========================
A     input      addend
B     input      addend
CI    input      carry in
S     output     A xor B xor CI
CO    output     AB + CI (A + B)
VDD   supply     3.3 V
VSS   supply     ground
====  =========  ===========================

Devices
~~~~~~~

Every device is a single finger (``ng=1``) with L = 0.45 um. NMOS bodies are on VSS and PMOS
bodies on VDD.

=======  ============  ======  =====  =====  ======
device   kind          W (um)  drain  gate   source
=======  ============  ======  =====  =====  ======
XNIA     sg13_hv_nmos  0.40    an     A      VSS
XPIA     sg13_hv_pmos  0.40    an     A      VDD
XNIB     sg13_hv_nmos  0.40    bn     B      VSS
XPIB     sg13_hv_pmos  0.40    bn     B      VDD
XNIC     sg13_hv_nmos  0.40    cin    CI     VSS
XPIC     sg13_hv_pmos  1.00    cin    CI     VDD
XNX1     sg13_hv_nmos  0.40    x      A      bn
XNX2     sg13_hv_nmos  0.40    x      an     B
XNX3     sg13_hv_nmos  0.40    xn     A      B
XNX4     sg13_hv_nmos  0.40    xn     an     bn
XPRX1    sg13_hv_pmos  0.31    x      xn     VDD
XPRX2    sg13_hv_pmos  0.31    xn     x      VDD
XNBX     sg13_hv_nmos  0.40    xb     xn     VSS
XPBX     sg13_hv_pmos  0.40    xb     xn     VDD
XNBXN    sg13_hv_nmos  0.40    xnb    x      VSS
XPBXN    sg13_hv_pmos  0.40    xnb    x      VDD
XNS1     sg13_hv_nmos  0.40    s_p    CI     xnb
XNS2     sg13_hv_nmos  0.40    s_p    cin    xb
XNS3     sg13_hv_nmos  0.40    s_n    CI     xb
XNS4     sg13_hv_nmos  0.40    s_n    cin    xnb
XPRS1    sg13_hv_pmos  0.31    s_p    s_n    VDD
XPRS2    sg13_hv_pmos  0.31    s_n    s_p    VDD
XNC1     sg13_hv_nmos  0.40    co_p   x      CI
XNC2     sg13_hv_nmos  0.40    co_p   xn     B
XNC3     sg13_hv_nmos  0.40    co_n   x      cin
XNC4     sg13_hv_nmos  0.40    co_n   xn     bn
XPRC1    sg13_hv_pmos  0.31    co_p   co_n   VDD
XPRC2    sg13_hv_pmos  0.31    co_n   co_p   VDD
XNOS     sg13_hv_nmos  0.40    S      s_n    VSS
XPOS     sg13_hv_pmos  1.00    S      s_n    VDD
XNOC     sg13_hv_nmos  0.40    CO     co_n   VSS
XPOC     sg13_hv_pmos  1.00    CO     co_n   VDD
=======  ============  ======  =====  =====  ======

Sizing
~~~~~~

The widths are the sizing sweep's pick (see Sizing sweep below). Every NMOS is 0.40 um wide. When
the adder was sized, the router drew NMOS only from 0.39 um, where the single contact on the NMOS
contact row first fits at the foot of the band, to 0.41 um, where the gate contacts on the lowest
wiring row meet Cnt.e against the diffusion. It now draws narrower NMOS too (see Routed cells
below), but above 0.41 um the adder's gates lose the lowest row and its routing fails
(``tests/test_fa_cpl_1.py``). The restoring PMOS are 0.31 um, the least width at which their
contact fits at the foot of the band, narrow against the pass
NMOS so that a rail is pulled down through its pass device against the pair. The input inverters
and the rail buffers have 0.40 um PMOS. The output inverters, and the CI inverter that shares their
strip, have 1.00 um PMOS. At 0.60 um, S did not settle within 1 % of VDD inside the characteriser's
window for the slow input ramp into 0.2 pF at the slow corner (2.95 V against 3.0 V), and the
characterisation stopped. The router draws PMOS up to the 1.60 um of the band.

Every input state was checked on the schematic by operating point at the slow corner at -40 and
150 C and at the typical corner at 25 C (``tests/test_fa_cpl_1.py``). Both rails of every network
and both outputs lay within 1 % of a rail in every state, with the complement on the other rail,
and no state drew more than 10 nA.

Layout
~~~~~~

The cell is drawn by the shared router (see Routed cells below). It is 49 sites wide, 23.52 x
3.78 um, or 88.91 um2. The NMOS strips run from left to right. Strips that meet on a net share its
contact.

=======================  ==============================================
strip                    gates from left to right
=======================  ==============================================
A and B inverters, XOR   XNIA, XNIB, XNX4, XNX3, XNX2, XNX1
carry, true rail         XNC2, XNC1
carry, complement, CI    XNC4, XNC3, XNIC, XNOC
and CO inverters
buffers, sum             XNBXN, XNBX, XNS3, XNS4, XNS1, XNS2
S inverter               XNOS
=======================  ==============================================

Each inverter's PMOS shares its poly column. Each restoring pair is a strip of its own, placed with
its first gate over an NMOS gate of the network whose rails it holds (XPRX1 over XNX3, XPRC1 over
XNC2, XPRS1 over XNS1). The columns of a restoring pair therefore hold two gates of different nets,
and their poly is split between the bands.

The router wires the 22 nets in 18 rounds. Metal2 runs on 26 of the 49 vertical tracks, against the
34 that the layout code allows. The rails of the XOR, carry and sum networks cross each other more
often than the seven Metal1 rows can hold, so Metal2 carries them past the contact columns. By the
spans of their pins alone, up to six nets cross one vertical track.

The LEF gives the Metal2 of B, CI and CO as part of their pins and every other net's Metal2, that of
VDD too, as OBS. Every input and output pin is a pair of Metal1 nodes on the row at y = 1.68 um, a
horizontal track, over two vertical tracks, where no other net's Metal2 passes and no Via1 stands
one level above or below. The access points that
``tests/test_access.py`` counts are:

===  =====================  ====================
pin  vertical tracks (um)   horizontal track (um)
===  =====================  ====================
A    1.20 and 1.68          1.68
B    4.56 and 5.04          1.68
CI   9.36 and 9.84          1.68
CO   13.20 and 13.68        1.68
S    21.84 and 22.32        1.68
===  =====================  ====================

Labelled internal nets
~~~~~~~~~~~~~~~~~~~~~~

``x``, ``xn``, ``xb``, ``xnb``, ``s_p``, ``s_n``, ``co_p`` and ``co_n`` carry Metal1 text labels in
the top cell, under the schematic's net names, so that a bench probes them as ``v(x1.x)`` and so
on.

Runs
~~~~

The views of the routed layout at the sweep's widths were built by ``make`` and checked by the whole
``signoff run signoff/scaft.toml`` of ``.ci/run`` on a fresh clone of commit 2dc1287, pinned to two
cores. drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and rebuilt passed every item of
all twelve cells (signoff 1.6c), and lvs gave the adder's area of 88.906 um2. In that run the
adder's characterisation took 164.5 s of run time in 25 ngspice runs at typ and 173.3 s in 24 runs
at slow, against 186.0 s and 137.3 s for ``scaft_fa_ccmos_1``. The Liberty files give input
capacitances at typ of 7.03 fF (A), 23.80 fF (B) and 15.75 fF (CI), and 6.92, 22.87 and 15.56 fF at
slow. B drives both carry pass devices as data besides the XOR's, which makes it the heaviest input.

scaft_fa_xorxnor_1
------------------

Circuit
~~~~~~~

``scaft_fa_xorxnor_1`` is design 2 of section 5.1 of "Performance Analysis of High Speed Hybrid
CMOS Full Adder Circuits for Low Voltage VLSI Design" (Figure 19), 16 transistors. The text gives
its parts. M1 to M3 form a 3T XOR and M4 to M6 a 3T XNOR, generated at the same time. The
cross-coupled PMOS M7 and M8 sit between the XOR and XNOR outputs, to remove the threshold loss at
low supply and the short-circuit power. Sum and carry come from transmission gates driven by the
XOR and XNOR nodes, with no restoring buffer. The transcript of Figure 19 gives the device labels
only as scattered text, without the wiring, so the circuit below is a reconstruction from the text.
It keeps the paper's numbering, and each device is the schematic instance of its number (M1 is
``XM1``). ::

   x  = A xor B         M1, M2, M3    3T XOR
   xn = !(A xor B)      M4, M5, M6    3T XNOR
   M7, M8                             cross-coupled PMOS between x and xn
   CO = x ? CI : A      M9 to M12     two transmission gates
   S  = x ? !CI : CI    M13 to M16    a transmission gate and a pair gated by CI

Section 3.5 of the paper describes the 3T XOR of the 9T adder as a CMOS inverter modified with a
PMOS pass transistor, M1 to M3, whose output loses a threshold at A = 1, B = 0 across M3, a loss
that a wider M3 reduces. The XOR here follows that description. M1 and M2 are an inverter of A
whose PMOS source is B, so that x = B while A is low and x is pulled low by M2 while A is high.
M3 is a PMOS gated by B that passes A, so that at A = 1, B = 0 it pulls x high against M2. The
XNOR is the dual. M4 is an NMOS gated by A with its source on B, M5 a PMOS from VDD gated by A,
and M6 an NMOS gated by B that passes A, which pulls xn low against M5 at A = 0, B = 1. M7 and M8
each pull one node to VDD while the other is low.

The transcript lists the output devices in two lines, M10, M11, M14 and M15 in one and M9, M12,
M13 and M16 in the other, which are read as the PMOS and the NMOS halves of four pairs. The carry
is a multiplexer of two transmission gates, M9 and M10 passing CI while x is high (A != B) and M11
and M12 passing A while x is low (A = B, when the carry is A). The sum needs CI and its
complement, and 16 devices leave none for an inverter of CI (see the design review, finding 10).
M13 and M14 therefore pass CI while x is low, and M15 (a PMOS gated by CI, from x) and M16 (an
NMOS gated by CI, from xn) form an inverter of CI that x and xn supply while x is high. While x is
low, the same pair passes x or xn weakly in the direction that the transmission gate already
drives.

====  =========  ===========================
port  direction  function
====  =========  ===========================
A     input      addend
B     input      addend
CI    input      carry in
S     output     A xor B xor CI
CO    output     AB + CI (A + B)
VDD   supply     3.3 V
VSS   supply     ground
====  =========  ===========================

The levels that the construction cannot restore are properties of the circuit:

- At A = 1, B = 0, x is high only as far as M3 and M8 win against M2, and S = x at CI = 0.
- At A = 0, B = 1, xn is low only as far as M6 wins against M5, and S = xn at CI = 1.
- At A = B = 0, x is pulled low only through the PMOS M1 and M3 and stops about a PMOS threshold
  above ground, with or without the cross-coupled pair. The pair restores only the XNOR high at
  A = B = 1, which M4 and M6 pass a threshold short of VDD. S and CO stay full swing in these
  states, because the transmission gates pass CI and A.
- The states with A != B draw static current from VDD and from the input that M3 or M6 passes.

Devices
~~~~~~~

Every device is a single finger (``ng=1``) with L = 0.45 um. NMOS bodies are on VSS and PMOS
bodies on VDD. The widths are the sizing sweep's pick (see Sizing below).

======  ============  ======  =====  =====  ======
device  kind          W (um)  drain  gate   source
======  ============  ======  =====  =====  ======
XM1     sg13_hv_pmos  1.60    x      A      B
XM2     sg13_hv_nmos  0.20    x      A      VSS
XM3     sg13_hv_pmos  1.60    x      B      A
XM4     sg13_hv_nmos  0.80    xn     A      B
XM5     sg13_hv_pmos  0.40    xn     A      VDD
XM6     sg13_hv_nmos  0.80    xn     B      A
XM7     sg13_hv_pmos  1.60    xn     x      VDD
XM8     sg13_hv_pmos  1.60    x      xn     VDD
XM9     sg13_hv_nmos  0.30    CO     x      CI
XM10    sg13_hv_pmos  0.80    CO     xn     CI
XM11    sg13_hv_pmos  0.80    CO     x      A
XM12    sg13_hv_nmos  0.30    CO     xn     A
XM13    sg13_hv_nmos  0.30    S      xn     CI
XM14    sg13_hv_pmos  0.80    S      x      CI
XM15    sg13_hv_pmos  0.80    S      CI     x
XM16    sg13_hv_nmos  0.30    S      CI     xn
======  ============  ======  =====  =====  ======

Sizing
~~~~~~

The widths are the pick of the sizing sweep (see Sizing sweep, scaft_fa_xorxnor_1, below). No
point of its grid keeps full swing, and none meets the specification's swing row (at most 10 % of
VDD) at both temperatures, so the pick is the least energy-delay product among the twelve points
within 0.5 % of VDD of the least worst loss. Its worst loss is 9.71 % of VDD at -40 C and 10.14 %
at 150 C in the study's levels bench, both at S for A = 1, B = 0, CI = 0, where S follows x and x
is held high by XM3 and XM8 against XM2. Two runs of that bench on the schematic at the pick, one
at each temperature, made by hand at commit 2ea5170 with ``scaft.study.run.run`` on the sweep's
subject and sized netlist, gave the same two figures (9.7125 % and 10.1356 %) and named that
state.

The twelve points share XM2 at 0.20 um, XM1, XM3, XM7 and XM8 at 1.60 um and XM4 and XM6 at
0.80 um, which set the two ratioed levels, and differ only in XM5 and the output gates, which move
the product and not the loss. The least worst loss over the grid falls as XM2 narrows, from
15.11 % at 0.40 um, the width at which the review simulated its reconstruction, to 12.00 % at
0.30 um, 10.73 % at 0.25 um and 10.13 % at 0.20 um. The output gates come out at the narrowest
widths of the grid (0.30 um NMOS, 0.80 um PMOS). The router draws XM2 at 0.20 um with a pad around
each contact (see Routed cells below).

Every device is drawn at the schematic's width, so the drawn cell is the sweep's pick. The study's
bench drives the inputs through ``scaft_buf_1``, which feeds XM3 and XM6 in the ratioed states.
With ideal sources, as below, the same worst level is 7.7 % to 8.2 % short of its rail.

Every input state was simulated on the schematic by operating point with
``tests/cases/fa_xorxnor/states.sp``, which ``tests/test_fa_xorxnor_1.py`` runs at the slow corner
(cornerMOShv ``mos_ss``, 3.0 V) at -40 and 150 C and at the typical corner (``mos_tt``, 3.3 V) at
25 C, with ideal input sources. The levels below were printed by the module's ``states`` helper
at commit 2ea5170, called for each of its ``CORNERS_RUN`` with ``PYTHONPATH=.:tests`` by
``.venv/bin/python``, and the test holds the same runs to the function and the swing row. The
current is that of VDD alone.

======  ========  ======  =====  ======  =====  ======  ========
corner  temp (C)  A B CI  S (V)  CO (V)  x (V)  xn (V)  VDD (uA)
======  ========  ======  =====  ======  =====  ======  ========
slow    -40       0 0 0   0.000  0.000   0.604  3.000   0.00
slow    -40       0 0 1   3.000  0.016   0.917  3.000   0.00
slow    -40       0 1 0   3.000  0.000   3.000  0.125   74.21
slow    -40       0 1 1   0.125  3.000   3.000  0.125   74.21
slow    -40       1 0 0   2.766  0.000   2.766  0.000   59.48
slow    -40       1 0 1   0.000  3.000   2.766  0.000   59.48
slow    -40       1 1 0   0.000  3.000   0.000  3.000   0.00
slow    -40       1 1 1   3.000  3.000   0.000  3.000   0.00
slow    150       0 0 0   0.000  0.000   0.892  3.000   0.00
slow    150       0 0 1   3.000  0.029   0.906  3.000   0.00
slow    150       0 1 0   3.000  0.000   3.000  0.163   49.84
slow    150       0 1 1   0.163  3.000   3.000  0.163   49.84
slow    150       1 0 0   2.755  0.000   2.755  0.000   44.34
slow    150       1 0 1   0.000  3.000   2.755  0.000   44.34
slow    150       1 1 0   0.000  3.000   0.000  3.000   0.00
slow    150       1 1 1   3.000  3.000   0.000  3.000   0.00
typ     25        0 0 0   0.000  0.000   0.871  3.300   0.00
typ     25        0 0 1   3.300  0.026   0.890  3.300   0.00
typ     25        0 1 0   3.300  0.000   3.300  0.180   92.73
typ     25        0 1 1   0.180  3.300   3.300  0.180   92.73
typ     25        1 0 0   3.048  0.000   3.048  0.000   77.51
typ     25        1 0 1   0.000  3.300   3.048  0.000   77.51
typ     25        1 1 0   0.000  3.300   0.000  3.300   0.00
typ     25        1 1 1   3.300  3.300   0.000  3.300   0.00
======  ========  ======  =====  ======  =====  ======  ========

S and CO are within 10 % of their rail in every state at all three corners, and within 1 % except
where a ratioed node reaches them: S at A = 1, B = 0, CI = 0 (x, 2.755 V at slow 150 C, 8.2 %) and
S at A = 0, B = 1, CI = 1 (xn, 0.163 V, 5.4 %). CO at A = B = 0, CI = 1 is 16 to 29 mV above
ground, where the unrestored x leaves XM9 slightly on against XM12. x at A = B = 0 stays at 0.60 V
(-40 C) to 0.89 V (150 C), a PMOS threshold above ground, and xn at A = B = 1 is at VDD through
XM7. The four states with A != B draw 44 to 93 uA from VDD.

Layout
~~~~~~

The cell is drawn by the shared router (see Routed cells below). It is 27 sites wide, 12.96 x
3.78 um, or 48.99 um2, the same as the 28-transistor ``scaft_fa_ccmos_1``. The narrowest placement
that the rules allow is 20 sites. The NMOS strips run from left to right, and each PMOS strip but
the pair's sits over the NMOS gates named.

===================================  ==========================  ===========================
strip                                NMOS gates, left to right   PMOS over them
===================================  ==========================  ===========================
XOR pull-down, 0.20 um, padded       XM2                         XM5 (0.40 um)
XNOR NMOS, 0.80 um                   XM4, XM6                    XM1, XM3 (1.60 um)
carry and sum NMOS, 0.30 um          XM12, XM9, XM13, XM16       XM11, XM10, XM14, XM15
                                                                 (0.80 um)
cross-coupled pair, 1.60 um                                      XM7, XM8
===================================  ==========================  ===========================

The carry and sum strips carry A, CO, CI and S on the same tracks in both bands, and their first
three columns hold gates of x and xn in opposite bands, whose poly is split between the bands. The
PMOS of 1.60 um cover every row above them, so the gates of XM1 and XM3 are contacted between the
bands on the columns that they share with XM4 and XM6, and those of the pair, which has no NMOS
under it, on the rows between the bands.

Each strip has one width, so the pick makes three NMOS and four PMOS strips, each with its own end
contacts and gaps. That, and the pair that no NMOS gate can share, make the cell seven sites (35 %)
wider than the narrowest placement.

The router wires the 8 nets in 42 of the 60 rounds that the layout code allows. Metal2 runs on 12
of the 27 vertical tracks, against the 12 that the layout code allows. It joins the NMOS and PMOS contacts of B, CO, CI and S, each on its own
track, across the rows that the input and gate nets hold, and carries x on one track and xn on four
to the gates of the output stage. The LEF gives the Metal2 of A, B, CI, CO and S as part of their
pins and that of x, xn and VDD as OBS. Every input and output pin is a pair of Metal1 nodes on the
row at y = 1.68 um over two vertical tracks, where no other net's Metal2 passes and no Via1 stands
one level above or below:

===  =====================  ====================
pin  vertical tracks (um)   horizontal track (um)
===  =====================  ====================
A    0.24 and 0.72          1.68
B    3.60 and 4.08          1.68
CO   5.52 and 6.00          1.68
CI   7.44 and 7.92          1.68
S    8.88 and 9.36          1.68
===  =====================  ====================

Labelled internal nets
~~~~~~~~~~~~~~~~~~~~~~

``x`` and ``xn`` carry Metal1 text labels in the top cell, under the schematic's net names, so that
a bench probes them as ``v(x1.x)`` and ``v(x1.xn)``. The paper names no other internal node.

Runs
~~~~

The sizing sweep ran at commit 8a2aab1 as ``SCAFT_JOBS=4 taskset -c 2-5 .venv/bin/python -m
scaft.study.sweep scaft_fa_xorxnor_1``, one thread per ngspice run, on four pinned cores while other
work used the rest of the machine. It took 49 min 43 s (2,983 s by its own count) for 384 points of
four runs each. ngspice stopped with a time step too small in six levels runs, each at the
internal node of A's input driver (``xdriver_a.n1``), and those points are listed under the table
and left out of the pick. A first run, at commit c958403, had stopped at the first of these after
15 minutes, before the sweep listed such points. The table in ``doc/sweep/scaft_fa_xorxnor_1.rst`` was then written again from the same run
folders by ``--again`` at commit 9a516ce (158 s), because the first rendering misstated the band's
rule in its text. The points file came out the same byte for byte, and so did the ranking.

The views at the pick were built by ``make views`` (5 s) and checked by ``make check-devices`` (13
cells, no fault) at commit 2ea5170, and the LEF that ``make lef`` wrote was committed as 4fbe310.
There ``signoff run --only drc,lvs,abutment,lef,pex`` (signoff 1.6c), on a temporary copy of
``signoff/scaft.toml`` that lists only this cell, with the tap as a cell entry of its own so that
DRC has the row's tap, passed every item in 13 s, and ``--only original`` passed apart. lvs matched 16
devices and 7 ports and gave an area of 48.989 um2, and pex 15.76 fF of wiring. Every other cell's
GDS came out byte for byte as before the router was extended.

The cell was characterised at both corners by ``make lib`` at commit f4f5b3e, with no transition
left out, and its Liberty and Verilog model were committed there. Its S and CO pass their input's
edge through transmission gates, so at the greatest input slews their slew is past 2.5 ns at any
load. Their ``max_capacitance`` (0.0281 pF for S and 0.0134 pF for CO, from the Liberty of commit
8fab151) is taken from the other rows of their tables (see the characterisation page). ``signoff run signoff/scaft.toml -j 4`` of the same commit passed drc,
lvs, pex, lef, original, abutment, logic, liberty, arcs and rebuilt for every cell, this one
included, and its levels and timing benches gave the figures of the study page.

Routed cells
------------

Cells of more than a few devices are wired by one router, ``scaft/draw/router.py``. A cell's module
gives its placement: the NMOS and PMOS diffusion strips in order, the nets and devices of each strip,
the gate net of every device, the pins and the labelled internal nets. ``scaft_fa_cpl_1`` was the
first cell drawn this way, and ``scaft_fa_xorxnor_1`` the second. ``scaft_fa_ccmos_1``, ``scaft_xor2_1`` and ``scaft_xnor2_1`` keep their
hand wiring.

Every diffusion contact and every gate lies on a vertical track (x = 0.24 + k x 0.48 um), so that
each can be reached from its own track whatever the rule table. The distances are the rules'
spacings rounded up to whole tracks:

=====================================  ==================================  ======
distance                               from                                tracks
=====================================  ==================================  ======
contact to gate                        Cnt.a / 2 + Cnt.f + L / 2           1
gate to gate over a junction           L + Gat.b1                          2
contact to the next strip's contact    Cnt.a + 2 Cnt.c + Act.b             2
first contact from the cell side       Cnt.a / 2 + Cnt.c + 0.15 um         1
=====================================  ==================================  ======

A raised spacing can therefore make a cell wider, and a lowered one leaves the placement as it is
until it crosses a whole track. The kit's DRC judges the lowered values in the hand-drawn cells,
which are drawn at the rules' own values. A PMOS strip may name a device and the NMOS gate under
which it should sit. It is placed there where the strips already placed leave room, and further
right where they do not.

The PMOS sit at the foot of their band (y = 1.91 um) and the NMOS at the foot of theirs
(y = 0.27 um), wherever the contact row fits on them from there. The router wires on the levels
below. Gate contacts take the rows between the bands for an NMOS gate and the rows above the PMOS
for a PMOS gate, and a column whose two gates share a net takes either. A row is offered to a gate
only where its contact and poly keep Cnt.e, Gat.d, Gat.b, Cnt.b and Cnt.f from every other shape.

Every width from Act.a (0.15 um) to the band is drawn, in one finger:

=====================  ===========================================================================
width (um)             drawn as
=====================  ===========================================================================
NMOS 0.15 to 0.30      channel raised so that its top encloses the contact row (y = 0.66 um), with a
                       pad 0.30 um high around each contact, Gat.d from the gate beside it
NMOS 0.30 to 0.39      raised so that its top encloses the contact row
NMOS 0.39 to 0.41      at the foot of the band
NMOS 0.41 to 0.80      at the foot of the band, and its gate gives up the lowest row (L0)
PMOS 0.15 to 0.31      raised, and padded below 0.30 um, as for the NMOS
PMOS 0.31 to 1.60      at the foot of the band, and its gate gives up the rows that its diffusion
                       reaches
=====================  ===========================================================================

Which strips stand at the foot and which NMOS keep L0 is decided under the committed rule table, so
that a raised Cnt.c or Cnt.e still stops the cell by name. A PMOS gate that finds no row above its
diffusion is contacted between the bands: on any of the three rows where no NMOS shares its column,
and on the highest (L2) where one of another gate net does, which then takes the lowest (L0), so that
the row between keeps the two poly contacts Gat.b apart.

=====  ===========  =======================================================
level  height (um)  holds
=====  ===========  =======================================================
N      0.51         NMOS contacts, VSS contacts strapped down to the rail
L0     0.90         Metal1 row, NMOS gate contacts
L1     1.29         Metal1 row, NMOS gate contacts
L2     1.68         Metal1 row, gate contacts, the pins
M      2.07         PMOS contacts, Metal1 row between them
U0     2.46         Metal1 row, PMOS gate contacts
U1     2.85         Metal1 row, PMOS gate contacts
U2     3.24         Metal1 row, narrow lines (M1.e to the rail), gate contacts
R      3.78         the VDD rail
=====  ===========  =======================================================

Metal1 runs along the rows and steps between neighbouring levels on a track. Metal2 runs on the
vertical tracks between any two levels, with Via1 at both ends. Two nets on one track keep a level
between their Metal2. Every VDD contact is joined to the rail, in Metal1 up its own track where
that is free and in Metal2 where not. A Via1 landing that no Metal1 of its net reaches takes a
neighbouring node of its level, so that it can grow to M1.d.

Routing is negotiated. The first round routes every net by a least-cost search, in an order
shuffled from a fixed seed. Each later round routes again every net that shares a node with
another, against the routes of all the others, and a shared node grows dearer with every round it
stays shared. A Metal2 jump costs as much as two Metal1 nodes, and once no node is shared each net
with Metal2 is routed once more with Metal2 as dear as a whole row, and kept where it then has less
Metal2. The same sources give the same GDS, byte for byte (the GDS carries a fixed date), and no
route is kept between runs.

A cell that cannot be drawn stops the build with its name. The router stops with the nets left
open after the placement's rounds (40 unless a cell gives more), with the count after the cell's
limit on Metal2 tracks, and before routing when the fixed rows cannot keep M1.b, M1.e or M2.b,
when a strip at the foot of its band cannot enclose its contact by Cnt.c, when an NMOS that keeps
L0 comes within Cnt.e of it, when a strip is narrower than Act.a or wider than its band, or when
the pads of a narrow strip come within Gat.d of its gates. Where a rule raised above the committed
table has taken a row from a gate and the routing then fails, the error names the rule and the
gate.

``tests/test_router.py`` draws each routed cell under the committed table, under the table of the
spacing fault and with each spacing of the table above lowered by a tenth, and holds the digest of
two draws equal.

The widths of the cells with devices against the narrowest placement that the rules allow, and the
vertical tracks on which they carry Metal2. For a routed cell the narrowest placement packs each
band's strips at the contacted poly pitch of 0.83 um, Act.b apart, off the tracks. The hand-drawn
cells are drawn at the rules' own values, so their diffusion spans their width less the side gaps.

==================  =====  =========  =============  ==========================================
cell                sites  narrowest  Metal2 tracks  Metal2 carries
==================  =====  =========  =============  ==========================================
scaft_inv_1         3      3          none
scaft_buf_1         5      5          none
scaft_tiehi         3      3          none
scaft_tielo         3      3          none
scaft_xor2_1        14     14         none
scaft_xnor2_1       14     14         none
scaft_fa_ccmos_1    27     27         2              the NMOS ends of ``s_n`` and ``co_n``
scaft_fa_cpl_1      49     41         26 (of 34)     rails that cross each other, VDD contacts
scaft_fa_xorxnor_1  27     20         12 (of 12)     A, B, CO, CI and S between the bands, x, xn
==================  =====  =========  =============  ==========================================

The CPL adder's placement on the tracks costs 8 sites (20 %) over the narrowest, and the design 2
adder's 7 sites (35 %), because each of its widths needs a strip of its own. Metal2 in a row
cell is an obstruction to the block's router, which is why the router takes it only where Metal1
has no way.

A signal pin's own Metal2 is part of the pin in the LEF, and every other Metal2, the supplies'
included, is OBS, and so is every Via1 cut. The router keeps every other net's Metal2 off the two
vertical tracks of each pin at the pin row, and the pin's own Via1 off the levels one above and one
below the pin row on those tracks (0.39 um, where a cut would come 0.20 um from the block's, under
V1.b), so that the block can drop Via1 on both. Before that rule, design 2's CO had Metal2
over both of its landings (its own on one track and another net's on the other, all OBS), and the
block's detailed router stopped with no access point for CO (``DRT-0073``). The CPL adder's B and
CI and design 2's A each had one of their two landings under another net's Metal2. Before the rule
on Via1, one landing of every design 2 pin and of the CPL adder's CO lay 0.20 um (cut to cut) from a
Via1 of the pin's own Metal2, which the kit's DRC flags as V1.b once a Via1 is dropped there (design
review, the review of the changes after design 2).

Pin access
----------

A router can drop Via1 on a pin wherever a vertical track (x = 0.24 + k x 0.48 um) crosses a
horizontal track (y = k x 0.42 um) and the Metal1 of the kit's ``Via1_YX`` or ``Via1_XX``
(0.21 x 0.29 um, end caps along y or along x) lies wholly on the pin's shapes and keeps M1.b from
the Metal1 of every other net, where the Metal2 that the block puts on the Via1 keeps M2.b from
the cell's Metal2 of every other net, and where the cut keeps V1.b from every Via1 of the cell that
it does not coincide with. ``scaft/access.py`` finds these crossings in the drawn cell, and the
table lists them for every signal pin. Every pin of the buffer, the ties and the adder, and every
input of XOR2 and XNOR2, offers two vertical tracks. Every pin of the CPL adder and of the design 2
adder lands on the row at y = 1.68 um only. The inverter's pins offer one. The adder's CI
lands on one horizontal track only, because the A line lies M1.b above the CI line. The output of
XOR2 and XNOR2 lands on the output row alone, on six vertical tracks.

==================  ====  ============  ==================================
cell                pin   track x (um)  horizontal tracks y (um)
==================  ====  ============  ==================================
scaft_inv_1         A     0.72          1.26, 1.68
scaft_inv_1         Y     1.20          0.84, 1.26, 1.68, 2.10, 2.52, 2.94
scaft_fa_ccmos_1    A     11.28         1.26, 1.68
scaft_fa_ccmos_1    A     11.76         1.26, 1.68
scaft_fa_ccmos_1    B     2.64          1.26, 1.68
scaft_fa_ccmos_1    B     3.12          1.26, 1.68
scaft_fa_ccmos_1    CI    5.52          0.84
scaft_fa_ccmos_1    CI    6.00          0.84
scaft_fa_ccmos_1    S     0.24          0.84, 1.26, 1.68, 2.10, 2.52, 2.94
scaft_fa_ccmos_1    S     0.72          0.84
scaft_fa_ccmos_1    CO    12.24         0.84
scaft_fa_ccmos_1    CO    12.72         0.84, 1.26, 1.68, 2.10, 2.52, 2.94
scaft_buf_1         A     0.72          1.26, 1.68, 2.10
scaft_buf_1         A     1.20          1.68, 2.10
scaft_buf_1         X     1.68          2.10, 2.52, 2.94
scaft_buf_1         X     2.16          0.84, 1.26, 1.68, 2.10, 2.52, 2.94
scaft_tiehi         L_HI  0.72          1.68, 2.10, 2.52, 2.94
scaft_tiehi         L_HI  1.20          1.68, 2.10, 2.52, 2.94
scaft_tielo         L_LO  0.72          0.84, 1.26, 1.68
scaft_tielo         L_LO  1.20          0.84, 1.26, 1.68
scaft_xor2_1        A     5.52          1.68, 2.10
scaft_xor2_1        A     6.00          1.68, 2.10
scaft_xor2_1        B     0.72          1.68, 2.10
scaft_xor2_1        B     1.20          1.68, 2.10
scaft_xor2_1        Y     2.16          0.84
scaft_xor2_1        Y     2.64          0.84
scaft_xor2_1        Y     3.12          0.84
scaft_xor2_1        Y     3.60          0.84
scaft_xor2_1        Y     4.08          0.84
scaft_xor2_1        Y     4.56          0.84
scaft_xnor2_1       A     0.72          1.68, 2.10
scaft_xnor2_1       A     1.20          1.68, 2.10
scaft_xnor2_1       B     5.52          1.68, 2.10
scaft_xnor2_1       B     6.00          1.68, 2.10
scaft_xnor2_1       Y     2.16          0.84
scaft_xnor2_1       Y     2.64          0.84
scaft_xnor2_1       Y     3.12          0.84
scaft_xnor2_1       Y     3.60          0.84
scaft_xnor2_1       Y     4.08          0.84
scaft_xnor2_1       Y     4.56          0.84
scaft_fa_cpl_1      A     1.20          1.68
scaft_fa_cpl_1      A     1.68          1.68
scaft_fa_cpl_1      B     4.56          1.68
scaft_fa_cpl_1      B     5.04          1.68
scaft_fa_cpl_1      CI    11.76         1.68
scaft_fa_cpl_1      CI    12.24         1.68
scaft_fa_cpl_1      S     21.84         1.68
scaft_fa_cpl_1      S     22.32         1.68
scaft_fa_cpl_1      CO    14.16         1.68
scaft_fa_cpl_1      CO    14.64         1.68
scaft_fa_xorxnor_1  A     4.56          1.68
scaft_fa_xorxnor_1  A     5.04          1.68
scaft_fa_xorxnor_1  B     2.16          1.68
scaft_fa_xorxnor_1  B     2.64          1.68
scaft_fa_xorxnor_1  CI    7.44          1.68
scaft_fa_xorxnor_1  CI    7.92          1.68
scaft_fa_xorxnor_1  S     8.40          1.68
scaft_fa_xorxnor_1  S     8.88          1.68
scaft_fa_xorxnor_1  CO    6.48          1.68
scaft_fa_xorxnor_1  CO    6.96          1.68
==================  ====  ============  ==================================

Sizing sweep
------------

``python -m scaft.study.sweep CELL`` sizes a cell on its schematic at the slow corner (cornerMOShv
``mos_ss``, 3.0 V) at -40 and 150 C. It is a design tool and runs by hand, never in CI. Each cell
has a table of device groups in ``scaft/study/sweep.py``, each group a set of schematic devices
that share one width, with its candidate widths and the width setting of the cell's layout code.
The sweep runs every combination of the groups' widths that the template bands and the cell's
layout code accept. A point that the layout code refuses to draw is left out before any run, so
each cell's layout bound is the layout code's own. A plan may instead be held to the template
bands alone (``drawn=False``), so that its grid is not cut down to what the router draws, and the
router is then extended to draw the pick before the cell lands. ``scaft_fa_xorxnor_1`` is swept
that way, from its schematic before its layout existed.

Each point is measured by the study's levels and timing benches (see "Full-adder study", sections
Benches and Figures), so drivers, loads, sequence, ``delay_ps`` and ``energy_fj`` are those of the
study: inputs through ``scaft_buf_1``, each output into four ``scaft_inv_1`` inputs. The candidate
stands in the bench under a name of its own (``CELL_sized``), so the drivers and loads keep their
committed widths when the inverter or the buffer is swept. A point keeps full swing when its
``swing_loss_pct`` is at most 1 % of VDD at both temperatures, the sweep's own bound inside the
specification's 10 %. A point whose timing run is void is dropped. The energy-delay product of a
point is ``energy_fj`` times ``delay_ps`` at each temperature, and the greater of the two counts.
The sweep picks the least, and of equal products the first in the table's order.

Where no point keeps full swing, the pick is the least product among the points whose worst loss
meets the specification's swing row at both temperatures. The bound is read from the swing rows of
``signoff/scaft.limits.toml`` (at most 10 % of VDD), and the sweep stops when those rows are missing,
unreadable or disagree. Where no point meets the row either, the pick is the least product among the
points within 0.5 % of VDD of the least worst loss, taken over the points with a measured delay. The
generated table ranks the points under the rule that made the pick and gives each point's worst loss.
``tests/test_sweep.py`` holds the pick to unequal values in both orders, to a swing just past each
bound (full swing, the swing row and the band above the least loss), to void timing runs, to garbled
figures and to a garbled or missing limits file, and holds the grid, the layout bound and the sized
netlist. It runs no simulation.

Each run writes every point to ``build/sweep/CELL/points.csv`` and the grid and the ten best points
to ``doc/sweep/CELL.rst``, which this page includes. The last row of each table is the schematic as
it stood at the run. The runs took these times with ``SCAFT_JOBS=2`` on the shared machine, four
ngspice runs a point. The CPL adder's table comes from a second run after the cell moved to the
shared router, with ``SCAFT_JOBS=4`` on four pinned cores (``taskset -c 2-5``) while other work
used the rest of the machine. Its pick did not change.

==================  ======  =========
cell                points  time (s)
==================  ======  =========
scaft_inv_1         96      79
scaft_buf_1         300     233
scaft_fa_ccmos_1    30      575
scaft_xor2_1        320     897
scaft_xnor2_1       320     783
scaft_fa_cpl_1      12      261
scaft_fa_xorxnor_1  384     2983
==================  ======  =========

The first run of ``scaft_xnor2_1`` stopped at its 171st point, where two steps of a transient at a
breakpoint printed at one time in ``levels_waves.txt`` and the figures refused the file. The study's
decks now write waveforms at 15 digits (``set numdgt=15``), and the run above came after that.

scaft_inv_1
~~~~~~~~~~~

.. include:: sweep/scaft_inv_1.rst

The committed inverter, 0.80/1.60 um, has a P/N width ratio of 2.0. Its switching point is
1.496 V, 0.453 VDD (``benches/inv_switching_point.sp``, typ, 25 C), and its typical ``cell_rise``
is 1.32 times its ``cell_fall``. The sweep's delay is the worse of the two edges, so it narrows the
NMOS until the edges meet. At 0.55/1.60 um the output rises in 223.6 ps and falls in 223.0 ps at
150 C, against 228.8 ps and 168.9 ps at 0.80/1.60 um, the switching point moves to 1.607 V
(0.487 VDD), and the smaller gate takes less energy from the driver. The product falls by 5.4 %.
The committed widths were kept. The inverter is the load of every bench of the study, so a change
moves every figure of the study as well as its own Liberty and the routed block, and the decision
is left to the owner of the plan.

scaft_buf_1
~~~~~~~~~~~

.. include:: sweep/scaft_buf_1.rst

The sweep picks a first stage larger than the committed 0.50/1.00 um. The study's delay runs from
the cell's own input pin, so the slower edge that a larger input gives its driver is not counted,
while the faster first stage is. The product therefore favours large input devices, against the
reason the first stage was made small. The committed buffer was kept, for that reason and because
it drives every bench of the study.

scaft_fa_ccmos_1
~~~~~~~~~~~~~~~~

.. include:: sweep/scaft_fa_ccmos_1.rst

The run was made on the schematic at 0.55/1.45 um, the row marked schematic. Its pick,
0.50/1.37 um, now stands in the schematic and the layout code. It lies on the least PMOS that the
layout code can draw, so a narrower PMOS could be better still.

scaft_xor2_1
~~~~~~~~~~~~

.. include:: sweep/scaft_xor2_1.rst

The run was made on the schematic at 0.6/1.2 um for the inverters and 0.6/1.4 um for the complex
gate, the row marked schematic. Its pick now stands in the schematic and the layout code.

scaft_xnor2_1
~~~~~~~~~~~~~

.. include:: sweep/scaft_xnor2_1.rst

The run was made on the same starting widths as that of ``scaft_xor2_1``. Its third point, with the
complex gate at 0.6/1.6 um, stands in the schematic and the layout code, because the pick does not
settle into 0.2 pF within the characteriser's window at the slow corner (see scaft_xnor2_1, above).
The sweep does not weigh the drive into the Liberty table's greatest load.

scaft_fa_cpl_1
~~~~~~~~~~~~~~

.. include:: sweep/scaft_fa_cpl_1.rst

The run was made on the schematic at 0.40 um NMOS, 0.32 um restoring PMOS, 0.60 um inverter PMOS
and 1.00 um output PMOS, the widths of the first drawing, which form the row marked schematic. The
NMOS group has one width, because the layout code then drew the NMOS only from 0.39 to 0.41 um. The
output PMOS stops at 1.00 um, the layout's bound, and 0.80 um was tried because 0.60 um did not
settle in the characteriser's window (see scaft_fa_cpl_1, Sizing). The pick, with 0.31 um
restoring and 0.40 um inverter PMOS, lies 1.6 % below the first drawing's product, and the
schematic and the layout code now hold it. The cell's Liberty, spec figures and study rows come
from the pick.

scaft_fa_xorxnor_1
~~~~~~~~~~~~~~~~~~

.. include:: sweep/scaft_fa_xorxnor_1.rst

The run was made on the schematic with every NMOS at 0.40 um, the XOR and pair PMOS at 1.60 um,
XM5 at 0.40 um and the output PMOS at 0.80 um, the row marked schematic, which is a grid point and
misses the band. The grid is held to the template bands alone and was run before the cell was
drawn, and the router was then extended to draw the pick (see Routed cells). The pick keeps the
narrowest XM2, the widest XOR and pair PMOS and the wider XNOR NMOS of the grid, so XM2 stops at the
grid's least width and the PMOS at the band. Six points failed in ngspice and are listed under the
table, and the timing runs of twelve more were void, so none of those is ranked. The schematic and
the layout code now hold the pick. Its worst loss at 150 C, measured by the sweep on the schematic,
misses the specification's swing row by 0.14 % of VDD. The study's figures of the extracted cell
at the four temperatures are not yet run.
