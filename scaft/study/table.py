import argparse
import csv
import hashlib
import json
import math
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from .subjects import SubjectError, names, subject

REPORT = Path("build/signoff/scaft/report.json")
VALUES = Path("build/signoff/scaft/spec/values.csv")
CONFIG = Path("signoff/scaft.toml")
TABLE = Path("doc/study_table.rst")
PLOTS = Path("build/study")
COLUMNS = (("swing_loss_pct", "swing loss (%)"), ("static_na", "static (nA)"), ("delay_ps", "delay (ps)"),
           ("energy_fj", "energy (fJ)"), ("pdp_fj", "PDP (fJ)"), ("area_um2", "area (um2)"))
PLOTTED = (("swing_loss_pct", "swing loss (%)"), ("delay_ps", "delay (ps)"), ("energy_fj", "energy (fJ)"))
ADDER = ("S", "CO")


class TableError(Exception):
    pass


def read_toml(path):
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not readable as TOML ({error})") from None


def configuration(path):
    """The [[spec]] rows by name and the corners' supplies, from the configuration and the file it includes."""
    top = read_toml(path)
    parts = [top] + [read_toml(path.parent.parent / top["include"])] * ("include" in top)
    rows = {row["name"]: row for part in parts for row in part.get("spec", [])}
    corners = {corner["name"]: corner["vdd"] for part in parts for corner in part.get("corner", []) if "vdd" in corner}
    return rows, corners


def run_name(report, path):
    """Words that name the run: its date, signoff's version, its verdict, what it ran and a digest of its inputs."""
    digest = hashlib.sha256(json.dumps(report.get("inputs", {}), sort_keys=True).encode()).hexdigest()[:12]
    date = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    ran = sorted(report.get("checks", {}))
    return (f"signoff {report.get('version', '?')} run of {date}, checks {', '.join(ran) or 'none'}, "
            f"verdict {report.get('verdict', '?')}, inputs digest {digest}")


def read_report(path):
    if not path.is_file():
        raise TableError(f"{path}: no report; run signoff first")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise TableError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "spec" not in report.get("checks", {}):
        raise TableError(f"{path}: the run did not check spec")
    return report


def place(where, corners):
    """(corner, vdd, temp) of a point that signoff wrote as 'typ temp=25 vdd=1.2'."""
    words = where.split()
    if not words or words[0] not in corners:
        raise TableError(f"'{where}' names no corner of the configuration")
    changes = {}
    for word in words[1:]:
        key, _, value = word.partition("=")
        try:
            changes[key] = float(value)
        except ValueError:
            raise TableError(f"'{where}' is garbled") from None
    if "temp" not in changes or set(changes) - {"temp", "vdd"}:
        raise TableError(f"'{where}' gives no temperature, or a condition other than temp and vdd")
    return words[0], changes.get("vdd", corners[words[0]]), changes["temp"]


def missed(row, value):
    return row.get("min") is not None and value < row["min"] or row.get("max") is not None and value > row["max"]


def collect(values_path, rows, corners):
    """{subject: {(corner, vdd, temp): {quantity: (value, missed)}}} from signoff's values.csv."""
    if not values_path.is_file():
        raise TableError(f"{values_path}: no values; did the run check spec?")
    table = {}
    with open(values_path, newline="") as stream:
        lines = list(csv.DictReader(stream))
    for number, line in enumerate(lines, 2):
        where = f"{values_path}:{number}"
        if None in line.values() or set(line) != {"row", "where", "value", "unit", "netlist"}:
            raise TableError(f"{where}: the line is garbled")
        if line["row"] not in rows:
            raise TableError(f"{where}: the row {line['row']} is not in the configuration")
        row = rows[line["row"]]
        bench, _, quantity = row["figure"].rpartition(".")
        name, _, kind = bench.rpartition("_")
        if name not in names() or kind not in ("levels", "timing"):
            continue
        try:
            value = float(line["value"])
        except ValueError:
            raise TableError(f"{where}: '{line['value']}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{where}: '{line['value']}' is not a finite number")
        point = table.setdefault(name, {}).setdefault(place(line["where"], corners), {})
        if quantity in point and point[quantity][0] != value:
            raise TableError(f"{where}: {quantity} of {name} at {line['where']} is given twice")
        point[quantity] = (value, missed(row, value) or point.get(quantity, (0, False))[1])
    # the area comes from the LEF, so one row of it serves every point of its subject
    for points in table.values():
        areas = {point["area_um2"] for point in points.values() if "area_um2" in point}
        if len(areas) == 1:
            for point in points.values():
                point.setdefault("area_um2", next(iter(areas)))
    return table


def unmeasured(report, rows):
    """Rows of the study's subjects that failed with no value, as {subject: [row names]}."""
    found = {}
    for item in report["checks"]["spec"].get("items", []):
        row = rows.get(item.get("name"))
        if row and item.get("status") == "fail" and "figure" in row:
            name = row["figure"].rpartition(".")[0].rpartition("_")[0]
            if name in names():
                found.setdefault(name, []).append(item["name"])
    return found


def cell(point, quantity):
    if quantity not in point:
        return "not measured"
    value, miss = point[quantity]
    return f"{value:.4g}" + " (miss)" * miss


def label(name):
    one = subject(name)
    if not one.parts:
        return one.cell
    counts = {cell: one.area_cells.count(cell) for cell in one.area_cells}
    return "kit adder of " + ", ".join(f"{count} {cell}" for cell, count in counts.items())


def rst(table, run, absent, report=REPORT, values=VALUES):
    lines = [f".. generated by make study (python -m scaft.study.table) from {report} and {values}; do not edit", "",
             f"Figures from the {run}.", ""]
    adders = [name for name in names() if name in table and subject(name).outputs == ADDER]
    others = [name for name in names() if name in table and name not in adders]
    for title, chosen in (("Full adders", adders), ("Other cells", others)):
        if not chosen:
            continue
        lines += [f".. list-table:: {title}", "   :header-rows: 1", "",
                  "   * - cell", "     - corner", "     - VDD (V)", "     - T (C)", *(f"     - {words}" for _, words in COLUMNS)]
        for name in chosen:
            for (corner, vdd, temp), point in sorted(table[name].items(), key=lambda item: (item[0][0] != "typ", item[0][2])):
                lines += [f"   * - {label(name)}", f"     - {corner}", f"     - {vdd:.2f}", f"     - {temp:g}",
                          *(f"     - {cell(point, quantity)}" for quantity, _ in COLUMNS)]
        lines.append("")
    for name, failed in absent.items():
        lines.append(f"The rows {', '.join(failed)} of {label(name)} gave no value in this run, and count as misses.")
    return "\n".join(lines).rstrip("\n") + "\n"


def plot(table, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, points in table.items():
        figure, axes = pyplot.subplots(1, len(PLOTTED), figsize=(4 * len(PLOTTED), 3.2), constrained_layout=True)
        for axis, (quantity, words) in zip(axes, PLOTTED):
            for corner, vdd in sorted({(corner, vdd) for corner, vdd, _ in points}):
                line = sorted((temp, point[quantity][0]) for (c, v, temp), point in points.items() if (c, v) == (corner, vdd) and quantity in point)
                if line:
                    axis.plot(*zip(*line), marker="o", label=f"{corner} {vdd:.2f} V")
            axis.set_xlabel("temperature (C)")
            axis.set_ylabel(words)
            axis.grid(True, alpha=0.3)
            if axis.lines:
                axis.legend(fontsize=8)
        figure.suptitle(label(name), fontsize=10)
        path = folder / f"{name}.png"
        figure.savefig(path, dpi=110)
        pyplot.close(figure)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scaft.study.table")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--plots", type=Path, default=PLOTS)
    args = parser.parse_args(argv)
    try:
        report = read_report(args.report)
        rows, corners = configuration(args.config)
        table = collect(args.values, rows, corners)
        if not table:
            raise TableError(f"{args.values} holds no figure of the study's benches")
        text = rst(table, run_name(report, args.report), unmeasured(report, rows), args.report, args.values)
        written = plot(table, args.plots)
    except (TableError, SubjectError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.table.write_text(text)
    print(f"wrote {args.table} and {', '.join(map(str, written))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
