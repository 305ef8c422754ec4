import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "tech" / "sg13g2_rules.toml"
KINDS = ("min", "min_area", "exact", "max")
FIELDS = {"name", "kind", "value", "section", "text", "digibnd"}
NAME = re.compile(r"^[A-Za-z]+[0-9]?\.[a-z][a-z0-9]*$")
GRID = 0.005


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    kind: str
    value: float
    section: str
    text: str
    digibnd: bool = False


def load(path=None):
    """{rule name: Rule}. Refuses a missing, duplicate, non-numeric or unknown entry."""
    path = Path(path or TABLE)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: no such rule table")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: not readable as TOML: {error}")
    if set(data) != {"rule"} or not isinstance(data["rule"], list) or not data["rule"]:
        raise RuleError(f"{path}: the table must hold [[rule]] entries and nothing else")
    rules = {}
    for number, entry in enumerate(data["rule"], 1):
        where = f"{path}: rule entry {number}"
        if not isinstance(entry, dict):
            raise RuleError(f"{where} is not a table")
        if unknown := set(entry) - FIELDS:
            raise RuleError(f"{where} has unknown fields {sorted(unknown)}")
        if missing := {"name", "kind", "value", "section"} - set(entry):
            raise RuleError(f"{where} lacks {sorted(missing)}")
        name = entry["name"]
        if not isinstance(name, str) or not NAME.match(name):
            raise RuleError(f"{where} has a malformed rule name {name!r}")
        if name in rules:
            raise RuleError(f"{where}: {name} is given twice")
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise RuleError(f"{where}: {name} has no positive numeric value ({value!r})")
        if entry["kind"] not in KINDS:
            raise RuleError(f"{where}: {name} has kind {entry['kind']!r}, not one of {', '.join(KINDS)}")
        if not isinstance(entry["section"], str) or not re.match(r"^\d+(\.\d+)* \S", entry["section"]):
            raise RuleError(f"{where}: {name} names no section of SG13G2 Layout Rules")
        rules[name] = Rule(name, entry["kind"], float(value), entry["section"], entry.get("text", ""), bool(entry.get("digibnd", False)))
    return rules


class Rules:
    """Rule values by the kit's name, read once from the table."""

    def __init__(self, path=None):
        self.table = load(path)

    def __getitem__(self, name):
        try:
            return self.table[name].value
        except KeyError:
            raise RuleError(f"the layout code asks for {name}, which the rule table does not hold") from None

    def __contains__(self, name):
        return name in self.table


def snap(value, grid=GRID, up=True):
    """value on the manufacturing grid, rounded outwards unless up is false."""
    steps = value / grid
    steps = math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)
    return round(steps * grid, 6)


def kit_deck_folder():
    import os
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's rule decks can't be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"


def kit_values(folder=None):
    """The kit's values: {json key: value} of its default rule values, and {rule name: value} as sg13g2_maximal.drc states them.

    The DigiBnd rules are stated there as NAME.dig, and some end caps only there.
    """
    import json
    folder = Path(folder or kit_deck_folder())
    try:
        plain = json.loads((folder / "sg13g2_tech_default.json").read_text())["drc_rules"]
        maximal = (folder / "sg13g2_maximal.drc").read_text()
    except (OSError, KeyError, ValueError) as error:
        raise RuleError(f"the kit's rule values can't be read from {folder}: {error}")
    stated = {name: float(value) for name, value in re.findall(r'output\("([\w.]+)",\s*"[^"]*=\s*([\d.]+)"\)', maximal)}
    if not any(name.endswith(".dig") for name in stated):
        raise RuleError(f"{folder / 'sg13g2_maximal.drc'} states no DigiBnd rule")
    return plain, stated


def kit_key(name):
    """The kit's key in sg13g2_tech_default.json: M2.a is stated as Mn.a for Metal2 to Metal5."""
    return re.sub(r"^M[2-5]\.", "Mn.", name).replace(".", "_")


def against_kit(table, folder=None):
    """Faults of the table against the kit: a minimum below, a maximum above, or a value the kit does not state."""
    plain, stated = kit_values(folder)
    faults = []
    for rule in table.values():
        if rule.digibnd:
            kit, where = stated.get(f"{rule.name}.dig"), "sg13g2_maximal.drc (DigiBnd)"
        else:
            kit, where = plain.get(kit_key(rule.name), stated.get(rule.name)), "sg13g2_tech_default.json or sg13g2_maximal.drc"
        if kit is None:
            faults.append(f"{rule.name}: the kit states no such rule in {where}")
        elif rule.kind in ("min", "min_area") and rule.value < kit - 1e-9:
            faults.append(f"{rule.name}: {rule.value:g} is below the kit's {kit:g}")
        elif rule.kind == "max" and rule.value > kit + 1e-9:
            faults.append(f"{rule.name}: {rule.value:g} is above the kit's {kit:g}")
        elif rule.kind == "exact" and abs(rule.value - kit) > 1e-9:
            faults.append(f"{rule.name}: {rule.value:g} differs from the kit's fixed {kit:g}")
    return faults
