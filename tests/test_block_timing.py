from pathlib import Path

import pytest

from scaft import block

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "block"
LIB = ROOT / "lib" / "scaft_hv_typ_3p30V_25C.lib"

# parasitics of tests/cases/block/chain.v, written by hand; the spare inverter's output has no load and no net
PARASITICS = """\
*SPEF "IEEE 1481-1998"
*DESIGN "chain"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW ""
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a I
y O

*D_NET a 0.003
*CONN
*P a I
*I first:A I
*I spare:A I
*CAP
1 a 0.001
2 first:A 0.001
3 spare:A 0.001
*RES
1 a first:A 20
2 a spare:A 20
*END

*D_NET middle 0.002
*CONN
*I first:Y O
*I second:A I
*CAP
1 first:Y 0.001
2 second:A 0.001
*RES
1 first:Y second:A 30
*END

*D_NET y 0.002
*CONN
*I second:Y O
*P y O
*CAP
1 second:Y 0.001
2 y 0.001
*RES
1 second:Y y 30
*END
"""


def run(tmp_path, parasitics=PARASITICS, netlist=CASE / "chain.v"):
    spef = tmp_path / "chain.spef"
    if parasitics is not None:
        spef.write_text(parasitics)
    return block.timing("typ", LIB, netlist, CASE / "chain.sdc", spef, "chain", tmp_path)


def test_a_fully_annotated_chain_gives_its_worst_path(tmp_path):
    text, slack = run(tmp_path)
    assert "Startpoint: a" in text and "Endpoint: y" in text
    assert 0 < slack < 5.0


def test_a_loaded_net_without_parasitics_stops_the_timing(tmp_path):
    middle = PARASITICS.index("*D_NET middle")
    cut = PARASITICS[:middle] + PARASITICS[PARASITICS.index("*D_NET y"):]
    with pytest.raises(block.BlockError, match="leave first/Y unannotated"):
        run(tmp_path, cut)


def test_missing_parasitics_stop_the_timing(tmp_path):
    with pytest.raises(block.BlockError, match="chain.spef is missing"):
        run(tmp_path, None)


def test_garbled_parasitics_stop_the_timing(tmp_path):
    with pytest.raises(block.BlockError):
        run(tmp_path, PARASITICS.replace("*D_NET middle 0.002", "*D_NET middle (((").replace("*END", "", 1))


def test_a_netlist_that_does_not_link_stops_the_timing(tmp_path):
    netlist = tmp_path / "chain.v"
    netlist.write_text((CASE / "chain.v").read_text().replace("scaft_inv_1 second", "scaft_nand2_1 second"))
    with pytest.raises(block.BlockError):
        run(tmp_path, netlist=netlist)
