import os
import re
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
NETLIST = (ROOT / "block" / "rca8" / "rca8.v").read_text()
SITE, ROW = 0.48, 3.78

FLOORPLAN = """\
read_lef {tech}
read_lef {lef}
read_verilog {netlist}
link_design {top}
initialize_floorplan -die_area {{{die}}} -core_area {{{core}}} -site {site}
source {tapcell}
{after}
write_def {out}
"""
ONE = "module one (a, y);\n  input a;\n  output y;\n  scaft_inv_1 only (.A(a), .Y(y));\nendmodule\n"


def tap(folder, die, core_area, netlist=ONE, after=""):
    """OpenROAD's run of the platform's own tapcell.tcl on an unplaced netlist, and the DEF that it wrote."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on the PATH")
    lef = folder / "scaft_hv.lef"
    block.assemble_lef(ROOT / "lef", lef)
    source = folder / "netlist.v"
    source.write_text(netlist)
    script = folder / "floorplan.tcl"
    script.write_text(FLOORPLAN.format(tech=block.KIT_PLATFORM / "lef" / "sg13g2_tech.lef", lef=lef, netlist=source,
                                       top=re.match(r"module (\w+)", netlist)[1], die=die, core=core_area,
                                       site=PLATFORM["PLACE_SITE"], tapcell=ROOT / "block" / "platform" / "tapcell.tcl",
                                       after=after, out=folder / "tapped.def"))
    settings = {name: PLATFORM[name] for name in ("TAP_CELL_NAME", "SCAFT_TAP_DISTANCE")}
    settings |= {name: DESIGN[name] for name in ("SCAFT_EDGE_CELL", "SCAFT_EDGE_INSTANCES")}
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=300, env=os.environ | settings, cwd=folder)
    written = folder / "tapped.def"
    return done, written.read_text() if written.is_file() else None


@pytest.fixture(scope="module")
def tapped(tmp_path_factory):
    """The DEF of the block's core after the platform's tapcell.tcl and the block's edge_rows.tcl."""
    done, text = tap(tmp_path_factory.mktemp("tapcell"), DESIGN["DIE_AREA"], DESIGN["CORE_AREA"], NETLIST,
                     f"source {ROOT / 'block' / 'rca8' / 'edge_rows.tcl'}")
    assert done.returncode == 0 and text, done.stdout + done.stderr
    return text


def core():
    return [float(value) for value in DESIGN["CORE_AREA"].split()]


def test_widest_row_cell_is_shorter_than_every_free_run(tapped):
    widest = floorplan.widest_row_cell(ROOT / "lef")
    assert floorplan.shortest_run(tapped, TAP, SIZES[TAP][1]) > widest


def test_tapped_core_passes_the_flow_check(tapped):
    problems = floorplan.check_def(tapped, floorplan.widest_row_cell(ROOT / "lef"), float(PLATFORM["SCAFT_TAP_DISTANCE"]),
                                   TAP, SIZES[TAP][1])
    assert problems == []


def test_every_row_of_the_core_is_tapped_alike(tapped):
    rows, scale = floorplan.tap_rows(tapped, TAP, SIZES[TAP][1])
    assert len({tuple(left - row.left for left, _ in row.taps) for row in rows}) == 1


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
    masters = block.instance_masters(NETLIST).values()
    rows, scale = floorplan.tap_rows(tapped, TAP, SIZES[TAP][1])
    taps = sum(len(row.taps) for row in rows)
    area = sum(SIZES[name][1] * SIZES[name][2] for name in masters) + taps * SIZES[TAP][1] * SIZES[TAP][2]
    assert area / ((right - left) * (top - bottom)) <= 0.60


def test_the_widest_cell_stands_in_the_first_and_last_rows(tapped):
    assert DESIGN["SCAFT_EDGE_CELL"] == "scaft_fa_cpl_1"
    assert floorplan.check_edge_rows(tapped, "scaft_fa_cpl_1") == []
    assert floorplan.widest_row_cell(ROOT / "lef") == SIZES["scaft_fa_cpl_1"][1]


# the power grid's Via1 cuts against the vertical tracks

GRID = "\n".join(f"source {ROOT / 'block' / 'platform' / name}" for name in ("make_tracks.tcl", "pdn.tcl")) + "\npdngen"


def via1_cuts(def_text):
    """The x of every Via1 cut that the power grid placed, in database units."""
    arrays = {}
    for name, body in re.findall(r"^\s*-\s+(\S+)\s+\+\s+VIARULE\s+\S+(.*?);", def_text, re.M | re.S):
        if "Via1 " not in body:
            continue
        if "ORIGIN" in body or "OFFSET" in body or "PATTERN" in body:
            raise AssertionError(f"via {name} is shifted or patterned, which this reading does not handle")
        size = int(re.search(r"CUTSIZE\s+(\d+)", body)[1])
        space = int(re.search(r"CUTSPACING\s+(\d+)", body)[1])
        columns = int(m[1]) if (m := re.search(r"ROWCOL\s+\d+\s+(\d+)", body)) else 1
        arrays[name] = [(index - (columns - 1) / 2) * (size + space) for index in range(columns)]
    assert arrays, "the DEF defines no Via1 array"
    placed = re.findall(r"\(\s*(-?\d+)\s+-?\d+\s*\)\s+(\S+)", def_text)
    cuts = [int(x) + offset for x, name in placed if name in arrays for offset in arrays[name]]
    assert cuts, "the DEF places no Via1 array"
    return cuts


def test_every_via1_cut_of_the_power_grid_lies_on_a_vertical_track(tmp_path):
    done, text = tap(tmp_path, DESIGN["DIE_AREA"], DESIGN["CORE_AREA"], NETLIST, GRID)
    assert done.returncode == 0 and text, done.stdout + done.stderr
    cuts = via1_cuts(text)
    assert all((x - 240) % 480 == 0 for x in cuts), sorted(set(cuts))


def test_a_strap_off_the_vertical_tracks_stops_the_power_grid(tmp_path):
    # a core of 128 sites puts its quarter on a site edge, half a site off the tracks
    done, text = tap(tmp_path, f"0 0 {9.60 + 128 * SITE:.2f} {7.56 + 3 * ROW:.2f}",
                     f"4.80 3.78 {4.80 + 128 * SITE:.2f} {3.78 + 3 * ROW:.2f}", after=GRID)
    assert done.returncode != 0 and "does not lie on a vertical track" in done.stdout + done.stderr


def test_via1_cuts_are_read_from_their_array():
    text = ("VIAS 1 ;\n    - via1_x + VIARULE via1Array + CUTSIZE 190 190  + LAYERS Metal1 Via1 Metal2  "
            "+ CUTSPACING 770 770  + ROWCOL 1 3  ;\nEND VIAS\n"
            "      NEW Metal1 0 + SHAPE STRIPE ( 51600 7560 ) via1_x\n")
    assert via1_cuts(text) == [50640, 51600, 52560]


# tapcell.tcl on rows just inside and just past its limits

WIDEST_SITES = round(floorplan.widest_row_cell(ROOT / "lef") / SITE)
TAP_SITES = round(SIZES[TAP][1] / SITE)
LONGEST = int(2 * float(PLATFORM["SCAFT_TAP_DISTANCE"]) / SITE)


def tap_row(folder, sites):
    """tapcell.tcl on a core of three rows of the given length, and the tap sites of its first row."""
    core_area = f"4.80 3.78 {4.80 + sites * SITE:.2f} {3.78 + 3 * ROW:.2f}"
    done, text = tap(folder, f"0 0 {9.60 + sites * SITE:.2f} {7.56 + 3 * ROW:.2f}", core_area)
    if done.returncode != 0:
        return None, done.stdout + done.stderr
    rows, scale = floorplan.tap_rows(text, TAP, SIZES[TAP][1])
    assert floorplan.check_def(text, floorplan.widest_row_cell(ROOT / "lef"), float(PLATFORM["SCAFT_TAP_DISTANCE"]),
                               TAP, SIZES[TAP][1]) == []
    return [round((left - rows[0].left) / scale / 480) for left, _ in rows[0].taps], text


def test_a_row_of_the_shortest_run_gets_two_taps(tmp_path):
    sites, _ = tap_row(tmp_path, 2 * TAP_SITES + WIDEST_SITES + 1)
    assert sites == [0, TAP_SITES + WIDEST_SITES + 1]


def test_a_row_one_site_shorter_cannot_be_tapped(tmp_path):
    sites, text = tap_row(tmp_path, 2 * TAP_SITES + WIDEST_SITES)
    assert sites is None and "cannot be tapped" in text, text


def test_a_row_of_the_longest_run_gets_two_taps(tmp_path):
    sites, _ = tap_row(tmp_path, 2 * TAP_SITES + LONGEST)
    assert sites == [0, TAP_SITES + LONGEST]


def test_a_row_one_site_longer_gets_a_third_tap_or_none(tmp_path):
    length = 2 * TAP_SITES + LONGEST + 1
    sites, text = tap_row(tmp_path, length)
    free = length - 3 * TAP_SITES
    if free // 2 > WIDEST_SITES:
        assert sites == [0, TAP_SITES + (free + 1) // 2, length - TAP_SITES]
    else:
        assert sites is None and "cannot be tapped" in text, text


# the check itself, on rows written here

def placed(rows, sites=130, units=1000):
    """A DEF of rows of the given length with taps at the given sites, one list a row."""
    lines = [f"VERSION 5.8 ;\nDESIGN t ;\nUNITS DISTANCE MICRONS {units} ;"]
    components = []
    step = 480 * units // 1000
    for index, taps in enumerate(rows):
        y = index * 3780 * units // 1000
        lines.append(f"ROW ROW_{index} scaft_hv_site 0 {y} N DO {sites} BY 1 STEP {step} 0 ;")
        components += [f"    - tap_{index}_{site} scaft_tap_1 + SOURCE DIST + FIXED ( {round(site * step)} {y} ) N ;"
                       for site in taps]
    lines += [f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS", "END DESIGN"]
    return "\n".join(lines) + "\n"


WIDEST = 45 * SITE


def check(rows, sites=130, widest=WIDEST, distance=15.0):
    return floorplan.check_def(placed(rows, sites), widest, distance, "scaft_tap_1", 0.96)


def test_runs_from_one_site_longer_than_the_widest_cell_to_the_distance_pass():
    assert check([[0, 48, 112]], sites=114) == []  # runs of 46 and 62 sites


def test_a_run_one_site_too_short_for_the_widest_cell_fails():
    assert any("free run of 21.60 um" in problem for problem in check([[0, 47, 112]], sites=114))


def test_a_point_just_beyond_the_distance_fails():
    # a run of 63 sites puts its middle 15.12 um from either tap
    assert check([[0, 48, 113]], sites=115) != []
    assert any("15.12 um from the nearest tap" in problem for problem in check([[0, 48, 113]], sites=115))
    assert check([[0, 48, 113]], sites=115, distance=15.12) == []


def test_a_row_without_endcaps_fails():
    assert any("does not end" in problem for problem in check([[2, 60, 128]]))
    assert any("has no scaft_tap_1" in problem for problem in check([[0, 64, 128], []]))


def test_a_tap_off_the_site_grid_fails():
    assert any("off the site grid" in problem for problem in check([[0, 64.5, 128]]))


def test_overlapping_taps_fail():
    assert any("overlapping" in problem for problem in check([[0, 63, 64, 128]]))


@pytest.mark.parametrize("rows", [[[0, 48, 128], [0, 49, 128]], [[0, 49, 128], [0, 48, 128]]])
def test_shortest_run_is_the_least_over_rows_in_either_order(rows):
    assert floorplan.shortest_run(placed(rows), "scaft_tap_1", 0.96) == pytest.approx(46 * SITE)


def test_abutted_taps_leave_no_run():
    assert floorplan.shortest_run(placed([[0, 62, 64, 128]]), "scaft_tap_1", 0.96) == pytest.approx(60 * SITE)


def test_database_units_other_than_nanometres_are_scaled():
    text = placed([[0, 64, 128]], units=2000)
    assert floorplan.shortest_run(text, "scaft_tap_1", 0.96) == pytest.approx(62 * SITE)
    assert floorplan.check_def(text, WIDEST, 15.0, "scaft_tap_1", 0.96) == []


@pytest.mark.parametrize("text", ["", "garbled", placed([[0, 64, 128]]).replace("UNITS DISTANCE MICRONS 1000 ;", ""),
                                  placed([[0, 64, 128]]).replace("END COMPONENTS", "")])
def test_a_garbled_def_is_refused(text):
    with pytest.raises(floorplan.FloorplanError):
        floorplan.check_def(text, WIDEST, 15.0, "scaft_tap_1", 0.96)


def test_a_missing_def_is_refused(tmp_path):
    with pytest.raises(floorplan.FloorplanError, match="missing"):
        floorplan.read_def(tmp_path / "6_final.def")


def test_no_run_at_all_is_refused():
    with pytest.raises(floorplan.FloorplanError):
        floorplan.shortest_run(placed([[0, 128]]).replace("scaft_tap_1", "other"), "scaft_tap_1", 0.96)


def test_a_missing_configuration_is_refused(tmp_path):
    with pytest.raises(floorplan.FloorplanError):
        floorplan.numbers(tmp_path / "config.mk")


@pytest.mark.parametrize("taps, farthest", [([0, 20, 62], 20 * 480), ([0, 42, 62], 20 * 480),
                                            ([12, 32], 30 * 480), ([30, 50], 30 * 480)])
def test_farthest_point_is_the_greatest_on_either_side(taps, farthest):
    rows, _ = floorplan.tap_rows(placed([taps], sites=64), "scaft_tap_1", 0.96)
    # a run of 40 sites has its middle 20 sites from either tap; an open end is as far as the row's end
    assert floorplan.farthest_from_tie(rows[0]) == farthest


def edged(first, last, middle="scaft_fa_cpl_1"):
    """A DEF of three rows with one cell in each."""
    text = placed([[0, 64, 128]] * 3)
    cells = [f"    - cell_{index} {name} + PLACED ( 960 {index * 3780} ) N ;" for index, name in enumerate((first, middle, last))]
    return text.replace("COMPONENTS 9 ;", "COMPONENTS 12 ;\n" + "\n".join(cells))


def test_a_cell_in_the_first_and_last_rows_passes():
    assert floorplan.check_edge_rows(edged("scaft_fa_cpl_1", "scaft_fa_cpl_1", "scaft_inv_1"), "scaft_fa_cpl_1") == []


@pytest.mark.parametrize("first, last, says", [("scaft_inv_1", "scaft_fa_cpl_1", "first"),
                                               ("scaft_fa_cpl_1", "scaft_inv_1", "last")])
def test_a_cell_missing_from_an_edge_row_fails(first, last, says):
    assert floorplan.check_edge_rows(edged(first, last), "scaft_fa_cpl_1") == [f"the {says} row holds no scaft_fa_cpl_1"]


@pytest.mark.parametrize("text", ["", "garbled", edged("scaft_fa_cpl_1", "scaft_fa_cpl_1").replace("END COMPONENTS", "")])
def test_a_garbled_def_has_no_edge_rows(text):
    with pytest.raises(floorplan.FloorplanError):
        floorplan.check_edge_rows(text, "scaft_fa_cpl_1")
