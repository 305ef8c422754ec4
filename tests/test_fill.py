import pytest

from scaft import cells, lef
from scaft.draw import Cell

FILLS = ["scaft_fill_1", "scaft_fill_2", "scaft_fill_4"]
FRAME_LAYERS = {"Metal1.drawing", "Metal1.pin", "NWell.drawing", "pSD.drawing", "ThickGateOx.drawing", "DigiBnd.drawing",
                "prBoundary.boundary"}


def frame_of(cell, layers=FRAME_LAYERS):
    return sorted((s.layer, s.x0, s.y0, s.x1, s.y1) for s in cell.rects if s.layer in layers)


@pytest.mark.parametrize("name, sites", [("scaft_fill_1", 1), ("scaft_fill_2", 2), ("scaft_fill_4", 4)])
def test_fill_is_the_frame_alone(name, sites):
    cell = cells.make(name)
    assert cell.sites == sites and not cell.gates
    assert {s.layer for s in cell.rects} == FRAME_LAYERS
    reference = Cell(name, sites)
    reference.frame()
    assert frame_of(cell) == frame_of(reference)


def test_fill_wells_implant_and_oxide_reach_as_far_as_the_inverter_s():
    inverter, fill = cells.make("scaft_inv_1"), cells.make("scaft_fill_2")
    layers = {"NWell.drawing", "pSD.drawing", "ThickGateOx.drawing", "DigiBnd.drawing"}
    for layer in layers:
        (mine,) = [s for s in fill.rects if s.layer == layer]
        (theirs,) = [s for s in inverter.rects if s.layer == layer]
        assert (mine.y0, mine.y1, mine.x0) == (theirs.y0, theirs.y1, theirs.x0)
        assert fill.width - mine.x1 == pytest.approx(inverter.width - theirs.x1)


def covered(intervals):
    """The union of (start, end) intervals as a list of disjoint ones."""
    merged = []
    for start, end in sorted(intervals):
        if merged and start <= merged[-1][1] + 1e-9:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    return merged


@pytest.mark.parametrize("gap", FILLS)
def test_a_filled_gap_leaves_wells_implant_and_oxide_continuous(gap):
    row = [cells.make(name) for name in ("scaft_inv_1", gap, "scaft_buf_1")]
    for layer in ("NWell.drawing", "pSD.drawing", "ThickGateOx.drawing", "DigiBnd.drawing"):
        x, spans = 0.0, []
        for cell in row:
            spans += [(x + s.x0, x + s.x1) for s in cell.rects if s.layer == layer]
            x += cell.width
        assert len(covered(spans)) == 1, layer
    # the same gap left empty breaks the oxide
    after = row[0].width + row[1].width
    oxide = [(s.x0, s.x1) for s in row[0].rects if s.layer == "ThickGateOx.drawing"]
    oxide += [(after + s.x0, after + s.x1) for s in row[2].rects if s.layer == "ThickGateOx.drawing"]
    assert len(covered(oxide)) == 2


@pytest.mark.parametrize("name, wanted", [("scaft_fill_1", "CORE SPACER"), ("scaft_fill_4", "CORE SPACER"),
                                          ("scaft_tiehi", "CORE TIEHIGH"), ("scaft_tielo", "CORE TIELOW"),
                                          ("scaft_tap_1", "CORE WELLTAP"), ("scaft_buf_1", "CORE"), ("scaft_inv_1", "CORE")])
def test_lef_class(name, wanted):
    assert lef.lef_class(name) == wanted
    assert f"  CLASS {wanted} ;\n" in lef.macro_text(cells.make(name))
