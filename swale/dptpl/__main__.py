"""Latch bench figures, after signoff's run of benches/dptpl.sp or from the project's own runs,
and make lib's run with the latch."""

import argparse
import os
import sys
from pathlib import Path

from swale.char.spice import SimulationError
from swale.char.corner import CornerError, read_corner
from swale.dptpl import bench, figures, lib, waves

LIMITS = bench.ROOT / "signoff/swale.limits.toml"


def figure_lines(points, activity=None):
    """Every figure that can be had, then the errors of those that could not."""
    lines, errors = [], []

    def add(make):
        try:
            lines.extend(make())
        except figures.FigureError as err:
            errors.append(str(err))

    def setup_lines():
        setup = figures.sweep_setup(points)
        return [f"dq_min_ps = {setup.least * 1e12:.2f}",
                f"setup_ps = {setup.setup * 1e12:.2f}",
                f"plateau_ps = {setup.plateau * 1e12:.2f}",
                f"least_offset_ps = {setup.least_offset * 1e12:.2f}"]

    def window_lines(sense):
        return [f"{name}_ps = {value * 1e12:.2f}"
                for name, value in figures.window(points, sense).items()]

    add(setup_lines)
    add(lambda: [f"hold_ps = {figures.hold_time(points) * 1e12:.2f}"])
    add(lambda: [f"capture_late = {figures.capture_late(points)}"])
    for sense in ("rise", "fall"):
        add(lambda sense=sense: window_lines(sense))
    if activity is not None:
        add(lambda: [f"energy_cycle_fj = {activity().energy_cycle * 1e15:.2f}",
                     f"peak_idd_ma = {activity().peak_idd * 1e3:.4f}",
                     f"charge_rise_fc = {activity().charge_rise * 1e15:.2f}",
                     f"charge_fall_fc = {activity().charge_fall * 1e15:.2f}"])
    return lines, errors


def pin_lines(pins):
    """The data pins' capacitance that the twins carried, where the deck measured it, fF."""
    return [f"{name}_ff = {pins[name + '_ff']:.4f}" for name in bench.PINS
            if f"{name}_ff" in pins]


def point_table(points):
    """One line a sweep point: offset, then per data edge the reference, its own pin's crossing
    after the clock edge, reached, captured and delays, ps."""
    def delay(value):
        return "-" if value is None else f"{value * 1e12:.2f}"
    lines = ["offset_ps\trise_reference\trise_pin_ps\trise_reached\trise_captured\tq_rise_ps"
             "\tqb_fall_ps\tfall_reference\tfall_pin_ps\tfall_reached\tfall_captured\tq_fall_ps"
             "\tqb_rise_ps"]
    for point in sorted(points, key=lambda point: point.offset):
        cells = [f"{point.offset * 1e12:.2f}"]
        for edge in (point.rise, point.fall):
            cells += [edge.reference, delay(edge.pin), str(int(edge.reached)),
                      str(int(edge.captured)),
                      delay(edge.q_delay), delay(edge.qb_delay)]
        lines.append("\t".join(cells))
    return "\n".join(lines) + "\n"


def post(folder, vdd):
    folder = Path(folder)
    blocks = waves.read_blocks(folder / "sweep.dat", figures.SWEEP_NAMES)
    points = [figures.sweep_point(block, vdd) for block in blocks]
    runs = waves.read_blocks(folder / "activity.dat", figures.ACTIVITY_NAMES)
    if len(runs) != 1:
        raise figures.FigureError(f"activity.dat holds {len(runs)} runs, expected 1")
    result = []

    def activity():
        if not result:
            result.append(figures.activity(runs[0], vdd))
        return result[0]

    return figure_lines(points, activity)


def environment_number(name):
    text = os.environ.get(name)
    if not text:
        raise figures.FigureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise figures.FigureError(f"{name}={text!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.dptpl")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("post", help="figures from $SIGNOFF_DIR after signoff runs the deck")
    sweep = commands.add_parser("sweep", help="the bench on the project's own runs")
    sweep.add_argument("--corner", required=True)
    sweep.add_argument("--schematic", action="store_true",
                       help="cells/*.cdl with the wiring estimate on the latch's own nets")
    sweep.add_argument("--netlist", action="append", default=[], type=Path)
    sweep.add_argument("--ideal-drivers", action="store_true",
                       help="an ideal inverter in place of hvinv_x1, with --schematic or --netlist")
    sweep.add_argument("--balanced", action="store_true",
                       help="each pin from its own hvinv_x1, complementary sources")
    sweep.add_argument("--flop", default="hvdptpl_x1", help="the cell in place of the latch")
    sweep.add_argument("--out", required=True, type=Path)
    sweep.add_argument("--from-ps", type=float, default=-400)
    sweep.add_argument("--to-ps", type=float, default=400)
    sweep.add_argument("--step-ps", type=float, default=10)
    sweep.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    sweep.add_argument("--no-energy", action="store_true")
    lib.add_arguments(commands.add_parser(
        "lib", help="the Liberty of the cells, the latch held to the block's window"))
    args = parser.parse_args(argv)
    if args.command == "lib":
        return lib.run(args)

    try:
        if args.command == "post":
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise figures.FigureError("SIGNOFF_DIR is not set")
            lines, errors = post(folder, environment_number("SIGNOFF_VDD"))
        else:
            corner = read_corner(LIMITS, args.corner)
            values = dict(pair.split("=", 1) for pair in args.param)
            if args.balanced:
                values["balanced"] = 1
            netlists = list(args.netlist)
            if args.schematic:
                netlists += bench.schematic_netlists(args.out, args.ideal_drivers, args.flop)
            if not netlists:
                raise bench.BenchError("no netlist: give --schematic or --netlist")
            if args.ideal_drivers and not args.schematic:
                netlists = bench.with_ideal_drivers(netlists, args.out)
            dut = None
            if args.flop != "hvdptpl_x1":
                dut = bench.dut_line(args.flop, bench.ROOT / f"cells/{args.flop}.cdl")
            sweep = bench.run_sweep(corner, netlists, args.out, args.from_ps, args.to_ps,
                                    args.step_ps, values, energy=not args.no_energy, dut=dut)
            (args.out / "points.tsv").write_text(point_table(sweep.points))
            lines, errors = figure_lines(
                sweep.points, None if sweep.activity is None
                else lambda: figures.activity(sweep.activity, corner.vdd))
            lines += pin_lines(sweep.pins)
    except (CornerError, figures.FigureError, waves.WaveError, bench.BenchError, SimulationError,
            OSError) as err:
        print(f"dptpl: {err}", file=sys.stderr)
        return 1
    if lines:
        print("\n".join(lines))
    for error in errors:
        print(f"dptpl: {error}", file=sys.stderr)
    # after signoff's run a missing figure fails its own row, and the figures that were had
    # (capture_late of a latch that captures nothing) are still judged
    if args.command == "post":
        return 0 if lines else 1
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
