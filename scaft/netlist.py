import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
MOS_MODELS = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$", re.I)


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    nets: tuple
    model: str
    params: dict
    line: int

    @property
    def width_um(self):
        return round(self.params["w"] * 1e6, 6)

    @property
    def length_um(self):
        return round(self.params["l"] * 1e6, 6)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    path: str = ""


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """(line number, text) with '+' continuations joined and comments dropped."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"line {number_}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line.lstrip()[1:])
        else:
            joined.append((number_, line.strip()))
    return joined


def read(path):
    """{subckt name: Subckt} of a SPICE file, with its MOS devices. Anything it can't read is an error."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    found, current = {}, None
    for line_number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        where = f"{path}:{line_number}"
        if head == ".subckt":
            if current or len(words) < 2:
                raise NetlistError(f"{where}: a .subckt line out of place")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1], ports, path=str(path))
        elif head == ".ends":
            if not current:
                raise NetlistError(f"{where}: .ends with no .subckt")
            found[current.name] = current
            current = None
        elif head.startswith("."):
            continue
        elif head[0] in "xm":
            if not current:
                raise NetlistError(f"{where}: a device outside any .subckt")
            nodes = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    try:
                        params[key.lower()] = number(value)
                    except ValueError:
                        raise NetlistError(f"{where}: {words[0]} has an unreadable value {word}") from None
            if len(nodes) < 2:
                raise NetlistError(f"{where}: {words[0]} names no model")
            model = nodes[-1]
            current.devices.append(Device(words[0], tuple(nodes[:-1]), model, params, line_number))
        elif head[0] in "rcld":
            if not current:
                raise NetlistError(f"{where}: an element outside any .subckt")
            if len(words) < 4:
                raise NetlistError(f"{where}: {words[0]} is cut short")
        else:
            raise NetlistError(f"{where}: can't read '{line[:60]}'")
    if current:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return found


def subckt(path, name):
    cells = read(path)
    if name not in cells:
        raise NetlistError(f"{path}: no .subckt {name}")
    return cells[name]
