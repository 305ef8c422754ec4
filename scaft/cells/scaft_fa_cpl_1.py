from ..draw import router
from ..draw.router import Placement, Strip

NMOS_WIDTH = 0.4
INVERTER_PMOS = 0.4
RESTORE_PMOS = 0.31
# the output inverters' PMOS, and the CI inverter's, which shares their strip
OUTPUT_PMOS = 1.0
# the vertical tracks that may carry Metal2; the rows of Metal1 alone cannot hold the rails that cross
METAL2_TRACKS = 34

GATES = {
    "XNIA": "A", "XPIA": "A", "XNIB": "B", "XPIB": "B", "XNIC": "CI", "XPIC": "CI",
    "XNX1": "A", "XNX2": "an", "XNX3": "A", "XNX4": "an", "XPRX1": "xn", "XPRX2": "x",
    "XNBX": "xn", "XPBX": "xn", "XNBXN": "x", "XPBXN": "x",
    "XNS1": "CI", "XNS2": "cin", "XNS3": "CI", "XNS4": "cin", "XPRS1": "s_n", "XPRS2": "s_p",
    "XNC1": "x", "XNC2": "xn", "XNC3": "x", "XNC4": "xn", "XPRC1": "co_n", "XPRC2": "co_p",
    "XNOS": "s_n", "XPOS": "s_n", "XNOC": "co_n", "XPOC": "co_n",
}
PROBED = ("x", "xn", "xb", "xnb", "s_p", "s_n", "co_p", "co_n")


def placement():
    """Strips that meet on a net share its contact: the carry rails of bn and cin with the CO inverter, and
    the rail buffers with the sum rails."""
    nmos = (
        Strip("nmos", ("an", "XNIA", "VSS", "XNIB", "bn", "XNX4", "xn", "XNX3", "B", "XNX2", "x", "XNX1", "bn"), NMOS_WIDTH),
        Strip("nmos", ("B", "XNC2", "co_p", "XNC1", "CI"), NMOS_WIDTH),
        Strip("nmos", ("bn", "XNC4", "co_n", "XNC3", "cin", "XNIC", "VSS", "XNOC", "CO"), NMOS_WIDTH),
        Strip("nmos", ("xnb", "XNBXN", "VSS", "XNBX", "xb", "XNS3", "s_n", "XNS4", "xnb", "XNS1", "s_p", "XNS2", "xb"),
              NMOS_WIDTH),
        Strip("nmos", ("S", "XNOS", "VSS"), NMOS_WIDTH),
    )
    # the inverters' PMOS sit on the gate columns of their NMOS, and each restoring pair over the rails it holds
    pmos = (
        Strip("pmos", ("an", "XPIA", "VDD", "XPIB", "bn"), INVERTER_PMOS, ("XPIA", "XNIA")),
        Strip("pmos", ("cin", "XPIC", "VDD", "XPOC", "CO"), OUTPUT_PMOS, ("XPIC", "XNIC")),
        Strip("pmos", ("xnb", "XPBXN", "VDD", "XPBX", "xb"), INVERTER_PMOS, ("XPBXN", "XNBXN")),
        Strip("pmos", ("VDD", "XPOS", "S"), OUTPUT_PMOS, ("XPOS", "XNOS")),
        Strip("pmos", ("x", "XPRX1", "VDD", "XPRX2", "xn"), RESTORE_PMOS, ("XPRX1", "XNX3")),
        Strip("pmos", ("co_p", "XPRC1", "VDD", "XPRC2", "co_n"), RESTORE_PMOS, ("XPRC1", "XNC2")),
        Strip("pmos", ("s_n", "XPRS2", "VDD", "XPRS1", "s_p"), RESTORE_PMOS, ("XPRS1", "XNS1")),
    )
    return Placement("scaft_fa_cpl_1", nmos, pmos, GATES, inputs=("A", "B", "CI"), outputs=("S", "CO"),
                     probed=PROBED, metal2_tracks=METAL2_TRACKS)


def sites(rules, row):
    return router.sites(placement(), rules, row)


def draw(cell):
    router.draw(cell, placement())
