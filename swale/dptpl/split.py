"""The latch's D-Q at one bench point split into stages, each stage run again on its own."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from swale.cdl import logical_lines
from swale.char import pool, spice
from swale.char.corner import CornerError, read_corner
from swale.dptpl import bench, figures, study, waves

LIMITS = bench.ROOT / "signoff/swale.limits.toml"
STUDY = bench.ROOT / "build/study/dptpl"

LATCH = "hvdptpl_x1"
# in the order of the bench's instance xdut
LATCH_PORTS = ("CLK", "D", "DB", "Q", "QB", "VDD", "VSS")
DRIVER = "hvinv_x1"
DRIVER_PORTS = ("A", "Y", "VDD", "VSS")

HALF = 0.5
# The pulled-down node is taken over by regeneration at 80% of VDD, about one pMOS threshold
# below the rail (0.57 V at 100 nA at typical), where the other node's cross-coupled pMOS
# starts to conduct.
TURN = 0.8
# the separate runs must add up to the D-Q within this fraction of it
TOLERANCE = 0.10

# drivers, twins and loads as the bench deck writes them in the block's arrangement; its
# zero-volt sensors join ddrv to D and dbdrv to DB
BENCH_LINES = (
    "xdrvd nd ddrv vdrv 0 hvinv_x1",
    "xdrvdb ddrv dbdrv vdrv 0 hvinv_x1",
    "cwd ddrv 0 {cwire}",
    "cwdb dbdrv 0 {cwire}",
    "xtwind_r nd twind_r vdrv 0 hvinv_x1",
    "xtwind_f nd twind_f vdrv 0 hvinv_x1",
    "xtwindb_r twind_r twindb_r vdrv 0 hvinv_x1",
    "xtwindb_f twind_f twindb_f vdrv 0 hvinv_x1",
    "ctwind_r twind_r 0 {cwire + cpin_d_rise}",
    "ctwindb_r twindb_r 0 {cwire + cpin_db_fall}",
    "ctwind_f twind_f 0 {cwire + cpin_d_fall}",
    "ctwindb_f twindb_f 0 {cwire + cpin_db_rise}",
    "cq q 0 {cload + cwire}",
    "cqb qb 0 {cload + cwire}",
)
SENSORS = ("vsensed ddrv d 0", "vsensedb dbdrv db 0")
JOINED = {"ddrv": "d", "dbdrv": "db"}
BENCH_PARAMS = ("cwire", "cload")

# nodes held by the supplies in every stage run
SUPPLIES = ("0", "vdd", "vdrv")

WRDATA = "wrdata sweep.dat " + " ".join(f"v({name})" for name in figures.SWEEP_NAMES)
FULL_DATA = "split.dat"
STAGE_DATA = "stage.dat"

KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
INNER = "dut_"

# the bench's four output edges: data sense and output
EDGES = {"Q rise": ("rise", "q"), "QB fall": ("rise", "qb"),
         "Q fall": ("fall", "q"), "QB rise": ("fall", "qb")}
OTHER = {"rise": "fall", "fall": "rise"}
RISING = {"rise": "rising", "fall": "falling"}

DRIVER_STAGE = "D's driver"
INVERTER_STAGE = "DB's inverter"
PASS_STAGE = "pass device against the cross-coupled pMOS"
REGENERATION_STAGE = "regeneration"
OUTPUT_STAGE = "output inverter into 25 fF"


class SplitError(RuntimeError):
    pass


def label(node):
    """A node as the cell and the bench name it: D, DB, Q, QB, A, B, or a twin."""
    if node.startswith(INNER):
        return node[len(INNER):].upper()
    for twins in figures.TWINS.values():
        for name, _, pin in twins:
            if node == name:
                return f"{pin}'s twin"
    return node.upper()


@dataclass(frozen=True)
class Boundary:
    node: str
    fraction: float
    sense: str

    def __str__(self):
        return f"{label(self.node)} at {self.fraction:.0%}, {self.sense}"


@dataclass(frozen=True)
class Stage:
    name: str
    own: tuple
    start: Boundary
    stop: Boundary


def chain(sense, output, reference="D"):
    """The stages from the earlier twin to the output for one data sense.

    A follows D and B follows DB. The pin that falls pulls its own node down through the pass
    device, B for rising data and A for falling data, so DB's inverter is a stage of rising
    data only. Q is driven from B and QB from A.
    """
    if sense not in OTHER:
        raise SplitError(f"no data sense {sense!r}")
    if output not in ("q", "qb"):
        raise SplitError(f"no output {output!r}")
    if reference != "D":
        raise SplitError(f"{reference}'s twin crossed first; the split takes the block's "
                         "arrangement, where D's twin leads")
    other = OTHER[sense]
    twin, twin_db = (name for name, _, _ in figures.TWINS[sense])
    node_sense = {"dut_a": sense, "dut_b": other}
    pin, low = ("db", "dut_b") if sense == "rise" else ("d", "dut_a")
    driven = "dut_b" if output == "q" else "dut_a"
    output_sense = sense if output == "q" else other

    stages = [Stage(DRIVER_STAGE, ("d", twin, twin_db), Boundary(twin, HALF, sense),
                    Boundary("d", HALF, sense))]
    if pin == "db":
        stages.append(Stage(INVERTER_STAGE, ("db",), Boundary("d", HALF, sense),
                            Boundary("db", HALF, other)))
    turn = Boundary(low, TURN, "fall")
    middle = Boundary(driven, HALF, node_sense[driven])
    stages += [Stage(PASS_STAGE, (low,), Boundary(pin, HALF, "fall"), turn),
               Stage(REGENERATION_STAGE, ("dut_a", "dut_b"), turn, middle),
               Stage(OUTPUT_STAGE, (output,), middle, Boundary(output, HALF, output_sense))]
    return stages


def worse_edge(point):
    """Data sense, output and D-Q of the slowest of the point's four output edges."""
    try:
        delay, edge = point.delay()
    except figures.FigureError as err:
        raise SplitError(str(err)) from None
    sense, output = EDGES[edge]
    return sense, output, delay


@dataclass(frozen=True)
class Window:
    earliest: float
    clock: float
    end: float


def edge_window(run, sense, vdd):
    """Where the bench looks for a data edge of this sense: rising data before the run's first
    clock edge, falling data before its second, each up to a period after its edge."""
    half = 0.5 * vdd
    first = waves.first_crossing(run, "clk", half, "rise", run.time[0])
    second = None if first is None else waves.first_crossing(run, "clk", half, "rise",
                                                            first + 1e-12)
    if second is None:
        raise SplitError("the run holds fewer than two rising clock edges")
    period = second - first
    clock = first if sense == "rise" else second
    earliest = run.time[0] if sense == "rise" else clock - 0.5 * period
    return Window(earliest, clock, min(clock + period, run.time[-1]))


def boundary_time(run, boundary, vdd, window):
    """The boundary's first crossing in the window; outputs are looked for after the clock
    edge, as the bench does."""
    start = window.clock if boundary.node in ("q", "qb") else window.earliest
    time = waves.first_crossing(run, boundary.node, boundary.fraction * vdd, boundary.sense,
                                start, window.end)
    if time is None:
        raise SplitError(f"{label(boundary.node)} does not {boundary.sense} through "
                         f"{boundary.fraction:.0%} of VDD between {start * 1e9:.3f} and "
                         f"{window.end * 1e9:.3f} ns")
    return time


def stage_delay(run, stage, vdd, window):
    return (boundary_time(run, stage.stop, vdd, window)
            - boundary_time(run, stage.start, vdd, window))


def sum_ratio(total, dq, tolerance=TOLERANCE):
    """Sum of the separate runs over the D-Q; outside 1 +- tolerance is an error."""
    if not (np.isfinite(total) and np.isfinite(dq)) or not dq > 0:
        raise SplitError(f"cannot compare a sum of {total!r} with a D-Q of {dq!r}")
    ratio = total / dq
    if abs(total - dq) > tolerance * dq:
        raise SplitError(f"the separate runs add up to {total * 1e12:.1f} ps against a D-Q of "
                         f"{dq * 1e12:.1f} ps, ratio {ratio:.3f}, outside {tolerance:.0%}")
    return ratio


# netlists

@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    tail: str

    def line(self):
        return " ".join((self.name,) + self.nodes + (self.tail,))


def bench_net(net):
    upper = net.upper()
    if upper in bench.BENCH_NETS:
        return bench.BENCH_NETS[upper]
    return INNER + net.lower()


def latch_elements(text, source="the latch"):
    """Devices and capacitors of the latch, its nets named as in the bench (inner nets dut_*)."""
    ports = None
    elements = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == LATCH
            if inside:
                if ports is not None:
                    raise SplitError(f"{source}: two subcircuits {LATCH}")
                ports = [word.upper() for word in words[2:] if "=" not in word]
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head[0] == "x" and len(words) >= 6 and words[5].lower() in KIT_DEVICES:
            nodes, tail = words[1:5], " ".join(words[5:])
            name = "xdut_" + words[0]
        elif head[0] == "c" and len(words) == 4:
            nodes, tail = words[1:3], words[3]
            name = "cdut_" + words[0]
        else:
            raise SplitError(f"{source}: cannot read {line.strip()!r} in {LATCH}")
        elements.append(Element(name, tuple(bench_net(net) for net in nodes), tail))
    if ports is None:
        raise SplitError(f"{source}: no .subckt {LATCH}")
    if tuple(ports) != LATCH_PORTS:
        raise SplitError(f"{source}: {LATCH} has ports {' '.join(ports)}, expected "
                         f"{' '.join(LATCH_PORTS)}")
    inner = sorted({node for element in elements for node in element.nodes
                    if node.startswith(INNER)})
    for net in ("dut_a", "dut_b"):
        if net not in inner:
            raise SplitError(f"{source}: {LATCH} has no inner net {label(net).lower()}")
    return elements, inner


def bench_elements(deck):
    """The bench's drivers, twins and loads, after checking that the deck still writes them so."""
    lines = {line.strip() for line in deck.splitlines()}
    missing = [line for line in BENCH_LINES + SENSORS if line not in lines]
    if missing:
        raise SplitError(f"the bench deck no longer holds {missing[0]!r}")
    elements = []
    for line in BENCH_LINES:
        words = line.split()
        count = 4 if words[0].startswith("x") else 2
        nodes = tuple(JOINED.get(node, node) for node in words[1:1 + count])
        elements.append(Element(words[0], nodes, " ".join(words[1 + count:])))
    return elements


def deck_params(deck, names):
    """Values of .param names as the deck gives them."""
    found = {}
    for line in deck.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                if name in names:
                    found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SplitError(f"the bench deck sets no {', '.join(missing)}")
    return found


# decks

def full_deck(corner, netlists, offset_ps, inner, deck=bench.DECK):
    """The bench deck at one offset, writing the pins, the ramp and the latch's inner nets."""
    values = {"offmin": f"{offset_ps:g}p", "offmax": f"{offset_ps:g}p", "energy": 0,
              "balanced": 0}
    text = bench.deck_text(corner, netlists, values, deck=deck)
    if text.count(WRDATA) != 1:
        raise SplitError(f"the bench deck has no single line {WRDATA!r}")
    saved = " ".join(f"v(xdut.{net[len(INNER):]})" for net in inner)
    return text.replace(WRDATA, f"wrdata {FULL_DATA} "
                        + " ".join(f"v({name})" for name in figures.SWEEP_NAMES)
                        + f" v(nd) {saved}")


def full_names(inner):
    return figures.SWEEP_NAMES + ("nd",) + tuple(inner)


def pwl_lines(name, node, time, values):
    """A voltage source that plays back a waveform; times that do not rise are dropped."""
    keep = np.concatenate(([True], np.diff(time) > 0))
    pairs = [f"{t:.12g} {v:.6g}" for t, v in zip(time[keep], values[keep])]
    lines = [f"{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    lines.append("+ )")
    return lines


def stage_circuit(stage, world):
    """Every element that touches a node of the stage, and the other nodes those elements
    reach, which the stage run drives with their measured waveforms."""
    own = set(stage.own)
    kept = [element for element in world if own & set(element.nodes)]
    driven = sorted({node for element in kept for node in element.nodes}
                    - own - set(SUPPLIES))
    return kept, driven


def stage_deck(stage, world, full, corner, driver, params, root):
    kept, driven = stage_circuit(stage, world)
    missing = [node for node in driven + list(stage.own) if node not in full.columns]
    if missing:
        raise SplitError(f"{stage.name}: no measured waveform of {label(missing[0])} to drive "
                         "it with")
    lines = spice.header(f"hvdptpl_x1 split, {stage.name} alone", corner, driver, root)
    lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    lines += ["vvdd vdd 0 {vdd}", "vvdrv vdrv 0 {vdd}"]
    for node in driven:
        lines += pwl_lines(f"vplay_{node}", node, full.time, full[node])
    lines += [element.line() for element in kept]
    # the operating point of the cross-coupled pair alone can settle in either state, so the
    # stage's own nodes start where the full run had them
    lines.append(".ic " + " ".join(f"v({node})={full[node][0]:.6g}" for node in stage.own))
    saved = saved_nodes(stage)
    lines += [".control", "set wr_singlescale", f"tran 2p {full.time[-1]:.12g} 0 10p",
              f"wrdata {STAGE_DATA} " + " ".join(f"v({node})" for node in saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def saved_nodes(stage):
    nodes = list(stage.own)
    for boundary in (stage.start, stage.stop):
        if boundary.node not in nodes:
            nodes.append(boundary.node)
    return tuple(nodes)


def read_run(path, names):
    """The one transient in a wrdata file; a missing, garbled or split file is an error."""
    try:
        runs = waves.read_blocks(path, names)
    except waves.WaveError as err:
        raise SplitError(str(err)) from None
    if len(runs) != 1:
        raise SplitError(f"{path}: {len(runs)} runs, expected 1")
    return runs[0]


# the split

@dataclass
class Result:
    corner: str
    offset_ps: float
    offset: float
    sense: str
    output: str
    dq: float
    stages: list
    full: list
    separate: list
    latch: str
    driver: str

    @property
    def total(self):
        return float(sum(self.separate))


def default_offset(corner, netlists, folder, sweep=study.SWEEP_PS):
    """The least-D-Q offset of the worse data sense, on the bench's sweep grid, ps."""
    start, stop, step = sweep
    result = bench.run_sweep(corner, netlists, folder, start, stop, step)
    setup = figures.sweep_setup(result.points)
    sense, _ = EDGES[setup.worst_edge]
    least = figures.sense_setup(result.points, sense).least_offset
    return round(least * 1e12 / step) * step


def split(corner, latch, driver, folder, offset_ps=None):
    folder = Path(folder)
    latch, driver = Path(latch), Path(driver)
    try:
        pool.check_ports(driver, DRIVER, DRIVER_PORTS)
    except pool.NetlistError as err:
        raise SplitError(str(err)) from None
    try:
        latch_text = latch.read_text()
    except OSError as err:
        raise SplitError(f"{latch}: cannot read: {err.strerror}") from None
    elements, inner = latch_elements(latch_text, str(latch))
    netlists = [latch, driver]
    if offset_ps is None:
        offset_ps = default_offset(corner, netlists, folder / "sweep")

    # full bench point
    deck = full_deck(corner, netlists, offset_ps, inner)
    world = bench_elements(deck) + elements
    params = {"vdd": f"{corner.vdd:g}", **deck_params(deck, BENCH_PARAMS)}
    root = spice.kit_root()
    ngspice = spice.find_ngspice()
    work = folder / "full"
    (work / FULL_DATA).unlink(missing_ok=True)
    pins = spice.run(deck, work, [f"{name}_ff" for name in bench.PINS], ngspice, root)
    params.update({name: f"{pins[name + '_ff']:.6g}f" for name in bench.PINS})
    full = read_run(work / FULL_DATA, full_names(inner))
    try:
        point = figures.sweep_point(full, corner.vdd)
    except figures.FigureError as err:
        raise SplitError(str(err)) from None
    sense, output, dq = worse_edge(point)
    edge = getattr(point, sense)
    stages = chain(sense, output, edge.reference)
    window = edge_window(full, sense, corner.vdd)
    full_delays = [stage_delay(full, stage, corner.vdd, window) for stage in stages]
    joined = (boundary_time(full, stages[-1].stop, corner.vdd, window)
              - boundary_time(full, stages[0].start, corner.vdd, window))
    if abs(joined - dq) > 1e-15:
        raise SplitError(f"the stages run {joined * 1e12:.2f} ps from the twin to the output, "
                         f"the bench's D-Q is {dq * 1e12:.2f} ps")

    # each stage alone
    def one(index):
        stage = stages[index]
        where = folder / f"stage{index + 1}"
        (where / STAGE_DATA).unlink(missing_ok=True)
        spice.run(stage_deck(stage, world, full, corner, driver, params, root), where, [],
                  ngspice, root)
        run = read_run(where / STAGE_DATA, saved_nodes(stage))
        return stage_delay(run, stage, corner.vdd, window)

    with ThreadPoolExecutor(max_workers=min(pool.workers(), len(stages))) as executor:
        separate = list(executor.map(one, range(len(stages))))
    return Result(corner.name, offset_ps, edge.offset, sense, output, dq, stages, full_delays,
                  separate, str(latch), str(driver))


def report(result):
    """The split as a table in ps, then the sum of the separate runs against the D-Q."""
    edge = f"{label(result.output)} {result.sense if result.output == 'q' else OTHER[result.sense]}"
    lines = [f"corner {result.corner}, offset {result.offset * 1e12:+.2f} ps "
             f"(bench offset {result.offset_ps:g} ps), {RISING[result.sense]} D, {edge}",
             f"latch {result.latch}, drivers {result.driver}", "",
             "| stage | from | to | full run (ps) | separate run (ps) |",
             "|---|---|---|---|---|"]
    for stage, full, separate in zip(result.stages, result.full, result.separate):
        lines.append(f"| {stage.name} | {stage.start} | {stage.stop} | {full * 1e12:.1f} | "
                     f"{separate * 1e12:.1f} |")
    lines.append(f"| sum | {result.stages[0].start} | {result.stages[-1].stop} | "
                 f"{sum(result.full) * 1e12:.1f} | {result.total * 1e12:.1f} |")
    ratio = result.total / result.dq
    verdict = "within" if abs(result.total - result.dq) <= TOLERANCE * result.dq else "outside"
    lines += ["", f"D-Q {result.dq * 1e12:.1f} ps, separate runs {result.total * 1e12:.1f} ps, "
              f"ratio {ratio:.3f}, {verdict} {TOLERANCE:.0%}"]
    return "\n".join(lines) + "\n"


def wiring_value(items):
    """--wiring as bench.schematic_text takes it: one value in farad, or NET=FARAD pairs."""
    if not items:
        raise SplitError("a schematic needs --wiring")
    try:
        if len(items) == 1 and "=" not in items[0]:
            return float(items[0])
        pairs = [item.split("=", 1) for item in items]
        if any(len(pair) != 2 for pair in pairs):
            raise ValueError
        return {net: float(value) for net, value in pairs}
    except ValueError:
        raise SplitError(f"--wiring {' '.join(items)}: give one value in farad, or NET=FARAD "
                         "for every net inside the cell") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.dptpl.split")
    parser.add_argument("--corner", required=True)
    latch = parser.add_mutually_exclusive_group(required=True)
    latch.add_argument("--netlist", type=Path, help="the latch's extracted netlist")
    latch.add_argument("--schematic", type=Path, help="the latch's CDL, with --wiring")
    parser.add_argument("--wiring", action="append", default=[], metavar="FARAD|NET=FARAD")
    parser.add_argument("--driver", required=True, type=Path, help="hvinv_x1's netlist")
    parser.add_argument("--offset-ps", type=float,
                        help="default: the bench's least-D-Q offset of the worse sense")
    parser.add_argument("--out", type=Path, help="default: build/study/dptpl/split_CORNER.txt")
    parser.add_argument("--work", type=Path, help="default: build/study/dptpl/split_CORNER/")
    args = parser.parse_args(argv)

    out = args.out or STUDY / f"split_{args.corner}.txt"
    folder = args.work or STUDY / f"split_{args.corner}"
    try:
        corner = read_corner(LIMITS, args.corner)
        if args.schematic:
            folder.mkdir(parents=True, exist_ok=True)
            latch = folder / f"{LATCH}.spice"
            latch.write_text(bench.schematic_text(args.schematic.read_text(),
                                                  wiring_value(args.wiring), str(args.schematic)))
        elif args.wiring:
            raise SplitError("--wiring goes with --schematic")
        else:
            latch = args.netlist
        result = split(corner, latch, args.driver, folder, args.offset_ps)
        text = report(result)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(text, end="")
        sum_ratio(result.total, result.dq)
    except (CornerError, SplitError, bench.BenchError, figures.FigureError, waves.WaveError,
            spice.SimulationError, ValueError, OSError) as err:
        print(f"split: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
