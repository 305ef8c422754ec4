from . import xor

SITES = 14
INVERTER_NMOS, INVERTER_PMOS = 0.6, 0.6
GATE_NMOS, GATE_PMOS = 0.6, 1.6
# B drives the first column by a bridge and bn the third, A crosses to the second and an takes the fourth
LEFT = xor.Inverter("B", "bn", "XNIB", "XPIB")
RIGHT = xor.Inverter("A", "an", "XNIA", "XPIA")
COLUMNS = (("XN1", "XP1", "B"), ("XN2", "XP2", "A"), ("XN3", "XP3", "bn"), ("XN4", "XP4", "an"))


def draw(cell):
    xor.draw(cell, (INVERTER_NMOS, INVERTER_PMOS, GATE_NMOS, GATE_PMOS), LEFT, RIGHT, COLUMNS)
