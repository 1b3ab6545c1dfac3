import os
import re
import shutil
from pathlib import Path

import pytest

from swale import functions, verilog
from swale.char import __main__ as char
from swale.char import grid, liberty, model, spice
from swale.char.corner import Corner
from swale.char.jobs import (LEAD_NS, ArcJob, CapacitanceJob, LeakageJob, job_list, ramp_ns,
                             window_ns)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TYP = Corner("typ_3p30V_25C", "tt", 3.3, 25)


def approx(expected, rel=1e-6, abs=1e-20):
    """pytest.approx without its 1e-12 absolute floor, which would pass any charge in
    coulombs and any delay within a picosecond."""
    return pytest.approx(expected, rel=rel, abs=abs)


# functions and arcs

def test_function_values():
    assert functions.evaluate("!((A1&A2)|B1)", {"A1": 1, "A2": 1, "B1": 0}) is False
    assert functions.evaluate("!((A1&A2)|B1)", {"A1": 1, "A2": 0, "B1": 0}) is True
    assert functions.evaluate("(A*!B)+(C^D)", {"A": 0, "B": 0, "C": 1, "D": 0}) is True


@pytest.mark.parametrize("text", ["!(A", "A &", "A B", "A & Q", "A $ B"])
def test_garbled_function_fails(text):
    with pytest.raises(functions.FunctionError):
        functions.evaluate(text, {"A": 1, "B": 0})


def test_aoi21_arcs_and_side_states():
    found = functions.arcs("hvaoi21_x1")
    sides = {pin: [a.side_values for a in found if a.pin == pin] for pin in ("A1", "A2", "B1")}
    assert sides["A1"] == [{"A2": True, "B1": False}]
    assert sides["A2"] == [{"A1": True, "B1": False}]
    assert sides["B1"] == [{"A1": False, "A2": False}, {"A1": False, "A2": True},
                           {"A1": True, "A2": False}]
    assert all(not arc.positive for arc in found)
    assert functions.sense("hvaoi21_x1", "B1", "Y") == "negative_unate"


def test_job_list_is_fixed_and_complete():
    jobs = job_list("hvaoi21_x1", TYP)
    assert [job.key for job in jobs] == [job.key for job in job_list("hvaoi21_x1", TYP)]
    assert sum(isinstance(job, ArcJob) for job in jobs) == 5 * 49
    assert sum(isinstance(job, LeakageJob) for job in jobs) == 8
    assert len({job.key for job in jobs}) == len(jobs)


# worst picking

@pytest.mark.parametrize("rise, fall", [(3.1, 2.9), (2.9, 3.1)])
def test_pin_capacitance_is_the_worse_of_rise_and_fall(rise, fall):
    assert model.pin_capacitance(rise, fall) == 3.1


def test_slowest_side_state_in_either_order():
    slow = [[2.0, 1.0], [1.0, 5.0]]
    fast = [[1.0, 3.0], [0.5, 4.0]]
    want = [[2.0, 3.0], [1.0, 5.0]]
    assert model.worst_table([slow, fast]) == want
    assert model.worst_table([fast, slow]) == want


def _figures(delay):
    return {"d1": delay, "s1": 50e-12, "d2": 2 * delay, "s2": 60e-12,
            "q1": -10e-15, "q2": -1e-15, "v1": 0.0, "v2": 3.3}


def _synthetic(cell, order):
    """Job results where each B1 side state has its own delay."""
    jobs = job_list(cell, TYP)
    delays = dict(zip(("A10A20", "A10A21", "A11A20"), order))
    results = {}
    for job in jobs:
        if isinstance(job, ArcJob):
            side = "".join(f"{n}{int(v)}" for n, v in job.arc.side)
            results[job.key] = _figures(delays.get(side, 100e-12))
        elif isinstance(job, LeakageJob):
            results[job.key] = {"power": 1e-12}
        else:
            results[job.key] = {"q1": -3e-15 * 3.3, "q2": 3e-15 * 3.3}
    return jobs, results


@pytest.mark.parametrize("order", [(100e-12, 150e-12, 120e-12), (150e-12, 120e-12, 100e-12)])
def test_default_arc_takes_the_slowest_side_state(order):
    jobs, results = _synthetic("hvaoi21_x1", order)
    cell = model.build("hvaoi21_x1", jobs, results, "build/char/test")
    b1 = [t for t in cell.timings if t.pin == "B1"]
    assert sorted(t.when for t in b1) == ["", "!A1&!A2", "!A1&A2", "A1&!A2"]
    default = next(t for t in b1 if not t.when)
    assert default.cell_fall[0][0] == approx(0.150)
    assert default.cell_rise[3][3] == approx(0.300)
    lone = [t for t in cell.timings if t.pin == "A1"]
    assert len(lone) == 1 and lone[0].when == ""


@pytest.mark.parametrize("name, value, message", [("v1", 1.2, "not settled"),
                                                   ("s2", 0.0, "transition is 0")])
def test_bad_figure_fails(name, value, message):
    jobs, results = _synthetic("hvinv_x1", ())
    key = next(job.key for job in jobs if isinstance(job, ArcJob))
    results[key][name] = value
    with pytest.raises(model.MeasureError, match=message):
        model.build("hvinv_x1", jobs, results, "build/char/test")


def test_energy_less_leakage_and_load():
    jobs, results = _synthetic("hvinv_x1", ())
    cell = model.build("hvinv_x1", jobs, results, "build/char/test")
    timing = cell.timings[0]
    load = grid.LOADS_PF[0] * 1e-12
    window = (grid.SLEWS_NS[0] / 0.6 + 5.0 + 100.0 * grid.LOADS_PF[0]) * 1e-9
    # the first edge of an inverter is the output's fall, so rise_power comes from q2
    rise = (1e-15 * 3.3 - 1e-12 * window - load * 3.3 ** 2) * 1e12
    assert timing.rise_power[0][0] == approx(rise)
    assert timing.fall_power[0][0] == approx((10e-15 * 3.3 - 1e-12 * window) * 1e12)


# figures printed by ngspice

def test_figures_read():
    text = "d1                  =  1.632674e-10 targ=  1.2e-09 trig=  1.05e-09\nq1 = -2e-15\n"
    assert spice.figures(text, ("d1", "q1"), "deck.sp") == {"d1": 1.632674e-10, "q1": -2e-15}


@pytest.mark.parametrize("text, message", [
    ("d1 = 1.6.3e-10\n", "not a number"),
    ("d1 = nan\nq1 = 1e-15\n", "not a finite number"),
    ("d1 = 1e-10\nq1 = -inf\n", "not a finite number"),
    ("d1 = 1e-10\n", "no value printed for q1"),
    ("Error: measure  q1  when(WHEN) : out of interval\nd1 = 1e-10\n", "ngspice reported"),
    (" .meas tran q1 when v(y)=1.65 rise=1 failed!\nd1 = 1e-10\n", "ngspice reported"),
])
def test_garbled_or_failed_figures(text, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.figures(text, ("d1", "q1"), "deck.sp")


# runs that must stop and leave no Liberty

def _run(tmp_path, netlists, cells=("hvinv_x1",)):
    out = tmp_path / "lib" / "out.lib"
    out.parent.mkdir()
    out.write_text("stale Liberty of an earlier run\n")
    status = char.main(["--corner", "typ_3p30V_25C", "--out", str(out),
                        "--limits", str(ROOT / "signoff/swale.limits.toml"),
                        "--netlists", str(netlists), "--lef-dir", str(ROOT / "lef"),
                        "--work", str(tmp_path / "char"), *cells])
    return status, out


def _netlist_dir(tmp_path, case):
    folder = tmp_path / "netlists"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "hvinv_x1.spice")
    return folder


def test_missing_port_stops(tmp_path, capsys):
    status, out = _run(tmp_path, _netlist_dir(tmp_path, "hvinv_x1_no_output.spice"))
    assert status == 1 and not out.exists()
    assert "has ports A VDD VSS, expected A Y VDD VSS" in capsys.readouterr().err


def test_missing_netlist_stops(tmp_path, capsys):
    status, out = _run(tmp_path, tmp_path)
    assert status == 1 and not out.exists()
    assert "cannot read" in capsys.readouterr().err


def test_unknown_corner_stops(tmp_path, capsys):
    out = tmp_path / "out.lib"
    status = char.main(["--corner", "nokit_corner", "--out", str(out), "hvinv_x1"])
    assert status == 1 and not out.exists()
    assert "has no corner nokit_corner" in capsys.readouterr().err


def test_missing_ngspice_stops(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, out = _run(tmp_path, _netlist_dir(tmp_path, "hvinv_x1_stuck.spice"))
    assert status == 1 and not out.exists()
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_garbled_ngspice_output_stops(tmp_path, capsys, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'd1 = 12..5'\necho 'Total analysis time'\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SWALE_JOBS", "1")
    status, out = _run(tmp_path, _netlist_dir(tmp_path, "hvinv_x1_stuck.spice"))
    assert status == 1 and not out.exists()
    err = capsys.readouterr().err
    assert "deck.sp" in err and "not a number" in err


def test_failed_measure_stops_with_the_deck(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SWALE_JOBS", "2")
    status, out = _run(tmp_path, _netlist_dir(tmp_path, "hvinv_x1_stuck.spice"))
    assert status == 1 and not out.exists()
    err = capsys.readouterr().err
    assert "make lib stopped" in err and "/deck.sp:" in err
    deck = Path(err.split("stopped: ", 1)[1].split(":", 1)[0])
    assert deck.is_file() and deck.name == "deck.sp"


def test_bad_job_count_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SWALE_JOBS", "many")
    status, out = _run(tmp_path, _netlist_dir(tmp_path, "hvinv_x1_stuck.spice"))
    assert status == 1 and "SWALE_JOBS" in capsys.readouterr().err


# Liberty and Verilog

def _inverter_model():
    jobs, results = _synthetic("hvinv_x1", ())
    return model.build("hvinv_x1", jobs, results, "build/char/test")


def test_liberty_reads_back():
    text = liberty.render(TYP, "swale_hv_typ_3p30V_25C",
                          [("logic", _inverter_model(), 5.4432),
                           ("is_filler_cell", "hvfill", 1.8144)])
    assert text.startswith("/* swale_hv_typ_3p30V_25C: generated by swale.char")
    library = liberty.parse(text)
    cell = library.one("cell", "hvinv_x1")
    assert cell.attributes["area"] == "5.4432"
    timing = cell.one("pin", "Y").one("timing")
    assert liberty.table(timing.one("cell_fall"))[0][0] == approx(0.1)
    pin = cell.one("pin", "A")
    assert float(pin.attributes["capacitance"]) == approx(0.003)
    assert float(pin.attributes["max_transition"]) == max(grid.SLEWS_NS)
    assert library.one("cell", "hvfill").attributes["is_filler_cell"] == "true"


@pytest.mark.parametrize("text", ["library (x) { cell (a) { area : 1; }", "library (x) { a : ; }",
                                  'library (x) { a : "open }', ""])
def test_garbled_liberty_fails(text):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text)


def test_specify_from_the_liberty(tmp_path):
    text = liberty.render(TYP, "swale_hv_typ_3p30V_25C", [("logic", _inverter_model(), 5.4432)])
    path = tmp_path / "typ.lib"
    path.write_text(text)
    assert verilog.main([str(tmp_path), "--liberty", str(path), "hvinv_x1"]) == 0
    body = (tmp_path / "hvinv_x1.v").read_text()
    assert "(A => Y) = (0.200, 0.100);" in body


def test_specify_fails_without_the_cell(tmp_path, capsys):
    path = tmp_path / "typ.lib"
    path.write_text(liberty.render(TYP, "swale_hv_typ_3p30V_25C", []))
    assert verilog.main([str(tmp_path), "--liberty", str(path), "hvinv_x1"]) == 1
    assert "holds 0 cells" in capsys.readouterr().err


def test_specify_fails_without_the_file(tmp_path, capsys):
    assert verilog.main([str(tmp_path), "--liberty", str(tmp_path / "absent.lib"), "hvinv_x1"]) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("cell", sorted(functions.FUNCTIONS))
def test_function_table_follows_the_schematic(cell):
    from swale import lef
    inputs, outputs = functions.FUNCTIONS[cell]
    ports = [name for name, _ in lef.read_ports(ROOT / "cells" / f"{cell}.cdl", cell)]
    assert inputs + list(outputs) + ["VDD", "VSS"] == ports
    assert verilog.MODELS[cell][:2] == (inputs, list(outputs))


# decks run on stand-in netlists

def _measures(deck):
    """Every .meas line of a deck as name: {key: value in ns}."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words[:2] == [".meas", "tran"]:
            found[words[2]] = {key: float(value) for key, value in
                               re.findall(r"(from|to|at)=([0-9.e+-]+)n", line)}
    return found


def _ramp_starts(deck, pin):
    """Times at which the pin's pwl source leaves a level, ns."""
    line = next(line for line in deck.splitlines() if line.startswith(f"v{pin.lower()} "))
    values = re.findall(r"([0-9.e+-]+)n? ", line.split("pwl(", 1)[1].rstrip(")") + " ")
    points = list(zip(values[0::2], values[1::2]))
    return [float(t) for (t, v), (_, after) in zip(points, points[1:]) if v != after]


@pytest.mark.parametrize("slew, load", [(0, 0), (2, 3), (6, 6)])
def test_arc_deck_reads_the_settled_output_where_each_window_ends(slew, load):
    arc = functions.arcs("hvinv_x1")[0]
    job = ArcJob(arc, TYP, slew, load)
    deck = job.deck(Path("cell.spice"), spice.kit_root())
    found = _measures(deck)
    second, = [t for t in _ramp_starts(deck, "A") if t > LEAD_NS]
    stop = found["q2"]["to"]

    # the first edge's energy window ends where its settled output is read
    assert found["v1"]["at"] == found["q1"]["to"] == found["q2"]["from"]
    assert found["v1"]["at"] < second
    assert stop - found["v2"]["at"] == approx(second - found["v1"]["at"])
    assert second - found["v1"]["at"] == approx(0.01)


def test_leakage_deck_counts_every_source(tmp_path):
    netlist = CASES / "hvaoi21_x1_resistive.spice"
    state = (("A1", True), ("A2", False), ("B1", True))
    job = LeakageJob("hvaoi21_x1", state, TYP)
    power = spice.run(job.deck(netlist, spice.kit_root()), tmp_path / "leak", job.names)["power"]
    assert power == approx(TYP.vdd ** 2 * (1 / 1e6 + 1 / 4e6 + 1 / 8e6), rel=1e-6)


def _injected(tmp_path, at_ns, charge=1e-15, width_ns=0.004):
    """hvinv_x1 stand-in: 3 fF on A, and a pulse that draws the given charge out of A."""
    # flat top less one 1 ps edge, as the trapezoid's area
    height = charge / ((width_ns - 0.001) * 1e-9)
    start = at_ns - width_ns / 2
    netlist = tmp_path / "hvinv_x1.spice"
    netlist.write_text(
        ".subckt hvinv_x1 A Y VDD VSS\n"
        "cin A VSS 3f\n"
        f"idraw A VSS pwl(0 0 {start:.6f}n 0 {start + 0.001:.6f}n {height:g} "
        f"{start + width_ns - 0.001:.6f}n {height:g} {start + width_ns:.6f}n 0)\n"
        "ry Y VSS 1meg\nrvdd VDD VSS 1meg\n.ends\n")
    return netlist


@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("place, counted", [("start", -0.006), ("start", 0.006),
                                            ("end", -0.006), ("end", 0.006)])
def test_capacitance_counts_charge_inside_the_input_ramp_only(tmp_path, sense, place, counted):
    slew = grid.SLEWS_NS[grid.CAPACITANCE_POINT[0]]
    load = grid.LOADS_PF[grid.CAPACITANCE_POINT[1]]
    ramp = ramp_ns(slew)
    begin = LEAD_NS if sense == "rise" else LEAD_NS + window_ns(slew, load)
    boundary = begin if place == "start" else begin + ramp
    inside = (counted > 0) == (place == "start")
    job = CapacitanceJob("hvinv_x1", "A", (), TYP)
    netlist = _injected(tmp_path, boundary + counted)
    found = spice.run(job.deck(netlist, spice.kit_root()), tmp_path / "cap", job.names)

    # the pulse draws 1 fC out of A, which the source gives on a rise and takes less on a fall
    charge = -found["q1"] if sense == "rise" else found["q2"]
    expected = 3e-15 * TYP.vdd + (1e-15 if sense == "rise" else -1e-15) * inside
    assert charge == approx(expected, rel=0.01)
