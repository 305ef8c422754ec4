import re
import shutil
from pathlib import Path

import pytest

from scaft.cells import functions
from scaft.characterise import liberty, library, measure, spice
from scaft.characterise.__main__ import summary
from scaft.characterise.conditions import CORNERS, Grid
from scaft.characterise.spice import CharacteriseError, Deck, Transition

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = CORNERS["typ"]
VDD = TYPICAL.vdd
# the window of a rising output at 0.1 ns and 1 fF: its last fifth begins at 1.87 ns and ends at 2.32 ns
EDGE = Transition("A", 0, (), 0.1, 0.001, (("Y", 1),))


def waveform_deck(folder, points):
    """A deck of one cell whose output follows (ns, share of VDD) points, whatever its input does."""
    text = " ".join(f"{time:.6g}n {share * VDD:.6g}" for time, share in points)
    netlist = Path(folder) / "fixed.spice"
    netlist.write_text(f".subckt fixed A Y VDD VSS\nvout inner VSS pwl(0 {points[0][1] * VDD:.6g} {text})\nrout Y inner 1\n.ends\n")
    deck = Deck(Path(folder) / "run", "fixed waveform", "fixed", netlist, ("A", "Y", "VDD", "VSS"), ("A",), ("Y",), TYPICAL)
    deck.transitions = [EDGE]
    return deck


def late_step(share):
    """Rises to 90 % of VDD by 0.6 ns, then steps by this share of VDD in the middle of the window's last fifth."""
    middle = (EDGE.settling + EDGE.end) / 2
    return [(0.2, 0.0), (0.6, 0.9), (middle - 0.02, 0.9), (middle + 0.02, 0.9 + share)]


def run(folder, points):
    deck = waveform_deck(folder, points)
    values, _ = spice.run(deck)
    return deck, values


def test_the_window_of_the_example():
    assert EDGE.settling == pytest.approx(1.865, abs=0.001) and EDGE.end == pytest.approx(2.319, abs=0.001)


def test_an_output_that_moves_just_under_the_bound_is_settled(tmp_path):
    deck, values = run(tmp_path, late_step(0.0099))
    assert values["h0_y"] - values["m0_y"] == pytest.approx(0.0099 * VDD, rel=1e-3)
    assert measure.transition(deck, 0, values).slew["Y"] > 0


def test_an_output_that_moves_just_past_the_bound_is_not_settled(tmp_path):
    deck, values = run(tmp_path, late_step(0.0101))
    with pytest.raises(measure.Miss, match="Y rise does not settle, it moves by 33.3 mV over the last fifth"):
        measure.transition(deck, 0, values)


def test_an_output_that_creeps_slowly_far_from_its_rail_is_settled(tmp_path):
    # 0.5 % of VDD over the last fifth, 2 % over the whole window, and 14 % short of the rail at the end
    slope = 0.005 / (EDGE.end - EDGE.settling)
    deck, values = run(tmp_path, [(0.2, 0.0), (0.6, 0.84), (4.0, 0.84 + slope * 3.4)])
    assert values["v0_y"] < 0.87 * VDD
    assert measure.transition(deck, 0, values).delay["Y"] > 0


def test_an_output_still_mid_edge_is_not_settled(tmp_path):
    # crosses 80 % at 2.1 ns, inside the window, and is still rising at its end
    deck, values = run(tmp_path, [(0.5, 0.0), (2.5, 1.0)])
    assert values["c0_y"] == 1
    with pytest.raises(measure.Miss, match="does not settle"):
        measure.transition(deck, 0, values)


# one point keeps both cells' runs short
ONE_POINT = Grid(slews=(0.15,), loads=(0.005,), screen=((0, 0),), middle=(0, 0))
WEAK = """.subckt scaft_weak_1 A Y VDD VSS
* an inverter behind a divider, so that its output rises to less than 70 % of VDD
XMN inner A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP inner A VDD VDD sg13_hv_pmos w=1.6u l=0.45u ng=1
RTOP inner Y 3k
RBOTTOM Y VSS 7k
.ends
"""


def two_cells(folder, monkeypatch, weak=WEAK):
    monkeypatch.setitem(functions.FUNCTIONS, "scaft_weak_1", {"Y": "!A"})
    shutil.copy(ROOT / "cells" / "scaft_inv_1.spice", folder)
    (folder / "scaft_weak_1.spice").write_text(weak)
    for name in ("scaft_inv_1", "scaft_weak_1"):
        (folder / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 1.44 BY 3.78 ;\nEND {name}\n")
    return library.characterise([TYPICAL], ["scaft_inv_1", "scaft_weak_1"], folder, folder, folder / "build", 2, ONE_POINT,
                                say=lambda text: None)


def test_a_cell_whose_output_never_crosses_80_percent_is_left_out_and_named(tmp_path, monkeypatch):
    models, runs, wall, works = two_cells(tmp_path, monkeypatch)
    assert [cell.name for cell in models["typ"]] == ["scaft_inv_1"]
    path = tmp_path / "typ.lib"
    liberty.write(path, TYPICAL, models["typ"], ONE_POINT)
    assert [cell.name for cell in liberty.read(path).all("cell")] == ["scaft_inv_1"]
    (weak,) = [work for work in works if work.name == "scaft_weak_1"]
    assert weak.misses and all(miss.startswith("scaft_weak_1 at typ: A ") for miss in weak.misses)
    assert any(re.search(r"Y rise does not cross 20% and 80% of VDD, it stays between .* \(.* to [4-6]\d\.\d% of VDD\)", miss)
               for miss in weak.misses)
    assert "left out: scaft_weak_1 at typ" in summary(works, runs, wall, 2)


def test_a_deck_that_fails_stops_the_build(tmp_path, monkeypatch):
    with pytest.raises(CharacteriseError, match="scaft_weak_1"):
        two_cells(tmp_path, monkeypatch, WEAK.replace("RTOP", "XBROKEN inner VSS nosuchcell\nRTOP"))
