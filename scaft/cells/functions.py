import itertools
import re
from dataclasses import dataclass

# Each output as a Liberty function of the input ports. A cell with no entry for an output has no logic there,
# and a cell with an empty table (a tap or a fill) has none at all. A tie's output is a constant.
FUNCTIONS = {
    "scaft_inv_1": {"Y": "!A"},
    "scaft_tap_1": {},
    "scaft_fa_ccmos_1": {"S": "A^B^CI", "CO": "(A&B)|(A&CI)|(B&CI)"},
    "scaft_buf_1": {"X": "A"},
    "scaft_tiehi": {"L_HI": "1"},
    "scaft_tielo": {"L_LO": "0"},
    "scaft_fill_1": {},
    "scaft_fill_2": {},
    "scaft_fill_4": {},
    "scaft_xor2_1": {"Y": "A^B"},
    "scaft_xnor2_1": {"Y": "!(A^B)"},
    "scaft_fa_cpl_1": {"S": "A^B^CI", "CO": "(A&B)|(A&CI)|(B&CI)"},
    "scaft_fa_xorxnor_1": {"S": "A^B^CI", "CO": "(A&B)|(A&CI)|(B&CI)"},
}

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


class FunctionError(Exception):
    pass


@dataclass(frozen=True)
class Expression:
    """A Boolean expression in Liberty's notation: ! & | ^ and parentheses, with 0 and 1."""
    text: str

    def __post_init__(self):
        object.__setattr__(self, "tree", parse(self.text))

    @property
    def names(self):
        return sorted(names_of(self.tree))

    def __call__(self, levels):
        return evaluate(self.tree, levels)

    def verilog(self):
        return to_verilog(self.tree)


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        name, constant, other = match.groups()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("constant", int(constant)))
        elif other and other.strip():
            if other not in "!&|^()":
                raise FunctionError(f"{text!r}: unexpected {other!r}")
            found.append(("operator", other))
    return found


def parse(text):
    """A tree of names, constants and (operator, operands...) tuples; ! binds tightest, then ^, &, |."""
    stream = tokens(text)
    if not stream:
        raise FunctionError(f"{text!r}: empty expression")
    at = 0

    def peek():
        return stream[at] if at < len(stream) else (None, None)

    def take():
        nonlocal at
        at += 1
        return stream[at - 1]

    def atom():
        kind, value = take() if at < len(stream) else (None, None)
        if kind in ("name", "constant"):
            return value
        if value == "!":
            return ("!", atom())
        if value == "(":
            inner = either()
            if peek() != ("operator", ")"):
                raise FunctionError(f"{text!r}: unbalanced parenthesis")
            take()
            return inner
        raise FunctionError(f"{text!r}: expression ends or breaks off early")

    def chain(operator, part):
        def rule():
            value = part()
            while peek() == ("operator", operator):
                take()
                value = (operator, value, part())
            return value
        return rule

    either = chain("|", chain("&", chain("^", atom)))
    tree = either()
    if at != len(stream):
        raise FunctionError(f"{text!r}: unexpected {stream[at][1]!r}")
    return tree


def names_of(tree):
    if isinstance(tree, tuple):
        return set().union(*(names_of(part) for part in tree[1:]))
    return {tree} if isinstance(tree, str) else set()


def evaluate(tree, levels):
    if isinstance(tree, tuple):
        parts = [evaluate(part, levels) for part in tree[1:]]
        if tree[0] == "!":
            return 1 - parts[0]
        return {"&": parts[0] & parts[1], "|": parts[0] | parts[1], "^": parts[0] ^ parts[1]}[tree[0]]
    if isinstance(tree, str):
        if tree not in levels:
            raise FunctionError(f"no level given for {tree}")
        return levels[tree]
    return tree


def to_verilog(tree):
    if isinstance(tree, tuple):
        if tree[0] == "!":
            return f"~{to_verilog(tree[1])}"
        return f"({to_verilog(tree[1])} {tree[0]} {to_verilog(tree[2])})"
    return tree if isinstance(tree, str) else f"1'b{tree}"


@dataclass(frozen=True)
class Logic:
    """A cell's inputs in port order and its outputs with their functions."""
    name: str
    inputs: tuple
    outputs: dict

    def vectors(self):
        """Every input vector, as {pin: level}, in counting order with the first input as the highest bit."""
        return [dict(zip(self.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(self.inputs))]

    def values(self, vector):
        return {pin: function(vector) for pin, function in self.outputs.items()}


def logic(name, ports, supplies=("VDD", "VSS")):
    """The cell's Logic, with its inputs taken from its ports in their netlist order."""
    if name not in FUNCTIONS:
        raise FunctionError(f"{name} has no entry in the table of cell functions")
    outputs = {pin: Expression(text) for pin, text in FUNCTIONS[name].items()}
    if missing := [pin for pin in outputs if pin not in ports]:
        raise FunctionError(f"{name}: the outputs {', '.join(missing)} are not ports of its netlist")
    inputs = tuple(port for port in ports if port not in outputs and port not in supplies)
    for pin, function in outputs.items():
        if strangers := [other for other in function.names if other not in inputs]:
            raise FunctionError(f"{name}: the function of {pin} names {', '.join(strangers)}, which is no input port")
    if unused := [pin for pin in inputs if not any(pin in function.names for function in outputs.values())]:
        raise FunctionError(f"{name}: the input ports {', '.join(unused)} move no output")
    return Logic(name, inputs, outputs)
