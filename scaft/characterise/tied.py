import re
from dataclasses import dataclass
from pathlib import Path

from .. import sta
from ..cells.functions import Expression, FunctionError, Logic
from . import liberty, plan

BUFFER, INVERTER, TIES = "scaft_buf_1", "scaft_inv_1", {1: ("scaft_tiehi", "L_HI"), 0: ("scaft_tielo", "L_LO")}
LOADS = 4
PERIOD_NS, INPUT_SLEW_NS = 20, 0.03
STA_SECONDS = 300
FOUND = re.compile(r"^edge (\d+) paths (\d+)$")


class TiedError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    """An input edge that moves an output while the cell's other inputs are tied."""
    cell: str
    pin: str
    side: tuple
    edge: int
    output: str
    level: int

    def __str__(self):
        return (f"{self.cell} {self.pin} {plan.EDGES[self.edge]} to {self.output} {plan.EDGES[self.level]} "
                f"at {plan.when(self.side)}")


def logic_of(cell):
    """The Logic of a Liberty cell from its pins' directions and functions, inputs in the file's order."""
    pins = cell.all("pin")
    inputs = tuple(pin.name for pin in pins if pin.attributes.get("direction") == "input")
    try:
        outputs = {pin.name: Expression(pin.attributes["function"]) for pin in pins
                   if pin.attributes.get("direction") == "output" and "function" in pin.attributes}
    except FunctionError as error:
        raise TiedError(f"cell {cell.name}: {error}") from None
    for name, function in outputs.items():
        if strangers := [other for other in function.names if other not in inputs]:
            raise TiedError(f"cell {cell.name}: the function of {name} names {', '.join(strangers)}, which is no input")
    return Logic(cell.name, inputs, outputs)


def edges(library):
    """Every input edge of every cell with two inputs or more, in every side state, with each output it moves."""
    found = []
    for cell in library.all("cell"):
        logic = logic_of(cell)
        if len(logic.inputs) < 2:
            continue
        for pin in logic.inputs:
            for side in plan.side_states(logic, pin):
                for edge in (1, 0):
                    found += [Edge(cell.name, pin, side, edge, output, level)
                              for output, level in plan.moved(logic, pin, side, edge)]
    return found


def netlist(found):
    """One instance of the cell for each input and side state, its input from a port through the buffer, its other
    inputs on tie cells and each output on its own port and four inverters."""
    moves = {}
    for one in found:
        moves.setdefault((one.cell, one.pin, one.side), set()).add(one.output)
    cases = {key: at for at, key in enumerate(moves)}
    ports, lines = [], []
    for (cell, pin, side), at in cases.items():
        outputs = sorted(moves[cell, pin, side])
        ports += [f"i{at}", *(f"o{at}_{output}" for output in outputs)]
        lines.append(f"  {BUFFER} b{at} (.A(i{at}), .X(a{at}));")
        connections = [f".{pin}(a{at})"]
        for other, level in side:
            name, output = TIES[level]
            lines.append(f"  {name} t{at}_{other} (.{output}(s{at}_{other}));")
            connections.append(f".{other}(s{at}_{other})")
        connections += [f".{output}(o{at}_{output})" for output in outputs]
        lines.append(f"  {cell} c{at} ({', '.join(connections)});")
        for output in outputs:
            lines += [f"  {INVERTER} l{at}_{output}_{k} (.A(o{at}_{output}), .Y(y{at}_{output}_{k}));" for k in range(LOADS)]
    inputs = [port for port in ports if port.startswith("i")]
    outputs = [port for port in ports if port.startswith("o")]
    head = [f"module tied ({', '.join(ports)});", f"  input {', '.join(inputs)};", f"  output {', '.join(outputs)};"]
    return "\n".join(head + lines + ["endmodule", ""]), cases


def script(library, found, cases):
    lines = [f"read_liberty {library}", "read_verilog tied.v", "link_design tied",
             f"create_clock -name virtual -period {PERIOD_NS}",
             "set_input_delay 0 -clock virtual [all_inputs]", "set_output_delay 0 -clock virtual [all_outputs]",
             f"set_input_transition {INPUT_SLEW_NS} [all_inputs]"]
    for number, one in enumerate(found):
        at = cases[one.cell, one.pin, one.side]
        lines.append(f"puts \"edge {number} paths [llength [find_timing_paths -path_delay max "
                     f"-{plan.EDGES[one.edge]}_from [get_ports i{at}] -{plan.EDGES[one.level]}_to [get_ports o{at}_{one.output}]]]\"")
    return "\n".join(lines) + "\n"


def counts(text, expected):
    """The path count of each edge from OpenSTA's output; a missing, repeated or garbled count is an error."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("edge "):
            continue
        match = FOUND.match(line.strip())
        if not match:
            raise TiedError(f"an unreadable line from OpenSTA: {line!r}")
        number, paths = int(match[1]), int(match[2])
        if number in found or number >= expected:
            raise TiedError(f"OpenSTA gave edge {number} {'twice' if number in found else 'of no query'}")
        found[number] = paths
    if missing := [number for number in range(expected) if number not in found]:
        raise TiedError(f"OpenSTA gave no count for {len(missing)} of {expected} edges, the first edge {missing[0]}")
    return [found[number] for number in range(expected)]


def check(path, folder):
    """(edges, the edges for which OpenSTA finds no path) of a Liberty file with its cells' side inputs tied."""
    path, folder = Path(path), Path(folder)
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise TiedError(str(error)) from None
    names = {cell.name for cell in library.all("cell")}
    if missing := [name for name in (BUFFER, INVERTER, *(name for name, _ in TIES.values())) if name not in names]:
        raise TiedError(f"{path}: no {', '.join(missing)}, which the check needs")
    found = edges(library)
    if not found:
        raise TiedError(f"{path}: no cell with two inputs or more")
    folder.mkdir(parents=True, exist_ok=True)
    text, cases = netlist(found)
    (folder / "tied.v").write_text(text)
    (folder / "tied.tcl").write_text(script(path.resolve(), found, cases))
    try:
        said = sta.run(folder, "tied.tcl", STA_SECONDS)
    except sta.StaError as error:
        raise TiedError(str(error)) from None
    return found, [one for one, paths in zip(found, counts(said, len(found))) if not paths]
