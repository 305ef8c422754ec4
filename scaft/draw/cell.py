import datetime
import os
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import template
from ..rules import Rules
from .layers import layer

GRID = 0.005
SUPPLIES = ("VDD", "VSS")
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LABEL_PURPOSE = "text"
# GDS carries a date; a fixed one keeps the same sources giving the same bytes
STAMP = datetime.datetime(2026, 1, 1)


class DrawError(Exception):
    pass


def on_grid(value):
    return round(round(value / GRID) * GRID, 4)


@dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""

    def __post_init__(self):
        self.x0, self.x1 = sorted((on_grid(self.x0), on_grid(self.x1)))
        self.y0, self.y1 = sorted((on_grid(self.y0), on_grid(self.y1)))
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise DrawError(f"empty {self.layer} rectangle at ({self.x0}, {self.y0})")


@dataclass
class Gate:
    """One drawn transistor: the schematic device it stands for and where it lies."""
    device: str
    kind: str
    gate: str
    terminals: tuple
    width: float
    length: float
    x: float
    model: str = ""

    def __post_init__(self):
        self.model = self.model or MODELS[self.kind]


@dataclass
class Cell:
    name: str
    sites: int
    rules: Rules = field(default_factory=Rules)

    def __post_init__(self):
        self.row = template.build(self.rules)
        self.width = round(self.sites * self.row.site_width, 4)
        self.rects = []
        self.labels = []
        self.gates = []

    # shapes

    def rect(self, name, x0, y0, x1, y1, net=""):
        shape = Rect(name, x0, y0, x1, y1, net)
        self.rects.append(shape)
        return shape

    def label(self, net, x, y, metal="Metal1"):
        """A text label on the metal's text layer, or on a whole layer name such as Activ.drawing for a net
        of diffusion alone, where Magic takes a label on the drawing layer."""
        self.labels.append((net, metal, on_grid(x), on_grid(y)))

    def pin(self, net, x0, y0, x1, y1, metal="Metal1", label=True):
        """A signal pin: the metal, its pin shape and, unless another shape of the pin has it, its label."""
        self.rect(f"{metal}.drawing", x0, y0, x1, y1, net)
        self.rect(f"{metal}.pin", x0, y0, x1, y1, net)
        if label:
            self.label(net, (x0 + x1) / 2, (y0 + y1) / 2, metal)

    def metal1(self, net, x0, y0, x1, y1):
        return self.rect("Metal1.drawing", x0, y0, x1, y1, net)

    def metal2(self, net, x0, y0, x1, y1):
        return self.rect("Metal2.drawing", x0, y0, x1, y1, net)

    def contact(self, x, y, net=""):
        half = self.rules["Cnt.a"] / 2
        return self.rect("Cont.drawing", x - half, y - half, x + half, y + half, net)

    def via1(self, net, x, y, along="y"):
        """Via1 with Metal1 and Metal2 landing pads. The Metal1 end caps lie along y or x; Metal2's along y."""
        half = self.rules["V1.a"] / 2
        self.rect("Via1.drawing", x - half, y - half, x + half, y + half, net)
        self.capped_pad(net, x, y, half + self.rules["V1.c"], half + self.rules["V1.c1"], along)
        side2, cap2 = half + self.rules["M2.c"], half + self.rules["M2.c1"]
        self.metal2(net, x - max(side2, self.rules["M2.a"] / 2), y - cap2, x + max(side2, self.rules["M2.a"] / 2), y + cap2)

    def poly_contact(self, net, x, y, along="y"):
        """A gate contact: poly pad and a Metal1 pad with end caps along y, or along x for a horizontal line."""
        r = self.rules
        half = r["Cnt.a"] / 2
        pad = half + r["Cnt.d"]
        self.rect("GatPoly.drawing", x - pad, y - pad, x + pad, y + pad, net)
        self.contact(x, y, net)
        self.capped_pad(net, x, y, half, half + r["M1.c1"], along)

    def capped_pad(self, net, x, y, side, cap, along):
        """A Metal1 pad around a cut at (x, y): side is its half width, cap its half length along x or y."""
        if along == "y":
            self.metal1(net, x - side, y - cap, x + side, y + cap)
        elif along == "x":
            self.metal1(net, x - cap, y - side, x + cap, y + side)
        else:
            raise DrawError(f"{self.name}: end caps lie along x or y, not {along!r}")

    def contact_heights(self, net, y0, y1):
        """Centres of as many contacts as fit on diffusion from y0 to y1.

        Contacts of a signal net stay clear of the rails, so that its Metal1 keeps M1.b from them
        with an end cap over the last contact.
        """
        r, row = self.rules, self.row
        a, space = r["Cnt.a"], r["Cnt.b"]
        low, high = y0 + r["Cnt.c"], y1 - r["Cnt.c"]
        if net not in SUPPLIES:
            low, high = max(low, row.pin_low + r["M1.c1"]), min(high, row.pin_high - r["M1.c1"])
        room = high - low
        count = int((room - a) // (a + space) + 1 + 1e-9) if room >= a else 0
        if count < 1:
            return []
        spread = (room - count * a) / (count - 1) if count > 1 else 0
        first = low + a / 2 if count > 1 else (low + high) / 2
        return [on_grid(first + n * (a + spread)) for n in range(count)]

    def contact_column(self, net, x, y0, y1):
        """As many contacts as fit on diffusion from y0 to y1, with Metal1 over them."""
        r, a = self.rules, self.rules["Cnt.a"]
        centres = self.contact_heights(net, y0, y1)
        if not centres:
            raise DrawError(f"{self.name}: no contact of {net} fits on the diffusion at x = {x:.3f}")
        for y in centres:
            self.contact(x, y, net)
        cap = r["M1.c1"]
        self.metal1(net, x - a / 2, centres[0] - a / 2 - cap, x + a / 2, centres[-1] + a / 2 + cap)
        return centres

    # transistors

    def stack(self, kind, width, items, x0):
        """A diffusion strip from x0: items alternate terminal nets and gates.

        A terminal is (net, contacted); a gate is a device name. contacted is True for a column of
        contacts over the band with Metal1, False for none, or a sequence of contact heights, where
        only the cuts are drawn and the caller covers them in Metal1. Returns {device or net: x centre}.
        """
        r, row = self.rules, self.row
        if kind not in ("nmos", "pmos"):
            raise DrawError(f"{self.name}: unknown device kind {kind}")
        limit = template.NMOS_WIDTH_MAX if kind == "nmos" else template.PMOS_WIDTH_MAX
        if width > limit + 1e-9:
            raise DrawError(f"{self.name}: a {kind} finger of {width} um is wider than the band's {limit} um")
        if kind == "nmos":
            y0, y1 = row.nmos_bottom, round(row.nmos_bottom + width, 4)
        else:
            y0, y1 = round(row.pmos_top - width, 4), row.pmos_top
        length, a = row.gate_length, r["Cnt.a"]
        contacted_side = r["Cnt.c"] + a + r["Cnt.f"]
        x, places, kinds = x0, {}, []
        for n, item in enumerate(items):
            if n % 2 == 0:
                net, contacted = item
                if not isinstance(contacted, bool) and not (isinstance(contacted, (tuple, list)) and contacted):
                    raise DrawError(f"{self.name}: terminal {net} must be contacted by True, False or a list of heights")
                first, last = n == 0, n == len(items) - 1
                if (first or last) and not contacted:
                    raise DrawError(f"{self.name}: a strip must end on a contact")
                if first:
                    step, centre = contacted_side, x + r["Cnt.c"] + a / 2
                elif last:
                    step, centre = contacted_side, x + r["Cnt.f"] + a / 2
                else:
                    step = (2 * r["Cnt.f"] + a) if contacted else r["Gat.b1"]
                    centre = x + step / 2
                places.setdefault(net, []).append(on_grid(centre))
                kinds.append(("term", net, on_grid(centre), contacted))
                x += step
            else:
                places[item] = on_grid(x + length / 2)
                kinds.append(("gate", item, on_grid(x + length / 2), None))
                x += length
        if len(items) % 2 == 0:
            raise DrawError(f"{self.name}: a strip must start and end with a terminal")
        self.rect("Activ.drawing", x0, y0, x, y1)
        for what, name, centre, contacted in kinds:
            if what != "term" or contacted is False:
                continue
            if contacted is True:
                self.contact_column(name, centre, y0, y1)
                continue
            half = a / 2
            for y in contacted:
                if y - half < y0 + r["Cnt.c"] - 1e-6 or y + half > y1 - r["Cnt.c"] + 1e-6:
                    raise DrawError(f"{self.name}: a contact of {name} at y = {y:.3f} is not enclosed by its {kind} diffusion")
                self.contact(centre, y, name)
        for n in range(1, len(kinds), 2):
            device, centre = kinds[n][1], kinds[n][2]
            left, right = kinds[n - 1][1], kinds[n + 1][1]
            self.gates.append(Gate(device, kind, "", (left, right), width, length, centre))
        return places, (x0, y0, x, y1)

    def gate_poly(self, net, x, y0, y1, devices=()):
        """A vertical poly gate of the row's length from y0 to y1, naming the gate net of its devices."""
        half = self.row.gate_length / 2
        self.rect("GatPoly.drawing", x - half, y0, x + half, y1, net)
        for gate in self.gates:
            if abs(gate.x - x) < 1e-6 and gate.device in devices:
                gate.gate = net

    def column(self, net, x, nmos=True, pmos=True):
        """Poly over one or both bands at x, with end caps."""
        row, cap = self.row, self.rules["Gat.c"]
        found = [g for g in self.gates if abs(g.x - x) < 1e-6]
        if not found:
            raise DrawError(f"{self.name}: no gate lies at x = {x}")
        bottom = min((row.nmos_bottom if g.kind == "nmos" else row.pmos_top - g.width) for g in found)
        top = max((row.nmos_bottom + g.width if g.kind == "nmos" else row.pmos_top) for g in found)
        self.gate_poly(net, x, bottom - cap, top + cap, [g.device for g in found])

    # the row frame

    def frame(self, psd=True, well=True):
        row, w, h = self.row, self.width, self.row.height
        half = row.rail_width / 2
        self.metal1("VSS", 0, -half, w, half)
        self.metal1("VDD", 0, h - half, w, h + half)
        self.rect("Metal1.pin", 0, -half, w, half, "VSS")
        self.rect("Metal1.pin", 0, h - half, w, h + half, "VDD")
        self.label("VSS", w / 2, 0)
        self.label("VDD", w / 2, h)
        if well:
            self.rect("NWell.drawing", -row.nwell_side, row.implant_edge, w + row.nwell_side, row.nwell_top)
        if psd:
            self.rect("pSD.drawing", -row.psd_side, row.implant_edge, w + row.psd_side, row.psd_top)
        g = row.tgo_growth
        self.rect("ThickGateOx.drawing", -g, -g, w + g, h + g)
        self.rect("DigiBnd.drawing", 0, 0, w, h)
        self.rect("prBoundary.boundary", 0, 0, w, h)

    # views

    def library(self):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        top = lib.new_cell(self.name)
        for shape in self.rects:
            number, datatype = layer(shape.layer)
            top.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1), layer=number, datatype=datatype))
        for net, metal, x, y in self.labels:
            number, datatype = layer(metal if "." in metal else f"{metal}.{LABEL_PURPOSE}")
            top.add(gdstk.Label(net, (x, y), layer=number, texttype=datatype))
        return lib

    def write_gds(self, path):
        """Write through a temporary file, so that a failed run leaves no GDS behind."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".partial")
        try:
            self.library().write_gds(partial, timestamp=STAMP)
            os.replace(partial, path)
        finally:
            partial.unlink(missing_ok=True)

    def nets_on(self, layer_name):
        found = defaultdict(list)
        for shape in self.rects:
            if shape.layer == layer_name:
                found[shape.net].append(shape)
        return found
