import argparse
import sys
from pathlib import Path

from . import cells, lef
from .draw import DrawError
from .draw.layers import LayerError
from .netlist import NetlistError
from .rules import RuleError

SUFFIX = {"gds": ".gds", "lef": ".lef"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scaft.build")
    parser.add_argument("view", choices=sorted(SUFFIX))
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    names = args.cells or cells.CELLS
    folder = Path(args.out) / args.view
    if unknown := [name for name in names if name not in cells.CELLS]:
        print(f"error: unknown cell {', '.join(unknown)}; the library has {', '.join(cells.CELLS)}", file=sys.stderr)
        return 1

    # Every cell is drawn and held to its schematic before any file is written. A failure removes the
    # views of every cell named, so that no later step takes a mix of two builds as one.
    try:
        drawn = [cells.make(name) for name in names]
        for cell in drawn:
            if args.view == "gds":
                cell.write_gds(folder / f"{cell.name}.gds")
            else:
                lef.write(cell, folder / f"{cell.name}.lef")
        if args.view == "lef":
            lef.write_site(folder / "scaft_hv_site.lef")
    except (DrawError, NetlistError, RuleError, LayerError, OSError) as error:
        for name in names:
            (folder / f"{name}{SUFFIX[args.view]}").unlink(missing_ok=True)
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.view} of {len(names)} cells to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
