from ..draw import router
from ..draw.router import Placement, Strip

XOR_NMOS = 0.2
XOR_PMOS = 1.6
XNOR_PMOS = 0.4
XNOR_NMOS = 0.8
PAIR_PMOS = 1.6
OUTPUT_NMOS = 0.3
OUTPUT_PMOS = 0.8
# the vertical tracks that may carry Metal2, and the rounds of negotiated routing
ROUNDS = 60
METAL2_TRACKS = 12

GATES = {
    "XM1": "A", "XM2": "A", "XM3": "B", "XM4": "A", "XM5": "A", "XM6": "B", "XM7": "x", "XM8": "xn",
    "XM9": "x", "XM10": "xn", "XM11": "x", "XM12": "xn", "XM13": "xn", "XM14": "x", "XM15": "CI", "XM16": "CI",
}
PROBED = ("x", "xn")


def placement():
    """The XOR and XNOR share the gate columns of A and B, and the carry and sum gates run under their PMOS
    with the same diffusion nets, so that A, CO, CI and S each lie on one track in both bands."""
    nmos = (
        Strip("nmos", ("VSS", "XM2", "x"), XOR_NMOS),
        Strip("nmos", ("B", "XM4", "xn", "XM6", "A"), XNOR_NMOS),
        Strip("nmos", ("A", "XM12", "CO", "XM9", "CI", "XM13", "S", "XM16", "xn"), OUTPUT_NMOS),
    )
    pmos = (
        Strip("pmos", ("VDD", "XM5", "xn"), XNOR_PMOS, ("XM5", "XM2")),
        Strip("pmos", ("B", "XM1", "x", "XM3", "A"), XOR_PMOS, ("XM1", "XM4")),
        Strip("pmos", ("A", "XM11", "CO", "XM10", "CI", "XM14", "S", "XM15", "x"), OUTPUT_PMOS, ("XM11", "XM12")),
        Strip("pmos", ("xn", "XM7", "VDD", "XM8", "x"), PAIR_PMOS),
    )
    return Placement("scaft_fa_xorxnor_1", nmos, pmos, GATES, inputs=("A", "B", "CI"), outputs=("S", "CO"),
                     probed=PROBED, metal2_tracks=METAL2_TRACKS, rounds=ROUNDS)


def sites(rules, row):
    return router.sites(placement(), rules, row)


def draw(cell):
    router.draw(cell, placement())
