import itertools
import math
from collections import Counter
from contextlib import nullcontext
from dataclasses import replace

import pytest

from scaft import access, cells, netlist, template
from scaft.cells import scaft_fa_xorxnor_1 as adder
from scaft.draw import Cell, DrawError, router
from scaft.rules import Rules
from scaft.study.run import CORNERS, definition, simulate

from conftest import CASES

CELL = "scaft_fa_xorxnor_1"
DECK = CASES / "fa_xorxnor" / "states.sp"
CORNERS_RUN = [("slow", -40), ("slow", 150), ("typ", 25)]
# the specification's swing row, and the sweep's own bound on full swing
SPEC_LOSS = 0.10
FULL = 0.01
NODES = ("S", "CO", "x", "xn")


@pytest.fixture(scope="module")
def schematic():
    return netlist.subckt(cells.schematic_path(CELL), CELL)


def expected(a, b, ci):
    x = a ^ b
    return {"S": x ^ ci, "CO": (a & b) | (ci & x), "x": x, "xn": 1 - x}


def read_states(log):
    """{(a, b, ci): {node: volts}} and the supply current in each state, from the lines that the deck echoed."""
    found, currents = {}, {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["state"]:
            continue
        if len(words) != 2 + len(NODES) + 1 or len(words[1]) != 3 or set(words[1]) - {"0", "1"}:
            raise ValueError(f"garbled state line: {line!r}")
        state = tuple(int(bit) for bit in words[1])
        if state in found:
            raise ValueError(f"state {words[1]} printed twice")
        values = [float(word) for word in words[2:]]
        if not all(map(math.isfinite, values)):
            raise ValueError(f"state {words[1]}: a value is not finite")
        found[state] = dict(zip(NODES, values[:-1]))
        currents[state] = abs(values[-1])
    if len(found) != 8:
        raise ValueError(f"{len(found)} of the 8 states printed")
    return found, currents


def states(folder, corner, temp, text=None):
    """(VDD, levels, currents) of every input state of the schematic by operating point."""
    text = text or definition(cells.schematic_path(CELL), CELL)
    log = simulate(folder, DECK.read_text(), text, corner, temp)
    return (CORNERS[corner][1], *read_states(log))


@pytest.fixture(scope="module", params=CORNERS_RUN, ids=lambda one: f"{one[0]}_{one[1]:g}")
def run(request, tmp_path_factory):
    corner, temp = request.param
    return (corner, temp, *states(tmp_path_factory.mktemp(f"{corner}_{temp:g}"), corner, temp))


def loss(level, wanted, vdd):
    return vdd - level if wanted else level


def test_the_schematic_has_the_16_devices_of_the_reconstruction(schematic):
    assert schematic.ports == ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
    assert [device.name for device in schematic.devices] == [f"XM{k}" for k in range(1, 17)]
    assert Counter(device.model for device in schematic.devices) == {"sg13_hv_nmos": 7, "sg13_hv_pmos": 9}
    assert {device.length_um for device in schematic.devices} == {0.45}


def test_the_cross_coupled_pair_sits_between_the_xor_and_xnor_nodes(schematic):
    devices = {device.name: device.nets for device in schematic.devices}
    assert devices["XM7"] == ("xn", "x", "VDD", "VDD") and devices["XM8"] == ("x", "xn", "VDD", "VDD")


def test_the_output_gates_are_driven_by_the_xor_and_xnor_nodes_or_ci(schematic):
    gates = {device.name: device.nets[1] for device in schematic.devices}
    assert [gates[f"XM{k}"] for k in range(9, 17)] == ["x", "xn", "x", "xn", "xn", "x", "CI", "CI"]


def test_the_expected_levels_are_the_adder_function():
    for a, b, ci in itertools.product((0, 1), repeat=3):
        levels = expected(a, b, ci)
        assert levels["S"] == a ^ b ^ ci and levels["CO"] == int(a + b + ci >= 2) and levels["x"] + levels["xn"] == 1


def test_every_state_gives_the_function_on_both_outputs(run):
    corner, temp, vdd, found, _ = run
    for state, levels in found.items():
        for node in ("S", "CO"):
            assert (levels[node] > vdd / 2) == bool(expected(*state)[node]), f"{node} at {state}: {levels[node]:.3f} V"


def test_the_cross_coupled_pair_restores_the_xnor_high_at_a_and_b_high(run):
    corner, temp, vdd, found, _ = run
    for ci in (0, 1):
        assert found[(1, 1, ci)]["xn"] >= (1 - FULL) * vdd


def test_the_xor_low_at_a_and_b_low_is_a_pmos_threshold_above_ground(run):
    corner, temp, vdd, found, _ = run
    for ci in (0, 1):
        assert 0.1 * vdd < found[(0, 0, ci)]["x"] < 0.5 * vdd


def test_every_output_settles_within_the_swing_row(run, request):
    corner, temp, vdd, found, _ = run
    worst = max((loss(levels[node], expected(*state)[node], vdd), node, state)
                for state, levels in found.items() for node in ("S", "CO"))
    assert worst[0] <= SPEC_LOSS * vdd, f"{worst[1]} at {worst[2]}: {worst[0]:.3f} V from its rail"


# the reading of the deck's lines

LINES = "\n".join(f"state {a}{b}{c} 3 0 3 0 -1e-9" for a, b, c in itertools.product((0, 1), repeat=3))


def test_the_state_lines_are_read():
    found, currents = read_states(LINES)
    assert found[(1, 1, 1)] == {"S": 3.0, "CO": 0.0, "x": 3.0, "xn": 0.0} and currents[(0, 0, 0)] == 1e-9


@pytest.mark.parametrize("text, says", [
    (LINES.replace("state 111 3 0 3 0 -1e-9", ""), "7 of the 8 states"),
    (LINES.replace("state 111 3 0 3 0", "state 111 3 0 3"), "garbled"),
    (LINES.replace("state 111", "state 11x"), "garbled"),
    (LINES.replace("state 111", "state 110"), "printed twice"),
    (LINES.replace("state 111 3 0", "state 111 nan? 0"), "could not convert"),
    (LINES.replace("state 111 3 0", "state 111 nan 0"), "not finite"),
])
def test_a_missing_or_garbled_state_line_fails(text, says):
    with pytest.raises(ValueError, match=says):
        read_states(text)


# the drawn cell

@pytest.fixture(scope="module")
def drawn():
    return cells.make(CELL)


def shapes(cell, layer, net=None):
    return [s for s in cell.rects if s.layer == layer and (net is None or s.net == net)]


def test_draws_every_device_of_the_schematic_at_its_width(drawn, schematic):
    assert len(drawn.gates) == 16
    widths = {device.name: device.width_um for device in schematic.devices}
    assert {gate.device: gate.width for gate in drawn.gates} == pytest.approx(widths)
    assert drawn.width == pytest.approx(drawn.sites * 0.48)


def test_every_pin_offers_via1_landings_on_two_vertical_tracks(drawn):
    for net in ("A", "B", "CI", "S", "CO"):
        points = access.access_points(drawn, net)
        assert len({x for x, _ in points}) >= 2, f"{net} has access points {points}"


def test_the_xor_and_xnor_nodes_are_labelled_on_metal1_by_their_schematic_names(drawn, schematic):
    labels = {net: metal for net, metal, _, _ in drawn.labels}
    nets = {net for device in schematic.devices for net in device.nets}
    for net in ("x", "xn"):
        assert labels[net] == "Metal1" and net in nets, net


def test_metal2_only_on_vertical_tracks_and_within_the_cells_limit(drawn):
    tracks = [drawn.row.vertical_track(k) for k in range(drawn.sites)]
    for shape in shapes(drawn, "Metal2.drawing"):
        assert any(abs((shape.x0 + shape.x1) / 2 - x) < 1e-6 for x in tracks), shape
    assert len(drawn.routing["metal2_tracks"]) <= adder.METAL2_TRACKS


def test_metal1_keeps_half_a_spacing_from_the_cell_sides(drawn):
    margin = drawn.rules["M1.b"] / 2
    for shape in shapes(drawn, "Metal1.drawing"):
        if shape.net not in ("VDD", "VSS"):
            assert shape.x0 >= margin - 1e-6 and shape.x1 <= drawn.width - margin + 1e-6, shape



def test_rounds_and_metal2_tracks_just_enough_and_one_short():
    rules, placement = Rules(), adder.placement()
    needed, used = cells.make(CELL).routing["rounds"], len(cells.make(CELL).routing["metal2_tracks"])
    with pytest.raises(DrawError, match=f"after {needed - 1} rounds") if needed > 1 else nullcontext():
        router.draw(Cell(CELL, adder.sites(rules, template.build(rules)), rules), replace(placement, rounds=needed - 1))
    with pytest.raises(DrawError, match=f"Metal2 on {used} tracks, more than the {used - 1}"):
        router.draw(Cell(CELL, adder.sites(rules, template.build(rules)), rules), replace(placement, metal2_tracks=used - 1))
