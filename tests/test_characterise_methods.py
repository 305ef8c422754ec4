import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from scaft import netlist
from scaft.characterise import liberty
from scaft.characterise.conditions import CORNERS, GRID, Grid, pdk_root
from scaft.characterise.library import characterise

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = CORNERS["typ"]
VDD = TYPICAL.vdd
EPSILON_OX = 3.9 * 8.854e-12
# ngspice -b runs the deck's .tran by itself after this block, so the block holds no run
ONE_THREAD = (".control", "set num_threads=1", ".endc")


def lef(folder, name, width):
    path = Path(folder) / f"{name}.lef"
    path.write_text(f"MACRO {name}\n  SIZE {width} BY 3.78 ;\nEND {name}\n")


def library_of(tmp_path_factory, name, netlists, grid):
    folder = tmp_path_factory.mktemp(name)
    lef(folder, name, 1.44)
    models, *_ = characterise([TYPICAL], [name], netlists, folder, folder / "characterise", 2, grid, say=lambda text: None)
    path = folder / "typ.lib"
    liberty.write(path, TYPICAL, models["typ"], grid)
    return liberty.read(path).all("cell")[0]


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    return library_of(tmp_path_factory, "scaft_inv_1", ROOT / "cells", GRID)


# one point keeps the adder's run short
SMALL = Grid(slews=(0.7,), loads=(0.05,), screen=((0, 0),), middle=(0, 0))


@pytest.fixture(scope="module")
def adder(tmp_path_factory):
    return library_of(tmp_path_factory, "scaft_fa_ccmos_1", ROOT / "cells", SMALL)


def ngspice(folder, text):
    """{name: value} of the lines 'name = value' that a deck prints."""
    assert "\nset num_threads=1\n" in text, "every deck runs one thread"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK_ROOT": pdk_root(), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "failed" not in done.stdout.lower(), done.stdout
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M)}


def header(title, path):
    return [f"* {title}", f".lib {TYPICAL.models} {TYPICAL.section}", f".include {path}", f".temp {TYPICAL.temp:g}"]


def timing(pin, related, when=None):
    found = [group for group in pin.all("timing") if group.attributes["related_pin"] == related
             and group.attributes.get("when") == when]
    assert len(found) == 1
    return found[0]


def entry(group, kind, row, column):
    return liberty.values(group.all(kind)[0])[row][column]


def test_inverter_delay_and_slew_against_one_transition(inverter, tmp_path):
    slew, load = GRID.slews[3], GRID.loads[4]
    ramp = slew / 0.6
    lines = header("inverter, one rise and one fall of A", ROOT / "cells" / "scaft_inv_1.spice") + [
        "x1 a y vdd vss scaft_inv_1", f"vdd vdd 0 {VDD}", "vss vss 0 0",
        f"va a 0 pwl(0 0 0.2n 0 {0.2 + ramp}n {VDD} 4n {VDD} {4 + ramp}n 0)", f"cl y 0 {load}p",
        ".tran 0.2p 9n",
        f".meas tran fall_delay trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1",
        f".meas tran fall_slew trig v(y) val={0.8 * VDD} fall=1 targ v(y) val={0.2 * VDD} fall=1",
        f".meas tran rise_delay trig v(a) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1",
        f".meas tran rise_slew trig v(y) val={0.2 * VDD} rise=1 targ v(y) val={0.8 * VDD} rise=1", *ONE_THREAD, ".end", ""]
    found = ngspice(tmp_path, "\n".join(lines))
    arc = timing(inverter.all("pin")[1], "A")
    for edge in ("rise", "fall"):
        assert entry(arc, f"cell_{edge}", 3, 4) == pytest.approx(found[f"{edge}_delay"] * 1e9, rel=0.03)
        assert entry(arc, f"{edge}_transition", 3, 4) == pytest.approx(found[f"{edge}_slew"] * 1e9, rel=0.03)


def oxide_capacitance(model):
    """F/m2 of the kit's thick oxide, from the toxo of the device's model card."""
    text = Path(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib").read_text()
    card = model.replace("sg13_hv_", "sg13g2_hv_") + "_psp "
    section = text[text.index(f".model {card}"):]
    return EPSILON_OX / float(re.search(r"toxo\s*=\s*'([-+.\deE]+)\*", section)[1])


def test_inverter_pin_capacitance_against_gate_area(inverter):
    devices = netlist.subckt(ROOT / "cells" / "scaft_inv_1.spice", "scaft_inv_1").devices
    farads = sum(oxide_capacitance(device.model) * device.params["w"] * device.params["l"] for device in devices)
    pin = inverter.all("pin")[0]
    assert pin.name == "A"
    assert float(pin.attributes["capacitance"]) * 1e-12 == pytest.approx(farads, rel=0.3)


def test_inverter_energy_into_a_known_capacitor(inverter):
    # a fast edge into 100 fF: the supply gives C V2 / 2 per transition, and the internal energy is small beside it
    load = GRID.loads[5]
    power = inverter.all("pin")[1].all("internal_power")[0]
    internal = sum(entry(power, f"{edge}_power", 0, 5) for edge in ("rise", "fall")) / 2
    assert internal + load * VDD ** 2 / 2 == pytest.approx(load * VDD ** 2 / 2, rel=0.10)
    assert internal > 0


def test_inverter_leakage_against_an_operating_point(inverter, tmp_path):
    lines = header("inverter leakage with A high", ROOT / "cells" / "scaft_inv_1.spice") + [
        "x1 a y vdd vss scaft_inv_1", f"vdd vdd 0 {VDD}", "vss vss 0 0", f"va a 0 dc {VDD}",
        ".control", "set num_threads=1", "op", "let supplied = -v(vdd) * i(vdd) - v(a) * i(va)", "print supplied", ".endc", ".end", ""]
    watts = ngspice(tmp_path, "\n".join(lines))["supplied"]
    stated = [float(group.attributes["value"]) for group in inverter.all("leakage_power") if group.attributes["when"] == "A"]
    assert stated == [pytest.approx(watts * 1e12, rel=0.01)]


def test_adder_fastest_side_state_against_one_transition(adder, tmp_path):
    s = {pin.name: pin for pin in adder.all("pin")}["S"]
    conditional = [group for group in s.all("timing") if group.attributes["related_pin"] == "A" and "when" in group.attributes]
    assert sorted(group.attributes["when"] for group in conditional) == ["!B&!CI", "!B&CI", "B&!CI", "B&CI"]
    assert all(group.all("cell_rise") and group.all("cell_fall") for group in conditional)
    arc = min(conditional, key=lambda group: entry(group, "cell_rise", 0, 0))
    levels = {name.lstrip("!"): 0 if name.startswith("!") else 1 for name in arc.attributes["when"].split("&")}
    assert arc.attributes["sdf_cond"] == " && ".join(f"{name} == 1'b{level}" for name, level in levels.items())
    rising = arc.attributes["timing_sense"] == "positive_unate"
    slew, load = SMALL.slews[0], SMALL.loads[0]
    ramp, low, high = slew / 0.6, 0 if rising else VDD, VDD if rising else 0
    lines = header("adder, A moves S in its fastest side state", ROOT / "cells" / "scaft_fa_ccmos_1.spice") + [
        "x1 a b ci s co vdd vss scaft_fa_ccmos_1", f"vdd vdd 0 {VDD}", "vss vss 0 0",
        f"vb b 0 dc {levels['B'] * VDD}", f"vci ci 0 dc {levels['CI'] * VDD}",
        f"va a 0 pwl(0 {low} 0.2n {low} {0.2 + ramp}n {high})", f"cs s 0 {load}p", f"cco co 0 {load}p",
        ".tran 1p 3n",
        f".meas tran delay trig v(a) val={VDD / 2} cross=1 targ v(s) val={VDD / 2} rise=1", *ONE_THREAD, ".end", ""]
    found = ngspice(tmp_path, "\n".join(lines))["delay"] * 1e9
    assert entry(arc, "cell_rise", 0, 0) == pytest.approx(found, rel=0.03)
    assert entry(timing(s, "A"), "cell_rise", 0, 0) > 1.2 * found
