from dataclasses import dataclass

from .rules import Rules, snap

SITE_NAME = "scaft_hv_site"
M1_PITCH = 0.42
M2_PITCH = 0.48
ROW_TRACKS = 9
NMOS_WIDTH_MAX = 0.80
PMOS_WIDTH_MAX = 1.60
RAIL_WIDTH = 0.44
TGO_GROWTH = 0.20
NWELL_SIDE = 0.24
# diffusion keeps this far from the cell side, so that pSD.c holds with pSD just over the side
ACTIV_EDGE = 0.15


@dataclass(frozen=True)
class Template:
    height: float
    site_width: float
    rail_width: float
    gate_length: float
    poly_pitch: float
    nmos_bottom: float
    nmos_top: float
    pmos_bottom: float
    pmos_top: float
    implant_edge: float
    nwell_top: float
    nwell_side: float
    psd_top: float
    psd_side: float
    tgo_growth: float
    edge_gap: float
    pin_low: float
    pin_high: float

    def vertical_track(self, k):
        return round(self.site_width / 2 + k * self.site_width, 6)

    def horizontal_track(self, k):
        return round(k * M1_PITCH, 6)

    def pin_tracks(self):
        """Horizontal tracks that a signal pin may cover, clear of the rails by M1.b."""
        return [self.horizontal_track(k) for k in range(ROW_TRACKS + 1)
                if self.pin_low <= self.horizontal_track(k) <= self.pin_high]


def build(rules=None):
    rules = rules or Rules()
    height = round(ROW_TRACKS * M1_PITCH, 6)
    gate = rules["Gat.a3"]
    if gate < rules["Gat.a4"]:
        raise ValueError("the NFET minimum length must set the shared poly pitch")
    pitch = snap(gate + 2 * rules["Cnt.f"] + rules["Cnt.a"])
    # poly end caps of this row and the flipped one meet halfway across the rail
    band_edge = snap(rules["Gat.c"] + rules["Gat.b"] / 2)
    nmos_top = round(band_edge + NMOS_WIDTH_MAX, 6)
    pmos_top = round(height - band_edge, 6)
    pmos_bottom = round(pmos_top - PMOS_WIDTH_MAX, 6)
    gap = pmos_bottom - nmos_top
    if gap + 1e-9 < rules["pSD.j1"] + rules["pSD.i1"]:
        raise ValueError(f"the bands are {gap:.3f} um apart, less than pSD.j1 + pSD.i1")
    implant = snap((pmos_bottom + nmos_top) / 2, up=False)
    if implant - nmos_top + 1e-9 < rules["NW.d1"] or pmos_bottom - implant + 1e-9 < rules["NW.c1"]:
        raise ValueError("the NWell edge breaks NW.c1 or NW.d1")
    if 2 * ACTIV_EDGE < rules["Act.b"] or ACTIV_EDGE + NWELL_SIDE < rules["NW.c1"]:
        raise ValueError("diffusion is too near the cell side for Act.b or NW.c1")
    rail = RAIL_WIDTH
    return Template(
        height=height, site_width=M2_PITCH, rail_width=rail, gate_length=gate, poly_pitch=pitch,
        nmos_bottom=band_edge, nmos_top=nmos_top, pmos_bottom=pmos_bottom, pmos_top=pmos_top,
        implant_edge=implant, nwell_top=round(height + rules["NW.c1"], 6), nwell_side=NWELL_SIDE,
        psd_top=round(pmos_top + rules["pSD.i1"], 6), psd_side=round(rules["pSD.c"] - ACTIV_EDGE, 6),
        tgo_growth=TGO_GROWTH, edge_gap=ACTIV_EDGE,
        pin_low=round(rail / 2 + rules["M1.b"], 6), pin_high=round(height - rail / 2 - rules["M1.b"], 6))
