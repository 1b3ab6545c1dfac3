import re
from pathlib import Path

import pytest

from swale import functions
from swale.char import __main__ as char
from swale.char import grid, jobs, liberty, model, pool
from swale.char.corner import Corner
from swale.char.jobs import (ArcJob, JoinedArc, JoinedArcJob, LeakageJob, job_list, joined_arcs,
                             joined_job_list)
from swale.dptpl import latch, lib

ROOT = Path(__file__).resolve().parents[1]
TYP = Corner("typ_3p30V_25C", "tt", 3.3, 25)
CELL = "hvaoi21_x1"


def approx(expected, rel=1e-9, abs=1e-20):
    return pytest.approx(expected, rel=rel, abs=abs)


def _side(job):
    return "".join(f"{name}{int(value)}" for name, value in job.arc.side)


# least picking

def test_least_of_two_in_either_order():
    assert model.least([0.12, 0.11]) == 0.11
    assert model.least([0.11, 0.12]) == 0.11


def test_least_table_entry_by_entry_in_either_order():
    slow = [[2.0, 1.0], [1.0, 5.0]]
    fast = [[1.0, 3.0], [0.5, 4.0]]
    want = [[1.0, 1.0], [0.5, 4.0]]
    assert model.least_table([slow, fast]) == want
    assert model.least_table([fast, slow]) == want


def test_tables_of_unequal_size_fail():
    with pytest.raises(model.MeasureError, match="unequal size"):
        model.least_table([[[1.0, 2.0]], [[1.0]]])


# joined pins

def test_aoi21_joins_a1_and_a2_with_b1_low():
    found = joined_arcs(CELL)
    assert found == [JoinedArc(CELL, ("A1", "A2"), "Y", (("B1", False),), positive=False)]
    assert joined_arcs("hvinv_x1") == []
    keys = [job.key for job in joined_job_list(CELL, TYP)]
    assert len(keys) == len(set(keys)) == len(grid.SLEWS_NS) * len(grid.LOADS_PF)
    assert keys[0] == "hvaoi21_x1/A1A2-Y/B10/s0l0"
    assert not set(keys) & {job.key for job in job_list(CELL, TYP)}


@pytest.mark.parametrize("pins, message", [(("A1",), "two or more"), (("A1", "A1"), "two or more"),
                                           (("A1", "C1"), "two or more")])
def test_joined_pins_that_are_not_inputs_fail(monkeypatch, pins, message):
    monkeypatch.setitem(jobs.JOINED, CELL, (pins,))
    with pytest.raises(jobs.JobError, match=message):
        joined_arcs(CELL)


def test_joined_pins_that_never_change_the_output_fail(monkeypatch):
    monkeypatch.setitem(functions.FUNCTIONS, "xor_test", (["A", "B"], {"Y": "A^B"}))
    monkeypatch.setitem(jobs.JOINED, "xor_test", (("A", "B"),))
    with pytest.raises(jobs.JobError, match="never change Y"):
        joined_arcs("xor_test")


def test_joined_deck_drives_both_pins_alike_and_times_from_the_first():
    job = joined_job_list(CELL, TYP)[grid.SPECIFY_POINT[0] * len(grid.LOADS_PF)]
    deck = job.deck(Path("cell.spice"), Path("/kit"))
    sources = {line.split()[0]: line.split(None, 3)[3] for line in deck.splitlines()
               if re.match(r"v(a1|a2|b1) ", line)}
    assert sources["va1"].startswith("pwl(") and sources["va1"] == sources["va2"]
    assert sources["vb1"] == "0"
    assert ".meas tran d1 trig v(A1) val=1.65 rise=1 targ v(Y) val=1.65 fall=1" in deck
    assert re.search(r"\.meas tran d2 trig v\(A1\) val=1.65 fall=1 td=\S+ targ v\(Y\) val=1.65 "
                     r"rise=1", deck)
    assert deck.startswith(f"* {job.key} at {TYP.name}\n")


def test_single_pin_deck_unchanged_by_joined_pins():
    arc = functions.arcs(CELL)[0]
    deck = ArcJob(arc, TYP, 2, 3).deck(Path("cell.spice"), Path("/kit"))
    assert len([line for line in deck.splitlines() if "pwl(" in line]) == 1


# synthetic runs

def _figures(delay):
    return {"d1": delay, "s1": delay / 2, "d2": 2 * delay, "s2": delay, "q1": -10e-15,
            "q2": -1e-15, "v1": 0.0, "v2": 3.3}


def _results(cell_jobs, delay):
    """Figures of every job; delay(job) gives an arc's first-edge delay in seconds."""
    results = {}
    for job in cell_jobs:
        if isinstance(job, (ArcJob, JoinedArcJob)):
            results[job.key] = _figures(delay(job))
        elif isinstance(job, LeakageJob):
            results[job.key] = {"power": 1e-12}
        else:
            results[job.key] = {"q1": -3e-15 * 3.3, "q2": 3e-15 * 3.3}
    return results


def _b1_delays(order):
    """Each B1 state's delay grows or shrinks with the input transition, so the least state
    changes along the table."""
    slopes = dict(zip(("A10A20", "A10A21", "A11A20"), order))

    def delay(job):
        if isinstance(job, ArcJob) and job.arc.pin == "B1":
            base, slope = slopes[_side(job)]
            return (base + slope * job.slew_index) * 1e-12
        return 100e-12
    return delay


def _aoi21(delay, joined=True):
    cell_jobs = job_list(CELL, TYP) + (joined_job_list(CELL, TYP) if joined else [])
    results = _results(cell_jobs, delay)
    slowest = model.build(CELL, cell_jobs, results, "build/char/test")
    return cell_jobs, results, slowest


def _default(cell_model, pin):
    found = [t for t in cell_model.timings if t.pin == pin and not t.when]
    assert len(found) == 1
    return found[0]


B1_STATES = [(100, 10), (130, -10), (90, 20)]


@pytest.mark.parametrize("order", [B1_STATES, B1_STATES[::-1]])
def test_b1_takes_the_least_state_entry_by_entry(order):
    cell_jobs, results, slowest = _aoi21(_b1_delays(order))
    fastest = model.build_least(CELL, cell_jobs, results, "build/char/test", slowest)
    b1 = _default(fastest, "B1")
    for i in range(len(grid.SLEWS_NS)):
        least = min(base + slope * i for base, slope in order) * 1e-3
        worst = max(base + slope * i for base, slope in order) * 1e-3
        assert b1.cell_fall[i][3] == approx(least)
        assert b1.cell_rise[i][3] == approx(2 * least)
        assert b1.fall_transition[i][3] == approx(least / 2)
        assert b1.rise_transition[i][3] == approx(least)
        assert _default(slowest, "B1").cell_fall[i][3] == approx(worst)
    # at the first transition 90 ps wins, at the last 70 ps
    assert b1.cell_fall[0][0] == approx(0.090) and b1.cell_fall[6][0] == approx(0.070)


@pytest.mark.parametrize("joined_ps, least_ps", [(80, 80), (120, 100)])
def test_a1_and_a2_take_the_joined_run_when_it_is_faster(joined_ps, least_ps):
    def delay(job):
        return (joined_ps if isinstance(job, JoinedArcJob) else 100) * 1e-12

    cell_jobs, results, slowest = _aoi21(delay)
    fastest = model.build_least(CELL, cell_jobs, results, "build/char/test", slowest)
    for pin in ("A1", "A2"):
        assert _default(fastest, pin).cell_fall[2][3] == approx(least_ps * 1e-3)
        assert _default(fastest, pin).cell_rise[2][3] == approx(2 * least_ps * 1e-3)
        assert _default(slowest, pin).cell_fall[2][3] == approx(0.100)


def test_main_model_ignores_the_joined_runs():
    def delay(job):
        return (50 if isinstance(job, JoinedArcJob) else 100 + job.slew_index) * 1e-12

    _, _, with_joined = _aoi21(delay)
    _, _, without = _aoi21(delay, joined=False)
    assert with_joined == without


def test_only_delays_and_transitions_change():
    cell_jobs, results, slowest = _aoi21(_b1_delays(B1_STATES))
    fastest = model.build_least(CELL, cell_jobs, results, "build/char/test", slowest)
    assert fastest.capacitance == slowest.capacitance
    assert fastest.leakage == slowest.leakage
    assert [(t.pin, t.output, t.sense, t.when) for t in fastest.timings] == \
        [(t.pin, t.output, t.sense, t.when) for t in slowest.timings]
    for fast, slow in zip(fastest.timings, slowest.timings):
        assert (fast.rise_power, fast.fall_power) == (slow.rise_power, slow.fall_power)
        if fast.when:
            assert fast == slow
    assert _default(fastest, "B1").cell_fall != _default(slowest, "B1").cell_fall


@pytest.mark.parametrize("gone, message", [
    (lambda job: isinstance(job, ArcJob) and job.arc.pin == "B1" and _side(job) == "A11A20",
     "no runs of B1->Y at A1=1&A2=0"),
    (lambda job: isinstance(job, JoinedArcJob), r"no runs of A1\+A2->Y at B1=0"),
    (lambda job: isinstance(job, JoinedArcJob) and job.slew_index == 6 and job.load_index == 6,
     r"A1\+A2->Y at B1=0 cell_rise has an entry no job measured"),
    (lambda job: isinstance(job, LeakageJob) and job.key.endswith("A10A20B10"),
     "no leakage run at A1=0&A2=0&B1=0"),
])
def test_a_state_missing_from_the_runs_fails(gone, message):
    cell_jobs, results, slowest = _aoi21(_b1_delays(B1_STATES))
    with pytest.raises(model.MeasureError, match=message):
        model.build_least(CELL, [job for job in cell_jobs if not gone(job)], results,
                          "build/char/test", slowest)


def test_a_listed_run_without_figures_fails():
    cell_jobs, results, slowest = _aoi21(_b1_delays(B1_STATES))
    key = next(job.key for job in cell_jobs if isinstance(job, JoinedArcJob))
    del results[key]
    with pytest.raises(model.MeasureError, match=f"{key}: no figures"):
        model.build_least(CELL, cell_jobs, results, "build/char/test", slowest)


def test_a_joined_run_that_has_not_settled_fails():
    cell_jobs, results, slowest = _aoi21(_b1_delays(B1_STATES))
    key = next(job.key for job in cell_jobs if isinstance(job, JoinedArcJob))
    results[key]["v2"] = 1.2
    with pytest.raises(model.MeasureError, match=f"{re.escape(key)}/deck.sp: .*not settled"):
        model.build_least(CELL, cell_jobs, results, "build/char/test", slowest)


def test_main_model_fails_without_a_side_state():
    cell_jobs, results, _ = _aoi21(_b1_delays(B1_STATES), joined=False)
    kept = [job for job in cell_jobs
            if not (isinstance(job, ArcJob) and job.arc.pin == "B1" and _side(job) == "A10A21")]
    with pytest.raises(model.MeasureError, match="no runs of B1->Y at A1=0&A2=1"):
        model.build(CELL, kept, results, "build/char/test")


# both Liberties from one characterisation

def _latch_model():
    rows, cols = len(latch.CLOCK_SLEWS_NS), len(grid.LOADS_PF)
    keys = [(out, edge) for out in ("Q", "QB") for edge in ("rise", "fall")]
    delay = {key: [[0.3 + 0.01 * k + 0.001 * i + 0.1 * j for j in range(cols)]
                   for i in range(rows)] for k, key in enumerate(keys)}
    transition = {key: [[0.1 + 0.01 * k] * cols for _ in range(rows)]
                  for k, key in enumerate(keys)}
    power = {key: [[0.2] * cols for _ in range(rows)] for key in keys}
    constraint = {(kind, sense): [[(-0.14 if kind == "setup" else 0.3) + 0.001 * (3 * i + j)
                                   for j in range(3)] for i in range(3)]
                  for kind in ("setup", "hold") for sense in ("rise", "fall")}
    return latch.LatchModel(TYP, delay, transition, power,
                            {"rise": [0.27] * rows, "fall": [0.15] * rows}, constraint,
                            {key: [row[:] for row in table] for key, table in constraint.items()},
                            {}, {"high": 0.11, "low": 0.4}, 0.35,
                            {"CLK": (0.0086, 0.0069), "D": (0.0046, 0.0038),
                             "DB": (0.0045, 0.0039)}, [((0, 0, 0), 4.0), ((1, 1, 1), 4.5)])


CELLS = ["hvinv_x1", CELL, "hvtap", "hvfill", latch.CELL]
HOLD_RAISE_NS = 0.02


@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    """libraries() on synthetic figures: no ngspice, and a block window that raises a hold."""
    def run_all(all_jobs, netlists, folder, count=None):
        return _results(all_jobs, _b1_delays(B1_STATES))

    def block_window(models, corners, texts, windows):
        for model_ in models:
            if not model_.raised:
                latch.raise_constraint(model_, "hold", "fall", HOLD_RAISE_NS)

    monkeypatch.setattr(pool, "run_all", run_all)
    monkeypatch.setattr(pool, "check_ports", lambda *args: None)
    monkeypatch.setattr(lib, "characterise_latch", lambda *args: [_latch_model()])
    monkeypatch.setattr(lib, "block_window", block_window)
    monkeypatch.setenv("SWALE_JOBS", "1")

    def libraries(least_delays):
        return lib.libraries(CELLS, [TYP], "netlists", ROOT / "lef", tmp_path / "char",
                             "figures.txt", least_delays)
    return libraries


def _groups(text):
    library = liberty.parse(text)
    return library, [g for g in library.groups if g.kind != "cell"], \
        [g.args[0] for g in library.find("cell")]


def test_min_liberty_has_the_header_and_cells_of_the_main_one(fake_runs):
    texts, least_texts, count, joined = fake_runs(True)
    plain, none, fewer, no_ratios = fake_runs(False)
    assert none is None and no_ratios is None and plain == texts
    assert count == fewer + len(joined_job_list(CELL, TYP))

    main, main_header, main_cells = _groups(texts[TYP.name])
    least, least_header, least_cells = _groups(least_texts[TYP.name])
    assert main.args == ["swale_hv_typ_3p30V_25C"] and least.args == ["swale_hv_typ_3p30V_25C_min"]
    assert least.attributes == main.attributes
    assert least_header == main_header
    assert least_cells == main_cells == CELLS
    assert least_texts[TYP.name].startswith("/* swale_hv_typ_3p30V_25C_min: least delays")


def test_without_the_latch_the_latch_run_is_that_of_swale_char(fake_runs, tmp_path):
    others = [cell for cell in CELLS if cell != latch.CELL]
    plain = char.libraries(others, [TYP], "netlists", ROOT / "lef", tmp_path / "char", True)
    assert lib.libraries(others, [TYP], "netlists", ROOT / "lef", tmp_path / "char", None,
                         True) == plain
    assert "constraint_3x3" not in plain[0][TYP.name]
    assert "constraint_3x3" in fake_runs(True)[0][TYP.name]


def _pin_figures(cell):
    return {pin.args[0]: {key: value for key, value in pin.attributes.items()}
            for pin in cell.find("pin")}


def test_min_liberty_keeps_constraints_capacitance_power_and_leakage(fake_runs):
    texts, least_texts, _, _ = fake_runs(True)
    main = liberty.parse(texts[TYP.name])
    least = liberty.parse(least_texts[TYP.name])

    # the latch whole, with the hold that the block's window raised
    assert least.one("cell", latch.CELL) == main.one("cell", latch.CELL)
    hold = [t for t in least.one("cell", latch.CELL).one("pin", "D").find("timing")
            if t.attributes["timing_type"] == "hold_rising"]
    raised = _latch_model().constraint[("hold", "fall")][1][1] + HOLD_RAISE_NS
    assert liberty.table(hold[0].one("fall_constraint"))[1][1] == approx(raised, rel=1e-5)

    for name in ("hvinv_x1", CELL, "hvtap", "hvfill"):
        fast, slow = least.one("cell", name), main.one("cell", name)
        assert fast.attributes == slow.attributes
        assert fast.find("leakage_power") == slow.find("leakage_power")
        assert _pin_figures(fast) == _pin_figures(slow)
        for pin in slow.find("pin"):
            assert fast.one("pin", pin.args[0]).find("internal_power") == \
                pin.find("internal_power")

    # the conditional arcs as measured, the default arc of B1 faster
    fast_y = least.one("cell", CELL).one("pin", "Y")
    slow_y = main.one("cell", CELL).one("pin", "Y")
    for fast, slow in zip(fast_y.find("timing"), slow_y.find("timing")):
        assert fast.attributes == slow.attributes
        if "when" in slow.attributes:
            assert fast == slow
    default = [t for t in fast_y.find("timing")
               if t.attributes["related_pin"] == "B1" and "when" not in t.attributes]
    assert liberty.table(default[0].one("cell_fall"))[6][0] == approx(0.070)


def test_min_out_needs_corner_with_several_corners(tmp_path, capsys):
    status = char.main(["--corner", "typ_3p30V_25C", "--corner", "slow_3p00V_125C",
                        "--out", str(tmp_path / "{corner}.lib"),
                        "--min-out", str(tmp_path / "min.lib"), "hvinv_x1"])
    assert status == 1 and "--min-out must hold {corner}" in capsys.readouterr().err


def test_min_out_must_not_be_the_main_liberty(tmp_path, capsys):
    status = char.main(["--corner", "typ_3p30V_25C", "--out", str(tmp_path / "a.lib"),
                        "--min-out", str(tmp_path / "." / "a.lib"), "hvinv_x1"])
    assert status == 1 and "same file" in capsys.readouterr().err


def test_a_failed_run_leaves_no_min_liberty(tmp_path, capsys):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "hvinv_x1.spice").write_text((ROOT / "tests/cases/hvinv_x1_no_output.spice")
                                             .read_text())
    stale = tmp_path / "typ_min.lib"
    stale.write_text("stale Liberty of an earlier run\n")
    status = char.main(["--corner", "typ_3p30V_25C", "--out", str(tmp_path / "typ.lib"),
                        "--min-out", str(stale), "--netlists", str(netlists),
                        "--lef-dir", str(ROOT / "lef"), "--work", str(tmp_path / "char"),
                        "hvinv_x1"])
    assert status == 1 and not stale.exists()
    assert "expected A Y VDD VSS" in capsys.readouterr().err


# delays of the joined pins, for a block that joins them

def test_joined_tables_hold_the_joined_runs():
    def delay(job):
        if isinstance(job, JoinedArcJob):
            return (120 + job.slew_index) * 1e-12
        return 100e-12

    cell_jobs, results, _ = _aoi21(delay)
    rows = model.joined_tables(CELL, cell_jobs, results, "build/char/test")
    assert [(pins, output, name) for pins, output, name, _ in rows] == [
        (("A1", "A2"), "Y", "cell_rise"), (("A1", "A2"), "Y", "cell_fall")]
    fall = rows[1][3]
    assert fall[3][2] == approx(0.123)
    assert rows[0][3][3][2] == approx(2 * 0.123)


def test_joined_tables_without_joined_runs_fail():
    cell_jobs, results, _ = _aoi21(lambda job: 100e-12, joined=False)
    with pytest.raises(model.MeasureError, match="no runs of"):
        model.joined_tables(CELL, cell_jobs, results, "build/char/test")


def test_joined_text_reads_back_as_liberty_tables():
    table = [[0.1 + 0.01 * i + 0.001 * j for j in range(7)] for i in range(7)]
    text = liberty.joined("typ_3p30V_25C", [(CELL, ("A1", "A2"), "Y", "cell_rise", table),
                                            (CELL, ("A1", "A2"), "Y", "cell_fall", table)])
    group = liberty.parse(text)
    assert (group.kind, group.args) == ("joined_delays", ["typ_3p30V_25C"])
    cell = group.one("cell", CELL)
    assert cell.attributes["pins"] == "A1 A2" and cell.attributes["output"] == "Y"
    assert liberty.table(cell.one("cell_fall")) == [[approx(v) for v in row] for row in table]
    assert len(cell.find("cell_rise")) == 1


def test_joined_out_needs_min_out(capsys):
    assert char.main(["--corner", TYP.name, "--out", "/tmp/nothing/x.lib",
                      "--joined-out", "/tmp/nothing/x.txt", "hvinv_x1"]) == 1
    assert "--joined-out needs --min-out" in capsys.readouterr().err
