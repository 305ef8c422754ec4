from pathlib import Path

import pytest

from scaft.characterise import library, measure, spice
from scaft.characterise.conditions import CORNERS, GRID, Grid
from scaft.characterise.spice import CharacteriseError, Deck, Transition

TYPICAL = CORNERS["typ"]
VDD = TYPICAL.vdd


def fake_cell(folder, shape):
    """A cell whose output follows a fixed waveform, given as (ns, share of VDD) pairs, whatever its input does."""
    points = " ".join(f"{time}n {share * VDD:.6g}" for time, share in shape)
    path = Path(folder) / "fake.spice"
    path.write_text(f".subckt fake A Y VDD VSS\nvout inner VSS pwl(0 {shape[0][1] * VDD:.6g} {points})\nrout Y inner 1\n.ends\n")
    return path


def fake_deck(folder, shape, edge):
    deck = Deck(Path(folder) / "run", "fake cell", "fake", fake_cell(folder, shape), ("A", "Y", "VDD", "VSS"), ("A",), ("Y",), TYPICAL)
    deck.transitions = [Transition("A", 1 - edge, (), 0.1, 0.001, (("Y", edge),))]
    return deck


# steps of 2 % of the swing across each threshold: 20 % at 0.51 ns, 50 % at 0.81 ns and 80 % at 1.11 ns
STAIRS = [(0.2, 0.0), (0.25, 0.19), (0.5, 0.19), (0.52, 0.21), (0.55, 0.49), (0.8, 0.49), (0.82, 0.51),
          (0.85, 0.79), (1.1, 0.79), (1.12, 0.81), (1.2, 1.0)]


@pytest.mark.parametrize("edge", [1, 0])
def test_thresholds_are_50_20_and_80_percent(tmp_path, edge):
    shape = STAIRS if edge else [(time, 1 - share) for time, share in STAIRS]
    deck = fake_deck(tmp_path, shape, edge)
    values, _ = spice.run(deck)
    found = measure.transition(deck, 0, values)
    assert found.delay["Y"] == pytest.approx(0.81 - deck.transitions[0].middle, abs=0.003)
    assert found.slew["Y"] == pytest.approx(0.60, abs=0.003)


@pytest.mark.parametrize("peak", [0.505, 0.495, 0.795])
def test_an_output_that_stops_short_of_a_threshold_is_a_miss_with_its_level(tmp_path, peak):
    deck = fake_deck(tmp_path, [(0.2, 0.0), (0.4, peak)], 1)
    values, _ = spice.run(deck)
    assert values["c0_y"] == 0 and "d0_y" not in values and "s0_y" not in values
    with pytest.raises(measure.Miss, match=f"does not cross 20% and 80% of VDD, it stays between 0 V and .* V \\(0.0% to {peak:.1%} of VDD\\)"):
        measure.transition(deck, 0, values)


def test_an_output_just_past_80_percent_is_measured(tmp_path):
    deck = fake_deck(tmp_path, [(0.2, 0.0), (0.4, 0.805)], 1)
    values, _ = spice.run(deck)
    found = measure.transition(deck, 0, values)
    assert found.slew["Y"] > 0 and found.delay["Y"] > 0


def settled_values(moved):
    """Results of a rising Y that moves by this share of VDD over the last fifth of its window."""
    values = {"d0_y": 1e-10, "s0_y": 1e-10, "v0_y": VDD, "l0_y": 0.0, "a0_y": VDD, "b0_y": 0.0, "c0_y": 1.0,
              "h0_y": VDD, "m0_y": VDD * (1 - moved)}
    values |= {f"{kind}0_{source}": 0.0 for kind in "qi" for source in ("vvdd", "vvss", "vin_a")}
    return values


def test_settling_limit(tmp_path):
    deck = fake_deck(tmp_path, STAIRS, 1)
    assert measure.transition(deck, 0, settled_values(0.0099)).delay["Y"] == pytest.approx(0.1)
    with pytest.raises(measure.Miss, match="does not settle, it moves by 33.3 mV"):
        measure.transition(deck, 0, settled_values(0.0101))


@pytest.mark.parametrize("summed", [1.0, 0.998, 1.002])
def test_energy_leaves_out_the_load_charge_as_summed(tmp_path, summed):
    # a rising Y: the supply gives the load's charge, as the sum over the steps finds it, and 2 fC more
    deck = fake_deck(tmp_path, STAIRS, 1)
    load = deck.transitions[0].load * 1e-12 * VDD * summed
    values = settled_values(0.0) | {"q0_vvdd": -(load + 2e-15), "q0_vvss": 1e-15, "l0_y": load}
    assert measure.transition(deck, 0, values).energy == pytest.approx(VDD * 3e-15 / 2 * 1e12)
    falling = fake_deck(tmp_path, [(time, 1 - share) for time, share in STAIRS], 0)
    values = settled_values(0.0) | {"v0_y": 0.0, "q0_vvdd": -2e-15, "q0_vvss": load + 1e-15, "l0_y": -load}
    assert measure.transition(falling, 0, values).energy == pytest.approx(VDD * 3e-15 / 2 * 1e12)


def test_results_must_hold_every_measure_once_and_nothing_else():
    expected = ["d0_y", "s0_y"]
    assert spice.read_results("d0_y = 1.5e-10\ns0_y = 2e-10\n", expected, "deck") == {"d0_y": 1.5e-10, "s0_y": 2e-10}
    with pytest.raises(CharacteriseError, match="no value for s0_y"):
        spice.read_results("d0_y = 1.5e-10\n", expected, "deck")
    with pytest.raises(CharacteriseError, match="cannot be read"):
        spice.read_results("d0_y = 1.5e-10\ns0_y  2e-10\n", expected, "deck")
    with pytest.raises(CharacteriseError, match="not a number"):
        spice.read_results("d0_y = 1.5e-10\ns0_y = 2.0e-1x\n", expected, "deck")
    with pytest.raises(CharacteriseError, match="twice"):
        spice.read_results("d0_y = 1.5e-10\nd0_y = 1.5e-10\ns0_y = 2e-10\n", expected, "deck")
    with pytest.raises(CharacteriseError, match="does not measure"):
        spice.read_results("d0_y = 1.5e-10\ns0_y = 2e-10\nq0_y = 1\n", expected, "deck")
    with pytest.raises(CharacteriseError, match="nan"):
        spice.read_results("d0_y = nan\ns0_y = 2e-10\n", expected, "deck")


def test_a_crossing_flag_calls_for_exactly_its_delay_and_slew():
    expected = ["v0_y", "c0_y"]
    assert spice.read_results("v0_y = 1\nc0_y = 1\nd0_y = 1e-10\ns0_y = 2e-10\n", expected, "deck")["s0_y"] == 2e-10
    assert spice.read_results("v0_y = 1\nc0_y = 0\n", expected, "deck") == {"v0_y": 1.0, "c0_y": 0.0}
    with pytest.raises(CharacteriseError, match="no value for s0_y"):
        spice.read_results("v0_y = 1\nc0_y = 1\nd0_y = 1e-10\n", expected, "deck")
    with pytest.raises(CharacteriseError, match="c0_y = 0 leaves out"):
        spice.read_results("v0_y = 1\nc0_y = 0\nd0_y = 1e-10\n", expected, "deck")
    with pytest.raises(CharacteriseError, match="neither 0 nor 1"):
        spice.read_results("v0_y = 1\nc0_y = 0.5\n", expected, "deck")
    with pytest.raises(CharacteriseError, match="no value for c0_y"):
        spice.read_results("v0_y = 1\nd0_y = 1e-10\ns0_y = 2e-10\n", expected, "deck")


def test_a_failed_measure_in_the_log_stops_the_build():
    with pytest.raises(CharacteriseError, match="deck.sp"):
        spice.check_log("Error: measure  d3_y  trig(TARG) : out of interval\n", "build/x/deck.sp")
    spice.check_log("Note: No compatibility mode selected!\nd0_y = 1e-10\n", "build/x/deck.sp")


def test_a_missing_netlist_stops_the_build(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        library.prepare(TYPICAL, "scaft_inv_1", tmp_path, tmp_path, tmp_path / "build")
    deck = fake_deck(tmp_path, STAIRS, 1)
    deck.netlist = tmp_path / "missing.spice"
    with pytest.raises(CharacteriseError, match="missing.spice is missing"):
        spice.run(deck)


def test_a_lef_without_size_stops_the_build(tmp_path):
    (tmp_path / "scaft_inv_1.lef").write_text("MACRO scaft_inv_1\n  CLASS CORE ;\nEND scaft_inv_1\n")
    with pytest.raises(CharacteriseError, match="no SIZE"):
        library.lef_area(tmp_path / "scaft_inv_1.lef", "scaft_inv_1")


def test_a_failed_convergence_aid_passes_only_where_the_next_completes():
    spice.check_log("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n", "deck.sp")
    with pytest.raises(CharacteriseError, match="stepping failed"):
        spice.check_log("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                        "Note: Starting source stepping\nWarning: source stepping failed\n", "deck.sp")


def test_an_unknown_cell_gets_its_own_message(capsys, tmp_path):
    from scaft.characterise.__main__ import main
    assert main(["scaft_bogus_1", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "unknown cell scaft_bogus_1" in error and "make extract" not in error
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("arguments", [["scaft_inv_1"], ["--corner", "typ"]])
def test_a_partial_library_needs_its_own_folder(capsys, arguments, monkeypatch, tmp_path):
    from scaft.characterise.__main__ import main
    monkeypatch.chdir(tmp_path)
    assert main(arguments) == 1
    assert "--out" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def fake_tie(folder, name, output):
    """A tie whose output hangs on a rail through 1 kohm and whose supplies leak through 1 Mohm."""
    rail = "VDD" if output == "L_HI" else "VSS"
    (folder / f"{name}.spice").write_text(f".subckt {name} {output} VDD VSS\nrtie {output} {rail} 1k\nrleak VDD VSS 1meg\n.ends\n")
    (folder / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 1.44 BY 3.78 ;\nEND {name}\n")


@pytest.mark.parametrize("name, output, function", [("scaft_tiehi", "L_HI", "1"), ("scaft_tielo", "L_LO", "0")])
def test_a_tie_gets_its_leakage_and_a_constant_and_no_transient(tmp_path, name, output, function):
    fake_tie(tmp_path, name, output)
    models, runs, _, _ = library.characterise([TYPICAL], [name], tmp_path, tmp_path, tmp_path / "build", 1, say=lambda text: None)
    (model,) = models["typ"]
    assert [run.kind for run in runs] == ["leakage"] and not runs[0].deck.transitions
    assert model.inputs == {} and list(model.outputs) == [output]
    assert model.outputs[output].function == function and not model.outputs[output].timing
    assert model.area == pytest.approx(1.44 * 3.78)
    ((vector, watts),) = model.leakage
    assert vector == {} and watts == pytest.approx(VDD ** 2 / 1e6 * 1e12, rel=1e-3)


def inverter_work(tmp_path):
    (tmp_path / "scaft_inv_1.lef").write_text("MACRO scaft_inv_1\n  SIZE 1.44 BY 3.78 ;\nEND scaft_inv_1\n")
    work = library.prepare(TYPICAL, "scaft_inv_1", Path(__file__).resolve().parent.parent / "cells", tmp_path, tmp_path / "build")
    work.nodes = {library.state({"A": 0}): {"y": VDD}, library.state({"A": 1}): {"y": 0.0}}
    return work


def screened(work, grid, points=None):
    """Screening results of the inverter's A rising, each standing for its own grid point."""
    deck = library.screen_deck(work, "A", grid)
    transitions = [t for t in deck.transitions if t.edge == 1][:points]
    work.screen_transitions["A"] = {((), 1): transitions}
    work.screens["A"] = {((), 1): [("screen", t.slew, t.load) for t in transitions]}


def test_a_sweep_runs_only_the_points_that_screening_left(tmp_path):
    work = inverter_work(tmp_path)
    deck = library.sweep_deck(work, "A", (), 1, GRID)
    points = {(t.slew, t.load) for t in deck.transitions}
    assert len(deck.transitions) == 44 and not points & library.screened_points(GRID)
    assert points | library.screened_points(GRID) == set(GRID.points())


def test_a_full_sweep_takes_every_point_in_grid_order(tmp_path):
    work = inverter_work(tmp_path)
    screened(work, GRID)
    deck = library.sweep_deck(work, "A", (), 1, GRID)
    deck.transitions.reverse()
    measured = [("sweep", t.slew, t.load) for t in deck.transitions]
    merged = library.full_sweep(work, "A", (), 1, GRID, deck, measured)
    assert [(slew, load) for _, slew, load in merged] == GRID.points()
    assert [kind for kind, *_ in merged].count("screen") == 5
    assert merged[0] == ("screen", 0.02, 0.001) and merged[1] == ("sweep", 0.02, 0.005)


def test_a_full_sweep_with_a_point_missing_stops_the_build(tmp_path):
    work = inverter_work(tmp_path)
    screened(work, GRID, points=1)
    deck = library.sweep_deck(work, "A", (), 1, GRID)
    with pytest.raises(CharacteriseError, match="no transition at 4 grid points"):
        library.full_sweep(work, "A", (), 1, GRID, deck, [("sweep",)] * len(deck.transitions))
    screened(work, GRID)
    with pytest.raises(CharacteriseError, match="no transition at 44 grid points"):
        library.full_sweep(work, "A", (), 1, GRID)


def test_a_grid_of_screened_points_alone_needs_no_sweep(tmp_path):
    grid = Grid(slews=(0.7,), loads=(0.05,), screen=((0, 0),), middle=(0, 0))
    work = inverter_work(tmp_path)
    screened(work, grid)
    assert not library.sweep_deck(work, "A", (), 1, grid).transitions
    assert library.full_sweep(work, "A", (), 1, grid) == [("screen", 0.7, 0.05)]


def test_a_sweep_starts_from_the_operating_point_of_its_first_state(tmp_path):
    work = inverter_work(tmp_path)
    rising, falling = (library.sweep_deck(work, "A", (), edge, GRID) for edge in (1, 0))
    assert rising.nodeset == {"y": VDD} and falling.nodeset == {"y": 0.0}
    assert ".nodeset v(y)=3.3" in rising.text().splitlines()
    del work.nodes[library.state({"A": 1})]
    with pytest.raises(CharacteriseError, match="no operating point of A"):
        library.sweep_deck(work, "A", (), 0, GRID)


def test_operating_points_keep_the_outputs_and_the_nets_inside_the_cell():
    text = ("a = 3.3\nn.xdut.xmn.nsg13_hv_nmos#bi = 2.1e-11\nxdut.co_n = 1.35e-09\np0 = 3.2e-13\ny = 4.5e-10\nvdd = 3.3\n"
            "vvdd#branch = -5.9e-13\n")
    assert spice.read_nodes(text, ["y"], "nodes0.txt") == {"xdut.co_n": 1.35e-09, "y": 4.5e-10}


@pytest.mark.parametrize("text, message", [("y = 1.0\ny = 1.0\n", "twice"), ("y = one\n", "not a number"), ("y  1.0\n", "cannot be read"),
                                           ("a = 3.3\nxdut.n1 = 1.0\n", "no voltage of y"), ("y = nan\n", "nan"), ("", "no voltage of y")])
def test_a_garbled_operating_point_stops_the_build(text, message):
    with pytest.raises(CharacteriseError, match=message):
        spice.read_nodes(text, ["y"], "nodes0.txt")


def test_an_operating_point_that_ngspice_did_not_write_stops_the_build(tmp_path):
    deck = library.leakage_deck(inverter_work(tmp_path))
    deck.folder.mkdir(parents=True)
    (deck.folder / "nodes0.txt").write_text("y = 3.3\n")
    with pytest.raises(CharacteriseError, match="no nodes1.txt"):
        spice.operating_points(deck)


def test_the_leakage_run_gives_each_state_its_operating_point(tmp_path):
    deck = library.leakage_deck(inverter_work(tmp_path))
    spice.run(deck)
    low, high = spice.operating_points(deck)
    assert low["y"] == pytest.approx(VDD, abs=1e-3) and high["y"] == pytest.approx(0, abs=1e-3)
    assert "a" not in low and "vdd" not in low


def test_tolerances_change_at_their_least_load():
    tiers = spice.TOLERANCES
    assert tiers[0][0] == 0 and spice.tolerances(0.0) == tiers[0][1]
    for (_, lighter), (bound, options) in zip(tiers, tiers[1:]):
        assert spice.tolerances(bound * 0.999) == lighter != options == spice.tolerances(bound)
    assert spice.tolerances(1e3) == tiers[-1][1]


@pytest.mark.parametrize("load", [-0.001, float("nan"), float("inf"), None, "0.001"])
def test_a_load_without_tolerances_stops_the_build(load):
    with pytest.raises(CharacteriseError, match="no tolerances"):
        spice.tolerances(load)


def test_every_transient_sets_its_tolerances_first(tmp_path):
    deck = fake_deck(tmp_path, STAIRS, 1)
    deck.transitions.append(Transition("A", 0, (), 0.1, 0.2, (("Y", 0),)))
    lines = deck.text().splitlines()
    runs = [at for at, line in enumerate(lines) if line.startswith("tran ")]
    assert [lines[at - 1] for at in runs] == [f"option {spice.tolerances(0.001)}", f"option {spice.tolerances(0.2)}"]
