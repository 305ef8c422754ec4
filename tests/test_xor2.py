import pytest

from scaft import access, cells, netlist, template
from scaft.cells import scaft_xnor2_1, scaft_xor2_1, xor
from scaft.draw import Cell, DrawError
from scaft.rules import Rules

RULES = Rules()
ROW = template.build(RULES)
GATES = {"scaft_xor2_1": scaft_xor2_1, "scaft_xnor2_1": scaft_xnor2_1}
INNER = ("an", "bn", "n1", "n2", "p1")


@pytest.fixture(scope="module", params=list(GATES))
def drawn(request):
    return cells.make(request.param)


def fresh(name, rules=RULES, sites=None):
    module = GATES[name]
    cell = Cell(name, sites or module.SITES, rules)
    module.draw(cell)
    return cell


# the drawn cells

def test_twelve_devices_in_fourteen_sites(drawn):
    assert len(drawn.gates) == 12
    assert drawn.width == pytest.approx(14 * 0.48)


def test_each_input_lands_on_two_vertical_and_two_horizontal_tracks(drawn):
    left, right = (0.72, 1.2), (5.52, 6.0)
    a, b = (right, left) if drawn.name == "scaft_xor2_1" else (left, right)
    assert access.by_track(drawn, "A") == {x: [1.68, 2.1] for x in a}
    assert access.by_track(drawn, "B") == {x: [1.68, 2.1] for x in b}


def test_the_output_lands_on_the_output_row(drawn):
    assert access.by_track(drawn, "Y") == {x: [0.84] for x in (2.16, 2.64, 3.12, 3.6, 4.08, 4.56)}


def test_every_internal_node_is_labelled_by_its_schematic_name(drawn):
    labels = {net: layer for net, layer, _, _ in drawn.labels}
    nets = {net for device in netlist.subckt(cells.schematic_path(drawn.name), drawn.name).devices for net in device.nets}
    assert nets - {"A", "B", "Y", "VDD", "VSS"} == set(INNER)
    assert {net: labels[net] for net in INNER} == {"an": "Metal1", "bn": "Metal1", "p1": "Metal1",
                                                   "n1": "Activ.drawing", "n2": "Activ.drawing"}


def test_the_series_nodes_have_no_contact_and_no_metal(drawn):
    assert not [s for s in drawn.rects if s.net in ("n1", "n2") and s.layer in ("Cont.drawing", "Metal1.drawing")]


def test_no_metal2(drawn):
    assert not [s for s in drawn.rects if s.layer.startswith("Metal2")]


def test_each_diffusion_label_lies_on_its_diffusion(drawn):
    for net, layer, x, y in drawn.labels:
        if layer == "Activ.drawing":
            gates = sorted(g.x for g in drawn.gates if g.kind == "nmos" and net in g.terminals)
            assert len(gates) == 2 and gates[0] < x < gates[1]
            assert ROW.nmos_bottom < y < ROW.nmos_bottom + 0.41


# the cells' own limits

@pytest.mark.parametrize("name", list(GATES))
@pytest.mark.parametrize("setting, width, drawable", [
    ("GATE_PMOS", 1.13, True), ("GATE_PMOS", 1.12, False),
    ("GATE_NMOS", 0.41, True), ("GATE_NMOS", 0.40, False),
    ("INVERTER_NMOS", 0.41, True), ("INVERTER_NMOS", 0.40, False),
    ("INVERTER_PMOS", 0.41, True), ("INVERTER_PMOS", 0.40, False),
    ("GATE_NMOS", 0.8, True), ("GATE_PMOS", 1.6, True), ("INVERTER_PMOS", 1.6, True),
])
def test_widths_just_inside_and_just_past_the_layout_bound(monkeypatch, name, setting, width, drawable):
    monkeypatch.setattr(GATES[name], setting, width)
    if drawable:
        fresh(name)
    else:
        with pytest.raises(DrawError, match="contact"):
            fresh(name)


@pytest.mark.parametrize("name", list(GATES))
def test_both_gates_at_their_widest_devices(monkeypatch, name):
    for setting, width in (("GATE_NMOS", 0.8), ("GATE_PMOS", 1.6), ("INVERTER_NMOS", 0.8), ("INVERTER_PMOS", 1.6)):
        monkeypatch.setattr(GATES[name], setting, width)
    assert len(fresh(name).gates) == 12


@pytest.mark.parametrize("name", list(GATES))
def test_refuses_a_cell_too_narrow_for_its_diffusion(name):
    with pytest.raises(DrawError, match="too near the side"):
        fresh(name, sites=13)


@pytest.mark.parametrize("name", list(GATES))
def test_draws_with_a_lowered_contact_spacing(table_with, name):
    cell = fresh(name, rules=table_with("Cnt.f", 0.1))
    assert len(cell.gates) == 12


@pytest.mark.parametrize("columns", [
    (("XN1", "XP1", "A"), ("XN2", "XP2", "B"), ("XN3", "XP3", "bn"), ("XN4", "XP4", "an")),
    (("XN1", "XP1", "B"), ("XN2", "XP2", "A"), ("XN3", "XP3", "an"), ("XN4", "XP4", "bn")),
    (("XN1", "XP1", "B"), ("XN2", "XP2", "A"), ("XN3", "XP3", "bn"), ("XN4", "XP4", "bn")),
])
def test_columns_that_do_not_fit_the_inverters_are_refused(columns):
    cell = Cell("scaft_xor2_1", 14, RULES)
    with pytest.raises(DrawError, match="do not fit the inverters"):
        xor.draw(cell, (0.6, 1.2, 0.6, 1.4), scaft_xor2_1.LEFT, scaft_xor2_1.RIGHT, columns)


@pytest.mark.parametrize("x, track", [(0.715, 0.72), (0.72, 0.72), (0.725, 1.2), (5.89, 6.0)])
def test_the_first_track_at_or_after_a_point_on_both_sides_of_a_track(x, track):
    assert ROW.vertical_track(xor.nearest_at_or_after(ROW, x)) == pytest.approx(track)
