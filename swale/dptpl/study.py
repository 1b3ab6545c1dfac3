"""Schematic runs of the sizing study: step agreement, ideal drivers, clock slew, wiring, flops."""

import math
from dataclasses import dataclass
from pathlib import Path

from swale.char import grid
from swale.char.corner import read_corner
from swale.dptpl import bench, figures

LIMITS = bench.ROOT / "signoff/swale.limits.toml"
CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")

# the sweep of the bench deck
SWEEP_PS = (-300, 700, 10)
# the fine sweep starts this far before the 10 ps setup crossing
FINE_LEAD_PS = 20
FINE_STEP_PS = 5

# clock high time left around the slowest edges of the slew study
SLEW_MARGIN_NS = 1.5


def corner(name):
    return read_corner(LIMITS, name)


@dataclass
class Figures:
    dq_min: float
    setup: float
    plateau: float
    least_offset: float
    hold: float
    capture_late: int
    pins: dict
    activity: figures.Activity = None


EXTRACTED = bench.ROOT / "build/extracted"


def extracted_netlists():
    """The latch and its hvinv_x1 drivers as signoff extract wrote them."""
    found = [EXTRACTED / "hvdptpl_x1.spice", EXTRACTED / "hvinv_x1.spice"]
    for path in found:
        if not path.is_file():
            raise bench.BenchError(f"{path} is missing; make extract writes it")
    return found


def latch(corner_name, folder, sweep=SWEEP_PS, wiring=bench.WIRE_INTERNAL, ideal=False,
          flop="hvdptpl_x1", energy=False, values=None, netlists=None, balanced=False):
    """One bench run on the schematic with the given wiring estimate, or on the netlists given;
    every figure or an error. balanced drives each pin from its own hvinv_x1."""
    folder = Path(folder)
    if balanced:
        values = dict(values or {}, balanced=1)
    if netlists is None:
        netlists = bench.schematic_netlists(folder, ideal, flop, wiring)
    dut = None if flop == "hvdptpl_x1" else bench.dut_line(flop, bench.ROOT / f"cells/{flop}.cdl")
    result = bench.run_sweep(corner(corner_name), netlists, folder, *sweep, values=values,
                             energy=energy, dut=dut)
    setup = figures.sweep_setup(result.points)
    activity = None
    if energy:
        activity = figures.activity(result.activity, corner(corner_name).vdd)
    return result, Figures(setup.least, setup.setup, setup.plateau, setup.least_offset,
                           figures.hold_time(result.points), figures.capture_late(result.points),
                           result.pins, activity)


def fine_range(points, lead=FINE_LEAD_PS, step=FINE_STEP_PS):
    """Offsets of the fine sweep: from just before the setup crossing to the last capture."""
    run = figures.captured_run(points)
    setup = figures.sweep_setup(points)
    start = math.floor((-setup.setup * 1e12 - lead) / step) * step
    stop = math.floor(run[-1].offset * 1e12 / step) * step
    if stop - start < 3 * step:
        raise figures.FigureError(f"the plateau from {start} to {stop} ps is too short to sweep")
    return start, stop, step


def step_agreement(corner_name, folder, netlists=None):
    """Setup from the 10 ps sweep and from a 5 ps sweep over the plateau only."""
    folder = Path(folder)
    coarse, coarse_figures = latch(corner_name, folder / "step10", netlists=netlists)
    fine = bench.run_sweep(corner(corner_name),
                           netlists or bench.schematic_netlists(folder / "step5"),
                           folder / "step5", *fine_range(coarse.points))
    fine_setup = figures.sweep_setup(fine.points)
    return coarse_figures.setup, fine_setup.setup, coarse_figures.plateau, fine_setup.plateau


def capture_against_slew(corner_name, folder, pins, slews_ns=grid.SLEWS_NS, netlists=None):
    """capture_late at each CLK transition (20% to 80%), the pin capacitance held as given."""
    results = []
    for slew in slews_ns:
        ramp = slew / (grid.SLEW_HIGH - grid.SLEW_LOW)
        period = max(2.0, 2 * (ramp + SLEW_MARGIN_NS))
        values = dict(bench.pin_values(pins), tclk=f"{ramp:.4f}n", period=f"{period:.4f}n")
        work = Path(folder) / f"slew_{slew:g}"
        result = bench.run_sweep(corner(corner_name), netlists or bench.schematic_netlists(work),
                                 work, 100, 100, 10, values=values)
        results.append((slew, figures.capture_late(result.points)))
    return results


def largest_capturing_slew(results):
    """The largest slew below which every slew of the list still captures, or None."""
    largest = None
    for slew, captured in sorted(results):
        if not captured:
            break
        largest = slew
    return largest
