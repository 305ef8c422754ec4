import pytest

from scaft import access, cells, template
from scaft.cells import scaft_buf_1 as buffer
from scaft.draw import Cell, DrawError
from scaft.rules import Rules

RULES = Rules()
ROW = template.build(RULES)


@pytest.fixture(scope="module")
def drawn():
    return cells.make("scaft_buf_1")


def fresh(sites=buffer.SITES):
    return Cell("scaft_buf_1", sites, RULES)


def activ(cell):
    return [s for s in cell.rects if s.layer == "Activ.drawing"]


# the drawn cell

def test_two_stages_of_the_planned_sizes(drawn):
    sizes = {gate.device: (gate.kind, gate.width, gate.gate) for gate in drawn.gates}
    assert sizes == {"XN0": ("nmos", 0.5, "A"), "XP0": ("pmos", 1.0, "A"), "XN1": ("nmos", 0.8, "n1"), "XP1": ("pmos", 1.6, "n1")}
    assert drawn.width == pytest.approx(5 * 0.48)


def test_pins_land_on_two_vertical_tracks(drawn):
    assert access.by_track(drawn, "A") == {0.72: [1.26, 1.68, 2.1], 1.2: [1.68, 2.1]}
    assert access.by_track(drawn, "X") == {1.68: [2.1, 2.52, 2.94], 2.16: [0.84, 1.26, 1.68, 2.1, 2.52, 2.94]}


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_output_diffusion_steps_out_gat_d_past_the_first_gate(drawn, kind):
    first = next(g for g in drawn.gates if g.kind == kind and g.gate == "A")
    second = next(g for g in drawn.gates if g.kind == kind and g.gate == "n1")
    wide = [s for s in activ(drawn) if abs((s.y1 - s.y0) - second.width) < 1e-6]
    assert len(wide) == 1
    assert wide[0].x0 - (first.x + first.length / 2) == pytest.approx(RULES["Gat.d"])


# the cell's own limits

@pytest.mark.parametrize("spacing, start", [(0.11, 0.17), (0.1, 0.2), (0.12, 0.15)])
def test_strips_start_where_the_n1_contact_keeps_clear_of_pin_a(table_with, spacing, start):
    rules = table_with("Cnt.f", spacing)
    cell = Cell("scaft_buf_1", buffer.SITES, rules)
    buffer.draw(cell)
    assert min(s.x0 for s in activ(cell)) == pytest.approx(start)
    n1 = next(g.x for g in cell.gates if g.gate == "n1")
    pin_a = max(s.x1 for s in cell.rects if s.layer == "Metal1.pin" and s.net == "A")
    assert n1 - rules["Cnt.a"] / 2 - pin_a >= rules["M1.b"] - 1e-6


def test_refuses_a_cell_too_narrow_for_its_diffusion():
    with pytest.raises(DrawError, match="too near the side"):
        buffer.draw(fresh(4))


@pytest.mark.parametrize("name, width", [("SECOND_NMOS", 0.85), ("SECOND_PMOS", 1.65)])
def test_refuses_an_output_device_wider_than_its_band(monkeypatch, name, width):
    monkeypatch.setattr(buffer, name, width)
    with pytest.raises(DrawError, match="wider than the band"):
        buffer.draw(fresh())


@pytest.mark.parametrize("x, nearest", [(1.98, 2.16), (0.735, 0.72), (0.955, 0.72), (0.965, 1.2)])
def test_track_choice_on_both_sides_of_a_half_pitch(x, nearest):
    assert ROW.vertical_track(buffer.nearest_track(ROW, x)) == pytest.approx(nearest)
