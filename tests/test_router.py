import hashlib
import subprocess
from dataclasses import replace

import pytest

from scaft import cells, template
from scaft.cells import scaft_fa_cpl_1 as adder
from scaft.draw import Cell, DrawError, router
from scaft.draw.router import Placement, Strip
from scaft.rules import TABLE, Rules

from conftest import ROOT

ROUTED = ["scaft_fa_cpl_1", "scaft_fa_xorxnor_1"]
# the spacings that the router's placement and rows are built from
SPACINGS = ["Act.b", "Gat.b", "Gat.b1", "Gat.d", "Cnt.b", "Cnt.e", "Cnt.f", "M1.b", "M1.e", "M2.b", "V1.b"]


def digest(cell, path):
    cell.write_gds(path)
    return hashlib.sha256(path.read_bytes()).hexdigest()


@pytest.fixture(scope="module")
def drawn():
    return {name: cells.make(name) for name in ROUTED}


@pytest.mark.parametrize("name", ROUTED)
def test_two_draws_give_the_same_gds(tmp_path, drawn, name):
    assert digest(drawn[name], tmp_path / "first.gds") == digest(cells.make(name), tmp_path / "second.gds")


@pytest.mark.parametrize("name", ROUTED)
def test_draws_under_the_spacing_faults_table(tmp_path, name):
    table = tmp_path / "tech" / "sg13g2_rules.toml"
    table.parent.mkdir()
    table.write_text(TABLE.read_text())
    patched = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(ROOT / "tests/faults/rule_spacing.patch")],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    rules = Rules(table)
    assert rules["Cnt.f"] < Rules()["Cnt.f"]
    assert cells.make(name, rules).gates


@pytest.mark.parametrize("name", ROUTED)
@pytest.mark.parametrize("rule", SPACINGS)
def test_draws_with_each_spacing_lowered_by_a_tenth(table_with, name, rule):
    value = round(Rules()[rule] * 0.9, 4)
    cell = cells.make(name, table_with(rule, value))
    assert cell.sites == cells.make(name).sites


@pytest.mark.parametrize("rule, value, says", [
    ("Cnt.e", 0.155, "an NMOS of 0.4 um comes within Cnt.e of the gate contacts on row L0"),
    ("Gat.d", 0.095, "Gat.d of 0.095 um, above the committed 0.07 um, takes row"),
    ("M1.b", 0.19, "wiring rows 0.39 um apart cannot keep M1.b"),
    ("M1.e", 0.25, "within M1.e"),
    ("M2.b", 0.29, "cannot keep M2.b"),
    ("Cnt.c", 0.10, "cannot enclose its contact row by Cnt.c"),
    ("Gat.b", 0.25, "pSD.j1 + pSD.i1"),
])
def test_a_raised_rule_that_cannot_fit_stops_the_cell_by_name(table_with, rule, value, says):
    with pytest.raises(DrawError, match="^scaft_fa_cpl_1: ") as error:
        cells.make("scaft_fa_cpl_1", table_with(rule, value))
    assert says in str(error.value)


def test_a_raised_contact_spacing_makes_the_cell_wider(table_with):
    wider = cells.make("scaft_fa_cpl_1", table_with("Cnt.f", 0.2))
    assert wider.sites > cells.make("scaft_fa_cpl_1").sites


# placements that are wrong

def small(**changes):
    nmos = (Strip("nmos", ("VSS", "XN", "Y"), 0.4),)
    pmos = (Strip("pmos", ("VDD", "XP", "Y"), 0.5, ("XP", "XN")),)
    given = dict(name="small", nmos=nmos, pmos=pmos, gates={"XN": "A", "XP": "A"}, inputs=("A",), outputs=("Y",))
    given.update(changes)
    return Placement(**given)


def draw_small(placement):
    rules = Rules()
    cell = Cell(placement.name, router.sites(placement, rules, template.build(rules)), rules)
    router.draw(cell, placement)
    return cell


def test_a_small_placement_draws_and_routes():
    cell = draw_small(small())
    assert sorted(gate.device for gate in cell.gates) == ["XN", "XP"]
    assert cell.routing["metal2_tracks"] == []


@pytest.mark.parametrize("changes, says", [
    ({"gates": {"XN": "A", "XP": "A", "XQ": "A"}}, "XQ has a gate net but lies in no strip"),
    ({"gates": {"XN": "A"}}, "XP has no gate net"),
    ({"gates": {"XN": "A", "XP": "K"}}, "K has a single pin"),
    ({"inputs": ("A", "Z")}, "the pin Z is on no device"),
    ({"probed": ("w",)}, "the probed net w is not in the cell"),
    ({"nmos": (Strip("nmos", ("VSS", "XN"), 0.4),)}, "must start and end on a net"),
    ({"nmos": (Strip("nmos", ("VSS", "XN", ("Y", False)), 0.4),)}, "must end on contacts"),
    ({"nmos": (Strip("nmos", ("VDD", "XN", "Y"), 0.4),)}, "VDD has a contact in the NMOS band"),
    ({"nmos": (Strip("pmos", ("VSS", "XN", "Y"), 0.4),)}, "a pmos strip is listed among the NMOS strips"),
    ({"pmos": (Strip("pmos", ("VDD", "XP", "Y"), 0.5, ("XP", "XM")),)}, "XP is to sit over XM"),
])
def test_a_wrong_placement_stops_with_a_clear_error(changes, says):
    with pytest.raises(DrawError, match=says):
        draw_small(small(**changes))


# the router's own limits, each just past

def draw_adder(**changes):
    placement = replace(adder.placement(), **changes)
    return draw_small(placement)


def test_rounds_just_enough_and_one_short_for_the_adder():
    needed = cells.make("scaft_fa_cpl_1").routing["rounds"]
    assert needed > 1
    assert draw_adder(rounds=needed).routing["rounds"] == needed
    with pytest.raises(DrawError, match=f"still wanted by two nets after {needed - 1} rounds, nets left open: "):
        draw_adder(rounds=needed - 1)


def test_metal2_tracks_just_enough_and_one_short_for_the_adder():
    used = len(cells.make("scaft_fa_cpl_1").routing["metal2_tracks"])
    assert used <= adder.METAL2_TRACKS
    assert len(draw_adder(metal2_tracks=used).routing["metal2_tracks"]) == used
    with pytest.raises(DrawError, match=f"Metal2 on {used} tracks, more than the {used - 1}"):
        draw_adder(metal2_tracks=used - 1)


def test_a_cell_narrower_than_its_placement_is_refused():
    placement = adder.placement()
    rules = Rules()
    needed = router.sites(placement, rules, template.build(rules))
    with pytest.raises(DrawError, match=f"needs {needed} sites, more than the cell's {needed - 1}"):
        router.draw(Cell("scaft_fa_cpl_1", needed - 1, rules), placement)


def test_two_levels_of_metal2_on_one_track_keep_a_level_between_them():
    assert router.slots(3, "N", "L1")[-1] < router.slots(3, "M", "R")[0]
    assert router.slots(3, "N", "L2")[-1] >= router.slots(3, "M", "R")[0]


# placement by hand

def test_track_steps_against_a_hand_count():
    rules = Rules()
    steps = router.steps(rules, template.build(rules))
    # contact to gate: 0.08 + 0.11 + 0.225 = 0.415 um, one track of 0.48 um; over a junction 0.45 + 0.25 um,
    # two tracks; contact to contact across a gap 2 x 0.15 + 0.21 um, two tracks; the first contact's
    # diffusion at 0.15 um from the side puts it on track 1
    assert (steps.contact_gate, steps.gate_gate, steps.strip_gap, steps.first, steps.side) == (1, 2, 2, 1, 1)


def test_narrowest_placement_against_a_hand_count():
    # an inverter strip packed at the contacted poly pitch: 0.15 + 0.07 + 0.16 + 0.11 + 0.45 + 0.11 + 0.16
    # + 0.07 + 0.15 = 1.43 um, three sites of 0.48 um
    rules = Rules()
    assert router.narrowest(small(), rules, template.build(rules)) == 3
    # on the tracks the same inverter takes contacts on tracks 1 and 3 and the side track 4: five sites
    assert router.sites(small(), rules, template.build(rules)) == 5


# widths beyond the contact rows and the gate rows

def activ(cell):
    return sorted((round(s.y0, 4), round(s.y1, 4), round(s.x1 - s.x0, 4)) for s in cell.rects if s.layer == "Activ.drawing")


def gate_contacts(cell, device):
    """Heights of the poly contacts on the track of a device's gate."""
    x = next(gate.x for gate in cell.gates if gate.device == device)
    return sorted(round((s.y0 + s.y1) / 2, 4) for s in cell.rects
                  if s.layer == "Cont.drawing" and abs((s.x0 + s.x1) / 2 - x) < 1e-6 and s.net in ("A", "B"))


def test_an_nmos_narrower_than_its_contact_gets_a_pad_around_each_contact():
    cell = draw_small(small(nmos=(Strip("nmos", ("VSS", "XN", "Y"), 0.2),)))
    # the channel keeps the contact row's top at 0.51 + 0.15 um, and each pad encloses its contact by Cnt.c
    nmos = [shape for shape in activ(cell) if shape[1] < 1.0]
    assert (0.46, 0.66) in {shape[:2] for shape in nmos}
    assert [shape[:2] for shape in nmos].count((0.36, 0.66)) == 2
    assert next(gate.width for gate in cell.gates if gate.device == "XN") == 0.2


@pytest.mark.parametrize("kind, width, bottom", [("nmos", 0.3, 0.36), ("nmos", 0.38, 0.28), ("nmos", 0.39, 0.27),
                                                 ("pmos", 0.3, 1.92), ("pmos", 0.31, 1.91)])
def test_a_strip_too_narrow_for_its_contact_from_the_foot_is_raised_to_it(kind, width, bottom):
    changes = {"nmos": (Strip("nmos", ("VSS", "XN", "Y"), width),)} if kind == "nmos" else \
        {"pmos": (Strip("pmos", ("VDD", "XP", "Y"), width, ("XP", "XN")),)}
    cell = draw_small(small(**changes))
    assert (bottom, round(bottom + width, 4)) in {shape[:2] for shape in activ(cell)}
    assert len(activ(cell)) == 2


def gate_levels(placement):
    """The rows offered to each gate, from the placed strips alone."""
    rules = Rules()
    nmos, pmos, needed = router.place(placement, rules, template.build(rules))
    cell = Cell(placement.name, needed, rules)
    grid = router.Grid(cell)
    columns = router.draw_strips(cell, grid, placement, nmos, pmos)
    return {pin.device: pin.levels for pin in router.gate_pins(cell, grid, placement, columns)}


def split(nmos_width, pmos_width):
    return small(nmos=(Strip("nmos", ("VSS", "XN", "Y"), nmos_width),),
                 pmos=(Strip("pmos", ("VDD", "XP", "Y"), pmos_width, ("XP", "XN")),),
                 gates={"XN": "A", "XP": "B"}, inputs=("A", "B"))


@pytest.mark.parametrize("width, rows", [(0.41, ("L0", "L1")), (0.6, ("L1",)), (0.8, ("L1",))])
def test_an_nmos_wider_than_the_lowest_gate_row_gives_that_row_up(width, rows):
    assert gate_levels(split(width, 0.5))["XN"] == rows


@pytest.mark.parametrize("width, rows", [(1.0, ("U2",)), (1.6, ("L0", "L1", "L2"))])
def test_a_wide_pmos_alone_on_its_track_is_contacted_between_the_bands(width, rows):
    # XQ shares the gate net of the NMOS under it, and XP, two tracks on, has no NMOS under it
    placement = small(pmos=(Strip("pmos", ("VDD", "XQ", ("w", False), "XP", "Y"), width),),
                      gates={"XN": "A", "XQ": "A", "XP": "B"}, inputs=("A", "B"))
    assert gate_levels(placement)["XP"] == rows


@pytest.mark.parametrize("width, nmos, pmos", [(1.0, ("L0", "L1"), ("U2",)), (1.6, ("L0",), ("L2",))])
def test_a_wide_pmos_over_an_nmos_of_another_gate_net_takes_the_highest_row_between_the_bands(width, nmos, pmos):
    levels = gate_levels(split(0.4, width))
    assert (levels["XN"], levels["XP"]) == (nmos, pmos)


def test_a_wide_pmos_over_a_wide_nmos_of_another_gate_net_has_no_row():
    with pytest.raises(DrawError, match="the gate of XN on track 2 has no row"):
        gate_levels(split(0.6, 1.6))


@pytest.mark.parametrize("kind, width, says", [
    ("nmos", 0.15, ""), ("nmos", 0.145, "an NMOS of 0.145 um is narrower than Act.a"),
    ("pmos", 1.6, ""), ("pmos", 1.605, "a PMOS of 1.605 um is wider than its band"),
    ("nmos", 0.8, ""), ("nmos", 0.805, "an NMOS of 0.805 um is wider than its band")])
def test_widths_just_inside_and_just_past_the_diffusion_limits(kind, width, says):
    changes = {"nmos": (Strip("nmos", ("VSS", "XN", "Y"), width),)} if kind == "nmos" else \
        {"pmos": (Strip("pmos", ("VDD", "XP", "Y"), width, ("XP", "XN")),)}
    if not says:
        assert draw_small(small(**changes)).gates
    else:
        with pytest.raises(DrawError, match=says):
            draw_small(small(**changes))


def test_pads_that_come_within_gat_d_of_the_gate_stop_the_cell(table_with):
    rules = table_with("Gat.d", 0.11)
    placement = small(nmos=(Strip("nmos", ("VSS", "XN", "Y"), 0.2),))
    cell = Cell(placement.name, router.sites(placement, rules, template.build(rules)), rules)
    with pytest.raises(DrawError, match="contact pads of an NMOS of 0.2 um come within Gat.d"):
        router.draw(cell, placement)
