import json
import re

import numpy as np
import pytest

from scaft.study import benches, chain
from scaft.study.benches import STAGES, ChainSchedule, chain_columns
from scaft.study.chain import Carry, Point
from scaft.study.figures import FigureError
from scaft.study.subjects import ROOT, subject

TYP, SLOW = (3.3, 25), (3.0, 125)
GRID = 5e-12
SCHEDULE = ChainSchedule()
# each synthetic carry ramps over 100 ps, so its 20 to 80 % slew is 60 ps
RAMP = 100e-12
CELLS = ["scaft_fa_ccmos_1", "scaft_buf_1", "scaft_inv_1"]
LIBRARY = {"typ": ROOT / "lib" / "scaft_hv_typ_3p30V_25C.lib", "slow": ROOT / "lib" / "scaft_hv_slow_3p00V_125C.lib"}


@pytest.fixture(scope="module")
def adder():
    return subject("fa_ccmos")


def ramp(time, start, width, height):
    return height * np.clip((time - start) / width, 0, 1)


def write_cells(folder, names=CELLS):
    (folder / "cells.spice").write_text("".join(f".subckt {name} A Y VDD VSS\n.ends\n" for name in names))


def chain_run(folder, rise, fall, supply=3.3, stuck=None):
    """A chain run in which carry k crosses half the supply rise[k] after CI0 rises and fall[k] after it falls."""
    time = np.arange(0, SCHEDULE.end_ns * 1e-9 + GRID / 2, GRID)
    up, down = (SCHEDULE.edge_ns(k) * 1e-9 for k in (1, 2))
    ramp_s = SCHEDULE.ramp_ps * 1e-12
    columns = {"v(ci0)": ramp(time, up, ramp_s, supply) - ramp(time, down, ramp_s, supply)}
    for bit in range(STAGES):
        carry = ramp(time, up + ramp_s / 2 + rise[bit] - RAMP / 2, RAMP, supply)
        carry -= ramp(time, down + ramp_s / 2 + fall[bit] - RAMP / 2, RAMP, supply)
        if bit == stuck:
            carry = np.zeros_like(time)
        columns[f"v(co{bit})"] = carry
    for bit in range(STAGES):
        columns[f"v(s{bit})"] = supply - columns[f"v(co{bit})"]
    names = chain_columns()
    rows = np.column_stack([time, *(columns[name] for name in names)])
    (folder / "chain_waves.txt").write_text(" ".join(["time", *names]) + "\n" +
                                            "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    (folder / "run.log").write_text("\n".join(["Note: ngspice banner", f"chain supply {supply}",
                                               f"chain sequence {SCHEDULE.words()}", ""]))
    write_cells(folder)
    return folder


def steps(first, each):
    return [first + bit * each for bit in range(STAGES)]


@pytest.fixture
def run(tmp_path):
    def make(rise=None, fall=None, **options):
        return chain_run(tmp_path, rise or steps(300e-12, 300e-12), fall or steps(320e-12, 320e-12), **options)
    return make


def garble(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def set_column(path, name, at, value):
    """One sample of a column set to a value, at the row nearest the time given."""
    lines = path.read_text().splitlines()
    column = lines[0].split().index(name)
    times = np.array([float(line.split()[0]) for line in lines[1:]])
    row = int(np.argmin(np.abs(times - at))) + 1
    words = lines[row].split()
    words[column] = f"{value:.12e}"
    lines[row] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


# the chain in ngspice

def test_chain_figures_of_a_known_run(run, adder):
    made = chain.measure(adder, run(), 25, 3.3)
    assert not made.void
    assert made.delay["rise"] == pytest.approx(2400e-12, abs=1e-15)
    assert made.delay["fall"] == pytest.approx(2560e-12, abs=1e-15)
    assert made.arrivals["rise"] == pytest.approx(steps(300e-12, 300e-12), abs=1e-15)
    assert made.slew["rise"] == pytest.approx(0.6 * RAMP, abs=1e-15) and made.slew["fall"] == pytest.approx(0.6 * RAMP, abs=1e-15)
    found = chain.figures(made)
    assert found["chain_ps"] == pytest.approx(2560, abs=1e-3) and made.worst[0] == "fall"
    assert found["chain_rise_slew_ps"] == pytest.approx(60, abs=1e-3)
    assert "chain_ratio" not in found


@pytest.mark.parametrize("rise_last, fall_last, edge", [(2900e-12, 2600e-12, "rise"), (2600e-12, 2900e-12, "fall")])
def test_chain_ps_is_the_slower_edge_in_either_order(run, adder, rise_last, fall_last, edge):
    made = chain.measure(adder, run(steps(300e-12, 300e-12)[:-1] + [rise_last], steps(300e-12, 300e-12)[:-1] + [fall_last]),
                         25, 3.3)
    assert made.worst == (edge, pytest.approx(2900e-12, abs=1e-15))
    assert chain.figures(made)["chain_ps"] == pytest.approx(2900, abs=1e-3)


def test_a_carry_that_never_switches_voids_the_chain(run, adder, capsys):
    folder = run(stuck=STAGES - 1)
    made = chain.measure(adder, folder, 125, 3.3)
    assert made.void and made.worst is None
    assert "CO7 ends at 0 V after CI0 rising" in made.void
    assert chain.main(["fa_ccmos", "--folder", str(folder), "--corner", "typ", "--temp", "125"]) == 0
    printed = capsys.readouterr().out
    assert "chain_ps = failed" in printed and "chain_rise_ps = failed" in printed and "chain run void" in printed


@pytest.mark.parametrize("offset, void", [(-1e-3, False), (1e-3, True)])
def test_a_carry_just_past_half_the_supply_at_the_end_of_its_step_voids_the_chain(run, adder, offset, void):
    folder = run()
    # CO3 is due low at the end of the falling step
    set_column(folder / "chain_waves.txt", "v(co3)", SCHEDULE.end_ns * 1e-9, 3.3 / 2 + offset)
    made = chain.measure(adder, folder, 25, 3.3)
    assert bool(made.void) == void
    assert any(reason.startswith("CO3 ends at") for reason in made.void) == void


def test_a_sum_on_the_wrong_side_voids_the_chain(run, adder):
    folder = run()
    set_column(folder / "chain_waves.txt", "v(s5)", SCHEDULE.edge_ns(2) * 1e-9, 3.3)
    made = chain.measure(adder, folder, 25, 3.3)
    assert "S5 ends at 3.3 V after CI0 rising" in made.void


def test_a_carry_that_crosses_before_ci0_voids_the_chain(run, adder):
    made = chain.measure(adder, run(rise=[-20e-12] + steps(600e-12, 300e-12)[1:]), 25, 3.3)
    assert "CO0 did not follow CI0 rising" in made.void


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / "chain_waves.txt").unlink(), "no waveforms"),
    (lambda folder: (folder / "run.log").unlink(), "no ngspice log"),
    (lambda folder: (folder / "cells.spice").unlink(), "no netlist of the bench's cells"),
    (lambda folder: write_cells(folder, CELLS[:2]), "defines no scaft_inv_1"),
    (lambda folder: garble(folder / "chain_waves.txt", 7, "1e-10 x"), "a row is garbled"),
    (lambda folder: garble(folder / "chain_waves.txt", 0, "time " + " ".join(reversed(chain_columns()))), "the columns are not"),
    (lambda folder: garble(folder / "run.log", 1, "chain supply 3.3 3.3"), "the supply line is garbled"),
    (lambda folder: garble(folder / "run.log", 1, "chain supply 3.4"), "not the corner's"),
    (lambda folder: garble(folder / "run.log", 2, "chain sequence first_ns 5 step_ns 40"), "the sequence line is garbled"),
    (lambda folder: garble(folder / "run.log", 2, "chain sequence first_ns 5 step_ns 40 ramp_ps 50 stages 7"), "7 stages, not 8"),
    (lambda folder: garble(folder / "run.log", 2, "chain sequence first_ns 5 step_ns 0.01 ramp_ps 50 stages 8"), "does not fit"),
    (lambda folder: garble(folder / "run.log", 2, "chain"), "is cut short"),
    (lambda folder: (folder / "run.log").write_text((folder / "run.log").read_text() + "chain supply 3.3\n"),
     "printed 2 times"),
    (lambda folder: (folder / "chain_waves.txt").write_text("\n".join((folder / "chain_waves.txt").read_text().splitlines()[:-50]) + "\n"),
     "before the second step ends"),
])
def test_a_missing_or_garbled_input_stops_the_chain_figures(run, adder, damage, words):
    folder = run()
    damage(folder)
    with pytest.raises(FigureError, match=words):
        chain.measure(adder, folder, 25, 3.3)


def test_a_garbled_run_fails_from_the_command_line_with_no_figure(run, capsys):
    folder = run()
    garble(folder / "chain_waves.txt", 9, "garbled")
    assert chain.main(["fa_ccmos", "--folder", str(folder), "--corner", "typ", "--temp", "25"]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out and "error:" in captured.err


def test_the_command_line_needs_a_folder_a_corner_and_a_temperature(run, capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert chain.main(["fa_ccmos", "--folder", str(run()), "--corner", "typ"]) == 1
    assert "no run folder, corner or temperature" in capsys.readouterr().err


def test_a_corner_with_no_liberty_is_refused(run, capsys):
    assert chain.main(["fa_ccmos", "--folder", str(run()), "--corner", "hot", "--temp", "25"]) == 1
    assert "the corner 'hot' has no Liberty" in capsys.readouterr().err


# the ratio and its corner

def carry(point, rise, fall):
    return Carry(Point(*point[::-1]), delay={"rise": rise, "fall": fall})


def test_the_ratio_is_the_slower_edge_over_the_slower_edge():
    found = chain.ratios(carry(TYP, 3e-9, 2e-9), carry(TYP, 1e-9, 1.5e-9))
    assert found == pytest.approx({"chain_ratio": 2.0, "chain_ratio_rise": 3.0, "chain_ratio_fall": 4 / 3})


@pytest.mark.parametrize("measured, timed", [(TYP, SLOW), (SLOW, TYP), (TYP, (3.3, 125)), (TYP, (3.0, 25))])
def test_a_ratio_of_two_corners_is_refused(measured, timed):
    with pytest.raises(FigureError, match="would mix corners"):
        chain.ratios(carry(measured, 3e-9, 2e-9), carry(timed, 1e-9, 1e-9))


@pytest.mark.parametrize("offset, refused", [(0.5e-6, False), (2e-6, True)])
def test_a_temperature_just_past_the_liberty_is_refused(offset, refused):
    measured, timed = carry((3.3, 25 + offset), 3e-9, 2e-9), carry(TYP, 1e-9, 1e-9)
    if refused:
        with pytest.raises(FigureError, match="would mix corners"):
            chain.ratios(measured, timed)
    else:
        chain.ratios(measured, timed)


@pytest.mark.parametrize("point, corner, library", [(TYP, "typ", "slow"), (SLOW, "slow", "typ")])
def test_the_post_refuses_the_other_corners_liberty(run, capsys, point, corner, library):
    folder = run(supply=point[0])
    code = chain.main(["fa_ccmos", "--folder", str(folder), "--corner", corner, "--temp", str(point[1]),
                       "--liberty", str(LIBRARY[library])])
    captured = capsys.readouterr()
    assert code == 1 and "=" not in captured.out
    assert "would mix corners" in captured.err


@pytest.mark.parametrize("point, corner", [(TYP, "typ"), (SLOW, "slow")])
def test_the_ratio_at_the_liberty_s_own_point(run, capsys, point, corner):
    folder = run(supply=point[0])
    assert chain.main(["fa_ccmos", "--folder", str(folder), "--corner", corner, "--temp", str(point[1])]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    sta = float(printed["chain_sta_ps"])
    assert 1000 < sta < 10000
    assert float(printed["chain_ratio"]) == pytest.approx(2560 / sta, rel=1e-5)
    assert float(printed["chain_ratio_rise"]) == pytest.approx(2400 / float(printed["chain_sta_rise_ps"]), rel=1e-5)
    assert (folder / "chain_stages.csv").read_text().count("\n") == 1 + 2 * STAGES


@pytest.mark.parametrize("point, corner", [((3.0, 25), "slow"), ((3.3, 125), "typ"), ((3.3, -40), "typ")])
def test_no_ratio_away_from_the_liberty_s_own_point(run, capsys, point, corner):
    folder = run(supply=point[0])
    assert chain.main(["fa_ccmos", "--folder", str(folder), "--corner", corner, "--temp", str(point[1])]) == 0
    printed = capsys.readouterr().out
    assert "chain_ps = 2560" in printed and "chain_ratio" not in printed.replace("no chain_ratio at", "")
    assert f"no chain_ratio at {corner} " in printed
    assert not (folder / "chain.v").exists()


def test_the_signoff_environment_gives_the_point(run, capsys, monkeypatch):
    folder = run(supply=3.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    assert chain.main(["fa_ccmos"]) == 0
    assert "chain_ratio = " in capsys.readouterr().out
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert chain.main(["fa_ccmos"]) == 1
    assert "not the corner's" in capsys.readouterr().err


# OpenSTA

def test_a_missing_liberty_fails(run, adder, tmp_path):
    with pytest.raises(FigureError, match="no such Liberty file"):
        chain.sta(adder, tmp_path / "missing.lib", run(), 50)


def test_a_missing_liberty_fails_the_post_with_no_figure(run, capsys):
    assert chain.main(["fa_ccmos", "--folder", str(run()), "--corner", "typ", "--temp", "25", "--liberty", "nothing.lib"]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out and "no such Liberty file" in captured.err


def test_no_opensta_fails(run, adder, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FigureError, match="not on the PATH"):
        chain.sta(adder, LIBRARY["typ"], run(), 50)


def test_a_liberty_without_the_adder_fails_in_opensta(run, adder, tmp_path):
    text = LIBRARY["typ"].read_text().replace("cell (scaft_fa_ccmos_1)", "cell (scaft_fa_other_1)")
    (tmp_path / "other.lib").write_text(text)
    folder = run()
    with pytest.raises(FigureError, match="OpenSTA failed: .*scaft_fa_ccmos_1 not found"):
        chain.sta(adder, tmp_path / "other.lib", folder, 50)


@pytest.mark.parametrize("name", ["nom_temperature", "slew_upper_threshold_pct_fall", "time_unit"])
def test_a_liberty_without_its_conditions_fails(run, adder, tmp_path, name):
    text = re.sub(rf"^\s*{name} : [^;]*;\n", "", LIBRARY["typ"].read_text(), count=1, flags=re.M)
    (tmp_path / "bare.lib").write_text(text)
    with pytest.raises(FigureError):
        chain.sta(adder, tmp_path / "bare.lib", run(), 50)


@pytest.mark.parametrize("text, words", [
    ("", "the path is garbled"),
    ('{"checks": []}', "0 paths, not one"),
    ('{"checks": [{"source_path": [{"pin": "x0/CI"}]}]}', "the path is garbled"),
])
def test_a_garbled_opensta_report_fails(tmp_path, text, words):
    (tmp_path / "path.json").write_text(text)
    with pytest.raises(FigureError, match=words):
        chain.read_path(tmp_path / "path.json")


def test_a_missing_opensta_report_fails(tmp_path):
    with pytest.raises(FigureError, match="OpenSTA wrote no path"):
        chain.read_path(tmp_path / "path.json")


def test_opensta_times_the_bench_s_own_chain(adder):
    deck = benches.chain(adder)
    in_deck = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            ports = benches.cell_ports(words[-1])
            in_deck[words[0]] = (words[-1], {port: net for port, net in zip(ports, words[1:-1])
                                             if port not in ("VDD", "VSS") and not net.startswith("load_")})
    in_netlist = {name: (cell, {port: net for port, net in re.findall(r"\.(\w+)\((\w*)\)", pins) if net})
                  for cell, name, pins in re.findall(r"^  (\w+) (\w+) \((.*)\);$", chain.verilog(adder), re.M)}
    assert in_deck == in_netlist
    assert len(in_deck) == 1 + STAGES + 4 * (STAGES + 1)


def test_opensta_arrivals_follow_the_chain(run, adder):
    folder = run()
    timed = chain.sta(adder, LIBRARY["typ"], folder, 50)
    assert timed.point == Point(25, 3.3)
    for edge in ("rise", "fall"):
        assert all(later > earlier for earlier, later in zip(timed.arrivals[edge], timed.arrivals[edge][1:]))
        path = json.loads((folder / f"chain_sta_{edge}.json").read_text())["checks"][0]["source_path"]
        assert [step["pin"] for step in path if step["pin"].endswith("/CI")] == [f"x{bit}/CI" for bit in range(STAGES)]
    assert "set_input_transition 0.03 " in (folder / "chain_sta.tcl").read_text()
