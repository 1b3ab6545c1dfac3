"""The noise report's run of the latch against the latch bench, on the same extracted netlists at
typical: peak current and charge of a capturing edge within 5% (design review E3).

The bench's peak_idd row is the highest current of its activity run, and its charge_rise row the
mean over its 20 rising-edge windows, a quarter period either side of the edge. The test finds the
capturing edge that holds the bench's peak and integrates the bench's own waveform over that
edge's window with the bench's integrator, which is the charge row of that one edge. The noise
report's deck is then run in the bench's arrangement (CLK a straight ramp, 1.5 fF on D and DB,
26.5 fF on Q and QB, a 2 ns period, data changing at the falling edge) and read over the same
window. The report's own window check is left out of this run, because the bench's window is the
shorter; the report itself keeps it."""

import numpy as np
import pytest

import checks
from swale import noise
from swale.dptpl import bench, figures, study, waves

TYPICAL = "typ_3p30V_25C"
STUDY = checks.ROOT / "build/study/noise_bench"
PERIOD = 2e-9
TOLERANCE = 0.05


def plain_rule(run, folder, name, drive):
    """mA/ns by the plain rule: the valley search never stops, so the hump starts at the least
    current between the window's start and the peak."""
    wave, = waves.read_blocks(folder / run.key / "noise.dat", run.columns)
    edge = next(edge for edge in run.edges if edge.name == name)
    keep = (wave.time >= edge.source - drive.before) & (wave.time <= edge.source + drive.after)
    current = -wave["ivdut"][keep]
    return noise.hump(wave.time[keep], current, int(np.argmax(current)), rebound=np.inf).slope * 1e-6


@pytest.fixture(scope="module")
def both():
    corner = study.corner(TYPICAL)
    latch, driver = study.extracted_netlists()
    # one sweep point, the pin measurement and the activity run of the bench
    sweep = bench.run_sweep(corner, [latch, driver], STUDY / "bench", 0, 0, 10, energy=True,
                            chunks=1)
    wave = sweep.activity
    rows = figures.activity(wave, corner.vdd)
    half = 0.5 * corner.vdd
    edges = figures.crossings(wave.time, wave["clk"], half, "rise")
    supply = -wave["idd"]
    peak_time = wave.time[int(np.argmax(supply))]
    held = [k for k, edge in enumerate(edges)
            if edge - PERIOD / 4 <= peak_time < edge + PERIOD / 4]
    assert len(held) == 1, f"the bench's peak at {peak_time * 1e9:.3f} ns is in no rising window"
    k = held[0]
    data = wave.at("data", edges[k]) > half
    before = wave.at("data", edges[k - 1]) > half
    assert data != before, "the bench's peak is not on a capturing edge"
    charge = figures.integral(wave.time, supply, edges[k] - PERIOD / 4, edges[k] + PERIOD / 4)
    drive = noise.Drive(100e-12, 26.5e-15, wire=1.5e-15, clock="ramp", spacing=PERIOD / 2,
                        before=PERIOD / 4, after=PERIOD / 4, data_lead=PERIOD / 2, settled=1.0)
    run = noise.latch_run(corner, [latch, driver], drive)
    found = {row.edge: row for row in noise.simulate([run], STUDY / "noise", corner.vdd, drive)}
    name = "CLK rise, capture D rise" if data else "CLK rise, capture D fall"
    lines = [f"bench: edge at {edges[k] * 1e9:.3f} ns, {name}, peak_idd {rows.peak_idd * 1e3:.4f} "
             f"mA, charge of the edge {charge * 1e15:.2f} fC, charge_rise row (mean) "
             f"{rows.charge_rise * 1e15:.2f} fC",
             f"noise: peak {found[name].figures.peak * 1e3:.4f} mA, charge "
             f"{found[name].figures.charge * 1e15:.2f} fC"]
    # the plain 10% to 90% rule, from the least current before the peak in the window, beside
    # the hump's own slope (design review E3); recorded, not judged here
    for edge_name in (name, "CLK rise, quiet, Q=1" if data else "CLK rise, quiet, Q=0"):
        figures_of = found[edge_name].figures
        lines.append(f"noise: {edge_name}: dI/dt {figures_of.didt * 1e-6:.3f} mA/ns from the "
                     f"valley at {figures_of.hump.valley_time * 1e9:.3f} ns, "
                     f"plain rule {plain_rule(run, STUDY / 'noise', edge_name, drive):.3f} mA/ns")
    STUDY.mkdir(parents=True, exist_ok=True)
    (STUDY / "compare.txt").write_text("\n".join(lines) + "\n")
    return rows, charge, found[name], lines


def test_peak_of_a_capturing_edge_within_five_percent(both):
    rows, _, row, lines = both
    assert row.figures.peak == pytest.approx(rows.peak_idd, rel=TOLERANCE), lines


def test_charge_of_the_same_edge_within_five_percent(both):
    _, charge, row, lines = both
    assert row.figures.charge == pytest.approx(charge, rel=TOLERANCE), lines
