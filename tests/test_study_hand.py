import math
import re
from dataclasses import replace

import pytest

from scaft import cells
from scaft.cells.functions import Expression, Logic
from scaft.characterise import liberty
from scaft.characterise.conditions import CORNERS as LIBERTY_CORNERS
from scaft.study import benches, chain, figures
from scaft.study.benches import STAGES, Schedule
from scaft.study.run import CORNERS, definition, run, simulate
from scaft.study.subjects import Subject, library_subject, subject

CASES = cells.ROOT / "tests" / "cases" / "study"
VDD = CORNERS["typ"][1]
STATIC = 0.01
SWING = 0.01
STATIC_BY_HAND = 0.02
ENERGY_BY_HAND = 0.10
ENERGY = 0.03
DELAY = 0.02
PDP_BY_HAND = 0.10
CHAIN = 0.03
STA_BY_HAND = 0.005
# a slow edge into 1 pF needs a longer step and window than the library's benches
SLOW = Schedule(first_ns=40, step_ns=40, window_ns=30, settled_ns=2)


def agree(figure, reference, bound):
    return abs(figure - reference) <= bound * abs(reference)


@pytest.mark.parametrize("bound", [STATIC, SWING, STATIC_BY_HAND, ENERGY_BY_HAND, ENERGY, DELAY, PDP_BY_HAND, CHAIN, STA_BY_HAND])
def test_each_bound_takes_a_figure_at_it_and_refuses_one_just_past_it(bound):
    assert agree(100 * (1 + bound) - 1e-9, 100, bound) and agree(100 * (1 - bound) + 1e-9, 100, bound)
    assert not agree(100 * (1 + bound) * 1.001, 100, bound) and not agree(100 * (1 - bound) * 0.999, 100, bound)


def own_cell(name):
    """A test cell of tests/cases/study with Y = !A, and its netlist."""
    path = CASES / f"{name}.spice"
    logic = Logic(name, ("A",), {"Y": Expression("!A")})
    return Subject(name, name, ("A", "Y", "VDD", "VSS"), logic, (), "scaft_buf_1", "scaft_inv_1", ("scaft_inv_1",),
                   (cells.ROOT / "lef" / "scaft_inv_1.lef",)), path


def netlist(one, own=None):
    texts = [definition(own, one.cell)] if own else []
    return "".join(texts + [definition(cells.schematic_path(cell), cell) for cell in one.needed if cell in cells.CELLS])


def values(log, words):
    return {name.lower(): float(value) for name, value in re.findall(rf"^({words}) += +(\S+)", log, re.M)}


# static current

def test_static_current_and_swing_against_a_separate_operating_point_and_by_hand(tmp_path):
    one, path = own_cell("leaky")
    found, _, _ = run(one, "levels", tmp_path / "bench", netlist=netlist(one, path))
    log = simulate(tmp_path / "op", (CASES / "static_leaky.sp").read_text(), definition(path, "leaky"))
    states = [[float(word) for word in line.split()[3:]] for line in re.findall(r"^hand state .*$", log, re.M)]
    assert len(states) == 2
    separate = sum(-supply - source for supply, source, _ in states) / 2 * 1e9
    # Y high with A low, through the PMOS into 1 Mohm, is the worst level
    loss = max(VDD - states[0][2], states[1][2]) / VDD * 100
    assert 0 < loss < 1
    assert agree(found["swing_loss_op_pct"], loss, SWING) and agree(found["swing_loss_pct"], loss, SWING)
    assert not agree(found["swing_loss_pct"], 2 * loss, SWING)
    # 3.3 V over 1 Mohm with A low, over 2 Mohm with A high
    by_hand = (VDD / 1e6 + VDD / 2e6) / 2 * 1e9
    assert agree(found["static_na"], separate, STATIC)
    assert agree(found["static_na"], by_hand, STATIC_BY_HAND)
    # the cell's own supply alone leaves out the input's 1.65 uA
    cell_only = -states[0][0] / 2 * 1e9
    assert not agree(cell_only, separate, STATIC_BY_HAND)


# energy and power

@pytest.fixture(scope="module")
def inverter_into_one_picofarad(tmp_path_factory):
    one, path = own_cell("cap_inv")
    return run(one, "timing", tmp_path_factory.mktemp("cap_inv"), schedule=SLOW, netlist=netlist(one, path))


def test_energy_of_an_inverter_into_one_picofarad_is_c_v2_over_2(inverter_into_one_picofarad):
    found, _, transitions = inverter_into_one_picofarad
    assert len(transitions) == 2
    assert agree(found["energy_fj"], 1e-12 * VDD ** 2 / 2 * 1e15, ENERGY_BY_HAND)
    assert not agree(found["energy_fj"], 1e-12 * VDD ** 2 * 1e15, ENERGY_BY_HAND)


def test_pdp_of_an_inverter_into_one_picofarad_is_power_times_delay_by_hand(inverter_into_one_picofarad):
    found, _, _ = inverter_into_one_picofarad
    # one charge of C V2 from the supply over the two steps of the sequence
    power = 1e-12 * VDD ** 2 / (2 * SLOW.step_ns * 1e-9)
    assert agree(found["power_uw"], power * 1e6, PDP_BY_HAND)
    assert agree(found["pdp_fj"], power * found["delay_ps"] * 1e-12 * 1e15, PDP_BY_HAND)
    assert not agree(found["pdp_fj"], 2 * power * found["delay_ps"] * 1e-12 * 1e15, PDP_BY_HAND)


def test_energy_of_a_driven_buffer_with_and_without_the_drivers_alone(tmp_path):
    one = library_subject("buf", "scaft_buf_1")
    found, _, _ = run(one, "timing", tmp_path / "bench", netlist=netlist(one))
    log = simulate(tmp_path / "hand", (CASES / "energy_buf.sp").read_text(), netlist(one))
    charge = values(log, r"\w+_(?:rise|fall)")
    assert len(charge) == 6
    cell, driver, alone = (-(charge[f"{name}_rise"] + charge[f"{name}_fall"]) / 2 * VDD * 1e15
                           for name in ("cell", "driver", "alone"))
    assert agree(found["energy_fj"], cell + driver - alone, ENERGY)
    assert agree(found["energy_fj"] + found["energy_alone_fj"], cell + driver, ENERGY)
    # the drivers' own energy is large enough that a bench that kept it would fail the check
    assert not agree(cell + driver, cell + driver - alone, ENERGY_BY_HAND)


# delay

@pytest.fixture(scope="module")
def adder(tmp_path_factory):
    """Both benches of the C-CMOS adder, on its schematic at typ."""
    one = subject("fa_ccmos")
    folder = tmp_path_factory.mktemp("adder")
    return one, run(one, "levels", folder / "levels", extracted=None), run(one, "timing", folder / "timing", extracted=None), folder


def test_the_adder_gives_figures_from_both_benches(adder):
    _, (levels, _, _), (timing, notes, _), _ = adder
    assert all(math.isfinite(levels[name]) for name in ("swing_loss_pct", "static_na"))
    assert timing["delay_ps"] is not None, (
        f"the timing run is void, while the levels run gave its figures (swing_loss_pct = {levels['swing_loss_pct']:.3g}, "
        f"static_na = {levels['static_na']:.3g}): {notes[0]}")
    assert levels["swing_loss_pct"] < 1 and levels["static_na"] < 1
    assert 100 < timing["delay_ps"] < 2000 and timing["energy_fj"] > 0 and timing["area_um2"] > 0
    # s_n is the complement of S, worked by hand from the inputs
    for state in ("000", "001", "010", "011", "100", "101", "110", "111"):
        assert abs(levels[f"s_n_at_{state}"] - VDD * (1 - state.count("1") % 2)) < 0.01 * VDD


def test_delay_against_a_single_transition_measure(adder, tmp_path):
    one, _, (_, _, transitions), _ = adder
    log = simulate(tmp_path, (CASES / "delay_adder.sp").read_text(), netlist(one))
    measured = {name: value * 1e12 for name, value in values(log, r"a_to_s_\w+").items()}
    rise = next(step for step in transitions if (step.before, step.after) == ("000", "100"))
    fall = next(step for step in transitions if (step.before, step.after) == ("100", "000"))
    assert rise.output == "S" and fall.output == "S"
    assert agree(rise.delay * 1e12, measured["a_to_s_rise"], DELAY)
    assert agree(fall.delay * 1e12, measured["a_to_s_fall"], DELAY)
    # a swapped edge or a factor of 2 would not pass
    assert not agree(rise.delay * 1e12, measured["a_to_s_fall"], DELAY)
    assert not agree(2 * rise.delay * 1e12, measured["a_to_s_rise"], DELAY)


# area

def test_area_against_the_lef_size_by_hand(tmp_path):
    assert figures.area(subject("fa_ccmos")) == pytest.approx(27 * 0.48 * 3.78, abs=1e-9)
    assert figures.area(subject("kit_fa")) == pytest.approx(45.36, abs=1e-9)
    lef = (cells.ROOT / "lef" / "scaft_fa_ccmos_1.lef").read_text()
    (tmp_path / "wider.lef").write_text(lef.replace("SIZE 12.96 BY 3.78", "SIZE 12.965 BY 3.78"))
    wider = figures.area(replace(subject("fa_ccmos"), lefs=(tmp_path / "wider.lef",)))
    assert wider != pytest.approx(27 * 0.48 * 3.78, abs=1e-9)


# carry chain

@pytest.fixture(scope="module")
def chain_stage_by_stage(tmp_path_factory):
    """The C-CMOS adder's chain bench at typ 25 C, and the same chain built stage by stage, on the schematics.

    Each stage after the first is driven by an ideal ramp whose 20 to 80 % time is the CO slew that the stage before
    it gave in its own deck, so no figure of the chain run enters the second simulation.
    """
    one = subject("fa_ccmos")
    folder = tmp_path_factory.mktemp("chain")
    simulate(folder / "chain", benches.chain(one), netlist(one), "typ", 25)
    measured = chain.measure(one, folder / "chain", 25, VDD)
    delays, slews = {"rise": [], "fall": []}, {}
    for bit in range(STAGES):
        name = "first" if bit == 0 else "last" if bit == STAGES - 1 else "stage"
        deck = (CASES / f"chain_{name}.sp").read_text()
        if bit:
            deck = re.sub(r"^\.param rise_ps=\S+ fall_ps=\S+", f".param rise_ps={slews['rise']:.6g} fall_ps={slews['fall']:.6g}",
                          deck, count=1, flags=re.M)
            deck = deck.replace("a_high=1", f"a_high={1 - bit % 2}")
        log = simulate(folder / f"stage{bit}", deck, netlist(one), "typ", 25)
        found = values(log, r"stage_(?:rise|fall)|slew_(?:rise|fall)")
        assert len(found) == 4, f"stage {bit}: {found}"
        for edge in ("rise", "fall"):
            delays[edge].append(found[f"stage_{edge}"])
            slews[edge] = found[f"slew_{edge}"] * 1e12
    return measured, delays



def test_chain_against_the_same_chain_stage_by_stage(chain_stage_by_stage):
    measured, delays = chain_stage_by_stage
    summed = {edge: sum(delays[edge]) for edge in ("rise", "fall")}
    for edge, total in summed.items():
        assert agree(measured.delay[edge], total, CHAIN)
    assert agree(chain.figures(measured)["chain_ps"] * 1e-12, max(summed.values()), CHAIN)
    # a swapped edge or a factor of 2 would not pass
    assert not agree(measured.delay["rise"], summed["fall"], CHAIN)
    assert not agree(measured.delay["fall"], summed["rise"], CHAIN)
    assert not agree(2 * measured.delay["rise"], summed["rise"], CHAIN)


def lookup(group, slew, load):
    """A Liberty table at (slew, load), linear between its points and past its ends, as OpenSTA reads it."""
    rows, columns, values = liberty.axis(group, "index_1"), liberty.axis(group, "index_2"), liberty.values(group)

    def span(axis, x):
        k = min(max(sum(1 for point in axis if point <= x) - 1, 0), len(axis) - 2)
        return k, (x - axis[k]) / (axis[k + 1] - axis[k])

    (i, u), (j, v) = span(rows, slew), span(columns, load)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1]
            + u * v * values[i + 1][j + 1])


def by_hand(path, one, edge, ramp_ns):
    """Each carry's arrival after CI0, and CO7's slew, in seconds, from the Liberty's tables: each stage's load from the
    pins that it drives, its input slew from the stage before, and the greatest delay and slew over the CI arcs of
    that edge."""
    library = liberty.read(path)
    models = {cell.name: cell for cell in library.all("cell")}

    def capacitance(cell, pin):
        group = next(group for group in models[cell].all("pin") if group.name == pin)
        return float(group.attributes[f"{edge}_capacitance"])

    def stage(cell, output, related, slew, load):
        pin = next(group for group in models[cell].all("pin") if group.name == output)
        arcs = [timing for timing in pin.all("timing") if timing.attributes["related_pin"] == related and timing.all(f"cell_{edge}")]
        return (max(lookup(arc.all(f"cell_{edge}")[0], slew, load) for arc in arcs),
                max(lookup(arc.all(f"{edge}_transition")[0], slew, load) for arc in arcs))

    _, slew = stage(one.driver, "X", "A", 0.6 * ramp_ns, capacitance(one.cell, "CI"))
    arrivals = [0.0]
    for bit in range(STAGES):
        load = capacitance(one.cell, "CI") if bit < STAGES - 1 else benches.FANOUT * capacitance(one.load, "A")
        delay, slew = stage(one.cell, "CO", "CI", slew, load)
        arrivals.append(arrivals[-1] + delay)
    return [arrival * 1e-9 for arrival in arrivals[1:]], slew * 1e-9


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("name", benches.CHAINS)
def test_opensta_chain_against_a_walk_of_the_liberty_tables(tmp_path, name, corner):
    one = subject(name)
    path = cells.ROOT / "lib" / f"{LIBERTY_CORNERS[corner].stem}.lib"
    timed = chain.sta(one, path, tmp_path, Schedule().ramp_ps)
    hand = {edge: by_hand(path, one, edge, Schedule().ramp_ps / 1000) for edge in ("rise", "fall")}
    for edge, (arrivals, slew) in hand.items():
        assert all(agree(found, wanted, STA_BY_HAND) for found, wanted in zip(timed.arrivals[edge], arrivals, strict=True))
        assert agree(timed.slew[edge], slew, STA_BY_HAND)
    # a swapped edge or a factor of 2 would not pass at some carry
    assert not all(agree(found, wanted, STA_BY_HAND) for found, wanted in zip(timed.arrivals["rise"], hand["fall"][0]))
    assert not agree(2 * timed.delay["rise"], hand["rise"][0][-1], STA_BY_HAND)
