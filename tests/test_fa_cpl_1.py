import itertools
from collections import Counter

import pytest

from scaft import access, cells, netlist
from scaft.cells import scaft_fa_cpl_1 as adder
from scaft.draw import DrawError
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


# the drawn cell

@pytest.fixture(scope="module")
def drawn():
    return cells.make(CELL)


def shapes(cell, layer, net=None):
    return [s for s in cell.rects if s.layer == layer and (net is None or s.net == net)]


def test_draws_every_device_of_the_schematic_in_49_sites(drawn):
    assert len(drawn.gates) == 32
    assert drawn.width == pytest.approx(49 * 0.48)


def test_every_pin_offers_via1_landings_on_two_vertical_tracks(drawn):
    for net in ("A", "B", "CI", "S", "CO"):
        points = access.access_points(drawn, net)
        assert len({x for x, _ in points}) >= 2, f"{net} has access points {points}"


def test_the_rails_and_buffers_are_labelled_on_metal1_by_their_schematic_names(drawn, schematic):
    labels = {net: metal for net, metal, _, _ in drawn.labels}
    nets = {net for device in schematic.devices for net in device.nets}
    for net in ("x", "xn", "xb", "xnb", "s_p", "s_n", "co_p", "co_n"):
        assert labels[net] == "Metal1" and net in nets, net


def test_metal2_only_on_vertical_tracks(drawn):
    metal2 = shapes(drawn, "Metal2.drawing")
    assert metal2
    tracks = [drawn.row.vertical_track(k) for k in range(drawn.sites)]
    for shape in metal2:
        assert any(abs((shape.x0 + shape.x1) / 2 - x) < 1e-6 for x in tracks), shape


def test_metal1_keeps_half_a_spacing_from_the_cell_sides(drawn):
    margin = drawn.rules["M1.b"] / 2
    for shape in shapes(drawn, "Metal1.drawing"):
        if shape.net not in ("VDD", "VSS"):
            assert shape.x0 >= margin - 1e-6 and shape.x1 <= drawn.width - margin + 1e-6, shape


# the cell's own limits

@pytest.mark.parametrize("setting, width, fits, says", [
    ("NMOS_WIDTH", 0.2, True, ""), ("NMOS_WIDTH", 0.3, True, ""), ("NMOS_WIDTH", 0.39, True, ""),
    ("NMOS_WIDTH", 0.145, False, "NMOS of 0.145 um is narrower than Act.a"),
    ("NMOS_WIDTH", 0.41, True, ""), ("NMOS_WIDTH", 0.415, False, "nets left open"),
    ("RESTORE_PMOS", 0.3, True, ""), ("RESTORE_PMOS", 0.31, True, ""),
    ("OUTPUT_PMOS", 1.6, True, ""), ("OUTPUT_PMOS", 1.605, False, "PMOS of 1.605 um is wider than its band")])
def test_widths_from_act_a_to_the_gate_rows_and_the_band(monkeypatch, setting, width, fits, says):
    monkeypatch.setattr(adder, setting, width)
    if fits:
        assert len(cells.draw(CELL).gates) == 32
    else:
        with pytest.raises(DrawError, match=says):
            cells.draw(CELL)


