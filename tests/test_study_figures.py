import math
from dataclasses import replace

import numpy as np
import pytest

from scaft.study import figures
from scaft.study.benches import Schedule, sequence
from scaft.study.figures import FigureError
from scaft.study.subjects import subject

VDD = 1.2
GRID = 5e-12
SUBJECT = "kit_xor2"
CELLS = ["sg13g2_xor2_1", "sg13g2_buf_1", "sg13g2_inv_1"]
ORDER = sequence(4)


def parity(vector):
    return (vector >> 1 ^ vector) & 1


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def triangle(time, start, width, charge):
    """A current pulse of the given charge, zero outside start to start + width."""
    peak = 2 * charge / width
    return np.clip(peak * (1 - np.abs(time - start - width / 2) / (width / 2)), 0, None)


def write_cells(folder, names=CELLS):
    (folder / "cells.spice").write_text("".join(f".subckt {name} A Y VDD VSS\n.ends\n" for name in names))


def write_log(folder, kind, lines):
    schedule = Schedule()
    (folder / "run.log").write_text("\n".join([
        "Note: ngspice banner", f"{kind} supply {VDD}", *lines,
        f"{kind} sequence {schedule.words()} vectors {' '.join(map(str, ORDER))}", ""]))


def write_table(path, columns, rows):
    path.write_text(" ".join(["time", *columns]) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def timing_run(folder, delays, stuck=False, static=(2e-9, 5e-9, 4e-9), charges=(10e-15, 6e-15, 4e-15)):
    """A timing run of the XOR2 with the given delay for each transition that moves X, by number."""
    schedule = Schedule()
    end = schedule.end_ns(len(ORDER) - 1) * 1e-9
    time = np.arange(0, end + GRID / 2, GRID)
    a, b, x = (np.full_like(time, VDD * (bit(ORDER[0]))) for bit in (lambda v: v >> 1 & 1, lambda v: v & 1, parity))
    currents = [np.full_like(time, level) for level in static]
    for k in range(1, len(ORDER)):
        edge, before, after = schedule.edge_ns(k) * 1e-9, ORDER[k - 1], ORDER[k]
        for wave, bit in ((a, lambda v: v >> 1 & 1), (b, lambda v: v & 1)):
            if bit(before) != bit(after):
                wave += ramp(time, edge + 50e-12, 100e-12, 0, VDD * (bit(after) - bit(before)))
        if parity(before) != parity(after) and not stuck:
            x += ramp(time, edge + 100e-12 + delays[k] - 50e-12, 100e-12, 0, VDD * (parity(after) - parity(before)))
        for current, charge in zip(currents, charges):
            current += triangle(time, edge + 100e-12, 1e-9, charge)
    write_table(folder / "timing_waves.txt", ["v(a)", "v(b)", "v(x)", "i(vcell)", "i(vdriver)", "i(valone)"],
                np.column_stack([time, a, b, x, *(-current for current in currents)]))
    write_log(folder, "timing", [])
    write_cells(folder)


def switching():
    return [k for k in range(1, len(ORDER)) if parity(ORDER[k - 1]) != parity(ORDER[k])]


@pytest.fixture
def run(tmp_path):
    def make(delays=None, **options):
        delays = delays or {k: 200e-12 for k in switching()}
        timing_run(tmp_path, delays, **options)
        return tmp_path
    return make


def test_timing_figures_of_a_known_run(run):
    delays = {k: (200 + 10 * k) * 1e-12 for k in switching()}
    found, notes, transitions = figures.timing(subject(SUBJECT), run(delays), VDD)
    worst = max(switching())
    assert found["delay_ps"] == pytest.approx((200 + 10 * worst), abs=1e-3)
    # each transition draws 10 + 6 - 4 fC over the settled currents
    assert found["energy_fj"] == pytest.approx(12e-15 * VDD * 1e15, rel=1e-6)
    steps = len(ORDER) - 1
    power = VDD * ((2 + 5 - 4) * 1e-9 + steps * 12e-15 / (steps * 10e-9))
    assert found["power_uw"] == pytest.approx(power * 1e6, rel=1e-6)
    assert found["pdp_fj"] == pytest.approx(power * (200 + 10 * worst) * 1e-12 * 1e15, rel=1e-6)
    assert found["energy_alone_fj"] == pytest.approx(4e-15 * VDD * 1e15, rel=1e-6)
    assert f"transition {worst} " in notes[0]
    assert [step.delay is None for step in transitions] == [k not in switching() for k in range(1, len(ORDER))]


@pytest.mark.parametrize("early", [True, False])
def test_the_worst_delay_is_the_greatest_in_either_order(run, early):
    first, last = switching()[0], switching()[-1]
    delays = {k: 200e-12 for k in switching()} | {first: (500 if early else 300) * 1e-12, last: (300 if early else 500) * 1e-12}
    found, notes, _ = figures.timing(subject(SUBJECT), run(delays), VDD)
    assert found["delay_ps"] == pytest.approx(500, abs=1e-3)
    assert f"transition {first if early else last} " in notes[0]


@pytest.mark.parametrize("values, key", [({"a": 1.0, "b": 2.0}, "b"), ({"b": 2.0, "a": 1.0}, "b"), ({"a": 2.0, "b": 1.0}, "a")])
def test_greatest_takes_the_greatest_in_either_order(values, key):
    assert figures.greatest(values) == (key, 2.0)


def test_greatest_of_nothing_is_an_error():
    with pytest.raises(FigureError, match="nothing"):
        figures.greatest({})


def test_an_output_that_never_switches_voids_the_timing_run(run, capsys, monkeypatch):
    folder = run(stuck=True)
    found, notes, _ = figures.timing(subject(SUBJECT), folder, VDD)
    assert found["delay_ps"] is None and found["energy_fj"] is None and found["pdp_fj"] is None
    assert notes[0].startswith("timing run void: X ends at 0 V after transition 1 (00 to 01), where 1 is due")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert figures.main(["timing", SUBJECT]) == 0
    printed = capsys.readouterr().out
    assert "delay_ps = failed" in printed and "energy_fj = failed" in printed and "pdp_fj = failed" in printed


@pytest.mark.parametrize("offset, void", [(-1e-3, False), (1e-3, True)])
def test_an_output_just_past_half_the_supply_at_the_end_of_its_step_voids_the_run(run, offset, void):
    folder = run()
    waves = folder / "timing_waves.txt"
    lines = waves.read_text().splitlines()
    end = Schedule().edge_ns(3) * 1e-9
    # X is due low at the end of transition 2; hold it at half the supply plus the offset there
    rows = []
    for line in lines[1:]:
        words = line.split()
        if abs(float(words[0]) - end) < GRID / 2:
            words[3] = f"{VDD / 2 + offset:.12e}"
        rows.append(" ".join(words))
    waves.write_text("\n".join([lines[0], *rows]) + "\n")
    found, notes, _ = figures.timing(subject(SUBJECT), folder, VDD)
    assert (found["delay_ps"] is None) == void
    assert any("X ends at" in note for note in notes) == void


@pytest.mark.parametrize("delay, void", [(4.89e-9, False), (4.91e-9, True)])
def test_an_output_that_crosses_just_after_the_energy_window_voids_the_run(run, delay, void):
    last = switching()[-1]
    found, notes, _ = figures.timing(subject(SUBJECT), run({k: 200e-12 for k in switching()} | {last: delay}), VDD)
    assert (found["delay_ps"] is None) == void
    if void:
        assert notes[0] == f"timing run void: X switched after the 5 ns energy window of transition {last} (10 to 11)"
    else:
        assert found["delay_ps"] == pytest.approx(4890, abs=1e-3)


def test_the_transitions_table_lists_each_transition(run, tmp_path):
    _, _, transitions = figures.timing(subject(SUBJECT), run(), VDD)
    figures.write_transitions(tmp_path / "table.csv", transitions)
    rows = (tmp_path / "table.csv").read_text().splitlines()
    assert len(rows) == len(ORDER) and rows[1].startswith("1,00,01,X,200")


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / "timing_waves.txt").unlink(), "no waveforms"),
    (lambda folder: (folder / "cells.spice").unlink(), "no netlist of the bench's cells"),
    (lambda folder: write_cells(folder, CELLS[:2]), "defines no sg13g2_inv_1: an extracted netlist is missing"),
    (lambda folder: (folder / "run.log").unlink(), "no ngspice log"),
    (lambda folder: garble(folder / "timing_waves.txt", 5, "1.0e-10 0.3 0.0 x"), "a row is garbled"),
    (lambda folder: garble(folder / "timing_waves.txt", 5, "1.0e-10 0.3 0.0 nan 0 0 0"), "not finite"),
    (lambda folder: repeat(folder / "timing_waves.txt", 5), "the time does not rise"),
    (lambda folder: garble(folder / "timing_waves.txt", 0, "time v(a) v(x) v(b) i(vcell) i(vdriver) i(valone)"), "the columns are not"),
    (lambda folder: garble(folder / "run.log", 1, "timing supply 1.2 1.2"), "the supply line is garbled"),
    (lambda folder: garble(folder / "run.log", 1, "timing supply 1.2x"), "'1.2x' is not a number"),
    (lambda folder: append(folder / "run.log", "timing supply 1.2"), "the 'supply' line is printed 2 times"),
    (lambda folder: garble(folder / "run.log", 2, "timing sequence first_ns 10 vectors 0 1 0"), "the sequence line is garbled"),
    (lambda folder: garble(folder / "run.log", 2, "timing sequence first_ns 10 step_ns 10 window_ns 5 settled_ns 1 vectors 0 1 0"),
     "not the generator's"),
    (lambda folder: garble(folder / "run.log", 2, "timing sequence first_ns 10 step_ns 10 window_ns 12 settled_ns 1 vectors "
                           + " ".join(map(str, ORDER))), "does not fit in the step"),
    (lambda folder: append(folder / "run.log", "timing"), "is cut short"),
    (lambda folder: cut(folder / "timing_waves.txt", 200), "before the sequence ends"),
])
def test_a_missing_or_garbled_input_stops_the_timing_figures(run, damage, words):
    folder = run()
    damage(folder)
    with pytest.raises(FigureError, match=words):
        figures.timing(subject(SUBJECT), folder, VDD)


@pytest.mark.parametrize("corner, stops", [(VDD, False), (VDD + 0.5e-6, False), (VDD + 2e-6, True)])
def test_a_supply_just_past_the_corners_stops_the_figures(run, corner, stops):
    folder = run()
    if stops:
        with pytest.raises(FigureError, match="not the corner's"):
            figures.timing(subject(SUBJECT), folder, corner)
    else:
        figures.timing(subject(SUBJECT), folder, corner)


def test_a_garbled_run_fails_from_the_command_line_with_no_figure(run, capsys, monkeypatch):
    folder = run()
    garble(folder / "timing_waves.txt", 5, "garbled")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert figures.main(["timing", SUBJECT]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out and "error:" in captured.err


def test_the_command_line_needs_a_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["levels", SUBJECT]) == 1
    assert "no run folder" in capsys.readouterr().err


def repeat(path, number):
    """The waveform with its row number printed twice, as at a breakpoint at too few digits."""
    lines = path.read_text().splitlines(True)
    path.write_text("".join(lines[:number + 1] + [lines[number]] + lines[number + 1:]))


def garble(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def append(path, text):
    path.write_text(path.read_text() + text + "\n")


def cut(path, rows):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-rows]) + "\n")


# levels

def levels_run(folder, losses=None, currents=(1e-9, 3e-9, 2e-9), settle=None):
    """A levels run of the XOR2 whose outputs miss their rails by the losses, by state, at the operating points."""
    losses = losses or {}
    lines = ["levels columns x cell driver alone"]
    for vector in range(4):
        state = f"{vector >> 1 & 1}{vector & 1}"
        level = VDD - losses.get(state, 0) if parity(vector) else losses.get(state, 0)
        lines.append(f"levels state {state} {level:.6g} {-currents[0]:.6g} {-currents[1]:.6g} {-currents[2]:.6g}")
    write_log(folder, "levels", lines)
    schedule = Schedule()
    end = schedule.end_ns(len(ORDER) - 1) * 1e-9
    time = np.arange(0, end + 1e-9 / 2, 0.1e-9)
    columns = []
    for bit in (lambda v: v >> 1 & 1, lambda v: v & 1, parity):
        wave = np.zeros_like(time)
        for k, vector in enumerate(ORDER):
            start = 0 if k == 0 else schedule.edge_ns(k) * 1e-9
            wave[time >= start + 0.1e-9] = VDD * bit(vector)
        columns.append(wave)
    if settle:
        step, value = settle
        stop = (schedule.edge_ns(step + 1) if step < len(ORDER) - 1 else schedule.end_ns(len(ORDER) - 1)) * 1e-9
        columns[2][(time > stop - 0.5e-9) & (time < stop - 0.05e-9)] = value
    write_table(folder / "levels_waves.txt", ["v(a)", "v(b)", "v(x)"], np.column_stack([time, *columns]))
    write_cells(folder)
    return folder


def test_levels_figures_of_a_known_run(tmp_path):
    found, notes = figures.levels(subject(SUBJECT), levels_run(tmp_path, {"01": 0.012}), VDD)
    assert found["swing_loss_pct"] == pytest.approx(1.0, rel=1e-6)
    assert found["swing_loss_op_pct"] == pytest.approx(1.0, rel=1e-6)
    assert found["swing_loss_tran_pct"] == pytest.approx(0, abs=1e-9)
    assert found["static_na"] == pytest.approx(1 + 3 - 2, rel=1e-6)
    assert notes == ["worst swing loss: X at 01 by operating point"]


@pytest.mark.parametrize("losses, state", [({"00": 0.024, "11": 0.012}, "00"), ({"00": 0.012, "11": 0.024}, "11")])
def test_the_worst_swing_is_the_greatest_loss_in_either_order(tmp_path, losses, state):
    found, notes = figures.levels(subject(SUBJECT), levels_run(tmp_path, losses), VDD)
    assert found["swing_loss_pct"] == pytest.approx(2.0, rel=1e-6)
    assert notes == [f"worst swing loss: X at {state} by operating point"]


def test_a_settled_end_of_the_sequence_counts_for_the_swing(tmp_path):
    # X is due high at the end of step 1 (vector 01) and sags to 1.08 V there
    found, notes = figures.levels(subject(SUBJECT), levels_run(tmp_path, settle=(1, VDD - 0.12)), VDD)
    assert found["swing_loss_pct"] == pytest.approx(10.0, rel=1e-6)
    assert found["swing_loss_tran_pct"] == pytest.approx(10.0, rel=1e-6)
    assert notes == ["worst swing loss: X at 01 after step 1 of the sequence"]


@pytest.mark.parametrize("damage, words", [
    (lambda folder: garble(folder / "run.log", 3, "levels state 00 0.0 1e-9 3e-9"), "the state line is garbled"),
    (lambda folder: garble(folder / "run.log", 3, "levels state 02 0.0 1e-9 3e-9 2e-9"), "the state line is garbled"),
    (lambda folder: garble(folder / "run.log", 3, "levels state 00 0.0 1e-9 3e-9 two"), "'two' is not a number"),
    (lambda folder: garble(folder / "run.log", 3, "levels state 01 1.2 -1e-9 -3e-9 -2e-9"), "the state 01 is printed twice"),
    (lambda folder: garble(folder / "run.log", 3, "levels remark"), "no operating point of the states 00"),
    (lambda folder: garble(folder / "run.log", 2, "levels columns x cell alone driver"), "are not the subject's"),
    (lambda folder: (folder / "levels_waves.txt").unlink(), "no waveforms"),
    (lambda folder: (folder / "cells.spice").unlink(), "no netlist of the bench's cells"),
])
def test_a_missing_or_garbled_input_stops_the_levels_figures(tmp_path, damage, words):
    folder = levels_run(tmp_path)
    damage(folder)
    with pytest.raises(FigureError, match=words):
        figures.levels(subject(SUBJECT), folder, VDD)


# area

def test_area_is_the_sum_of_the_lef_sizes():
    one = subject("kit_fa")
    assert figures.area(one) == pytest.approx((2 * 3.84 + 2.88 + 1.44) * 3.78, abs=1e-9)


@pytest.mark.parametrize("text, words", [
    ("MACRO sg13g2_xor2_1\n  SIZE 3.84 BY 3.78 ;\n  SIZE 3.84 BY 3.78 ;\nEND sg13g2_xor2_1\n", "2 SIZE lines"),
    ("MACRO sg13g2_xor2_1\n  SIZE 3.84 BY three ;\nEND sg13g2_xor2_1\n", "'three' is not a number"),
    ("MACRO sg13g2_xor2_1\n  SIZE 0 BY 3.78 ;\nEND sg13g2_xor2_1\n", "an empty SIZE"),
    ("MACRO sg13g2_inv_1\n  SIZE 1.44 BY 3.78 ;\nEND sg13g2_inv_1\n", "no MACRO sg13g2_xor2_1"),
])
def test_a_garbled_lef_gives_no_area(tmp_path, text, words):
    (tmp_path / "cells.lef").write_text(text)
    with pytest.raises(FigureError, match=words):
        figures.area(replace(subject(SUBJECT), lefs=(tmp_path / "cells.lef",)))


def test_a_missing_lef_gives_no_area(tmp_path):
    with pytest.raises(FigureError, match="no such LEF"):
        figures.area(replace(subject(SUBJECT), lefs=(tmp_path / "missing.lef",)))


def test_real_rejects_what_is_not_a_finite_number():
    assert figures.real("-2.47617E-13", "here") == -2.47617e-13
    for word in ("nan", "inf", "", "1,2"):
        with pytest.raises(FigureError):
            figures.real(word, "here")
    assert math.isfinite(figures.real("3.3", "here"))
