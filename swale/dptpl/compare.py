"""The latch against hvtgff_x1, the transmission-gate master-slave flop, on the latch bench.

Both flops run on their extracted netlists in the bench's arrangement for each: the flop's D from
an hvinv_x1, the latch's D from an hvinv_x1 and DB from D through a second one. The DB driver
serves only the latch, so its energy counts to the latch, and its delay already does, because
the latch is timed from the earlier twin. The clock pin's own energy counts to both: the charge
that the clock source puts into CLK over the rising edge's window, times VDD, is what a driver
would draw from its supply to charge the pin. The balanced arrangement is reported beside.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from swale.char import spice
from swale.char.corner import CornerError, read_corner
from swale.dptpl import bench, figures, waves

LATCH, FLOP = "hvdptpl_x1", "hvtgff_x1"
FLOPS = (LATCH, FLOP)
# the flop has no DB pin, so a balanced run would time it from a DB twin that only its arrangement
# moves; it is run as the block drives it and no other way
ARRANGEMENTS = {LATCH: ("block", "balanced"), FLOP: ("block",)}
SWEEP_PS = (-300, 700, 10)

# lines of the bench deck that the comparison changes, each exactly once
DRIVER_SUPPLY = "vdrv vdrv 0 {vdd}"
DB_DRIVERS = ("xdrvdb pd dbdrv vdrv 0 hvinv_x1", "xdrvdb ddrv dbdrv vdrv 0 hvinv_x1")
ACTIVITY = "wrdata activity.dat v(clk) i(vdut) v(q) v(qb) v(twind_r)"
NAMES = figures.ACTIVITY_NAMES + ("idb", "iclk")

HEAD = ("corner\tflop\tarrangement\tdq_min_ps\tsetup_ps\tenergy_cycle_fj\tdb_driver_fj\t"
        "clock_pin_fj\tenergy_fj\texd_fj_ns\tpeak_idd_ma\tclk_cap_ff")


class CompareError(RuntimeError):
    pass


def _once(text, old, new):
    if text.count(old) != 1:
        raise CompareError(f"the bench deck holds {text.count(old)} lines {old!r}, expected one")
    return text.replace(old, new)


def deck(text):
    """The bench deck with the DB driver on a supply of its own, and that supply's and the clock
    source's currents written in the activity run."""
    text = _once(text, DRIVER_SUPPLY, DRIVER_SUPPLY + "\nvdrvdb vdrvdb 0 {vdd}")
    for line in DB_DRIVERS:
        text = _once(text, line, line.replace(" vdrv 0 ", " vdrvdb 0 "))
    return _once(text, ACTIVITY, ACTIVITY + " i(vdrvdb) i(vclk)")


@dataclass
class Result:
    corner: str
    flop: str
    arrangement: str
    dq_min: float           # s
    setup: float            # s
    energy_cycle: float     # J, the flop's own VDD
    db_driver: float        # J, counted to the latch only
    clock_pin: float        # J
    peak_idd: float         # A
    clk_cap: float          # F, charge within the clock ramp over VDD
    reference_lag: float = None     # s, the reference after its own pin, greatest in size

    @property
    def energy(self):
        return self.energy_cycle + self.db_driver + self.clock_pin

    @property
    def exd(self):
        return self.energy * self.dq_min


def clock_and_driver(wave, vdd, ramp):
    """Per cycle, over the cycles that the bench's energy figure takes: the DB driver's energy,
    the clock pin's energy over the rising edge's window, and the charge within the clock ramp
    over VDD."""
    edges, windows = figures.cycles(wave, vdd)
    driver, pin, ramp_charge = [], [], []
    for k, start, middle, stop in windows:
        # currents into the sources' positive nodes; what they deliver is the negative
        driver.append(vdd * figures.integral(wave.time, -wave["idb"], start, stop))
        pin.append(vdd * figures.integral(wave.time, -wave["iclk"], start, middle))
        ramp_charge.append(figures.integral(wave.time, -wave["iclk"], edges[k] - ramp / 2,
                                            edges[k] + ramp / 2))
    return float(np.mean(driver)), float(np.mean(pin)), float(np.mean(ramp_charge)) / vdd


def run(corner, flop, arrangement, netlists, folder, sweep=SWEEP_PS, ramp=100e-12):
    """One flop in one arrangement at one corner; netlists are the flop's and hvinv_x1's."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "dptpl_compare.sp"
    path.write_text(deck(bench.DECK.read_text()))
    values = {"balanced": 1} if arrangement == "balanced" else {}
    dut = None if flop == LATCH else bench.dut_line(flop, bench.ROOT / f"cells/{flop}.cdl")
    result = bench.run_sweep(corner, netlists, folder, *sweep, values=values, energy=True,
                             dut=dut, deck=path, activity_names=NAMES)
    setup = figures.sweep_setup(result.points)
    activity = figures.activity(result.activity, corner.vdd)
    driver, pin, cap = clock_and_driver(result.activity, corner.vdd, ramp)
    return Result(corner.name, flop, arrangement, setup.least, setup.setup,
                  activity.energy_cycle, driver if flop == LATCH else 0.0, pin,
                  activity.peak_idd, cap, figures.pin_check(result.points).greatest_lag())


def tsv_line(result):
    r = result
    return (f"{r.corner}\t{r.flop}\t{r.arrangement}\t{r.dq_min * 1e12:.1f}\t{r.setup * 1e12:.1f}\t"
            f"{r.energy_cycle * 1e15:.2f}\t{r.db_driver * 1e15:.2f}\t{r.clock_pin * 1e15:.2f}\t"
            f"{r.energy * 1e15:.2f}\t{r.exd * 1e24:.2f}\t{r.peak_idd * 1e3:.4f}\t"
            f"{r.clk_cap * 1e15:.3f}")


def report(results):
    lines = ["The latch against hvtgff_x1 on the latch bench, extracted netlists "
             "(generated by python -m swale.dptpl.compare)",
             "energy = the flop's own VDD + the DB driver (latch only) + the clock pin, per cycle "
             "at 20% data activity; E x D = energy x least D-Q from the earlier twin",
             ""]
    head = (f"{'corner':<16} {'flop':<11} {'arrangement':<11} {'dq_min ps':>9} {'setup ps':>9} "
            f"{'own fJ':>8} {'DB drv fJ':>9} {'CLK fJ':>8} {'energy fJ':>9} {'ExD fJ ns':>10} "
            f"{'peak mA':>8} {'CLK fF':>7}")
    lines.append(head)
    for r in results:
        lines.append(f"{r.corner:<16} {r.flop:<11} {r.arrangement:<11} {r.dq_min * 1e12:>9.1f} "
                     f"{r.setup * 1e12:>9.1f} {r.energy_cycle * 1e15:>8.2f} "
                     f"{r.db_driver * 1e15:>9.2f} {r.clock_pin * 1e15:>8.2f} "
                     f"{r.energy * 1e15:>9.2f} {r.exd * 1e24:>10.2f} {r.peak_idd * 1e3:>8.4f} "
                     f"{r.clk_cap * 1e15:>7.3f}")
    lines.append("")
    for r in results:
        if r.reference_lag is not None:
            lines.append(f"{r.corner} {r.flop} {r.arrangement}: the data reference crosses "
                         f"{r.reference_lag * 1e12:+.2f} ps after its own pin where the two differ "
                         "most, of the edges whose pin crosses 100 ps or more before the clock "
                         "edge")
    lines.append("")
    by = {(r.corner, r.flop, r.arrangement): r for r in results}
    for corner in dict.fromkeys(r.corner for r in results):
        latch, flop = by.get((corner, LATCH, "block")), by.get((corner, FLOP, "block"))
        if latch and flop:
            lines.append(f"{corner}, block arrangement: the latch's E x D is "
                         f"{latch.exd / flop.exd:.2f} times the flop's, its peak VDD current "
                         f"{latch.peak_idd / flop.peak_idd:.2f} times")
    lines.append("The flop has no DB pin: the bench's DB driver loads only its wire and is not "
                 "counted, and the flop has no balanced run, because that would time it from the "
                 "DB twin. Its hold is not a figure of the same kind and is not compared.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.dptpl.compare")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--limits", default=str(bench.ROOT / "signoff/swale.limits.toml"))
    parser.add_argument("--netlists", default=str(bench.ROOT / "build/extracted"))
    parser.add_argument("--work", default=str(bench.ROOT / "build/compare"))
    parser.add_argument("--table", default=str(bench.ROOT / "build/compare/compare.tsv"))
    parser.add_argument("--report", default=str(bench.ROOT / "build/compare/report.txt"))
    args = parser.parse_args(argv)
    netlists = Path(args.netlists)
    results = []
    try:
        for name in (netlists / f"{cell}.spice" for cell in (*FLOPS, "hvinv_x1")):
            if not name.is_file():
                raise CompareError(f"{name}: no extracted netlist")
        for corner_name in args.corner:
            corner = read_corner(args.limits, corner_name)
            for flop in FLOPS:
                for arrangement in ARRANGEMENTS[flop]:
                    results.append(run(corner, flop, arrangement,
                                       [netlists / f"{flop}.spice", netlists / "hvinv_x1.spice"],
                                       Path(args.work) / corner_name / f"{flop}_{arrangement}"))
    except (CompareError, CornerError, bench.BenchError, figures.FigureError, waves.WaveError,
            spice.SimulationError, ValueError) as err:
        print(f"compare: {err}", file=sys.stderr)
        return 1
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    Path(args.table).write_text("\n".join([HEAD] + [tsv_line(r) for r in results]) + "\n")
    text = report(results)
    Path(args.report).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
