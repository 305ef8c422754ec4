import pytest

from scaft import access, cells, netlist
from scaft.access import AccessError
from scaft.draw import Cell
from scaft.draw.cell import SUPPLIES
from scaft.rules import Rules

RULES = Rules()
(SIDE, END), _ = access.landings(RULES)
TRACK_X, NEXT_X, TRACK_Y = 0.72, 1.20, 1.26


def signal_pins():
    for name in cells.CELLS:
        for port in netlist.subckt(cells.schematic_path(name), name).ports:
            if port not in SUPPLIES:
                yield name, port


@pytest.fixture(scope="module")
def drawn():
    return {name: cells.make(name) for name in cells.CELLS}


# the library

@pytest.mark.parametrize("name, port", list(signal_pins()))
def test_every_signal_pin_offers_via1_landings(drawn, name, port):
    points = access.access_points(drawn[name], port)
    assert points, f"{name} {port} has no access point"
    if name.startswith("scaft_fa_") or (name in ("scaft_xor2_1", "scaft_xnor2_1") and port in ("A", "B")):
        tracks = sorted({x for x, _ in points})
        assert len(points) >= 2 and len(tracks) >= 2, f"{name} {port} has access points {points}"


def test_the_adder_pins_are_among_those_counted():
    assert {port for name, port in signal_pins() if name == "scaft_fa_ccmos_1"} == {"A", "B", "CI", "S", "CO"}


# the counter

def probe(pins, others=()):
    cell = Cell("probe", 3, RULES)
    for x0, y0, x1, y1 in pins:
        cell.pin("A", x0, y0, x1, y1)
    for x0, y0, x1, y1 in others:
        cell.metal1("B", x0, y0, x1, y1)
    return cell


def around(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


@pytest.mark.parametrize("half_x, half_y, count", [
    (SIDE, END - 0.005, 0), (SIDE, END, 1),
    (END - 0.005, SIDE, 0), (END, SIDE, 1),
    (SIDE - 0.005, 0.5, 0), (0.5, SIDE - 0.005, 0),
])
def test_a_pin_just_too_short_or_just_long_enough(half_x, half_y, count):
    assert access.access_points(probe([around(TRACK_X, TRACK_Y, half_x, half_y)]), "A") == [(TRACK_X, TRACK_Y)] * count


def test_an_input_line_between_tracks_offers_nothing():
    line = (0.30, TRACK_Y + 0.13, 1.40, TRACK_Y + 0.29)
    assert access.access_points(probe([line]), "A") == []


@pytest.mark.parametrize("reach, count", [(END - 0.005, 1), (END, 2)])
def test_a_bar_over_two_vertical_tracks(reach, count):
    bar = (TRACK_X - END, TRACK_Y - SIDE, NEXT_X + reach, TRACK_Y + SIDE)
    assert len(access.access_points(probe([bar]), "A")) == count


def test_a_pin_between_tracks_offers_nothing():
    middle = (TRACK_X + NEXT_X) / 2
    assert access.access_points(probe([around(middle, TRACK_Y, END, END)]), "A") == []


@pytest.mark.parametrize("gap, count", [(RULES["M1.b"] - 0.005, 0), (RULES["M1.b"], 1)])
def test_clearance_to_another_net_beside(gap, count):
    pin = around(TRACK_X, TRACK_Y, SIDE, END)
    other = (pin[2] + gap, 0.5, pin[2] + gap + 0.16, 2.0)
    assert len(access.access_points(probe([pin], [other]), "A")) == count


@pytest.mark.parametrize("gap, count", [(0.125, 0), (0.13, 1)])
def test_clearance_to_another_net_across_a_corner(gap, count):
    pin = around(TRACK_X, TRACK_Y, SIDE, END)
    other = (pin[2] + gap, pin[3] + gap, pin[2] + gap + 0.16, pin[3] + gap + 0.16)
    assert len(access.access_points(probe([pin], [other]), "A")) == count


HALF2_X, HALF2_Y = access.metal2_pad(RULES)


@pytest.mark.parametrize("gap, count", [(RULES["M2.b"] - 0.005, 0), (RULES["M2.b"], 1)])
def test_clearance_to_another_nets_metal2_above_the_landing(gap, count):
    # the block's Via1 pad on Metal2 must keep M2.b from the cell's Metal2, an obstruction in the LEF
    cell = probe([around(TRACK_X, TRACK_Y, SIDE, END)])
    top = TRACK_Y + HALF2_Y + gap
    cell.metal2("B", TRACK_X - 0.1, top, TRACK_X + 0.1, top + 1.0)
    assert len(access.access_points(cell, "A")) == count


def test_the_pins_own_metal2_over_the_landing_leaves_it_open():
    cell = probe([around(TRACK_X, TRACK_Y, SIDE, END)])
    cell.metal2("A", TRACK_X - 0.1, TRACK_Y - 1.0, TRACK_X + 0.1, TRACK_Y + 1.0)
    assert access.access_points(cell, "A") == [(TRACK_X, TRACK_Y)]
    cell.metal2("B", TRACK_X - 0.1, TRACK_Y - 1.0, TRACK_X + 0.1, TRACK_Y + 1.0)
    assert access.access_points(cell, "A") == []


@pytest.mark.parametrize("step, count", [(RULES["V1.a"] + RULES["V1.b"] - 0.005, 0), (RULES["V1.a"] + RULES["V1.b"], 1)])
def test_clearance_to_a_via1_of_the_pins_own_net(step, count):
    # the block's cut on the landing keeps V1.b from every cut of the cell's that it does not coincide with
    cell = probe([around(TRACK_X, TRACK_Y, SIDE, END + step)])
    cell.via1("A", TRACK_X, TRACK_Y + step)
    assert (TRACK_X, TRACK_Y) in access.access_points(cell, "A") if count else (TRACK_X, TRACK_Y) not in access.access_points(cell, "A")


def test_a_via1_of_the_cell_on_the_landing_itself_is_the_same_cut():
    cell = probe([around(TRACK_X, TRACK_Y, SIDE, END)])
    cell.via1("A", TRACK_X, TRACK_Y)
    assert access.access_points(cell, "A") == [(TRACK_X, TRACK_Y)]


def test_a_landing_across_two_pin_shapes_counts():
    lower = (TRACK_X - SIDE, TRACK_Y - END, TRACK_X + SIDE, TRACK_Y)
    upper = (TRACK_X - SIDE, TRACK_Y, TRACK_X + SIDE, TRACK_Y + END)
    assert access.access_points(probe([lower, upper]), "A") == [(TRACK_X, TRACK_Y)]


def test_a_pin_shape_without_metal_offers_nothing():
    cell = Cell("probe", 3, RULES)
    cell.rect("Metal1.pin", *around(TRACK_X, TRACK_Y, SIDE, END), "A")
    assert access.access_points(cell, "A") == []


def test_a_net_without_a_pin_shape_is_refused():
    cell = probe([], [around(TRACK_X, TRACK_Y, SIDE, END)])
    with pytest.raises(AccessError, match="B has no Metal1 pin shape"):
        access.access_points(cell, "B")


def test_a_pin_shape_without_a_net_is_refused():
    cell = probe([around(TRACK_X, TRACK_Y, SIDE, END)])
    cell.rect("Metal1.pin", *around(NEXT_X, TRACK_Y, SIDE, END))
    with pytest.raises(AccessError, match="has no net"):
        access.access_points(cell, "A")


def test_an_empty_net_name_is_refused():
    with pytest.raises(AccessError, match="needs a net name"):
        access.access_points(probe([around(TRACK_X, TRACK_Y, SIDE, END)]), "")
