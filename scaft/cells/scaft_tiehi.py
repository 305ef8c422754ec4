from . import tie

SITES = 3
DIODE_WIDTH, DRIVER_WIDTH = 0.5, 1.6


def draw(cell):
    tie.draw(cell, "L_HI", "lo", True, DIODE_WIDTH, DRIVER_WIDTH)
