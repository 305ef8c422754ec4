Row template
============

Every Scaft cell stands on one row template, computed by ``scaft/template.py`` from the rule table ``tech/sg13g2_rules.toml``. The numbers below are those that ``template.build()`` returns for the current table. A change of the table moves them, and ``tests/test_template.py``, which repeats the numbers of this page, then fails until both are updated.

Site and tracks
---------------

.. list-table::
   :header-rows: 1

   * - item
     - value
     - origin
   * - SITE ``scaft_hv_site``
     - 0.48 x 3.78 um, SYMMETRY Y
     - 0.48 um is the Metal2 pitch, 3.78 um is nine Metal1 pitches of 0.42 um
   * - horizontal tracks
     - y = k x 0.42 um
     - Metal1 and Metal3 pitch
   * - vertical tracks
     - x = 0.24 + k x 0.48 um
     - Metal2 and Metal4 pitch, at the site centres
   * - gate length
     - 0.45 um for every device
     - Gat.a3 (3.3 V NFET), above Gat.a4 (3.3 V PFET), so both share one poly pitch
   * - contacted poly pitch
     - 0.83 um
     - Gat.a3 + Cnt.f + Cnt.a + Cnt.f
   * - uncontacted gate spacing
     - 0.25 um
     - Gat.b1, between series gates on one diffusion

Rails and bands
---------------

.. list-table::
   :header-rows: 1

   * - item
     - value
     - origin
   * - rails
     - Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 (VDD), over the whole cell width
     - rows flip and share their rails
   * - NMOS band
     - Activ y = 0.27 to 1.07 um (up to 0.80 um a finger)
     - Gat.c plus half of Gat.b to the poly of the flipped row
   * - PMOS band
     - Activ y = 1.91 to 3.51 um (up to 1.60 um a finger)
     - mirror of the NMOS band edge at the top
   * - NWell and pSD edge
     - y = 1.49 um, halfway between the bands
     - the 0.84 um gap holds pSD.j1 + pSD.i1 (0.80 um), and NW.c1 and NW.d1 inside DigiBnd (0.31 um) hold on either side
   * - NWell
     - y = 1.49 to 4.09 um, x = -0.24 to W + 0.24 um
     - NW.c1 above the rail, and it merges with neighbours and with the flipped row
   * - pSD
     - y = 1.49 to 3.91 um, x = -0.03 to W + 0.03 um
     - pSD.i1 above the PMOS band, and pSD.c for diffusion 0.15 um from the cell side
   * - diffusion
     - at least 0.15 um from the cell side
     - half of Act.b to a neighbour, with room for pSD.c
   * - ThickGateOx
     - the cell box grown by 0.20 um on every side
     - TGO.a and TGO.c never bind, and abutted cells merge
   * - DigiBnd (16/0) and prBoundary (189/4)
     - exactly the cell box
     - section 8.1 of SG13G2 Layout Rules relaxes NW.c1 and NW.d1 to 0.31 um inside DigiBnd

Pins and wiring
---------------

Signal pins are drawn on Metal1. Each pin covers at least one vertical track over at least two horizontal tracks, between y = 0.40 and 3.38 um, so that it keeps M1.b from both rails. The router drops Via1 on a track crossing. Contacts of a signal net are placed so that its Metal1, with the M1.c1 end cap, stays in that range. A crossing is an access point of a pin when a Via1 with its Metal1 enclosure (V1.c and V1.c1) lies inside the pin shapes there and keeps M1.b from every other net, so only the tracks from y = 0.84 to 2.94 um can hold one. Every signal pin has at least one access point, and every pin of an adder and every input of XOR2 and XNOR2 has access points on two vertical tracks. Intra-cell wiring uses poly and Metal1. The adders may also use Metal2 on vertical tracks, and their LEF declares it as an obstruction. The cells page lists the access points of every pin. Ports are labelled on Metal1 text (8/25) with a pin shape on 8/2.

Tap policy
----------

Logic cells have no well ties. ``scaft_tap_1`` is two sites wide and ties the substrate to VSS and the NWell to VDD. It is also the endcap at both ends of every row, and the block flow's own ``tapcell.tcl`` places the rest so that no point of a row lies more than 15 um from a tap and every free run between taps is longer than the widest row cell ("Test block rca8", section Taps and free runs). LU.a and LU.b (20 um, SG13G2 Layout Rules section 7.2) then hold with margin.

The substrate tie lies under VSS with its own pSD, which stays half of pSD.b inside the cell box on every side. Two taps can then abut side by side or across a rail, and the implant keeps pSD.j1 from the NMOS gates of a flipped row. The tie's diffusion lies TGO.a inside the ThickGateOx and pSD.c1 inside its implant, and its area meets pSD.k.

The NWell tie lies below VDD in a hole of the tap's PMOS implant, which otherwise covers the well as far as a logic cell's implant reaches (x = -0.03 to W + 0.03 um, y = 1.49 to 3.91 um). Without that implant, a logic cell and a tap that meet corner to corner across a rail, with a tap and a logic cell in the same places of the flipped row, leave a neck of pSD narrower than pSD.a. The hole is pSD.d1 larger than the tie on every side, meets pSD.b across and pSD.l in area, and leaves pSD.a of implant beside and above it, so that a tap standing alone or under a flipped tap is clean. Both ties are reached by Metal1 tongues from their rails.

Every gap between cells in a row is filled with ``scaft_fill_1``, ``_2`` or ``_4``. A fill draws the rails, NWell, pSD, ThickGateOx, DigiBnd and prBoundary of the row frame and nothing else, so a filled gap keeps the wells, the implant and the oxide continuous. An empty gap of one to four sites breaks TGO.e, NW.b or NW.b1, and a gap that splits the NWell leaves an island with no tie.
