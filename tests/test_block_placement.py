import shutil
import tempfile
from pathlib import Path

import klayout.db as kdb

import pytest

from swale.block import flow, placement
from swale.block.flow import FlowError
from swale.block.placement import PlacementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
BASE = (CASES / "placed.txt").read_text()


def _box_gds():
    """A one-box GDS written here, since the project commits no GDS."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("box")
    top.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 480, 3780))
    path = Path(tempfile.mkdtemp(prefix="swale_box_")) / "box.gds"
    layout.write(str(path))
    return path


BOX = _box_gds()
X0, Y0, SITE, ROW = 4800, 3780, 480, 3780
CORNER = "typ_3p30V_25C"
PLATFORM_FILES = len(flow.platform_files("lef", "lib", "gds", CORNER))


def find(lines, kind, name):
    found = [k for k, line in enumerate(lines) if line.split()[1:3] == [kind, name]]
    assert len(found) == 1, f"{kind} {name}"
    return found[0]


def inst_line(name, master, level, first, sites, levels=1, status="PLACED"):
    orient = "R0" if level % 2 == 0 else "MX"
    return (f"swale inst {name} {master} {X0 + first * SITE} {Y0 + level * ROW} "
            f"{X0 + (first + sites) * SITE} {Y0 + (level + levels) * ROW} {orient} {status}")


def fill(level, site):
    return inst_line(f"FILL_{level}_{site}", "hvfill", level, site, 1)


def without(text, *names):
    """Instances taken out, leaving their sites empty."""
    lines = text.splitlines()
    for name in names:
        del lines[find(lines, "inst", name)]
    return "\n".join(lines) + "\n"


def add(text, name, master, level, first, sites):
    """A single-row instance put over the fill that stood there."""
    text = without(text, *(f"FILL_{level}_{s}" for s in range(first, first + sites)))
    lines = text.splitlines()
    lines.insert(len(lines) - 1, inst_line(name, master, level, first, sites))
    return "\n".join(lines) + "\n"


def clear(text, name):
    """A single-row instance replaced by fill."""
    lines = text.splitlines()
    words = lines[find(lines, "inst", name)].split()
    x0, y0, x1 = int(words[4]), int(words[5]), int(words[6])
    level, first = (y0 - Y0) // ROW, (x0 - X0) // SITE
    lines = without(text, name).splitlines()
    lines[-1:-1] = [fill(level, s) for s in range(first, first + (x1 - x0) // SITE)]
    return "\n".join(lines) + "\n"


def move(text, name, first):
    lines = text.splitlines()
    words = lines[find(lines, "inst", name)].split()
    level, sites = (int(words[5]) - Y0) // ROW, (int(words[6]) - int(words[4])) // SITE
    return add(clear(text, name), name, words[3], level, first, sites)


def edit(text, kind, name, field, value):
    lines = text.splitlines()
    index = find(lines, kind, name)
    words = lines[index].split()
    words[field] = str(value)
    lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


def checked(text):
    return placement.check(placement.parse(text))


def problems_of(text):
    return checked(text)[0]


def has(problems, part):
    return any(part in problem for problem in problems)


# the case as listed

def test_case_passes_with_its_figures():
    problems, figures = checked(BASE)
    assert problems == []
    assert figures == {"instances": 84,
                       "cells": {"hvaoi21_x1": 1, "hvdptpl_x1": 2, "hvfill": 75, "hvinv_x1": 3,
                                 "hvtap": 3},
                       "core_um2": pytest.approx(21.12 * 15.12),
                       # three hvinv_x1, three hvtap, two latches and one hvaoi21_x1
                       "cells_um2": pytest.approx(3 * 5.4432 + 3 * 3.6288 + 2 * 72.576 + 10.8864),
                       "utilisation": pytest.approx(183.2544 / (21.12 * 15.12)),
                       "tap_reach_um": pytest.approx(19.86),
                       "db_inverter_gap_um": pytest.approx(3.36),
                       "db_inverter_farthest": "r_b"}


def test_parse_reads_rows_and_instances():
    layout = placement.parse(BASE)
    assert (layout.dbu, layout.core) == (1000, (4800, 3780, 25920, 18900))
    assert [row.height for row in layout.rows] == [3780] * 4 + [7560] * 2
    latch = next(inst for inst in layout.instances if inst.name == "r_a")
    assert (latch.master, latch.x0, latch.y1, latch.orient, latch.status) == (
        "hvdptpl_x1", 15840, 11340, "R0", "PLACED")


# hvtap reach
# site and hvtap centres sit on a 0.24 um grid, so the cases nearest the 20 um limit are one
# site apart

def test_tap_reach_from_the_next_row_just_within():
    # ROW_3 has no hvtap, and its site 0 is 16.08 um along x and one row up from tap_2
    assert checked(BASE)[1]["tap_reach_um"] == pytest.approx(3.78 + 16.08)


def test_tap_reach_from_the_next_row_just_past():
    problems, figures = checked(move(BASE, "tap_2", 34))
    assert figures["tap_reach_um"] == pytest.approx(3.78 + 16.56)
    assert problems == ["a site stands 20.34 um from the nearest hvtap, over 20 um"]


@pytest.mark.parametrize("first, reach, passes", [(1, 19.92, True), (0, 20.40, False)])
def test_tap_reach_in_its_own_row(first, reach, passes):
    # rows 0 and 1 share an NWell; ROW_0's far end is nearer its own hvtap than ROW_1's
    text = move(move(BASE, "tap_0", first), "tap_1", 6)
    problems, figures = checked(text)
    assert figures["tap_reach_um"] == pytest.approx(reach)
    assert problems == ([] if passes else
                        [f"a site stands {reach:.2f} um from the nearest hvtap, over 20 um"])


def test_tap_across_a_vss_rail_does_not_count():
    # ROW_1's hvtap stands across ROW_2's VSS rail, in another NWell (design review G7)
    problems = problems_of(clear(BASE, "tap_2"))
    assert "row ROW_2 and the row sharing its NWell have no hvtap" in problems
    assert "row ROW_3 and the row sharing its NWell have no hvtap" in problems


def test_block_without_taps_fails():
    text = clear(clear(clear(BASE, "tap_0"), "tap_1"), "tap_2")
    assert "the block has no hvtap" in problems_of(text)


# row grid

@pytest.mark.parametrize("name, field, value, message", [
    ("ROW_1", 6, "R0", "row ROW_1 is R0; rows alternate R0 and MX from R0"),
    ("ROW_0", 6, "MX", "row ROW_0 is MX; rows alternate R0 and MX from R0"),
    ("ROW_2", 6, "MY", "row ROW_2 is MY; rows alternate R0 and MX from R0"),
    ("ROW_1", 4, 5040, "row ROW_1 starts 0.240 um from the core's corner or steps 480, "
                       "off the 0.48 um grid"),
    ("ROW_1", 8, 960, "row ROW_1 starts 0.000 um from the core's corner or steps 960, "
                      "off the 0.48 um grid"),
    ("ROW_2", 5, 11341, "row ROW_2 at y 11341 is off the 3.78 um row grid"),
    ("ROW_5", 5, 7560, "double row ROW_5 starts on a VDD rail"),
    ("ROW_3", 10, 3600, "rows of another height: ROW_3"),
])
def test_row_grid(name, field, value, message):
    assert message in problems_of(edit(BASE, "row", name, field, value))


# latches, site grid and fill

@pytest.mark.parametrize("field, value", [(7, 15120), (5, 7560), (5, 15120)])
def test_latch_off_a_row_pair_fails(field, value):
    problems = problems_of(edit(BASE, "inst", "r_b", field, value))
    assert has(problems, "latch r_b at y")
    assert has(problems, "does not stand on a row pair with VSS outer rails")


def test_instance_off_the_site_grid_fails():
    text = edit(edit(BASE, "inst", "FILL_1_10", 4, X0 + 10 * SITE + 240), "inst", "FILL_1_10", 6,
                X0 + 11 * SITE + 240)
    problems = problems_of(text)
    assert "FILL_1_10 at (9840, 7560) is off the site grid" in problems
    assert has(problems, "gap of 1 sites in row ROW_1 at x 4.80 um")


@pytest.mark.parametrize("status", ["UNPLACED", "NONE"])
def test_unplaced_instance_fails(status):
    problems = problems_of(edit(BASE, "inst", "FILL_1_10", 9, status))
    assert f"FILL_1_10 is {status}" in problems


@pytest.mark.parametrize("names, message", [
    (["FILL_2_40"], "gap of 1 sites in row ROW_2 at x 19.20 um"),
    (["FILL_0_0"], "gap of 1 sites in row ROW_0 at x 0.00 um"),
    (["FILL_0_43"], "gap of 1 sites in row ROW_0 at x 20.64 um"),
    (["FILL_3_24", "FILL_3_25", "FILL_3_26"], "gap of 3 sites in row ROW_3 at x 11.52 um"),
])
def test_every_gap_fails(names, message):
    assert problems_of(without(BASE, *names)) == [message]


def test_many_gaps_are_counted():
    names = [f"FILL_3_{s}" for s in range(33, 44, 2)] + [f"FILL_2_{s}" for s in range(23, 32, 2)]
    problems = problems_of(without(BASE, *names))
    assert len([p for p in problems if p.startswith("gap of")]) == 10
    assert problems[-1] == "... 11 gaps in all"


def test_overlap_fails():
    lines = BASE.splitlines()
    lines.insert(-1, fill(1, 10).replace("FILL_1_10", "FILL_extra"))
    assert has(problems_of("\n".join(lines) + "\n"), "overlaps its neighbour in row ROW_1")


def test_missing_row_fails():
    lines = [line for line in BASE.splitlines() if not line.startswith("swale row ROW_3 ")]
    text = without("\n".join(lines) + "\n", "FILL_3_40")
    assert problems_of(text) != []


def test_block_with_double_rows_alone_fails():
    lines = [line for line in BASE.splitlines() if not line.startswith("swale row ROW_")
             or " swale_hv_dbl " in line]
    text = without("\n".join(lines) + "\n", "FILL_3_40")
    assert problems_of(text) != []


# DB inverters

@pytest.mark.parametrize("moves, gap, farthest", [
    ([], 3.36, "r_b"),
    ([("r_b_db", 23), ("r_a_db", 0)], 9.60, "r_a"),
])
def test_farthest_db_inverter_in_both_orders(moves, gap, farthest):
    text = BASE
    for name, first in moves:
        text = move(text, name, first)
    problems, figures = checked(text)
    assert problems == []
    assert figures["db_inverter_gap_um"] == pytest.approx(gap)
    assert figures["db_inverter_farthest"] == farthest


def test_latch_without_its_db_inverter_fails():
    text = edit(BASE, "inst", "r_b_db", 2, "u3")
    assert "latch r_b has no inverter r_b_db" in problems_of(text)


# the listing itself

@pytest.mark.parametrize("cut", [1, 40])
def test_listing_cut_before_its_end_fails(cut):
    text = "\n".join(BASE.splitlines()[:-cut]) + "\n"
    with pytest.raises(PlacementError, match="the placement listing stopped early"):
        placement.parse(text)


@pytest.mark.parametrize("old, new", [
    ("swale inst u1 hvaoi21_x1 4800", "swale inst u1 4800"),
    ("swale inst u1 hvaoi21_x1 4800", "swale inst u1 hvaoi21_x1 4800.0"),
    ("swale row ROW_2 swale_hv 4800", "swale row ROW_2 4800"),
    ("swale dbu 1000", "swale dbu 1000 1000"),
    ("swale core 4800", "swale core 4800 4800"),
    ("swale end", "swale end of listing"),
    ("swale dbu 1000", "swale dbu 1000\nswale site swale_hv 480 3780"),
])
def test_garbled_listing_line_fails(old, new):
    assert old in BASE
    with pytest.raises(PlacementError, match="unparsed line"):
        placement.parse(BASE.replace(old, new, 1))


def test_bare_tag_line_fails():
    with pytest.raises(PlacementError, match="unparsed line"):
        placement.parse("swale\n" + BASE)


def test_listing_without_dbu_rows_or_instances_fails():
    lines = BASE.splitlines()
    with pytest.raises(PlacementError, match="stopped early"):
        placement.parse("\n".join(line for line in lines if "swale dbu" not in line))
    with pytest.raises(PlacementError, match="no rows or no instances"):
        placement.parse("\n".join(line for line in lines if "swale row" not in line))
    with pytest.raises(PlacementError, match="no rows or no instances"):
        placement.parse("\n".join(line for line in lines if "swale inst" not in line))


def test_other_lines_are_ignored():
    assert placement.parse("OpenROAD listing\n\n" + BASE).dbu == 1000


def test_missing_odb_fails(tmp_path):
    with pytest.raises(PlacementError, match="missing .*none.odb"):
        placement.read(tmp_path / "none.odb")


def test_missing_openroad_fails(tmp_path, monkeypatch):
    odb = tmp_path / "block.odb"
    odb.write_bytes(b"")
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(PlacementError, match="openroad is not on PATH"):
        placement.read(odb)


# platform files

@pytest.mark.parametrize("path, kind", [
    (ROOT / "lef" / "swale_sites.lef", "LEF"),
    (ROOT / "lef" / "hvdptpl_x1.lef", "LEF"),
    (ROOT / "lib" / f"swale_hv_{CORNER}.lib", "Liberty"),
    (BOX, "GDS"),
])
def test_platform_file_passes(path, kind):
    flow.check_file(path, kind)


def broken(tmp_path, source, change):
    path = tmp_path / Path(source).name
    path.write_bytes(change(Path(source).read_bytes()))
    return path


@pytest.mark.parametrize("source, kind, change", [
    (ROOT / "lef" / "hvinv_x1.lef", "LEF", lambda data: data.replace(b"END LIBRARY", b"")),
    (ROOT / "lef" / "hvinv_x1.lef", "LEF", lambda data: data.replace(b"END LIBRARY", b"END")),
    (ROOT / "lef" / "hvinv_x1.lef", "LEF", lambda data: b"\xff" + data),
    (BOX, "GDS", lambda data: b"\x00\x06\x00\x03" + data[4:]),
    (BOX, "GDS", lambda data: data[2:]),
    (BOX, "GDS", lambda data: b""),
    (ROOT / "lef" / "hvinv_x1.lef", "GDS", lambda data: data),
    (ROOT / "lib" / f"swale_hv_{CORNER}.lib", "Liberty", lambda data: data[:-3]),
    (ROOT / "lib" / f"swale_hv_{CORNER}.lib", "Liberty",
     lambda data: data.replace(b"library (", b"libraries (", 1)),
    (ROOT / "lib" / f"swale_hv_{CORNER}.lib", "Liberty", lambda data: data + b"\xb5"),
    (ROOT / "lef" / "hvinv_x1.lef", "Liberty", lambda data: data),
    (BOX, "Liberty", lambda data: data),
])
def test_platform_file_of_the_wrong_kind_fails(tmp_path, source, kind, change):
    path = broken(tmp_path, source, change)
    with pytest.raises(FlowError, match=f"unreadable {kind} {path}"):
        flow.check_file(path, kind)


def test_cut_gds_fails(tmp_path):
    path = broken(tmp_path, BOX, lambda data: data[:6])
    with pytest.raises(FlowError, match="unreadable GDS"):
        flow.check_file(path, "GDS")


def test_missing_platform_file_fails(tmp_path):
    with pytest.raises(FlowError, match=f"missing GDS {tmp_path / 'hvtap.gds'}"):
        flow.check_file(tmp_path / "hvtap.gds", "GDS")


def test_folder_as_platform_file_fails(tmp_path):
    with pytest.raises(FlowError, match=f"unreadable LEF {tmp_path}"):
        flow.check_file(tmp_path, "LEF")


def platform(tmp_path):
    folders = {name: tmp_path / name for name in ("lef", "lib", "gds")}
    for folder in folders.values():
        folder.mkdir()
    for path in (ROOT / "lef").glob("*.lef"):
        shutil.copy(path, folders["lef"])
    shutil.copy(ROOT / "lib" / f"swale_hv_{CORNER}.lib", folders["lib"])
    for cell in flow.CELLS:
        shutil.copy(BOX, folders["gds"] / f"{cell}.gds")
    return folders


def new_flow(tmp_path, folders):
    return flow.Flow(CASES / "shift2.mk", tmp_path / "work", tmp_path / "none.v", 1,
                     folders["lef"], folders["lib"], folders["gds"], CORNER)


def test_flow_checks_the_platform_before_the_netlist(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    folders = platform(tmp_path)
    assert PLATFORM_FILES == 12
    with pytest.raises(FlowError, match="missing netlist"):
        new_flow(tmp_path, folders).run()
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("index", range(PLATFORM_FILES))
@pytest.mark.parametrize("damage", ["missing", "wrong kind"])
def test_flow_stops_on_each_platform_file(tmp_path, monkeypatch, index, damage):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    folders = platform(tmp_path)
    path, kind = flow.platform_files(folders["lef"], folders["lib"], folders["gds"], CORNER)[index]
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(b"\x00\x00" if kind != "GDS" else b"END LIBRARY\n")
    with pytest.raises(FlowError, match=str(path)):
        new_flow(tmp_path, folders).run()
    assert not (tmp_path / "work").exists()
