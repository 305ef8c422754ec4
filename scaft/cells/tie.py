from ..draw import DrawError


def draw(cell, output, node, high, diode_width, driver_width):
    """A tie cell: a diode-connected device holds node at one rail, and the gate it drives passes the other
    rail to output.

    For a high output the diode is the NMOS and the driver the PMOS, for a low one the other way round.
    """
    row, r = cell.row, cell.rules
    half = r["Cnt.a"] / 2
    cap = half + r["M1.c1"]
    via_side, via_cap = r["V1.a"] / 2 + r["V1.c"], r["V1.a"] / 2 + r["V1.c1"]
    cell.frame()

    # one device in each band on a shared gate
    nmos_width, pmos_width = (diode_width, driver_width) if high else (driver_width, diode_width)
    nmos_drain, pmos_drain = (node, output) if high else (output, node)
    x0 = row.edge_gap + 0.005
    nplaces, nbox = cell.stack("nmos", nmos_width, [("VSS", True), "XMN", (nmos_drain, True)], x0)
    _, pbox = cell.stack("pmos", pmos_width, [("VDD", True), "XMP", (pmos_drain, True)], x0)
    gate_x, source_x, drain_x = nplaces["XMN"], nplaces["VSS"][0], nplaces[nmos_drain][0]
    cell.column(node, gate_x)

    # sources to the rails
    cell.metal1("VSS", source_x - half, 0, source_x + half, nbox[3] - r["Cnt.c"])
    cell.metal1("VDD", source_x - half, pbox[1] + r["Cnt.c"], source_x + half, row.height)

    # the diode's gate contact, just clear of its diffusion, strapped to its drain
    if high:
        y = round(nbox[3] + r["Cnt.e"] + half, 4)
        heights = cell.contact_heights(node, nbox[1], nbox[3])
        cell.metal1(node, drain_x - half, heights[0] - cap, drain_x + half, y + half)
    else:
        y = round(pbox[1] - r["Cnt.e"] - half, 4)
        heights = cell.contact_heights(node, pbox[1], pbox[3])
        cell.metal1(node, drain_x - half, y - half, drain_x + half, heights[-1] + cap)
    cell.poly_contact(node, gate_x, y, along="x")
    cell.metal1(node, gate_x - cap, y - half, drain_x + half, y + half)

    # output pin over the two tracks right of the source column, on the driver's side of the strap
    first = round((source_x - row.site_width / 2) / row.site_width) + 1
    left, right = row.vertical_track(first) - via_side, row.vertical_track(first + 1) + via_side
    if left - (source_x + half) < r["M1.e"] - 1e-6:
        raise DrawError(f"{cell.name}: pin {output} comes nearer than M1.e to the source column")
    if right + r["M1.b"] / 2 > cell.width + 1e-6:
        raise DrawError(f"{cell.name}: pin {output} reaches within M1.b/2 of the cell side")
    low, high_edge = (y + half + r["M1.b"], row.pin_high) if high else (row.pin_low, y - half - r["M1.b"])
    covered = [track for track in row.pin_tracks() if low <= track - via_cap + 1e-6 and track + via_cap <= high_edge + 1e-6]
    if len(covered) < 2:
        raise DrawError(f"{cell.name}: pin {output} covers {len(covered)} horizontal tracks, fewer than two")
    cell.pin(output, left, low, right, high_edge)
