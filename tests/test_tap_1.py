import re

import pytest

from scaft import cells
from scaft.cells import scaft_tap_1 as tap
from scaft.draw import Cell, DrawError
from scaft.rules import TABLE, Rules


def substrate_implant(cell):
    return [s for s in cell.rects if s.layer == "pSD.drawing"]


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
