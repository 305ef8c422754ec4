from . import tie

SITES = 3
DIODE_WIDTH, DRIVER_WIDTH = 1.0, 0.8


def draw(cell):
    tie.draw(cell, "L_LO", "hi", False, DIODE_WIDTH, DRIVER_WIDTH)
