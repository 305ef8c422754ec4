import shutil
import subprocess
from pathlib import Path

import pytest

from scaft.characterise.conditions import CORNERS

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = [ROOT / "lib" / f"{corner.stem}.lib" for corner in CORNERS.values()]


def sta(script, folder):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on the PATH")
    path = folder / "read.tcl"
    path.write_text(script)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def test_both_corners_load_together_without_a_warning(tmp_path):
    code, text = sta("".join(f"read_liberty {path}\n" for path in COMMITTED) + "puts [get_name [get_libs *typ*]]\n", tmp_path)
    assert code == 0, text
    assert "Warning" not in text and "Error" not in text, text
    assert "scaft_hv_typ_3p30V_25C" in text


def test_two_libraries_of_one_name_are_caught(tmp_path):
    # the check above must be able to fail: one library read twice gives OpenSTA's warning
    code, text = sta(f"read_liberty {COMMITTED[0]}\nread_liberty {COMMITTED[0]}\n", tmp_path)
    assert "Warning" in text and "already exists" in text, text
