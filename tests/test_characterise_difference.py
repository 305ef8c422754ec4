import copy

import pytest

from scaft.characterise import difference, liberty
from scaft.characterise.conditions import CORNERS, Grid

TYPICAL = CORNERS["typ"]
GRID = Grid(slews=(0.1, 1.0), loads=(0.01, 0.1), screen=((0, 0), (1, 1)), middle=(0, 0))


def model():
    timing = liberty.Timing("A", "negative_unate")
    timing.delay = {1: [[0.10, 0.20], [0.30, 0.40]], 0: [[0.11, 0.21], [0.31, 0.41]]}
    timing.slew = {1: [[0.05, 0.15], [0.25, 0.35]], 0: [[0.06, 0.16], [0.26, 0.36]]}
    power = liberty.Power("A")
    power.energy = {1: [[0.01, 0.02], [0.03, 0.04]], 0: [[0.015, 0.025], [0.035, 0.045]]}
    output = liberty.Output("!A", [timing], [power])
    return liberty.CellModel("scaft_inv_1", 4.0, {"A": (0.004, 0.005)}, {"Y": output}, [({"A": 0}, 2.0), ({"A": 1}, 3.0)])


def written(path, cell):
    liberty.write(path, TYPICAL, [cell], GRID)
    return path


def test_an_unchanged_library_has_no_change(tmp_path):
    old = written(tmp_path / "old.lib", model())
    changes = difference.compare(old, old)
    assert {change.kind for change in changes} == set(difference.ORDER)
    assert all(change.relative == 0 for change in changes)
    assert sum(change.kind == "delay" for change in changes) == 8


@pytest.mark.parametrize("first, second", [((0, 0, 1.010), (1, 1, 1.020)), ((0, 0, 1.020), (1, 1, 1.010))])
def test_the_largest_change_is_found_in_either_order(tmp_path, first, second):
    new = model()
    timing = new.outputs["Y"].timing[0]
    for row, column, factor in (first, second):
        timing.delay[1][row][column] *= factor
    timing.slew[0][1][0] *= 0.97
    found = difference.largest(difference.compare(written(tmp_path / "old.lib", model()), written(tmp_path / "new.lib", new)))
    change = found["delay"]
    assert change.relative == pytest.approx(0.02)
    assert change.where.endswith(f"cell_rise at {GRID.slews[1 if first[2] < second[2] else 0]:g} ns, "
                                 f"{GRID.loads[1 if first[2] < second[2] else 0]:g} pF")
    assert found["slew"].relative == pytest.approx(0.03)
    assert found["energy"].relative == 0


def test_capacitance_and_leakage_changes(tmp_path):
    new = model()
    new.inputs["A"] = (0.004, 0.0051)
    new.leakage = [({"A": 0}, 2.0), ({"A": 1}, 3.3)]
    found = difference.largest(difference.compare(written(tmp_path / "old.lib", model()), written(tmp_path / "new.lib", new)))
    assert found["capacitance"].relative == pytest.approx(0.02)
    assert found["capacitance"].where.endswith("fall_capacitance")
    assert found["leakage"].relative == pytest.approx(0.1)
    assert "when A" in found["leakage"].where


def test_a_zero_that_moves_is_an_infinite_change():
    assert difference.Change("leakage", "x", 0.0, 1e-6).relative == float("inf")
    assert difference.Change("leakage", "x", 0.0, 0.0).relative == 0


def test_a_missing_group_is_refused_both_ways(tmp_path):
    fewer = model()
    fewer.outputs["Y"].power = []
    full, short = written(tmp_path / "full.lib", model()), written(tmp_path / "short.lib", fewer)
    with pytest.raises(liberty.LibertyError, match="lacks 8 entries"):
        difference.compare(full, short)
    with pytest.raises(liberty.LibertyError, match="has 8 entries"):
        difference.compare(short, full)


def test_a_conditional_group_is_told_from_the_unconditional_one(tmp_path):
    new = model()
    twin = copy.deepcopy(new.outputs["Y"].timing[0])
    twin.side = (("B", 0),)
    new.outputs["Y"].timing.append(twin)
    with pytest.raises(liberty.LibertyError, match="when !B"):
        difference.compare(written(tmp_path / "old.lib", model()), written(tmp_path / "new.lib", new))


def test_a_named_cell_must_be_in_the_library(tmp_path):
    old = written(tmp_path / "old.lib", model())
    assert difference.compare(old, old, ["scaft_inv_1"])
    with pytest.raises(liberty.LibertyError, match="no cell nokit_inv_1"):
        difference.compare(old, old, ["nokit_inv_1"])


def test_a_garbled_or_missing_file_fails(tmp_path, capsys):
    old = written(tmp_path / "old.lib", model())
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(old.read_text().replace("cell_leakage_power : 2.5;", "cell_leakage_power : two;"))
    assert difference.main([str(old), str(garbled)]) == 1
    assert "not a number" in capsys.readouterr().err
    assert difference.main([str(old), str(tmp_path / "none.lib")]) == 1
    assert "no such Liberty file" in capsys.readouterr().err
    assert difference.main([str(old), str(old)]) == 0
    assert "delay" in capsys.readouterr().out
