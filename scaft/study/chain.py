import argparse
import csv
import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..characterise import liberty
from ..characterise.conditions import CORNERS
from ..sta import StaError
from ..sta import run as sta_run
from .benches import STAGES, ChainSchedule, chain_columns, chain_instances
from .figures import FigureError, check_netlists, crossings, echoed, greatest, once, read_supply, read_waves, real
from .subjects import ROOT, SubjectError, cell_ports, subject

EDGES = ("rise", "fall")
LIBRARIES = ROOT / "lib"
STA_SECONDS = 120
LAST = f"co{STAGES - 1}"


@dataclass(frozen=True)
class Point:
    """The temperature and supply at which a figure holds."""
    temp: float
    vdd: float

    def same(self, other):
        return math.isclose(self.temp, other.temp, abs_tol=1e-6) and math.isclose(self.vdd, other.vdd, abs_tol=1e-6)

    def __str__(self):
        return f"{self.vdd:g} V and {self.temp:g} C"


@dataclass
class Carry:
    """A chain's CI0-to-CO7 delay and CO7 slew by edge, and each carry's arrival after CI0 and its slew, in seconds.

    A value of None could not be measured, and void says why.
    """
    point: Point
    delay: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)
    arrivals: dict = field(default_factory=dict)
    slews: dict = field(default_factory=dict)
    void: list = field(default_factory=list)

    @property
    def worst(self):
        """(edge, delay) of the slower edge, or None for a void run."""
        if self.void:
            return None
        return greatest({edge: self.delay[edge] for edge in EDGES})


# what ngspice wrote

def read_schedule(found, log):
    number, words = once(found, "sequence", log)
    where = f"{log}:{number}"
    if len(words) != 8 or words[0::2] != ["first_ns", "step_ns", "ramp_ps", "stages"]:
        raise FigureError(f"{where}: the sequence line is garbled")
    first, step, ramp, stages = (real(word, where) for word in words[1::2])
    if stages != STAGES:
        raise FigureError(f"{where}: the deck's chain has {stages:g} stages, not {STAGES}")
    if first <= 0 or not 0 < ramp / 1000 < step:
        raise FigureError(f"{where}: the first edge or the ramp does not fit the step")
    return ChainSchedule(first, step, ramp)


def slew(time, values, supply, rising, start, stop):
    """20 to 80 % of the supply between the last crossings in the sense, or None where the output does not span them."""
    shares = (0.2, 0.8) if rising else (0.8, 0.2)
    first, second = ([when for when, sense in crossings(time, values, share * supply, start, stop) if sense == rising]
                     for share in shares)
    if not first or not second or second[-1] <= first[-1]:
        return None
    return second[-1] - first[-1]


def measure(one, folder, temp, vdd=None):
    """The chain's figures from the run in the folder, made at the temperature given."""
    check_netlists(folder, one.needed)
    log = folder / "run.log"
    found = echoed(log, "chain")
    supply = read_supply(found, log, vdd)
    schedule = read_schedule(found, log)
    waves = read_waves(folder / "chain_waves.txt", chain_columns())
    time = waves["time"]
    if time[-1] < schedule.end_ns * 1e-9 * (1 - 1e-9):
        raise FigureError(f"{folder / 'chain_waves.txt'}: the transient stops at {time[-1]:.4g} s, before the second step ends")

    made = Carry(Point(temp, supply))
    half = supply / 2
    for k, edge in enumerate(EDGES, 1):
        rising = edge == "rise"
        start, stop = schedule.edge_ns(k) * 1e-9, (schedule.edge_ns(k) + schedule.step_ns) * 1e-9
        said = f"CI0 {'rising' if rising else 'falling'}"
        made.arrivals[edge], made.slews[edge] = [], []
        carry_in = [when for when, sense in crossings(time, waves["v(ci0)"], half, start, stop) if sense == rising]
        if not carry_in:
            made.void.append(f"CI0 did not cross half the supply in its {edge} step")
            continue
        for bit in range(STAGES):
            # with A != B in every bit, each CO follows CI0 and each S is its complement
            for net, high in ((f"co{bit}", rising), (f"s{bit}", not rising)):
                level = float(np.interp(stop, time, waves[f"v({net})"]))
                if (level >= half) != high:
                    made.void.append(f"{net.upper()} ends at {level:.3g} V after {said}")
            values = waves[f"v(co{bit})"]
            edges = [when for when, sense in crossings(time, values, half, start, stop) if sense == rising]
            if not edges or edges[-1] <= carry_in[0]:
                made.void.append(f"CO{bit} did not follow {said}")
                made.arrivals[edge].append(None)
            else:
                made.arrivals[edge].append(edges[-1] - carry_in[0])
            made.slews[edge].append(slew(time, values, supply, rising, start, stop))
        made.delay[edge], made.slew[edge] = made.arrivals[edge][-1], made.slews[edge][-1]
    return made


# OpenSTA on the chain's Liberty

def verilog(one):
    """The bench's chain as a netlist for OpenSTA: the same instances and nets, with the loads' outputs open."""
    module = f"{one.name}_chain"
    operands = [f"{pin}{bit}" for bit in range(STAGES) for pin in ("a", "b")]
    wires = ["ci0", *(f"co{bit}" for bit in range(STAGES - 1)), *(f"s{bit}" for bit in range(STAGES))]
    lines = [f"// written by python -m scaft.study.chain from the carry-chain bench of {one.cell}",
             f"module {module} (in_ci, {', '.join(operands)}, {LAST});", f"  input in_ci, {', '.join(operands)};",
             f"  output {LAST};", f"  wire {', '.join(wires)};"]
    for part in chain_instances(one):
        pins = [f".{port}({'' if part.nets[port].startswith('load_') else part.nets[port]})"
                for port in cell_ports(part.cell) if port not in ("VDD", "VSS")]
        lines.append(f"  {part.cell} {part.name} ({', '.join(pins)});")
    return "\n".join(lines + ["endmodule", ""])


def conditions(path):
    """(Point, the input slew in ns of an ideal ramp of 1 ns) of a Liberty file, from its header."""
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise FigureError(str(error)) from None
    words = library.attributes
    where = f"{path}"
    if words.get("time_unit") != "1ns":
        raise FigureError(f"{where}: the time unit is {words.get('time_unit')}, not 1ns")
    if "nom_temperature" not in words or "nom_voltage" not in words:
        raise FigureError(f"{where}: no nom_temperature or nom_voltage")
    point = Point(real(words["nom_temperature"], where), real(words["nom_voltage"], where))
    shares = {}
    for edge in EDGES:
        names = [f"slew_{end}_threshold_pct_{edge}" for end in ("lower", "upper")]
        if missing := [name for name in names if name not in words]:
            raise FigureError(f"{where}: no {', '.join(missing)}")
        low, high = (real(words[name], where) for name in names)
        shares[edge] = (high - low) / 100
    if len(set(shares.values())) != 1 or real(words.get("slew_derate_from_library", "1"), where) != 1:
        raise FigureError(f"{where}: the slew thresholds differ by edge or are derated")
    return point, shares["rise"]


def script(one, library, slew_ns):
    lines = ["set_cmd_units -time ns -capacitance pF", f"read_liberty {library}", "read_verilog chain.v",
             f"link_design {one.name}_chain", f"set_input_transition {slew_ns:.6g} [get_ports in_ci]",
             "set_input_delay 0 [get_ports in_ci]"]
    # OpenSTA takes each pin's slew as the greatest over every arc into it, arrival or not; the operands are held,
    # so their arcs are cut, or they would lend CO the slew of an A or B edge that the bench never makes
    adders = " ".join(f"x{bit}" for bit in range(STAGES))
    lines += [f"set_disable_timing -from {pin} -to CO [get_cells {{{adders}}}]" for pin in ("A", "B")]
    for edge in EDGES:
        lines.append(f"report_checks -unconstrained -path_delay max -{edge}_from [get_ports in_ci] -{edge}_to [get_ports {LAST}] "
                     f"-format json -fields {{input_pin slew}} > chain_sta_{edge}.json")
    return "\n".join(lines) + "\n"


def read_path(path):
    """{pin: (arrival, slew)} of the one path that OpenSTA wrote in a JSON report."""
    if not path.is_file():
        raise FigureError(f"{path}: OpenSTA wrote no path")
    try:
        checks = json.loads(path.read_text())["checks"]
        if len(checks) != 1:
            raise FigureError(f"{path}: {len(checks)} paths, not one")
        return {step["pin"]: (float(step["arrival"]), float(step["slew"])) for step in checks[0]["source_path"]}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FigureError(f"{path}: the path is garbled ({error})") from None


def sta(one, library, folder, ramp_ps):
    """The chain's arrivals from OpenSTA on a Liberty file, at the Liberty's own temperature and supply."""
    library = Path(library)
    if not library.is_file():
        raise FigureError(f"{library}: no such Liberty file")
    point, share = conditions(library)
    (folder / "chain.v").write_text(verilog(one))
    (folder / "chain_sta.tcl").write_text(script(one, library.resolve(), share * ramp_ps / 1000))
    for edge in EDGES:
        (folder / f"chain_sta_{edge}.json").unlink(missing_ok=True)
    try:
        sta_run(folder, "chain_sta.tcl", STA_SECONDS)
    except StaError as error:
        raise FigureError(str(error)) from None

    made = Carry(point)
    for edge in EDGES:
        pins = read_path(folder / f"chain_sta_{edge}.json")
        wanted = ["x0/CI", *(f"x{bit}/CO" for bit in range(STAGES))]
        if missing := [pin for pin in wanted if pin not in pins]:
            raise FigureError(f"{folder / f'chain_sta_{edge}.json'}: the path does not pass {', '.join(missing)}")
        start = pins["x0/CI"][0]
        made.arrivals[edge] = [pins[f"x{bit}/CO"][0] - start for bit in range(STAGES)]
        made.slews[edge] = [pins[f"x{bit}/CO"][1] for bit in range(STAGES)]
        made.delay[edge], made.slew[edge] = made.arrivals[edge][-1], made.slews[edge][-1]
        if not all(later > earlier for earlier, later in zip([0, *made.arrivals[edge]], made.arrivals[edge])):
            raise FigureError(f"{folder / f'chain_sta_{edge}.json'}: the carries do not arrive one after another")
    return made


def ratios(measured, timed):
    """chain_ratio, the slower edge in ngspice over the slower in OpenSTA, and each edge's own ratio."""
    if not measured.point.same(timed.point):
        raise FigureError(f"the chain ran at {measured.point} and the Liberty is at {timed.point}: "
                          "a ratio of the two would mix corners")
    if measured.void:
        return dict.fromkeys(("chain_ratio", "chain_ratio_rise", "chain_ratio_fall"))
    found = {"chain_ratio": measured.worst[1] / timed.worst[1]}
    return found | {f"chain_ratio_{edge}": measured.delay[edge] / timed.delay[edge] for edge in EDGES}


def own_point(corner, temp, vdd):
    """The library's corner where the run's temperature and supply are that corner's own, or else None."""
    if corner not in CORNERS:
        raise FigureError(f"the corner {corner!r} has no Liberty; the library's corners are {', '.join(CORNERS)}")
    own = CORNERS[corner]
    return own if Point(own.temp, own.vdd).same(Point(temp, vdd)) else None


# figures

def picoseconds(value):
    return None if value is None else value * 1e12


def figures(measured, timed=None):
    found = {"chain_ps": None if measured.void else picoseconds(measured.worst[1])}
    for edge in EDGES:
        found[f"chain_{edge}_ps"] = None if measured.void else picoseconds(measured.delay[edge])
        found[f"chain_{edge}_slew_ps"] = None if measured.void else picoseconds(measured.slew[edge])
    if timed is not None:
        found["chain_sta_ps"] = picoseconds(timed.worst[1])
        for edge in EDGES:
            found[f"chain_sta_{edge}_ps"] = picoseconds(timed.delay[edge])
            found[f"chain_sta_{edge}_slew_ps"] = picoseconds(timed.slew[edge])
        found |= ratios(measured, timed)
    return found


def write_stages(path, measured, timed=None):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["carry", "edge", "arrival_ps", "slew_ps", "sta_arrival_ps", "sta_slew_ps"])
        for edge in EDGES:
            for bit in range(len(measured.arrivals.get(edge, []))):
                row = [measured.arrivals[edge][bit], measured.slews[edge][bit]]
                row += [timed.arrivals[edge][bit], timed.slews[edge][bit]] if timed else [None, None]
                table.writerow([f"CO{bit}", edge, *("" if value is None else f"{value * 1e12:.6g}" for value in row)])


def work(name, folder, corner, temp, vdd=None, library=None):
    """(figures, notes) of a chain run; the ratio is taken only where the run's corner is the Liberty's own point."""
    one = subject(name)
    measured = measure(one, folder, temp, vdd)
    own = own_point(corner, temp, measured.point.vdd)
    notes = [f"chain run void: {measured.void[0]}"] + [f"and {len(measured.void) - 1} more"] * (len(measured.void) > 1) \
        if measured.void else [f"worst chain edge: {measured.worst[0]}"]
    timed = None
    if library is not None or own is not None:
        timed = sta(one, library or LIBRARIES / f"{own.stem}.lib", folder, read_ramp(folder))
    else:
        notes.append(f"no chain_ratio at {corner} {measured.point}: the {corner} Liberty is at "
                     f"{CORNERS[corner].vdd:g} V and {CORNERS[corner].temp:g} C")
    found = figures(measured, timed)
    write_stages(folder / "chain_stages.csv", measured, timed)
    return found, notes


def read_ramp(folder):
    log = folder / "run.log"
    return read_schedule(echoed(log, "chain"), log).ramp_ps


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scaft.study.chain")
    parser.add_argument("subject")
    parser.add_argument("--folder", help="the run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="the run's corner (default: $SIGNOFF_CORNER)")
    parser.add_argument("--temp", help="the run's temperature (default: $SIGNOFF_TEMP)")
    parser.add_argument("--liberty", help="take the ratio on this Liberty file, whose temperature and supply must be the run's")
    args = parser.parse_args(argv)
    folder, corner = args.folder or os.environ.get("SIGNOFF_DIR"), args.corner or os.environ.get("SIGNOFF_CORNER")
    temp, vdd = args.temp or os.environ.get("SIGNOFF_TEMP"), os.environ.get("SIGNOFF_VDD")
    try:
        if not folder or not corner or temp is None:
            raise FigureError("no run folder, corner or temperature: give them or set SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_TEMP")
        found, notes = work(args.subject, Path(folder), corner, real(temp, "the temperature"),
                            None if vdd is None else real(vdd, "SIGNOFF_VDD"), args.liberty)
    except (FigureError, SubjectError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in found.items():
        print(f"{name} = {'failed' if value is None else f'{value:.6g}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
