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
        def write_gds(self, path, timestamp=None):
            path.write_bytes(b"half")
            raise OSError("disk full")

    monkeypatch.setattr(cell, "library", Broken)
    with pytest.raises(OSError):
        cell.write_gds(target)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name", cells.CELLS)
def test_every_cell_draws_its_schematic(name):
    cell = cells.make(name)
    wanted = netlist.subckt(cells.schematic_path(name), name)
    assert sorted(gate.device for gate in cell.gates) == sorted(device.name for device in wanted.devices)
    assert cell.width == pytest.approx(cell.sites * 0.48)
    boundary = [shape for shape in cell.rects if shape.layer == "prBoundary.boundary"]
    assert [(b.x0, b.y0, b.x1, b.y1) for b in boundary] == [(0, 0, cell.width, 3.78)]
    labelled = {net for net, *_ in cell.labels}
    assert set(wanted.ports) <= labelled


def test_make_holds_the_drawing_to_its_schematic(cases, monkeypatch):
    monkeypatch.setattr(cells, "schematic_path", lambda name: cases / "netlists" / "inv_narrow.spice")
    with pytest.raises(DrawError, match="XMN is 0.7/0.45 um in the schematic"):
        cells.make("scaft_inv_1")


def test_unknown_names_are_refused_before_anything_is_written(capsys, tmp_path):
    assert build.main(["gds", "scaft_inv_1", "scaft_bogus_1", "--out", str(tmp_path)]) == 1
    assert "unknown cell scaft_bogus_1" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*"))


def test_a_failed_build_removes_the_views_of_its_cells(cases, capsys, tmp_path, monkeypatch):
    assert build.main(["gds", "--out", str(tmp_path)]) == 0
    assert len(list((tmp_path / "gds").iterdir())) == len(cells.CELLS)
    real = cells.schematic_path
    monkeypatch.setattr(cells, "schematic_path",
                        lambda name: cases / "netlists" / "inv_narrow.spice" if name == "scaft_inv_1" else real(name))
    assert build.main(["gds", "--out", str(tmp_path)]) == 1
    assert "XMN is 0.7/0.45 um" in capsys.readouterr().err
    assert not list((tmp_path / "gds").iterdir())


def test_a_missing_kit_is_one_line(capsys, tmp_path, monkeypatch):
    from scaft.draw import layers
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    layers.kit_layers.cache_clear()
    try:
        assert build.main(["gds", "scaft_inv_1", "--out", str(tmp_path)]) == 1
    finally:
        layers.kit_layers.cache_clear()
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "the kit's layer map" in error and "Traceback" not in error
    assert not list(tmp_path.rglob("*.gds"))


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
