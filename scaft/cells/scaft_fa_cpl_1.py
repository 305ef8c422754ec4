import hashlib
import json
import os
import random
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..draw import DrawError

SITES = 45
NMOS_WIDTH = 0.4
INVERTER_PMOS = 0.6
RESTORE_PMOS = 0.32
# the output inverters' PMOS, and the CI inverter's, which shares their strip
OUTPUT_PMOS = 1.0

# NMOS strips, left to right: nets alternate with devices
NMOS = (
    ("an", "XNIA", "VSS", "XNIB", "bn", "XNX4", "xn", "XNX3", "B", "XNX2", "x", "XNX1", "bn"),
    ("B", "XNC2", "co_p", "XNC1", "CI"),
    ("bn", "XNC4", "co_n", "XNC3", "cin"),
    ("cin", "XNIC", "VSS", "XNOC", "CO"),
    ("xnb", "XNBXN", "VSS", "XNBX", "xb", "XNS3", "s_n", "XNS4", "xnb"),
    ("xnb", "XNS1", "s_p", "XNS2", "xb"),
    ("VSS", "XNOS", "S"),
)
# PMOS strips: an inverter's device sits over the NMOS device of its gate column; a restoring pair has its
# VDD contact over the gap after the numbered NMOS strip, so that no NMOS contact lies below it
PMOS = (
    (("an", "XPIA", "VDD", "XPIB", "bn"), "XPIA", "XNIA", "inverter"),
    (("x", "XPRX1", "VDD", "XPRX2", "xn"), "XPRX1", 0, "restore"),
    (("co_p", "XPRC1", "VDD", "XPRC2", "co_n"), "XPRC1", 1, "restore"),
    (("cin", "XPIC", "VDD", "XPOC", "CO"), "XPIC", "XNIC", "output"),
    (("xnb", "XPBXN", "VDD", "XPBX", "xb"), "XPBXN", "XNBXN", "inverter"),
    (("s_n", "XPRS2", "VDD", "XPRS1", "s_p"), "XPRS2", 4, "restore"),
    (("VDD", "XPOS", "S"), "XPOS", "XNOS", "output"),
)
GATES = {
    "XNIA": "A", "XPIA": "A", "XNIB": "B", "XPIB": "B", "XNIC": "CI", "XPIC": "CI",
    "XNX1": "A", "XNX2": "an", "XNX3": "A", "XNX4": "an", "XPRX1": "xn", "XPRX2": "x",
    "XNBX": "xn", "XPBX": "xn", "XNBXN": "x", "XPBXN": "x",
    "XNS1": "CI", "XNS2": "cin", "XNS3": "CI", "XNS4": "cin", "XPRS1": "s_n", "XPRS2": "s_p",
    "XNC1": "x", "XNC2": "xn", "XNC3": "x", "XNC4": "xn", "XPRC1": "co_n", "XPRC2": "co_p",
    "XNOS": "s_n", "XPOS": "s_n", "XNOC": "co_n", "XPOC": "co_n",
}
RESTORING = {device for items, _, _, kind in PMOS if kind == "restore" for device in items[1::2]}
INPUTS = ("A", "B", "CI")
OUTPUTS = ("S", "CO")
PROBED = ("x", "xn", "xb", "xnb", "s_p", "s_n", "co_p", "co_n")
SUPPLIES = ("VDD", "VSS")

# wiring levels: NMOS contacts, three rows above the NMOS, PMOS contacts, three rows above the PMOS, the VDD rail
LEVELS = ("N", "L0", "L1", "L2", "M", "U0", "U1", "U2", "R")
HEIGHT = {"N": 0.51, "L0": 0.90, "L1": 1.29, "L2": 1.68, "M": 2.07, "U0": 2.46, "U1": 2.85, "U2": 3.24, "R": 3.78}
ROWS = ("L0", "L1", "L2", "M", "U0", "U1", "U2")
# the PMOS band's devices sit at its foot, so that three wiring rows fit above them
PMOS_FOOT = 1.91
PIN_ROW = "L2"
MOST_ROUNDS = 400
# Metal1 pieces are drawn this much longer than the least area needs, so that rounding to the grid never
# leaves one short
AREA_MARGIN = 0.02
SEED = 20
# strips keep a contact pitch between their end contacts, so that each contact has a vertical track to itself
STRIP_GAP = 0.55
GATE_BOX = {}
ROUTES = {}
# Routing takes minutes, so each arrangement's routes are kept in the build folder for later processes.
CACHE = Path(__file__).resolve().parents[2] / "build" / "cache"


@dataclass
class Pin:
    """A place where a net must be reached: a contact or a gate, with the nodes it may be reached at."""
    net: str
    x: float
    kind: str
    levels: tuple
    device: str = ""
    node: tuple = None
    low: float = 0.0
    high: float = 0.0
    trail: dict = None
    grow: str = "centre"
    index: int = 0


@dataclass
class Net:
    name: str
    pins: list = field(default_factory=list)


class Grid:
    """Metal1 nodes on the vertical tracks at every level, and Metal2 on each track, held by one net each."""

    def __init__(self, cell):
        self.cell, self.row, self.rules = cell, cell.row, cell.rules
        self.tracks = [self.row.vertical_track(k) for k in range(cell.sites)]
        self.metal1 = {}
        self.blocked = {}
        self.metal2 = {k: [] for k in range(len(self.tracks))}
        self.vias = set()

    def track_near(self, x):
        return min(range(len(self.tracks)), key=lambda k: (abs(self.tracks[k] - x), k))

    def free1(self, node, net):
        return self.metal1.get(node, net) == net and self.blocked.get(node, {net}) <= {net}

    def block(self, node, net):
        self.blocked.setdefault(node, set()).add(net)

    def take1(self, node, net):
        if not self.free1(node, net):
            raise DrawError(f"{self.cell.name}: node {node} is {self.metal1[node]}'s, not {net}'s")
        self.metal1[node] = net

    def span2(self, low, high):
        reach = self.rules["V1.a"] / 2 + self.rules["M2.c1"]
        return HEIGHT[low] - reach, HEIGHT[high] + reach

    def free2(self, k, low, high, net):
        bottom, top = self.span2(low, high)
        space = self.rules["M2.b"]
        return all(other == net or top + space <= b - 1e-6 or t + space <= bottom - 1e-6 for other, b, t in self.metal2[k])

    def take2(self, k, low, high, net):
        if not self.free2(k, low, high, net):
            raise DrawError(f"{self.cell.name}: Metal2 on track {k} from {low} to {high} is taken")
        self.metal2[k].append((net, *self.span2(low, high)))


def draw(cell):
    row, r = cell.row, cell.rules
    cell.frame()
    pins, columns, gate_box = place(cell)
    GATE_BOX.clear()
    GATE_BOX.update(gate_box)
    grid = Grid(cell)
    nets = reserve(cell, grid, pins)
    # the routes depend only on where the pins are and which rows they may take, not on the device widths,
    # so a process routes each arrangement once
    key = (cell.sites, SEED, tuple((pin.net, pin.x, pin.kind, pin.levels, pin.node) for pin in pins))
    if key not in ROUTES:
        ROUTES[key] = stored(key) or store(key, route(cell, grid, nets))
    found = ROUTES[key]
    routes = {name: ({id(pin): found[name][0][n] for n, pin in enumerate(nets[name].pins)}, *found[name][1:])
              for name in nets}
    emit(cell, grid, pins, columns, routes)


def place(cell):
    """The diffusion strips. Returns the pins of every net and the gate columns."""
    row, r = cell.row, cell.rules
    half = r["Cnt.a"] / 2
    for band, width in (("NMOS", NMOS_WIDTH), ("restoring PMOS", RESTORE_PMOS), ("inverter PMOS", INVERTER_PMOS),
                        ("output PMOS", OUTPUT_PMOS)):
        low = (HEIGHT["N"] if band == "NMOS" else HEIGHT["M"]) + half + r["Cnt.c"]
        base = row.nmos_bottom if band == "NMOS" else PMOS_FOOT
        if base + width < low - 1e-6:
            raise DrawError(f"{cell.name}: an {band} of {width} um leaves no room for its contact row")
    if row.nmos_bottom + NMOS_WIDTH > HEIGHT["L0"] - half - r["Cnt.e"] + 1e-6:
        raise DrawError(f"{cell.name}: an NMOS of {NMOS_WIDTH} um comes within Cnt.e of the gate contacts on the lowest row")
    if PMOS_FOOT + INVERTER_PMOS > HEIGHT["U1"] - half - r["Cnt.e"] + 1e-6:
        raise DrawError(f"{cell.name}: an inverter PMOS of {INVERTER_PMOS} um comes within Cnt.e of the gate contacts above it")
    if PMOS_FOOT + OUTPUT_PMOS > min(HEIGHT["U2"] - half - r["Cnt.e"], row.pmos_top) + 1e-6:
        raise DrawError(f"{cell.name}: an output PMOS of {OUTPUT_PMOS} um comes within Cnt.e of the gate contacts above it")
    if PMOS_FOOT + RESTORE_PMOS > HEIGHT["U0"] - half - r["Cnt.e"] + 1e-6:
        raise DrawError(f"{cell.name}: a restoring PMOS of {RESTORE_PMOS} um comes within Cnt.e of the gate contacts above it")

    pins, gate_x, gate_box = [], {}, {}

    def strip(kind, width, items, x0):
        level = "N" if kind == "nmos" else "M"
        spec = [item if n % 2 else (item, [HEIGHT[level]]) for n, item in enumerate(items)]
        saved = cell.row
        if kind == "pmos":
            cell.row = replace(saved, pmos_top=round(PMOS_FOOT + width, 4))
        try:
            places, box = cell.stack(kind, width, spec, x0)
        finally:
            cell.row = saved
        seen = {}
        for n, item in enumerate(items):
            if n % 2:
                gate_x[item] = places[item]
                gate_box[item] = (kind, box[1], box[3])
            else:
                k = seen.get(item, 0)
                seen[item] = k + 1
                pins.append(Pin(item, places[item][k], kind, (level,)))
        return box

    x = round(row.edge_gap + 0.005, 4)
    box, nmos_boxes = None, []
    for items in NMOS:
        box = strip("nmos", NMOS_WIDTH, items, x)
        nmos_boxes.append(box)
        x = round(box[2] + STRIP_GAP, 4)
    if box[2] + row.edge_gap > cell.width + 1e-6:
        raise DrawError(f"{cell.name}: the diffusion ends at {box[2]:.3f} um, too near the side of a {cell.width} um cell")

    first_gate = r["Cnt.c"] + 2 * half + r["Cnt.f"] + row.gate_length / 2
    boxes = []
    for items, device, under, kind in PMOS:
        width = {"restore": RESTORE_PMOS, "inverter": INVERTER_PMOS, "output": OUTPUT_PMOS}[kind]
        if kind == "restore":
            centre = (nmos_boxes[under][2] + nmos_boxes[under + 1][0]) / 2
            x0 = centre - first_gate - row.poly_pitch / 2
        else:
            x0 = gate_x[under] - first_gate - (items.index(device) - 1) // 2 * row.poly_pitch
        boxes.append(strip("pmos", width, items, round(x0, 4)))
    boxes.sort()
    for left, right in zip(boxes, boxes[1:]):
        if right[0] - left[2] < r["Act.b"] - 1e-6:
            raise DrawError(f"{cell.name}: PMOS strips at {left[2]:.3f} and {right[0]:.3f} um are closer than Act.b")
    if boxes[0][0] < row.edge_gap - 1e-6 or boxes[-1][2] + row.edge_gap > cell.width + 1e-6:
        raise DrawError(f"{cell.name}: a PMOS strip comes too near the side of the cell")

    # gate columns and the rows their contacts may take
    columns = {}
    for device, x in gate_x.items():
        columns.setdefault(x, []).append(device)
    pmos_columns = [x for x, devices in columns.items() if any(gate_box[d][0] == "pmos" for d in devices)]
    for x, devices in columns.items():
        kinds = {gate_box[d][0]: d for d in devices}
        # an NMOS gate beside a PMOS gate column keeps its contact a row clear of that poly's end cap
        crowded = any(0 < abs(other - x) < row.gate_length / 2 + r["Gat.b"] + pad_half(r) for other in pmos_columns)
        nets = {GATES[d] for d in devices}
        pmos_top = gate_box[kinds["pmos"]][2] if "pmos" in kinds else None
        low_rows = [name for name in ("L0", "L1", "L2") if HEIGHT[name] - half - r["Cnt.e"] >= row.nmos_bottom + NMOS_WIDTH - 1e-6]
        # only the restoring pairs, the narrowest PMOS, take gate contacts on the lowest row above the PMOS, so
        # that the rows a gate may take, and with them the routes, stay the same across the drawable widths
        restoring = "pmos" in kinds and kinds["pmos"] in RESTORING
        high_rows = [name for name in ("U0", "U1", "U2") if pmos_top is not None and (name != "U0" or restoring)
                     and HEIGHT[name] - half - r["Cnt.e"] >= pmos_top - 1e-6]
        if len(nets) == 1 and len(kinds) == 2:
            pins.append(Pin(nets.pop(), x, "gate", tuple(low_rows + high_rows), kinds["nmos"]))
        elif len(kinds) == 2:
            # split poly: the NMOS contact stays a row clear of the PMOS poly's end cap
            pins.append(Pin(GATES[kinds["nmos"]], x, "gate", tuple(n for n in low_rows if n != "L2"), kinds["nmos"]))
            pins.append(Pin(GATES[kinds["pmos"]], x, "gate", tuple(high_rows), kinds["pmos"]))
        elif "nmos" in kinds:
            pins.append(Pin(GATES[kinds["nmos"]], x, "gate", tuple(n for n in low_rows if not (crowded and n == "L2")), kinds["nmos"]))
        else:
            pins.append(Pin(GATES[kinds["pmos"]], x, "gate", tuple(high_rows), kinds["pmos"]))
    return pins, {x: devices for x, devices in columns.items()}, gate_box


def pad_half(r):
    return r["Cnt.a"] / 2 + r["Cnt.d"]


def island(cell, grid, pin):
    """The x extent of the Metal1 that joins a contact to its track, grown to the least Metal1 area."""
    r = cell.rules
    pad = r["Cnt.a"] / 2 + r["M1.c1"]
    side, end = r["V1.a"] / 2 + r["V1.c"], r["V1.a"] / 2 + r["V1.c1"]
    track = grid.tracks[pin.node[0]]
    x0, x1 = min(pin.x - pad, track - end), max(pin.x + pad, track + end)
    least = r["M1.d"] / (2 * side) + AREA_MARGIN
    if x1 - x0 < least:
        grow = least - (x1 - x0)
        share = {"left": 1, "right": 0, "centre": 0.5}[pin.grow]
        x0, x1 = x0 - grow * share, x1 + grow * (1 - share)
    return round(x0, 4), round(x1, 4)


def reserve(cell, grid, pins):
    """Nodes that contacts and gate contacts hold for their nets, the supplies' wiring, and the nets to route."""
    r = cell.rules
    half = r["Cnt.a"] / 2
    reach = r["V1.a"] / 2 + r["V1.c1"]
    pad = half + r["M1.c1"]
    space = r["M1.b"]
    nets = {}
    contacts = [pin for pin in pins if pin.kind in ("nmos", "pmos") and pin.net != "VSS"]
    # each contact takes one of the two tracks beside it, the nearer where it can, so that neighbouring
    # contacts' Metal1 keeps its spacing; a search along each level finds the choice
    for level in ("N", "M"):
        row_pins = sorted((pin for pin in contacts if pin.levels[0] == level), key=lambda pin: pin.x)
        choices = []
        for pin in row_pins:
            near = grid.track_near(pin.x)
            far = near + 1 if grid.tracks[near] < pin.x else near - 1
            choices.append([(rank, (k, grow)) for rank, k in enumerate((near, far)) for grow in ("centre", "left", "right")])
        best = {}
        for n, pin in enumerate(row_pins):
            found = {}
            for rank, (k, grow) in choices[n]:
                pin.node, pin.grow = (k, level), grow
                here = island(cell, grid, pin)
                # half a spacing from the cell side, so that abutted cells keep M1.b between them
                if not 0 <= k < len(grid.tracks) or here[0] < space / 2 - 1e-6 or here[1] > cell.width - space / 2 + 1e-6:
                    continue
                if n == 0:
                    found[(k, grow)] = (rank, None)
                    continue
                for (j, before_grow), (cost, _) in best.items():
                    row_pins[n - 1].node, row_pins[n - 1].grow = (j, level), before_grow
                    before = island(cell, grid, row_pins[n - 1])
                    key = (k, grow)
                    if j != k and here[0] >= before[1] + space - 1e-6 and (key not in found or cost + rank < found[key][0]):
                        found[key] = (cost + rank, (j, before_grow))
            if not found:
                raise DrawError(f"{cell.name}: the contact of {pin.net} at {pin.x:.3f} um has no track clear of its neighbour")
            best = found
            pin.trail = found
        key = min(best, key=lambda option: (best[option][0], option))
        for n in range(len(row_pins) - 1, -1, -1):
            row_pins[n].node, row_pins[n].grow = (key[0], level), key[1]
            key = row_pins[n].trail[key][1]
    for pin in contacts:
        grid.take1(pin.node, pin.net)
    for pin in contacts:
        x0, x1 = island(cell, grid, pin)
        for j, x in enumerate(grid.tracks):
            node = (j, pin.levels[0])
            if node == pin.node or x + reach + space <= x0 + 1e-6 or x - reach - space >= x1 - 1e-6:
                continue
            if grid.metal1.get(node, pin.net) != pin.net:
                raise DrawError(f"{cell.name}: the contact of {pin.net} at {pin.x:.3f} um comes too near the track of {grid.metal1[node]}")
            grid.block(node, pin.net)
    for pin in contacts:
        for other in contacts:
            if other.net != pin.net and other.levels == pin.levels:
                a, b = island(cell, grid, pin), island(cell, grid, other)
                if a[0] < b[1] + space - 1e-6 and b[0] < a[1] + space - 1e-6:
                    raise DrawError(f"{cell.name}: the contacts of {pin.net} and {other.net} at {pin.x:.3f} and {other.x:.3f} um come too near")
        if pin.net == "VDD":
            grid.take2(pin.node[0], "M", "R", "VDD")
    for pin in pins:
        if pin.net in SUPPLIES:
            continue
        if pin.net not in nets:
            nets[pin.net] = Net(pin.net)
        nets[pin.net].pins.append(pin)
    for name in (*INPUTS, *OUTPUTS):
        xs = [pin.x for pin in nets[name].pins]
        nets[name].pins.append(Pin(name, min(xs), "access", (PIN_ROW,), low=min(xs) - 1.0, high=max(xs) + 1.0))
    return nets


def route(cell, grid, nets):
    """Negotiated routing: each round routes every net on its own, in an order shuffled from a fixed seed, and
    nodes wanted by two nets grow dearer, until no node is shared or MOST_ROUNDS have run."""
    order = sorted(nets, key=lambda name: (-spread(nets[name]), name))
    history, pressure = {}, 0.5
    for round_number in range(MOST_ROUNDS):
        random.Random(SEED * 1000 + round_number).shuffle(order)
        users, routes = {}, {}
        for name in order:
            found = connect(cell, grid, nets[name], users, history, pressure)
            if found is None:
                raise DrawError(f"{cell.name}: {name} cannot be routed on the grid")
            routes[name] = found
            for node in found[2]:
                users.setdefault(node, set()).add(name)
        shared = [node for node, names in users.items() if len(names) > 1]
        if not shared:
            return routes
        for node in shared:
            history[node] = history.get(node, 0) + 1
        pressure = min(20, pressure * 1.1)
    raise DrawError(f"{cell.name}: {len(shared)} nodes are still wanted by two nets after {MOST_ROUNDS} rounds, "
                    f"among them {sorted(shared, key=str)[:3]}")


def spread(net):
    xs = [pin.x for pin in net.pins]
    return max(xs) - min(xs)


def gate_nodes(cell, grid, pin):
    """{node: [nodes the gate contact's Metal1 also holds]} for each row the gate may take."""
    r = cell.rules
    reach = r["V1.a"] / 2 + r["V1.c1"]
    pad = r["Cnt.a"] / 2 + r["M1.c1"]
    k = grid.track_near(pin.x)
    near = [j for j, x in enumerate(grid.tracks) if abs(x - pin.x) < pad + r["M1.b"] + reach - 1e-6]
    return {(k, level): [(j, level) for j in near] for level in pin.levels}


def access_nodes(grid, pin):
    """Pairs of neighbouring nodes on the pin row near the net's other pins, for two Via1 landings."""
    return {(k, PIN_ROW): [(k, PIN_ROW), (k + 1, PIN_ROW)] for k in range(len(grid.tracks) - 1)
            if pin.low - 1e-6 <= grid.tracks[k] and grid.tracks[k + 1] <= pin.high + 1e-6}


def slots(k, low, high):
    """Metal2 on a track as half-level slots, so that two nets on one track keep a level between their vias."""
    i, j = LEVELS.index(low), LEVELS.index(high)
    return [("metal2", k, n) for n in range(2 * i - 1, 2 * j + 2)]


def connect(cell, grid, net, users, history, pressure):
    """One tree from the net's first pin to each other pin by a least-cost search.

    Returns (chosen nodes by pin, wires, every node and Metal2 slot used), or None where a pin is out of reach.
    """
    def cost(node):
        others = len(users.get(node, set()) - {net.name})
        base = 0.2 if node[0] == "metal2" else 1
        return (base + history.get(node, 0)) * (1 + pressure * others)

    targets = []
    for index, pin in enumerate(net.pins):
        pin.index = index
        if pin.kind == "gate":
            options = gate_nodes(cell, grid, pin)
        elif pin.kind == "access":
            options = access_nodes(grid, pin)
        else:
            options = {pin.node: [pin.node]}
        options = {node: held for node, held in options.items() if all(grid.free1(h, net.name) for h in held)}
        if not options:
            return None
        targets.append((pin, options))
    # the tree starts at a contact, and the nearest pin joins it next
    targets.sort(key=lambda target: (len(target[1]) > 1, target[0].x))
    chosen, wires, used, tree = {}, [], set(), set()
    first, options = targets[0]
    start = min(options, key=lambda node: (sum(cost(h) for h in options[node]), node))
    tree.add(start)
    chosen[first.index] = (start, options[start], first.kind)
    used.update(options[start])
    remaining = list(targets[1:])
    while remaining:
        merged, owner = {}, {}
        for n, (pin, options) in enumerate(remaining):
            for node, held in options.items():
                if node not in merged:
                    merged[node], owner[node] = held, n
        path = search(grid, net.name, tree, merged, cost)
        if path is None:
            return None
        end = path[-1]
        pin, options = remaining.pop(owner[end])
        chosen[pin.index] = (end, options[end], pin.kind)
        used.update(options[end])
        if pin.kind == "access":
            wires.append(("metal1", *options[end]))
        for a, b in zip(path, path[1:]):
            used.update(node for node in (a, b) if node[1] in ROWS)
            if a[1] == b[1] or abs(LEVELS.index(a[1]) - LEVELS.index(b[1])) == 1:
                wires.append(("metal1", a, b))
            else:
                low, high = sorted((a[1], b[1]), key=LEVELS.index)
                used.update(slots(a[0], low, high))
                wires.append(("metal2", a, b))
        tree.update(path)
    return chosen, wires, used


def moves(grid, net, node, options):
    k, level = node
    if level in ROWS:
        for j in (k - 1, k + 1):
            if 0 <= j < len(grid.tracks) and grid.free1((j, level), net):
                yield (j, level), [(j, level)]
    # a short Metal1 step to the next level up or down, at the same track
    index = LEVELS.index(level)
    for other in (LEVELS[index - 1] if index > 0 else None, LEVELS[index + 1]):
        if other in ROWS and grid.free1((k, other), net):
            yield (k, other), [(k, other)]
        elif other == "N" and (k, other) in options:
            yield (k, other), [(k, other)]
    for other in LEVELS[:-1]:
        target = (k, other)
        if abs(LEVELS.index(other) - index) < 2 or (other == "N" and target not in options):
            continue
        if other in ROWS and not grid.free1(target, net):
            continue
        low, high = sorted((level, other), key=LEVELS.index)
        if grid.free2(k, low, high, net):
            yield target, [target, *slots(k, low, high)]


def search(grid, net, tree, options, cost):
    import heapq
    best = {node: 0 for node in tree}
    before = {node: None for node in tree}
    queue = [(0, node) for node in sorted(tree)]
    heapq.heapify(queue)
    while queue:
        spent, node = heapq.heappop(queue)
        if spent > best.get(node, 1e18):
            continue
        if node in options:
            path = [node]
            while before[path[-1]] is not None:
                path.append(before[path[-1]])
            return path[::-1]
        if node[1] == "N" and node not in tree:
            continue
        for other, taken in moves(grid, net, node, options):
            step = sum(cost(t) for t in taken) + (2 if len(taken) > 1 else 0)
            if other in options:
                step += sum(cost(h) for h in options[other] if h != other)
            if spent + step < best.get(other, 1e18):
                best[other] = spent + step
                before[other] = node
                heapq.heappush(queue, (spent + step, other))
    return None


def emit(cell, grid, pins, columns, routes):
    row, r = cell.row, cell.rules
    half = r["Cnt.a"] / 2
    pad = half + r["Cnt.d"]
    side, end = r["V1.a"] / 2 + r["V1.c"], r["V1.a"] / 2 + r["V1.c1"]
    x_of = grid.tracks
    row_shapes = {}

    def bar(net, level, x0, x1, height=side):
        y = HEIGHT[level]
        cell.metal1(net, x0, y - height, x1, y + height)
        if level in ROWS:
            row_shapes.setdefault((net, level), []).append([x0, x1, height])

    # gate contacts and poly
    rows_of = {}
    by_pin, held = {}, {}
    for name, (chosen, wires, used) in routes.items():
        by_pin.update(chosen)
        held.update({node: name for node in used if node[0] != "metal2"})
    for pin in pins:
        if pin.kind == "gate":
            node = by_pin[id(pin)][0]
            rows_of[(pin.x, pin.device)] = node[1]
    for x, devices in sorted(columns.items()):
        placed = [(device, level) for (at, device), level in rows_of.items() if abs(at - x) < 1e-6]
        for device, level in placed:
            kind, y0, y1 = GATE_BOX[device]
            y = HEIGHT[level]
            together = [d for d in devices if GATES[d] == GATES[device]]
            kinds = {GATE_BOX[d][0] for d in together}
            bottom = row.nmos_bottom - r["Gat.c"] if "nmos" in kinds else PMOS_FOOT - r["Gat.c"]
            top = max(max(GATE_BOX[d][2] for d in together) + r["Gat.c"], y + pad)
            if "nmos" in kinds and "pmos" not in kinds:
                top = max(GATE_BOX[device][2] + r["Gat.c"], y + pad)
            cell.gate_poly(GATES[device], x, bottom, top, together)
            cell.poly_contact(GATES[device], x, y, along="x")
            # the contact's Metal1 takes the row's full height, so that it leaves no notch beside the row
            cell.metal1(GATES[device], x - half - r["M1.c1"], y - side, x + half + r["M1.c1"], y + side)
            row_shapes.setdefault((GATES[device], level), []).append([x - half - r["M1.c1"], x + half + r["M1.c1"], side])

    # contacts: the supplies straight to their rails, the rest by a bar to their track
    for pin in pins:
        if pin.kind not in ("nmos", "pmos"):
            continue
        if pin.net == "VSS":
            cell.metal1("VSS", pin.x - half - r["M1.c1"], 0, pin.x + half + r["M1.c1"], HEIGHT["N"] + half)
            continue
        k, level = pin.node
        x0, x1 = island(cell, grid, pin)
        bar(pin.net, level, x0, x1)
        if pin.net == "VDD":
            cell.via1("VDD", x_of[k], HEIGHT["M"], along="x")
            cell.via1("VDD", x_of[k], HEIGHT["R"], along="x")
            metal2(cell, "VDD", x_of[k], "M", "R")

    # routes
    for name, (chosen, wires, used) in sorted(routes.items()):
        wires, columns2 = joined(wires)
        for k, low, high, vias in columns2:
            for level in vias:
                cell.via1(name, x_of[k], HEIGHT[level], along="x")
                if level in ROWS:
                    bar(name, level, x_of[k] - end, x_of[k] + end)
            metal2(cell, name, x_of[k], low, high)
        for layer, a, b in wires:
            if layer == "metal1" and a[1] != b[1]:
                low, high = sorted((HEIGHT[a[1]], HEIGHT[b[1]]))
                cell.metal1(name, x_of[a[0]] - side, low, x_of[a[0]] + side, high)
                for node in (a, b):
                    if node[1] in ROWS:
                        bar(name, node[1], x_of[node[0]] - end, x_of[node[0]] + end)
                        # a step joins the pieces of two levels into one shape, larger than the least area
                        row_shapes[(name, node[1])].append([x_of[node[0]] - end, x_of[node[0]] + end, side, r["M1.d"]])
            elif layer == "metal1":
                # the top row runs beside the wide VDD rail, so its lines are drawn narrow (M1.e)
                height = r["M1.a"] / 2 if a[1] == ROWS[-1] else side
                bar(name, a[1], min(x_of[a[0]], x_of[b[0]]) - end, max(x_of[a[0]], x_of[b[0]]) + end, height)

    # Metal1 pieces below the least area grow along their row
    least = r["M1.d"]
    for (net, level), shapes in row_shapes.items():
        shapes = sorted([*shape, 0.0][:4] for shape in shapes)
        merged = []
        for x0, x1, height, extra in shapes:
            if merged and x0 <= merged[-1][1] + 1e-6:
                merged[-1][1] = max(merged[-1][1], x1)
                merged[-1][2] = max(merged[-1][2], height)
                merged[-1][3] += extra
            else:
                merged.append([x0, x1, height, extra])
        for x0, x1, height, extra in merged:
            need = (least - extra) / (2 * side) + AREA_MARGIN - (x1 - x0)
            if need <= 0:
                continue
            # grow towards the side whose next node no other net holds
            k = grid.track_near((x0 + x1) / 2)
            left_free = k == 0 or held.get((k - 1, level), net) == net
            right_free = k == len(x_of) - 1 or held.get((k + 1, level), net) == net
            left_free = left_free and x0 - need >= r["M1.b"] / 2
            right_free = right_free and x1 + need <= cell.width - r["M1.b"] / 2
            if left_free and not right_free:
                x0 -= need
            elif right_free and not left_free:
                x1 += need
            else:
                x0, x1 = x0 - need / 2, x1 + need / 2
            cell.metal1(net, x0, HEIGHT[level] - side, x1, HEIGHT[level] + side)

    # pins and probe labels
    for name, (chosen, wires, used) in routes.items():
        for pin_id, (node, pair, kind) in chosen.items():
            if kind == "access":
                (k0, level), (k1, _) = pair
                y = HEIGHT[level]
                cell.rect("Metal1.pin", x_of[k0] - end, y - side, x_of[k1] + end, y + side, name)
                cell.label(name, (x_of[k0] + x_of[k1]) / 2, y)
    for name in PROBED:
        chosen, wires, used = routes[name]
        nodes = sorted(node for _, a, b in wires for node in (a, b) if node[1] in ROWS)
        k, level = nodes[0]
        cell.label(name, x_of[k], HEIGHT[level])


def joined(wires):
    """A net's Metal2 by track: pieces that end on neighbouring levels become one, and the upper of the two
    Via1 gives way to a Metal1 step, because two Via1 a level apart break V1.b. Returns the Metal1 wires and
    (track, low level, high level, levels with a Via1) for each piece of Metal2."""
    metal1 = [wire for wire in wires if wire[0] == "metal1"]
    pieces = {}
    for layer, a, b in wires:
        if layer == "metal2":
            low, high = sorted((LEVELS.index(a[1]), LEVELS.index(b[1])))
            pieces.setdefault(a[0], []).append([low, high, {low, high}])
    found = []
    for k, spans in sorted(pieces.items()):
        spans.sort()
        merged = [spans[0]]
        for low, high, vias in spans[1:]:
            last = merged[-1]
            if low <= last[1]:
                last[1], last[2] = max(last[1], high), last[2] | vias
            elif low == last[1] + 1:
                metal1.append(("metal1", (k, LEVELS[last[1]]), (k, LEVELS[low])))
                last[1], last[2] = high, last[2] | (vias - {low})
            else:
                merged.append([low, high, set(vias)])
        found += [(k, LEVELS[low], LEVELS[high], sorted(LEVELS[v] for v in vias)) for low, high, vias in merged]
    return metal1, found


def cache_path(key):
    digest = hashlib.sha256(repr(key).encode()).hexdigest()[:16]
    return CACHE / f"scaft_fa_cpl_1_routes_{digest}.json"


def stored(key):
    """The routes that an earlier process found for the same arrangement, or None."""
    path = cache_path(key)
    if not path.is_file():
        return None
    try:
        saved = json.loads(path.read_text())
        if saved["key"] != repr(key):
            return None
        return {name: ({int(n): (tuple(node), [tuple(h) for h in held], kind) for n, (node, held, kind) in chosen.items()},
                       [(layer, tuple(a), tuple(b)) for layer, a, b in wires],
                       {tuple(node) for node in used})
                for name, (chosen, wires, used) in saved["routes"].items()}
    except (ValueError, KeyError, TypeError):
        return None


def store(key, routes):
    """Keeps the routes in the build folder for later processes, through a temporary file."""
    path = cache_path(key)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps({"key": repr(key), "routes": {
        name: ({n: (node, held, kind) for n, (node, held, kind) in chosen.items()}, wires, sorted(used, key=str))
        for name, (chosen, wires, used) in routes.items()}})
    partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
    partial.write_text(text)
    os.replace(partial, path)
    return routes


def metal2(cell, net, x, low, high):
    r = cell.rules
    side = max(r["V1.a"] / 2 + r["M2.c"], r["M2.a"] / 2)
    reach = r["V1.a"] / 2 + r["M2.c1"]
    cell.metal2(net, x - side, HEIGHT[low] - reach, x + side, HEIGHT[high] + reach)

