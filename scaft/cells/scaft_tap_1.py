from ..draw import DrawError
from ..rules import snap

SITES = 2


def draw(cell):
    """A substrate tie under VSS and an NWell tie below VDD.

    Both ties stay TGO.a inside the ThickGateOx and inside DigiBnd, and so can't merge with the twins
    of a flipped row.
    """
    row, r = cell.row, cell.rules
    cell.frame(psd=False)
    inset = r["pSD.b"] / 2
    tie = inset + r["pSD.c1"]
    depth = 2 * r["Cnt.c"] + r["Cnt.a"]

    # substrate tie. Its pSD stays pSD.b/2 inside the cell box, as at the sides, to keep pSD.j1 from the NMOS gates
    # of a flipped row and pSD.b from a flipped tap's pSD.
    if inset + row.nmos_bottom < r["pSD.j1"]:
        raise DrawError(f"{cell.name}: the tie's pSD is nearer than pSD.j1 to the NMOS gates of a flipped row")
    bottom = max(r["TGO.a"] - row.tgo_growth, r["Act.b"] / 2, inset + r["pSD.c1"])
    depth = max(depth, snap(r["pSD.k"] / (cell.width - 2 * inset)) - 2 * r["pSD.c1"])
    cell.rect("Activ.drawing", tie, bottom, cell.width - tie, bottom + depth)
    cell.rect("pSD.drawing", inset, bottom - r["pSD.c1"], cell.width - inset, bottom + depth + r["pSD.c1"])
    ties(cell, "VSS", tie, bottom + depth / 2)

    # NWell tie, in a hole of a PMOS implant that reaches as far as the logic cells' own. Without that implant,
    # a logic cell and a tap that meet corner to corner across a rail leave a neck of pSD narrower than pSD.a.
    gap = r["pSD.d1"]
    width = snap(cell.width + 2 * row.psd_side - 2 * r["pSD.a"] - 2 * gap, up=False)
    if width + 1e-9 < 2 * r["Cnt.c"] + r["Cnt.a"] or width + 2 * gap + 1e-9 < r["pSD.b"]:
        raise DrawError(f"{cell.name}: the NWell tie is {width:.3f} um wide, too narrow for a contact or for pSD.b across its hole")
    height = max(2 * r["Cnt.c"] + r["Cnt.a"], snap(r["Act.d"] / width), r["pSD.b"] - 2 * gap,
                 snap(r["pSD.l"] / (width + 2 * gap)) - 2 * gap)
    top = round(row.psd_top - r["pSD.a"] - gap, 4)
    left = round((cell.width - width) / 2, 4)
    cell.rect("Activ.drawing", left, top - height, left + width, top)
    x0, x1, y0, y1 = left - gap, left + width + gap, top - height - gap, top + gap
    cell.rect("pSD.drawing", -row.psd_side, row.implant_edge, x0, row.psd_top)
    cell.rect("pSD.drawing", x1, row.implant_edge, cell.width + row.psd_side, row.psd_top)
    cell.rect("pSD.drawing", x0, row.implant_edge, x1, y0)
    cell.rect("pSD.drawing", x0, y1, x1, row.psd_top)
    middle, y = cell.width / 2, top - height / 2
    cell.contact(middle, y, "VDD")
    half = r["Cnt.a"] / 2
    cell.metal1("VDD", middle - half, y - half - r["M1.c1"], middle + half, row.height)


def ties(cell, net, tie, y):
    r, row = cell.rules, cell.row
    pitch = r["Cnt.a"] + r["Cnt.b"]
    first = tie + r["Cnt.c"] + r["Cnt.a"] / 2
    count = int((cell.width - 2 * first) // pitch) + 1
    spread = (cell.width - 2 * first) / (count - 1) if count > 1 else 0
    for n in range(count):
        cell.contact(first + n * spread, y, net)
    # Metal1 from the rail over the contacts, with an end cap
    reach = r["Cnt.a"] / 2 + r["M1.c1"]
    rail = 0 if net == "VSS" else row.height
    low, high = sorted((rail, y - reach if net == "VDD" else y + reach))
    cell.metal1(net, first - r["Cnt.a"] / 2, low, cell.width - first + r["Cnt.a"] / 2, high)
