import re

import pytest

from scaft import cells
from scaft.cells import scaft_tap_1 as tap
from scaft.draw import Cell, DrawError
from scaft.rules import TABLE, Rules


def substrate_implant(cell):
    return [s for s in cell.rects if s.layer == "pSD.drawing" and s.y1 < cell.row.implant_edge]


def well_implant(cell):
    return [s for s in cell.rects if s.layer == "pSD.drawing" and s.y0 >= cell.row.implant_edge - 1e-6]


def well_tie(cell):
    (tie,) = [s for s in cell.rects if s.layer == "Activ.drawing" and s.y0 > cell.row.implant_edge]
    return tie


def test_tie_implant_stays_inside_the_cell_box():
    cell = cells.make("scaft_tap_1")
    rules = cell.rules
    (implant,) = substrate_implant(cell)
    assert implant.y0 >= rules["pSD.b"] / 2 - 1e-6
    assert implant.x0 >= rules["pSD.b"] / 2 - 1e-6 and cell.width - implant.x1 >= rules["pSD.b"] / 2 - 1e-6
    assert (implant.x1 - implant.x0) * (implant.y1 - implant.y0) >= rules["pSD.k"] - 1e-9
    assert implant.y0 + cell.row.nmos_bottom >= rules["pSD.j1"] - 1e-6


def table_with(tmp_path, name, value):
    text = TABLE.read_text()
    pattern = re.compile(rf'(name = "{re.escape(name)}"\nkind = "[a-z_]+"\nvalue = )[0-9.]+')
    assert pattern.search(text), name
    path = tmp_path / "rules.toml"
    path.write_text(pattern.sub(rf"\g<1>{value}", text))
    return Rules(path)


@pytest.mark.parametrize("value, fits", [(0.425, True), (0.43, False)])
def test_refuses_an_implant_too_near_a_flipped_row_gate(tmp_path, value, fits):
    cell = Cell("scaft_tap_1", tap.SITES, table_with(tmp_path, "pSD.j1", value))
    if fits:
        tap.draw(cell)
    else:
        with pytest.raises(DrawError, match="pSD.j1"):
            tap.draw(cell)


@pytest.mark.parametrize("area, depth", [(0.15, 0.30), (0.25, 0.325)])
def test_tie_depth_is_the_greater_of_its_contacts_and_pSD_k(tmp_path, area, depth):
    cell = Cell("scaft_tap_1", tap.SITES, table_with(tmp_path, "pSD.k", area))
    tap.draw(cell)
    ties = [s for s in cell.rects if s.layer == "Activ.drawing"]
    assert min(s.y1 - s.y0 for s in ties) == pytest.approx(depth)


@pytest.mark.parametrize("extension, bottom", [(0.38, 0.185), (0.39, 0.19)])
def test_tie_bottom_is_the_greatest_of_its_limits(tmp_path, extension, bottom):
    cell = Cell("scaft_tap_1", tap.SITES, table_with(tmp_path, "TGO.a", extension))
    tap.draw(cell)
    assert min(s.y0 for s in cell.rects if s.layer == "Activ.drawing") == pytest.approx(bottom)


def test_well_implant_reaches_as_far_as_the_logic_cells():
    cell = cells.make("scaft_tap_1")
    row = cell.row
    implant = well_implant(cell)
    assert min(s.x0 for s in implant) == pytest.approx(-row.psd_side)
    assert max(s.x1 for s in implant) == pytest.approx(cell.width + row.psd_side)
    assert min(s.y0 for s in implant) == pytest.approx(row.implant_edge)
    assert max(s.y1 for s in implant) == pytest.approx(row.psd_top)
    sides = [s for s in implant if s.y0 == pytest.approx(row.implant_edge) and s.y1 == pytest.approx(row.psd_top)]
    assert len(sides) == 2 and all(s.x1 - s.x0 >= cell.rules["pSD.a"] - 1e-6 for s in sides)


def test_well_tie_lies_in_a_hole_of_the_implant():
    cell = cells.make("scaft_tap_1")
    rules, tie = cell.rules, well_tie(cell)
    gap = rules["pSD.d1"]
    hole = (tie.x0 - gap, tie.y0 - gap, tie.x1 + gap, tie.y1 + gap)
    for s in well_implant(cell):
        assert s.x1 <= hole[0] + 1e-6 or s.x0 >= hole[2] - 1e-6 or s.y1 <= hole[1] + 1e-6 or s.y0 >= hole[3] - 1e-6
    assert (hole[2] - hole[0]) * (hole[3] - hole[1]) >= rules["pSD.l"] - 1e-9
    assert min(hole[2] - hole[0], hole[3] - hole[1]) >= rules["pSD.b"] - 1e-6
    assert cell.row.psd_top - hole[3] >= rules["pSD.a"] - 1e-6
    assert (tie.x1 - tie.x0) * (tie.y1 - tie.y0) >= rules["Act.d"] - 1e-9


@pytest.mark.parametrize("value, fits", [(0.33, True), (0.335, False)])
def test_refuses_a_well_tie_too_narrow_for_its_contact(tmp_path, value, fits):
    cell = Cell("scaft_tap_1", tap.SITES, table_with(tmp_path, "pSD.a", value))
    if fits:
        tap.draw(cell)
    else:
        with pytest.raises(DrawError, match="too narrow"):
            tap.draw(cell)


@pytest.mark.parametrize("area, height", [(0.25, 0.565), (0.1, 0.36)])
def test_well_tie_height_is_the_greatest_of_its_limits(tmp_path, area, height):
    cell = Cell("scaft_tap_1", tap.SITES, table_with(tmp_path, "pSD.l", area))
    tap.draw(cell)
    tie = well_tie(cell)
    assert tie.y1 - tie.y0 == pytest.approx(height)
