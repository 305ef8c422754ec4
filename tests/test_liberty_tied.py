import collections
import shutil
from pathlib import Path

import pytest

from scaft.characterise import liberty, tied
from scaft.characterise.conditions import CORNERS, Grid

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = {corner: ROOT / "lib" / f"{CORNERS[corner].stem}.lib" for corner in CORNERS}
CELLS = ("scaft_fa_ccmos_1", "scaft_fa_cpl_1", "scaft_fa_xorxnor_1", "scaft_xor2_1", "scaft_xnor2_1")
EDGES_PER_CELL = {"scaft_fa_ccmos_1": 36, "scaft_fa_cpl_1": 36, "scaft_fa_xorxnor_1": 36, "scaft_xor2_1": 8, "scaft_xnor2_1": 8}

# a 2 x 2 grid keeps the hand-made libraries short
SMALL = Grid(slews=(0.02, 2.5), loads=(0.001, 0.2), screen=((0, 0),), middle=(0, 0))
TABLE = [[0.1, 0.2], [0.3, 0.4]]


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return {corner: tied.check(path, tmp_path_factory.mktemp(f"tied_{corner}")) for corner, path in COMMITTED.items()}


@pytest.mark.parametrize("corner", list(COMMITTED))
def test_every_multi_input_cell_is_checked(committed, corner):
    found, _ = committed[corner]
    assert collections.Counter(one.cell for one in found) == EDGES_PER_CELL


@pytest.mark.parametrize("corner,cell", [(corner, cell) for corner in COMMITTED for cell in CELLS])
def test_every_edge_has_a_path_with_the_side_inputs_tied(committed, corner, cell):
    _, missing = committed[corner]
    assert [str(one) for one in missing if one.cell == cell] == []


# hand-made libraries

def timing(related, sense, side=None, edges=(1, 0)):
    arc = liberty.Timing(related, sense, side)
    for edge in edges:
        arc.delay[edge], arc.slew[edge] = TABLE, TABLE
    return arc


def one_input(name, pin, function, sense):
    cell = liberty.CellModel(name, 1.0, inputs={"A": (0.005, 0.005)}, leakage=[({"A": 0}, 1.0)])
    output = liberty.Output(function)
    output.timing.append(timing("A", sense))
    cell.outputs[pin] = output
    return cell


def tie(name, pin, level):
    cell = liberty.CellModel(name, 1.0, leakage=[({}, 0.0)])
    cell.outputs[pin] = liberty.Output(str(level))
    return cell


def xor2(groups):
    """XOR2 with both edges unconditional, and A's conditional groups {side: output edges}."""
    cell = liberty.CellModel("scaft_xor2_1", 1.0, inputs={"A": (0.005, 0.005), "B": (0.005, 0.005)},
                             leakage=[({"A": 0, "B": 0}, 1.0)])
    output = liberty.Output("A^B")
    output.timing += [timing("A", "non_unate"), timing("B", "non_unate")]
    for level, edges in groups.items():
        output.timing.append(timing("A", "negative_unate" if level else "positive_unate", (("B", level),), edges))
    cell.outputs["Y"] = output
    return cell


def write_library(folder, cells):
    path = Path(folder) / "hand.lib"
    cells = [one_input("scaft_buf_1", "X", "A", "positive_unate"), one_input("scaft_inv_1", "Y", "!A", "negative_unate"),
             tie("scaft_tiehi", "L_HI", 1), tie("scaft_tielo", "L_LO", 0), *cells]
    liberty.write(path, CORNERS["typ"], cells, SMALL)
    return path


def test_an_edge_that_a_true_when_lacks_is_found(tmp_path):
    # B high: only the rising Y of the group; B low: only the falling Y
    path = write_library(tmp_path, [xor2({1: (1,), 0: (0,)})])
    found, missing = tied.check(path, tmp_path / "run")
    assert len(found) == 8
    assert sorted(map(str, missing)) == ["scaft_xor2_1 A rise to Y fall at B", "scaft_xor2_1 A rise to Y rise at !B"]


def test_the_other_edges_in_the_other_order(tmp_path):
    path = write_library(tmp_path, [xor2({1: (0,), 0: (1,)})])
    _, missing = tied.check(path, tmp_path / "run")
    assert sorted(map(str, missing)) == ["scaft_xor2_1 A fall to Y fall at !B", "scaft_xor2_1 A fall to Y rise at B"]


def test_groups_with_both_edges_leave_no_edge_out(tmp_path):
    path = write_library(tmp_path, [xor2({1: (1, 0), 0: (1, 0)})])
    found, missing = tied.check(path, tmp_path / "run")
    assert len(found) == 8 and missing == []


def test_a_missing_or_unreadable_library_fails(tmp_path):
    with pytest.raises(tied.TiedError, match="no such Liberty file"):
        tied.check(tmp_path / "none.lib", tmp_path / "run")
    broken = tmp_path / "broken.lib"
    broken.write_text(write_library(tmp_path, [xor2({})]).read_text().replace("values (", "values ((", 1))
    with pytest.raises(tied.TiedError):
        tied.check(broken, tmp_path / "run")


def test_a_library_without_the_tie_cells_fails(tmp_path):
    path = write_library(tmp_path, [xor2({})])
    path.write_text(path.read_text().replace("scaft_tielo", "nocell"))
    with pytest.raises(tied.TiedError, match="no scaft_tielo"):
        tied.check(path, tmp_path / "run")


def test_a_library_without_a_two_input_cell_fails(tmp_path):
    with pytest.raises(tied.TiedError, match="no cell with two inputs"):
        tied.check(write_library(tmp_path, []), tmp_path / "run")


def test_without_opensta_the_check_fails(tmp_path, monkeypatch):
    path = write_library(tmp_path, [xor2({})])
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(tied.TiedError, match="not on the PATH"):
        tied.check(path, tmp_path / "run")


@pytest.mark.parametrize("text,says", [
    ("edge 0 paths 1\nedge 1 paths 0\n", "no count for 1 of 3"),
    ("edge 0 paths 1\nedge 1 paths 1\nedge 1 paths 1\nedge 2 paths 1\n", "twice"),
    ("edge 0 paths 1\nedge 1 paths one\nedge 2 paths 1\n", "unreadable"),
    ("edge 0 paths 1\nedge 1 paths 1\nedge 3 paths 1\n", "of no query"),
    ("", "no count for 3 of 3"),
])
def test_missing_or_garbled_counts_fail(text, says):
    with pytest.raises(tied.TiedError, match=says):
        tied.counts(text, 3)


def test_counts_in_their_order():
    assert tied.counts("Startpoint\nedge 1 paths 0\nedge 0 paths 2\n", 2) == [2, 0]
