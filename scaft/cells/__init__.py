import importlib
from pathlib import Path

from .. import netlist, template
from ..draw import Cell, DrawError
from ..rules import Rules

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = ["scaft_inv_1", "scaft_tap_1", "scaft_fa_ccmos_1", "scaft_buf_1", "scaft_tiehi", "scaft_tielo",
         "scaft_fill_1", "scaft_fill_2", "scaft_fill_4", "scaft_xor2_1", "scaft_xnor2_1", "scaft_fa_cpl_1",
         "scaft_fa_xorxnor_1"]


def schematic_path(name):
    return ROOT / "cells" / f"{name}.spice"


def draw(name, rules=None):
    """The drawn cell, not yet held to its schematic. A routed cell is as wide as its placement needs."""
    if name not in CELLS:
        raise DrawError(f"unknown cell {name}; the library has {', '.join(CELLS)}")
    module = importlib.import_module(f"{__name__}.{name}")
    rules = rules or Rules()
    try:
        row = template.build(rules)
    except ValueError as error:
        raise DrawError(f"{name}: {error}") from None
    count = module.sites(rules, row) if hasattr(module, "sites") else module.SITES
    cell = Cell(name, count, rules)
    module.draw(cell)
    return cell


def make(name, rules=None):
    """The drawn cell, after its devices have been held to the schematic's."""
    cell = draw(name, rules)
    compare(cell, netlist.subckt(schematic_path(name), name))
    return cell


def compare(cell, wanted):
    """Each schematic device is drawn once, under its own name, with its kind, nets and size."""
    drawn = {}
    for gate in cell.gates:
        if gate.device in drawn:
            raise DrawError(f"{cell.name}: the layout draws {gate.device} twice")
        drawn[gate.device] = gate
    devices = {device.name: device for device in wanted.devices}
    if missing := sorted(set(devices) - set(drawn)):
        raise DrawError(f"{cell.name}: the schematic has {', '.join(missing)}, which the layout code does not draw")
    if extra := sorted(set(drawn) - set(devices)):
        raise DrawError(f"{cell.name}: the layout code draws {', '.join(extra)}, which the schematic does not have")
    for name, device in devices.items():
        gate = drawn[name]
        drain, gate_net, source, _ = device.nets
        if device.model != gate.model:
            raise DrawError(f"{cell.name}: {name} is {device.model} in the schematic and {gate.model} in the layout code")
        if gate.gate != gate_net:
            raise DrawError(f"{cell.name}: {name} has gate {gate_net} in the schematic and {gate.gate or 'no net'} in the layout code")
        if sorted(gate.terminals) != sorted((drain, source)):
            raise DrawError(f"{cell.name}: {name} joins {drain} and {source} in the schematic and {' and '.join(gate.terminals)} in the layout code")
        if abs(gate.width - device.width_um) > 1e-6 or abs(gate.length - device.length_um) > 1e-6:
            raise DrawError(f"{cell.name}: {name} is {device.width_um:g}/{device.length_um:g} um in the schematic "
                            f"and {gate.width:g}/{gate.length:g} um in the layout code")
