import math

import pytest

from scaft import cells
from scaft.study import sweep
from scaft.study.sweep import FULL_SWING_PCT, LOSS_BAND_PCT, Group, Plan, Result, SweepError, least, pick, product

INVERTER = sweep.PLANS["scaft_inv_1"]


def result(energy=100.0, delay=200.0, loss=1e-5, hot=None, label=""):
    """A result with the given figures at -40 C, and at 150 C those of hot or else the same."""
    cold = {"swing_loss_pct": loss, "static_na": 0.1, "delay_ps": delay, "energy_fj": energy}
    warm = dict(cold) | (hot or {})
    return Result({"nmos": 0.8, "pmos": 1.6}, {-40: cold, 150: warm}, label)


# the pick

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_product_is_picked_in_either_order(order):
    candidates = [result(100, 200, label="dear"), result(90, 200, label="cheap")]
    picked = least([candidates[k] for k in order])
    assert picked.label == "cheap"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_product_is_that_of_the_worse_temperature_in_either_order(order):
    hot = result(100, 200, hot={"delay_ps": 300.0}, label="hot")
    even = result(100, 250, label="even")
    picked = least([[hot, even][k] for k in order])
    assert picked.label == "even"
    assert product(hot) == pytest.approx(30.0) and product(even) == pytest.approx(25.0)


def test_of_equal_products_the_first_is_picked():
    assert least([result(label="first"), result(label="second")]).label == "first"


@pytest.mark.parametrize("loss, taken", [(FULL_SWING_PCT, True), (FULL_SWING_PCT * 1.0001, False)])
def test_a_swing_loss_just_past_the_bound_drops_the_point(loss, taken):
    lossy = result(50, 100, hot={"swing_loss_pct": loss}, label="lossy")
    plain = result(100, 200, label="plain")
    assert least([lossy, plain]).label == ("lossy" if taken else "plain")


def test_a_void_timing_run_drops_the_point():
    void = result(50, 100, hot={"delay_ps": None, "energy_fj": None}, label="void")
    assert product(void) is None
    assert least([void, result(label="plain")]).label == "plain"


def test_nothing_to_pick_is_an_error():
    with pytest.raises(SweepError, match="no point keeps full swing"):
        least([result(loss=5.0)])
    with pytest.raises(SweepError, match="no point"):
        least([])


@pytest.mark.parametrize("damage, words", [
    (lambda r: r.figures.pop(150), "not at"),
    (lambda r: r.figures[-40].pop("delay_ps"), "no delay_ps at -40 C"),
    (lambda r: r.figures[150].update(energy_fj=math.nan), "energy_fj at 150 C is nan"),
    (lambda r: r.figures[150].update(swing_loss_pct="0.1"), "not a number"),
    (lambda r: r.figures[-40].update(swing_loss_pct=None), "not a number"),
    (lambda r: r.figures[-40].update(delay_ps=-3.0), "not above zero"),
    (lambda r: r.figures.update({25: r.figures[150]}), "not at"),
])
def test_a_garbled_result_is_refused(damage, words):
    broken = result(label="broken")
    damage(broken)
    with pytest.raises(SweepError, match=words):
        least([result(label="plain"), broken])


# the pick where no point keeps full swing

SPEC = 10.0


def lossy(energy, loss, label, cold_loss=1.0):
    """A point with its worst loss at 150 C and a smaller one at -40 C."""
    one = result(energy, 200, loss=cold_loss, hot={"swing_loss_pct": loss}, label=label)
    return one


@pytest.mark.parametrize("loss, taken", [(SPEC, True), (SPEC + 1e-6, False)])
def test_a_point_just_inside_or_just_past_the_swing_row(loss, taken):
    edge, safe = lossy(50, loss, "edge"), lossy(100, 9.0, "safe")
    picked, rule = pick([edge, safe], SPEC)
    assert rule.name == "swing row" and picked.label == ("edge" if taken else "safe")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_product_within_the_swing_row_in_either_order(order):
    candidates = [lossy(100, 9.5, "dear"), lossy(90, 9.9, "cheap"), lossy(10, 10.5, "outside")]
    picked, rule = pick([candidates[k] for k in (*order, 2)], SPEC)
    assert (picked.label, rule.name, rule.bound) == ("cheap", "swing row", SPEC)


def test_the_swing_row_holds_at_both_temperatures():
    cold = lossy(10, 1.0, "cold", cold_loss=10.5)
    picked, _ = pick([cold, lossy(100, 9.0, "both")], SPEC)
    assert picked.label == "both"


def test_full_swing_comes_before_the_swing_row():
    picked, rule = pick([lossy(10, 5.0, "row"), lossy(100, FULL_SWING_PCT, "full")], SPEC)
    assert (picked.label, rule.name) == ("full", "full swing")


@pytest.mark.parametrize("extra, taken", [(LOSS_BAND_PCT, True), (LOSS_BAND_PCT + 1e-6, False)])
def test_a_point_just_inside_or_just_past_the_band_above_the_least_loss(extra, taken):
    least_loss, edge = lossy(100, 11.0, "least"), lossy(50, 11.0 + extra, "edge")
    picked, rule = pick([edge, least_loss], SPEC)
    assert rule.name == "least loss" and rule.bound == pytest.approx(11.0 + LOSS_BAND_PCT)
    assert picked.label == ("edge" if taken else "least")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_product_within_the_band_in_either_order(order):
    candidates = [lossy(100, 12.0, "dear"), lossy(90, 12.3, "cheap"), lossy(10, 12.6, "outside")]
    picked, rule = pick([candidates[k] for k in (*order, 2)], SPEC)
    assert (picked.label, rule.name) == ("cheap", "least loss")
    assert rule.bound == pytest.approx(12.0 + LOSS_BAND_PCT)


def test_the_band_is_taken_from_the_least_loss_in_either_order():
    for order in ((0, 1), (1, 0)):
        candidates = [lossy(100, 12.0, "low"), lossy(10, 13.0, "high")]
        _, rule = pick([candidates[k] for k in order], SPEC)
        assert rule.bound == pytest.approx(12.0 + LOSS_BAND_PCT)


def test_a_void_timing_run_neither_sets_the_band_nor_is_picked():
    void = result(50, 100, loss=1.0, hot={"swing_loss_pct": 11.0, "delay_ps": None, "energy_fj": None}, label="void")
    picked, rule = pick([void, lossy(100, 11.8, "measured")], SPEC)
    assert picked.label == "measured" and rule.bound == pytest.approx(11.8 + LOSS_BAND_PCT)


def test_nothing_measured_is_an_error():
    void = result(50, 100, hot={"delay_ps": None, "energy_fj": None})
    with pytest.raises(SweepError, match="no point has a measured delay"):
        pick([void], SPEC)
    with pytest.raises(SweepError, match="no point has a measured delay"):
        pick([], SPEC)


@pytest.mark.parametrize("damage, words", [
    (lambda r: r.figures.pop(150), "not at"),
    (lambda r: r.figures[150].update(swing_loss_pct="12"), "not a number"),
    (lambda r: r.figures[-40].update(swing_loss_pct=math.inf), "not a number"),
])
def test_a_garbled_or_missing_result_fails_the_pick_without_full_swing(damage, words):
    broken = lossy(10, 10.5, "broken")
    damage(broken)
    with pytest.raises(SweepError, match=words):
        pick([lossy(100, 12.0, "plain"), broken], SPEC)


# the specification's swing row

def test_the_swing_row_is_read_from_the_locked_limits():
    assert sweep.spec_swing() == 10.0
    picked, rule = pick([lossy(50, 9.9, "inside")])
    assert rule.bound == 10.0


ROW = '[[spec]]\nname = "{name}"\nfigure = "{name}_levels.swing_loss_pct"\nmax = {bound}\nunit = "%"\n'


@pytest.mark.parametrize("text, words", [
    ("", "not one"),
    ("[[spec]\n", "cannot read"),
    (ROW.format(name="a", bound=10) + ROW.format(name="b", bound=12), "not one"),
    (ROW.format(name="a", bound='"10"'), "not a positive number"),
    (ROW.format(name="a", bound=0), "not a positive number"),
    (ROW.format(name="a", bound=10).replace('"%"', '"mV"'), "not in %"),
])
def test_a_garbled_or_missing_limits_file_fails(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SweepError, match=words):
        sweep.spec_swing(path)
    with pytest.raises(SweepError, match="cannot read"):
        sweep.spec_swing(tmp_path / "missing.toml")


# the grid and the layout bound

def test_the_grid_is_every_combination_in_table_order():
    grid = sweep.points(INVERTER)
    assert len(grid) == 11 * 14
    assert grid[0] == {"nmos": 0.3, "pmos": 0.3} and grid[-1] == {"nmos": 0.8, "pmos": 1.6}


def test_a_grid_past_its_count_is_refused(monkeypatch):
    monkeypatch.setattr(sweep, "MOST_POINTS", 11 * 14 - 1)
    with pytest.raises(SweepError, match="more than the sweep's"):
        sweep.points(INVERTER)


@pytest.mark.parametrize("widths, words", [((), "no usable widths"), ((0.5, math.inf), "no usable"), ((0.5, "0.6"), "no usable")])
def test_a_garbled_width_list_is_refused(widths, words):
    plan = Plan("scaft_inv_1", (Group("nmos", "nmos", ("XMN",), widths, "NMOS_WIDTH"),))
    with pytest.raises(SweepError, match=words):
        sweep.points(plan)


@pytest.mark.parametrize("width, drawn", [(1.46, True), (1.47, False)])
def test_the_adder_pmos_just_past_its_layout_bound_is_not_run(width, drawn):
    plan = sweep.PLANS["scaft_fa_ccmos_1"]
    reason = sweep.beyond(plan, {"nmos": 0.55, "pmos": width})
    assert (reason == "") == drawn
    assert drawn or "three rows" in reason


@pytest.mark.parametrize("point, words", [({"nmos": 0.85, "pmos": 1.6}, "wider than the nmos band"),
                                          ({"nmos": 0.8, "pmos": 1.65}, "wider than the pmos band")])
def test_a_width_past_the_band_is_not_run(point, words):
    assert words in sweep.beyond(INVERTER, point)


def test_the_bound_check_leaves_the_layout_settings_as_they_were():
    from scaft.cells import scaft_fa_ccmos_1 as adder
    sweep.beyond(sweep.PLANS["scaft_fa_ccmos_1"], {"nmos": 0.4, "pmos": 1.47})
    assert (adder.NMOS_WIDTH, adder.PMOS_WIDTH) == (0.5, 1.37)


def test_a_group_without_its_layout_setting_is_refused():
    plan = Plan("scaft_inv_1", (Group("nmos", "nmos", ("XMN",), (0.8,), "NO_SUCH_WIDTH"),))
    with pytest.raises(SweepError, match="no setting NO_SUCH_WIDTH"):
        sweep.beyond(plan, {"nmos": 0.8})


# the sized netlist

def test_the_sized_copy_changes_only_its_groups_and_its_name():
    plan = sweep.PLANS["scaft_buf_1"]
    text = sweep.sized(plan, {"first nmos": 0.4, "first pmos": 0.8, "output nmos": 0.7, "output pmos": 1.4})
    assert text.splitlines()[0] == ".subckt scaft_buf_1_sized A X VDD VSS"
    assert "XN0 n1 A VSS VSS sg13_hv_nmos w=0.4u l=0.45u ng=1" in text
    assert "XP1 X n1 VDD VDD sg13_hv_pmos w=1.4u l=0.45u ng=1" in text
    assert sweep.committed(plan) == {"first nmos": 0.5, "first pmos": 1.0, "output nmos": 0.8, "output pmos": 1.6}


def test_a_device_line_without_a_width_is_refused(cases, monkeypatch):
    monkeypatch.setattr(cells, "schematic_path", lambda name: cases / "sweep" / "inv_no_width.spice")
    with pytest.raises(SweepError, match="XMN has 0 widths"):
        sweep.sized(INVERTER, {"nmos": 0.6, "pmos": 1.6})


def test_a_group_of_unequal_widths_in_the_schematic_is_refused(cases, monkeypatch):
    monkeypatch.setattr(cells, "schematic_path", lambda name: cases / "sweep" / "buf_unequal.spice")
    plan = Plan("scaft_buf_1", (Group("nmos", "nmos", ("XN0", "XN1"), (0.5,), "FIRST_NMOS"),))
    with pytest.raises(SweepError, match="differ in width"):
        sweep.committed(plan)


@pytest.mark.parametrize("group, words", [
    (Group("nmos", "nmos", ("XMQ",), (0.5,), "NMOS_WIDTH"), "names XMQ, which the schematic does not have"),
    (Group("nmos", "nmos", ("XMP",), (0.5,), "NMOS_WIDTH"), "XMP of group nmos is sg13_hv_pmos"),
    (Group("nmos", "nokit", ("XMN",), (0.5,), "NMOS_WIDTH"), "unknown kind"),
])
def test_a_group_that_does_not_fit_the_schematic_is_refused(group, words):
    plan = Plan("scaft_inv_1", (group,))
    with pytest.raises(SweepError, match=words):
        sweep.points(plan) and sweep.sized(plan, {"nmos": 0.5})


def test_the_candidate_stands_beside_the_committed_drivers_and_loads():
    one = sweep.subject(INVERTER)
    assert one.cell == "scaft_inv_1_sized" and one.needed == ("scaft_inv_1_sized", "scaft_buf_1", "scaft_inv_1")


@pytest.mark.parametrize("given, ok", [("2", True), ("0", False), ("two", False), ("", False)])
def test_the_worker_count_must_be_a_positive_whole_number(monkeypatch, given, ok):
    monkeypatch.setenv("SCAFT_JOBS", given)
    if ok:
        assert sweep.jobs() == 2
    else:
        with pytest.raises(SweepError, match="not a positive whole number"):
            sweep.jobs()


# design 2, whose grid is not held to its drawing

ADDER = sweep.PLANS["scaft_fa_xorxnor_1"]


def test_design_2_grid_goes_below_the_router_and_is_not_cut():
    grid = sweep.points(ADDER)
    assert min(point["xor nmos"] for point in grid) < 0.3
    assert not ADDER.drawn
    assert all(sweep.beyond(ADDER, point) == "" for point in grid)


def test_design_2_grid_stops_at_the_band():
    point = sweep.points(ADDER)[0] | {"output nmos": 0.85}
    assert "wider than the nmos band" in sweep.beyond(ADDER, point)


def test_design_2_is_swept_from_its_schematic_without_drawing():
    one = sweep.subject(ADDER)
    assert one.nodes == () and one.needed == ("scaft_fa_xorxnor_1_sized", "scaft_buf_1", "scaft_inv_1")
    assert set(sweep.committed(ADDER)) == {group.name for group in ADDER.groups}


# a point on which ngspice fails

def fake_measure(failing):
    def measure(plan, point, folder, again=False):
        if point["nmos"] in failing:
            raise sweep.PointFailed("levels at -40 C: doAnalyses: TRAN:  Timestep too small")
        energy = {0.6: 90.0, 0.7: 80.0, 0.8: 100.0}[point["nmos"]]
        return result(energy, 200).figures
    return measure


SMALL = Plan("scaft_inv_1", (Group("nmos", "nmos", ("XMN",), (0.6, 0.7, 0.8), "NMOS_WIDTH"),), drawn=False)


def test_a_point_that_ngspice_fails_on_is_listed_and_left_out_of_the_pick(monkeypatch, tmp_path):
    monkeypatch.setattr(sweep, "measure", fake_measure({0.7}))
    results, refused, own = sweep.sweep(SMALL, tmp_path)
    assert [result.failed != "" for result in results] == [False, True, False] and not refused
    best, rule = pick([*sweep.measured(results), own])
    assert best.point == {"nmos": 0.6} and rule.name == "full swing"
    text = sweep.report(SMALL, results, refused, own, best, rule, "test")
    assert "ngspice failed on 1" in text and "Timestep too small" in text
    sweep.write_points(tmp_path / "points.csv", SMALL, results, refused)
    assert "failed: levels at -40 C" in (tmp_path / "points.csv").read_text()


def test_the_schematic_failing_stops_the_sweep(monkeypatch, tmp_path):
    monkeypatch.setattr(sweep, "measure", fake_measure({0.8}))
    with pytest.raises(SweepError, match="the schematic's own widths failed"):
        sweep.sweep(SMALL, tmp_path)


def test_garbled_figures_stop_the_sweep(monkeypatch, tmp_path):
    def garbled(plan, point, folder, again=False):
        raise SweepError("levels_waves.txt: a row is garbled")
    monkeypatch.setattr(sweep, "measure", garbled)
    with pytest.raises(SweepError, match="garbled"):
        sweep.sweep(SMALL, tmp_path)


def test_an_ngspice_failure_names_its_bench_and_the_line_of_the_log(monkeypatch, tmp_path):
    def failing(one, kind, folder, corner, temp, netlist):
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("Note: gmin\ndoAnalyses: TRAN:  Timestep too small; time = 7.06e-08\n"
                                        "tran simulation(s) aborted\n")
        raise sweep.RunError(f"{folder / 'run.log'}: ngspice failed: exit 1")
    monkeypatch.setattr(sweep, "run", failing)
    with pytest.raises(sweep.PointFailed, match="^levels at -40 C: doAnalyses: TRAN:  Timestep too small; time"):
        sweep.measure(INVERTER, {"nmos": 0.8, "pmos": 1.6}, tmp_path)


def test_figures_that_cannot_be_read_are_no_point_failure(monkeypatch, tmp_path):
    def garbled(one, kind, folder, corner, temp, netlist):
        raise sweep.FigureError("levels_waves.txt: a row is garbled")
    monkeypatch.setattr(sweep, "run", garbled)
    with pytest.raises(SweepError, match="garbled") as error:
        sweep.measure(INVERTER, {"nmos": 0.8, "pmos": 1.6}, tmp_path)
    assert not isinstance(error.value, sweep.PointFailed)


# figures read again from an earlier run

def earlier(tmp_path, text, log="levels supply 3\n"):
    folder = tmp_path / "levels_-40"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)
    (folder / "run.log").write_text(log)
    return folder


def point_text(plan, point):
    one = sweep.subject(plan)
    return sweep.sized(plan, point) + "".join(sweep.definition(cells.schematic_path(name), name)
                                              for name in (one.driver, one.load))


def test_reading_again_without_an_earlier_run_fails(tmp_path):
    with pytest.raises(SweepError, match="no earlier run of this point's netlist"):
        sweep.measure(INVERTER, {"nmos": 0.8, "pmos": 1.6}, tmp_path, again=True)


def test_reading_again_a_run_of_another_netlist_fails(tmp_path):
    earlier(tmp_path, point_text(INVERTER, {"nmos": 0.6, "pmos": 1.6}))
    with pytest.raises(SweepError, match="no earlier run of this point's netlist"):
        sweep.measure(INVERTER, {"nmos": 0.8, "pmos": 1.6}, tmp_path, again=True)


def test_reading_again_a_failed_run_lists_the_point(tmp_path):
    point = {"nmos": 0.8, "pmos": 1.6}
    earlier(tmp_path, point_text(INVERTER, point), "doAnalyses: TRAN:  Timestep too small; time = 7e-08\n")
    with pytest.raises(sweep.PointFailed, match="levels at -40 C: doAnalyses: TRAN:  Timestep too small"):
        sweep.measure(INVERTER, point, tmp_path, again=True)


def test_reading_again_a_run_without_waveforms_fails(tmp_path):
    point = {"nmos": 0.8, "pmos": 1.6}
    earlier(tmp_path, point_text(INVERTER, point))
    with pytest.raises(SweepError) as error:
        sweep.measure(INVERTER, point, tmp_path, again=True)
    assert not isinstance(error.value, sweep.PointFailed)
