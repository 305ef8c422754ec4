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
QUIET = ("both chains agree on every pair, so a comparison tree that flags less than it should is never seen by "
         "the bench; a listed miss")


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


def test_every_row_cell_with_a_function_has_an_instance():
    used = set(block.instance_masters(NETLIST).values())
    missing = sorted(name for name, outputs in FUNCTIONS.items() if outputs and name not in used)
    assert missing == []


@pytest.mark.parametrize("fault, old, new", [
    ("carry chain cut", ".CI(carry[3])", ".CI(carry[0])"),
    ("carry-in tied high", "scaft_tielo carry_in (.L_LO(carry[0]))", "scaft_tiehi carry_in (.L_HI(carry[0]))"),
    ("OR made an AND", "scaft_tiehi overflow_high (.L_HI(high))", "scaft_tielo overflow_high (.L_LO(high))"),
    ("flag not inverted", "scaft_inv_1 fits_driver (.A(overflow), .Y(fits))", "scaft_buf_1 fits_driver (.A(overflow), .X(fits))"),
    ("sum bit left open", ".X(sum[5])", ".X()"),
    ("CPL chain cut in the low bits", ".CI(cpl_carry[1])", ".CI(cpl_carry[0])"),
    ("CPL chain cut in the high bits", ".CI(cpl_carry[6])", ".CI(cpl_carry[0])"),
    ("CPL carry-in tied high", "scaft_tielo cpl_carry_in (.L_LO(cpl_carry[0]))", "scaft_tiehi cpl_carry_in (.L_HI(cpl_carry[0]))"),
    ("design 2 chain cut in the low bits", ".CI(xorxnor_carry[1])", ".CI(xorxnor_carry[0])"),
    ("design 2 chain cut in the high bits", ".CI(xorxnor_carry[6])", ".CI(xorxnor_carry[0])"),
    ("design 2 carry-in tied high", "scaft_tielo xorxnor_carry_in (.L_LO(xorxnor_carry[0]))",
     "scaft_tiehi xorxnor_carry_in (.L_HI(xorxnor_carry[0]))"),
    ("XOR2 compare made an XNOR2", "scaft_xor2_1 compare2", "scaft_xnor2_1 compare2"),
    ("XNOR2 compare made an XOR2", "scaft_xnor2_1 compare_carry", "scaft_xor2_1 compare_carry"),
    ("design 2 XOR2 compare made an XNOR2", "scaft_xor2_1 xorxnor_compare2", "scaft_xnor2_1 xorxnor_compare2"),
    ("design 2 XNOR2 compare made an XOR2", "scaft_xnor2_1 xorxnor_compare_carry", "scaft_xor2_1 xorxnor_compare_carry"),
    pytest.param("difference OR made an AND", "scaft_tiehi or_tie2 (.L_HI(or_high[2]))",
                 "scaft_tielo or_tie2 (.L_LO(or_high[2]))", marks=pytest.mark.xfail(strict=False, reason=QUIET)),
    pytest.param("agreement AND made an OR", "scaft_tielo and_tie4 (.L_LO(and_low[4]))",
                 "scaft_tiehi and_tie4 (.L_HI(and_low[4]))", marks=pytest.mark.xfail(strict=False, reason=QUIET)),
    ("mismatch not inverted", "scaft_inv_1 mismatch_driver (.A(equal), .Y(mismatch))",
     "scaft_buf_1 mismatch_driver (.A(equal), .X(mismatch))"),
])
def test_the_bench_catches_a_planted_fault(tmp_path, fault, old, new):
    assert NETLIST.count(old) == 1, fault
    counts, text = simulate(NETLIST.replace(old, new), tmp_path)
    assert counts is not None and counts[0] + counts[1] == PAIRS and counts[1] > 0, text


@pytest.mark.parametrize("chain", ["cpl", "xorxnor"])
def test_a_wrong_bit_in_a_compared_chain_raises_mismatch_alone(tmp_path, chain):
    # the sum, cout and fits ports come from the C-CMOS chain, so only mismatch can show the fault
    old = f".CI({chain}_carry[4])"
    assert NETLIST.count(old) == 1
    counts, text = simulate(NETLIST.replace(old, f".CI({chain}_carry[0])"), tmp_path)
    assert counts is not None and counts[1] > 0, text
    wrong = re.findall(r"^wrong: .*sum=(\d+) cout=(\d) fits=(\d) mismatch=(\S+), want sum=(\d+) cout=(\d) fits=(\d)", text, re.M)
    assert wrong and all(found[:3] == found[4:] and found[3] == "1" for found in wrong), text


def test_a_netlist_that_does_not_compile_gives_no_count(tmp_path):
    counts, text = simulate(NETLIST.replace("endmodule", ""), tmp_path)
    assert counts is None, text


def test_instances_are_read_with_their_cells():
    masters = block.instance_masters(NETLIST)
    assert masters["bit0"] == "scaft_fa_ccmos_1" and masters["carry_in"] == "scaft_tielo"
    assert masters["fits_driver"] == "scaft_inv_1" and masters["cpl_bit7"] == "scaft_fa_cpl_1"
    assert masters["compare0"] == "scaft_xor2_1" and masters["compare_carry"] == "scaft_xnor2_1"
    assert masters["xorxnor_bit0"] == masters["xorxnor_bit7"] == "scaft_fa_xorxnor_1"
    assert masters["xorxnor_compare3"] == "scaft_xor2_1" and masters["xorxnor_compare4"] == "scaft_xnor2_1"
    assert len(masters) == 94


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
