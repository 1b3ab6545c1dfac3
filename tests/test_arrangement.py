import re
from pathlib import Path

import pytest

from swale.char import liberty
from swale.dptpl import arrangement

CASES = Path(__file__).resolve().parent / "cases" / "arrangement"
TYP = "typ_3p30V_25C"
AXIS = (0.03, 0.16, 0.32)
SLEWS = (0.03, 0.08, 0.16, 0.32, 0.64, 1.28, 2.56)
LOADS = (0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2)

# with these tables t_inv is 30 ps for rising D and 50 ps for falling D, and the enforced
# window is setup 100 / hold 60 ps for rising D and setup 120 / hold 60 ps for falling D
TIES = {"setup_d_rise_ps": 100, "hold_d_rise_ps": 60, "setup_d_fall_ps": 120, "hold_d_fall_ps": 60}


def constraints(swap=False):
    found = {("D", "setup"): {"rise": 0.10, "fall": 0.12},
             ("DB", "setup"): {"rise": 0.05, "fall": 0.04},
             ("D", "hold"): {"rise": 0.05, "fall": 0.06},
             ("DB", "hold"): {"rise": 0.10, "fall": 0.09}}
    if swap:
        return {key: {"rise": edges["fall"], "fall": edges["rise"]} for key, edges in found.items()}
    return found


def table(name, rows, first=AXIS, second=AXIS):
    def joined(values):
        return ", ".join(f"{value:g}" for value in values)
    body = ", ".join(f'"{joined(row)}"' for row in rows)
    return (f'{name} (t) {{ index_1 ("{joined(first)}"); index_2 ("{joined(second)}"); '
            f'values ({body}); }}')


def library(timings=None, capacitance=None, axis=AXIS, corner=TYP):
    timings = timings or constraints()
    capacitance = capacitance or {"D": {"rise": 0.004, "fall": 0.004},
                                  "DB": {"rise": 0.01, "fall": 0.005}}
    lines = ["library (test) {", 'time_unit : "1ns";', "capacitive_load_unit (1,pf);",
             f"default_operating_conditions : {corner};",
             "cell (hvinv_x1) { pin (A) { capacitance : 0.003; }",
             'pin (Y) { timing () { related_pin : "A";',
             table("cell_rise", [[0.03 + 2 * load for load in LOADS]] * 7, SLEWS, LOADS),
             table("cell_fall", [[0.02 + 2 * load for load in LOADS]] * 7, SLEWS, LOADS),
             "} } }", "cell (hvdptpl_x1) {"]
    for pin in ("D", "DB"):
        lines.append(f"pin ({pin}) {{")
        lines += [f"{edge}_capacitance : {value};" for edge, value in capacitance[pin].items()]
        for (name, kind), edges in timings.items():
            if name == pin:
                lines.append(f'timing () {{ related_pin : "CLK"; timing_type : {kind}_rising;')
                lines += [table(f"{edge}_constraint", [[value] * len(axis)] * len(axis), axis, axis)
                          for edge, value in edges.items()]
                lines.append("}")
        lines.append("}")
    return "\n".join(lines + ["}", "}"])


def figures(**values):
    text = (CASES / "figures.txt").read_text()
    for name, value in values.items():
        text = re.sub(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
    return text


def run(tmp_path, text, figure_text):
    if text is not None:
        (tmp_path / f"{TYP}.lib").write_text(text)
    if figure_text is not None:
        (tmp_path / f"{TYP}.txt").write_text(figure_text)
    return arrangement.main(["--liberty", str(tmp_path / "{corner}.lib"),
                             "--figures", str(tmp_path / "{corner}.txt"), "--corner", TYP,
                             "--report", str(tmp_path / "out" / "arrangement.txt")])


def rows(text):
    found, failures = arrangement.check(liberty.parse(text),
                                        dict(TIES, cpin_d_rise_ff=4.0, cpin_d_fall_ff=4.0), TYP)
    return {row.sense: row for row in found}, failures


def test_arrangement_passes_and_writes_the_report(tmp_path, capsys):
    assert run(tmp_path, library(), figures()) == 0
    printed = capsys.readouterr().out
    assert printed == (tmp_path / "out" / "arrangement.txt").read_text()
    assert printed.rstrip().endswith("PASS") and "typ_3p30V_25C  fall" in printed


def test_inverter_delay_follows_db_edge():
    found, _ = rows(library())
    assert found["rise"].inverter == pytest.approx(30)
    assert found["fall"].inverter == pytest.approx(50)


@pytest.mark.parametrize("name", TIES)
def test_each_limit(tmp_path, capsys, name):
    assert run(tmp_path, library(), figures(**TIES)) == 0
    assert run(tmp_path, library(), figures(**{**TIES, name: TIES[name] + 0.01})) == 1
    kind, _, sense, _ = name.split("_")
    assert (f"FAIL {TYP} D {sense}: enforced {kind} {TIES[name]:.2f} ps is less than the "
            f"bench's {TIES[name] + 0.01:.2f} ps") in capsys.readouterr().out


@pytest.mark.parametrize("kind, own, other, expected", [
    ("setup", 0.10, 0.04, 100), ("setup", 0.05, 0.09, 120),
    ("hold", 0.08, 0.07, 80), ("hold", 0.05, 0.09, 60)])
def test_greater_check_wins(kind, own, other, expected):
    timings = constraints()
    timings[("D", kind)]["rise"] = own
    timings[("DB", kind)]["fall"] = other
    row = rows(library(timings))[0]["rise"]
    assert getattr(row, f"{kind}_d") == pytest.approx(own * 1e3)
    shift = 30 if kind == "setup" else -30
    assert getattr(row, f"{kind}_db") == pytest.approx(other * 1e3 + shift)
    assert getattr(row, kind) == pytest.approx(expected)


def test_swapped_senses_are_noticed():
    assert rows(library())[1] == []
    _, failures = rows(library(constraints(swap=True)))
    assert [failure.split(":")[0] for failure in failures] == [f"{TYP} D fall"] * 2


def without(key, edge=None):
    timings = constraints()
    if edge:
        del timings[key][edge]
    else:
        del timings[key]
    return library(timings)


@pytest.mark.parametrize("text, figure_text, message", [
    (None, figures(), "No such file"),
    (library()[:-30], figures(), "ends early"),
    (library().replace("hvinv_x1", "hvinv_x2"), figures(), "cell hvinv_x1, found 0"),
    (library(capacitance={"D": {"rise": 0.004}, "DB": {"rise": 0.01}}), figures(),
     "DB: no fall_capacitance"),
    (library(capacitance={"D": {}, "DB": {"rise": 0.01, "fall": 0.3}}), figures(),
     "hvinv_x1 cell_fall index_2: 0.3 is outside"),
    (without(("DB", "hold")), figures(), "one hold_rising arc from CLK, found 0"),
    (without(("DB", "setup"), "rise"), figures(), "rise_constraint"),
    (library(axis=(0.08, 0.16, 0.32)), figures(), "D setup rise_constraint index_1: 0.06"),
    (library(corner="slow_3p00V_125C"), figures(), "not typ_3p30V_25C"),
    (library(), None, "No such file"),
    (library(), figures().replace("hold_d_fall_ps = 50.00\n", ""), "no hold_d_fall_ps"),
    (library(), figures().replace("setup_d_rise_ps = ", "setup_d_rise_ps "), "name = value"),
    (library(), figures(setup_d_fall_ps="fast"), "setup_d_fall_ps = 'fast' is not a number"),
    (library(), figures(hold_d_rise_ps="nan"), "is not a number"),
    (library(), figures().replace("cpin_d_fall_ff = 4.0000\n", ""), "no cpin_d_fall_ff"),
    (library(), figures(cpin_d_rise_ff="0"), "not a positive capacitance"),
    (library().replace("capacitance : 0.003;", ""), figures(), "A: no capacitance")])
def test_unusable_input_fails(tmp_path, capsys, text, figure_text, message):
    assert run(tmp_path, text, figure_text) == 1
    printed = capsys.readouterr().out
    assert f"FAIL {TYP}: " in printed and message in printed and "PASS" not in printed


# STA's D arrives later than the bench's reference by hvinv_x1's delay at the Liberty's D
# capacitance less its delay at the bench's; the tables' slope is 2 ps a fF

def shifted(**pins):
    values = dict(TIES, cpin_d_rise_ff=4.0, cpin_d_fall_ff=4.0)
    values.update(pins)
    return values


@pytest.mark.parametrize("sense, other", [("rise", "fall"), ("fall", "rise")])
def test_hold_moves_by_the_lighter_bench_pin(sense, other):
    found, failures = arrangement.check(liberty.parse(library()),
                                        shifted(**{f"cpin_d_{sense}_ff": 2.0}), TYP)
    assert found[0 if sense == "rise" else 1].pin_shift == pytest.approx(4.0)
    assert found[1 if sense == "rise" else 0].pin_shift == pytest.approx(0.0)
    row = {r.sense: r for r in found}[sense]
    assert row.bench_hold == pytest.approx(TIES[f"hold_d_{sense}_ps"] + 4.0)
    assert row.bench_setup == pytest.approx(TIES[f"setup_d_{sense}_ps"])
    assert failures == [f"{TYP} D {sense}: enforced hold 60.00 ps is less than the bench's "
                        "64.00 ps"]


def test_hold_just_inside_the_shift_passes():
    values = shifted(cpin_d_rise_ff=2.0, hold_d_rise_ps=56.0)
    assert arrangement.check(liberty.parse(library()), values, TYP)[1] == []
    values["hold_d_rise_ps"] = 56.01
    assert len(arrangement.check(liberty.parse(library()), values, TYP)[1]) == 1


def test_a_heavier_bench_pin_moves_nothing():
    found, failures = arrangement.check(liberty.parse(library()),
                                        shifted(cpin_d_rise_ff=9.0, cpin_d_fall_ff=9.0), TYP)
    assert [row.pin_shift for row in found] == [0.0, 0.0]
    assert failures == []
