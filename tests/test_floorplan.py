import os
import shutil
import subprocess
from pathlib import Path

import pytest

from scaft import block, floorplan

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = floorplan.numbers(ROOT / "block" / "platform" / "config.mk")
DESIGN = floorplan.numbers(ROOT / "block" / "rca8" / "config.mk")
SIZES = floorplan.library_sizes(ROOT / "lef")
TAP = PLATFORM["TAP_CELL_NAME"]
SITE, ROW = 0.48, 3.78

FLOORPLAN = """\
read_lef {tech}
read_lef {lef}
read_verilog {netlist}
link_design one
initialize_floorplan -die_area {{{die}}} -core_area {{{core}}} -site {site}
source {tapcell}
write_def {out}
"""


@pytest.fixture(scope="module")
def tapped(tmp_path_factory):
    """The DEF of an empty core of the block's size after the platform's own tapcell.tcl."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on the PATH")
    folder = tmp_path_factory.mktemp("tapcell")
    lef = folder / "scaft_hv.lef"
    block.assemble_lef(ROOT / "lef", lef)
    netlist = folder / "one.v"
    netlist.write_text("module one (a, y);\n  input a;\n  output y;\n  scaft_inv_1 only (.A(a), .Y(y));\nendmodule\n")
    script = folder / "floorplan.tcl"
    script.write_text(FLOORPLAN.format(tech=block.KIT_PLATFORM / "lef" / "sg13g2_tech.lef", lef=lef, netlist=netlist,
                                       die=DESIGN["DIE_AREA"], core=DESIGN["CORE_AREA"], site=PLATFORM["PLACE_SITE"],
                                       tapcell=ROOT / "block" / "platform" / "tapcell.tcl", out=folder / "tapped.def"))
    environment = os.environ | {name: PLATFORM[name] for name in ("TAP_CELL_NAME", "SCAFT_TAP_DISTANCE")}
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=300, env=environment, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return (folder / "tapped.def").read_text()


def core():
    return [float(value) for value in DESIGN["CORE_AREA"].split()]


def test_widest_row_cell_is_shorter_than_every_free_run(tapped):
    widest = floorplan.widest_row_cell(ROOT / "lef")
    assert floorplan.shortest_run(tapped, TAP, SIZES[TAP][1]) > widest


def test_tapped_core_passes_the_flow_check(tapped):
    problems = floorplan.check_def(tapped, floorplan.widest_row_cell(ROOT / "lef"), float(PLATFORM["SCAFT_TAP_DISTANCE"]),
                                   TAP, SIZES[TAP][1])
    assert problems == []


def test_core_origin_lies_on_sites_and_rows():
    left, bottom, right, top = core()
    for value, step in ((left, SITE), (right - left, SITE), (bottom, ROW), (top - bottom, ROW)):
        assert abs(value / step - round(value / step)) < 1e-6, (value, step)


def test_core_holds_three_rows_of_the_widest_cell_and_its_endcaps():
    left, bottom, right, top = core()
    assert round((top - bottom) / ROW) >= 3
    assert right - left >= floorplan.widest_row_cell(ROOT / "lef") + 2 * SIZES[TAP][1]


def test_utilisation_with_taps_is_at_most_60_percent(tapped):
    left, bottom, right, top = core()
    masters = block.instance_masters((ROOT / "block" / "rca8" / "rca8.v").read_text()).values()
    rows, scale = floorplan.tap_rows(tapped, TAP, SIZES[TAP][1])
    taps = sum(len(row.taps) for row in rows)
    area = sum(SIZES[name][1] * SIZES[name][2] for name in masters) + taps * SIZES[TAP][1] * SIZES[TAP][2]
    assert area / ((right - left) * (top - bottom)) <= 0.60


# the check itself, on rows written here

def placed(rows, units=1000):
    """A DEF of 64-site rows with taps at the given sites, one list a row."""
    lines = [f"VERSION 5.8 ;\nDESIGN t ;\nUNITS DISTANCE MICRONS {units} ;"]
    components = []
    step = 480 * units // 1000
    for index, sites in enumerate(rows):
        y = index * 3780 * units // 1000
        lines.append(f"ROW ROW_{index} scaft_hv_site 0 {y} N DO 64 BY 1 STEP {step} 0 ;")
        components += [f"    - tap_{index}_{site} scaft_tap_1 + SOURCE DIST + FIXED ( {site * step} {y} ) N ;" for site in sites]
    lines += [f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS", "END DESIGN"]
    return "\n".join(lines) + "\n"


WIDEST = 27 * SITE


def check(rows, widest=WIDEST, distance=15.0):
    return floorplan.check_def(placed(rows), widest, distance, "scaft_tap_1", 0.96)


def test_a_run_one_site_longer_than_the_widest_cell_passes():
    assert check([[0, 30, 62]]) == []  # runs of 28 and 30 sites


def test_a_run_as_long_as_the_widest_cell_fails():
    assert any("free run of 12.96 um" in problem for problem in check([[0, 29, 62]]))


def test_a_site_just_beyond_the_distance_fails():
    # one run of 60 sites puts the middle site 14.16 um from a tap
    assert check([[0, 62]], distance=14.16) == []
    assert any("14.16 um from the nearest tap" in problem for problem in check([[0, 62]], distance=14.15))


def test_a_row_without_endcaps_fails():
    assert any("does not end" in problem for problem in check([[2, 30, 62]]))
    assert any("has no scaft_tap_1" in problem for problem in check([[0, 30, 62], []]))


@pytest.mark.parametrize("rows", [[[0, 30, 62], [0, 31, 62]], [[0, 31, 62], [0, 30, 62]]])
def test_shortest_run_is_the_least_over_rows_in_either_order(rows):
    assert floorplan.shortest_run(placed(rows), "scaft_tap_1", 0.96) == pytest.approx(28 * SITE)


def test_abutted_taps_leave_no_run():
    assert floorplan.shortest_run(placed([[0, 28, 30, 62]]), "scaft_tap_1", 0.96) == pytest.approx(26 * SITE)


def test_database_units_other_than_nanometres_are_scaled():
    text = placed([[0, 30, 62]], units=2000)
    assert floorplan.shortest_run(text, "scaft_tap_1", 0.96) == pytest.approx(28 * SITE)
    assert floorplan.check_def(text, WIDEST, 15.0, "scaft_tap_1", 0.96) == []


@pytest.mark.parametrize("text", ["", "garbled", placed([[0, 62]]).replace("UNITS DISTANCE MICRONS 1000 ;", "")])
def test_a_garbled_def_is_refused(text):
    with pytest.raises(floorplan.FloorplanError):
        floorplan.check_def(text, WIDEST, 15.0, "scaft_tap_1", 0.96)


def test_no_run_at_all_is_refused():
    with pytest.raises(floorplan.FloorplanError):
        floorplan.shortest_run(placed([[0, 62]]).replace("scaft_tap_1", "other"), "scaft_tap_1", 0.96)


def test_a_missing_configuration_is_refused(tmp_path):
    with pytest.raises(floorplan.FloorplanError):
        floorplan.numbers(tmp_path / "config.mk")


@pytest.mark.parametrize("sites", [[0, 20, 62], [0, 42, 62]])
def test_farthest_site_is_the_greatest_on_either_side(sites):
    rows, _ = floorplan.tap_rows(placed([sites]), "scaft_tap_1", 0.96)
    # the longer run of 40 sites has its middle site 19.5 sites from the nearer tap
    assert floorplan.farthest_from_tie(rows[0]) == 19 * 480 + 240
