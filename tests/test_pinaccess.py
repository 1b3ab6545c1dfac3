import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from swale import pinaccess
from swale import template as tpl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pinaccess"
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / pinaccess.TECH_LEF
TEMPLATE = ROOT / "template" / "swale_hv.toml"
BASE = (CASES / "two_crossings.lef").read_text()
PIN_A = "        RECT 0.64 1.85 0.8 2.31 ;\n"


@pytest.fixture(scope="module")
def rules():
    return pinaccess.read_tech(TECH)


@pytest.fixture(scope="module")
def template():
    return tpl.load(TEMPLATE)


def run(*paths, tech=TECH):
    return pinaccess.main(["--tech", str(tech), "--template", str(TEMPLATE),
                           *(str(path) for path in paths)])


def with_obstructions(text, **layers):
    """The base cell with OBS boxes, given in um by layer name."""
    lines = ["  OBS"]
    for layer, boxes in layers.items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      RECT {x1:g} {y1:g} {x2:g} {y2:g} ;" for x1, y1, x2, y2 in boxes]
    lines.append("  END")
    return text.replace("END two\n", "\n".join(lines) + "\nEND two\n")


def judged(tmp_path, rules, template, text):
    path = tmp_path / "cell.lef"
    path.write_text(text)
    (macro,) = pinaccess.read_cells(path)
    return pinaccess.judge(macro, rules, template)


def places(report, pin="A"):
    found = next(item for item in report.pins if item.name == pin)
    return [(crossing.x, crossing.y, crossing.escapes) for crossing in found.crossings]


def test_two_crossings_pass(capsys):
    assert run(CASES / "two_crossings.lef") == 0
    assert capsys.readouterr().out.splitlines() == [
        "two: 3 of 3 vertical Metal2 tracks free across the cell",
        "  A: 2 crossings: (0.72, 1.89) up+down, (0.72, 2.31) up+down; ok"]


def test_one_crossing_fails(capsys):
    assert run(CASES / "one_crossing.lef") == 1
    assert capsys.readouterr().out.splitlines()[1] == \
        "  A: 1 crossing: (0.72, 1.89) up+down; FAIL, fewer than two crossings"


def test_obstruction_over_every_escape_fails(capsys):
    assert run(CASES / "escape_blocked.lef") == 1
    assert capsys.readouterr().out.splitlines() == [
        "boxed: 0 of 3 vertical Metal2 tracks free across the cell",
        "  A: 2 crossings: (0.72, 1.89) boxed, (0.72, 2.31) boxed; FAIL, no Metal2 escape"]


def test_library_header_blocks(tmp_path, capsys):
    header = ("UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\nMANUFACTURINGGRID 0.005 ;\n"
              "PROPERTYDEFINITIONS\n  LAYER routingPitch REAL ;\nEND PROPERTYDEFINITIONS\n")
    (tmp_path / "cell.lef").write_text(BASE.replace("\nMACRO", "\n" + header + "MACRO"))
    assert run(tmp_path / "cell.lef") == 0
    assert capsys.readouterr().out.splitlines()[1].endswith("; ok")


def test_one_failing_file_fails_the_run(capsys):
    assert run(CASES / "two_crossings.lef", CASES / "one_crossing.lef") == 1
    assert run(CASES / "one_crossing.lef", CASES / "two_crossings.lef") == 1


# bars 0.21 um clear of the Via1_XY pads above 2.31 and below 1.89, with a gap at the track
# x = 0.72 whose sides stand 0.21 um, or 5 nm less, from the 0.2 um escape wire
@pytest.mark.parametrize("bars, escapes", [
    ([(0, 2.665, 0.41, 2.865), (1.03, 2.665, 1.44, 2.865), (0, 1.335, 1.44, 1.535)], ("up",)),
    ([(0, 2.665, 0.415, 2.865), (1.03, 2.665, 1.44, 2.865), (0, 1.335, 1.44, 1.535)], ()),
    ([(0, 2.665, 0.41, 2.865), (1.025, 2.665, 1.44, 2.865), (0, 1.335, 1.44, 1.535)], ()),
    ([(0, 2.665, 1.44, 2.865), (0, 1.335, 0.41, 1.535), (1.03, 1.335, 1.44, 1.535)],
     ("down",)),
], ids=["gap_up", "gap_up_left_short", "gap_up_right_short", "gap_down"])
def test_escape_through_a_gap(tmp_path, rules, template, bars, escapes):
    report = judged(tmp_path, rules, template, with_obstructions(BASE, Metal2=bars))
    assert len(places(report)) == 2
    found = {escape for crossing in places(report) for escape in crossing[2]}
    assert found == set(escapes)
    assert (report.pins[0].fault() is None) == bool(escapes)


# the Via1_YX pad's Metal1 ends at x = 0.825, so a neighbour at 1.005 stands 0.18 um off
@pytest.mark.parametrize("left, count", [(1.005, 2), (1.0, 0)])
def test_metal1_neighbour(tmp_path, rules, template, left, count):
    text = with_obstructions(BASE, Metal1=[(left, 1.0, left + 0.16, 3.0)])
    assert len(places(judged(tmp_path, rules, template, text))) == count


# the Via1_XY pad's Metal2 ends at x = 0.82
@pytest.mark.parametrize("left, count", [(1.03, 2), (1.025, 0)])
def test_metal2_beside_the_pads(tmp_path, rules, template, left, count):
    text = with_obstructions(BASE, Metal2=[(left, 1.7, left + 0.2, 2.5)])
    assert len(places(judged(tmp_path, rules, template, text))) == count


# the cut at (0.72, 1.89) ends at x = 0.815; the one at (0.72, 2.31) stays clear
@pytest.mark.parametrize("left, count", [(1.035, 2), (1.03, 1)])
def test_via1_beside_a_cut(tmp_path, rules, template, left, count):
    text = with_obstructions(BASE, Via1=[(left, 1.795, left + 0.19, 1.985)])
    assert len(places(judged(tmp_path, rules, template, text))) == count


# a Metal2 line 0.39 um or wider that runs 1 um or more beside the wire needs 0.24 um
@pytest.mark.parametrize("width, left, escapes", [
    (0.4, 1.06, {"up", "down"}),
    (0.4, 1.055, set()),
    (0.2, 1.055, {"up", "down"}),
], ids=["wide_clear", "wide_short", "narrow"])
def test_wide_obstruction(tmp_path, rules, template, width, left, escapes):
    text = with_obstructions(BASE, Metal2=[(left, 0.3, left + width, 3.5)])
    report = judged(tmp_path, rules, template, text)
    assert len(places(report)) == 2
    assert {escape for crossing in places(report) for escape in crossing[2]} == escapes


@pytest.mark.parametrize("first, second, run_length, space", [
    (200, 400, 1000, 240), (400, 200, 1000, 240), (200, 200, 1000, 210),
    (400, 400, 995, 210), (385, 385, 1000, 210), (390, 390, 1000, 240),
])
def test_spacing_by_the_wider_shape(rules, first, second, run_length, space):
    assert rules.space(pinaccess.METAL2, first, second, run_length) == space


def test_gap_and_run_length_either_way():
    left, right = kdb.Box(0, 0, 100, 1000), kdb.Box(300, 200, 400, 500)
    low, high = kdb.Box(0, 0, 1000, 100), kdb.Box(100, 400, 500, 600)
    assert pinaccess.gap(left, right) == pinaccess.gap(right, left) == (200, 0)
    assert pinaccess.gap(low, high) == pinaccess.gap(high, low) == (0, 300)
    assert pinaccess.run_length(left, right) == pinaccess.run_length(right, left) == 300
    assert pinaccess.run_length(low, high) == pinaccess.run_length(high, low) == 400
    corner = kdb.Box(500, 1500, 600, 1600)
    assert pinaccess.run_length(left, corner) == pinaccess.run_length(corner, left) == 0


# corner to corner the spacing is measured straight, 0.149 um each way being 0.2107 um
@pytest.mark.parametrize("step, clear", [(149, True), (148, False)])
def test_corner_spacing_on_metal2(rules, step, clear):
    pad, other = kdb.Box(0, 0, 200, 200), kdb.Box(200 + step, 200 + step, 600, 600)
    assert pinaccess.clear_on_metal(pinaccess.METAL2, pad, [other], rules) is clear
    assert pinaccess.clear_on_metal(pinaccess.METAL2, other, [pad], rules) is clear


# 0.156 um each way is 0.2206 um, past the 0.22 um cut spacing
@pytest.mark.parametrize("step, clear", [(156, True), (155, False)])
def test_corner_spacing_on_via1(rules, step, clear):
    cut, other = kdb.Box(0, 0, 190, 190), kdb.Box(190 + step, 190 + step, 380 + step, 380 + step)
    assert pinaccess.clear_on_via1(cut, [other], rules) is clear
    assert pinaccess.clear_on_via1(other, [cut], rules) is clear


# a bar ending 0.21 um, or 5 nm less, left of the wire on the track x = 1.2
@pytest.mark.parametrize("right, free", [(0.89, 1), (0.895, 0)])
def test_free_tracks(tmp_path, rules, template, right, free):
    report = judged(tmp_path, rules, template,
                    with_obstructions(BASE, Metal2=[(0, 3.0, right, 3.2)]))
    assert (report.free_tracks, report.tracks) == (free, 3)


def test_tracks_of_a_tall_cell(template):
    macro = pinaccess.Macro("tall", 960, 7560, [], {})
    xs, ys = pinaccess.tracks(template, macro)
    assert xs == [240, 720]
    assert ys[0] == 210 and ys[-1] == 7350 and len(ys) == 18


def test_cells_without_signal_pins(tmp_path, capsys):
    text = BASE.replace(BASE[BASE.index("  PIN A\n"):BASE.index("  PIN VDD\n")], "")
    (tmp_path / "tap.lef").write_text(text)
    assert run(tmp_path / "tap.lef") == 0
    assert capsys.readouterr().out.splitlines()[1] == "  no signal pins"


@pytest.mark.xfail(strict=True, reason="hvaoi21_x1 A1, A2 and B1 and hvdptpl_x1 D, DB and Q "
                                       "have one track crossing each")
def test_committed_cells(rules, template):
    failing = []
    for path in sorted((ROOT / "lef").glob("hv*.lef")):
        for macro in pinaccess.read_cells(path):
            report = pinaccess.judge(macro, rules, template)
            failing += [f"{macro.name} {pin.name}" for pin in report.pins if pin.fault()]
    assert failing == []


@pytest.mark.parametrize("change, cause", [
    (None, "cannot read"),
    ("garbled", "garbled.lef:18: RECT of 3 numbers in PORT"),
    (lambda text: text[:text.index("  PIN VDD")], "ends early"),
    (lambda text: text.replace("END LIBRARY\n", ""), "no END LIBRARY"),
    (lambda text: text.replace(PIN_A, "        RECT 0.64 1.85 0.8 2.3l ;\n"),
     "'2.3l' is not a number"),
    (lambda text: text.replace("    USE SIGNAL ;", "    USE SIGNAL ;\n    PULL UP ;"),
     "PULL not understood in PIN A"),
    (lambda text: text.replace("  SIZE 1.44 BY 3.78 ;\n", ""), "MACRO two has no SIZE"),
    (lambda text: text.replace("ORIGIN 0 0", "ORIGIN 0.1 0"), "ORIGIN 0.1 0 is not 0 0"),
    (lambda text: text.replace("  END A\n", "  END B\n"), "END B inside PIN A"),
    (lambda text: text[:text.index("MACRO")] + "END LIBRARY\n", "holds no MACRO"),
    (lambda text: "", "no END LIBRARY"),
    (lambda text: text.replace("LAYER Metal1 ;\n        RECT 0.64", "RECT 0.64"),
     "RECT before any LAYER in PORT"),
], ids=["missing", "short_rect", "cut_short", "no_end", "number", "keyword", "no_size",
        "origin", "wrong_end", "no_macro", "empty", "no_layer"])
def test_bad_lef(tmp_path, capsys, change, cause):
    if change is None:
        path = tmp_path / "absent.lef"
    elif change == "garbled":
        path = CASES / "garbled.lef"
    else:
        path = tmp_path / "cell.lef"
        path.write_text(change(BASE))
    assert run(path, CASES / "two_crossings.lef") == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("error: ") and cause in captured.err
    assert "two: 3 of 3" in captured.out


@pytest.mark.parametrize("change, cause", [
    (None, "cannot read"),
    (lambda text: text.replace("  SPACING\t0.22 ;\n", ""), "LAYER Via1 has no plain SPACING"),
    (lambda text: text.replace("LAYER Metal2\n", "LAYER Metal9\n")
     .replace("END Metal2\n", "END Metal9\n"), "no LAYER Metal2"),
    (lambda text: text.replace("  WIDTH 0.39        0.21    0.24    0.24\n",
                               "  WIDTH 0.39        0.21    0.24\n"), "does not match"),
    (lambda text: re.sub(r"(Via +Via1_\w+) DEFAULT", r"\1", text), "no single-cut DEFAULT Via"),
    (lambda text: text.replace("END Via1\n", ""), "END Metal2 inside Via1"),
], ids=["missing", "no_cut_space", "no_metal2", "short_row", "no_via", "unclosed"])
def test_bad_tech_lef(tmp_path, capsys, change, cause):
    path = tmp_path / "tech.lef"
    if change is not None:
        text = TECH.read_text()
        changed = change(text)
        assert changed != text
        path.write_text(changed)
    assert run(CASES / "two_crossings.lef", tech=path) == 1
    err = capsys.readouterr().err
    assert err.startswith("error: ") and cause in err


def test_no_kit_given(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert pinaccess.main(["--template", str(TEMPLATE), str(CASES / "two_crossings.lef")]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_kit_from_pdk_root(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(TECH.parents[len(Path(pinaccess.TECH_LEF).parts) - 1]))
    assert pinaccess.main(["--template", str(TEMPLATE), str(CASES / "two_crossings.lef")]) == 0
    monkeypatch.setenv("PDK_ROOT", str(Path("/nokit")))
    assert pinaccess.main(["--template", str(TEMPLATE), str(CASES / "two_crossings.lef")]) == 1
    assert "cannot read" in capsys.readouterr().err
