import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
ROW = re.compile(r"^([01]) ([01]) ([01])\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
VDD = 3.3


def run(deck, folder, netlist=None):
    """ngspice on a copy of a bench in its own folder, two levels below a folder holding extracted/."""
    work = folder / "sim" / "run"
    work.mkdir(parents=True)
    shutil.copy(ROOT / "benches" / deck, work)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", work)
    if netlist is not None:
        (folder / "extracted").mkdir()
        (folder / "extracted" / "scaft_fa_ccmos_1.spice").write_text(netlist)
    env = {**os.environ, "PDK": "ihp-sg13g2"}
    done = subprocess.run(["ngspice", "-b", deck], cwd=work, env=env, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def states(text):
    return {tuple(int(bit) for bit in m.groups()[:3]): [float(v) for v in m.groups()[3:]] for m in ROW.finditer(text)}


def test_states_on_the_schematic_give_sum_and_carry(tmp_path):
    code, text = run("fa_ccmos_states.sp", tmp_path, (ROOT / "cells" / "scaft_fa_ccmos_1.spice").read_text())
    assert code == 0, text
    found = states(text)
    assert len(found) == 8, text
    for (a, b, ci), (s, co, s_n, co_n, _) in found.items():
        assert abs(s - VDD * ((a + b + ci) % 2)) < 0.1 * VDD
        assert abs(co - VDD * (a + b + ci >= 2)) < 0.1 * VDD
        assert abs(s_n - (VDD - s)) < 0.1 * VDD and abs(co_n - (VDD - co)) < 0.1 * VDD


# ngspice exits 0 after some fatal errors, so these tests read the reason and never the status alone
def test_states_without_a_netlist_fail(tmp_path):
    _, text = run("fa_ccmos_states.sp", tmp_path)
    assert "Could not find include file ../../extracted/scaft_fa_ccmos_1.spice" in text, text
    assert not states(text)


def test_states_on_a_garbled_netlist_fail(tmp_path):
    _, text = run("fa_ccmos_states.sp", tmp_path, ".subckt scaft_fa_ccmos_1 A B CI S CO VDD VSS\nXN1 S A\n")
    assert "Mismatch of .subckt ... .ends" in text, text
    assert not states(text)


def drive(tmp_path):
    code, text = run("hv_drive_ss.sp", tmp_path)
    assert code == 0, text
    found = {f"{kind} {width}": abs(float(value))
             for kind, width, value in re.findall(r"^(NMOS|PMOS) ([0-9.]+) um\s+(\S+)$", text, re.M)}
    assert len(found) == 4, text
    return found


def test_chosen_sizes_drive_alike_at_the_slow_corner(tmp_path):
    current = drive(tmp_path)
    assert current["NMOS 0.50"] == pytest.approx(current["PMOS 1.37"], rel=0.05)
    assert current["NMOS 0.80"] > 1.2 * current["PMOS 1.60"]
