import os

import pytest

from scaft import faults


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def test_each_fault_takes_its_first_to_last_file(tmp_path):
    touch(tmp_path / "slow" / "patch.log.cmd", 100.0)
    touch(tmp_path / "slow" / "run" / "drc.log", 160.5)
    touch(tmp_path / "quick" / "patch.log.cmd", 100.0)
    touch(tmp_path / "quick" / "command.log", 102.0)
    assert faults.times(tmp_path) == {"quick": 2.0, "slow": 60.5}


def test_the_report_lists_the_longest_first(tmp_path, capsys):
    touch(tmp_path / "a" / "patch.log.cmd", 0.0)
    touch(tmp_path / "a" / "command.log", 5.0)
    touch(tmp_path / "b" / "patch.log.cmd", 0.0)
    touch(tmp_path / "b" / "command.log", 9.0)
    touch(tmp_path / "clean-drc" / "run.log", 7.0)
    touch(tmp_path / "clean-drc" / "run.log.cmd", 0.0)
    assert faults.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["=== fault b: 9 s", "=== clean copy for drc: 7 s", "=== fault a: 5 s"]


@pytest.mark.parametrize("layout, words", [(None, "no faults folder"), ([], "holds no fault"), (["empty"], "left no file")])
def test_a_missing_or_empty_report_fails(tmp_path, layout, words):
    folder = tmp_path / "faults"
    if layout is not None:
        folder.mkdir()
        for name in layout:
            (folder / name).mkdir()
    with pytest.raises(faults.FaultTimeError, match=words):
        faults.times(folder)
    assert faults.main([str(folder)]) == 1
