import pytest

from scaft import build, cells, netlist
from scaft.draw import DrawError


def drawn_inverter():
    return cells.make("scaft_inv_1")


@pytest.mark.parametrize("case, words", [
    ("inv_narrow", "XMN is 0.7/0.45 um in the schematic and 0.8/0.45 um in the layout code"),
    ("inv_renamed", "the schematic has XMQ, which the layout code does not draw"),
    ("inv_other_gate", "XMN has gate B in the schematic and A in the layout code"),
    ("inv_wrong_kind", "XMN is sg13_hv_pmos in the schematic and sg13_hv_nmos in the layout code"),
])
def test_schematic_and_layout_code_that_disagree_are_refused(cases, case, words):
    with pytest.raises(DrawError, match=words.replace("/", "/")):
        cells.compare(drawn_inverter(), netlist.subckt(cases / "netlists" / f"{case}.spice", "scaft_inv_1"))


def test_matching_schematic_is_taken(cases):
    cells.compare(drawn_inverter(), netlist.subckt(cases / "netlists" / "inv_hv.spice", "scaft_inv_1"))


def test_unknown_cell_is_refused(capsys, tmp_path):
    assert build.main(["gds", "scaft_nand9_1", "--out", str(tmp_path)]) == 1
    assert "unknown cell scaft_nand9_1" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.gds"))


def test_a_failed_write_leaves_no_gds(tmp_path, monkeypatch):
    cell = drawn_inverter()
    target = tmp_path / "scaft_inv_1.gds"

    class Broken:
        def write_gds(self, path):
            path.write_bytes(b"half")
            raise OSError("disk full")

    monkeypatch.setattr(cell, "library", Broken)
    with pytest.raises(OSError):
        cell.write_gds(target)
    assert list(tmp_path.iterdir()) == []


def test_every_cell_draws():
    for name in cells.CELLS:
        if cells.schematic_path(name).exists():
            assert cells.make(name).gates is not None


def test_a_garbled_rule_table_stops_the_build(cases, capsys, tmp_path, monkeypatch):
    monkeypatch.setattr("scaft.rules.TABLE", cases / "rules" / "garbled.toml")
    assert build.main(["gds", "scaft_inv_1", "--out", str(tmp_path)]) == 1
    assert "garbled.toml: not readable as TOML" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.gds"))


def test_the_library_lists_agree():
    import tomllib
    from scaft.cells.functions import FUNCTIONS
    configured = tomllib.loads((cells.ROOT / "signoff" / "scaft.toml").read_text())["library"]["cells"]
    assert cells.CELLS == list(FUNCTIONS) == configured
