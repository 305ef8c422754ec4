Cells
=====

Every cell is drawn by its own layout code in ``scaft/cells/NAME.py`` on the primitives of ``scaft/draw/``, from the schematic ``cells/NAME.spice``. The layout code places each schematic device by its instance name, and the build stops when a device is missing, extra, or differs in model, gate net, diffusion nets, width or length. All devices are ``sg13_hv_nmos`` or ``sg13_hv_pmos`` with L = 0.45 um, and ``make check-devices`` holds every schematic and every extracted netlist to that.

Areas are those that signoff's ``lvs`` check reports as ``CELL.area_um2`` in the run named in each section.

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

Well tie and endcap, two sites (0.96 x 3.78 um, 3.63 um\ :sup:`2`), with no device. A P+ substrate tie under VSS and an N+ NWell tie under VDD are each reached by a Metal1 tongue from the rail. The row template page gives the placement rules of both ties.
