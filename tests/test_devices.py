import pytest

from scaft import devices, netlist


def netlists(cases, name):
    return cases / "netlists" / f"{name}.spice"


def test_thick_oxide_devices_pass(cases):
    assert devices.faults("scaft_inv_1", netlists(cases, "inv_hv"), netlists(cases, "inv_hv")) == []


def test_a_thin_oxide_device_fails_with_file_and_line(cases):
    faults = devices.faults("scaft_inv_1", netlists(cases, "inv_hv"), netlists(cases, "inv_lv"))
    assert len(faults) == 1
    assert faults[0].startswith(f"{netlists(cases, 'inv_lv')}:3: XMN is sg13_lv_nmos")


def test_a_missing_netlist_fails(cases, tmp_path):
    faults = devices.faults("scaft_inv_1", netlists(cases, "inv_hv"), tmp_path / "scaft_inv_1.spice")
    assert faults and "no such netlist" in faults[0]


@pytest.mark.parametrize("case, words", [("inv_garbled", "can't read '?? Y A VDD VDD'"),
                                         ("inv_bad_value", "unreadable value w=wide"),
                                         ("inv_unended", "has no .ends")])
def test_a_garbled_netlist_fails(cases, case, words):
    faults = devices.faults("scaft_inv_1", netlists(cases, "inv_hv"), netlists(cases, case))
    assert len(faults) == 1 and words in faults[0]


def test_an_extraction_with_no_device_fails(cases):
    faults = devices.faults("scaft_inv_1", netlists(cases, "inv_hv"), netlists(cases, "inv_empty"))
    assert faults == [f"{netlists(cases, 'inv_empty')}: holds no device, and the schematic has 2"]


def test_an_unknown_cell_fails(capsys):
    assert devices.main(["scaft_nand9_1"]) == 1
    assert "unknown cell scaft_nand9_1" in capsys.readouterr().out


def test_continuation_lines_are_joined(cases):
    cell = netlist.subckt(netlists(cases, "inv_hv"), "scaft_inv_1")
    assert [(d.name, d.model, d.width_um) for d in cell.devices] == [("XMN", "sg13_hv_nmos", 0.8), ("XMP", "sg13_hv_pmos", 1.6)]
