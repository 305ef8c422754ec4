import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .benches import KINDS, bits, net, sequence
from .subjects import SubjectError, subject

CURRENTS = ("cell", "driver", "alone")
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


class FigureError(Exception):
    pass


def real(word, where):
    try:
        value = float(word)
    except ValueError:
        raise FigureError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{where}: '{word}' is not a finite number")
    return value


def greatest(values):
    """(key, value) of the greatest value of a {key: value}, the first of equal ones."""
    if not values:
        raise FigureError("nothing to take the greatest of")
    key = max(values, key=lambda one: values[one])
    return key, values[key]


# what ngspice wrote

def echoed(log, kind):
    """{word: [(line number, [rest])]} of the lines that the deck echoed under its kind."""
    if not log.is_file():
        raise FigureError(f"{log}: no ngspice log")
    found = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if len(words) > 1 and words[0] == kind:
            found.setdefault(words[1], []).append((number, words[2:]))
        elif words[:1] == [kind]:
            raise FigureError(f"{log}:{number}: '{line}' is cut short")
    return found


def once(found, word, log):
    lines = found.get(word, [])
    if len(lines) != 1:
        raise FigureError(f"{log}: the '{word}' line is printed {len(lines)} times, not once")
    return lines[0]


@dataclass
class Sequence:
    first_ns: float
    step_ns: float
    window_ns: float
    settled_ns: float
    vectors: list = field(default_factory=list)

    def edge(self, k):
        return (self.first_ns + (k - 1) * self.step_ns) * 1e-9

    @property
    def end(self):
        return self.edge(len(self.vectors))


def read_sequence(found, log, count):
    number, words = once(found, "sequence", log)
    where = f"{log}:{number}"
    if "vectors" not in words or len(words[:words.index("vectors")]) != 8:
        raise FigureError(f"{where}: the sequence line is garbled")
    head = words[:words.index("vectors")]
    settings = {head[k]: real(head[k + 1], where) for k in range(0, 8, 2)}
    try:
        made = Sequence(**settings, vectors=[int(word) for word in words[words.index("vectors") + 1:]])
    except (TypeError, ValueError):
        raise FigureError(f"{where}: the sequence line is garbled") from None
    if made.vectors != sequence(count):
        raise FigureError(f"{where}: the deck's sequence is not the generator's for {count} vectors")
    if not 0 < made.window_ns <= made.step_ns or not 0 < made.settled_ns < made.step_ns:
        raise FigureError(f"{where}: the window or the settled time does not fit in the step")
    return made


def read_supply(found, log, vdd):
    """The cell's supply as the deck printed it, which must be the corner's where that is known."""
    number, words = once(found, "supply", log)
    if len(words) != 1:
        raise FigureError(f"{log}:{number}: the supply line is garbled")
    supply = real(words[0], f"{log}:{number}")
    if supply <= 0 or vdd is not None and abs(vdd - supply) > 1e-6:
        raise FigureError(f"{log}:{number}: the cell's supply is {supply} V, not the corner's {vdd} V")
    return supply


def read_waves(path, names):
    """{name: values} of the columns that wrdata wrote, with their time, each named as asked."""
    if not path.is_file():
        raise FigureError(f"{path}: no waveforms; did the transient run?")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != ["time", *names]:
        raise FigureError(f"{path}: the columns are not time and {' '.join(names)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise FigureError(f"{path}: a row is garbled ({error})") from None
    if table.ndim != 2 or len(table) < 2 or table.shape[1] != len(names) + 1 or not np.isfinite(table).all():
        raise FigureError(f"{path}: the rows are garbled, short or not finite")
    if (np.diff(table[:, 0]) <= 0).any():
        raise FigureError(f"{path}: the time does not rise from row to row")
    return {name: table[:, k] for k, name in enumerate(["time", *names])}


def check_netlists(folder, needed):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise FigureError(f"{cells}: no netlist of the bench's cells")
    defined = {words[1].lower() for words in map(str.split, cells.read_text(errors="replace").splitlines())
               if len(words) > 1 and words[0].lower() == ".subckt"}
    if missing := [name for name in needed if name.lower() not in defined]:
        raise FigureError(f"{cells} defines no {', '.join(missing)}: an extracted netlist is missing")


# waveforms

def window(time, values, start, stop):
    """The samples from start to stop, with values interpolated at both ends."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return np.concatenate([[start], time[inside], [stop]]), np.concatenate([[ends[0]], values[inside], [ends[1]]])


def crossings(time, values, level, start, stop):
    """(time, rising) of each crossing of the level from start to stop."""
    t, v = window(time, values, start, stop)
    above = v >= level
    found = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        found.append((t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]), bool(above[k + 1])))
    return found


def integral(time, values, start, stop):
    t, v = window(time, values, start, stop)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


# levels

def levels(one, folder, vdd=None):
    check_netlists(folder, one.needed)
    log = folder / "run.log"
    found = echoed(log, "levels")
    supply = read_supply(found, log, vdd)
    outputs = [net(pin) for pin in one.outputs]
    probes = outputs + [f"x1.{node}" for node in one.nodes]
    number, columns = once(found, "columns", log)
    if columns != probes + list(CURRENTS):
        raise FigureError(f"{log}:{number}: the columns {' '.join(columns)} are not the subject's")

    vectors = {bits(one, vector): vector for vector in one.logic.vectors()}
    states = {}
    for number, words in found.get("state", []):
        where = f"{log}:{number}"
        if len(words) != len(columns) + 1 or words[0] not in vectors:
            raise FigureError(f"{where}: the state line is garbled")
        if words[0] in states:
            raise FigureError(f"{where}: the state {words[0]} is printed twice")
        states[words[0]] = dict(zip(columns, (real(word, where) for word in words[1:])))
    if missing := [state for state in vectors if state not in states]:
        raise FigureError(f"{log}: no operating point of the states {', '.join(missing)}")

    losses = {}
    for state, values in states.items():
        for pin, level in one.expected(vectors[state]).items():
            losses[f"{pin} at {state} by operating point"] = supply - values[net(pin)] if level else values[net(pin)]
    static = [-(values["cell"] + values["driver"] - values["alone"]) for values in states.values()]

    order = read_sequence(found, log, len(vectors))
    waves = read_waves(folder / "levels_waves.txt", [f"v({net(pin)})" for pin in (*one.inputs, *one.outputs)])
    table = one.logic.vectors()
    for k, index in enumerate(order.vectors):
        end = order.edge(k + 1) if k < len(order.vectors) - 1 else order.end
        start = end - order.settled_ns * 1e-9
        for pin, level in one.expected(table[index]).items():
            _, settled = window(waves["time"], waves[f"v({net(pin)})"], start, end)
            where = f"{pin} at {bits(one, table[index])} after step {k} of the sequence"
            losses[where] = supply - settled.min() if level else settled.max()

    where, loss = greatest(losses)
    figures = {"swing_loss_pct": 100 * loss / supply,
               "swing_loss_op_pct": 100 * max(value for key, value in losses.items() if "operating point" in key) / supply,
               "swing_loss_tran_pct": 100 * max(value for key, value in losses.items() if "sequence" in key) / supply,
               "static_na": float(np.mean(static)) * 1e9}
    for node in one.nodes:
        figures |= {f"{node}_at_{state}": values[f"x1.{node}"] for state, values in states.items()}
    return figures, [f"worst swing loss: {where}"]


# timing

@dataclass
class Transition:
    number: int
    before: str
    after: str
    delay: float = None
    output: str = ""
    energy: dict = field(default_factory=dict)


def timing(one, folder, vdd=None):
    """(figures, notes, transitions). A delay that cannot be measured gives figures of None and says why."""
    check_netlists(folder, one.needed)
    log = folder / "run.log"
    found = echoed(log, "timing")
    supply = read_supply(found, log, vdd)
    table = one.logic.vectors()
    order = read_sequence(found, log, len(table))
    pins = [f"v({net(pin)})" for pin in (*one.inputs, *one.outputs)]
    waves = read_waves(folder / "timing_waves.txt", pins + [f"i(v{source})" for source in CURRENTS])
    time = waves["time"]
    if time[-1] < order.end * (1 - 1e-9):
        raise FigureError(f"{folder / 'timing_waves.txt'}: the transient stops at {time[-1]:.4g} s, before the sequence ends")
    drawn = {source: -waves[f"i(v{source})"] for source in CURRENTS}
    half = supply / 2

    transitions, void = [], []
    for k in range(1, len(order.vectors)):
        before, after = table[order.vectors[k - 1]], table[order.vectors[k]]
        start, stop = order.edge(k), order.edge(k) + order.step_ns * 1e-9
        step = Transition(k, bits(one, before), bits(one, after))
        said = f"transition {k} ({step.before} to {step.after})"
        inputs = []
        for pin in one.inputs:
            if before[pin] != after[pin]:
                edges = [when for when, rising in crossings(time, waves[f"v({net(pin)})"], half, start, stop) if rising == bool(after[pin])]
                if not edges:
                    void.append(f"{pin} did not cross half the supply in {said}")
                else:
                    inputs.append(edges[0])
        wanted_before, wanted_after = one.expected(before), one.expected(after)
        delays = {}
        for pin in one.outputs:
            values = waves[f"v({net(pin)})"]
            if (np.interp(stop, time, values) >= half) != bool(wanted_after[pin]):
                void.append(f"{pin} ends at {np.interp(stop, time, values):.3g} V after {said}, where {wanted_after[pin]} is due")
            elif wanted_before[pin] != wanted_after[pin] and inputs:
                edges = [when for when, rising in crossings(time, values, half, start, stop) if rising == bool(wanted_after[pin])]
                if not edges:
                    void.append(f"{pin} did not switch in {said}")
                elif edges[-1] > start + order.window_ns * 1e-9:
                    void.append(f"{pin} switched after the {order.window_ns:g} ns energy window of {said}")
                else:
                    delays[pin] = edges[-1] - min(inputs)
        if delays:
            step.output, step.delay = greatest(delays)
        settled_start = stop - order.settled_ns * 1e-9
        for source, current in drawn.items():
            settled = integral(time, current, settled_start, stop) / (order.settled_ns * 1e-9)
            charge = integral(time, current, start, start + order.window_ns * 1e-9) - settled * order.window_ns * 1e-9
            step.energy[source] = charge * supply
        transitions.append(step)

    notes = []
    if void:
        notes = [f"timing run void: {void[0]}"] + [f"and {len(void) - 1} more"] * (len(void) > 1)
        return dict.fromkeys(("delay_ps", "energy_fj", "pdp_fj", "power_uw")) | {"area_um2": area(one)}, notes, transitions
    measured = {step.number: step.delay for step in transitions if step.delay is not None}
    if not measured:
        raise FigureError(f"{log}: no output of {one.cell} switches in the sequence")
    worst, delay = greatest(measured)
    total = drawn["cell"] + drawn["driver"] - drawn["alone"]
    power = supply * integral(time, total, order.edge(1), order.end) / (order.end - order.edge(1))
    energy = {source: float(np.mean([step.energy[source] for step in transitions])) for source in CURRENTS}
    net_energy = energy["cell"] + energy["driver"] - energy["alone"]
    figures = {"delay_ps": delay * 1e12, "energy_fj": net_energy * 1e15, "pdp_fj": power * delay * 1e15,
               "power_uw": power * 1e6, "energy_cell_fj": energy["cell"] * 1e15, "energy_driver_fj": energy["driver"] * 1e15,
               "energy_alone_fj": energy["alone"] * 1e15, "area_um2": area(one)}
    step = transitions[worst - 1]
    notes.append(f"worst delay: {step.output} in transition {worst} ({step.before} to {step.after})")
    return figures, notes, transitions


def write_transitions(path, transitions):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["transition", "before", "after", "output", "delay_ps", *(f"energy_{name}_fj" for name in CURRENTS)])
        for step in transitions:
            delay = "" if step.delay is None else f"{step.delay * 1e12:.6g}"
            table.writerow([step.number, step.before, step.after, step.output, delay,
                            *(f"{step.energy[name] * 1e15:.6g}" for name in CURRENTS)])


def area(one):
    """The sum of the LEF SIZE of the subject's cells, in um2."""
    total = 0.0
    for cell in one.area_cells:
        for path in one.lefs:
            if not Path(path).is_file():
                raise FigureError(f"{path}: no such LEF")
            text = Path(path).read_text(errors="replace")
            macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
            if macro:
                break
        else:
            raise FigureError(f"no MACRO {cell} in {', '.join(map(str, one.lefs))}")
        sizes = SIZE.findall(macro[1])
        if len(sizes) != 1:
            raise FigureError(f"{path}: MACRO {cell} has {len(sizes)} SIZE lines, not one")
        width, height = (real(word, f"{path}: SIZE of {cell}") for word in sizes[0])
        if width <= 0 or height <= 0:
            raise FigureError(f"{path}: MACRO {cell} has an empty SIZE")
        total += width * height
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scaft.study.figures")
    parser.add_argument("kind", choices=KINDS)
    parser.add_argument("subject")
    parser.add_argument("--folder", help="the run's folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder, vdd = args.folder or os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    try:
        if not folder:
            raise FigureError("no run folder: give --folder or set SIGNOFF_DIR")
        folder, vdd = Path(folder), None if vdd is None else real(vdd, "SIGNOFF_VDD")
        if args.kind == "levels":
            figures, notes = levels(subject(args.subject), folder, vdd)
        else:
            figures, notes, transitions = timing(subject(args.subject), folder, vdd)
            write_transitions(folder / "timing_transitions.csv", transitions)
    except (FigureError, SubjectError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {'failed' if value is None else f'{value:.6g}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
