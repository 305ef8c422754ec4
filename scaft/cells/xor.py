from dataclasses import dataclass

from ..draw import DrawError
from ..rules import snap
from ..template import M1_PITCH

# internal nodes of the series pairs, drawn as plain diffusion at a contact's spacing
SPACED = ("n1", "n2")


@dataclass(frozen=True)
class Inverter:
    input: str
    output: str
    nmos: str
    pmos: str


def draw(cell, widths, left, right, columns):
    """A two-input gate of two input inverters and a complex gate of four columns.

    The complex gate is one strip: Y, n1, VSS, n2 and Y in the NMOS band, and p1, VDD, p1, Y and p1 in the
    PMOS band, with columns ((nmos, pmos, gate net), ...). Its NMOS pairs are in series and its PMOS pairs
    in parallel, so n1 and n2 need no contact but take a contact's spacing, which keeps the poly straight.
    The left inverter drives the first column through a poly bridge and the third on the lowest wiring
    row. The right inverter serves the fourth column and the second, and whichever of its nets goes to the
    second column crosses over Y's PMOS contact on a row of its own in the PMOS band.
    """
    row, r = cell.row, cell.rules
    half, line, space = r["Cnt.a"] / 2, r["M1.a"], r["M1.b"]
    cap = half + r["M1.c1"]
    side, end = r["V1.a"] / 2 + r["V1.c"], r["V1.a"] / 2 + r["V1.c1"]
    pad = half + r["Cnt.d"]
    inverter_nmos, inverter_pmos, gate_nmos, gate_pmos = widths
    first, second, third, fourth = (net for *_, net in columns)
    if first != left.input or third != left.output or {second, fourth} != {right.input, right.output}:
        raise DrawError(f"{cell.name}: the columns {first}, {second}, {third}, {fourth} do not fit the inverters")
    crossing = second
    cell.frame()

    # wiring heights
    supply_low = round(row.nmos_bottom + r["Cnt.c"] + half, 4)
    supply_high = round(row.pmos_top - r["Cnt.c"] - half, 4)
    vss_top, vdd_bottom = round(supply_low + cap, 4), round(supply_high - cap, 4)
    tracks = row.pin_tracks()
    output_track = min(t for t in tracks if t - side >= vss_top + space - 1e-6)
    output_row = (round(vss_top + space, 4), round(output_track + side, 4))
    gate_nmos_top = round(row.nmos_bottom + gate_nmos, 4)
    gate_pmos_bottom = round(row.pmos_top - gate_pmos, 4)
    low = snap(max(output_row[1] + space + half, gate_nmos_top + r["Cnt.e"] + half))
    high = round(low + line + space, 4)
    pin_track = min(t for t in tracks if t - side >= high - half - 1e-6)
    block = (round(high - line / 2, 4), round(pin_track + M1_PITCH + end, 4))
    # The top row keeps M1.e from the VDD rail, because the rail is wider than 0.3 um and runs beside it
    # for more than 1 um.
    rail_edge = row.height - row.rail_width / 2 - r["M1.e"]
    top_row = (round(rail_edge - line, 4), round(rail_edge, 4))
    cross_row = (round(top_row[0] - space - line, 4), round(top_row[0] - space, 4))
    p1_row = (round(vdd_bottom - space - line, 4), round(vdd_bottom - space, 4))
    y_contact = round(gate_pmos_bottom + r["Cnt.c"] + half, 4)
    if y_contact + cap + space > cross_row[0] + 1e-6:
        raise DrawError(f"{cell.name}: a PMOS of {gate_pmos} um puts Y's contact too high for the crossing row above it")
    if high + half + r["Cnt.e"] > gate_pmos_bottom + 1e-6:
        raise DrawError(f"{cell.name}: the gate contacts of the second row come within Cnt.e of a PMOS of {gate_pmos} um")
    bottoms = (row.pmos_top - inverter_pmos, gate_pmos_bottom)
    tops = (row.nmos_bottom + inverter_nmos, gate_nmos_top)
    if pin_track - half - r["Cnt.e"] < max(tops) - 1e-6 or pin_track + half + r["Cnt.e"] > min(bottoms) + 1e-6:
        raise DrawError(f"{cell.name}: the inverters' gate contacts at y = {pin_track} um come within Cnt.e of the diffusion")
    if pin_track - pad - r["Gat.d"] < max(tops) - 1e-6 or pin_track + pad + r["Gat.d"] > min(bottoms) + 1e-6:
        raise DrawError(f"{cell.name}: the poly bridges at y = {pin_track} um come within Gat.d of the diffusion")

    # left inverter, its gate on a vertical track
    reach = r["Cnt.c"] + 2 * half + r["Cnt.f"] + row.gate_length / 2
    gate_x = row.vertical_track(nearest_at_or_after(row, row.edge_gap + reach))
    x0 = round(gate_x - reach, 4)
    places, box = cell.stack("nmos", inverter_nmos, [(left.output, True), left.nmos, ("VSS", [supply_low])], x0)
    cell.stack("pmos", inverter_pmos, [(left.output, True), left.pmos, ("VDD", [supply_high])], x0)
    left_gate, left_out, left_supply = places[left.nmos], places[left.output][0], places["VSS"][0]
    cell.column(left.input, left_gate)

    # complex gate
    x = round(box[2] + r["Act.b"], 4)
    y_heights = cell.contact_heights("Y", row.nmos_bottom, min(gate_nmos_top, output_row[1] - r["M1.c1"] + r["Cnt.c"]))
    if not y_heights:
        raise DrawError(f"{cell.name}: no contact of Y fits below the output row on an NMOS of {gate_nmos} um")
    (n1, p1, g1), (n2, p2, g2), (n3, p3, g3), (n4, p4, g4) = columns
    places, box = cell.stack("nmos", gate_nmos, [
        ("Y", y_heights), n1, ("n1", [supply_low]), n2, ("VSS", [supply_low]), n3, ("n2", [supply_low]), n4,
        ("Y", y_heights)], x)
    above, _ = cell.stack("pmos", gate_pmos, [
        ("p1", True), p1, ("VDD", [supply_high]), p2, ("p1", True), p3, ("Y", [y_contact]), p4, ("p1", True)], x)
    cell.rects = [shape for shape in cell.rects if not (shape.layer == "Cont.drawing" and shape.net in SPACED)]
    x_of = [places[device] for device in (n1, n2, n3, n4)]
    left_y, right_y = places["Y"]
    vss_x = places["VSS"][0]
    vdd_x, p1_x, out_x = above["VDD"][0], above["p1"][1], above["Y"][0]
    for net, at in zip((g1, g2, g3, g4), x_of):
        cell.column(net, at)

    # right inverter, its gate on a vertical track
    gate_x = row.vertical_track(nearest_at_or_after(row, box[2] + r["Act.b"] + reach))
    x0 = round(gate_x - reach, 4)
    places, box = cell.stack("nmos", inverter_nmos, [("VSS", [supply_low]), right.nmos, (right.output, True)], x0)
    cell.stack("pmos", inverter_pmos, [("VDD", [supply_high]), right.pmos, (right.output, True)], x0)
    if box[2] + row.edge_gap > cell.width + 1e-6:
        raise DrawError(f"{cell.name}: the diffusion ends at {box[2]:.3f} um, too near the side of a {cell.width} um cell")
    right_gate, right_out, right_supply = places[right.nmos], places[right.output][0], places["VSS"][0]
    cell.column(right.input, right_gate)

    # supplies to the rails
    for x in (left_supply, vss_x, right_supply):
        cell.metal1("VSS", x - half, 0, x + half, vss_top)
    for x in (left_supply, vdd_x, right_supply):
        cell.metal1("VDD", x - half, vdd_bottom, x + half, row.height)

    # inverter outputs, drain to drain
    for net, x in ((left.output, left_out), (right.output, right_out)):
        bottom = cell.contact_heights(net, row.nmos_bottom, round(row.nmos_bottom + inverter_nmos, 4))[0]
        top = cell.contact_heights(net, round(row.pmos_top - inverter_pmos, 4), row.pmos_top)[-1]
        cell.metal1(net, x - half, bottom - cap, x + half, top + cap)

    # Y: both NMOS ends on the output row, which is also the pin, and up to the PMOS contact
    for x in (left_y, right_y):
        cell.metal1("Y", x - half, y_heights[0] - cap, x + half, output_row[1])
    cell.pin("Y", left_y - half, output_row[0], right_y + half, output_row[1])
    cell.pin("Y", out_x - half, output_row[0], out_x + half, y_contact + cap, label=False)

    # p1: under the VDD contact to the middle column, and over Y's contact on the top row to the last
    cell.metal1("p1", left_y - half, p1_row[0], p1_x + half, p1_row[1])
    cell.metal1("p1", p1_x - half, top_row[0], right_y + half, top_row[1])

    # left inverter: the first column by a poly bridge, the third on the lowest row
    cell.rect("GatPoly.drawing", left_gate, pin_track - pad, x_of[0], pin_track + pad, left.input)
    cell.poly_contact(left.input, left_gate, pin_track)
    cell.poly_contact(left.output, x_of[2], low, along="x")
    cell.metal1(left.output, left_out - half, low - line / 2, x_of[2] + cap, low + line / 2)

    # the crossing net: down to the second column's contact on the left, across in the PMOS band
    cell.poly_contact(crossing, x_of[1], high, along="x")
    cell.metal1(crossing, x_of[1] - cap, high - line / 2, x_of[2] + half, high + line / 2)
    cell.metal1(crossing, x_of[2] - half, high - line / 2, x_of[2] + half, cross_row[1])
    cell.metal1(crossing, x_of[2] - half, cross_row[0], x_of[3] + half, cross_row[1])
    if crossing == right.input:
        # the fourth column takes the inverter's output on the lowest row, the crossing input the next
        cell.poly_contact(fourth, x_of[3], low, along="x")
        cell.metal1(fourth, x_of[3] - cap, low - line / 2, right_out + half, low + line / 2)
        cell.metal1(crossing, x_of[3] - half, high - line / 2, x_of[3] + half, cross_row[1])
        cell.metal1(crossing, x_of[3] - half, high - line / 2, right_gate, high + line / 2)
    else:
        # the fourth column takes the inverter's input by a poly bridge, the crossing output the lowest row
        cell.rect("GatPoly.drawing", x_of[3], pin_track - pad, right_gate, pin_track + pad, fourth)
        cell.metal1(crossing, x_of[3] - half, low - line / 2, x_of[3] + half, cross_row[1])
        cell.metal1(crossing, x_of[3] - half, low - line / 2, right_out + half, low + line / 2)
    cell.poly_contact(right.input, right_gate, pin_track)

    # input pins, each a block over two vertical tracks above the lowest row
    k = nearest_at_or_after(row, left_gate - 1e-6)
    west, east = row.vertical_track(k) - side, row.vertical_track(k + 1) + side
    if west - (left_out + half) < space - 1e-6:
        raise DrawError(f"{cell.name}: pin {left.input} comes nearer than M1.b to {left.output}")
    cell.pin(left.input, west, block[0], east, block[1])
    k = nearest_at_or_after(row, right_gate - 1e-6)
    west, east = row.vertical_track(k - 1) - side, row.vertical_track(k) + side
    if right_out - half - east < space - 1e-6:
        raise DrawError(f"{cell.name}: pin {right.input} comes nearer than M1.b to {right.output}")
    cell.pin(right.input, west, block[0], east, block[1])

    # probe labels of the internal nodes
    cell.label(left.output, left_out, (low + block[1]) / 2)
    cell.label(right.output, right_out, (low + block[1]) / 2)
    cell.label("p1", (p1_x + right_y) / 2, (top_row[0] + top_row[1]) / 2)
    for net, x in zip(SPACED, (vdd_x, out_x)):
        cell.label(net, x, row.nmos_bottom + r["Cnt.c"], "Activ.drawing")


def nearest_at_or_after(row, x):
    """The first vertical track at or right of x."""
    k = round((x - row.site_width / 2) / row.site_width)
    return k if row.vertical_track(k) >= x - 1e-6 else k + 1
