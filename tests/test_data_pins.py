from pathlib import Path

import pytest

from swale.char import liberty
from swale.dptpl import __main__ as dptpl_cli
from swale.dptpl import bench, data_pins

TYP = "typ_3p30V_25C"
SLOW = "slow_3p00V_125C"

# every entry differs, so that a swapped pin or edge shows
LIBERTY_PF = {("D", "rise"): 0.00456, ("D", "fall"): 0.00378,
              ("DB", "rise"): 0.00455, ("DB", "fall"): 0.00379}
BENCH_FF = {("D", "rise"): 5.5162, ("D", "fall"): 9.9319,
            ("DB", "rise"): 5.4565, ("DB", "fall"): 9.6408}
WINDOW = "setup_d_rise_ps = -91.70\nhold_d_rise_ps = 160.00\n"


def library(corner=TYP, values=LIBERTY_PF, unit="capacitive_load_unit (1,pf);", edit=None):
    lines = ["library (test) {", 'time_unit : "1ns";', unit,
             f"default_operating_conditions : {corner};",
             "cell (hvinv_x1) { pin (A) { direction : input; capacitance : 0.0025; } }",
             "cell (hvdptpl_x1) {", "pin (CLK) { direction : input; rise_capacitance : 0.008; }"]
    for pin in ("D", "DB"):
        lines += [f"pin ({pin}) {{", "direction : input;"]
        lines += [f"{edge}_capacitance : {values[(pin, edge)]};" for edge in ("rise", "fall")]
        lines.append("}")
    text = "\n".join(lines + ["}", "}"]) + "\n"
    if edit:
        assert edit[0] in text
        text = text.replace(edit[0], edit[1], 1)
    return text


def figures(values=BENCH_FF, edit=None):
    text = WINDOW + "".join(f"{data_pins.bench_name(pin, edge)} = {value:.4f}\n"
                            for (pin, edge), value in values.items())
    if edit:
        assert edit[0] in text
        text = text.replace(edit[0], edit[1], 1)
    return text


def write(tmp_path, corner, liberty_text, figures_text):
    (tmp_path / f"{corner}.lib").write_text(liberty_text)
    (tmp_path / f"{corner}.txt").write_text(figures_text)


def run(tmp_path, corners=(TYP,)):
    report = tmp_path / "lib" / "data_pins.txt"
    arguments = ["--liberty", str(tmp_path / "{corner}.lib"),
                 "--figures", str(tmp_path / "{corner}.txt"), "--report", str(report)]
    for corner in corners:
        arguments += ["--corner", corner]
    status = data_pins.main(arguments)
    return status, report.read_text().splitlines()


# readers

def test_liberty_entries_by_pin_and_edge():
    found = data_pins.from_liberty(liberty.parse(library()), TYP)
    assert found == pytest.approx({key: 1e3 * value for key, value in LIBERTY_PF.items()})


def test_bench_entries_by_pin_and_edge(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text(figures())
    assert data_pins.from_figures(path) == pytest.approx(BENCH_FF)


def test_bench_names_follow_the_deck():
    assert [data_pins.bench_name(pin, edge) for pin in data_pins.PINS
            for edge in data_pins.EDGES] == [f"{name}_ff" for name in bench.PINS]


@pytest.mark.parametrize("edit, message", [
    (("fall_capacitance : 0.00379;", ""), "hvdptpl_x1/DB has no fall_capacitance"),
    (("rise_capacitance : 0.00456;", "rise_capacitance : wide;"), "rise_capacitance is 'wide'"),
    (("rise_capacitance : 0.00456;", "rise_capacitance : -0.00456;"), "not a positive"),
    (("rise_capacitance : 0.00456;", "rise_capacitance : nan;"), "not a positive"),
    (("pin (DB) {", "pin (DN) {"), "hvdptpl_x1 has 0 pins DB"),
    (("cell (hvdptpl_x1) {", "cell (hvdptpl_x2) {"), "has 0 cells hvdptpl_x1"),
])
def test_missing_or_garbled_liberty_entry_fails(edit, message):
    with pytest.raises(data_pins.DataPinError, match=message):
        data_pins.from_liberty(liberty.parse(library(edit=edit)), TYP)


def test_liberty_of_another_corner_fails():
    with pytest.raises(data_pins.DataPinError, match=f"are {SLOW}, not {TYP}"):
        data_pins.from_liberty(liberty.parse(library(corner=SLOW)), TYP)


def test_liberty_in_other_units_fails():
    with pytest.raises(data_pins.DataPinError, match="not 1pf"):
        data_pins.from_liberty(liberty.parse(library(unit="capacitive_load_unit (1,ff);")), TYP)


@pytest.mark.parametrize("edit, message", [
    (("cpin_db_fall_ff = 9.6408\n", ""), "no cpin_db_fall_ff"),
    (("cpin_d_rise_ff = 5.5162", "cpin_d_rise_ff = 5.5x"), "is '5.5x', not a number"),
    (("cpin_d_rise_ff = 5.5162", "cpin_d_rise_ff = inf"), "not a positive"),
    (("cpin_d_rise_ff = 5.5162", "cpin_d_rise_ff = 0"), "not a positive"),
    (("cpin_d_rise_ff = 5.5162", "cpin_d_rise_ff 5.5162"), "not one 'name = value' line"),
    (("hold_d_rise_ps = 160.00", "cpin_d_rise_ff = 5.5"), "not one 'name = value' line"),
])
def test_missing_or_garbled_bench_figure_fails(tmp_path, edit, message):
    path = tmp_path / "figures.txt"
    path.write_text(figures(edit=edit))
    with pytest.raises(data_pins.DataPinError, match=message):
        data_pins.from_figures(path)


# the report

def test_report_sets_the_definitions_side_by_side(tmp_path, capsys):
    write(tmp_path, TYP, library(), figures())
    write(tmp_path, SLOW, library(corner=SLOW), figures())
    status, lines = run(tmp_path, (TYP, SLOW))
    assert status == 0
    assert lines[-1] == "PASS"
    assert capsys.readouterr().out.splitlines() == lines
    rows = [line.split() for line in lines if line.split()[:1] in ([TYP], [SLOW])]
    assert len(rows) == 8
    assert rows[0] == [TYP, "D", "rise", "4.560", "5.516", "+0.956", "1.210"]
    assert rows[3] == [TYP, "DB", "fall", "3.790", "9.641", "+5.851", "2.544"]
    assert [row[:3] for row in rows[4:]] == [[SLOW, pin, edge] for pin in ("D", "DB")
                                             for edge in ("rise", "fall")]


def test_bench_below_the_liberty_shows_a_negative_difference(tmp_path):
    values = dict(BENCH_FF)
    values[("D", "fall")] = 3.0
    write(tmp_path, TYP, library(), figures(values))
    status, lines = run(tmp_path)
    assert status == 0
    assert [TYP, "D", "fall", "3.780", "3.000", "-0.780", "0.794"] in [line.split()
                                                                       for line in lines]


def test_a_corner_without_figures_fails_and_the_other_is_still_reported(tmp_path):
    write(tmp_path, TYP, library(), figures(edit=("cpin_d_fall_ff = 9.9319\n", "")))
    write(tmp_path, SLOW, library(corner=SLOW), figures())
    status, lines = run(tmp_path, (TYP, SLOW))
    assert status == 1
    assert lines[-1] == f"FAIL {TYP}: {tmp_path / (TYP + '.txt')}: no cpin_d_fall_ff"
    assert sum(line.startswith(SLOW) for line in lines) == 4
    assert not any(line.startswith(TYP) for line in lines)


def test_missing_files_fail(tmp_path):
    status, lines = run(tmp_path)
    assert status == 1
    assert lines[-1].startswith(f"FAIL {TYP}: ") and "No such file" in lines[-1]


def test_unreadable_liberty_fails(tmp_path):
    write(tmp_path, TYP, library()[:-4], figures())
    status, lines = run(tmp_path)
    assert status == 1 and lines[-1].startswith(f"FAIL {TYP}: ")


# the sweep's lines

def test_sweep_prints_the_measured_pins_in_the_deck_order():
    pins = {f"{name}_ff": 5.0 + k for k, name in enumerate(reversed(bench.PINS))}
    assert dptpl_cli.pin_lines(pins) == ["cpin_d_rise_ff = 8.0000", "cpin_d_fall_ff = 7.0000",
                                         "cpin_db_rise_ff = 6.0000", "cpin_db_fall_ff = 5.0000"]


def test_sweep_with_given_pins_prints_none():
    assert dptpl_cli.pin_lines({}) == []


def test_sweep_lines_read_back(tmp_path):
    pins = {f"{pin_name}_ff": value for pin_name, value
            in zip(bench.PINS, (BENCH_FF[("D", "rise")], BENCH_FF[("D", "fall")],
                                BENCH_FF[("DB", "rise")], BENCH_FF[("DB", "fall")]))}
    path = tmp_path / "figures.txt"
    path.write_text(WINDOW + "\n".join(dptpl_cli.pin_lines(pins)) + "\n")
    assert data_pins.from_figures(Path(path)) == pytest.approx(BENCH_FF)
