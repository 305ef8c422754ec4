from types import SimpleNamespace

import pytest

from scaft.cells.functions import Expression, FunctionError, logic
from scaft.characterise import library, plan
from scaft.characterise.conditions import Grid
from scaft.characterise.measure import Measured
from scaft.characterise.spice import Transition

ADDER = ("A", "B", "CI", "S", "CO", "VDD", "VSS")


def test_pick_takes_the_slowest_and_fastest_in_either_order():
    delays = {"one": (0.10, 0.30, 1.00), "two": (0.12, 0.33, 1.10), "three": (0.09, 0.29, 0.95)}
    assert plan.pick(delays) == ("two", "three")
    assert plan.pick(dict(reversed(list(delays.items())))) == ("two", "three")


def test_pick_weighs_each_point_alike():
    # the first key is slower only at the greatest point, by less than the second is slower at the other two
    delays = {"late": (0.100, 0.300, 1.05), "early": (0.150, 0.450, 1.00)}
    assert plan.pick(delays)[0] == "early"
    assert plan.pick(dict(reversed(list(delays.items()))))[0] == "early"


def test_pick_refuses_nothing_and_uneven_screens():
    with pytest.raises(ValueError):
        plan.pick({})
    with pytest.raises(ValueError):
        plan.pick({"one": (0.1, 0.2, 0.3), "two": (0.1, 0.2)})


def test_adder_side_states_and_senses():
    adder = logic("scaft_fa_ccmos_1", ADDER)
    assert adder.inputs == ("A", "B", "CI")
    assert plan.side_states(adder, "A") == [(("B", 0), ("CI", 0)), (("B", 0), ("CI", 1)), (("B", 1), ("CI", 0)), (("B", 1), ("CI", 1))]
    assert plan.moved(adder, "A", (("B", 1), ("CI", 0)), 1) == (("S", 0), ("CO", 1))
    assert plan.moved(adder, "A", (("B", 0), ("CI", 0)), 1) == (("S", 1),)
    assert plan.sense(adder, "A", "S") == "non_unate"
    assert plan.sense(adder, "A", "CO") == "positive_unate"
    assert plan.sense(adder, "A", "S", [(("B", 1), ("CI", 0))]) == "negative_unate"
    assert plan.dependent(adder, "A", "CO") == [(("B", 0), ("CI", 1)), (("B", 1), ("CI", 0))]
    assert plan.candidates(adder, "A", "S", 1) == [((("B", 0), ("CI", 0)), 1), ((("B", 0), ("CI", 1)), 0),
                                                   ((("B", 1), ("CI", 0)), 0), ((("B", 1), ("CI", 1)), 1)]
    assert plan.input_edge(adder, "A", "CO", (("B", 0), ("CI", 1)), 0) == 0
    assert plan.when((("B", 1), ("CI", 0))) == "B&!CI"
    assert plan.sdf_cond((("B", 1), ("CI", 0))) == "B == 1'b1 && CI == 1'b0"


def test_inverter_has_one_side_state():
    inverter = logic("scaft_inv_1", ("A", "Y", "VDD", "VSS"))
    assert plan.side_states(inverter, "A") == [()]
    assert plan.sense(inverter, "A", "Y") == "negative_unate"
    assert plan.moved(inverter, "A", (), 1) == (("Y", 0),)


def test_expressions():
    carry = Expression("(A&B)|(A&CI)|(B&CI)")
    assert [carry({"A": a, "B": b, "CI": c}) for a in (0, 1) for b in (0, 1) for c in (0, 1)] == [0, 0, 0, 1, 0, 1, 1, 1]
    assert Expression("A^B^CI").verilog() == "((A ^ B) ^ CI)"
    assert Expression("!A").verilog() == "~A"
    assert Expression("A|B&C")({"A": 0, "B": 1, "C": 0}) == 0
    for garbled in ("A&", "(A|B", "A+B", "", "A B"):
        with pytest.raises(FunctionError):
            Expression(garbled)


def test_logic_refuses_a_table_that_does_not_fit_the_netlist():
    with pytest.raises(FunctionError):
        logic("scaft_inv_1", ("A", "Z", "VDD", "VSS"))
    with pytest.raises(FunctionError):
        logic("scaft_inv_1", ("A", "B", "Y", "VDD", "VSS"))
    with pytest.raises(FunctionError):
        logic("nokit_inv_1", ("A", "Y", "VDD", "VSS"))


def test_unconditional_tables_take_the_greater_entry_in_either_order():
    from scaft.characterise.library import greatest
    slow, fast = [[0.5, 0.9], [1.2, 2.0]], [[0.4, 1.0], [1.1, 2.1]]
    assert greatest([slow, fast]) == [[0.5, 1.0], [1.2, 2.1]]
    assert greatest([fast, slow]) == [[0.5, 1.0], [1.2, 2.1]]


@pytest.mark.parametrize("name, ports, level", [("scaft_tiehi", ("L_HI", "VDD", "VSS"), 1), ("scaft_tielo", ("L_LO", "VDD", "VSS"), 0)])
def test_a_tie_has_no_input_and_one_state(name, ports, level):
    tie = logic(name, ports)
    assert tie.inputs == () and tie.vectors() == [{}]
    assert tie.values({}) == {ports[0]: level}
    assert tie.outputs[ports[0]].verilog() == f"1'b{level}"


def test_a_tie_named_with_an_input_is_refused():
    with pytest.raises(FunctionError, match="move no output"):
        logic("scaft_tiehi", ("A", "L_HI", "VDD", "VSS"))


def test_a_fill_has_no_logic():
    fill = logic("scaft_fill_1", ("VDD", "VSS"))
    assert fill.inputs == () and fill.outputs == {}


XOR = ("A", "B", "Y", "VDD", "VSS")
SMALL = Grid(slews=(0.1, 0.2), loads=(0.01, 0.02), screen=((0, 0), (1, 1)), middle=(0, 0))
LOW, HIGH = (("B", 0),), (("B", 1),)


def figures(delay, slew):
    return Measured({"Y": delay}, {"Y": slew}, 0.01, 0.001)


def xor_work(screened):
    """XOR2's work with screens of A and B at both screening points; screened gives (delay, slew) pairs of
    each of A's ways by (side, input edge), and B's ways all take (0.1, 0.1)."""
    cell = logic("scaft_xor2_1", XOR)
    work = library.CellWork(SimpleNamespace(name="typ", vdd=3.3), "scaft_xor2_1", None, XOR, cell, 1.0, None)
    for pin in cell.inputs:
        work.screens[pin], work.screen_transitions[pin] = {}, {}
        for side in plan.side_states(cell, pin):
            for way in (1, 0):
                pairs = screened[side, way] if pin == "A" else [(0.1, 0.1)] * 2
                moved = plan.moved(cell, pin, side, way)
                work.screens[pin][side, way] = [figures(*pair) for pair in pairs]
                work.screen_transitions[pin][side, way] = [Transition(pin, way, side, SMALL.slews[row], SMALL.loads[column], moved)
                                                           for row, column in SMALL.screen]
    return work


def plain(delay, slew):
    return {(LOW, 1): [(delay, slew)] * 2, (HIGH, 0): [(delay / 2, slew)] * 2,
            (LOW, 0): [(delay, slew)] * 2, (HIGH, 1): [(delay / 2, slew)] * 2}


def test_every_way_of_every_arc_is_swept():
    work = xor_work(plain(0.4, 0.3))
    every = {(pin, side, way) for pin in "AB" for side in plan.side_states(work.logic, pin) for way in (1, 0)}
    assert library.choose(work) == every
    assert work.choices["A", "Y", 1] == ((LOW, 1), (HIGH, 0))


def swept_model(delays):
    """The model of XOR2 whose sweeps of A give each way its own delay, and slews a tenth of it."""
    work = xor_work(plain(0.4, 0.3))
    for pin, side, way in library.choose(work):
        delay = delays[side, way] if pin == "A" else 0.1
        work.sweeps[pin, side, way] = [Measured({"Y": delay}, {"Y": delay / 10}, delay * 100, 0.001)] * 4
    return library.model(work, SMALL)


@pytest.mark.parametrize("delays", [{(LOW, 1): 0.4, (HIGH, 0): 0.2, (LOW, 0): 0.3, (HIGH, 1): 0.5},
                                    {(LOW, 1): 0.2, (HIGH, 0): 0.4, (LOW, 0): 0.5, (HIGH, 1): 0.3}])
def test_each_side_state_has_both_edges_from_its_own_sweeps(delays):
    arcs = [timing for timing in swept_model(delays).outputs["Y"].timing if timing.related == "A"]
    assert [timing.side for timing in arcs] == [None, LOW, HIGH]
    default, low, high = arcs
    # B low: A rising raises Y; B high: A falling raises Y
    assert low.sense == "positive_unate" and high.sense == "negative_unate"
    for group, rise, fall in ((low, (LOW, 1), (LOW, 0)), (high, (HIGH, 0), (HIGH, 1))):
        assert group.delay == {1: [[delays[rise]] * 2] * 2, 0: [[delays[fall]] * 2] * 2}
        assert group.slew[1] == [[delays[rise] / 10] * 2] * 2
    assert default.delay[1] == [[max(delays[LOW, 1], delays[HIGH, 0])] * 2] * 2
    assert default.delay[0] == [[max(delays[LOW, 0], delays[HIGH, 1])] * 2] * 2
    assert default.slew[0] == [[max(delays[LOW, 0], delays[HIGH, 1]) / 10] * 2] * 2


def test_power_comes_from_the_slowest_way_by_screening():
    # screened, A rising with B low is the slowest way to a rising Y; its sweep holds less energy than the other
    model = swept_model({(LOW, 1): 0.2, (HIGH, 0): 0.4, (LOW, 0): 0.5, (HIGH, 1): 0.3})
    (power,) = [power for power in model.outputs["Y"].power if power.related == "A"]
    assert power.energy[1] == [[pytest.approx(20.0)] * 2] * 2
