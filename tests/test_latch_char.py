import subprocess
import threading
from pathlib import Path

import numpy as np
import pytest

from swale import verilog
from swale.char import __main__ as char
from swale.char import grid, liberty, spice
from swale.char.corner import Corner
from swale.dptpl import __main__ as dptpl
from swale.dptpl import arrangement, bench, latch, lib
from swale.dptpl.waves import Waves

ROOT = Path(__file__).resolve().parents[1]
TYP = Corner("typ_3p30V_25C", "tt", 3.3, 25)
SETTLED = (0.366, 0.385)


def approx(expected, rel=1e-6, abs=1e-20):
    return pytest.approx(expected, rel=rel, abs=abs)


# synthetic push-out curves

class Curve:
    """CLK->Q against data offset: settled far from the cliff, growing towards it, and no
    capture beyond it. cliff is the last stored offset; a hold curve mirrors it."""

    def __init__(self, cliff, kind="setup", scale=0.02):
        self.cliff, self.kind, self.scale = cliff, kind, scale

    def capture(self, offset):
        distance = self.cliff - offset if self.kind == "setup" else offset - self.cliff
        if distance < 0:
            return latch.Capture(held=False)
        growth = 0.5 * np.exp(-distance / self.scale)
        return latch.Capture(SETTLED[0] * (1 + growth), SETTLED[1] * (1 + growth), 0.1, 0.1, True)

    def ten_percent(self):
        """Offset at which the growth is exactly GROWTH."""
        distance = -self.scale * np.log(latch.GROWTH / 0.5)
        return self.cliff - distance if self.kind == "setup" else self.cliff + distance


class FakeRunner(latch.Runner):
    def __init__(self, curve):
        super().__init__(TYP, Path("none.spice"), Path("fake"), threading.Semaphore(1))
        self.curve = curve
        self.offsets = []
        for value in (True, False):
            for slew in latch.CONSTRAINT_CLOCK_NS:
                self._settled[(value, slew)] = SETTLED

    def setup_run(self, value, clock_slew, data_slew, offset, tag, load=None):
        self.offsets.append(offset)
        return self.curve.capture(offset)

    hold_run = setup_run


def _search(curve, kind="setup", start=None):
    runner = FakeRunner(curve)
    return latch.search_entry(runner, latch.Entry(kind, "rise", 0, 0), start), runner


def test_negative_setup_found_after_the_clock_edge():
    curve = Curve(0.22)
    offset, runner = _search(curve)
    step = (latch.WINDOW_NS[1] - latch.WINDOW_NS[0]) / 2 ** latch.FIRST_STEPS
    assert curve.ten_percent() - step <= offset <= curve.ten_percent()
    assert len(runner.offsets) == latch.FIRST_STEPS + 2
    assert latch.liberty_setup(offset, SETTLED) == approx(-offset + 0.1 * 0.385)
    assert latch.liberty_setup(offset, SETTLED) < 0


def test_positive_setup_found_before_the_clock_edge():
    curve = Curve(-0.05)
    offset, _ = _search(curve)
    assert offset == pytest.approx(curve.ten_percent(), abs=0.001)
    assert latch.liberty_setup(offset, SETTLED) > 0


@pytest.mark.parametrize("cliff", [1.5, -1.5])
def test_no_ten_percent_point_in_the_window_fails(cliff):
    with pytest.raises(latch.SearchError, match="at both ends"):
        _search(Curve(cliff))


def test_hold_search_takes_the_earliest_passing_change():
    curve = Curve(0.26, kind="hold")
    offset, _ = _search(curve, "hold")
    assert curve.ten_percent() <= offset <= curve.ten_percent() + 0.001


def test_search_the_wrong_way_round_fails():
    with pytest.raises(latch.SearchError, match="not the high"):
        _search(Curve(0.2, kind="setup"), "hold")


def test_neighbour_start_takes_its_steps_inside_its_window():
    curve = Curve(0.22)
    offset, runner = _search(curve, start=curve.ten_percent() + 0.05)
    assert offset == pytest.approx(curve.ten_percent(), abs=0.2 / 2 ** latch.NEIGHBOUR_STEPS)
    assert len(runner.offsets) == latch.NEIGHBOUR_STEPS + 2
    assert max(runner.offsets) - min(runner.offsets) == pytest.approx(2 * latch.NEIGHBOUR_NS)


def test_neighbour_start_too_far_fails():
    curve = Curve(0.22)
    with pytest.raises(latch.SearchError):
        _search(curve, start=curve.ten_percent() + 0.15)


def test_log_search_of_a_slew_limit():
    found = latch.bisect(lambda slew: slew <= 0.33, 0.03, 2.56, 8, True, scale="log")
    assert 0.33 / (2.56 / 0.03) ** (1 / 256) <= found <= 0.33


@pytest.mark.parametrize("low, high", [(0.5, 0.5), (0.6, 0.5)])
def test_empty_window_fails(low, high):
    with pytest.raises(latch.SearchError, match="empty"):
        latch.bisect(lambda x: True, low, high, 4, True)


def test_entries_come_after_their_neighbours():
    seen = set()
    for entry in latch.entries():
        assert entry.neighbour is None or entry.neighbour in seen
        seen.add(entry)
    assert len(seen) == 4 * 9


# growth and capture

@pytest.mark.parametrize("delays", [(0.41, 0.385), (0.366, 0.43)])
def test_growth_of_either_output_counts(delays):
    assert latch.grown(latch.Capture(*delays, 0.1, 0.1, True), SETTLED)


def test_growth_just_inside_passes():
    assert not latch.grown(latch.Capture(0.366 * 1.0999, 0.385 * 1.0999, 0.1, 0.1, True),
                           SETTLED)


@pytest.mark.parametrize("values, least, worst", [([0.3, 0.2], 0.2, 0.3), ([0.2, 0.3], 0.2, 0.3)])
def test_least_and_worst_in_either_order(values, least, worst):
    assert latch.least(values) == least and latch.worst(values) == worst


@pytest.mark.parametrize("settled", [(0.366, 0.385), (0.385, 0.366)])
def test_setup_adds_the_growth_of_the_slower_output(settled):
    assert latch.liberty_setup(0.2, settled) == approx(-0.2 + 0.0385)


def _waves(q, qb, time=None):
    time = np.linspace(0, 4, 401) if time is None else time
    clock = np.where(time < 1.0, 0.0, 3.3)
    return Waves(time, {"clk": clock, "q": q(time), "qb": qb(time)})


def _ramp(start, rising):
    def shape(time):
        values = np.clip((time - start) / 0.2, 0, 1) * 3.3
        return values if rising else 3.3 - values
    return shape


def test_capture_reads_delay_and_slew():
    block = _waves(_ramp(1.3, True), _ramp(1.35, False))
    result = latch.capture(block, 1.0, True, 4.0, 3.3)
    assert result.held
    assert result.q_delay == pytest.approx(0.4 - 0.005, abs=0.011)
    assert result.q_slew == pytest.approx(0.12, abs=0.011)


def test_capture_with_a_glitch_is_not_held():
    def glitch(time):
        values = _ramp(1.3, True)(time)
        values[(time > 2.5) & (time < 2.6)] = 2.0
        return values
    assert not latch.capture(_waves(glitch, _ramp(1.35, False)), 1.0, True, 4.0, 3.3).held


def test_capture_of_nothing_is_not_held():
    block = _waves(lambda time: 0 * time, lambda time: 0 * time + 3.3)
    result = latch.capture(block, 1.0, True, 4.0, 3.3)
    assert not result.held and result.q_delay is None


def test_capture_without_a_clock_edge_fails():
    block = _waves(_ramp(1.3, True), _ramp(1.35, False))
    block.columns["clk"] = 0 * block.time
    with pytest.raises(latch.LatchError, match="no rising clock edge"):
        latch.capture(block, 1.0, True, 4.0, 3.3)


# stimulus

def test_data_pair_crosses_together():
    run = latch.Run(((1.0, True),), ((2.0, True),), 0.03, 0.06, 0.025, 4.0)
    text = latch.deck(run, TYP, Path("x.spice"), Path("/kit"))
    ramp = 0.06 / 0.6
    assert f"vd d 0 pwl(0n 0 {2 - ramp / 2:.6g}n 0 {2 + ramp / 2:.6g}n 3.3)" in text
    assert f"vdb db 0 pwl(0n 3.3 {2 - ramp / 2:.6g}n 3.3 {2 + ramp / 2:.6g}n 0)" in text


@pytest.mark.parametrize("edges, message", [(((1.0, True), (1.02, False)), "overlaps"),
                                            (((1.0, False),), "does not change")])
def test_bad_stimulus_fails(edges, message):
    run = latch.Run(edges, (), 0.16, 0.06, 0.025, 4.0)
    with pytest.raises(latch.LatchError, match=message):
        latch.deck(run, TYP, Path("x.spice"), Path("/kit"))


# one real run of the schematic

def test_runner_writes_its_run_into_the_tag_folder(tmp_path, monkeypatch):
    netlist = tmp_path / "hvdptpl_x1.spice"
    netlist.write_text(bench.schematic_netlist(bench.ROOT / "cells/hvdptpl_x1.cdl",
                                               bench.WIRE_INTERNAL))
    calls = []
    real_run = subprocess.run

    def recorded(args, **options):
        calls.append((args, options))
        return real_run(args, **options)

    monkeypatch.setattr(spice.subprocess, "run", recorded)
    runner = latch.Runner(TYP, netlist, tmp_path / "runs", threading.Semaphore(1))
    line = latch.Timeline(0.03)
    clock, edge = line.clock()
    run = latch.Run(clock, ((edge - 1.2, True),), 0.03, 0.03, latch.CONSTRAINT_LOAD_PF, line.stop)
    block = runner.simulate(run, "settled/rise")

    # files of the run
    folder = tmp_path / "runs/settled/rise"
    written = [path for path in (tmp_path / "runs").rglob("*") if path.is_file()]
    assert sorted(written) == [folder / name for name in (".spiceinit", "deck.log", "deck.sp",
                                                          "run.dat")]
    assert runner.count == 1

    # one ngspice on one thread, with the kit named
    (args, options), = calls
    assert args == [spice.find_ngspice(), "-b", "deck.sp"]
    assert Path(options["cwd"]) == folder
    assert options["env"]["PDK"] == "ihp-sg13g2"
    assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()
    deck = (folder / "deck.sp").read_text().splitlines()
    assert deck[0] == "* hvdptpl_x1 latch run at typ_3p30V_25C"
    assert f".include {netlist.resolve()}" in deck

    # waves in ns, and the data stored in time
    assert tuple(block.columns) == latch.COLUMNS
    assert block.time[0] == 0 and block.time[-1] == pytest.approx(line.stop)
    result = latch.capture(block, edge, True, line.stop, TYP.vdd)
    assert result.held
    assert 0.1 < result.q_delay < 1.0 and 0.1 < result.qb_delay < 1.0
    assert block.at("q", line.stop) == pytest.approx(TYP.vdd, abs=0.05)
    assert block.at("qb", line.stop) == pytest.approx(0.0, abs=0.05)


# the whole cell with synthetic figures

WINDOWS_NS = (3.1, 3.4, 2.9, 1.7)
STATES = [(clock, data, stored) for clock in (False, True) for data in (False, True)
          for stored in (False, True)]


def _leak(clock, data, stored):
    """Synthetic leakage, W: large, so that its share of each window shows in the power."""
    return (1 + clock + 2 * data + 4 * stored) * 1e-6


def _energies(i, j):
    """Synthetic energies, J, of storing 1, storing 0, the idle edge and the clock fall."""
    base = 1e-12 + grid.LOADS_PF[j] * 1e-12 * TYP.vdd ** 2
    return (base + (0.8 + 0.03 * i + 0.002 * j) * 1e-12,
            base + (0.5 + 0.01 * i + 0.004 * j) * 1e-12,
            (0.3 + 0.02 * i) * 1e-12,
            (0.2 + 0.01 * i) * 1e-12)


class ArcRunner(FakeRunner):
    def __init__(self):
        super().__init__(None)

    def settle(self, value, clock_slew):
        return self._settled[(value, clock_slew)]


def _fake_cell(monkeypatch):
    def arc_point(runner, i, j):
        rise = latch.Capture(0.3 + i, 0.31 + i, 0.1, 0.11, True)
        fall = latch.Capture(0.32 + i, 0.33 + i, 0.12, 0.13, True)
        return latch.ArcPoint(rise, fall, *_energies(i, j), WINDOWS_NS, (2.8e-14, 2.3e-14))

    monkeypatch.setattr(latch, "arc_point", arc_point)
    monkeypatch.setattr(latch, "search_entry",
                        lambda runner, entry, start=None: -0.1 if entry.kind == "setup" else 0.2)
    monkeypatch.setattr(latch, "min_width", lambda runner, phase: 0.2)
    monkeypatch.setattr(latch, "max_clock_slew", lambda runner: 0.33)
    monkeypatch.setattr(latch, "data_capacitance",
                        lambda runner: {"D": (0.0046, 0.0038), "DB": (0.0045, 0.0039)})
    monkeypatch.setattr(latch, "leakage", lambda runner, *state: _leak(*state))


def test_characterise_takes_leakage_load_and_idle_edge_out_of_the_power(monkeypatch):
    _fake_cell(monkeypatch)
    model = latch.characterise(ArcRunner(), threads=4)

    mean_leak = sum(_leak(*state) for state in STATES) / len(STATES)
    assert mean_leak == approx(4.5e-6)
    for i in range(len(latch.CLOCK_SLEWS_NS)):
        for j, load in enumerate(grid.LOADS_PF):
            rise, fall, idle, _ = _energies(i, j)
            idle -= mean_leak * WINDOWS_NS[2] * 1e-9
            charge = load * 1e-12 * TYP.vdd ** 2
            one = (rise - mean_leak * WINDOWS_NS[0] * 1e-9 - charge - idle) / 2 * 1e12
            zero = (fall - mean_leak * WINDOWS_NS[1] * 1e-9 - charge - idle) / 2 * 1e12
            assert model.power[("Q", "rise")][i][j] == approx(one, rel=1e-9)
            assert model.power[("QB", "fall")][i][j] == approx(one, rel=1e-9)
            assert model.power[("Q", "fall")][i][j] == approx(zero, rel=1e-9)
            assert model.power[("QB", "rise")][i][j] == approx(zero, rel=1e-9)
            assert model.delay[("Q", "rise")][i][j] == approx(0.3 + i)
            assert model.delay[("QB", "rise")][i][j] == approx(0.33 + i)


# Liberty and Verilog of the latch

def _model():
    rows, cols = len(latch.CLOCK_SLEWS_NS), len(grid.LOADS_PF)
    delay, transition, power = {}, {}, {}
    for k, key in enumerate((("Q", "rise"), ("Q", "fall"), ("QB", "rise"), ("QB", "fall"))):
        delay[key] = [[0.3 + 0.01 * k + 0.001 * i + j for j in range(cols)] for i in range(rows)]
        transition[key] = [[0.1 + 0.01 * k for _ in range(cols)] for _ in range(rows)]
        power[key] = [[0.2 for _ in range(cols)] for _ in range(rows)]
    constraint = {}
    for k, key in enumerate((("setup", "rise"), ("setup", "fall"), ("hold", "rise"),
                             ("hold", "fall"))):
        base = -0.14 if key[0] == "setup" else 0.3
        constraint[key] = [[base + 0.01 * k + 0.001 * (3 * i + j) for j in range(3)]
                           for i in range(3)]
    return latch.LatchModel(TYP, delay, transition, power, {"rise": [0.27] * rows,
                            "fall": [0.15] * rows}, constraint, constraint, {},
                            {"high": 0.11, "low": 0.4}, 0.35,
                            {"CLK": (0.0086, 0.0069), "D": (0.0046, 0.0038),
                             "DB": (0.0045, 0.0039)}, [((0, 0, 0), 4.0), ((1, 1, 1), 4.5)])


def _library():
    text = liberty.render(TYP, "swale_hv_test", [lib.entry(_model(), 0.33, 72.576)],
                          templates=lib.templates())
    return liberty.parse(text)


def test_latch_liberty_reads_back():
    cell = _library().one("cell", "hvdptpl_x1")
    ff = cell.one("ff", "IQ", "IQN")
    assert ff.attributes == {"clocked_on": "CLK", "next_state": "D"}
    clock = cell.one("pin", "CLK")
    assert float(clock.attributes["max_transition"]) == 0.33
    assert float(clock.attributes["min_pulse_width_high"]) == 0.11
    assert float(clock.attributes["capacitance"]) == 0.0086
    assert cell.one("pin", "QB").attributes["function"] == "IQN"
    assert float(cell.attributes["cell_leakage_power"]) == 4.25


def _constraint(cell, pin, kind, edge):
    timing, = [t for t in cell.one("pin", pin).find("timing")
               if t.attributes["timing_type"] == f"{kind}_rising"]
    return liberty.table(timing.one(f"{edge}_constraint"))


def test_db_rising_is_constrained_as_d_falling():
    cell = _library().one("cell", "hvdptpl_x1")
    model = _model()
    flat = lambda rows: [value for row in rows for value in row]
    for kind in ("setup", "hold"):
        rise, fall = (flat(model.constraint[(kind, edge)]) for edge in ("rise", "fall"))
        assert flat(_constraint(cell, "D", kind, "rise")) == approx(rise)
        assert flat(_constraint(cell, "DB", kind, "rise")) == approx(fall)
        assert flat(_constraint(cell, "DB", kind, "fall")) == approx(rise)


def test_latch_specify_from_the_liberty():
    lines = verilog.clocked_specify("hvdptpl_x1", _library().one("cell", "hvdptpl_x1"))
    i, j = grid.SPECIFY_POINT
    assert f"    (posedge CLK => (Q : D)) = ({0.3 + 0.001 * i + j:.3f}, {0.31 + 0.001 * i + j:.3f});" in lines
    assert "    $setuphold (posedge CLK, negedge DB, -0.136, 0.324);" in lines
    assert "    $setuphold (posedge CLK, posedge DB, -0.126, 0.334);" in lines
    assert "    $width (negedge CLK, 0.400);" in lines


def test_latch_specify_without_a_pulse_width_fails():
    cell = _library().one("cell", "hvdptpl_x1")
    del cell.one("pin", "CLK").attributes["min_pulse_width_low"]
    with pytest.raises(verilog.VerilogError, match="min_pulse_width_low"):
        verilog.clocked_specify("hvdptpl_x1", cell)


# planted fault of the latch's Liberty

def _hold_fault():
    import importlib.util
    path = Path(__file__).resolve().parent / "faults/hold_halved.py"
    spec = importlib.util.spec_from_file_location("hold_halved", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_hold_fault_patch_matches_the_committed_liberty():
    fault = _hold_fault()
    assert fault.PATCH.read_text() == fault.patch_text()
    assert fault.PATCH.read_text().startswith("deliberate test bug")


def test_hold_fault_halves_exactly_the_hold_rows():
    fault = _hold_fault()
    lines = fault.patch_text().splitlines()
    removed = [line[1:] for line in lines if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in lines if line.startswith("+") and not line.startswith("+++")]
    assert len(removed) == len(added) == 12
    for old, new in zip(removed, added):
        before = [float(word) for word in old.strip().strip('",\\ ').split(",")]
        after = [float(word) for word in new.strip().strip('",\\ ').split(",")]
        assert after == approx([value / 2 for value in before], rel=1e-5)


# the block's window raises the Liberty, never lowers it

def _inverter_cell():
    slews = ", ".join(f"{value:g}" for value in grid.SLEWS_NS)
    loads = ", ".join(f"{value:g}" for value in grid.LOADS_PF)

    def table(name, base):
        row = ", ".join(f"{base + 2 * load:g}" for load in grid.LOADS_PF)
        rows = ", ".join([f'"{row}"'] * len(grid.SLEWS_NS))
        return f'{name} (t) {{ index_1 ("{slews}"); index_2 ("{loads}"); values ({rows}); }}'
    return ('  cell (hvinv_x1) { pin (A) { capacitance : 0.003; } '
            'pin (Y) { timing () { related_pin : "A"; '
            + table("cell_rise", 0.03) + " " + table("cell_fall", 0.02) + " } } }\n")


def _texts(model):
    text = liberty.render(TYP, "swale_hv_test", [lib.entry(model, 0.33, 72.576)],
                          templates=lib.templates())
    at = text.index("  cell (hvdptpl_x1)")
    return {TYP.name: text[:at] + _inverter_cell() + text[at:]}


# a bench pin heavier than the Liberty's moves no hold
BENCH_PINS = "cpin_d_rise_ff = 50\ncpin_d_fall_ff = 50\n"


def _window(tmp_path, hold_fall):
    path = tmp_path / f"{TYP.name}.txt"
    path.write_text(f"setup_d_rise_ps = -200\nhold_d_rise_ps = 100\nsetup_d_fall_ps = -200\n"
                    f"hold_d_fall_ps = {hold_fall}\n{BENCH_PINS}")
    return str(tmp_path / "{corner}.txt")


def _enforced(texts):
    rows, _ = arrangement.check(liberty.parse(texts[TYP.name]), {
        "setup_d_rise_ps": -200, "hold_d_rise_ps": 100, "setup_d_fall_ps": -200,
        "hold_d_fall_ps": 0, "cpin_d_rise_ff": 50.0, "cpin_d_fall_ff": 50.0}, TYP.name)
    return {row.sense: row for row in rows}


def test_block_window_raises_the_short_constraint_by_its_shortfall(tmp_path):
    model = _model()
    before = _enforced(_texts(model))["fall"].hold
    lib.block_window([model], [TYP], _texts(model), _window(tmp_path, before + 20))
    assert model.raised == {("hold", "fall"): approx((20 + lib.RAISE_MARGIN_PS) * 1e-3)}
    after = _enforced(_texts(model))
    assert after["fall"].hold == approx(before + 20 + lib.RAISE_MARGIN_PS, rel=1e-5)
    assert after["rise"].hold == approx(_enforced(_texts(_model()))["rise"].hold)
    assert "hold of fall data raised by 20.1 ps" in _texts(model)[TYP.name]


def test_block_window_leaves_a_sufficient_constraint(tmp_path):
    model = _model()
    before = _enforced(_texts(model))["fall"].hold
    lib.block_window([model], [TYP], _texts(model), _window(tmp_path, before - 1))
    assert model.raised == {}


def test_block_window_without_its_figures_fails(tmp_path):
    with pytest.raises(lib.CharError, match="no hold_d_rise_ps"):
        (tmp_path / f"{TYP.name}.txt").write_text("setup_d_rise_ps = -200\n")
        lib.block_window([_model()], [TYP], _texts(_model()), str(tmp_path / "{corner}.txt"))


def test_block_window_off_the_inverter_table_fails(tmp_path):
    model = _model()
    model.capacitance["DB"] = (0.0045, 0.3)
    with pytest.raises(lib.CharError, match="the block's window at typ_3p30V_25C: hvinv_x1 "
                                            "cell_fall index_2: 0.3 is outside"):
        lib.block_window([model], [TYP], _texts(model), _window(tmp_path, 0))


def test_constraint_is_never_lowered():
    with pytest.raises(latch.LatchError, match="only be raised"):
        latch.raise_constraint(_model(), "hold", "fall", -0.001)


@pytest.mark.parametrize("extra, message", [([], "--window"),
                                            (["--window", "figures.txt"], "hvinv_x1 must be")])
def test_latch_without_its_block_window_stops_before_any_run(tmp_path, capsys, extra, message):
    status = dptpl.main(["lib", "--corner", "typ_3p30V_25C", "--out", str(tmp_path / "out.lib"),
                         "--work", str(tmp_path / "char"), *extra, "hvdptpl_x1"])
    assert status == 1 and not (tmp_path / "char").exists()
    assert message in capsys.readouterr().err


def test_swale_char_leaves_the_latch_to_its_own_characteriser(tmp_path, capsys):
    status = char.main(["--corner", "typ_3p30V_25C", "--out", str(tmp_path / "out.lib"),
                        "--work", str(tmp_path / "char"), "hvinv_x1", "hvdptpl_x1"])
    assert status == 1 and not (tmp_path / "char").exists()
    assert "hvdptpl_x1 has no logic function to characterise" in capsys.readouterr().err


def test_latch_run_takes_the_refusals_of_swale_char(tmp_path, capsys):
    status = dptpl.main(["lib", "--corner", "typ_3p30V_25C", "--out", str(tmp_path / "out.lib"),
                         "--joined-out", str(tmp_path / "joined.txt"), "--window", "figures.txt",
                         "hvinv_x1", "hvdptpl_x1"])
    assert status == 1 and "--joined-out needs --min-out" in capsys.readouterr().err


def test_latch_error_stops_the_latch_run(tmp_path, capsys, monkeypatch):
    def fail(*args):
        raise latch.LatchError("runs/settled/rise_c0.03: data settled for 1.2 ns is not stored")

    monkeypatch.setattr(lib.char, "characterise_corners", lambda *args: ({}, None, None, 0))
    monkeypatch.setattr(lib, "characterise_latch", fail)
    out = tmp_path / "out.lib"
    out.write_text("stale Liberty of an earlier run\n")
    status = dptpl.main(["lib", "--corner", "typ_3p30V_25C", "--out", str(out),
                         "--lef-dir", str(ROOT / "lef"), "--window", "figures.txt",
                         "hvinv_x1", "hvdptpl_x1"])
    assert status == 1 and not out.exists()
    assert "make lib stopped: runs/settled/rise_c0.03: data settled" in capsys.readouterr().err


def test_several_corners_need_a_file_each(tmp_path, capsys):
    status = char.main(["--corner", "typ_3p30V_25C", "--corner", "slow_3p00V_125C",
                        "--out", str(tmp_path / "out.lib"), "hvinv_x1"])
    assert status == 1 and "{corner}" in capsys.readouterr().err


class _Limit:
    def __init__(self, slew):
        self.max_clock_slew = slew


@pytest.mark.parametrize("slews, written", [
    ((0.7459, 1.0742), 0.64),
    ((1.0742, 0.7459), 0.64),
    ((0.6055, 0.857), 0.6055),
    ((0.857, 0.6055), 0.6055),
    ((0.6401, 0.9), 0.64),
    ((0.6399, 0.9), 0.6399),
])
def test_clock_limit_is_the_least_corner_within_the_tables(slews, written):
    assert lib.clock_limit([_Limit(slew) for slew in slews]) == pytest.approx(written)
