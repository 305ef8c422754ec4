import argparse
import math
import sys
from dataclasses import dataclass

from . import liberty

KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
         "rise_power": "energy", "fall_power": "energy"}
ORDER = ("delay", "slew", "energy", "capacitance", "leakage")


@dataclass(frozen=True)
class Change:
    kind: str
    where: str
    old: float
    new: float

    @property
    def relative(self):
        if self.old == self.new:
            return 0.0
        return abs(self.new / self.old - 1) if self.old else math.inf


def number(group, key, where):
    try:
        return float(group.attributes[key])
    except KeyError:
        raise liberty.LibertyError(f"{where} has no {key}") from None
    except (TypeError, ValueError):
        raise liberty.LibertyError(f"{where} has a {key} that is not a number") from None


def entries(library, cells=None):
    """{(kind, place): value} for every table entry, pin capacitance and leakage figure of a library, or of
    the named cells of it."""
    templates = {group.name: group for kind in ("lu_table_template", "power_lut_template") for group in library.all(kind)}
    found = {}

    def put(kind, place, value):
        if (kind, place) in found:
            raise liberty.LibertyError(f"{place} appears twice")
        found[kind, place] = value

    def axes(table, where):
        template = templates.get(table.name)
        first = liberty.axis(table, "index_1") or (template and liberty.axis(template, "index_1"))
        second = liberty.axis(table, "index_2") or (template and liberty.axis(template, "index_2"))
        if not first or not second:
            raise liberty.LibertyError(f"{where} has no index of its own or from a template")
        return first, second

    def tables(group, where):
        for table in group.groups:
            if table.kind not in KINDS:
                continue
            place = f"{where} {table.kind}"
            first, second = axes(table, place)
            for row, values in zip(first, liberty.values(table)):
                for column, value in zip(second, values):
                    put(KINDS[table.kind], f"{place} at {row:g} ns, {column:g} pF", value)

    chosen = [cell for cell in library.all("cell") if cells is None or cell.name in cells]
    if cells is not None and (missing := set(cells) - {cell.name for cell in chosen}):
        raise liberty.LibertyError(f"the library has no cell {', '.join(sorted(missing))}")
    for cell in chosen:
        put("leakage", f"{cell.name} cell_leakage_power", number(cell, "cell_leakage_power", cell.name))
        for group in cell.all("leakage_power"):
            where = f"{cell.name} leakage_power when {group.attributes.get('when', '-')}"
            put("leakage", where, number(group, "value", where))
        for pin in cell.all("pin"):
            where = f"{cell.name}/{pin.name}"
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if key in pin.attributes:
                    put("capacitance", f"{where} {key}", number(pin, key, where))
            for group in pin.all("timing"):
                tables(group, f"{where} from {group.attributes.get('related_pin')} when {group.attributes.get('when', '-')}")
            for group in pin.all("internal_power"):
                tables(group, f"{where} power from {group.attributes.get('related_pin')}")
    return found


def compare(old_path, new_path, cells=None):
    """Every change from the old library to the new one; the two must hold the same entries."""
    old, new = entries(liberty.read(old_path), cells), entries(liberty.read(new_path), cells)
    if lost := [place for _, place in old.keys() - new.keys()]:
        raise liberty.LibertyError(f"{new_path} lacks {len(lost)} entries of {old_path}, such as {sorted(lost)[0]}")
    if gained := [place for _, place in new.keys() - old.keys()]:
        raise liberty.LibertyError(f"{new_path} has {len(gained)} entries that {old_path} lacks, such as {sorted(gained)[0]}")
    return [Change(kind, place, value, new[kind, place]) for (kind, place), value in old.items()]


def largest(changes):
    """{kind: the change of the greatest relative size}; the first found wins a tie."""
    found = {}
    for change in changes:
        if change.kind not in found or change.relative > found[change.kind].relative:
            found[change.kind] = change
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scaft.characterise.difference",
                                     description="the largest change of each kind of entry between two Liberty files")
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--cell", action="append", help="default: every cell")
    args = parser.parse_args(argv)
    try:
        changes = compare(args.old, args.new, args.cell)
    except liberty.LibertyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    worst = largest(changes)
    for kind in ORDER:
        count = sum(change.kind == kind for change in changes)
        if kind not in worst:
            print(f"{kind:12} no entries")
            continue
        change = worst[kind]
        print(f"{kind:12} {count:5} entries, largest change {change.relative * 100:.3f} % "
              f"({change.old:.6g} to {change.new:.6g}) at {change.where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
