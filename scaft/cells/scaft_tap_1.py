from ..draw import DrawError
from ..rules import snap

SITES = 2


def draw(cell):
    """A substrate tie under VSS and an NWell tie under VDD.

    Both ties stay TGO.a inside the ThickGateOx and inside DigiBnd, and so can't merge with the twins
    of a flipped row. The NWell tie also keeps
    pSD.d1 from the PMOS implant of a flipped row above, which reaches pSD.i1 past that row's rail.
    """
    row, r = cell.row, cell.rules
    cell.frame(psd=False)
    inset = r["pSD.b"] / 2
    tie = inset + r["pSD.c1"]
    depth = 2 * r["Cnt.c"] + r["Cnt.a"]

    # substrate tie
    # Its pSD stays pSD.b/2 inside the cell box, as at the sides, to keep pSD.j1 from the NMOS gates
    # of a flipped row and pSD.b from a flipped tap's pSD.
    if inset + row.nmos_bottom < r["pSD.j1"]:
        raise DrawError(f"{cell.name}: the tie's pSD is nearer than pSD.j1 to the NMOS gates of a flipped row")
    bottom = max(r["TGO.a"] - row.tgo_growth, r["Act.b"] / 2, inset + r["pSD.c1"])
    depth = max(depth, snap(r["pSD.k"] / (cell.width - 2 * inset)) - 2 * r["pSD.c1"])
    cell.rect("Activ.drawing", tie, bottom, cell.width - tie, bottom + depth)
    cell.rect("pSD.drawing", inset, bottom - r["pSD.c1"], cell.width - inset, bottom + depth + r["pSD.c1"])
    ties(cell, "VSS", tie, bottom + depth / 2)

    # NWell tie
    flipped_implant = 2 * row.height - row.psd_top
    top = flipped_implant - r["pSD.d1"]
    cell.rect("Activ.drawing", tie, top - depth, cell.width - tie, top)
    ties(cell, "VDD", tie, top - depth / 2)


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
