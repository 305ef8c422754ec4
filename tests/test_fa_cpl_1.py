import itertools
from collections import Counter

import pytest

from scaft import cells, netlist
from scaft.study.run import CORNERS, definition, simulate

CELL = "scaft_fa_cpl_1"
RAILS = {"x": "xn", "xb": "xnb", "s_p": "s_n", "co_p": "co_n"}
# a level is full swing within 1 % of VDD
FULL = 0.01


@pytest.fixture(scope="module")
def schematic():
    return netlist.subckt(cells.schematic_path(CELL), CELL)


def expected(a, b, ci):
    x = a ^ b
    return {"x": x, "xn": 1 - x, "xb": x, "xnb": 1 - x, "s_p": x ^ ci, "s_n": 1 - (x ^ ci),
            "co_p": (a & b) | (ci & x), "co_n": 1 - ((a & b) | (ci & x)), "S": x ^ ci, "CO": (a & b) | (ci & x)}


def deck(vdd):
    nodes = ["s", "co", *(f"x1.{node}" for node in expected(0, 0, 0) if node not in ("S", "CO"))]
    lines = ["* every input state of the CPL adder's schematic by operating point",
             "va a 0 0", "vb b 0 0", "vc ci 0 0", "vdd vdd 0 {vdd}", f"x1 a b ci s co vdd 0 {CELL}",
             ".control", "set num_threads=1"]
    for a, b, ci in itertools.product((0, 1), repeat=3):
        lines += [f"alter va dc = {a * vdd}", f"alter vb dc = {b * vdd}", f"alter vc dc = {ci * vdd}", "op",
                  f'echo "state {a}{b}{ci} ' + " ".join(f"$&v({node})" for node in nodes) + ' $&i(vdd)"', "destroy all"]
    return "\n".join([*lines, ".endc", ".end"]) + "\n", ["S", "CO", *nodes[2:]]


def states(folder, corner, temp):
    vdd = CORNERS[corner][1]
    text, names = deck(vdd)
    log = simulate(folder, text, definition(cells.schematic_path(CELL), CELL), corner, temp)
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["state"]:
            levels = dict(zip([name.removeprefix("x1.") for name in names], map(float, words[2:-1])))
            found[tuple(int(bit) for bit in words[1])] = (levels, abs(float(words[-1])))
    assert len(found) == 8, f"{folder}: {len(found)} of the 8 states printed"
    return vdd, found


def test_the_schematic_has_the_32_devices_of_the_reconstruction(schematic):
    assert schematic.ports == ["A", "B", "CI", "S", "CO", "VDD", "VSS"]
    assert len(schematic.devices) == 32
    assert Counter(device.model for device in schematic.devices) == {"sg13_hv_nmos": 19, "sg13_hv_pmos": 13}
    assert {device.length_um for device in schematic.devices} == {0.45}


def test_each_rail_pair_has_a_cross_coupled_restoring_pair(schematic):
    pmos = [device for device in schematic.devices if device.model == "sg13_hv_pmos"]
    for rail, other in (("x", "xn"), ("s_p", "s_n"), ("co_p", "co_n")):
        pair = {(device.nets[0], device.nets[1]) for device in pmos if device.nets[2] == "VDD"}
        assert (rail, other) in pair and (other, rail) in pair, rail


@pytest.mark.parametrize("corner, temp", [("slow", -40), ("slow", 150), ("typ", 25)])
def test_every_state_gives_full_swing_on_both_rails_and_the_outputs(tmp_path, corner, temp):
    vdd, found = states(tmp_path, corner, temp)
    for (a, b, ci), (levels, _) in found.items():
        for node, level in expected(a, b, ci).items():
            assert abs(levels[node] - level * vdd) <= FULL * vdd, f"{node} at {a}{b}{ci}: {levels[node]:.3f} V"


@pytest.mark.parametrize("corner, temp", [("slow", -40), ("slow", 150)])
def test_no_state_draws_more_than_leakage(tmp_path, corner, temp):
    _, found = states(tmp_path, corner, temp)
    assert max(current for _, current in found.values()) < 10e-9


def test_the_rails_are_complementary_in_the_function():
    for a, b, ci in itertools.product((0, 1), repeat=3):
        levels = expected(a, b, ci)
        assert levels["S"] == a ^ b ^ ci and levels["CO"] == int(a + b + ci >= 2)
        for rail, other in RAILS.items():
            assert levels[rail] + levels[other] == 1
