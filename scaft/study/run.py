import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .. import cells
from .benches import DECKS, KINDS, Schedule
from .figures import FigureError, levels, timing, write_transitions
from .subjects import SubjectError, kit_netlist, subject

CORNERS = {"typ": ("tt", 3.3, 25), "slow": ("ss", 3.0, 125), "kit_typ": ("tt", 1.2, 25), "kit_slow": ("ss", 1.08, 125)}
FAILED = re.compile(r"^\s*(Error|ERROR|error:|Fatal)|Could not find|Mismatch of|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|Too (few|many) parameters", re.M)


class RunError(Exception):
    pass


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def definition(path, cell):
    """The .subckt of one cell, from a file that may hold many."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no netlist of {cell}")
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?", path.read_text(errors="replace"))
    if not found:
        raise RunError(f"{path}: no .subckt {cell}")
    return found[0]


def netlists(one, extracted=None):
    """The cells' netlists: those that signoff extract wrote into a folder, or else schematics and the kit's own."""
    texts = []
    for cell in one.needed:
        if extracted:
            path = Path(extracted) / f"{cell}.spice"
        else:
            path = cells.schematic_path(cell) if cell in cells.CELLS else kit_netlist()
        texts.append(definition(path, cell))
    return "".join(texts)


def simulate(folder, deck, netlist, corner="typ", temp=None):
    """Runs a deck in its own folder with the corner's models and the cells' netlists, and returns ngspice's log."""
    process, vdd, default = CORNERS[corner]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    title, _, body = deck.partition("\n")
    head = [title, *(f".lib {models / library} mos_{process}" for library in ("cornerMOShv.lib", "cornerMOSlv.lib")),
            f".temp {default if temp is None else temp}", f".param vdd={vdd}", ".include cells.spice"]
    (folder / "run.sp").write_text("\n".join(head) + "\n" + body)
    environment = os.environ | {"PDK_ROOT": str(kit_root().parent), "PDK": "ihp-sg13g2",
                                "SPICE_USERINIT_DIR": str(kit_root() / "libs.tech" / "ngspice")}
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=600)
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder}: ngspice had not finished after 10 minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode or (failed := FAILED.search(log)):
        raise RunError(f"{folder / 'run.log'}: ngspice failed: {failed[0].strip() if done.returncode == 0 else f'exit {done.returncode}'}")
    return log


def run(one, kind, folder, corner="typ", temp=None, extracted=None, schedule=Schedule(), netlist=None):
    """Runs one bench of a subject by hand, outside signoff, in its own folder, and works its figures.

    The cells come from the netlist text where one is given. Returns (figures, notes, transitions), with no
    transitions for a levels bench.
    """
    folder, vdd = Path(folder), CORNERS[corner][1]
    for stale in ("levels_waves.txt", "timing_waves.txt", "timing_transitions.csv"):
        (folder / stale).unlink(missing_ok=True)
    simulate(folder, DECKS[kind](one, schedule), netlists(one, extracted) if netlist is None else netlist, corner, temp)
    if kind == "levels":
        figures, notes = levels(one, folder, vdd)
        return figures, notes, []
    figures, notes, transitions = timing(one, folder, vdd)
    write_transitions(folder / "timing_transitions.csv", transitions)
    return figures, notes, transitions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scaft.study.run", description="runs a study bench outside signoff")
    parser.add_argument("kind", choices=KINDS)
    parser.add_argument("subject")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typ")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--extracted", default="build/extracted", help="folder of netlists from signoff extract, or ''")
    parser.add_argument("--folder", default="build/study/runs")
    args = parser.parse_args(argv)
    temp = CORNERS[args.corner][2] if args.temp is None else args.temp
    folder = Path(args.folder) / f"{args.subject}_{args.kind}_{args.corner}_{temp:g}"
    try:
        figures, notes, _ = run(subject(args.subject), args.kind, folder, args.corner, temp, args.extracted or None)
    except (RunError, FigureError, SubjectError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {'failed' if value is None else f'{value:.6g}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
