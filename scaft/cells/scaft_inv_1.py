SITES = 3
NMOS_WIDTH, PMOS_WIDTH = 0.8, 1.6


def draw(cell):
    row, r = cell.row, cell.rules
    cell.frame()
    x0 = row.edge_gap + 0.005
    nplaces, nbox = cell.stack("nmos", NMOS_WIDTH, [("VSS", True), "XMN", ("Y", True)], x0)
    pplaces, pbox = cell.stack("pmos", PMOS_WIDTH, [("VDD", True), "XMP", ("Y", True)], x0)
    gate_x = nplaces["XMN"]
    cell.column("A", gate_x)

    # sources to the rails
    half = r["Cnt.a"] / 2
    source_x = nplaces["VSS"][0]
    cell.metal1("VSS", source_x - half, 0, source_x + half, nbox[3] - r["Cnt.c"])
    cell.metal1("VDD", source_x - half, pbox[1] + r["Cnt.c"], source_x + half, row.height)

    # gate contact between the bands
    cell.poly_contact("A", gate_x, row.implant_edge)
    track = row.vertical_track(1)
    cell.pin("A", track - 0.13, row.implant_edge - 0.41, track + 0.13, row.implant_edge + 0.41)

    # output
    drain_x, out = nplaces["Y"][0], row.vertical_track(2)
    cell.pin("Y", drain_x - half, row.pin_low, out + 0.12, row.pin_high)
