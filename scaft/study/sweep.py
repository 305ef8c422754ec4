"""Energy-delay sizing sweep of a library cell on its schematic, at the slow corner at -40 and 150 C.

It is a design tool, run by hand and never in CI:

    SCAFT_JOBS=2 .venv/bin/python -m scaft.study.sweep scaft_xor2_1

The run writes every point to build/sweep/CELL/points.csv and the grid and the pick to
doc/sweep/CELL.rst. A cell joins the sweep with one entry in PLANS: its device groups, each with the
schematic's instance names, the candidate widths and the width setting of the cell's layout code
that the group drives. Points that the layout code refuses to draw are left out before any run,
unless the plan is not held to the drawing.
"""
import argparse
import csv
import importlib
import itertools
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from .. import cells, netlist, template
from ..cells.functions import FunctionError, logic
from ..draw import DrawError
from ..netlist import NetlistError
from .figures import FigureError, levels, timing
from .run import CORNERS as RUN_CORNERS, FAILED, RunError, definition, run
from .subjects import Subject

CORNER = "slow"
TEMPS = (-40, 150)
# the sweep's own bound on swing, well inside the specification's 10 %
FULL_SWING_PCT = 1.0
MOST_POINTS = 1000
SHOWN = 10
# where no point keeps full swing, the points within this share of VDD of the least loss stand in for it
LOSS_BAND_PCT = 0.5
LIMITS = cells.ROOT / "signoff" / "scaft.limits.toml"
KINDS = {"nmos": ("sg13_hv_nmos", template.NMOS_WIDTH_MAX), "pmos": ("sg13_hv_pmos", template.PMOS_WIDTH_MAX)}
WIDTH = re.compile(r"(?i)(\bw\s*=\s*)(\S+)")


class SweepError(Exception):
    pass


class PointFailed(SweepError):
    """ngspice failed on one point of the grid, which the run lists and leaves out of the pick."""


@dataclass(frozen=True)
class Group:
    """Devices that always share one width, the widths tried, and the layout code's setting for that width."""
    name: str
    kind: str
    devices: tuple
    widths: tuple
    setting: str


@dataclass(frozen=True)
class Plan:
    """A cell's groups. With drawn set, a point that the cell's layout code refuses is left out before any run;
    without it only the template bands bound the grid, and a pick that the router cannot place is drawn by
    extending the router."""
    cell: str
    groups: tuple
    bound: str = ""
    drawn: bool = True


def steps(first, last, step):
    count = round((last - first) / step)
    return tuple(round(first + k * step, 4) for k in range(count + 1))


PMOS_RANGE = steps(0.30, 1.60, 0.10)

PLANS = {
    "scaft_inv_1": Plan("scaft_inv_1", (
        Group("nmos", "nmos", ("XMN",), steps(0.30, 0.80, 0.05), "NMOS_WIDTH"),
        Group("pmos", "pmos", ("XMP",), PMOS_RANGE, "PMOS_WIDTH"))),
    "scaft_buf_1": Plan("scaft_buf_1", (
        Group("first nmos", "nmos", ("XN0",), (0.3, 0.4, 0.5, 0.6, 0.8), "FIRST_NMOS"),
        Group("first pmos", "pmos", ("XP0",), (0.3, 0.6, 0.8, 1.0, 1.2, 1.6), "FIRST_PMOS"),
        Group("output nmos", "nmos", ("XN1",), (0.4, 0.5, 0.6, 0.7, 0.8), "SECOND_NMOS"),
        Group("output pmos", "pmos", ("XP1",), (0.8, 1.0, 1.2, 1.4, 1.6), "SECOND_PMOS"))),
    "scaft_fa_ccmos_1": Plan("scaft_fa_ccmos_1", (
        Group("nmos", "nmos", ("XNC1", "XNC2", "XNC3", "XNC4", "XNC5", "XNS1", "XNS2", "XNS3", "XNS4", "XNS5", "XNS6",
                               "XNS7", "XNIS", "XNIC"), (0.3, 0.4, 0.42, 0.45, 0.5, 0.55, 0.6, 0.66, 0.7, 0.8), "NMOS_WIDTH"),
        Group("pmos", "pmos", ("XPC1", "XPC2", "XPC3", "XPC4", "XPC5", "XPS1", "XPS2", "XPS3", "XPS4", "XPS5", "XPS6",
                               "XPS7", "XPIS", "XPIC"), (*PMOS_RANGE[:11], 1.37, 1.4, 1.43, 1.45, 1.46, 1.5, 1.6), "PMOS_WIDTH")),
        bound="the layout code draws NMOS from 0.42 to 0.66 um and PMOS from 1.37 to 1.46 um. Below 0.42 um no contact "
              "of a signal net fits on the NMOS, above 0.66 um and 1.46 um the three rows of gate contacts no longer fit "
              "between the bands, and below 1.37 um the PMOS wiring rows reach the VDD contacts"),
    "scaft_fa_cpl_1": Plan("scaft_fa_cpl_1", (
        Group("nmos", "nmos", ("XNIA", "XNIB", "XNIC", "XNX1", "XNX2", "XNX3", "XNX4", "XNBX", "XNBXN", "XNS1", "XNS2",
                               "XNS3", "XNS4", "XNC1", "XNC2", "XNC3", "XNC4", "XNOS", "XNOC"), (0.4,), "NMOS_WIDTH"),
        Group("restoring pmos", "pmos", ("XPRX1", "XPRX2", "XPRS1", "XPRS2", "XPRC1", "XPRC2"), (0.31, 0.33),
              "RESTORE_PMOS"),
        Group("inverter pmos", "pmos", ("XPIA", "XPIB", "XPBX", "XPBXN"), (0.4, 0.6, 0.72), "INVERTER_PMOS"),
        Group("output pmos", "pmos", ("XPIC", "XPOS", "XPOC"), (0.8, 1.0), "OUTPUT_PMOS")),
        bound="the shared router draws every width from Act.a up to the band, but above 0.41 um an NMOS gate gives "
              "up the lowest wiring row, which this adder's routing needs"),
    **{name: Plan(name, (
        Group("inverter nmos", "nmos", ("XNIA", "XNIB"), (0.3, 0.42, 0.5, 0.6, 0.8), "INVERTER_NMOS"),
        Group("inverter pmos", "pmos", ("XPIA", "XPIB"), (0.3, 0.6, 0.9, 1.2, 1.6), "INVERTER_PMOS"),
        Group("gate nmos", "nmos", ("XN1", "XN2", "XN3", "XN4"), (0.3, 0.42, 0.5, 0.6, 0.7, 0.8), "GATE_NMOS"),
        Group("gate pmos", "pmos", ("XP1", "XP2", "XP3", "XP4"), (0.3, 1.0, 1.13, 1.25, 1.4, 1.6), "GATE_PMOS")),
        bound="the layout code draws every NMOS and the inverters' PMOS from 0.41 um, where a contact of a signal "
              "net first fits, and the PMOS of the complex gate from 1.13 um, where Y's PMOS contact leaves room for "
              "the row that crosses over it") for name in ("scaft_xor2_1", "scaft_xnor2_1")},
    "scaft_fa_xorxnor_1": Plan("scaft_fa_xorxnor_1", (
        Group("xor nmos", "nmos", ("XM2",), (0.2, 0.25, 0.3, 0.4), "XOR_NMOS"),
        Group("xor pmos", "pmos", ("XM1", "XM3"), (1.2, 1.6), "XOR_PMOS"),
        Group("xnor pmos", "pmos", ("XM5",), (0.3, 0.4), "XNOR_PMOS"),
        Group("xnor nmos", "nmos", ("XM4", "XM6"), (0.4, 0.8), "XNOR_NMOS"),
        Group("pair pmos", "pmos", ("XM7", "XM8"), (1.2, 1.6), "PAIR_PMOS"),
        Group("output nmos", "nmos", ("XM9", "XM12", "XM13", "XM16"), (0.3, 0.4, 0.6), "OUTPUT_NMOS"),
        Group("output pmos", "pmos", ("XM10", "XM11", "XM14", "XM15"), (0.8, 1.6), "OUTPUT_PMOS")),
        bound="the grid is held to the template bands alone, and the router is extended to draw the pick",
        drawn=False),
}


# points

def points(plan):
    """Every combination of the groups' widths, as {group: width}, in the order of the table."""
    groups = [group.name for group in plan.groups]
    if len(set(groups)) != len(groups):
        raise SweepError(f"{plan.cell}: two groups share a name")
    for group in plan.groups:
        if group.kind not in KINDS:
            raise SweepError(f"{plan.cell}: group {group.name} is of unknown kind {group.kind!r}")
        if not group.widths or any(not isinstance(w, (int, float)) or not math.isfinite(w) or w <= 0 for w in group.widths):
            raise SweepError(f"{plan.cell}: group {group.name} has no usable widths {group.widths!r}")
    found = [dict(zip(groups, widths)) for widths in itertools.product(*(group.widths for group in plan.groups))]
    if len(found) > MOST_POINTS:
        raise SweepError(f"{plan.cell}: {len(found)} points, more than the sweep's {MOST_POINTS}")
    return found


def beyond(plan, point):
    """Why the point cannot be drawn, or '' where the band and, for a plan held to its drawing, the cell's
    layout code take it."""
    for group in plan.groups:
        limit = KINDS[group.kind][1]
        if point[group.name] > limit + 1e-9:
            return f"{group.name} {point[group.name]:g} um is wider than the {group.kind} band's {limit:g} um"
    if not plan.drawn:
        return ""
    module = importlib.import_module(f"scaft.cells.{plan.cell}")
    saved = {}
    try:
        for group in plan.groups:
            if not hasattr(module, group.setting):
                raise SweepError(f"{plan.cell}: the layout code has no setting {group.setting}")
            saved[group.setting] = getattr(module, group.setting)
            setattr(module, group.setting, point[group.name])
        cells.draw(plan.cell)
    except DrawError as error:
        return str(error)
    finally:
        for setting, value in saved.items():
            setattr(module, setting, value)
    return ""


def committed(plan):
    """The schematic's own widths, as a point; every device of a group must have the same width."""
    devices = {device.name: device for device in schematic(plan).devices}
    point = {}
    for group in plan.groups:
        widths = {devices[name].width_um for name in group.devices}
        if len(widths) != 1:
            raise SweepError(f"{plan.cell}: the devices of group {group.name} differ in width in the schematic")
        point[group.name] = widths.pop()
    return point


def schematic(plan):
    try:
        found = netlist.subckt(cells.schematic_path(plan.cell), plan.cell)
    except NetlistError as error:
        raise SweepError(str(error)) from None
    devices = {device.name: device for device in found.devices}
    grouped = [name for group in plan.groups for name in group.devices]
    if len(set(grouped)) != len(grouped):
        raise SweepError(f"{plan.cell}: a device is in two groups")
    for group in plan.groups:
        for name in group.devices:
            if name not in devices:
                raise SweepError(f"{plan.cell}: group {group.name} names {name}, which the schematic does not have")
            if devices[name].model != KINDS[group.kind][0]:
                raise SweepError(f"{plan.cell}: {name} of group {group.name} is {devices[name].model}, not {KINDS[group.kind][0]}")
    return found


# netlists and runs

def alias(plan):
    return f"{plan.cell}_sized"


def sized(plan, point):
    """The cell's schematic under another name, with each group's devices at the point's width."""
    schematic(plan)
    text = definition(cells.schematic_path(plan.cell), plan.cell)
    widths = {name: point[group.name] for group in plan.groups for name in group.devices}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in widths:
            line, count = WIDTH.subn(lambda match: f"{match[1]}{widths[words[0]]:g}u", line)
            if count != 1:
                raise SweepError(f"{plan.cell}: {words[0]} has {count} widths on its line, not one")
        elif words and words[0].lower() == ".subckt":
            line = line.replace(plan.cell, alias(plan), 1)
        lines.append(line)
    return "\n".join(lines) + "\n"


def subject(plan):
    """The study's subject of the cell from its schematic alone, with the sized copy in its place and its
    drivers and loads as committed. It probes no internal node, so the cell need not be drawn."""
    ports = tuple(schematic(plan).ports)
    try:
        function = logic(plan.cell, ports)
    except FunctionError as error:
        raise SweepError(str(error)) from None
    return Subject(plan.cell, alias(plan), ports, function, (), "scaft_buf_1", "scaft_inv_1", (), (),
                   about=f"{plan.cell} at a point of its sizing sweep, from the schematic")


def reread(one, kind, folder, text):
    """The figures of a bench that ran before in this folder on the same netlist, worked again without ngspice."""
    netlist = folder / "cells.spice"
    if not netlist.is_file() or netlist.read_text() != text:
        raise SweepError(f"{folder}: no earlier run of this point's netlist to read again")
    log = folder / "run.log"
    if log.is_file() and FAILED.search(log.read_text(errors="replace")):
        raise RunError(f"{log}: ngspice failed")
    if kind == "levels":
        return levels(one, folder, RUN_CORNERS[CORNER][1])
    return timing(one, folder, RUN_CORNERS[CORNER][1])


def measure(plan, point, folder, again=False):
    """{temperature: figures} of both benches at the point, each run in its own folder, or with again set, read
    from what an earlier run left there."""
    one = subject(plan)
    text = sized(plan, point) + "".join(definition(cells.schematic_path(name), name) for name in (one.driver, one.load))
    found = {}
    for temp in TEMPS:
        figures = {}
        for kind in ("levels", "timing"):
            bench = Path(folder) / f"{kind}_{temp:g}"
            try:
                if again:
                    values = reread(one, kind, bench, text)[0]
                else:
                    values, _, _ = run(one, kind, bench, CORNER, temp, netlist=text)
            except RunError as error:
                log = bench / "run.log"
                said = log.read_text(errors="replace") if log.is_file() else ""
                line = next((line.strip() for line in said.splitlines() if FAILED.search(line)), "")
                raise PointFailed(f"{kind} at {temp:g} C: {line or error}") from None
            except FigureError as error:
                raise SweepError(str(error)) from None
            figures |= values
        found[temp] = {name: figures[name] for name in ("swing_loss_pct", "static_na", "delay_ps", "energy_fj")}
    return found


# the pick

@dataclass
class Result:
    point: dict
    figures: dict = field(default_factory=dict)
    label: str = ""
    failed: str = ""


def checked(result):
    """The result's figures at every temperature, refused where a figure is missing, not a number or negative."""
    if set(result.figures) != set(TEMPS):
        raise SweepError(f"point {result.point}: figures at {sorted(result.figures)}, not at {list(TEMPS)} C")
    for temp, figures in result.figures.items():
        for name in ("swing_loss_pct", "static_na", "delay_ps", "energy_fj"):
            if name not in figures:
                raise SweepError(f"point {result.point}: no {name} at {temp} C")
            value = figures[name]
            if value is None and name in ("delay_ps", "energy_fj"):
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SweepError(f"point {result.point}: {name} at {temp} C is {value!r}, not a number")
            if name in ("delay_ps", "energy_fj") and value <= 0:
                raise SweepError(f"point {result.point}: {name} at {temp} C is {value!r}, not above zero")
    return result.figures


def swing(result):
    return max(figures["swing_loss_pct"] for figures in checked(result).values())


def product(result):
    """The greater energy-delay product of the two temperatures in fJ ns, or None where a timing run was void."""
    figures = checked(result)
    if any(one["delay_ps"] is None or one["energy_fj"] is None for one in figures.values()):
        return None
    return max(one["energy_fj"] * one["delay_ps"] / 1000 for one in figures.values())


def qualifies(result, limit=FULL_SWING_PCT):
    return swing(result) <= limit and product(result) is not None


def least(results, limit=FULL_SWING_PCT):
    """The result with the least energy-delay product among those that keep full swing with a measured delay
    at both temperatures, the first of equal ones."""
    best = None
    for result in results:
        if qualifies(result, limit) and (best is None or product(result) < product(best)):
            best = result
    if best is None:
        raise SweepError("no point keeps full swing with a measured delay at both temperatures")
    return best


def spec_swing(path=LIMITS):
    """The specification's bound on swing loss in % of VDD, which every swing row of the limits file must share."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: cannot read the specification's limits ({error})") from None
    rows = [row for row in table.get("spec", []) if isinstance(row, dict)
            and str(row.get("figure", "")).endswith(".swing_loss_pct")]
    bounds = {row.get("max") for row in rows}
    if not rows or len(bounds) != 1:
        raise SweepError(f"{path}: the swing rows give the bounds {sorted(map(repr, bounds))}, not one")
    bound = bounds.pop()
    if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound) or bound <= 0:
        raise SweepError(f"{path}: the swing rows' bound {bound!r} is not a positive number")
    if any(row.get("unit") != "%" for row in rows):
        raise SweepError(f"{path}: a swing row is not in %")
    return float(bound)


@dataclass(frozen=True)
class Rule:
    """The rule under which a pick was made, and the bound on the worst swing loss that it takes."""
    name: str
    bound: float
    text: str


def rule(results, spec=None):
    """Full swing where a point keeps it, else the specification's swing row, else the band above the least
    loss, each among the points with a measured delay at both temperatures."""
    if any(qualifies(result) for result in results):
        return Rule("full swing", FULL_SWING_PCT, f"keep the swing loss at or below {FULL_SWING_PCT:g} % of VDD")
    spec = spec_swing() if spec is None else spec
    if any(qualifies(result, spec) for result in results):
        return Rule("swing row", spec, f"meet the specification's swing row, at most {spec:g} % of VDD, at both "
                                       f"temperatures")
    measured = [swing(result) for result in results if product(result) is not None]
    if not measured:
        raise SweepError("no point has a measured delay at both temperatures")
    lowest = min(measured)
    return Rule("least loss", lowest + LOSS_BAND_PCT,
                f"lie within {LOSS_BAND_PCT:g} % of VDD of the least worst loss over both temperatures "
                f"({lowest:.4g} % of VDD), since none meets the specification's swing row of {spec:g} %")


def pick(results, spec=None):
    """(the result with the least energy-delay product under the rule that applies, that rule)."""
    chosen = rule(results, spec)
    return least(results, chosen.bound), chosen


# the run

def jobs():
    given = os.environ.get("SCAFT_JOBS", "1").strip()
    if not given.isdigit() or int(given) < 1:
        raise SweepError(f"SCAFT_JOBS={given!r} is not a positive whole number")
    return int(given)


def sweep(plan, folder, workers=1, again=False):
    """(results of the points that can be drawn, [(point, reason)] of those that cannot, committed result)."""
    grid, refused, kept = points(plan), [], []
    for point in grid:
        reason = beyond(plan, point)
        (refused.append((point, reason)) if reason else kept.append(point))
    own = committed(plan)
    if beyond(plan, own):
        raise SweepError(f"{plan.cell}: the schematic's own widths cannot be drawn")
    folder = Path(folder)
    runs = [(f"point_{k:04d}", point) for k, point in enumerate(kept)] + [("committed", own)]

    def attempt(item):
        label, point = item
        try:
            return Result(point, measure(plan, point, folder / label, again), label)
        except PointFailed as error:
            return Result(point, {}, label, str(error))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(attempt, runs))
    if results[-1].failed:
        raise SweepError(f"{plan.cell}: the schematic's own widths failed: {results[-1].failed}")
    return results[:-1], refused, results[-1]


def measured(results):
    """The results whose runs all went through, for the pick."""
    return [result for result in results if not result.failed]


def number(value, digits=4):
    return "void" if value is None else f"{value:.{digits}g}"


def write_points(path, plan, results, refused):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        columns = [f"{name}_{temp:g}" for temp in TEMPS for name in ("swing_loss_pct", "static_na", "delay_ps", "energy_fj")]
        table.writerow(["label", *(group.name for group in plan.groups), *columns, "edp_fj_ns", "refused"])
        for result in results:
            if result.failed:
                table.writerow([result.label, *(result.point[group.name] for group in plan.groups),
                                *[""] * len(columns), "", f"failed: {result.failed}"])
                continue
            values = [number(result.figures[temp][name], 6) for temp in TEMPS
                      for name in ("swing_loss_pct", "static_na", "delay_ps", "energy_fj")]
            table.writerow([result.label, *(result.point[group.name] for group in plan.groups), *values,
                            number(product(result), 6), ""])
        for point, reason in refused:
            table.writerow(["", *(point[group.name] for group in plan.groups), *[""] * len(columns), "", reason])


def listing(rows, header):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines + [""]


def report(plan, results, refused, own, best, chosen, stamp):
    """The grid and the pick as reStructuredText, for the cells page to include."""
    groups = [group.name for group in plan.groups]
    failed = [result for result in results if result.failed]
    results = measured(results)
    full = [result for result in results if qualifies(result)]
    ranked = sorted((result for result in results if qualifies(result, chosen.bound)), key=product)
    bound = "the template bands or the layout bound" if plan.drawn else "the template bands"
    lines = [f".. generated by python -m scaft.study.sweep {stamp}; do not edit", ""]
    lines += listing([[group.name, group.kind, ", ".join(group.devices), ", ".join(f"{w:g}" for w in group.widths)]
                      for group in plan.groups], ["group", "kind", "devices", "candidate widths (um)"])
    lines += [f"The grid has {len(results) + len(failed) + len(refused)} points. {len(refused)} are beyond {bound} "
              f"and were not run."]
    if failed:
        lines[-1] += (f" ngspice failed on {len(failed)}, which are listed below the ranking and left out of the "
                      f"pick.")
    lines[-1] += (f" Of the {len(results)} measured, {len(full)} keep the swing loss at or below {FULL_SWING_PCT:g} % "
                  f"of VDD with a measured delay at {TEMPS[0]} and {TEMPS[1]} C.")
    if chosen.name != "full swing":
        lines[-1] += (f" No point keeps full swing, so the pick is made among the {len(ranked)} points with a "
                      f"measured delay that {chosen.text}.")
    if plan.bound:
        lines[-1] += f" For this cell {plan.bound}."
    lines += [""]
    header = [*(f"{name} (um)" for name in groups), *(f"delay at {t:g} C (ps)" for t in TEMPS),
              *(f"energy at {t:g} C (fJ)" for t in TEMPS), "worst loss (%)", "EDP (fJ ns)", "rank"]

    def row(result, rank):
        return [*(f"{result.point[name]:g}" for name in groups),
                *(number(result.figures[t]["delay_ps"]) for t in TEMPS),
                *(number(result.figures[t]["energy_fj"]) for t in TEMPS), number(swing(result)),
                number(product(result)), rank]

    rows = [row(result, str(k + 1)) for k, result in enumerate(ranked[:SHOWN])]
    place = next((k + 1 for k, result in enumerate(ranked) if result.point == own.point), None)
    rows.append(row(own, f"schematic ({place})" if place else "schematic (off the grid)"
                    if qualifies(own, chosen.bound) else "schematic (fails)"))
    lines += listing(rows, header)
    if failed:
        lines += listing([[*(f"{result.point[name]:g}" for name in groups), result.failed] for result in failed],
                         [*(f"{name} (um)" for name in groups), "failure"])
    lines += [f"The least energy-delay product is {number(product(best))} fJ ns at "
              + ", ".join(f"{name} {best.point[name]:g} um" for name in groups)
              + f", with a worst swing loss of {number(best.figures[TEMPS[0]]['swing_loss_pct'])} % at {TEMPS[0]} C and "
              + f"{number(best.figures[TEMPS[1]]['swing_loss_pct'])} % at {TEMPS[1]} C, against "
              + f"{number(product(own))} fJ ns at the schematic's widths.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scaft.study.sweep", description="energy-delay sizing sweep of a cell")
    parser.add_argument("cell", choices=sorted(PLANS))
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--doc", default="doc/sweep")
    parser.add_argument("--again", action="store_true",
                        help="work the figures again from the run folders of an earlier run, without ngspice")
    args = parser.parse_args(argv)
    plan = PLANS[args.cell]
    began = time.monotonic()
    try:
        results, refused, own = sweep(plan, Path(args.out) / plan.cell, jobs(), args.again)
        write_points(Path(args.out) / plan.cell / "points.csv", plan, results, refused)
        best, chosen = pick([*measured(results), own])
        when = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        stamp = f"{plan.cell} --again (figures read again on {when} from the run folders of an earlier run)" \
            if args.again else f"{plan.cell} (run of {when})"
        target = Path(args.doc) / f"{plan.cell}.rst"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(report(plan, results, refused, own, best, chosen, stamp))
    except (SweepError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{plan.cell}: least EDP {number(product(best))} fJ ns at {best.point} by the rule of {chosen.name}, worst "
          f"loss {number(swing(best))} %; schematic {number(product(own))} fJ ns; "
          f"{sum(1 for result in results if result.failed)} points failed; {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
