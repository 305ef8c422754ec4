import math

from ..draw import DrawError
from ..rules import snap

SITES = 27
NMOS_WIDTH = 0.5
PMOS_WIDTH = 1.37


def draw(cell):
    row, r = cell.row, cell.rules
    half, line = r["Cnt.a"] / 2, r["M1.a"]
    pitch = round(line + r["M1.b"], 4)
    cell.frame()

    # wiring heights
    supply_low = round(row.nmos_bottom + r["Cnt.c"] + half, 4)
    supply_high = round(row.pmos_top - r["Cnt.c"] - half, 4)
    jumper = round(supply_low + half + r["M1.c1"] + r["M1.b"] + line / 2, 4)
    gap = [round(jumper + pitch * k, 4) for k in (1, 2, 3)]
    nmos_top = round(row.nmos_bottom + NMOS_WIDTH, 4)
    nmos_contacts = cell.contact_heights("s_n", row.nmos_bottom, nmos_top)
    if not nmos_contacts:
        raise DrawError(f"{cell.name}: no contact of a signal net fits on an NMOS of {NMOS_WIDTH} um")
    nmos_contact = nmos_contacts[0]
    pmos_bottom = round(row.pmos_top - PMOS_WIDTH, 4)
    if gap[0] - half - r["Cnt.e"] < nmos_top - 1e-6 or gap[2] + half + r["Cnt.e"] > pmos_bottom + 1e-6:
        raise DrawError(f"{cell.name}: three rows of gate contacts do not fit between the bands")
    upper = [round(max(gap[2] + pitch, pmos_bottom + r["Cnt.c"] + half) + pitch * k, 4) for k in (0, 1, 2)]
    if upper[2] + line / 2 + r["M1.b"] > supply_high - half - r["M1.c1"] + 1e-6:
        raise DrawError(f"{cell.name}: the PMOS wiring rows reach the VDD contacts")
    ci_row, a_row, b_row = gap
    con_row, sn_row, ps1_row = upper
    pc1_row = sn_row

    # output inverter of S
    x = row.edge_gap + 0.005
    nmos, box = cell.stack("nmos", NMOS_WIDTH, [("S", True), "XNIS", ("VSS", [supply_low])], x)
    cell.stack("pmos", PMOS_WIDTH, [("S", True), "XPIS", ("VDD", [supply_high])], x)
    s_x, s_gate, vss_left = nmos["S"][0], nmos["XNIS"], nmos["VSS"][0]

    # sum stage
    x = box[2] + r["Act.b"]
    nmos, box = cell.stack("nmos", NMOS_WIDTH, [
        ("s_n", True), "XNS4", ("ns1", True), "XNS2", ("VSS", [supply_low]), "XNS1", ("ns1", True), "XNS3",
        ("VSS", [supply_low]), "XNS5", ("ns2", False), "XNS6", ("ns3", False), "XNS7", ("s_n", True)], x)
    pmos, _ = cell.stack("pmos", PMOS_WIDTH, [
        ("s_n", upper), "XPS4", ("ps1", [ps1_row]), "XPS2", ("VDD", [supply_high]), "XPS1", ("ps1", [ps1_row]), "XPS3",
        ("VDD", [supply_high]), "XPS5", ("ps2", False), "XPS6", ("ps3", False), "XPS7", ("s_n", [sn_row])], x)
    sum_gates = {name: nmos[name] for name in ("XNS1", "XNS2", "XNS3", "XNS4", "XNS5", "XNS6", "XNS7")}
    (sn_left, sn_right), ns1 = nmos["s_n"], nmos["ns1"]
    sum_vss = nmos["VSS"]

    # carry stage and the output inverter of CO
    x = box[2] + r["Act.b"]
    nmos, box = cell.stack("nmos", NMOS_WIDTH, [
        ("nc1", True), "XNC2", ("VSS", [supply_low]), "XNC1", ("nc1", True), "XNC3", ("co_n", True), "XNC5",
        ("nc2", False), "XNC4", ("VSS", [supply_low]), "XNIC", ("CO", True)], x)
    pmos_carry, _ = cell.stack("pmos", PMOS_WIDTH, [
        ("pc1", [pc1_row]), "XPC2", ("VDD", [supply_high]), "XPC1", ("pc1", [pc1_row]), "XPC3", ("co_n", [con_row]),
        "XPC5", ("pc2", False), "XPC4", ("VDD", [supply_high]), "XPIC", ("CO", True)], x)
    carry_gates = {name: nmos[name] for name in ("XNC1", "XNC2", "XNC3", "XNC4", "XNC5", "XNIC")}
    nc1, con_x, co_x = nmos["nc1"], nmos["co_n"][0], nmos["CO"][0]
    carry_vss = nmos["VSS"]
    if box[2] + row.edge_gap > cell.width + 1e-6:
        raise DrawError(f"{cell.name}: the diffusion ends at {box[2]:.3f} um, too near the side of a {cell.width} um cell")

    # gates
    nets = {"XNIS": "s_n", "XNS1": "A", "XNS2": "B", "XNS3": "CI", "XNS4": "co_n", "XNS5": "A", "XNS6": "B",
            "XNS7": "CI", "XNC1": "A", "XNC2": "B", "XNC3": "CI", "XNC4": "A", "XNC5": "B", "XNIC": "co_n"}
    gate_x = {"XNIS": s_gate, **sum_gates, **carry_gates}
    for device, net in nets.items():
        cell.column(net, gate_x[device])

    # supply straps
    for x in [vss_left, *sum_vss, *carry_vss]:
        cell.metal1("VSS", x - half, 0, x + half, supply_low + half + r["M1.c1"])
        cell.metal1("VDD", x - half, supply_high - half - r["M1.c1"], x + half, row.height)

    # input lines with their gate contacts
    for net, height in (("CI", ci_row), ("A", a_row), ("B", b_row)):
        places = [gate_x[device] for device, name in nets.items() if name == net]
        for x in places:
            cell.poly_contact(net, x, height, along="x")
        cap = half + r["M1.c1"]
        cell.metal1(net, min(places) - cap, height - line / 2, max(places) + cap, height + line / 2)

    # NMOS jumpers of ns1 and nc1 over the VSS contacts
    for net, (left, right) in (("ns1", ns1), ("nc1", nc1)):
        for x in (left, right):
            cell.metal1(net, x - half, nmos_contact, x + half, jumper + line / 2)
        cell.metal1(net, left - half, jumper - line / 2, right + half, jumper + line / 2)

    # PMOS jumpers of ps1 and pc1 below the VDD contacts
    cap = half + r["M1.c1"]
    for net, (left, right), height in (("ps1", pmos["ps1"], ps1_row), ("pc1", pmos_carry["pc1"], pc1_row)):
        cell.metal1(net, left - cap, height - line / 2, right + cap, height + line / 2)

    # s_n: left column from the NMOS contact to the top PMOS contact, over to the S inverter's gate
    # in the gap and across the sum stage on its PMOS row; the right end drops to the NMOS in Metal2.
    cell.metal1("s_n", sn_left - half, nmos_contact, sn_left + half, upper[2] + cap)
    cell.poly_contact("s_n", s_gate, a_row, along="x")
    cell.metal1("s_n", s_gate - cap, a_row - line / 2, sn_left + half, a_row + line / 2)
    cell.metal1("s_n", sn_left - half, sn_row - line / 2, sn_right + cap, sn_row + line / 2)
    drop(cell, "s_n", sn_right, row.vertical_track(track_before(row, sn_right)), sn_row)

    # co_n: its PMOS row reaches both co_n gates; the carry stage's NMOS joins it in Metal2
    first, last = sum_gates["XNS4"], carry_gates["XNIC"]
    for x in (first, last):
        cell.poly_contact("co_n", x, b_row)
        cell.metal1("co_n", x - half, b_row, x + half, con_row + line / 2)
    cell.metal1("co_n", first - half, con_row - line / 2, last + half, con_row + line / 2)
    drop(cell, "co_n", con_x, row.vertical_track(nearest_track(row, con_x)), con_row)

    # pins
    # Each input pin is a block over two vertical tracks and each output gets a tab to a second track,
    # so that the router finds Via1 landings on two tracks of every pin.
    side, end = r["V1.a"] / 2 + r["V1.c"], r["V1.a"] / 2 + r["V1.c1"]
    landing_row = min(y for y in row.pin_tracks() if y - end >= row.pin_low - 1e-6)
    track = row.vertical_track(nearest_track(row, s_x))
    cell.pin("S", min(track - side, s_x - half), row.pin_low, max(track + side, s_x + half), row.pin_high)
    tab(cell, "S", s_x - half, row.vertical_track(nearest_track(row, s_x) + 1) + side, landing_row, end)
    track = row.vertical_track(nearest_track(row, co_x))
    cell.pin("CO", min(track - side, co_x - half), row.pin_low, max(track + side, co_x + half), row.pin_high)
    tab(cell, "CO", row.vertical_track(nearest_track(row, co_x) - 1) - side, co_x + half, landing_row, end)
    track = nearest_track(row, sum_gates["XNS2"])
    cell.pin("B", row.vertical_track(track - 1) - side, ci_row - line / 2, row.vertical_track(track) + side, b_row + line / 2)
    track = nearest_track(row, carry_gates["XNC4"])
    cell.pin("A", row.vertical_track(track) - side, ci_row - line / 2, row.vertical_track(track + 1) + side, b_row + line / 2)
    track = nearest_track(row, (sum_vss[1] + sn_right) / 2)
    cell.pin("CI", row.vertical_track(track - 1) - side, row.pin_low, row.vertical_track(track) + side, ci_row + line / 2)

    # probe labels of the internal nodes
    cell.label("s_n", sn_left, b_row)
    cell.label("co_n", (first + last) / 2, con_row)


def tab(cell, net, x0, x1, y, end):
    """A second piece of an output pin, a landing high around the horizontal track at y."""
    cell.rect("Metal1.drawing", x0, y - end, x1, y + end, net)
    cell.rect("Metal1.pin", x0, y - end, x1, y + end, net)


def nearest_track(row, x):
    return round((x - row.site_width / 2) / row.site_width)


def track_before(row, x):
    """The last vertical track left of x."""
    return math.ceil((x - row.site_width / 2) / row.site_width - 1e-6) - 1


def drop(cell, net, x, track_x, pmos_row):
    """Join a net's NMOS contact at x to its PMOS row in Metal2 on the vertical track at track_x.

    The Via1 on the PMOS row sits on the upper edge of the row line, with its Metal1 end caps along x,
    because the wiring rows leave no room for a pad centred on the line.
    """
    row, r = cell.row, cell.rules
    half, line = r["Cnt.a"] / 2, r["M1.a"]
    heights = cell.contact_heights(net, row.nmos_bottom, row.nmos_bottom + NMOS_WIDTH)
    if len(heights) != 1:
        raise DrawError(f"{cell.name}: {net} needs exactly one NMOS contact under its Via1, not {len(heights)}")
    low = heights[0]
    cell.via1(net, track_x, low)
    # the NMOS contact and its Via1 form a Metal1 island, which is widened to M1.d
    pad = r["V1.a"] / 2 + r["V1.c"]
    left, right = min(x - half, track_x - pad), max(x + half, track_x + pad)
    height = 2 * (r["V1.a"] / 2 + r["V1.c1"])
    least = snap(r["M1.d"] / height)
    if right - left < least:
        left, right = (left, left + least) if track_x < x else (right - least, right)
    cell.metal1(net, left, low - height / 2, right, low + height / 2)
    high = round(pmos_row - line / 2 + r["V1.c"] + r["V1.a"] / 2, 4)
    cell.via1(net, track_x, high, along="x")
    reach = r["V1.a"] / 2 + r["M2.c1"]
    side = max(r["V1.a"] / 2 + r["M2.c"], r["M2.a"] / 2)
    cell.metal2(net, track_x - side, low - reach, track_x + side, high + reach)
