import bisect
import functools
import heapq
import math
import random
from dataclasses import dataclass, field

from ..rules import Rules
from .cell import DrawError, Gate

# wiring levels: NMOS contacts, three rows above the NMOS, PMOS contacts, three rows above the PMOS, the VDD rail
LEVELS = ("N", "L0", "L1", "L2", "M", "U0", "U1", "U2", "R")
HEIGHT = {"N": 0.51, "L0": 0.90, "L1": 1.29, "L2": 1.68, "M": 2.07, "U0": 2.46, "U1": 2.85, "U2": 3.24, "R": 3.78}
ROWS = ("L0", "L1", "L2", "M", "U0", "U1", "U2")
LOW_ROWS = ("L0", "L1", "L2")
HIGH_ROWS = ("U0", "U1", "U2")
# the PMOS devices sit at the foot of their band, so that three wiring rows fit above them
PMOS_FOOT = 1.91
PIN_ROW = "L2"
SEED = 20
ROUNDS = 40
# a Metal2 jump costs as much as this many Metal1 nodes, so that Metal2 is taken only where Metal1 has no way
METAL2_COST = 2
# Metal1 pieces are drawn this much longer than the least area needs, so that rounding to the grid never
# leaves one short
AREA_MARGIN = 0.02
SLACK = 1e-6
# the rules that decide which rows a gate contact may take
ROW_RULES = ("Cnt.b", "Cnt.e", "Cnt.f", "Gat.b", "Gat.d")


@dataclass(frozen=True)
class Strip:
    """A diffusion strip: nets and devices alternate, starting and ending on a net. A net given as
    (name, False) is a junction without a contact. over = (device, NMOS device) puts this PMOS strip's device
    on the gate column of that NMOS device where the strips around it leave room."""
    kind: str
    items: tuple
    width: float
    over: tuple = ()


@dataclass
class Placement:
    name: str
    nmos: tuple
    pmos: tuple
    gates: dict
    inputs: tuple
    outputs: tuple
    probed: tuple = ()
    rounds: int = ROUNDS
    # the most vertical tracks on which the cell may carry Metal2
    metal2_tracks: int = 0


@dataclass
class Pin:
    net: str
    track: int
    kind: str
    levels: tuple
    device: str = ""
    low: int = 0
    high: int = 0
    index: int = 0


@dataclass
class Net:
    name: str
    pins: list = field(default_factory=list)


def net_of(item):
    return item[0] if isinstance(item, tuple) else item


def contacted(item):
    return not (isinstance(item, tuple) and item[1] is False)


# placement on the vertical tracks

@dataclass
class Steps:
    """Least distances in tracks: a contact to a gate, a gate to a gate over a junction, a contact to the
    next strip's contact, and the first and last contact tracks from the cell sides."""
    contact_gate: int
    gate_gate: int
    strip_gap: int
    first: int
    side: int


def steps(rules, row):
    pitch, length, half = row.site_width, row.gate_length, rules["Cnt.a"] / 2

    def tracks(distance):
        return max(1, math.ceil(distance / pitch - 1e-9))

    reach = half + rules["Cnt.c"]
    first = 0
    while row.vertical_track(first) - reach < row.edge_gap - SLACK:
        first += 1
    return Steps(contact_gate=tracks(half + rules["Cnt.f"] + length / 2),
                 gate_gate=max(2, tracks(length + rules["Gat.b1"])),
                 strip_gap=tracks(2 * reach + rules["Act.b"]),
                 first=first, side=tracks(reach + row.edge_gap))


def offsets(strip, step):
    """Track of each contacted net and each gate of a strip, from its first contact at 0."""
    items = strip.items
    if len(items) % 2 == 0 or len(items) < 3:
        raise DrawError(f"a strip must start and end on a net and hold a device: {items}")
    if not (contacted(items[0]) and contacted(items[-1])):
        raise DrawError(f"a strip must end on contacts: {items}")
    terms, gates = [(net_of(items[0]), 0)], {}
    last_contact, last_gate = 0, None
    for n in range(1, len(items), 2):
        device, before, after = items[n], items[n - 1], items[n + 1]
        gate = last_contact + step.contact_gate if contacted(before) else last_gate + step.gate_gate
        gates[device] = gate
        if contacted(after):
            last_contact = gate + step.contact_gate
            terms.append((net_of(after), last_contact))
        last_gate = gate
    return terms, gates


@dataclass
class Placed:
    strip: Strip
    start: int
    terms: list
    gates: dict

    @property
    def end(self):
        return self.terms[-1][1]


def place(placement, rules, row):
    """Every strip on the tracks. Returns the NMOS and PMOS strips placed and the sites the cell needs."""
    step = steps(rules, row)
    nmos, track = [], step.first
    for strip in placement.nmos:
        if strip.kind != "nmos":
            raise DrawError(f"{placement.name}: a {strip.kind} strip is listed among the NMOS strips")
        terms, gates = offsets(strip, step)
        nmos.append(Placed(strip, track, [(net, track + k) for net, k in terms], {d: track + k for d, k in gates.items()}))
        track = nmos[-1].end + step.strip_gap
    under = {device: k for placed in nmos for device, k in placed.gates.items()}

    # strips over a gate column first, then the others in the first gap that holds them
    taken = []

    def fits(start, length):
        return start >= step.first and all(start + length + step.strip_gap <= a or start >= b + step.strip_gap for a, b in taken)

    pmos = []
    ordered = [s for s in placement.pmos if s.over] + [s for s in placement.pmos if not s.over]
    for strip in ordered:
        if strip.kind != "pmos":
            raise DrawError(f"{placement.name}: a {strip.kind} strip is listed among the PMOS strips")
        terms, gates = offsets(strip, step)
        length = terms[-1][1]
        start = step.first
        if strip.over:
            device, below = strip.over
            if device not in gates or below not in under:
                raise DrawError(f"{placement.name}: {device} is to sit over {below}, but one of them is not placed")
            start = max(step.first, under[below] - gates[device])
        while not fits(start, length):
            start += 1
        taken.append((start, start + length))
        pmos.append(Placed(strip, start, [(net, start + k) for net, k in terms], {d: start + k for d, k in gates.items()}))
    last = max(placed.end for placed in nmos + pmos)
    return nmos, pmos, last + 1 + step.side


def sites(placement, rules, row):
    return place(placement, rules, row)[2]


def narrowest(placement, rules, row):
    """Sites of the narrowest placement the rules allow: each band's strips packed at the contacted poly pitch,
    apart by Act.b, off the grid and unaligned."""
    half, length = rules["Cnt.a"] / 2, row.gate_length
    widths = []
    for strips in (placement.nmos, placement.pmos):
        total = 2 * row.edge_gap - rules["Act.b"]
        for strip in strips:
            middles = strip.items[2:-1:2]
            total += rules["Act.b"] + 2 * (rules["Cnt.c"] + 2 * half + rules["Cnt.f"]) + len(strip.items[1::2]) * length
            total += sum(2 * rules["Cnt.f"] + 2 * half if contacted(item) else rules["Gat.b1"] for item in middles)
        widths.append(total)
    return math.ceil(max(widths) / row.site_width - 1e-9)


# the drawn cell

def draw(cell, placement):
    row, r = cell.row, cell.rules
    check_rows(cell)
    nmos, pmos, needed = place(placement, r, row)
    if needed > cell.sites:
        raise DrawError(f"{cell.name}: the placement needs {needed} sites, more than the cell's {cell.sites}")
    cell.frame()
    grid = Grid(cell)
    columns = draw_strips(cell, grid, placement, nmos, pmos)
    pins = gate_pins(cell, grid, placement, columns) + contact_pins(cell, grid, nmos, pmos)
    nets = collect(cell, grid, placement, pins)
    routes, rounds = route(cell, grid, nets, placement)
    emit(cell, grid, placement, pins, columns, routes)
    cell.routing = {"rounds": rounds, "metal2_tracks": metal2_tracks(routes)}


def check_rows(cell):
    """The fixed wiring levels against the rules, so that a raised rule stops the cell with its name."""
    r, row = cell.rules, cell.row
    side, end = r["V1.a"] / 2 + r["V1.c"], r["V1.a"] / 2 + r["V1.c1"]
    pitch = min(HEIGHT[b] - HEIGHT[a] for a, b in zip(LEVELS, LEVELS[1:]))
    if 2 * side + r["M1.b"] > pitch + SLACK:
        raise DrawError(f"{cell.name}: wiring rows {pitch:.2f} um apart cannot keep M1.b ({r['M1.b']} um) between Via1 landings")
    if 2 * end + r["M1.b"] > row.site_width + SLACK:
        raise DrawError(f"{cell.name}: vertical tracks {row.site_width} um apart cannot keep M1.b ({r['M1.b']} um) between Via1 landings")
    metal2 = max(r["V1.a"] / 2 + r["M2.c"], r["M2.a"] / 2)
    if 2 * metal2 + r["M2.b"] > row.site_width + SLACK:
        raise DrawError(f"{cell.name}: vertical tracks {row.site_width} um apart cannot keep M2.b ({r['M2.b']} um) between Metal2 lines")
    top = HEIGHT["U2"] + r["M1.a"] / 2
    if top + r["M1.e"] > row.height - row.rail_width / 2 + SLACK:
        raise DrawError(f"{cell.name}: the top wiring row comes within M1.e ({r['M1.e']} um) of the VDD rail")


class Grid:
    """Metal1 nodes on the vertical tracks at every level, and Metal2 on each track, held by one net each."""

    def __init__(self, cell):
        self.cell, self.row, self.rules = cell, cell.row, cell.rules
        self.tracks = [self.row.vertical_track(k) for k in range(cell.sites)]
        self.metal1 = {}
        self.shapes = {"Activ": [], "poly": [], "cut": []}
        self.losses = []

    def free1(self, node, net):
        return self.metal1.get(node, net) == net

    def take1(self, node, net):
        if not self.free1(node, net):
            raise DrawError(f"{self.cell.name}: node {node} is {self.metal1[node]}'s, not {net}'s")
        self.metal1[node] = net


@dataclass
class Column:
    """A gate column: the devices on one track and the rows their contacts take."""
    track: int
    devices: dict
    rows: dict = field(default_factory=dict)


def draw_strips(cell, grid, placement, nmos, pmos):
    row, r = cell.row, cell.rules
    half = r["Cnt.a"] / 2
    reach = half + r["Cnt.c"]
    columns = {}
    for placed in nmos + pmos:
        strip = placed.strip
        y0, y1, level, pads = strip_span(cell, strip)
        x0, x1 = grid.tracks[placed.start] - reach, grid.tracks[placed.end] + reach
        if x1 + row.edge_gap > cell.width + SLACK:
            raise DrawError(f"{cell.name}: the diffusion ends at {x1:.3f} um, too near the side of a {cell.width} um cell")
        box = cell.rect("Activ.drawing", x0, y0, x1, y1)
        grid.shapes["Activ"].append((box.x0, box.y0, box.x1, box.y1))
        y = HEIGHT[level]
        for net, k in placed.terms:
            x = grid.tracks[k]
            if pads:
                pad = cell.rect("Activ.drawing", x - reach, y - reach, x + reach, y + reach)
                grid.shapes["Activ"].append((pad.x0, pad.y0, pad.x1, pad.y1))
            cut = cell.contact(x, y, net)
            grid.shapes["cut"].append((cut.x0, cut.y0, cut.x1, cut.y1))
        items = strip.items
        for n in range(1, len(items), 2):
            device = items[n]
            if device not in placement.gates:
                raise DrawError(f"{cell.name}: {device} has no gate net")
            k = placed.gates[device]
            if k >= cell.sites:
                raise DrawError(f"{cell.name}: {device} lies past the cell's last track")
            left, right = net_of(items[n - 1]), net_of(items[n + 1])
            cell.gates.append(Gate(device, strip.kind, placement.gates[device], (left, right), strip.width,
                                   row.gate_length, grid.tracks[k]))
            column = columns.setdefault(k, Column(k, {}))
            if strip.kind in column.devices:
                raise DrawError(f"{cell.name}: two {strip.kind} gates on track {k}")
            column.devices[strip.kind] = (device, y0, y1)
            grid.shapes["poly"].append((k, strip.kind, band_poly(cell, grid, k, y0, y1)))
    for device in placement.gates:
        if not any(gate.device == device for gate in cell.gates):
            raise DrawError(f"{cell.name}: {device} has a gate net but lies in no strip")
    return columns


def strip_span(cell, strip):
    """(bottom, top, contact level, padded) of a strip's diffusion. A strip stands at the foot of its band
    where, under the committed rule table, its contact row fits on it from there. A narrower one is raised
    until its top encloses the contact row, and one narrower than the contact's enclosure gets a pad of
    that height around each contact, so that its channel keeps the schematic's width."""
    row, r, committed = cell.row, cell.rules, Rules()
    reach = r["Cnt.a"] / 2 + r["Cnt.c"]
    if strip.kind == "nmos":
        foot, level, limit = row.nmos_bottom, "N", row.nmos_top - row.nmos_bottom
    else:
        foot, level, limit = PMOS_FOOT, "M", row.pmos_top - PMOS_FOOT
    y = HEIGHT[level]
    at_foot = committed["Cnt.a"] / 2 + committed["Cnt.c"] + y - foot
    if strip.width < r["Act.a"] - SLACK:
        raise DrawError(f"{cell.name}: {device_name(strip)} of {strip.width} um is narrower than Act.a ({r['Act.a']} um)")
    if strip.width > limit + SLACK:
        raise DrawError(f"{cell.name}: {device_name(strip)} of {strip.width} um is wider than its band")
    if strip.width >= at_foot - SLACK:
        y0, pads = foot, False
        if y - reach < y0 - SLACK or y + reach > y0 + strip.width + SLACK:
            raise DrawError(f"{cell.name}: {device_name(strip)} of {strip.width} um cannot enclose its contact row by Cnt.c")
    else:
        y0 = round(max(foot, y + reach - strip.width), 4)
        pads = y0 > y - reach + SLACK
        if y - reach < foot - SLACK:
            raise DrawError(f"{cell.name}: the contacts of {device_name(strip)} of {strip.width} um reach past the foot of its band")
        if pads:
            check_pads(cell, strip)
    y1 = round(y0 + strip.width, 4)
    # the NMOS gates need all three rows between the bands, unless the strip is wider than the committed rows allow
    half = r["Cnt.a"] / 2
    room = HEIGHT[LOW_ROWS[0]] - committed["Cnt.a"] / 2 - committed["Cnt.e"] - foot
    if strip.kind == "nmos" and strip.width <= room + SLACK and y1 > HEIGHT[LOW_ROWS[0]] - half - r["Cnt.e"] + SLACK:
        raise DrawError(f"{cell.name}: an NMOS of {strip.width} um comes within Cnt.e of the gate contacts on row {LOW_ROWS[0]}")
    return y0, y1, level, pads


def device_name(strip):
    return "an NMOS" if strip.kind == "nmos" else "a PMOS"


def check_pads(cell, strip):
    """A contact's pad must keep Gat.d from the gate beside it and Act.b across the gate."""
    r, pitch = cell.rules, cell.row.site_width
    reach = r["Cnt.a"] / 2 + r["Cnt.c"]
    gap = steps(r, cell.row).contact_gate * pitch - cell.row.gate_length / 2 - reach
    if gap < r["Gat.d"] - SLACK:
        raise DrawError(f"{cell.name}: the contact pads of {device_name(strip)} of {strip.width} um come within "
                        f"Gat.d of its gates")
    if 2 * gap + cell.row.gate_length < r["Act.b"] - SLACK:
        raise DrawError(f"{cell.name}: the contact pads of {device_name(strip)} of {strip.width} um are closer than Act.b")


def band_poly(cell, grid, k, y0, y1):
    half, cap = cell.row.gate_length / 2, cell.rules["Gat.c"]
    return (grid.tracks[k] - half, y0 - cap, grid.tracks[k] + half, y1 + cap)


def distance(a, b):
    dx = max(0.0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0.0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)


def gate_shapes(cell, grid, column, kinds, level):
    """The poly that a gate contact at this level adds to its column, and its contact cut."""
    r, row = cell.rules, cell.row
    half, pad = r["Cnt.a"] / 2, r["Cnt.a"] / 2 + r["Cnt.d"]
    x, y = grid.tracks[column.track], HEIGHT[level]
    line = row.gate_length / 2
    poly = [(x - pad, y - pad, x + pad, y + pad)]
    if level in LOW_ROWS:
        # a contact between the bands serves the NMOS gate below it, and a PMOS gate of its net joins it from
        # above; a PMOS gate whose own contact lies there comes down to it alone
        bottom = column.devices["nmos"][2] + r["Gat.c"] if "nmos" in kinds else y - pad
        top = column.devices["pmos"][1] - r["Gat.c"] if "pmos" in kinds else y + pad
        poly.append((x - line, bottom, x + line, top))
    else:
        bottom = column.devices["pmos"][2] + r["Gat.c"]
        poly.append((x - line, bottom, x + line, max(bottom, y + pad)))
    return poly, (x - half, y - half, x + half, y + half)


def clear(cell, grid, column, kinds, level, r):
    """True where a gate contact at this level keeps the spacings of its poly and its cut to every shape of
    the other columns and of the diffusion, under the rule table r."""
    poly, cut = gate_shapes(cell, grid, column, kinds, level)
    for box in grid.shapes["Activ"]:
        if distance(cut, box) < r["Cnt.e"] - SLACK:
            return False
        if any(distance(p, box) < r["Gat.d"] - SLACK for p in poly):
            return False
    for k, kind, box in grid.shapes["poly"]:
        if k == column.track and kind in kinds:
            continue
        if any(distance(p, box) < r["Gat.b"] - SLACK for p in poly):
            return False
    for box in grid.shapes["cut"]:
        if distance(cut, box) < r["Cnt.b"] - SLACK or any(distance(p, box) < r["Cnt.f"] - SLACK for p in poly):
            return False
    return True


def gate_pins(cell, grid, placement, columns):
    pins, committed = [], Rules()
    for k, column in sorted(columns.items()):
        nets = {kind: placement.gates[device] for kind, (device, _, _) in column.devices.items()}
        if len(set(nets.values())) == 1:
            groups = [(tuple(nets), LOW_ROWS + HIGH_ROWS if len(nets) == 2 else (LOW_ROWS if "nmos" in nets else HIGH_ROWS))]
        else:
            groups = [(("nmos",), LOW_ROWS), (("pmos",), HIGH_ROWS)]
        found = {}
        for kinds, rows in groups:
            levels = tuple(level for level in rows if clear(cell, grid, column, kinds, level, cell.rules))
            if not levels and kinds == ("pmos",):
                levels, rows = below(cell, grid, column)
            found[kinds] = (rows, levels)
        # a PMOS contacted between the bands keeps the row between its contact and the NMOS gate's free
        if len(groups) == 2 and found[("pmos",)][1] and set(found[("pmos",)][1]) <= set(LOW_ROWS):
            rows, levels = found[("nmos",)]
            found[("nmos",)] = (rows, tuple(level for level in levels if level == LOW_ROWS[0]))
        for kinds, (rows, levels) in found.items():
            device = column.devices[kinds[0]][0]
            grid.losses += taken_by(cell, grid, column, kinds, rows, levels, device, committed)
            if not levels:
                raise DrawError(f"{cell.name}: the gate of {device} on track {k} has no row clear of the diffusion "
                                f"and poly around it (Cnt.e, Gat.b, Gat.d, Cnt.f)")
            pins.append(Pin(nets[kinds[0]], k, "gate", levels, device))
    return pins


def below(cell, grid, column):
    """(levels, rows) between the bands for a PMOS gate too wide for any row above it: any of them where the
    column holds no NMOS, and only the highest, two rows over the NMOS gate's contact, where it does."""
    if "nmos" not in column.devices:
        rows = LOW_ROWS + HIGH_ROWS
        return tuple(level for level in LOW_ROWS if clear(cell, grid, column, ("pmos",), level, cell.rules)), rows
    r, pad = cell.rules, cell.rules["Cnt.a"] / 2 + cell.rules["Cnt.d"]
    if HEIGHT[LOW_ROWS[-1]] - HEIGHT[LOW_ROWS[0]] - 2 * pad < r["Gat.b"] - SLACK:
        return (), HIGH_ROWS
    rows = (LOW_ROWS[-1], *HIGH_ROWS)
    return tuple(level for level in rows[:1] if clear(cell, grid, column, ("pmos",), level, r)), rows


class Lowered:
    """A rule table with one value set back to the committed table's."""

    def __init__(self, rules, name, value):
        self.rules, self.name, self.value = rules, name, value

    def __getitem__(self, name):
        return self.value if name == self.name else self.rules[name]


def taken_by(cell, grid, column, kinds, rows, levels, device, committed):
    """What a rule raised above the committed table takes from a gate's rows. The rows are fixed by the row
    height, so a routing that fails after such a loss is stopped by the rule's name."""
    found = []
    for name in ROW_RULES:
        value = cell.rules[name]
        if value <= committed[name] + SLACK:
            continue
        lowered = Lowered(cell.rules, name, committed[name])
        lost = [level for level in rows if level not in levels and clear(cell, grid, column, kinds, level, lowered)]
        if lost:
            found.append(f"{name} of {value:g} um, above the committed {committed[name]:g} um, takes row "
                         f"{', '.join(lost)} from the gate of {device}")
    return found


def contact_pins(cell, grid, nmos, pmos):
    pins = []
    for placed in nmos + pmos:
        level = "N" if placed.strip.kind == "nmos" else "M"
        for net, k in placed.terms:
            if net == ("VDD" if level == "N" else "VSS"):
                raise DrawError(f"{cell.name}: {net} has a contact in the {placed.strip.kind.upper()} band")
            if net != "VSS":
                grid.take1((k, level), net)
            pins.append(Pin(net, k, level, (level,)))
    return pins


def collect(cell, grid, placement, pins):
    nets = {}
    for pin in pins:
        if pin.net != "VSS":
            nets.setdefault(pin.net, Net(pin.net)).pins.append(pin)
    for name in (*placement.inputs, *placement.outputs):
        if name not in nets:
            raise DrawError(f"{cell.name}: the pin {name} is on no device")
        tracks = [pin.track for pin in nets[name].pins]
        margin = 2
        nets[name].pins.append(Pin(name, min(tracks), "access", (PIN_ROW,), low=min(tracks) - margin, high=max(tracks) + margin))
    for name, net in nets.items():
        if name != "VDD" and len(net.pins) < 2:
            raise DrawError(f"{cell.name}: {name} has a single pin, so it joins nothing")
    for name in placement.probed:
        if name not in nets:
            raise DrawError(f"{cell.name}: the probed net {name} is not in the cell")
    return nets


# negotiated routing

def route(cell, grid, nets, placement):
    """Negotiated routing: each round takes up again every net that shares a node, in an order shuffled from
    a fixed seed, against the routes of all the others, and shared nodes grow dearer, until no node is shared
    or the placement's rounds have run."""
    order = sorted(nets, key=lambda name: (-spread(nets[name]), name))
    history, pressure, shared = {}, 0.5, []
    users, routes = {}, {}
    for round_number in range(placement.rounds):
        random.Random(SEED * 1000 + round_number).shuffle(order)
        for name in order:
            if name in routes:
                if all(len(users[node]) == 1 for node in routes[name][2]):
                    continue
                for node in routes[name][2]:
                    users[node].discard(name)
            found = connect(cell, grid, nets[name], users, history, pressure, METAL2_COST)
            if found is None:
                raise DrawError(f"{cell.name}: {name} cannot be routed on the grid")
            routes[name] = found
            for node in found[2]:
                users.setdefault(node, set()).add(name)
        shared = [node for node, names in users.items() if len(names) > 1]
        if not shared:
            tidy(cell, grid, nets, routes, users)
            used = metal2_tracks(routes)
            if len(used) > placement.metal2_tracks:
                raise DrawError(f"{cell.name}: Metal2 on {len(used)} tracks, more than the {placement.metal2_tracks} "
                                f"that the cell may use")
            return routes, round_number + 1
        for node in shared:
            history[node] = history.get(node, 0) + 1
        pressure = min(20, pressure * 1.3)
    open_nets = sorted({name for node in shared for name in users[node]})
    if grid.losses:
        raise DrawError(f"{cell.name}: {grid.losses[0]}, and the rows left hold no routing: {len(shared)} nodes are "
                        f"still wanted by two nets after {placement.rounds} rounds, nets left open: {', '.join(open_nets)}")
    raise DrawError(f"{cell.name}: {len(shared)} nodes are still wanted by two nets after {placement.rounds} rounds, "
                    f"nets left open: {', '.join(open_nets)}")


def tidy(cell, grid, nets, routes, users):
    """Takes up each net with Metal2 once more, in name order, where Metal2 costs as much as a detour along
    a whole row and the other nets' nodes are closed, and keeps the new route where it has less Metal2."""
    for name in sorted(routes):
        before = routes[name]
        if not any(wire[0] == "metal2" for wire in before[1]):
            continue
        for node in before[2]:
            users[node].discard(name)
        found = connect(cell, grid, nets[name], users, {}, 1e6, len(grid.tracks))
        better = found is not None and not any(users.get(node) for node in found[2]) and \
            metal2_length(found) < metal2_length(before)
        routes[name] = found if better else before
        for node in routes[name][2]:
            users.setdefault(node, set()).add(name)


def metal2_length(route):
    return sum(abs(LEVELS.index(a[1]) - LEVELS.index(b[1])) for layer, a, b in route[1] if layer == "metal2")


def metal2_tracks(routes):
    return sorted({a[0] for _, wires, _ in routes.values() for layer, a, b in wires if layer == "metal2"})


def spread(net):
    tracks = [pin.track for pin in net.pins]
    return max(tracks) - min(tracks)


@functools.lru_cache(maxsize=None)
def slots(k, low, high):
    """Metal2 on a track as half-level slots, so that two nets on one track keep a level between their vias."""
    i, j = LEVELS.index(low), LEVELS.index(high)
    return tuple(("metal2", k, n) for n in range(2 * i - 1, 2 * j + 2))


def options_of(grid, pin):
    if pin.kind == "gate":
        return {(pin.track, level): [(pin.track, level)] for level in pin.levels}
    if pin.kind == "access":
        return {(k, PIN_ROW): [(k, PIN_ROW), (k + 1, PIN_ROW)] for k in range(max(0, pin.low), min(len(grid.tracks) - 1, pin.high))}
    return {(pin.track, pin.kind): [(pin.track, pin.kind)]}


def connect(cell, grid, net, users, history, pressure, metal2_cost):
    """One tree from the net's first pin to each other pin by a least-cost search. VDD's tree starts on the
    rail. Returns (chosen nodes by pin, wires, every node and Metal2 slot used), or None where a pin is out
    of reach."""
    name = net.name

    def cost(node):
        others = users.get(node)
        others = len(others) - (name in others) if others else 0
        return (1 + history.get(node, 0)) * (1 + pressure * others)

    def jump(k, low, high):
        total = metal2_cost
        for slot in slots(k, low, high):
            if slot in users or slot in history:
                total += cost(slot) - 1
        return total

    targets = []
    for index, pin in enumerate(net.pins):
        pin.index = index
        options = {node: held for node, held in options_of(grid, pin).items() if all(grid.free1(h, name) for h in held)}
        if not options:
            return None
        targets.append((pin, options))
    targets.sort(key=lambda target: (len(target[1]) > 1, target[0].track, target[0].index))
    chosen, wires, used, tree = {}, [], set(), set()
    # the net's own Via1 may not stand one level from the pin row on a landing track, or it would come within
    # V1.b of the block's Via1 there
    ends, landed = set(), set()
    if name == "VDD":
        tree.update((k, "R") for k in range(len(grid.tracks)))
        remaining = list(targets)
    else:
        first, options = targets[0]
        start = min(options, key=lambda node: (sum(cost(h) for h in options[node]), node))
        tree.add(start)
        chosen[first.index] = (start, options[start], first.kind)
        used.update(options[start])
        if first.kind == "access":
            used.update(landing_slots(options[start]))
            landed.update(k for k, _ in options[start])
        remaining = list(targets[1:])
    while remaining:
        merged, owner = {}, {}
        for n, (pin, options) in enumerate(remaining):
            for node, held in options.items():
                if node not in merged and not (pin.kind == "access" and near_landing(ends, (k for k, _ in held))):
                    merged[node], owner[node] = held, n
        banned = frozenset(near_nodes(landed))
        while True:
            path = search(grid, name, tree, merged, cost, jump, banned) if merged else None
            if path is None:
                return None
            end = path[-1]
            tracks = landed | ({k for k, _ in merged[end]} if remaining[owner[end]][0].kind == "access" else set())
            if not near_landing(ends | via_ends(path), tracks):
                break
            del merged[end]
        pin, options = remaining.pop(owner[end])
        ends.update(via_ends(path))
        chosen[pin.index] = (end, options[end], pin.kind)
        used.update(h for h in options[end] if h[1] != "R")
        if pin.kind == "access":
            wires.append(("metal1", *options[end]))
            used.update(landing_slots(options[end]))
            landed.update(k for k, _ in options[end])
        for a, b in zip(path, path[1:]):
            used.update(node for node in (a, b) if node[1] in ROWS)
            if a[1] == b[1] or abs(LEVELS.index(a[1]) - LEVELS.index(b[1])) == 1:
                wires.append(("metal1", a, b))
            else:
                low, high = sorted((a[1], b[1]), key=LEVELS.index)
                used.update(slots(a[0], low, high))
                wires.append(("metal2", a, b))
        tree.update(path)

    # a Via1 landing that no Metal1 of the net reaches is below the least area, so it takes a neighbouring
    # node of its level as room to grow into
    touched = {node for layer, a, b in wires if layer == "metal1" for node in (a, b)}
    for layer, a, b in wires:
        for node in (a, b) if layer == "metal2" else ():
            if node[1] in ("N", "R") or node in touched:
                continue
            sides = [(node[0] + d, node[1]) for d in (-1, 1)
                     if 0 <= node[0] + d < len(grid.tracks) and grid.free1((node[0] + d, node[1]), name)]
            if not sides:
                return None
            used.add(min(sides, key=lambda side: (cost(side), side)))
            touched.add(node)
    return chosen, wires, used


def via_ends(path):
    """(track, level) of each Via1 that the path's Metal2 jumps put down."""
    return {node for a, b in zip(path, path[1:]) if abs(LEVELS.index(a[1]) - LEVELS.index(b[1])) > 1 for node in (a, b)}


def near_nodes(tracks):
    """The nodes one level above and below the pin row on the tracks."""
    at = LEVELS.index(PIN_ROW)
    return {(k, level) for k in tracks for level in (LEVELS[at - 1], LEVELS[at + 1])}


def near_landing(ends, tracks):
    """True where a Via1 stands one level above or below the pin row on one of the tracks."""
    return bool(near_nodes(tracks) & set(ends))


def landing_slots(held):
    """The Metal2 slots at the pin row on a pin's two tracks, where the block drops its Via1. No other net's
    Metal2 may pass there; the pin's own Metal2 is part of its pin in the LEF."""
    at = 2 * LEVELS.index(PIN_ROW)
    return {("metal2", k, n) for k, _ in held for n in (at - 1, at, at + 1)}


def moves(grid, net, node, options, banned=frozenset()):
    """(next node, its cost kind): "node" for a Metal1 node, "end" for a pin's contact or the rail, or the
    levels of a Metal2 jump. No Metal2 jump starts or ends on a banned node."""
    k, level = node
    index = LEVELS.index(level)
    if level in ROWS:
        for j in (k - 1, k + 1):
            if 0 <= j < len(grid.tracks) and grid.free1((j, level), net):
                yield (j, level), None
    # a short Metal1 step to the next level up or down, at the same track
    for other in LEVELS[max(0, index - 1):index + 2]:
        if other == level:
            continue
        if other in ROWS and grid.free1((k, other), net):
            yield (k, other), None
        elif other in ("N", "R") and (k, other) in options:
            yield (k, other), ()
    for n, other in enumerate(LEVELS):
        if abs(n - index) < 2:
            continue
        target = (k, other)
        if node in banned or target in banned:
            continue
        if other in ("N", "R"):
            if target not in options:
                continue
        elif not grid.free1(target, net):
            continue
        yield target, (level, other) if n > index else (other, level)


def search(grid, net, tree, options, cost, jump, banned=frozenset()):
    """A* from the tree to the nearest option, with the track distance to the options as the estimate."""
    ends = sorted({node[0] for node in options})

    def estimate(k):
        at = bisect.bisect_left(ends, k)
        near = [abs(ends[i] - k) for i in (at - 1, at) if 0 <= i < len(ends)]
        return min(near)

    best = {node: 0 for node in tree}
    before = {node: None for node in tree}
    queue = [(estimate(node[0]), 0, node) for node in sorted(tree)]
    heapq.heapify(queue)
    while queue:
        _, spent, node = heapq.heappop(queue)
        if spent > best.get(node, 1e18):
            continue
        if node in options:
            path = [node]
            while before[path[-1]] is not None:
                path.append(before[path[-1]])
            return path[::-1]
        if node[1] in ("N", "R") and node not in tree:
            continue
        for other, kind in moves(grid, net, node, options, banned):
            if kind is None:
                step = cost(other)
            elif kind == ():
                step = 0
            else:
                step = jump(node[0], *kind) + (cost(other) if other[1] in ROWS else 0)
            if other in options:
                step += sum(cost(h) for h in options[other] if h != other)
            total = spent + step
            if total < best.get(other, 1e18):
                best[other] = total
                before[other] = node
                heapq.heappush(queue, (total + estimate(other[0]), total, other))
    return None


# shapes

def emit(cell, grid, placement, pins, columns, routes):
    row, r = cell.row, cell.rules
    half = r["Cnt.a"] / 2
    side, end = r["V1.a"] / 2 + r["V1.c"], r["V1.a"] / 2 + r["V1.c1"]
    x_of = grid.tracks
    row_shapes = {}

    def bar(net, level, x0, x1, height=side):
        y = HEIGHT[level]
        cell.metal1(net, x0, y - height, x1, y + height)
        row_shapes.setdefault((net, level), []).append([x0, x1, height, 0.0])

    chosen_of, held = {}, {}
    for name, (chosen, wires, used) in routes.items():
        for index, choice in chosen.items():
            chosen_of[(name, index)] = choice
        held.update({node: name for node in used if node[0] != "metal2"})

    # gate columns: poly over the band of each device, joined to the contact's row
    for pin in pins:
        if pin.kind != "gate":
            continue
        level = chosen_of[(pin.net, pin.index)][0][1]
        column = columns[pin.track]
        kinds = tuple(kind for kind, (device, _, _) in column.devices.items() if placement.gates[device] == pin.net)
        column.rows[kinds] = level
    for k, column in sorted(columns.items()):
        x = x_of[k]
        for kinds, level in column.rows.items():
            net = placement.gates[column.devices[kinds[0]][0]]
            y = HEIGHT[level]
            pad = half + r["Cnt.d"]
            bottom = min(column.devices[kind][1] for kind in kinds) - r["Gat.c"]
            top = max(column.devices[kind][2] for kind in kinds) + r["Gat.c"]
            cell.rect("GatPoly.drawing", x - row.gate_length / 2, min(bottom, y - pad), x + row.gate_length / 2,
                      max(top, y + pad), net)
            cell.poly_contact(net, x, y, along="x")
            # the contact's Metal1 takes the row's full height, so that it leaves no notch beside the row
            bar(net, level, x - half - r["M1.c1"], x + half + r["M1.c1"])

    # diffusion contacts: VSS straight down to its rail, the rest by a pad on their track
    for pin in pins:
        if pin.kind not in ("N", "M"):
            continue
        x = x_of[pin.track]
        if pin.net == "VSS":
            cell.metal1("VSS", x - half - r["M1.c1"], 0, x + half + r["M1.c1"], HEIGHT["N"] + half)
            continue
        bar(pin.net, pin.kind, x - end, x + end)

    # routes
    for name, (chosen, wires, used) in sorted(routes.items()):
        wires, pieces = joined(wires)
        for k, low, high, vias in pieces:
            for level in vias:
                cell.via1(name, x_of[k], HEIGHT[level], along="x")
                if level != "R":
                    bar(name, level, x_of[k] - end, x_of[k] + end)
            metal2(cell, name, x_of[k], low, high)
        for layer, a, b in wires:
            if layer == "metal1" and a[1] != b[1]:
                low, high = sorted((HEIGHT[a[1]], HEIGHT[b[1]]))
                cell.metal1(name, x_of[a[0]] - side, low, x_of[a[0]] + side, high)
                for node in (a, b):
                    if node[1] != "R":
                        bar(name, node[1], x_of[node[0]] - end, x_of[node[0]] + end)
                        # a step joins the pieces of two levels into one shape, larger than the least area
                        row_shapes[(name, node[1])][-1][3] = r["M1.d"]
            elif layer == "metal1":
                # the top row runs beside the wide VDD rail, so its lines are drawn narrow (M1.e)
                height = r["M1.a"] / 2 if a[1] == ROWS[-1] else side
                bar(name, a[1], min(x_of[a[0]], x_of[b[0]]) - end, max(x_of[a[0]], x_of[b[0]]) + end, height)

    grow(cell, grid, row_shapes, held)

    # pins and probe labels
    for name, (chosen, wires, used) in sorted(routes.items()):
        for index, (node, pair, kind) in sorted(chosen.items()):
            if kind == "access":
                (k0, level), (k1, _) = pair
                y = HEIGHT[level]
                cell.rect("Metal1.pin", x_of[k0] - end, y - side, x_of[k1] + end, y + side, name)
                cell.label(name, (x_of[k0] + x_of[k1]) / 2, y)
    for name in placement.probed:
        chosen, wires, used = routes[name]
        nodes = sorted(node for _, a, b in wires for node in (a, b) if node[1] in ROWS)
        nodes = nodes or sorted(node for node, _, _ in chosen.values() if node[1] in ROWS)
        k, level = nodes[0]
        cell.label(name, x_of[k], HEIGHT[level])


def grow(cell, grid, row_shapes, held):
    """Metal1 pieces below the least area grow along their row, towards a side whose next node no other net
    holds."""
    r = cell.rules
    side = r["V1.a"] / 2 + r["V1.c"]
    x_of = grid.tracks
    least = r["M1.d"]
    for (net, level), shapes in sorted(row_shapes.items()):
        merged = []
        for x0, x1, height, extra in sorted(shapes):
            if merged and x0 <= merged[-1][1] + SLACK:
                merged[-1][1] = max(merged[-1][1], x1)
                merged[-1][2] = max(merged[-1][2], height)
                merged[-1][3] += extra
            else:
                merged.append([x0, x1, height, extra])
        for x0, x1, height, extra in merged:
            need = (least - extra) / (2 * side) + AREA_MARGIN - (x1 - x0)
            if need <= 0:
                continue
            k = min(range(len(x_of)), key=lambda j: abs(x_of[j] - (x0 + x1) / 2))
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


def metal2(cell, net, x, low, high):
    r = cell.rules
    side = max(r["V1.a"] / 2 + r["M2.c"], r["M2.a"] / 2)
    reach = r["V1.a"] / 2 + r["M2.c1"]
    cell.metal2(net, x - side, HEIGHT[low] - reach, x + side, HEIGHT[high] + reach)
