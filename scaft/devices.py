import argparse
import sys
from pathlib import Path

from . import cells, netlist

ALLOWED = ("sg13_hv_nmos", "sg13_hv_pmos")


def faults(name, schematic, extracted):
    """Lines that break the thick-oxide rule for one cell; empty when it holds."""
    found = []
    views = {}
    for view, path in (("schematic", schematic), ("extracted", extracted)):
        try:
            views[view] = netlist.subckt(path, name)
        except netlist.NetlistError as error:
            found.append(str(error))
            continue
        for device in views[view].devices:
            if device.model.lower() not in ALLOWED:
                found.append(f"{path}:{device.line}: {device.name} is {device.model}; only {' and '.join(ALLOWED)} may be used")
    if len(views) == 2 and views["schematic"].devices and not views["extracted"].devices:
        found.append(f"{extracted}: holds no device, and the schematic has {len(views['schematic'].devices)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scaft.devices")
    parser.add_argument("cells", nargs="*", help="default: every cell of the library")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the netlists that signoff extract writes")
    args = parser.parse_args(argv)
    names = args.cells or cells.CELLS
    found = []
    for name in names:
        if name not in cells.CELLS:
            found.append(f"unknown cell {name}")
            continue
        found += faults(name, cells.schematic_path(name), Path(args.extracted) / f"{name}.spice")
    for line in found:
        print(f"FAIL  {line}")
    print(f"device check: {len(names)} cells, {len(found)} faults")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
