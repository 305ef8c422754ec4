import argparse
import sys
from pathlib import Path

from . import cells, lef
from .draw import DrawError
from .netlist import NetlistError
from .rules import RuleError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scaft.build")
    parser.add_argument("view", choices=["gds", "lef"])
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    names = args.cells or cells.CELLS
    out = Path(args.out)
    try:
        for name in names:
            cell = cells.make(name)
            if args.view == "gds":
                cell.write_gds(out / "gds" / f"{name}.gds")
            else:
                lef.write(cell, out / "lef" / f"{name}.lef")
        if args.view == "lef":
            lef.write_site(out / "lef" / "scaft_hv_site.lef")
    except (DrawError, NetlistError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.view} of {len(names)} cells to {out / args.view}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
