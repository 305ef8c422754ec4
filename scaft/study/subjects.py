import os
from dataclasses import dataclass
from pathlib import Path

from .. import cells, netlist
from ..cells.functions import Expression, FunctionError, Logic, logic

ROOT = cells.ROOT
SUPPLIES = ("VDD", "VSS")

# the library's cells in the study, by bench name
STUDIED = {"fa_ccmos": "scaft_fa_ccmos_1", "fa_cpl": "scaft_fa_cpl_1", "fa_xorxnor": "scaft_fa_xorxnor_1", "xor2": "scaft_xor2_1",
           "xnor2": "scaft_xnor2_1"}

# the kit's cells measured beside them, with their functions in Liberty's notation
KIT_FUNCTIONS = {
    "sg13g2_xor2_1": {"X": "A^B"},
    "sg13g2_xnor2_1": {"Y": "!(A^B)"},
    "sg13g2_a22oi_1": {"Y": "!((A1&A2)|(B1&B2))"},
    "sg13g2_inv_1": {"Y": "!A"},
    "sg13g2_buf_1": {"X": "A"},
}
KIT_SINGLES = {"kit_xor2": "sg13g2_xor2_1", "kit_xnor2": "sg13g2_xnor2_1"}

# the kit's cheapest full adder, S = (A ^ B) ^ CI and CO = !(A B + CI (A ^ B))
KIT_ADDER = "kit_fa"
KIT_ADDER_PORTS = ("A", "B", "CI", "S", "CO", "VDD", "VSS")
KIT_ADDER_PARTS = (
    ("xp", "sg13g2_xor2_1", {"A": "A", "B": "B", "X": "p"}),
    ("xs", "sg13g2_xor2_1", {"A": "p", "B": "CI", "X": "S"}),
    ("xc", "sg13g2_a22oi_1", {"A1": "A", "A2": "B", "B1": "CI", "B2": "p", "Y": "co_n"}),
    ("xo", "sg13g2_inv_1", {"A": "co_n", "Y": "CO"}),
)
ADDER_FUNCTIONS = {"S": "A^B^CI", "CO": "(A&B)|(A&CI)|(B&CI)"}


class SubjectError(Exception):
    pass


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def kit_netlist():
    return kit_folder() / "spice" / "sg13g2_stdcell.spice"


def kit_lef():
    return kit_folder() / "lef" / "sg13g2_stdcell.lef"


@dataclass(frozen=True)
class Part:
    """An instance of a kit cell inside a subject of several, with its nets by port."""
    name: str
    cell: str
    nets: tuple


@dataclass(frozen=True)
class Subject:
    """What a bench measures: a cell, or a few kit cells joined in a subcircuit of the bench's own."""
    name: str
    cell: str
    ports: tuple
    logic: Logic
    nodes: tuple
    driver: str
    load: str
    area_cells: tuple
    lefs: tuple
    parts: tuple = ()
    about: str = ""

    @property
    def inputs(self):
        return self.logic.inputs

    @property
    def outputs(self):
        return tuple(port for port in self.ports if port in self.logic.outputs)

    @property
    def needed(self):
        """Every subcircuit that the bench takes from its netlists."""
        inner = [part.cell for part in self.parts] or [self.cell]
        return tuple(dict.fromkeys([*inner, self.driver, self.load]))

    def expected(self, vector):
        return self.logic.values(vector)


def ports_of(path, name):
    """A subcircuit's ports in order, read from its .subckt line alone."""
    path = Path(path)
    if not path.is_file():
        raise SubjectError(f"{path}: no such netlist")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return tuple(word for word in words[2:] if "=" not in word)
    raise SubjectError(f"{path}: no .subckt {name}")


def cell_ports(cell):
    """The ports of a library cell from its schematic, or of a kit cell from the kit's netlist."""
    return ports_of(cells.schematic_path(cell) if cell in cells.CELLS else kit_netlist(), cell)


def kit_logic(name, ports):
    if name not in KIT_FUNCTIONS:
        raise SubjectError(f"{name} has no function in the study's table of kit cells")
    outputs = {pin: Expression(text) for pin, text in KIT_FUNCTIONS[name].items()}
    return Logic(name, tuple(port for port in ports if port not in outputs and port not in SUPPLIES), outputs)


def library_subject(name, cell):
    ports = tuple(netlist.subckt(cells.schematic_path(cell), cell).ports)
    try:
        function = logic(cell, ports)
    except FunctionError as error:
        raise SubjectError(str(error)) from None
    drawn = cells.draw(cell)
    nodes = tuple(dict.fromkeys(net for net, *_ in drawn.labels if net not in ports))
    return Subject(name, cell, ports, function, nodes, "scaft_buf_1", "scaft_inv_1", (cell,),
                   (ROOT / "lef" / f"{cell}.lef",), about=f"{cell}, extracted")


def kit_single(name, cell):
    ports = ports_of(kit_netlist(), cell)
    return Subject(name, cell, ports, kit_logic(cell, ports), (), "sg13g2_buf_1", "sg13g2_inv_1", (cell,),
                   (kit_lef(),), about=f"the kit's {cell}, extracted")


def kit_adder():
    parts = []
    for instance, cell, nets in KIT_ADDER_PARTS:
        ports = ports_of(kit_netlist(), cell)
        if missing := [port for port in ports if port not in nets and port not in SUPPLIES]:
            raise SubjectError(f"{instance} leaves the ports {', '.join(missing)} of {cell} open")
        parts.append(Part(instance, cell, tuple(nets.items())))
    inputs = tuple(port for port in KIT_ADDER_PORTS if port not in ADDER_FUNCTIONS and port not in SUPPLIES)
    function = Logic(KIT_ADDER, inputs, {pin: Expression(text) for pin, text in ADDER_FUNCTIONS.items()})
    inner = tuple(dict.fromkeys(net for *_, nets in KIT_ADDER_PARTS for net in nets.values() if net not in KIT_ADDER_PORTS))
    return Subject(KIT_ADDER, KIT_ADDER, KIT_ADDER_PORTS, function, inner, "sg13g2_buf_1", "sg13g2_inv_1",
                   tuple(part.cell for part in parts), (kit_lef(),), tuple(parts),
                   about="the kit's full adder of two sg13g2_xor2_1, one sg13g2_a22oi_1 and one sg13g2_inv_1, extracted")


def names():
    return [*STUDIED, KIT_ADDER, *KIT_SINGLES]


def subject(name):
    if name in STUDIED:
        return library_subject(name, STUDIED[name])
    if name == KIT_ADDER:
        return kit_adder()
    if name in KIT_SINGLES:
        return kit_single(name, KIT_SINGLES[name])
    raise SubjectError(f"no study subject {name}; there are {', '.join(names())}")

