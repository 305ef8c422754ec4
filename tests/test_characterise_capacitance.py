import pytest

from scaft.characterise import liberty
from scaft.characterise.conditions import CORNERS, GRID
from scaft.characterise.library import bound_loads, load_bound, slowest_slews
from scaft.characterise.spice import CharacteriseError

LOADS = GRID.loads
LIMIT = GRID.slews[-1]


def test_a_bound_inside_the_grid_is_interpolated_in_load():
    # 2.0 ns at 0.1 pF and 3.0 ns at 0.2 pF reach 2.5 ns halfway
    assert load_bound([0.1, 0.2, 0.3, 0.5, 1.0, 2.0, 3.0], LOADS, LIMIT) == pytest.approx(0.15)


def test_slews_just_under_and_just_past_the_limit_at_the_greatest_load():
    assert load_bound([0.1, 0.2, 0.3, 0.5, 1.0, 2.0, 2.499], LOADS, LIMIT) == 0.2
    assert load_bound([0.1, 0.2, 0.3, 0.5, 1.0, 2.0, 2.501], LOADS, LIMIT) == pytest.approx(0.1 + 0.1 * 0.5 / 0.501)


def test_the_first_load_that_reaches_the_limit_sets_the_bound():
    assert load_bound([0.1, 2.5, 3.0, 2.0, 2.0, 2.0, 2.0], LOADS, LIMIT) == pytest.approx(0.005)


def test_a_slew_at_the_limit_at_the_least_load_gives_the_least_load():
    assert load_bound([2.5, 3.0, 3.1, 3.2, 3.3, 3.4, 3.5], LOADS, LIMIT) == 0.001
    assert load_bound([2.499, 2.6, 3.1, 3.2, 3.3, 3.4, 3.5], LOADS, LIMIT) == pytest.approx(0.001 + 0.004 * 0.001 / 0.101)


def passing(first):
    """A transmission-gate output's rows: the row of the greatest input slew starts at first ns at the least load."""
    table = [[0.2, 0.3, 0.5, 0.8, 1.4, 2.0, 3.0] for _ in GRID.slews]
    table[-1] = [first, first + 0.1, first + 0.3, first + 0.6, first + 1.0, first + 2.0, first + 4.0]
    return table


@pytest.mark.parametrize("order", [1, -1])
def test_rows_already_past_the_limit_at_the_least_load_are_left_out_and_named(order):
    cell = liberty.CellModel("scaft_inv_1", 1.0)
    cell.outputs["Y"] = output_with(*[passing(2.535), rows(2.2)][::order])
    said = []
    bound_loads({"slow": [cell]}, GRID, said.append)
    # the other rows reach 2.5 ns at 0.15 pF (2.0 at 0.1, 3.0 at 0.2), the row that starts at 2.535 ns is left out
    assert cell.outputs["Y"].max_capacitance == pytest.approx(0.15)
    assert said == ["note: max_capacitance of scaft_inv_1 Y at slow leaves out 1 table rows whose slew is 2.5 ns or "
                    "more already at the least load"]


def test_a_row_just_under_the_limit_at_the_least_load_is_kept():
    cell = liberty.CellModel("scaft_inv_1", 1.0)
    cell.outputs["Y"] = output_with(passing(2.499))
    bound_loads({"slow": [cell]}, GRID, [].append)
    assert cell.outputs["Y"].max_capacitance == pytest.approx(0.001 + 0.004 * 0.001 / 0.1)


def test_every_row_past_the_limit_gives_the_least_load_and_is_named():
    cell = liberty.CellModel("scaft_inv_1", 1.0)
    cell.outputs["Y"] = output_with([[2.535] * len(LOADS)] * len(GRID.slews))
    cell.outputs["Y"].timing[0].slew[0] = cell.outputs["Y"].timing[0].slew[1]
    said = []
    bound_loads({"slow": [cell]}, GRID, said.append)
    assert cell.outputs["Y"].max_capacitance == 0.001
    assert said[-1] == ("note: max_capacitance of scaft_inv_1 Y at slow is the least load of the grid, 0.001 pF, where its "
                        "slowest slew is already 2.535 ns")


def test_a_short_row_fails():
    with pytest.raises(CharacteriseError, match="6 slews against 7 loads"):
        load_bound([0.1] * 6, LOADS, LIMIT)


def output_with(*tables):
    output = liberty.Output("!A")
    for at, table in enumerate(tables):
        timing = liberty.Timing("A", "negative_unate")
        timing.slew = {1: table, 0: [[0.0] * len(LOADS)] * len(GRID.slews)}
        output.timing.append(timing)
    return output


def rows(last):
    """A table whose every row rises to this value at the greatest load."""
    return [[0.1, 0.2, 0.3, 0.5, 1.0, 2.0, last - row * 0.01] for row in range(len(GRID.slews))]


@pytest.mark.parametrize("order", [1, -1])
def test_the_slowest_slews_take_the_greatest_table_in_either_order(order):
    slews, passed = slowest_slews(output_with(*[rows(2.2), rows(3.0)][::order]), LIMIT)
    assert slews[-1] == 3.0 and slews[0] == 0.1 and passed == 0


def test_every_corner_takes_the_bound_of_the_slow_tables():
    cells = {}
    for corner, last in (("typ", 2.2), ("slow", 3.0)):
        cell = liberty.CellModel("scaft_inv_1", 1.0, leakage=[({"A": 0}, 1.0)])
        cell.outputs["Y"] = output_with(rows(last))
        cells[corner] = [cell]
    said = []
    bound_loads(cells, GRID, said.append)
    assert [cells[corner][0].outputs["Y"].max_capacitance for corner in cells] == [pytest.approx(0.15)] * 2
    assert not said
    text = liberty.library_text(CORNERS["typ"], cells["typ"])
    assert "max_capacitance : 0.15;" in text


def test_a_cell_missing_from_the_slow_library_takes_its_own_tables_and_is_named():
    cell = liberty.CellModel("scaft_inv_1", 1.0)
    cell.outputs["Y"] = output_with(rows(2.2))
    said = []
    bound_loads({"typ": [cell], "slow": []}, GRID, said.append)
    assert cell.outputs["Y"].max_capacitance == 0.2
    assert said and "scaft_inv_1 at typ comes from its typ tables" in said[0]
