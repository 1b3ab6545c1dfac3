"""The noise report's figures for hvinv_x1's rising output at typical, against a hand calculation
from the DC currents of the kit's sg13_hv_pmos model card (design review B4).

The hand calculation takes the gate and drain voltages of the cell's pMOS from the report's own
run, looks up the model card's DC drain current at those voltages in a table of one ngspice DC
sweep of the lone device, and takes the peak and the 10% to 90% slope of that current by plain
arithmetic. The quasi-static current leaves out the displacement current through the gate's
capacitance to VDD, which flows while the input falls and starts the rise earlier, so the hand
slope is the steeper; each run writes both into build/study/noise_hand/hand.txt. At the peak the
input has settled, so the peak agrees closely."""

import re

import numpy as np
import pytest

import checks
from swale import noise
from swale.char import spice
from swale.dptpl import study, waves

CELL = "hvinv_x1"
TYPICAL = "typ_3p30V_25C"
EXTRACTED = checks.ROOT / f"build/extracted/{CELL}.spice"
STUDY = checks.ROOT / "build/study/noise_hand"
GATE_STEP, DRAIN_STEP = 0.01, 0.05


def pmos_line():
    lines = [line for line in EXTRACTED.read_text().splitlines() if " sg13_hv_pmos " in line]
    assert len(lines) == 1, f"{EXTRACTED}: expected one sg13_hv_pmos, found {len(lines)}"
    words = lines[0].split()
    return " ".join(word for word in words[5:] if "=" in word)


def dc_table(corner, folder):
    """The model card's drain current from VDD over gate voltage (inner) and drain voltage."""
    vdd = corner.vdd
    head = spice.header("sg13_hv_pmos DC table", corner, EXTRACTED, spice.kit_root())
    deck = head[:2] + [
        f"vs s 0 {vdd:g}", "vg g 0 0", "vd d 0 0",
        f"xp d g s s sg13_hv_pmos {pmos_line()}",
        ".control", "set wr_singlescale",
        f"dc vg 0 {vdd:g} {GATE_STEP:g} vd 0 {vdd:g} {DRAIN_STEP:g}",
        "wrdata dc.dat i(vs)", ".endc", ".end"]
    (folder / "dc.dat").unlink(missing_ok=True)
    spice.run("\n".join(deck) + "\n", folder, [])
    data = np.loadtxt(folder / "dc.dat")
    gates = int(round(vdd / GATE_STEP)) + 1
    drains = int(round(vdd / DRAIN_STEP)) + 1
    assert data.shape == (gates * drains, 2)
    # the current drawn from VDD is the negative of the source's own
    return -data[:, 1].reshape(drains, gates)


def lookup(table, vdd, gate, drain):
    """Bilinear interpolation in the table."""
    drains, gates = table.shape
    x = np.clip(gate, 0, vdd) / GATE_STEP
    z = np.clip(drain, 0, vdd) / DRAIN_STEP
    x0 = np.minimum(np.floor(x).astype(int), gates - 2)
    z0 = np.minimum(np.floor(z).astype(int), drains - 2)
    fx, fz = x - x0, z - z0
    return (table[z0, x0] * (1 - fx) * (1 - fz) + table[z0, x0 + 1] * fx * (1 - fz)
            + table[z0 + 1, x0] * (1 - fx) * fz + table[z0 + 1, x0 + 1] * fx * fz)


def plain_figures(time, current):
    """Peak, and the slope between 10% and 90% of it on its rising side, of a current that starts
    from zero: the last time below 10% before the first time at 90%."""
    peak_index = int(np.argmax(current))
    peak = current[peak_index]
    high = int(np.nonzero(current[:peak_index + 1] >= 0.9 * peak)[0][0])
    low = int(np.nonzero(current[:high] <= 0.1 * peak)[0][-1])
    return peak, 0.8 * peak / (time[high] - time[low])


@pytest.fixture(scope="module")
def measured():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; make extract writes it"
    corner = study.corner(TYPICAL)
    drive = noise.Drive(100e-12, 25e-15)
    run, = noise.runs([CELL], corner, EXTRACTED.parent, drive)
    rows = noise.simulate([run], STUDY / "run", corner.vdd, drive)
    wave, = waves.read_blocks(STUDY / "run" / run.key / "noise.dat", run.columns)
    STUDY.mkdir(parents=True, exist_ok=True)
    table = dc_table(corner, STUDY / "dc")
    return corner, drive, run, {row.edge: row for row in rows}, wave, table


def test_pmos_line_is_read_from_the_extraction():
    assert re.search(r"\bw=0\.78u\b", pmos_line()) and re.search(r"\bl=0\.4u\b", pmos_line())


def test_rising_output_against_the_model_card(measured):
    corner, drive, run, rows, wave, table = measured
    row = rows["A fall, Y rise"]
    edge = next(edge for edge in run.edges if edge.name == row.edge)
    keep = (wave.time >= edge.source - drive.before) & (wave.time <= edge.source + drive.after)
    time = wave.time[keep]
    hand = lookup(table, corner.vdd, wave["a"][keep], wave["y"][keep])
    peak, slope = plain_figures(time, hand)
    # a textbook figure beside it: the saturation current with the full gate and drain swing
    saturation = lookup(table, corner.vdd, np.array([0.0]), np.array([0.0]))[0]
    lines = [f"report: peak {row.figures.peak * 1e3:.4f} mA, dI/dt {row.figures.didt * 1e-6:.3f} "
             "mA/ns",
             f"hand:   peak {peak * 1e3:.4f} mA, dI/dt {slope * 1e-6:.3f} mA/ns",
             f"saturation current at |Vgs| = |Vds| = {corner.vdd:g} V: {saturation * 1e3:.4f} mA"]
    (STUDY / "hand.txt").write_text("\n".join(lines) + "\n")
    assert row.figures.peak == pytest.approx(peak, rel=0.05), lines
    assert row.figures.peak <= saturation * 1.05, lines
    # the report reads the gate's displacement current too, so its slope is the shallower, but
    # by far less than half
    assert 0.6 * slope <= row.figures.didt <= 1.0 * slope, lines


def test_falling_output_is_not_the_rising_one(measured):
    corner, drive, run, rows, wave, table = measured
    rising, falling = rows["A fall, Y rise"], rows["A rise, Y fall"]
    # the falling output draws from VDD only the pMOS's brief overlap current: under a tenth
    assert falling.figures.peak < 0.1 * rising.figures.peak
    # and by hand the same: the pMOS is off while the output falls
    edge = next(edge for edge in run.edges if edge.name == falling.edge)
    keep = (wave.time >= edge.source - drive.before) & (wave.time <= edge.source + drive.after)
    hand = lookup(table, corner.vdd, wave["a"][keep], wave["y"][keep])
    assert hand.max() < 0.1 * rising.figures.peak
