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

ROUTED = ["scaft_fa_cpl_1"]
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
