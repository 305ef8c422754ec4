import argparse
import sys
from pathlib import Path

from ..cells import CELLS
from . import liberty, plan
from .conditions import CORNERS, jobs
from .library import characterise
from .spice import CharacteriseError


def summary(works, runs, wall, workers):
    """A plain-text account of the screening, the choices and the time that the runs took."""
    lines = [f"wall time {wall:.1f} s with {workers} workers; {len(runs)} ngspice runs, "
             f"{sum(len(run.deck.transitions) for run in runs)} transients"]
    for kind in ("leakage", "screen", "sweep"):
        chosen = [run for run in runs if run.kind == kind]
        lines.append(f"{kind}: {len(chosen)} runs, {sum(run.seconds for run in chosen):.1f} s of run time")
    for work in works:
        lines += [f"left out: {miss}" for miss in work.misses]
    for work in works:
        for (pin, output, edge), (slowest, fastest) in sorted(work.choices.items(), key=lambda item: str(item[0])):
            lines.append(f"{work.corner.name} {work.name} {pin}->{output} {plan.EDGES[edge]}:")
            for side, way in plan.candidates(work.logic, pin, output, edge):
                delays = " ".join(f"{measured.delay[output]:.4f}" for measured in work.screens[pin][side, way])
                mark = " slowest" * ((side, way) == slowest) + " fastest" * ((side, way) == fastest)
                lines.append(f"  {plan.when(side) or '-':12} {pin} {plan.EDGES[way]:4} delays {delays} ns{mark}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scaft.characterise")
    parser.add_argument("cells", nargs="*", help="default: every cell of the library")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: every corner")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--build", default="build/characterise")
    parser.add_argument("--out", help="default: build/lib, for the whole library only")
    args = parser.parse_args(argv)
    corners = [CORNERS[name] for name in args.corner or CORNERS]
    if unknown := [name for name in args.cells if name not in CELLS]:
        print(f"error: unknown cell {', '.join(unknown)}; the library has {', '.join(CELLS)}", file=sys.stderr)
        return 1
    # A library of some cells only must not take the place of the whole one that make verilog and publish read.
    if args.out is None:
        if set(args.cells or CELLS) != set(CELLS) or args.corner:
            print("error: a library of some cells or corners only is written with --out FOLDER, never to build/lib",
                  file=sys.stderr)
            return 1
        args.out = "build/lib"
    try:
        workers = jobs()
        models, runs, wall, works = characterise(corners, args.cells or CELLS, args.extracted, args.lef, args.build, workers)
    except (CharacteriseError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        path = Path(args.out) / f"{corner.stem}.lib"
        liberty.write(path, corner, models[corner.name])
        print(f"wrote {path}")
    # a cell that missed an arc is a property of the cell, which signoff fails unless signoff/pending lists it
    for work in works:
        if work.misses:
            print(f"left out of the {work.corner.name} library: {work.name}, {len(work.misses)} transitions missed")
            print("\n".join(f"  {miss}" for miss in work.misses[:5]))
    text = summary(works, runs, wall, workers)
    (Path(args.build) / "summary.txt").write_text(text)
    print(text.split("\n", 1)[0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
