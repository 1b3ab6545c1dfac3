from dataclasses import replace

import numpy as np
import pytest

from swale.dptpl import bench, compare, figures, waves

VDD = 3.3
STEP = 1e-12


def square_clock(time, period=2e-9, ramp=100e-12):
    """Rising at 50% half a period into each period, as the bench's clock."""
    phase = np.mod(time, period)
    up = np.interp(phase, [period / 2 - ramp / 2, period / 2 + ramp / 2], [0, VDD])
    down = np.interp(phase, [period - ramp / 2, period], [VDD, VDD * 0.5])
    return np.where(phase < period - ramp / 2, up, down)


def activity(pin_ramp=10e-15, pin_tail=1e-15, driver_current=1e-6):
    time = np.round(np.arange(0, 10e-9 + STEP / 2, STEP) / STEP) * STEP
    clk = square_clock(time)
    iclk = np.zeros_like(time)
    for edge in (1e-9, 3e-9, 5e-9, 7e-9, 9e-9):
        # the ramp's charge spread evenly over the 100 ps ramp, then a tail over the next 300 ps
        iclk -= np.where(np.abs(time - edge) < 50e-12, pin_ramp / 100e-12, 0.0)
        iclk -= np.where((time >= edge + 50e-12) & (time < edge + 350e-12), pin_tail / 300e-12, 0.0)
    zero = np.zeros_like(time)
    columns = {"clk": clk, "idd": zero, "q": zero, "qb": zero, "data": zero,
               "idb": np.full_like(time, -driver_current), "iclk": iclk}
    return waves.Waves(time, columns)


def test_clock_pin_and_db_driver_by_hand():
    driver, pin, cap = compare.clock_and_driver(activity(), VDD, 100e-12)
    # 1 uA over a 2 ns cycle, 11 fC into CLK over the rising window, 10 fC within the ramp
    assert driver == pytest.approx(VDD * 1e-6 * 2e-9, rel=2e-3)
    assert pin == pytest.approx(VDD * 11e-15, rel=2e-2)
    assert cap == pytest.approx(10e-15 / VDD, rel=2e-2)


def test_unequal_pin_charges_give_unequal_figures():
    small = compare.clock_and_driver(activity(pin_ramp=5e-15), VDD, 100e-12)
    large = compare.clock_and_driver(activity(pin_ramp=20e-15), VDD, 100e-12)
    assert large[1] > small[1] and large[2] > 3 * small[2]


def test_too_short_a_run_fails():
    wave = activity()
    keep = wave.time < 4e-9
    short = waves.Waves(wave.time[keep], {k: v[keep] for k, v in wave.columns.items()})
    with pytest.raises(figures.FigureError, match="fewer than three"):
        compare.clock_and_driver(short, VDD, 100e-12)


def test_missing_current_fails():
    wave = activity()
    del wave.columns["iclk"]
    with pytest.raises(waves.WaveError, match="iclk"):
        compare.clock_and_driver(wave, VDD, 100e-12)


def test_deck_puts_the_db_driver_on_its_own_supply():
    text = compare.deck(bench.DECK.read_text())
    assert "vdrvdb vdrvdb 0 {vdd}" in text
    assert "xdrvdb ddrv dbdrv vdrvdb 0 hvinv_x1" in text
    assert "xdrvdb pd dbdrv vdrvdb 0 hvinv_x1" in text
    assert "xdrvdb ddrv dbdrv vdrv 0" not in text
    assert compare.ACTIVITY + " i(vdrvdb) i(vclk)" in text
    assert compare.NAMES[-2:] == ("idb", "iclk")


@pytest.mark.parametrize("spoil", ["drop", "twice"])
def test_deck_without_a_line_or_with_two_fails(spoil):
    text = bench.DECK.read_text()
    line = compare.DB_DRIVERS[1]
    text = text.replace(line, "") if spoil == "drop" else text.replace(line, line + "\n" + line)
    with pytest.raises(compare.CompareError, match="expected one"):
        compare.deck(text)


def result(flop="hvdptpl_x1", dq=300e-12, own=500e-15, driver=10e-15, pin=85e-15):
    return compare.Result("typ_3p30V_25C", flop, "block", dq, -100e-12, own, driver, pin,
                          0.7e-3, 8e-15)


def test_energy_and_product():
    r = result()
    assert r.energy == pytest.approx(595e-15)
    assert r.exd * 1e24 == pytest.approx(595 * 0.3)


def test_table_line_has_every_column():
    line = compare.tsv_line(result())
    assert len(line.split("\t")) == len(compare.HEAD.split("\t"))
    assert line.split("\t")[9] == "178.50"


def test_report_ratio_in_both_orders():
    fast = result(dq=300e-12)
    slow = result(flop="hvtgff_x1", dq=600e-12, driver=0.0, pin=30e-15)
    text = compare.report([fast, slow])
    ratio = fast.exd / slow.exd
    assert f"{ratio:.2f} times the flop's" in text
    swapped = compare.report([slow, fast])
    assert f"{ratio:.2f} times the flop's" in swapped


def test_report_gives_each_runs_reference_lag():
    text = compare.report([replace(result(), reference_lag=-0.23e-12),
                           replace(result(flop="hvtgff_x1"), reference_lag=4.1e-12)])
    assert "hvdptpl_x1 block: the data reference crosses -0.23 ps after its own pin where" in text
    assert "hvtgff_x1 block: the data reference crosses +4.10 ps after its own pin where" in text


def test_main_fails_without_a_netlist(tmp_path, capsys):
    assert compare.main(["--corner", "typ_3p30V_25C", "--netlists", str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_main_fails_on_an_unknown_corner(tmp_path, capsys):
    for cell in ("hvdptpl_x1", "hvtgff_x1", "hvinv_x1"):
        (tmp_path / f"{cell}.spice").write_text("")
    assert compare.main(["--corner", "nokit_corner", "--netlists", str(tmp_path)]) == 1
    assert "nokit_corner" in capsys.readouterr().err


def test_the_flop_has_no_balanced_run():
    assert compare.ARRANGEMENTS["hvtgff_x1"] == ("block",)
    assert "balanced" in compare.ARRANGEMENTS["hvdptpl_x1"]
    assert figures.ACTIVITY_NAMES == compare.NAMES[:len(figures.ACTIVITY_NAMES)]
