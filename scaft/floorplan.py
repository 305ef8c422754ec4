import re
from dataclasses import dataclass
from pathlib import Path

ROW = re.compile(r"^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+(\d+)", re.M)
COMPONENT = re.compile(r"-\s+(\S+)\s+(\S+)\s+[^;]*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)")


class FloorplanError(Exception):
    pass


@dataclass
class Row:
    name: str
    y: int
    left: int
    right: int
    step: int
    taps: list  # (left, right) in database units, in order


def numbers(config):
    """The variables that a flow configuration exports, as text."""
    path = Path(config)
    if not path.is_file():
        raise FloorplanError(f"{path} is missing")
    found = dict(re.findall(r"^\s*export\s+(\w+)\s*[?:]?=\s*(.*?)\s*$", path.read_text(), re.M))
    if not found:
        raise FloorplanError(f"{path} exports no variable")
    return found


def macro_sizes(lef_text):
    """Each macro's class, width and height in um."""
    sizes = {}
    for name, body in re.findall(r"^MACRO (\S+)(.*?)^END \1", lef_text, re.M | re.S):
        kind = re.search(r"^\s*CLASS\s+([^;]+?)\s*;", body, re.M)
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
        if not kind or not size:
            raise FloorplanError(f"LEF macro {name} has no CLASS or no SIZE")
        sizes[name] = (kind[1], float(size[1]), float(size[2]))
    return sizes


def library_sizes(lef_folder):
    sizes = {}
    for path in sorted(Path(lef_folder).glob("*.lef")):
        sizes |= macro_sizes(path.read_text())
    if not sizes:
        raise FloorplanError(f"{lef_folder} holds no LEF macro")
    return sizes


def widest_row_cell(lef_folder):
    """The width in um of the widest core cell that is neither tap nor fill."""
    widths = [width for kind, width, _ in library_sizes(lef_folder).values()
              if kind.split()[0] == "CORE" and kind.split()[1:] not in (["WELLTAP"], ["SPACER"], ["ENDCAP"])]
    if not widths:
        raise FloorplanError(f"{lef_folder} holds no row cell")
    return max(widths)


def tap_rows(def_text, tap_name, tap_width_um):
    """Every row of a placed DEF with the taps that stand in it, and the database units of one nm."""
    units = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", def_text)
    components = re.search(r"^\s*COMPONENTS\s+\d+\s*;(.*?)^\s*END COMPONENTS", def_text, re.M | re.S)
    found = ROW.findall(def_text)
    if not units or not components or not found:
        raise FloorplanError("the DEF has no units, no rows or no components")
    scale = int(units[1]) / 1000
    width = round(tap_width_um * 1000 * scale)
    taps = [(int(x), int(y)) for _, master, x, y in COMPONENT.findall(components[1]) if master == tap_name]
    placed = []
    for name, _, x, y, _, count, _, step, _ in found:
        left, bottom = int(x), int(y)
        right = left + int(count) * int(step)
        placed.append(Row(name, bottom, left, right, int(step),
                          sorted((x, x + width) for x, y in taps if y == bottom and left <= x < right)))
    return placed, scale


def free_runs(row):
    """The stretches between neighbouring taps of a row, in database units; abutted taps leave none."""
    return [right - left for (_, left), (right, _) in zip(row.taps, row.taps[1:]) if right > left]


def farthest_from_tie(row):
    """The greatest distance from any point of the row to the nearest tap in it, in database units."""
    edges = [row.taps[0][0] - row.left, row.right - row.taps[-1][1]]
    return max(edges + [run / 2 for run in free_runs(row)])


def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"{path} is missing")
    return path.read_text()


def check_def(def_text, widest_um, distance_um, tap_name, tap_width_um):
    """Every free run between taps longer than the widest row cell, and every point within the distance of a tap."""
    placed, scale = tap_rows(def_text, tap_name, tap_width_um)
    problems = []
    for row in placed:
        if not row.taps:
            problems.append(f"row {row.name} has no {tap_name}")
            continue
        if row.taps[0][0] != row.left or row.taps[-1][1] != row.right:
            problems.append(f"row {row.name} does not end in a {tap_name} at each side")
        if any((left - row.left) % row.step for left, _ in row.taps):
            problems.append(f"row {row.name} has a {tap_name} off the site grid")
        if any(after[0] < before[1] for before, after in zip(row.taps, row.taps[1:])):
            problems.append(f"row {row.name} has overlapping {tap_name}")
        for run in free_runs(row):
            if run <= round(widest_um * 1000 * scale):
                problems.append(f"row {row.name} has a free run of {run / 1000 / scale:.2f} um between taps, "
                                f"no longer than the widest row cell ({widest_um:.2f} um)")
        far = farthest_from_tie(row)
        if far > round(distance_um * 1000 * scale):
            problems.append(f"row {row.name} has a point {far / 1000 / scale:.2f} um from the nearest tap, "
                            f"beyond {distance_um:g} um")
    return problems


def shortest_run(def_text, tap_name, tap_width_um):
    """The shortest free run between taps over every row, in um."""
    placed, scale = tap_rows(def_text, tap_name, tap_width_um)
    runs = [run for row in placed for run in free_runs(row)]
    if not runs:
        raise FloorplanError(f"no row has a free run between two {tap_name}")
    return min(runs) / 1000 / scale


def edge_rows(def_text):
    """The cells placed in the first and in the last row of a DEF, as two sets of cell names."""
    components = re.search(r"^\s*COMPONENTS\s+\d+\s*;(.*?)^\s*END COMPONENTS", def_text, re.M | re.S)
    bottoms = sorted({int(row[3]) for row in ROW.findall(def_text)})
    if not components or not bottoms:
        raise FloorplanError("the DEF has no rows or no components")
    placed = COMPONENT.findall(components[1])
    return tuple({master for _, master, _, y in placed if int(y) == bottom} for bottom in (bottoms[0], bottoms[-1]))


def check_edge_rows(def_text, cell):
    """A cell of the given name in the first row and in the last."""
    first, last = edge_rows(def_text)
    return [f"the {which} row holds no {cell}" for which, cells in (("first", first), ("last", last)) if cell not in cells]
