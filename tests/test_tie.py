import pytest

from scaft import access, cells, netlist
from scaft.cells import scaft_tiehi, scaft_tielo
from scaft.draw import Cell, DrawError

TIES = {"scaft_tiehi": ("L_HI", "lo", scaft_tiehi), "scaft_tielo": ("L_LO", "hi", scaft_tielo)}


@pytest.mark.parametrize("name", TIES)
def test_constant_comes_through_a_device_whose_gate_a_diode_holds(name):
    output, node, _ = TIES[name]
    devices = netlist.subckt(cells.schematic_path(name), name).devices
    diode = [d for d in devices if d.nets[0] == d.nets[1] == node]
    driver = [d for d in devices if output in (d.nets[0], d.nets[2])]
    assert len(devices) == 2 and len(diode) == 1 and len(driver) == 1
    assert driver[0].nets[1] == node
    rail = "VDD" if name == "scaft_tiehi" else "VSS"
    assert rail in (driver[0].nets[0], driver[0].nets[2]) and diode[0].nets[2] != rail
    # no wire joins the output to a rail: its metal touches no rail's
    cell = cells.make(name)
    metal = cell.nets_on("Metal1.drawing")
    for shape in metal[output]:
        for supply in ("VDD", "VSS"):
            assert all(shape.x1 < s.x0 or s.x1 < shape.x0 or shape.y1 < s.y0 or s.y1 < shape.y0 for s in metal[supply])


@pytest.mark.parametrize("name", TIES)
def test_output_lands_on_two_vertical_tracks(name):
    output, _, _ = TIES[name]
    found = access.by_track(cells.make(name), output)
    assert sorted(found) == [0.72, 1.2]
    wanted = [1.68, 2.1, 2.52, 2.94] if name == "scaft_tiehi" else [0.84, 1.26, 1.68]
    assert all(tracks == wanted for tracks in found.values())


@pytest.mark.parametrize("spacing, fits", [(0.205, True), (0.21, False)])
def test_refuses_an_output_pin_over_fewer_than_two_tracks(table_with, monkeypatch, spacing, fits):
    monkeypatch.setattr(scaft_tielo, "DIODE_WIDTH", 1.6)
    cell = Cell("scaft_tielo", scaft_tielo.SITES, table_with("M1.b", spacing))
    if fits:
        scaft_tielo.draw(cell)
    else:
        with pytest.raises(DrawError, match="covers 1 horizontal tracks"):
            scaft_tielo.draw(cell)


@pytest.mark.parametrize("name", TIES)
def test_diode_gate_contact_keeps_cnt_e_from_its_diffusion(name):
    _, node, _ = TIES[name]
    cell = cells.make(name)
    rules = cell.rules
    diffusion = [s for s in cell.rects if s.layer == "Activ.drawing"]
    (contact,) = [s for s in cell.rects if s.layer == "Cont.drawing" and s.net == node
                  and not any(s.x0 < d.x1 and d.x0 < s.x1 and s.y0 < d.y1 and d.y0 < s.y1 for d in diffusion)]
    assert min(min(abs(contact.y0 - s.y1), abs(s.y0 - contact.y1)) for s in diffusion) == pytest.approx(rules["Cnt.e"])
