import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .conditions import DELAY_SHARE, SLEW_HIGH, SLEW_LOW, pdk_root

RESULTS = "results.txt"
NODES = "nodes{at}.txt"
LOG = "ngspice.log"
DUT = "xdut"
LEAD = 0.05
SETTLE_NS, SETTLE_NS_PER_PF = 2.0, 150.0
# an output is settled when it moves by less than this share of VDD over the last fifth of its window
SETTLED_SHARE, SETTLED_PART = 0.01, 0.2
OPTIONS = "method=gear reltol=1e-4"
# Truncation error tolerances by the least load (pF) that takes them. A charge floor above the charge
# that the load swings lets its output's edges through too coarsely, so light loads keep finer floors.
TOLERANCES = ((0.0, "trtol=0.5 chgtol=3e-15"), (0.005, "trtol=0.5 chgtol=1e-14"), (0.025, "trtol=0.5 chgtol=3e-14"))
RESULT = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
NODE = re.compile(r"^(\S+) = (\S+)$")
STEPPING = re.compile(r"\s*Warning: (dynamic gmin|true gmin|gmin|source) stepping failed\s*$", re.I)
TROUBLE = re.compile(r"error|fatal|failed|aborted|timestep too small|singular|cannot|can't|not found|no such|unknown", re.I)


class CharacteriseError(Exception):
    pass


def tolerances(load):
    """The truncation error tolerances of a transition into this load (pF)."""
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not math.isfinite(load) or load < 0:
        raise CharacteriseError(f"a load of {load!r} pF has no tolerances")
    return [options for least, options in TOLERANCES if load >= least][-1]


@dataclass(frozen=True)
class Transition:
    """One input edge with the other inputs held, at one slew (ns) and load (pF) on every output."""
    pin: str
    edge: int
    side: tuple
    slew: float
    load: float
    moved: tuple = ()

    @property
    def ramp(self):
        return self.slew / (SLEW_HIGH - SLEW_LOW)

    @property
    def start(self):
        return LEAD

    @property
    def middle(self):
        return LEAD + self.ramp * DELAY_SHARE

    @property
    def stop(self):
        return LEAD + self.ramp + SETTLE_NS + SETTLE_NS_PER_PF * self.load

    @property
    def end(self):
        """Where the settled levels and currents are read, one step short of the stop."""
        return self.stop - self.step

    @property
    def settling(self):
        """Where the part of the window begins over which a settled output may move by less than SETTLED_SHARE."""
        return self.end - SETTLED_PART * (self.end - self.start)

    @property
    def step(self):
        # The truncation error control sets every step; a run with a twentieth of the window left every result as it was.
        return self.stop / 50


@dataclass
class Deck:
    """An ngspice run: one cell at one corner, a list of transitions or operating points, and what it reads back."""
    folder: Path
    title: str
    cell: str
    netlist: Path
    ports: tuple
    inputs: tuple
    outputs: tuple
    corner: object
    transitions: list = field(default_factory=list)
    states: list = field(default_factory=list)
    nodeset: dict = field(default_factory=dict)

    @property
    def path(self):
        return self.folder / "deck.sp"

    def node(self, port):
        return port.lower()

    def source(self, pin):
        return f"vin_{pin.lower()}"

    def load(self, pin):
        return f"cload_{pin.lower()}"

    def head(self):
        vdd = self.corner.vdd
        lines = [f"* {self.title}",
                 f".lib {self.corner.models} {self.corner.section}",
                 f".include {self.netlist.resolve()}",
                 f".temp {self.corner.temp:g}",
                 f".option {OPTIONS}",
                 f"{DUT} {' '.join(self.node(port) for port in self.ports)} {self.cell}",
                 f"vvdd {self.node('VDD')} 0 {vdd:g}",
                 f"vvss {self.node('VSS')} 0 0"]
        lines += [f"{self.source(pin)} {self.node(pin)} 0 pwl(0 0 1 0)" for pin in self.inputs]
        lines += [f"{self.load(pin)} {self.node(pin)} 0 1f" for pin in self.outputs]
        if self.nodeset:
            lines.append(".nodeset " + " ".join(f"v({name})={volts:.9g}" for name, volts in self.nodeset.items()))
        return lines

    def text(self):
        lines = self.head() + [".control", "set num_threads=1"]
        if self.transitions:
            lines.append("save all " + " ".join(f"@{self.load(pin)}[i]" for pin in self.outputs))
        for at, transition in enumerate(self.transitions):
            lines += self.transition_lines(at, transition)
        for at, vector in enumerate(self.states):
            lines += self.state_lines(at, vector)
        return "\n".join(lines + ["quit", ".endc", ".end", ""])

    def transition_lines(self, at, transition):
        vdd, t = self.corner.vdd, transition
        lines = []
        for pin in self.inputs:
            if pin == t.pin:
                low, high = (0, vdd) if t.edge else (vdd, 0)
                points = [0, low, t.start * 1e-9, low, (t.start + t.ramp) * 1e-9, high, 1e-6, high]
            else:
                level = dict(t.side)[pin] * vdd
                points = [0, level, 1e-6, level]
            lines.append(f"alter @{self.source(pin)}[pwl] = [ {' '.join(f'{value:.6g}' for value in points)} ]")
        lines += [f"alter {self.load(pin)} = {t.load * 1e-12:.6g}" for pin in self.outputs]
        lines.append(f"option {tolerances(t.load)}")
        lines.append(f"tran {t.step * 1e-9:.6g} {t.stop * 1e-9:.6g} 0 {t.step * 1e-9:.6g}")
        span = f"from={t.start * 1e-9:.6g} to={t.end * 1e-9:.6g}"
        names = []
        tail = f"from={t.settling * 1e-9:.6g} to={t.end * 1e-9:.6g}"
        for pin, edge in t.moved:
            node, way = self.node(pin), "rise" if edge else "fall"
            first, second = (SLEW_LOW, SLEW_HIGH) if edge else (SLEW_HIGH, SLEW_LOW)
            lines += [f"meas tran v{at}_{node} find v({node}) at={t.end * 1e-9:.6g}",
                      f"meas tran l{at}_{node} integ @{self.load(pin)}[i] {span}",
                      f"meas tran a{at}_{node} max v({node}) {span}",
                      f"meas tran b{at}_{node} min v({node}) {span}",
                      f"meas tran h{at}_{node} max v({node}) {tail}",
                      f"meas tran m{at}_{node} min v({node}) {tail}"]
            names += [f"{kind}{at}_{node}" for kind in "vlabhm"]
            # An output that never spans both slew thresholds is a property of the cell, not a failed run, so its
            # delay and slew are measured only where they exist and the flag says which.
            measured = [f"meas tran d{at}_{node} trig at={t.middle * 1e-9:.6g} targ v({node}) val={DELAY_SHARE * vdd:.6g} {way}=last",
                        f"meas tran s{at}_{node} trig v({node}) val={first * vdd:.6g} {way}=last targ v({node}) "
                        f"val={second * vdd:.6g} {way}=last"]
            lines += [f"if a{at}_{node} ge {SLEW_HIGH * vdd:.6g} and b{at}_{node} le {SLEW_LOW * vdd:.6g}", *measured,
                      f"print d{at}_{node} >> {RESULTS}", f"print s{at}_{node} >> {RESULTS}", f"let c{at}_{node} = 1",
                      "else", f"let c{at}_{node} = 0", "end"]
            names.append(f"c{at}_{node}")
        for source in ("vvdd", "vvss", self.source(t.pin)):
            lines += [f"meas tran q{at}_{source} integ i({source}) {span}",
                      f"meas tran i{at}_{source} find i({source}) at={t.end * 1e-9:.6g}"]
            names += [f"q{at}_{source}", f"i{at}_{source}"]
        lines += [f"print {name} >> {RESULTS}" for name in names]
        return lines + ["destroy all"]

    def state_lines(self, at, vector):
        lines = [f"alter @{self.source(pin)}[pwl] = [ 0 {level * self.corner.vdd:.6g} 1e-06 {level * self.corner.vdd:.6g} ]"
                 for pin, level in vector.items()]
        sources = ["vvdd", *(self.source(pin) for pin in vector)]
        power = " + ".join(f"(-v({self.node(port)}) * i({source}))" for port, source in zip(("VDD", *vector), sources))
        return lines + ["op", f"let p{at} = {power}", f"print p{at} >> {RESULTS}", f"print all > {NODES.format(at=at)}", "destroy all"]

    def expected(self):
        """The names that every run prints; the delay and slew of an output come only where its flag is 1."""
        names = []
        for at, transition in enumerate(self.transitions):
            for pin, _ in transition.moved:
                names += [f"{kind}{at}_{self.node(pin)}" for kind in "vlabhmc"]
            for source in ("vvdd", "vvss", self.source(transition.pin)):
                names += [f"q{at}_{source}", f"i{at}_{source}"]
        names += [f"p{at}" for at in range(len(self.states))]
        return names


def crossings(expected):
    """{flag: (delay, slew)} of the measures that a flag of 1 among the expected names calls for."""
    return {name: (f"d{name[1:]}", f"s{name[1:]}") for name in expected if name.startswith("c")}


def read_results(text, expected, where):
    """{name: value} from the lines that ngspice printed; any stray, repeated, garbled or missing line is an error.

    A flag (c...) must be 0 or 1; with 1 the delay and slew that it guards must be there, and with 0 they must not.
    """
    flags = crossings(expected)
    guarded = {name for pair in flags.values() for name in pair}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise CharacteriseError(f"{where}: line {number} of {RESULTS} cannot be read: {line.strip()[:80]!r}")
        name, word = match.groups()
        if name not in expected and name not in guarded:
            raise CharacteriseError(f"{where}: {RESULTS} holds {name}, which the deck does not measure")
        if name in found:
            raise CharacteriseError(f"{where}: {RESULTS} holds {name} twice")
        try:
            value = float(word)
        except ValueError:
            raise CharacteriseError(f"{where}: {name} is {word!r}, which is not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{where}: {name} is {word}")
        found[name] = value
    wanted = list(expected)
    for flag, pair in flags.items():
        if flag not in found:
            continue
        if found[flag] not in (0.0, 1.0):
            raise CharacteriseError(f"{where}: {flag} is {found[flag]:g}, neither 0 nor 1")
        if found[flag]:
            wanted += pair
        elif stray := [name for name in pair if name in found]:
            raise CharacteriseError(f"{where}: {RESULTS} holds {', '.join(stray)}, which {flag} = 0 leaves out")
    if missing := [name for name in wanted if name not in found]:
        raise CharacteriseError(f"{where}: ngspice gave no value for {', '.join(missing[:4])}"
                                + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return found


def read_nodes(text, outputs, where):
    """{node: volts} of an operating point's 'print all', for the outputs and the nets inside the cell.

    Branch currents, the devices' own internal nodes and vectors of the deck are left out.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = NODE.match(line.strip())
        if not match:
            raise CharacteriseError(f"{where}: line {number} cannot be read: {line.strip()[:80]!r}")
        name, word = match.groups()
        if name not in outputs and not (name.startswith(f"{DUT}.") and "#" not in name):
            continue
        if name in found:
            raise CharacteriseError(f"{where}: holds {name} twice")
        try:
            volts = float(word)
        except ValueError:
            raise CharacteriseError(f"{where}: {name} is {word!r}, which is not a number") from None
        if not math.isfinite(volts):
            raise CharacteriseError(f"{where}: {name} is {word}")
        found[name] = volts
    if missing := [name for name in outputs if name not in found]:
        raise CharacteriseError(f"{where}: holds no voltage of {', '.join(missing)}")
    return found


def operating_points(deck):
    """{node: volts} of the outputs and inner nets, for each input state of a deck that ran."""
    outputs = [deck.node(pin) for pin in deck.outputs]
    found = []
    for at in range(len(deck.states)):
        path = deck.folder / NODES.format(at=at)
        if not path.is_file():
            raise CharacteriseError(f"{deck.path}: ngspice wrote no {path.name}")
        found.append(read_nodes(path.read_text(errors="replace"), outputs, path))
    return found


def check_log(text, where):
    lines = text.splitlines()
    for at, line in enumerate(lines):
        if not TROUBLE.search(line) or line.lstrip().startswith("Note:"):
            continue
        # One failed convergence aid is harmless where the next one completes.
        if STEPPING.match(line) and any(re.search(r"stepping completed|finished successfully", later) for later in lines[at + 1:at + 4]):
            continue
        raise CharacteriseError(f"{where}: ngspice says {line.strip()[:160]!r}")


def spiceinit():
    path = Path(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not path.is_file():
        raise CharacteriseError(f"{path}: the kit's ngspice start-up file is missing")
    return path


def run(deck):
    """{name: value} of one deck, run in its own folder. Returns the values and the wall time in seconds."""
    for needed in (deck.netlist, deck.corner.models):
        if not Path(needed).is_file():
            raise CharacteriseError(f"{deck.path}: {needed} is missing")
    if shutil.which("ngspice") is None:
        raise CharacteriseError(f"{deck.path}: ngspice is not on the PATH")
    if deck.folder.exists():
        shutil.rmtree(deck.folder)
    deck.folder.mkdir(parents=True)
    shutil.copy(spiceinit(), deck.folder / ".spiceinit")
    deck.path.write_text(deck.text())
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment |= {"PDK_ROOT": pdk_root(), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    began = time.monotonic()
    with open(deck.folder / LOG, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.path.name], cwd=deck.folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - began
    text = (deck.folder / LOG).read_text(errors="replace")
    if done.returncode != 0:
        raise CharacteriseError(f"{deck.path}: ngspice ended with status {done.returncode}; see {deck.folder / LOG}")
    check_log(text, deck.path)
    results = deck.folder / RESULTS
    if not results.is_file():
        raise CharacteriseError(f"{deck.path}: ngspice wrote no {RESULTS}")
    return read_results(results.read_text(errors="replace"), deck.expected(), deck.path), seconds
