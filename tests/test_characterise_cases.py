import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from scaft.characterise import liberty
from scaft.characterise.conditions import CORNERS, GRID, pdk_root

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
NETLIST = ROOT / "build" / "extracted" / "scaft_fa_ccmos_1.spice"
TYPICAL = ROOT / "lib" / f"{CORNERS['typ'].stem}.lib"
SLOW = ROOT / "lib" / f"{CORNERS['slow'].stem}.lib"
VDD = CORNERS["typ"].vdd
# how far an independent deck may lie above the unconditional table before the table counts as short
MARGIN = 0.01


class CaseError(Exception):
    pass


@pytest.fixture(scope="module")
def extracted():
    # make test runs the unit stage before the views, so a clean clone has no extraction yet
    if not NETLIST.is_file():
        done = subprocess.run(["make", "-s", f"PYTHON={sys.executable}", "extract"], cwd=ROOT, capture_output=True, text=True,
                              timeout=600)
        assert done.returncode == 0 and NETLIST.is_file(), done.stdout + done.stderr
    return NETLIST


def run_case(deck, netlist, folder):
    """{name: value} of every measure of a case deck, run beside a copy of the netlist; anything missing is an error."""
    text = Path(deck).read_text()
    if "set num_threads=1" not in text:
        raise CaseError(f"{deck} does not hold set num_threads=1")
    if not Path(netlist).is_file():
        raise CaseError(f"{netlist} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck, folder)
    shutil.copy(netlist, folder / Path(netlist).name)
    shutil.copy(Path(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    done = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"PDK_ROOT": pdk_root(), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"error|failed|not found", log, re.I):
        raise CaseError(f"{deck}: ngspice failed\n{log[-2000:]}")
    names = re.findall(r"^\.meas\w* tran (\w+)", text, re.M | re.I)
    found = {name.lower(): float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M)}
    if missing := [name for name in names if name.lower() not in found]:
        raise CaseError(f"{deck}: ngspice gave no value for {', '.join(missing)}")
    return found


def short_by(table, found):
    """The share of an independent figure by which a table entry falls short of it; 0 where the table holds it."""
    if not (table > 0 and found > 0):
        raise ValueError(f"a table entry of {table} against {found}")
    return max(0.0, 1 - table / found)


def unconditional(path, cell, pin, related, kind, slew, load):
    found = [group for group in liberty.read(path).all("cell") if group.name == cell]
    assert len(found) == 1, f"{path} has {len(found)} cells {cell}"
    pins = [group for group in found[0].all("pin") if group.name == pin]
    assert len(pins) == 1, f"{cell} has {len(pins)} pins {pin}"
    timing = [group for group in pins[0].all("timing") if group.attributes.get("related_pin") == related
              and "when" not in group.attributes]
    assert len(timing) == 1, f"{cell} has {len(timing)} unconditional arcs from {related} to {pin}"
    return liberty.values(timing[0].all(kind)[0])[GRID.slews.index(slew)][GRID.loads.index(load)]


def test_short_by_counts_only_a_table_below_the_figure():
    assert short_by(1.0, 0.98) == 0
    assert short_by(0.99, 1.0) == pytest.approx(0.01)
    assert short_by(0.9909, 1.0) < MARGIN < short_by(0.9891, 1.0)
    for table, found in ((0.0, 1.0), (1.0, 0.0), (-0.1, 1.0), (float("nan"), 1.0)):
        with pytest.raises(ValueError):
            short_by(table, found)


def test_a_case_without_its_netlist_or_a_measure_fails(tmp_path):
    deck = CASES / "fa_a_rise_b1_ci1.sp"
    # a stand-in whose S follows A through 1 kohm and whose CO hangs on VDD
    netlist = tmp_path / "scaft_fa_ccmos_1.spice"
    netlist.write_text(".subckt scaft_fa_ccmos_1 A B CI S CO VDD VSS\nrs A S 1k\nrco CO VDD 1k\n.ends\n")
    assert run_case(deck, netlist, tmp_path / "stand-in")["s_slew"] > 0
    with pytest.raises(CaseError, match="missing"):
        run_case(deck, tmp_path / "none.spice", tmp_path / "none")
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(deck.read_text().replace("targ v(s) val=2.64 rise=last", "targ v(s) val=3.9 rise=last"))
    with pytest.raises(CaseError):
        run_case(garbled, netlist, tmp_path / "garbled")
    threads = tmp_path / "threads.sp"
    threads.write_text(deck.read_text().replace("set num_threads=1", "set num_threads=2"))
    with pytest.raises(CaseError, match="num_threads"):
        run_case(threads, netlist, tmp_path / "threads")


def test_adder_s_slew_with_b_and_ci_high_against_the_unconditional_table(extracted, tmp_path):
    # slews were once taken only from the ways swept for delay, and this way was not one of them
    found = run_case(CASES / "fa_a_rise_b1_ci1.sp", extracted, tmp_path)
    assert found["co_low"] > 0.9 * VDD, "CO must stay high while A rises with B and CI high"
    slew = found["s_slew"] * 1e9
    table = unconditional(TYPICAL, "scaft_fa_ccmos_1", "S", "A", "rise_transition", 0.35, 0.025)
    assert short_by(table, slew) <= MARGIN, f"A to S rise_transition at 0.35 ns, 0.025 pF holds {table:.4f} ns against {slew:.4f} ns"


def max_capacitance(path, cell, pin):
    found = [group for group in liberty.read(path).all("cell") if group.name == cell]
    assert len(found) == 1, f"{path} has {len(found)} cells {cell}"
    (output,) = [group for group in found[0].all("pin") if group.name == pin]
    return float(output.attributes["max_capacitance"])


def test_xor2_max_capacitance_against_a_hand_run_at_that_load(extracted, tmp_path):
    # the bound falls inside the grid, between 0.1 and 0.2 pF, so it is interpolated in the slow tables
    deck = CASES / "xor2_max_capacitance.sp"
    bound = max_capacitance(SLOW, "scaft_xor2_1", "Y")
    assert bound < GRID.loads[-1]
    assert max_capacitance(TYPICAL, "scaft_xor2_1", "Y") == bound
    load = float(re.search(r"^\.param cload=(\S+)p$", deck.read_text(), re.M)[1])
    assert load == pytest.approx(bound, rel=0.001), "the case deck's load (pF) must be the committed bound"
    found = run_case(deck, extracted.parent / "scaft_xor2_1.spice", tmp_path)
    slowest = max(value for name, value in found.items() if name.startswith("slew_")) * 1e9
    assert slowest == pytest.approx(GRID.slews[-1], rel=0.05)
