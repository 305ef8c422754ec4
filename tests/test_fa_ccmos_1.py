import pytest

from scaft import cells, netlist, template
from scaft.cells import scaft_fa_ccmos_1 as adder
from scaft.draw import Cell, DrawError
from scaft.rules import Rules

RULES = Rules()
ROW = template.build(RULES)


@pytest.fixture(scope="module")
def drawn():
    return cells.make("scaft_fa_ccmos_1")


def shapes(cell, layer, net=None):
    return [s for s in cell.rects if s.layer == layer and (net is None or s.net == net)]


def fresh():
    return Cell("scaft_fa_ccmos_1", adder.SITES, RULES)


# the drawn cell

def test_draws_every_device_of_the_schematic(drawn):
    assert len(drawn.gates) == 28
    assert drawn.width == pytest.approx(27 * 0.48)


def test_signal_pins_cover_a_track_crossing_with_via_room(drawn):
    via = RULES["V1.a"] / 2
    side, cap = via + RULES["V1.c"], via + RULES["V1.c1"]
    tracks_x = [ROW.vertical_track(k) for k in range(adder.SITES)]
    tracks_y = [ROW.horizontal_track(k) for k in range(template.ROW_TRACKS + 1)]
    for net in ("A", "B", "CI", "S", "CO"):
        pins = shapes(drawn, "Metal1.pin", net)
        assert pins, net
        for pin in pins:
            assert pin.y0 >= ROW.pin_low - 1e-6 and pin.y1 <= ROW.pin_high + 1e-6, net
        covered = [y for y in tracks_y if any(pin.y0 <= y <= pin.y1 for pin in pins)]
        assert len(covered) >= 2, net
        room = [(x, y) for x in tracks_x for y in covered for pin in pins
                if pin.x0 <= x - side + 1e-6 and x + side <= pin.x1 + 1e-6
                and pin.y0 <= y - cap + 1e-6 and y + cap <= pin.y1 + 1e-6]
        assert room, f"{net} has no track crossing with room for a Via1"


def test_internal_nodes_are_labelled_on_metal1_by_their_schematic_names(drawn):
    labels = {net: metal for net, metal, _, _ in drawn.labels}
    assert labels["s_n"] == "Metal1" and labels["co_n"] == "Metal1"
    nets = {net for device in netlist.subckt(cells.schematic_path("scaft_fa_ccmos_1"), "scaft_fa_ccmos_1").devices
            for net in device.nets}
    assert {"s_n", "co_n"} <= nets


def test_metal2_only_on_vertical_tracks_and_internal_nets(drawn):
    metal2 = shapes(drawn, "Metal2.drawing")
    assert metal2
    for shape in metal2:
        centre = (shape.x0 + shape.x1) / 2
        assert any(abs(centre - ROW.vertical_track(k)) < 1e-6 for k in range(adder.SITES)), shape
        assert shape.net in ("s_n", "co_n")


# the cell's own limits

@pytest.mark.parametrize("width, fits", [(0.66, True), (0.67, False)])
def test_nmos_width_against_the_lowest_contact_row(monkeypatch, width, fits):
    monkeypatch.setattr(adder, "NMOS_WIDTH", width)
    if fits:
        adder.draw(fresh())
    else:
        with pytest.raises(DrawError, match="three rows"):
            adder.draw(fresh())


@pytest.mark.parametrize("width, fits", [(1.46, True), (1.47, False)])
def test_pmos_width_against_the_highest_contact_row(monkeypatch, width, fits):
    monkeypatch.setattr(adder, "PMOS_WIDTH", width)
    if fits:
        adder.draw(fresh())
    else:
        with pytest.raises(DrawError, match="three rows"):
            adder.draw(fresh())


def test_refuses_a_cell_too_narrow_for_its_diffusion(monkeypatch):
    monkeypatch.setattr(adder, "SITES", 26)
    with pytest.raises(DrawError, match="too near the side"):
        adder.draw(Cell("scaft_fa_ccmos_1", 26, RULES))


@pytest.mark.parametrize("x, nearest, before", [(7.195, 6.96, 6.96), (6.97, 6.96, 6.96), (6.95, 6.96, 6.48), (6.96, 6.96, 6.48)])
def test_track_choice_on_both_sides_of_a_track(x, nearest, before):
    assert ROW.vertical_track(adder.nearest_track(ROW, x)) == pytest.approx(nearest)
    assert ROW.vertical_track(adder.track_before(ROW, x)) == pytest.approx(before)


@pytest.mark.parametrize("x, track_x", [(10.195, 10.32), (10.445, 10.32)])
def test_metal1_island_under_a_drop_reaches_m1_d_on_either_side(x, track_x):
    cell = fresh()
    adder.drop(cell, "co_n", x, track_x, 2.21)
    island = [s for s in shapes(cell, "Metal1.drawing", "co_n") if s.y1 < 1.0]
    left, right = min(s.x0 for s in island), max(s.x1 for s in island)
    bottom, top = min(s.y0 for s in island), max(s.y1 for s in island)
    assert (right - left) * (top - bottom) >= RULES["M1.d"] - 1e-9
    half = RULES["Cnt.a"] / 2
    assert left <= min(x - half, track_x) and right >= max(x + half, track_x)


# the drawing primitives used by the cell

def strip(contacted):
    cell = fresh()
    cell.stack("nmos", 0.55, [("VSS", contacted), "XNC4", ("nc2", True)], 0.155)
    return cell


def test_listed_contacts_are_cut_without_metal():
    cell = strip([0.42])
    assert len(shapes(cell, "Cont.drawing", "VSS")) == 1
    assert not shapes(cell, "Metal1.drawing", "VSS")


@pytest.mark.parametrize("height, fits", [(0.42, True), (0.415, False), (0.67, True), (0.675, False)])
def test_listed_contact_inside_its_diffusion(height, fits):
    if fits:
        strip([height])
    else:
        with pytest.raises(DrawError, match="not enclosed"):
            strip([height])


@pytest.mark.parametrize("contacted", [[], None, "yes", 1])
def test_garbled_contact_spec_is_refused(contacted):
    with pytest.raises(DrawError, match="True, False or a list"):
        strip(contacted)


def test_end_cap_direction_must_be_x_or_y():
    cell = fresh()
    with pytest.raises(DrawError):
        cell.via1("co_n", 1.2, 1.0, along="z")
    with pytest.raises(DrawError):
        cell.poly_contact("A", 1.2, 1.0, along="")


def test_end_caps_along_x_and_y():
    cell = fresh()
    cell.poly_contact("A", 1.0, 1.0, along="x")
    (pad,) = shapes(cell, "Metal1.drawing", "A")
    assert pad.x1 - pad.x0 > pad.y1 - pad.y0
    cell.via1("B", 3.0, 1.0, along="x")
    (pad,) = shapes(cell, "Metal1.drawing", "B")
    assert pad.x1 - pad.x0 > pad.y1 - pad.y0
