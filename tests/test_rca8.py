import re
import shutil
import subprocess
from pathlib import Path

import pytest

from scaft import block
from scaft.cells.functions import FUNCTIONS

ROOT = Path(__file__).resolve().parent.parent
RCA8 = ROOT / "block" / "rca8"
NETLIST = (RCA8 / "rca8.v").read_text()
PAIRS = 65536


def simulate(netlist_text, folder):
    """The bench's closing counts for a netlist on the committed Verilog models, or the compiler's complaint."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH")
    netlist = folder / "rca8.v"
    netlist.write_text(netlist_text)
    models = sorted(str(path) for path in (ROOT / "verilog").glob("*.v"))
    program = folder / "rca8.vvp"
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(program), str(RCA8 / "rca8_tb.v"), str(netlist), *models],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        return None, compiled.stdout + compiled.stderr
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    counts = re.search(r"^rca8: (\d+) passed, (\d+) failed$", done.stdout, re.M)
    return (tuple(map(int, counts.groups())) if counts else None), done.stdout + done.stderr


def test_every_pair_of_operands_adds(tmp_path):
    counts, text = simulate(NETLIST, tmp_path)
    assert counts == (PAIRS, 0), text


# rca8 does not compare two adders yet, so XOR2 and XNOR2 have no instance: a listed miss
@pytest.mark.xfail(strict=True, reason="rca8 has no instance of scaft_xor2_1 or scaft_xnor2_1 yet")
def test_every_row_cell_with_a_function_has_an_instance():
    used = set(block.instance_masters(NETLIST).values())
    assert sorted(name for name, outputs in FUNCTIONS.items() if outputs and name not in used) == []


def test_only_the_comparison_gates_lack_an_instance():
    used = set(block.instance_masters(NETLIST).values())
    missing = sorted(name for name, outputs in FUNCTIONS.items() if outputs and name not in used)
    assert missing == ["scaft_xnor2_1", "scaft_xor2_1"]


@pytest.mark.parametrize("fault, old, new", [
    ("carry chain cut", ".CI(carry[3])", ".CI(carry[0])"),
    ("carry-in tied high", "scaft_tielo carry_in (.L_LO(carry[0]))", "scaft_tiehi carry_in (.L_HI(carry[0]))"),
    ("OR made an AND", "scaft_tiehi or_high (.L_HI(high))", "scaft_tielo or_high (.L_LO(high))"),
    ("flag not inverted", "scaft_inv_1 fits_driver (.A(overflow), .Y(fits))", "scaft_buf_1 fits_driver (.A(overflow), .X(fits))"),
    ("sum bit left open", ".X(sum[5])", ".X()"),
])
def test_the_bench_catches_a_planted_fault(tmp_path, fault, old, new):
    assert old in NETLIST, fault
    counts, text = simulate(NETLIST.replace(old, new), tmp_path)
    assert counts is not None and counts[0] + counts[1] == PAIRS and counts[1] > 0, text


def test_a_netlist_that_does_not_compile_gives_no_count(tmp_path):
    counts, text = simulate(NETLIST.replace("endmodule", ""), tmp_path)
    assert counts is None, text


def test_instances_are_read_with_their_cells():
    masters = block.instance_masters(NETLIST)
    assert masters["bit0"] == "scaft_fa_ccmos_1" and masters["carry_in"] == "scaft_tielo"
    assert masters["fits_driver"] == "scaft_inv_1" and len(masters) == 21


@pytest.mark.parametrize("text", ["", "module m (a); input a; endmodule", "garbled ((( text"])
def test_a_netlist_without_instances_is_refused(text):
    with pytest.raises(block.BlockError):
        block.instance_masters(text)


def test_an_output_with_no_load_is_idle():
    text = (ROOT / "tests" / "cases" / "block" / "chain.v").read_text()
    assert block.idle_outputs(text) == {"spare/Y"}


def test_the_netlist_kept_by_the_flow_has_no_change():
    assert block.changes(NETLIST, NETLIST.replace("  ", " ")) == []


@pytest.mark.parametrize("old, new, says", [
    ("scaft_buf_1 cout_driver (.A(carry[8]), .X(cout));\n", "", "cout_driver is gone"),
    ("endmodule", "  scaft_buf_1 split (.A(s[0]), .X(t));\nendmodule", "split (scaft_buf_1) was added"),
    ("scaft_inv_1 fits_driver", "scaft_buf_1 fits_driver", "fits_driver is scaft_buf_1, not scaft_inv_1"),
    (".CI(carry[3])", ".CI(net7)", "bit3/CI is on net7, not carry[3]"),
])
def test_a_netlist_that_the_flow_changed_is_told(old, new, says):
    assert old in NETLIST
    assert says in block.changes(NETLIST, NETLIST.replace(old, new))
