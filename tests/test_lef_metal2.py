import pytest

from scaft import cells, lef
from scaft.draw.cell import SUPPLIES

ROUTED = ("scaft_fa_ccmos_1", "scaft_fa_cpl_1", "scaft_fa_xorxnor_1")


def rect(shape):
    return f"RECT {shape.x0:g} {shape.y0:g} {shape.x1:g} {shape.y1:g}"


def lef_metal2(cell):
    """{pin name or OBS: set of Metal2 rectangles} as the cell's LEF gives them."""
    found, owner, layer = {}, None, None
    for line in lef.macro_text(cell).splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            owner = words[1]
        elif words[:1] == ["OBS"]:
            owner = "OBS"
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "Metal2":
            found.setdefault(owner, set()).add(" ".join(words[:5]))
    return found


def drawn_metal2(cell):
    """The same, from the drawing: a signal pin's own Metal2 in its pin and every other net's as OBS."""
    pins = {port for port in lef.netlist.subckt(lef.schematic_path(cell.name), cell.name).ports if port not in SUPPLIES}
    found = {}
    for shape in cell.rects:
        if shape.layer == "Metal2.drawing":
            found.setdefault(shape.net if shape.net in pins else "OBS", set()).add(rect(shape))
    return found


@pytest.mark.parametrize("name", ROUTED)
def test_a_pins_own_metal2_is_in_its_pin_and_every_other_metal2_is_an_obstruction(name):
    cell = cells.draw(name)
    assert lef_metal2(cell) == drawn_metal2(cell)


def test_the_supplies_metal2_is_never_a_pin(monkeypatch):
    cell = cells.draw("scaft_fa_cpl_1")
    found = lef_metal2(cell)
    assert "VDD" not in found and "VSS" not in found
    assert any(shape.layer == "Metal2.drawing" and shape.net == "VDD" for shape in cell.rects), "the CPL adder routes VDD in Metal2"


@pytest.mark.parametrize("name", ROUTED)
def test_every_via1_of_the_cell_is_an_obstruction(name):
    cell = cells.draw(name)
    text = lef.macro_text(cell)
    obstruction = text.split("  OBS\n")[1]
    given = set(line.strip().rstrip(" ;") for line in obstruction.split("LAYER Via1 ;")[1].splitlines() if "RECT" in line)
    assert given == {rect(shape) for shape in cell.rects if shape.layer == "Via1.drawing"}
