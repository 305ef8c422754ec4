from . import xor

SITES = 14
INVERTER_NMOS, INVERTER_PMOS = 0.6, 0.9
GATE_NMOS, GATE_PMOS = 0.6, 1.6
# A drives the first column by a bridge and an the third, bn crosses to the second and B takes the fourth
LEFT = xor.Inverter("A", "an", "XNIA", "XPIA")
RIGHT = xor.Inverter("B", "bn", "XNIB", "XPIB")
COLUMNS = (("XN1", "XP1", "A"), ("XN2", "XP2", "bn"), ("XN3", "XP3", "an"), ("XN4", "XP4", "B"))


def draw(cell):
    xor.draw(cell, (INVERTER_NMOS, INVERTER_PMOS, GATE_NMOS, GATE_PMOS), LEFT, RIGHT, COLUMNS)
