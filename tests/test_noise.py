"""The noise report's measurement on synthetic supply currents, its budget, its pending rows and
its decks; the runs on extracted netlists are in tests/crosscheck/test_noise_*.py."""

from pathlib import Path

import numpy as np
import pytest

from swale import functions, noise
from swale.char.corner import Corner
from swale.dptpl import waves

STEP = noise.STEP_S
MA = 1e-3
NS = 1e-9
PS = 1e-12
TYP = Corner("typ_3p30V_25C", "tt", 3.3, 25.0)


def grid(stop=3 * NS):
    return np.round(np.arange(0.0, stop + STEP / 2, STEP) / STEP) * STEP


def ramp(time, start, stop, low, high):
    """low before start, high after stop, straight between."""
    return np.interp(time, [start, stop], [low, high])


def pulse(time, start, rise, top, fall, height, base=0.0):
    """A trapezoid: from base up to height over rise, flat for top, back over fall."""
    return np.interp(time, [start, start + rise, start + rise + top, start + rise + top + fall],
                     [base, height, height, base], left=base, right=base)


def test_triangle_slope_by_hand():
    t = grid()
    # 0 to 1 mA in 200 ps: 10% to 90% is 0.8 mA in 160 ps, 5 mA/ns
    i = pulse(t, 1 * NS, 200 * PS, 0, 400 * PS, 1 * MA)
    f = noise.edge_figures(t, i, 0.5 * NS, 2.5 * NS)
    assert f.peak == pytest.approx(1 * MA)
    assert f.peak_time == pytest.approx(1.2 * NS)
    assert f.didt == pytest.approx(5 * MA / NS, rel=1e-6)
    assert f.hump.low_time == pytest.approx(1.02 * NS)
    assert f.hump.high_time == pytest.approx(1.18 * NS)
    # area of the triangle: 1 mA x 600 ps / 2
    assert f.charge == pytest.approx(0.5 * 1 * MA * 600 * PS, rel=1e-6)


def test_step_at_the_ramp_corner_is_not_the_slope():
    t = grid()
    # a 0.05 mA step in one step at the corner, then switching current rising at 8 mA/ns
    corner = 1 * NS
    i = np.where(t >= corner, 0.05 * MA, 0.0) + pulse(t, corner + 20 * PS, 118.75 * PS, 0,
                                                      500 * PS, 0.95 * MA)
    f = noise.edge_figures(t, i, 0.5 * NS, 2.5 * NS, settled=1.0)
    step_slope = 0.05 * MA / STEP
    assert f.didt < step_slope / 5
    assert f.didt == pytest.approx(8 * MA / NS, rel=0.01)


def test_spike_at_the_ramp_corner_before_the_hump():
    t = grid()
    # a 0.3 mA spike at the corner that falls back, then a hump rising at 4 mA/ns to 1 mA
    spike = pulse(t, 1 * NS, 1 * PS, 0, 5 * PS, 0.3 * MA)
    i = spike + pulse(t, 1.05 * NS, 250 * PS, 0, 600 * PS, 1 * MA)
    f = noise.edge_figures(t, i, 0.5 * NS, 2.5 * NS)
    assert f.didt == pytest.approx(4 * MA / NS, rel=1e-6)
    assert f.hump.valley_time > 1.005 * NS


def test_two_humps_with_the_valley_above_ten_percent():
    t = grid()
    # first hump 0.5 mA, valley 0.3 mA (30% of the peak), second hump from 0.3 to 1.0 mA in
    # 175 ps (4 mA/ns); the plain 10% to 90% rule would start at the first hump
    first = pulse(t, 1 * NS, 100 * PS, 0, 100 * PS, 0.2 * MA)
    base = pulse(t, 1 * NS, 100 * PS, 600 * PS, 300 * PS, 0.3 * MA)
    second = pulse(t, 1.25 * NS, 175 * PS, 0, 300 * PS, 0.7 * MA)
    i = first + base + second
    f = noise.edge_figures(t, i, 0.5 * NS, 2.5 * NS)
    assert f.peak == pytest.approx(1.0 * MA)
    assert f.hump.valley == pytest.approx(0.3 * MA)
    assert f.didt == pytest.approx(4 * MA / NS, rel=1e-6)
    # the plain rule's 10% point, 0.1 mA, lies on the first hump's rise at 1.02 ns
    plain = 0.8 * MA / (f.hump.high_time - 1.02 * NS)
    assert plain == pytest.approx(2.065 * MA / NS, rel=1e-3)
    assert f.didt > 1.9 * plain


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_the_larger_of_two_pulses_is_taken(order):
    t = grid()
    small = (0.4 * MA, 100 * PS)    # 3.2 mA/ns
    large = (0.9 * MA, 300 * PS)    # 2.4 mA/ns
    first, second = (small, large) if order == "small first" else (large, small)
    i = (pulse(t, 0.8 * NS, first[1], 0, first[1], first[0])
         + pulse(t, 1.8 * NS, second[1], 0, second[1], second[0]))
    f = noise.edge_figures(t, i, 0.5 * NS, 2.8 * NS)
    assert f.peak == pytest.approx(0.9 * MA)
    assert f.didt == pytest.approx(0.9 * MA / (300 * PS), rel=1e-6)


def test_window_that_cuts_an_edge_fails():
    t = grid()
    i = pulse(t, 2 * NS, 200 * PS, 0, 600 * PS, 1 * MA)
    with pytest.raises(noise.NoiseError, match="cuts an edge"):
        noise.edge_figures(t, i, 0.5 * NS, 2.5 * NS)
    # a standing current of 0.990% of the peak at both ends, then of 1.010%
    hump = pulse(t, 1 * NS, 200 * PS, 0, 600 * PS, 1 * MA)
    noise.edge_figures(t, hump + 0.0100 * MA, 0.5 * NS, 2.5 * NS)
    with pytest.raises(noise.NoiseError, match="cuts an edge"):
        noise.edge_figures(t, hump + 0.0102 * MA, 0.5 * NS, 2.5 * NS)


def test_uneven_step_fails():
    t = grid()
    t = np.concatenate((t[:1500], t[1501:]))
    i = pulse(t, 1 * NS, 200 * PS, 0, 400 * PS, 1 * MA)
    with pytest.raises(noise.NoiseError, match="fixed step"):
        noise.edge_figures(t, i, 0.5 * NS, 2.5 * NS)


def test_window_outside_the_waveform_fails():
    t = grid()
    i = pulse(t, 1 * NS, 200 * PS, 0, 400 * PS, 1 * MA)
    with pytest.raises(noise.NoiseError, match="cover"):
        noise.edge_figures(t, i, 0.5 * NS, 3.5 * NS)
    with pytest.raises(noise.NoiseError, match="points"):
        noise.edge_figures(t, i, 4 * NS, 5 * NS)


def test_no_current_fails():
    t = grid()
    with pytest.raises(noise.NoiseError, match="not positive"):
        noise.edge_figures(t, np.zeros_like(t), 0.5 * NS, 2.5 * NS)
    with pytest.raises(noise.NoiseError, match="no hump"):
        noise.edge_figures(t, np.full_like(t, 1 * MA), 0.5 * NS, 2.5 * NS, settled=2.0)


def figures(peak_ma, didt_ma_ns):
    hump = noise.Hump(didt_ma_ns * MA / NS, 0.0, 0.0, 0.0, 1.0)
    return noise.Figures(peak_ma * MA, 0.0, 0.0, hump)


@pytest.mark.parametrize("factor,over", [(0.999, []), (1.0, []), (1.001, ["peak"])])
def test_peak_budget_just_under_and_over(factor, over):
    limit = noise.Budget(2.0 * MA, 40 * MA / NS)
    assert limit.over(figures(2.0 * factor, 10.0)) == over


@pytest.mark.parametrize("factor,over", [(0.999, []), (1.001, ["dI/dt"])])
def test_didt_budget_just_under_and_over(factor, over):
    limit = noise.Budget(2.0 * MA, 40 * MA / NS)
    assert limit.over(figures(1.0, 40.0 * factor)) == over


def test_margin_is_the_lesser_in_both_orders():
    limit = noise.Budget(2.0 * MA, 40 * MA / NS)
    assert limit.margin(figures(1.0, 30.0)) == pytest.approx(0.25)
    assert limit.margin(figures(1.5, 20.0)) == pytest.approx(0.25)
    assert limit.margin(figures(2.2, 10.0)) == pytest.approx(-0.1)


def row(cell, peak_ma, didt):
    return noise.Row(cell, "A fall, Y rise", "", figures(peak_ma, didt))


def test_misses_and_pending_rows(tmp_path):
    limit = noise.Budget(2.0 * MA, 40 * MA / NS)
    rows = [row("hvinv_x1", 0.2, 3.0), row("hvaoi21_x1", 2.1, 3.0), row("hvaoi21_x1", 0.1, 41.0)]
    found = noise.misses(rows, limit)
    assert list(found) == ["hvaoi21_x1"]
    assert [over for _, over in found["hvaoi21_x1"]] == [["peak"], ["dI/dt"]]
    assert "swale-noise:hvaoi21_x1" in noise.miss_lines(found)[0]
    pending = tmp_path / "pending"
    pending.write_text("# open items\nswale-noise:hvaoi21_x1  over the peak budget\n"
                       "part:other  something else\n")
    listed = noise.pending_rows(pending)
    assert listed == {"hvaoi21_x1"}
    assert noise.compare_pending(found, listed) == []
    # a miss with no row, and a row with no miss
    assert "has no row" in noise.compare_pending(found, set())[0]
    assert "within budget" in noise.compare_pending({}, listed)[0]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise.pending_rows(tmp_path / "pending")


def fake_run():
    edges = (noise.Edge("A rise, Y fall", 1 * NS), noise.Edge("A fall, Y rise", 2 * NS))
    return noise.Run("hvinv_x1/A", "hvinv_x1", "", ("src", "a", "y", "ivdut"), edges,
                     ((1.4 * NS, "y", 0),))


def write_wave(path, t, columns):
    lines = [" ".join(f"{v:.9e}" for v in (time, *values)) for time, *values in
             zip(t, *columns)]
    path.write_text("\n".join(lines) + "\n")


def test_read_run_from_a_waveform_file(tmp_path):
    t = grid(2.8 * NS)
    i = -(pulse(t, 1.0 * NS, 100 * PS, 0, 200 * PS, 0.1 * MA)
          + pulse(t, 2.0 * NS, 100 * PS, 0, 200 * PS, 0.3 * MA))
    zero = np.zeros_like(t)
    write_wave(tmp_path / "noise.dat", t, (zero, zero, zero, i))
    drive = noise.Drive(100 * PS, 25e-15, before=0.5 * NS, after=0.8 * NS)
    rows = noise.read_run(fake_run(), tmp_path, 3.3, drive)
    assert [r.figures.peak for r in rows] == pytest.approx([0.1 * MA, 0.3 * MA])


@pytest.mark.parametrize("text,error", [
    (None, waves.WaveError), ("", waves.WaveError),
    ("0 1 2\n", waves.WaveError), ("0 1 2 3 x\n1e-12 1 2 3 4\n", waves.WaveError)])
def test_missing_empty_or_garbled_waveform_fails(tmp_path, text, error):
    if text is not None:
        (tmp_path / "noise.dat").write_text(text)
    drive = noise.Drive(100 * PS, 25e-15)
    with pytest.raises(error):
        noise.read_run(fake_run(), tmp_path, 3.3, drive)


def test_wrong_output_level_fails(tmp_path):
    t = grid(2.8 * NS)
    i = -pulse(t, 1.0 * NS, 100 * PS, 0, 200 * PS, 0.1 * MA)
    zero = np.zeros_like(t)
    write_wave(tmp_path / "noise.dat", t, (zero, zero, np.full_like(t, 3.3), i))
    drive = noise.Drive(100 * PS, 25e-15, before=0.5 * NS, after=0.8 * NS)
    with pytest.raises(noise.NoiseError, match="expected low"):
        noise.read_run(fake_run(), tmp_path, 3.3, drive)


def test_peak_at_the_corner_is_marked():
    drive = noise.Drive(100 * PS, 25e-15)
    at = figures(0.1, 1.0)
    assert noise.at_corner(noise.Figures(at.peak, 0.951 * NS, 0.0, at.hump), 1 * NS, drive)
    assert not noise.at_corner(noise.Figures(at.peak, 1.09 * NS, 0.0, at.hump), 1 * NS, drive)


NETLIST = """.subckt hvinv_x1 A Y VDD VSS
.ends
.subckt hvaoi21_x1 A1 A2 B1 Y VDD VSS
.ends
.subckt hvdptpl_x1 CLK D DB Q QB VDD VSS
.ends
"""


@pytest.fixture
def netlists(tmp_path, monkeypatch):
    monkeypatch.setattr(noise.spice, "kit_root", lambda: Path("/kit"))
    for cell in ("hvinv_x1", "hvaoi21_x1", "hvdptpl_x1"):
        (tmp_path / f"{cell}.spice").write_text(NETLIST)
    return tmp_path


def test_decks_of_the_combinational_cells(netlists):
    drive = noise.Drive(100 * PS, 25e-15)
    found = noise.runs(["hvinv_x1", "hvaoi21_x1", "hvtap"], TYP, netlists, drive)
    assert len(found) == 1 + len(functions.arcs("hvaoi21_x1"))
    inverter = found[0].deck
    assert "xdrv src a vdrv 0 hvinv_x1" in inverter
    assert "xdut a y vdd 0 hvinv_x1" in inverter
    assert "cy y 0 2.5e-14" in inverter
    assert "tran 1e-12" in inverter and ".options interp" in inverter
    assert "pwl(0 3.3 9.5e-10 3.3 1.05e-09 0 7.95e-09 0 8.05e-09 3.3)" in inverter
    assert [edge.name for edge in found[0].edges] == ["A rise, Y fall", "A fall, Y rise"]
    assert noise.no_input(["hvinv_x1", "hvtap", "hvfill"]) == ["hvtap", "hvfill"]


def test_latch_deck_drives_clk_through_an_inverter(netlists):
    drive = noise.Drive(100 * PS, 25e-15)
    run = noise.runs(["hvdptpl_x1"], TYP, netlists, drive)[0]
    assert "xdrvclk ck clk vdrv 0 hvinv_x1" in run.deck
    assert "xdrvd nd d vdrv 0 hvinv_x1" in run.deck
    assert "xdrvdb d db vdrv 0 hvinv_x1" in run.deck
    assert "xdut clk d db q qb vdd 0 hvdptpl_x1" in run.deck
    names = [edge.name for edge in run.edges]
    assert names.count("CLK rise, capture D rise") == 1
    assert names.count("CLK rise, capture D fall") == 1
    assert len(names) == 9
    assert not any("data changes" in name for name in names)
    assert noise.data_outside(drive)
    # the bench's arrangement: data changes at the falling edge, inside its window
    bench = noise.Drive(100 * PS, 26.5e-15, clock="ramp", spacing=1 * NS, before=0.5 * NS,
                        after=0.5 * NS, data_lead=1 * NS)
    marked = [edge.name for edge in noise.latch_run(TYP, [netlists / "hvdptpl_x1.spice"],
                                                    bench).edges if "data changes" in edge.name]
    assert marked == ["CLK fall, Q=0, after the first edge, data changes in its window",
                      "CLK fall, Q=1, after a quiet edge, data changes in its window"]
    assert not noise.data_outside(bench)
    ramp_run = noise.latch_run(TYP, [netlists / "hvdptpl_x1.spice"],
                               noise.Drive(100 * PS, 25e-15, clock="ramp"))
    assert "xdrvclk" not in ramp_run.deck and "vck clk 0 pwl" in ramp_run.deck
    with pytest.raises(noise.NoiseError, match="neither"):
        noise.latch_run(TYP, [netlists / "hvdptpl_x1.spice"],
                        noise.Drive(100 * PS, 25e-15, clock="nokit"))


def test_missing_netlist_or_unknown_cell_fails(netlists):
    drive = noise.Drive(100 * PS, 25e-15)
    with pytest.raises(noise.NoiseError, match="no extracted netlist"):
        noise.runs(["hvnand2_x1"], TYP, netlists, drive)
    (netlists / "hvodd.spice").write_text(NETLIST)
    with pytest.raises(noise.NoiseError, match="neither"):
        noise.runs(["hvodd"], TYP, netlists, drive)


def test_port_the_run_does_not_drive_fails(netlists):
    (netlists / "hvinv_x1.spice").write_text(".subckt hvinv_x1 A Y EN VDD VSS\n.ends\n")
    with pytest.raises(noise.NoiseError, match="EN"):
        noise.runs(["hvinv_x1"], TYP, netlists, noise.Drive(100 * PS, 25e-15))


def test_main_fails_without_netlists(tmp_path, capsys):
    status = noise.main(["hvinv_x1", "--netlists", str(tmp_path / "none"),
                         "--work", str(tmp_path / "work"), "--report", str(tmp_path / "r.txt")])
    assert status == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "r.txt").exists()


def test_main_fails_on_a_garbled_template(tmp_path, capsys):
    template = tmp_path / "t.toml"
    template.write_text("kit = \n")
    assert noise.main(["hvinv_x1", "--template", str(template)]) == 1
    assert "TOML" in capsys.readouterr().err


def test_tsv_rows_in_the_report_units():
    rows = [noise.Row("hvinv_x1", "A fall, Y rise", "", figures(0.1935, 3.577), False),
            noise.Row("hvaoi21_x1", "B1 rise, Y fall", "A1=0 A2=0", figures(0.0038, 0.449), True)]
    lines = noise.tsv_lines("typ_3p30V_25C", rows)
    assert noise.TSV_HEAD.split("\t")[4] == "peak_ma"
    assert lines[0].split("\t") == ["typ_3p30V_25C", "hvinv_x1", "A fall, Y rise", "-", "0.1935",
                                    "0.00", "3.577", "0"]
    assert lines[1].split("\t")[3] == "A1=0 A2=0" and lines[1].endswith("\t1")
