import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from scaft import block

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    done = subprocess.run([sys.executable, "-m", "scaft.build", "gds", "--out", str(out)], capture_output=True, text=True,
                          cwd=ROOT, timeout=300)
    assert done.returncode == 0, done.stderr
    return out / "gds"


def make_block(tmp_path, gds, netlist=None, platform=None):
    """make block into a folder of the test's, with a stale database and GDS that a failure must remove."""
    out = tmp_path / "block"
    out.mkdir()
    for name in ("rca8.odb", "rca8.gds"):
        (out / name).write_text("left by an earlier run\n")
    command = [sys.executable, "-m", "scaft.block", "--gds", str(gds), "--out", str(out),
               "--assembled", str(tmp_path / "platform")]
    command += ["--netlist", str(netlist)] if netlist else []
    command += ["--platform", str(platform)] if platform else []
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=1800)
    return done, out


def assert_stopped(done, out, says):
    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ") and says in lines[0], done.stderr
    assert not list(out.glob("rca8.*")), sorted(path.name for path in out.iterdir())


def test_a_cell_the_library_lacks_stops_the_block(tmp_path, gds):
    netlist = tmp_path / "rca8.v"
    text = (ROOT / "block" / "rca8" / "rca8.v").read_text()
    netlist.write_text(text.replace("endmodule", "  scaft_nand2_1 extra (.A(a[0]), .B(b[0]), .Y(unused));\nendmodule"))
    done, out = make_block(tmp_path, gds, netlist=netlist)
    assert_stopped(done, out, "scaft_nand2_1, which the library lacks")


def test_a_missing_platform_file_stops_the_block(tmp_path, gds):
    platform = tmp_path / "platform_files"
    shutil.copytree(ROOT / "block" / "platform", platform)
    (platform / "tapcell.tcl").unlink()
    done, out = make_block(tmp_path, gds, platform=platform)
    assert_stopped(done, out, "tapcell.tcl is missing")


def test_a_failing_flow_step_stops_the_block(tmp_path, gds):
    platform = tmp_path / "platform_files"
    shutil.copytree(ROOT / "block" / "platform", platform)
    (platform / "pdn.tcl").write_text('error "planted failure"\n')
    done, out = make_block(tmp_path, gds, platform=platform)
    assert_stopped(done, out, "the flow stopped in step 2_4_floorplan_pdn")


@pytest.mark.parametrize("older, newer", [("2_1_floorplan", "2_4_floorplan_pdn"), ("2_4_floorplan_pdn", "2_1_floorplan")])
def test_the_stopped_step_is_the_log_written_last(tmp_path, older, newer):
    for age, name in ((100, older), (0, newer)):
        path = tmp_path / "base" / f"{name}.log"
        path.parent.mkdir(exist_ok=True)
        path.write_text("")
        os.utime(path, (1_000_000 - age, 1_000_000 - age))
    assert block.flow_step(tmp_path).stem == newer


def test_no_log_names_no_step(tmp_path):
    assert block.flow_step(tmp_path / "missing") is None
