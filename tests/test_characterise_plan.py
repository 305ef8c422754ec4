from types import SimpleNamespace

import pytest

from scaft.cells.functions import Expression, FunctionError, logic
from scaft.characterise import library, plan
from scaft.characterise.conditions import Grid
from scaft.characterise.measure import Measured
from scaft.characterise.spice import CharacteriseError, Transition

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


def test_ways_slowest_at_any_point_in_either_order():
    # the screen of A to a falling S at typ: the slowest by score loses the greatest point
    delays = {"by score": (0.408, 0.620, 1.806), "at the greatest point": (0.282, 0.509, 1.884), "never": (0.200, 0.430, 1.747)}
    assert plan.greatest_at_points(delays) == ("by score", "at the greatest point")
    backwards = dict(reversed(list(delays.items())))
    assert plan.greatest_at_points(backwards) == ("at the greatest point", "by score")
    assert plan.pick(delays)[0] == plan.pick(backwards)[0] == "by score"


def test_ways_slowest_at_any_point_refuse_nothing_and_uneven_screens():
    with pytest.raises(ValueError):
        plan.greatest_at_points({})
    with pytest.raises(ValueError):
        plan.greatest_at_points({"one": (0.1, 0.2, 0.3), "two": (0.1, 0.2)})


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


def corner_work(corner, fastest_rise, fastest_fall):
    """The choices of the adder's B-to-S arc at one corner, with the given fastest side states."""
    adder = logic("scaft_fa_ccmos_1", ADDER)
    work = library.CellWork(SimpleNamespace(name=corner), "scaft_fa_ccmos_1", None, ADDER, adder, 0.0, None)
    slowest = ((("A", 0), ("CI", 0)), 1)
    work.choices = {("B", "S", 1): (slowest, fastest_rise, ()), ("B", "S", 0): (slowest, fastest_fall, ())}
    return work


RISE_AC = ((("A", 1), ("CI", 1)), 1)
FALL_NAC = ((("A", 0), ("CI", 1)), 1)
FALL_NANC = ((("A", 0), ("CI", 0)), 0)


def test_conditional_groups_are_the_union_over_corners_in_either_order():
    typ, slow = corner_work("typ", RISE_AC, FALL_NAC), corner_work("slow", RISE_AC, FALL_NANC)
    union = {(RISE_AC[0], 1, 1), (FALL_NAC[0], 0, 1), (FALL_NANC[0], 0, 0)}
    assert set(library.conditional_ways([typ, slow])[("B", "S")]) == union
    assert set(library.conditional_ways([slow, typ])[("B", "S")]) == union


def test_conditional_groups_of_agreeing_corners_are_unchanged():
    typ, slow = corner_work("typ", RISE_AC, FALL_NAC), corner_work("slow", RISE_AC, FALL_NAC)
    assert library.conditional_ways([typ, slow]) == {("B", "S"): [(RISE_AC[0], 1, 1), (FALL_NAC[0], 0, 1)]}


def test_conditional_groups_refuse_corners_with_different_arcs():
    typ, slow = corner_work("typ", RISE_AC, FALL_NAC), corner_work("slow", RISE_AC, FALL_NAC)
    del slow.choices["B", "S", 0]
    with pytest.raises(CharacteriseError, match="arcs differ"):
        library.conditional_ways([typ, slow])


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


@pytest.mark.parametrize("order", [1, -1])
def test_the_way_of_the_greatest_slew_at_a_point_is_swept_in_either_order(order):
    # A falling with B high is fast but gives the greatest slew at the second point
    screened = plain(0.4, 0.3) | {(HIGH, 0): [(0.2, 0.3), (0.2, 0.5)]}
    work = xor_work(dict(list(screened.items())[::order]))
    needed = library.choose(work)
    assert (HIGH, 0) in work.slewiest["A", "Y", 1] and (HIGH, 1) not in work.slewiest["A", "Y", 1]
    assert needed["A", HIGH, 0] is False and work.choices["A", "Y", 1][0] == (LOW, 1)


def test_every_way_sweeps_every_way():
    work = xor_work(plain(0.4, 0.3))
    every = {(pin, side, way) for pin in "AB" for side in plan.side_states(work.logic, pin) for way in (1, 0)}
    assert set(library.choose(work, every_way=True)) == every != set(library.choose(work))


def test_unconditional_tables_take_every_screened_way_at_the_screening_points():
    work = xor_work(plain(0.4, 0.3) | {(HIGH, 0): [(0.2, 0.9), (0.2, 0.3)]})
    needed = library.choose(work)
    work.conditional = library.conditional_ways([work])
    for pin, side, way in {**needed, **{("A", side, way): True for (_, output), ways in work.conditional.items()
                                        for side, _, way in ways}}:
        work.sweeps[pin, side, way] = [figures(0.4, 0.3)] * 4
    # the sweep of A falling with B high gave less than its own screen at the first point
    work.sweeps["A", HIGH, 0] = [figures(0.2, 0.3)] * 4
    model = library.model(work, SMALL)
    (default, *_) = [timing for timing in model.outputs["Y"].timing if timing.related == "A" and timing.side is None]
    assert default.slew[1] == [[0.9, 0.3], [0.3, 0.3]]
    assert default.delay[1] == [[0.4, 0.4], [0.4, 0.4]]
