import re
import shutil
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from .. import netlist as netlists
from ..cells.functions import FunctionError, logic
from . import liberty, measure, plan, spice
from .conditions import GRID, SUPPLIES
from .spice import CharacteriseError, Deck, Transition


@dataclass
class Run:
    """What one deck was for and how long it took."""
    deck: Deck
    kind: str
    seconds: float = 0.0


@dataclass
class CellWork:
    corner: object
    name: str
    netlist: Path
    ports: tuple
    logic: object
    area: float
    folder: Path
    screens: dict = field(default_factory=dict)
    screen_transitions: dict = field(default_factory=dict)
    choices: dict = field(default_factory=dict)
    sweeps: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    nodes: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    waiting: int = 0

    def deck(self, title, folder):
        return Deck(self.folder / folder, f"{self.name} {title} at {self.corner.name}", self.name, self.netlist, self.ports,
                    self.logic.inputs, tuple(self.logic.outputs), self.corner)


def lef_area(path, name):
    """Width times height of the macro's SIZE, in um2."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no LEF for {name}")
    text = path.read_text()
    macro = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    size = macro and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    if not size:
        raise CharacteriseError(f"{path}: MACRO {name} has no SIZE")
    try:
        return round(float(size[1]) * float(size[2]), 6)
    except ValueError:
        raise CharacteriseError(f"{path}: MACRO {name} has an unreadable SIZE") from None


def prepare(corner, name, extracted, lef, build):
    path = Path(extracted) / f"{name}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{path}: no extracted netlist for {name}; run 'make extract'")
    try:
        ports = tuple(netlists.subckt(path, name).ports)
        cell = logic(name, ports, tuple(SUPPLIES))
    except (netlists.NetlistError, FunctionError) as error:
        raise CharacteriseError(str(error)) from None
    if missing := [supply for supply in SUPPLIES if supply not in ports]:
        raise CharacteriseError(f"{path}: {name} has no port {', '.join(missing)}")
    area = lef_area(Path(lef) / f"{name}.lef", name)
    return CellWork(corner, name, path, ports, cell, area, Path(build) / corner.name / name)


def leakage_deck(work):
    deck = work.deck("leakage", "leakage")
    deck.states = work.logic.vectors()
    return deck


def screen_deck(work, pin, grid):
    """Every side state and edge of one input at the screening points; a change that moves no output only at the first."""
    deck = work.deck(f"{pin} screen", f"screen_{pin}")
    for side in plan.side_states(work.logic, pin):
        for edge in (1, 0):
            moved = plan.moved(work.logic, pin, side, edge)
            for slew, load in grid.screen if moved else grid.screen[:1]:
                deck.transitions.append(Transition(pin, edge, side, grid.slews[slew], grid.loads[load], moved))
    return deck


def state(vector):
    """An input vector as a key, in the order of its pins' names."""
    return tuple(sorted(dict(vector).items()))


def screened_points(grid):
    return {(grid.slews[slew], grid.loads[load]) for slew, load in grid.screen}


def sweep_deck(work, pin, side, edge, grid):
    """The grid points of one way that its screening did not already run."""
    label = "".join(f"{other}{level}" for other, level in side) or "alone"
    deck = work.deck(f"{pin} {plan.EDGES[edge]} sweep with {label}", f"sweep_{pin}_{plan.EDGES[edge]}_{label}")
    moved = plan.moved(work.logic, pin, side, edge)
    start = state(dict(side) | {pin: 1 - edge})
    if start not in work.nodes:
        raise CharacteriseError(f"{work.name}: no operating point of {plan.when(start) or 'its one state'} to start from")
    deck.nodeset = work.nodes[start]
    screened = screened_points(grid)
    deck.transitions = [Transition(pin, edge, side, slew, load, moved) for slew, load in grid.points() if (slew, load) not in screened]
    return deck


def full_sweep(work, pin, side, edge, grid, deck=None, measured=()):
    """The way's transitions over the whole grid in its order, from the sweep and the screening runs."""
    found = {(t.slew, t.load): one for t, one in zip(work.screen_transitions[pin][side, edge], work.screens[pin][side, edge])}
    if deck is not None:
        found |= {(t.slew, t.load): one for t, one in zip(deck.transitions, measured)}
    if missing := [point for point in grid.points() if point not in found]:
        raise CharacteriseError(f"{work.name} {pin} {plan.EDGES[edge]} with {plan.when(side) or 'no side input'}: "
                                f"no transition at {len(missing)} grid points")
    return [found[point] for point in grid.points()]


def measured(work, deck, values):
    """The figures of every transition of a deck; None for those that missed, which the cell's work keeps."""
    found = []
    for at in range(len(deck.transitions)):
        try:
            found.append(measure.transition(deck, at, values))
        except measure.Miss as miss:
            work.misses.append(str(miss))
            found.append(None)
    return found


def read_screen(work, pin, deck, values):
    found, transitions = {}, {}
    for transition, figures in zip(deck.transitions, measured(work, deck, values)):
        found.setdefault((transition.side, transition.edge), []).append(figures)
        transitions.setdefault((transition.side, transition.edge), []).append(transition)
    work.screens[pin] = found
    work.screen_transitions[pin] = transitions


def choose(work):
    """Every way of every arc, each of which is swept, and the slowest and fastest way to each output edge by
    its screening.

    Returns the sweeps as {(pin, side, input edge)}.
    """
    needed = set()
    for pin in work.logic.inputs:
        for output in work.logic.outputs:
            if not plan.dependent(work.logic, pin, output):
                continue
            for edge in (1, 0):
                ways = plan.candidates(work.logic, pin, output, edge)
                delays = {way: tuple(found.delay[output] for found in work.screens[pin][way]) for way in ways}
                work.choices[pin, output, edge] = plan.pick(delays)
                needed |= {(pin, side, way) for side, way in ways}
    return needed


def rows(measured, take, grid):
    width = len(grid.loads)
    return [[take(found) for found in measured[row * width:(row + 1) * width]] for row in range(len(grid.slews))]


def greatest(tables):
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


def model(work, grid):
    """The cell's Liberty entry from its sweeps, screens and operating points."""
    cell, vdd = work.logic, work.corner.vdd
    entry = liberty.CellModel(work.name, work.area, leakage=work.leakage)
    for pin in cell.inputs:
        charges = {edge: [found[0].input_charge for (side, way), found in work.screens[pin].items() if way == edge] for edge in (1, 0)}
        rise, fall = (abs(sum(charges[edge]) / len(charges[edge])) / vdd for edge in (1, 0))
        entry.inputs[pin] = (rise, fall)
    for output, function in cell.outputs.items():
        item = liberty.Output(function.text)
        for pin in cell.inputs:
            if (pin, output, 1) not in work.choices:
                continue
            default = liberty.Timing(pin, plan.sense(cell, pin, output))
            power = liberty.Power(pin)
            for edge in (1, 0):
                # the greatest of every side state, because the slowest by screening need not be the slowest everywhere
                tables = [work.sweeps[(pin, *way)] for way in plan.candidates(cell, pin, output, edge)]
                default.delay[edge] = greatest([rows(table, lambda found: found.delay[output], grid) for table in tables])
                default.slew[edge] = greatest([rows(table, lambda found: found.slew[output], grid) for table in tables])
                slowest, _ = work.choices[pin, output, edge]
                power.energy[edge] = rows(work.sweeps[(pin, *slowest)], lambda found: found.share(), grid)
            item.timing.append(default)
            item.power.append(power)
            sides = plan.dependent(cell, pin, output)
            if len(sides) > 1:
                # OpenSTA drops the unconditional group once a when holds, so each state carries both of its edges
                for side in sides:
                    timing = liberty.Timing(pin, plan.sense(cell, pin, output, [side]), side)
                    for edge in (1, 0):
                        swept = work.sweeps[pin, side, plan.input_edge(cell, pin, output, side, edge)]
                        timing.delay[edge] = rows(swept, lambda found: found.delay[output], grid)
                        timing.slew[edge] = rows(swept, lambda found: found.slew[output], grid)
                    item.timing.append(timing)
        entry.outputs[output] = item
    return entry


def characterise(corners, names, extracted, lef, build, jobs, grid=GRID, say=print):
    """{corner name: [CellModel]} and the runs made, spread over a pool of workers."""
    works = [prepare(corner, name, extracted, lef, build) for corner in corners for name in names]
    for corner in corners:
        folder = Path(build) / corner.name
        if folder.exists():
            shutil.rmtree(folder)
    runs, pending = [], {}
    began = time.monotonic()

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        def submit(run, done):
            runs.append(run)
            pending[pool.submit(spice.run, run.deck)] = (run, done)

        def arrived(work):
            # sweeps start from the operating points of the leakage run and reuse the screening runs
            work.waiting -= 1
            # a cell that missed an arc is left out of its corner's library, so it sweeps nothing
            if work.waiting or work.misses:
                return
            for name, side, way in sorted(choose(work), key=str):
                deck = sweep_deck(work, name, side, way, grid)
                if deck.transitions:
                    submit(Run(deck, "sweep"), swept(work, name, side, way))
                else:
                    work.sweeps[name, side, way] = full_sweep(work, name, side, way, grid)

        def screened(work, pin):
            def done(deck, values):
                read_screen(work, pin, deck, values)
                arrived(work)
            return done

        def swept(work, pin, side, way):
            def done(deck, values):
                figures = measured(work, deck, values)
                if not work.misses:
                    work.sweeps[pin, side, way] = full_sweep(work, pin, side, way, grid, deck, figures)
            return done

        def leaked(work):
            def done(deck, values):
                work.leakage = [(vector, measure.leakage(values, at)) for at, vector in enumerate(deck.states)]
                work.nodes = {state(vector): nodes for vector, nodes in zip(deck.states, spice.operating_points(deck))}
                arrived(work)
            return done

        for work in works:
            work.waiting = len(work.logic.inputs) + 1
            submit(Run(leakage_deck(work), "leakage"), leaked(work))
            for pin in work.logic.inputs:
                submit(Run(screen_deck(work, pin, grid), "screen"), screened(work, pin))
        try:
            while pending:
                finished, _ = wait(pending, return_when=FIRST_COMPLETED)
                for future in sorted(finished, key=lambda future: str(pending[future][0].deck.path)):
                    run, done = pending.pop(future)
                    values, run.seconds = future.result()
                    done(run.deck, values)
                    say(f"{run.seconds:6.1f} s  {run.deck.path.parent}")
        except BaseException:
            for future in pending:
                future.cancel()
            raise
    wall = time.monotonic() - began
    models = {corner.name: [model(work, grid) for work in works if work.corner is corner and not work.misses] for corner in corners}
    bound_loads(models, grid, say)
    return models, runs, wall, works


def slowest_slews(output, limit):
    """The greatest output slew (ns) at each load of the grid over every arc, edge and input slew of an output,
    and the count of table rows left out.

    A row whose slew is at the limit already at the least load passes its input's slew through, as a
    transmission-gate output does, and no load bounds it, so it is left out and left to max_transition.
    Where every row is such a row, all are kept.
    """
    rows = [row for timing in output.timing for table in timing.slew.values() for row in table]
    if not rows:
        return None, 0
    kept = [row for row in rows if row[0] < limit] or rows
    return [max(row[column] for row in kept) for column in range(len(rows[0]))], len(rows) - len(kept)


def load_bound(slews, loads, limit):
    """The least of the greatest load and the load at which the slews reach the limit, interpolated in load.

    Slews already at the limit at the least load give the least load, the smallest bound that the table can
    state, and the caller names the output.
    """
    if len(slews) != len(loads):
        raise CharacteriseError(f"{len(slews)} slews against {len(loads)} loads")
    if slews[0] >= limit:
        return loads[0]
    for column in range(1, len(loads)):
        if slews[column] >= limit:
            share = (limit - slews[column - 1]) / (slews[column] - slews[column - 1])
            return loads[column - 1] + share * (loads[column] - loads[column - 1])
    return loads[-1]


def bound_loads(models, grid, say):
    """Sets each output's max_capacitance at every corner from its slews at the slow corner.

    A cell that the slow library leaves out, or a run without the slow corner, takes the bound from the tables at
    hand and the build says so.
    """
    reference = {cell.name: cell for cell in models.get("slow", [])}
    for corner, cells in models.items():
        for cell in cells:
            source = reference.get(cell.name)
            if source is None:
                source = cell
                say(f"note: max_capacitance of {cell.name} at {corner} comes from its {corner} tables, because the slow "
                    f"library does not hold it")
            for pin, output in cell.outputs.items():
                slews, passed = slowest_slews(source.outputs[pin], grid.slews[-1])
                if passed:
                    say(f"note: max_capacitance of {cell.name} {pin} at {corner} leaves out {passed} table rows whose slew "
                        f"is {grid.slews[-1]:g} ns or more already at the least load")
                try:
                    output.max_capacitance = grid.loads[-1] if slews is None else load_bound(slews, grid.loads, grid.slews[-1])
                except CharacteriseError as error:
                    raise CharacteriseError(f"{cell.name} {pin}: {error}") from None
                if slews is not None and slews[0] >= grid.slews[-1]:
                    say(f"note: max_capacitance of {cell.name} {pin} at {corner} is the least load of the grid, "
                        f"{grid.loads[0]:g} pF, where its slowest slew is already {slews[0]:.4g} ns")
