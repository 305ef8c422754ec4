from .. import template
from ..draw import DrawError
from ..draw.cell import Gate, on_grid
from ..rules import snap

SITES = 5
FIRST_NMOS, FIRST_PMOS = 0.5, 1.0
SECOND_NMOS, SECOND_PMOS = 0.8, 1.6


def draw(cell):
    row, r = cell.row, cell.rules
    half, line = r["Cnt.a"] / 2, r["M1.a"]
    cap = half + r["M1.c1"]
    via_side, via_cap = r["V1.a"] / 2 + r["V1.c"], r["V1.a"] / 2 + r["V1.c1"]
    cell.frame()

    # The strips start at the edge gap, or further in where the output gate's contact would otherwise come
    # nearer than M1.b to pin A's landing on the third track.
    span = r["Cnt.c"] + 2 * r["Cnt.a"] + 3 * r["Cnt.f"] + 1.5 * row.gate_length
    x0 = max(row.edge_gap, snap(row.vertical_track(2) + via_side + r["M1.b"] + half - span))

    # first stage, ending on the supply contacts that both stages share
    supply_low = round(row.nmos_bottom + r["Cnt.c"] + half, 4)
    nmos, _ = cell.stack("nmos", FIRST_NMOS, [("n1", True), "XN0", ("VSS", [supply_low])], x0)
    cell.stack("pmos", FIRST_PMOS, [("n1", True), "XP0", ("VDD", True)], x0)
    a_x, shared_x, n1_x = nmos["XN0"], nmos["VSS"][0], nmos["n1"][0]

    # second stage
    n1_gate, out_x = second_stage(cell, "nmos", SECOND_NMOS, a_x, shared_x, "XN1", "VSS")
    second_stage(cell, "pmos", SECOND_PMOS, a_x, shared_x, "XP1", "VDD")
    cell.column("A", a_x)
    cell.column("n1", n1_gate)

    # shared supply contacts to the rails
    vdd_low = cell.contact_heights("VDD", row.pmos_top - FIRST_PMOS, row.pmos_top)[0]
    cell.metal1("VSS", shared_x - half, 0, shared_x + half, supply_low + cap)
    cell.metal1("VDD", shared_x - half, vdd_low - cap, shared_x + half, row.height)

    # n1: both drains, then under pin A to the second gate's contact just above the NMOS diffusion
    n1_nmos = cell.contact_heights("n1", row.nmos_bottom, row.nmos_bottom + FIRST_NMOS)
    n1_pmos = cell.contact_heights("n1", row.pmos_top - FIRST_PMOS, row.pmos_top)
    cell.metal1("n1", n1_x - half, n1_nmos[0] - cap, n1_x + half, n1_pmos[-1] + cap)
    strap = round(supply_low + cap + r["M1.b"], 4)
    gate_y = round(row.nmos_bottom + SECOND_NMOS + r["Cnt.e"] + half, 4)
    cell.metal1("n1", n1_x - half, strap, n1_gate + half, strap + line)
    cell.metal1("n1", n1_gate - half, strap, n1_gate + half, gate_y)
    cell.poly_contact("n1", n1_gate, gate_y)

    # pin A: a bar on the gate's track, widened to the next track above n1's gate contact
    near, far = row.vertical_track(nearest_track(row, a_x)), row.vertical_track(nearest_track(row, a_x) + 1)
    bottom = round(strap + line + r["M1.b"], 4)
    block_low, block_high = row.horizontal_track(4) - via_cap, row.horizontal_track(5) + via_cap
    if far + via_side + r["M1.b"] > n1_gate - half + 1e-6:
        raise DrawError(f"{cell.name}: pin A at x = {far} um comes nearer than M1.b to the gate contact of n1")
    if bottom > row.horizontal_track(3) - via_cap + 1e-6:
        raise DrawError(f"{cell.name}: the n1 strap leaves pin A no landing at y = {row.horizontal_track(3)} um")
    cell.poly_contact("A", a_x, row.horizontal_track(4))
    cell.pin("A", near - via_side, bottom, near + via_side, block_high)
    cell.pin("A", near - via_side, block_low, far + via_side, block_high, label=False)

    # pin X: the drain column widened over its own track, and reaching back to the track before above n1
    track = nearest_track(row, out_x)
    outer, inner = row.vertical_track(track), row.vertical_track(track - 1)
    if outer + via_side + r["M1.b"] / 2 > cell.width + 1e-6:
        raise DrawError(f"{cell.name}: pin X reaches within M1.b/2 of the cell side")
    low = row.horizontal_track(5) - via_cap
    if low - (gate_y + cap) < r["M1.b"] - 1e-6:
        raise DrawError(f"{cell.name}: pin X comes nearer than M1.b to the gate contact of n1")
    cell.pin("X", out_x - half, row.pin_low, outer + via_side, row.pin_high)
    cell.pin("X", inner - via_side, low, outer + via_side, row.horizontal_track(7) + via_cap, label=False)


def second_stage(cell, kind, width, first_gate, shared_x, device, supply):
    """The output device, on diffusion that steps out of the first stage's at the shared contacts.

    The step lies Gat.d past the first gate's poly, so the shared contacts sit on the narrower diffusion
    alone. Returns the x of the gate and of the output contacts.
    """
    row, r = cell.row, cell.rules
    half, length = r["Cnt.a"] / 2, row.gate_length
    limit = template.NMOS_WIDTH_MAX if kind == "nmos" else template.PMOS_WIDTH_MAX
    if width > limit + 1e-9:
        raise DrawError(f"{cell.name}: a {kind} finger of {width} um is wider than the band's {limit} um")
    gate_x = on_grid(shared_x + half + r["Cnt.f"] + length / 2)
    out_x = on_grid(gate_x + length / 2 + r["Cnt.f"] + half)
    right = out_x + half + r["Cnt.c"]
    if right + row.edge_gap > cell.width + 1e-6:
        raise DrawError(f"{cell.name}: the diffusion ends at {right:.3f} um, too near the side of a {cell.width} um cell")
    y0, y1 = (row.nmos_bottom, row.nmos_bottom + width) if kind == "nmos" else (row.pmos_top - width, row.pmos_top)
    cell.rect("Activ.drawing", first_gate + length / 2 + r["Gat.d"], y0, right, y1)
    cell.gates.append(Gate(device, kind, "", (supply, "X"), width, length, gate_x))
    cell.contact_column("X", out_x, y0, y1)
    return gate_x, out_x


def nearest_track(row, x):
    return round((x - row.site_width / 2) / row.site_width)
