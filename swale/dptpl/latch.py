"""The pulsed latch hvdptpl_x1: its runs, measurements and searches."""

import math
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from swale.char import grid, spice
from swale.char.jobs import ramp_ns
from swale.dptpl import bench, figures, waves

CELL = "hvdptpl_x1"
PORTS = ["CLK", "D", "DB", "Q", "QB", "VDD", "VSS"]
COLUMNS = ("clk", "d", "db", "q", "qb", "ivdd", "iclk", "id", "idb")

# clock transition index of the latch's CLK->Q tables, ns; the pulse closes at slow clock edges
CLOCK_SLEWS_NS = (0.03, 0.06, 0.1, 0.16, 0.26, 0.4, 0.64)

# constraint tables: CLK transition by data transition, ns, at the load of the specification
CONSTRAINT_CLOCK_NS = (0.03, 0.2, 0.6)
CONSTRAINT_DATA_NS = (0.03, 0.16, 0.32)
CONSTRAINT_LOAD_PF = 0.025

# setup and hold are where CLK->Q has grown by this share of its settled value
GROWTH = 0.10

# searches: the first entry over the whole window, every other from its neighbour's result
WINDOW_NS = (-1.2, 1.2)
FIRST_STEPS = 12
NEIGHBOUR_NS = 0.1
NEIGHBOUR_STEPS = 8

# CLK max_transition: data this late still captured in the block's arrangement
LATE_NS = 0.1
MAX_SLEW_STEPS = 8

# pulse widths, ns, searched on a log scale from the narrowest pulse the ramps can form
WIDTH_NS = (0.01, 2.0)
WIDTH_STEPS = 10

# time before the first clock edge, between edges, and the clock's high time, ns
START_NS = 0.2
GAP_NS = 2.5
HIGH_NS = 1.2


class LatchError(ValueError):
    """A latch run that can give no figure; names the run's folder."""


@dataclass(frozen=True)
class Run:
    """One transient: clock edges and data edges as (time of 50%, rising) in ns.

    DB is D's complement, so the pair crosses 50% together. D starts at d_start.
    """
    clock: tuple
    data: tuple
    clock_slew: float
    data_slew: float
    load: float
    stop: float
    d_start: bool = False


def _pwl(edges, slew, vdd, start_high=False):
    ramp = ramp_ns(slew)
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for time, rising in edges:
        if rising == (level > 0):
            raise LatchError(f"edge at {time:g} ns does not change the level")
        begin = time - ramp / 2
        if begin <= points[-1][0]:
            raise LatchError(f"edge at {time:g} ns overlaps the one before")
        target = vdd if rising else 0.0
        points += [(begin, level), (begin + ramp, target)]
        level = target
    return "pwl(" + " ".join(f"{t:.6g}n {v:g}" for t, v in points) + ")"


def step_ns(run):
    return min(ramp_ns(min(run.clock_slew, run.data_slew)) / 10, 0.005)


def deck(run, corner, netlist, root, probe=""):
    lines = spice.header(f"{CELL} latch run at {corner.name}", corner, netlist, root)
    vdd = corner.vdd
    complement = [(time, not rising) for time, rising in run.data]
    lines += [
        f"xdut clk d db q qb vdd 0 {CELL}",
        f"vvdd vdd 0 {vdd:g}",
        f"vclk clk 0 {_pwl(run.clock, run.clock_slew, vdd)}",
        f"vd d 0 {_pwl(run.data, run.data_slew, vdd, run.d_start)}",
        f"vdb db 0 {_pwl(complement, run.data_slew, vdd, not run.d_start)}",
        f"cq q 0 {run.load * 1e3:g}f",
        f"cqb qb 0 {run.load * 1e3:g}f",
        ".control",
        "set wr_singlescale",
        f"tran {step_ns(run):g}n {run.stop:g}n 0 {step_ns(run):g}n",
        "wrdata run.dat v(clk) v(d) v(db) v(q) v(qb) i(vvdd) i(vclk) i(vd) i(vdb)" + probe,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(run, corner, netlist, folder, probe=(), root=None):
    """Run one transient in its folder; Waves with times in ns."""
    root = root or spice.kit_root()
    extra = "".join(f" v(xdut.{name})" for name in probe)
    text = deck(run, corner, netlist, root, extra)
    spice.run(text, folder, (), spice.find_ngspice(), root)
    try:
        block, = waves.read_blocks(Path(folder) / "run.dat", COLUMNS + tuple(probe))
    except ValueError as err:
        raise LatchError(f"{folder}: {err}") from None
    block.time = block.time * 1e9
    return block


@dataclass
class Capture:
    """What one clock edge did to Q and QB: delays and slews in ns, None where it did nothing."""
    q_delay: float = None
    qb_delay: float = None
    q_slew: float = None
    qb_slew: float = None
    held: bool = False

    @property
    def delays(self):
        return (self.q_delay, self.qb_delay)


def capture(block, edge, value, stop, vdd):
    """Q's and QB's response to the clock edge at time edge (ns) that should store value.

    held: each output reached its new rail within 10% of the swing and stayed there until stop.
    """
    clock = waves.first_crossing(block, "clk", vdd / 2, "rise", edge - 1.0, edge + 1.0)
    if clock is None:
        raise LatchError(f"no rising clock edge near {edge} ns")
    result = Capture(held=True)
    for name, high in (("q", value), ("qb", not value)):
        sense = "rise" if high else "fall"
        cross = waves.first_crossing(block, name, vdd / 2, sense, clock, stop)
        band = (0.9 * vdd, 0.8 * vdd, 0.2 * vdd) if high else (0.1 * vdd, 0.2 * vdd, 0.8 * vdd)
        reach = waves.first_crossing(block, name, band[0], sense, clock, stop)
        if cross is None or reach is None:
            result.held = False
            continue
        _, column = block.window(reach, stop)
        values = column[name]
        inside = values >= band[0] - 1e-9 if high else values <= band[0] + 1e-9
        if not np.all(inside):
            result.held = False
        first = waves.first_crossing(block, name, band[2], sense, clock, stop)
        second = waves.first_crossing(block, name, band[1], sense, clock, stop)
        delay = cross - clock
        slew = None if first is None or second is None else second - first
        if name == "q":
            result.q_delay, result.q_slew = delay, slew
        else:
            result.qb_delay, result.qb_slew = delay, slew
    return result


def grown(capture_, settled, growth=GROWTH):
    """True when either output's delay exceeds its settled delay by more than growth."""
    return any(delay > (1 + growth) * ref for delay, ref in zip(capture_.delays, settled))


# searches

class SearchError(LatchError):
    """A search whose window holds no boundary, or whose ends pass the wrong way round."""


def bisect(passes, low, high, steps, early_passes, scale="linear"):
    """The passing end of the boundary between passing and failing values, after steps halvings.

    early_passes says which end must pass: the low end for setup, the high end for hold and
    widths. Both ends are tried first, so a window with no boundary fails.
    """
    if not low < high:
        raise SearchError(f"empty window {low:g} to {high:g}")
    if scale == "log" and low <= 0:
        raise SearchError(f"a log window must be positive, not {low:g}")
    low_passes, high_passes = passes(low), passes(high)
    if low_passes == high_passes:
        word = "passes" if low_passes else "fails"
        raise SearchError(f"the check {word} at both ends of {low:g} to {high:g}")
    if low_passes != early_passes:
        raise SearchError(f"the check passes at the {'high' if low_passes is False else 'low'} "
                          f"end of {low:g} to {high:g}, not the {'low' if early_passes else 'high'}")
    for _ in range(steps):
        middle = math.sqrt(low * high) if scale == "log" else (low + high) / 2
        if passes(middle) == low_passes:
            low = middle
        else:
            high = middle
    return low if low_passes else high


def worst(values):
    """The larger of several figures: the slower output's delay."""
    return max(values)


def least(values):
    """The smaller of several figures: the tighter corner's CLK slew limit."""
    return min(values)


def liberty_setup(offset, settled):
    """Liberty setup from the offset where CLK->Q has grown by GROWTH: that growth is added, so a
    path timed to zero slack gains no lateness from one latch to the next."""
    return -offset + GROWTH * worst(settled)


# timelines, ns

@dataclass(frozen=True)
class Timeline:
    """A first clock edge that stores the old value, then the edge under test."""
    clock_slew: float
    high: float = HIGH_NS

    @property
    def ramp(self):
        return ramp_ns(self.clock_slew)

    @property
    def first(self):
        return START_NS + self.ramp / 2

    @property
    def edge(self):
        return self.first + self.high + self.ramp + GAP_NS + self.ramp

    @property
    def stop(self):
        return self.edge + 2.0 + self.ramp

    def clock(self, high=None, low=None):
        """Edges of CLK; high sets the tested edge's high time, low the time before it."""
        fall = self.first + self.high + self.ramp
        edge = self.edge if low is None else fall + low
        width = self.high + self.ramp if high is None else high
        return ((self.first, True), (fall, False), (edge, True), (edge + width, False)), edge


@dataclass
class Runner:
    """Runs of one corner on one netlist; at most `slots` ngspice processes at once."""
    corner: object
    netlist: Path
    folder: Path
    slots: object
    driver: Path = None
    root: Path = None
    count: int = 0
    _settled: dict = field(default_factory=dict)
    _lock: object = field(default_factory=threading.Lock)

    def simulate(self, run, tag, probe=()):
        with self._lock:
            self.count += 1
        with self.slots:
            return simulate(run, self.corner, self.netlist, Path(self.folder) / tag, probe,
                            self.root)

    def setup_run(self, value, clock_slew, data_slew, offset, tag, load=CONSTRAINT_LOAD_PF):
        """Q holds !value; D moves to value at offset from the tested clock edge."""
        line = Timeline(clock_slew)
        clock, edge = line.clock()
        run = Run(clock, ((edge + offset, value),), clock_slew, data_slew, load, line.stop,
                  d_start=not value)
        block = self.simulate(run, tag)
        return capture(block, edge, value, line.stop, self.corner.vdd)

    def hold_run(self, value, clock_slew, data_slew, offset, tag, load=CONSTRAINT_LOAD_PF):
        """D moves to value well before the tested edge and back at offset after it."""
        line = Timeline(clock_slew)
        clock, edge = line.clock()
        data = ((edge - 1.8, value), (edge + offset, not value))
        run = Run(clock, data, clock_slew, data_slew, load, line.stop, d_start=not value)
        block = self.simulate(run, tag)
        return capture(block, edge, value, line.stop, self.corner.vdd)

    def settle(self, value, clock_slew):
        """Measure CLK->Q and CLK->QB with the data long settled, for the searches to read."""
        tag = f"settled/{'rise' if value else 'fall'}_c{clock_slew:g}"
        result = self.setup_run(value, clock_slew, CONSTRAINT_DATA_NS[0], WINDOW_NS[0], tag)
        if not result.held:
            raise LatchError(f"{self.folder}/{tag}: data settled for {-WINDOW_NS[0]:g} ns "
                             "is not stored")
        self._settled[(value, clock_slew)] = result.delays
        return result.delays

    def settled(self, value, clock_slew):
        try:
            return self._settled[(value, clock_slew)]
        except KeyError:
            raise LatchError(f"no settled CLK->Q for value {int(value)} at clock slew "
                             f"{clock_slew:g} ns") from None

    def works(self, result, value, clock_slew):
        return result.held and not grown(result, self.settled(value, clock_slew))


# constraints

@dataclass(frozen=True)
class Entry:
    """One entry of a constraint table; sense is the constrained data edge's, rise or fall."""
    kind: str
    sense: str
    clock: int
    data: int

    @property
    def tag(self):
        return f"{self.kind}/{self.sense}_c{self.clock}d{self.data}"

    @property
    def neighbour(self):
        if self.clock > 0:
            return Entry(self.kind, self.sense, self.clock - 1, self.data)
        if self.data > 0:
            return Entry(self.kind, self.sense, self.clock, self.data - 1)
        return None


HOLD_WINDOW_NS = (-0.6, 1.2)


def entries():
    """Every constraint entry, neighbours first."""
    found = []
    for level in range(len(CONSTRAINT_CLOCK_NS) + len(CONSTRAINT_DATA_NS) - 1):
        for kind in ("setup", "hold"):
            for sense in ("rise", "fall"):
                for i in range(len(CONSTRAINT_CLOCK_NS)):
                    j = level - i
                    if 0 <= j < len(CONSTRAINT_DATA_NS):
                        found.append(Entry(kind, sense, i, j))
    return found


def search_entry(runner, entry, start=None):
    """The boundary offset of one entry, ns: the earliest passing data change after the edge for
    hold, the latest passing arrival for setup. start is the neighbour's boundary."""
    clock = CONSTRAINT_CLOCK_NS[entry.clock]
    data = CONSTRAINT_DATA_NS[entry.data]
    rising = entry.sense == "rise"
    full = WINDOW_NS if entry.kind == "setup" else HOLD_WINDOW_NS
    if start is None:
        low, high, steps = full[0], full[1], FIRST_STEPS
    else:
        low = max(full[0], start - NEIGHBOUR_NS)
        high = min(full[1], start + NEIGHBOUR_NS)
        steps = NEIGHBOUR_STEPS
    trial = iter(range(10 ** 6))

    if entry.kind == "setup":
        def passes(offset):
            result = runner.setup_run(rising, clock, data, offset, f"{entry.tag}/{next(trial)}")
            return runner.works(result, rising, clock)
        early = True
    else:
        # the stored value is the one the late edge leaves
        def passes(offset):
            result = runner.hold_run(not rising, clock, data, offset,
                                     f"{entry.tag}/{next(trial)}")
            return runner.works(result, not rising, clock)
        early = False
    try:
        return bisect(passes, low, high, steps, early)
    except SearchError as err:
        raise SearchError(f"{runner.folder}/{entry.tag}: {err}") from None


# clock pin limits

def max_clock_slew(runner, low=CONSTRAINT_CLOCK_NS[0], high=grid.SLEWS_NS[-1]):
    """Largest clock transition, ns, at which data LATE_NS after the edge is still stored, in
    the block's arrangement: the latch bench at that one offset, D from an hvinv_x1 and DB from
    D, timed from the earlier twin."""
    if runner.driver is None:
        raise LatchError("the CLK slew limit needs the hvinv_x1 netlist of the block's drivers")
    trial = iter(range(10 ** 6))

    def passes(slew):
        ramp = ramp_ns(slew)
        period = max(2.0, 2 * (ramp + 1.5))
        values = {"tclk": f"{ramp:.4f}n", "period": f"{period:.4f}n"}
        folder = Path(runner.folder) / f"max_transition/{next(trial)}"
        late = round(LATE_NS * 1e3)
        try:
            with runner.slots:
                result = bench.run_sweep(runner.corner, [runner.netlist, runner.driver], folder,
                                         late, late, 10, values=values, chunks=1)
        except bench.BenchError as err:
            raise LatchError(str(err)) from None
        try:
            return bool(figures.capture_late(result.points))
        except figures.FigureError as err:
            raise LatchError(f"{folder}: {err}") from None

    if passes(high):
        return high
    try:
        return bisect(passes, low, high, MAX_SLEW_STEPS, True, scale="log")
    except SearchError as err:
        raise SearchError(f"{runner.folder}/max_transition: {err}") from None


def min_width(runner, phase, clock_slew=CONSTRAINT_CLOCK_NS[0]):
    """Least high or low time of CLK, ns at 50%, at which settled data is stored in time.

    Where the narrowest pulse that the clock's ramps can form still stores the data, that
    pulse's width is given.
    """
    line = Timeline(clock_slew)
    trial = iter(range(10 ** 6))

    def passes(width):
        if phase == "high":
            clock, edge = line.clock(high=width)
            data = ((edge - 1.0, True),)
        else:
            clock, edge = line.clock(low=width)
            data = ((line.first + 0.6 + line.ramp, True),)
        run = Run(clock, data, clock_slew, CONSTRAINT_DATA_NS[0], CONSTRAINT_LOAD_PF,
                  edge + 2.0 + line.ramp)
        block = runner.simulate(run, f"width_{phase}/{next(trial)}")
        result = capture(block, edge, True, run.stop, runner.corner.vdd)
        return runner.works(result, True, clock_slew)

    narrowest = ramp_ns(clock_slew) + WIDTH_NS[0]
    if passes(narrowest):
        return narrowest
    try:
        return bisect(passes, narrowest, WIDTH_NS[1], WIDTH_STEPS, False, scale="log")
    except SearchError as err:
        raise SearchError(f"{runner.folder}/width_{phase}: {err}") from None


# clock arcs, energy and pin charge

ARC_DATA_SLEW_NS = 0.16


def _energy(block, start, stop, vdd):
    """Energy drawn from VDD between two times, joules."""
    time, columns = block.window(start, stop)
    if len(time) < 2:
        raise LatchError(f"no samples between {start:g} and {stop:g} ns")
    return -vdd * float(np.trapezoid(columns["ivdd"], time)) * 1e-9


def _charge(block, name, start, stop):
    time, columns = block.window(start, stop)
    if len(time) < 2:
        raise LatchError(f"no samples between {start:g} and {stop:g} ns")
    return float(np.trapezoid(columns[name], time)) * 1e-9


@dataclass
class ArcPoint:
    """Settled data stored as 1, then 0, then 0 again: delays and slews in ns, energies in J
    before leakage and load, CLK charge in C."""
    rise: Capture
    fall: Capture
    energy_rise: float
    energy_fall: float
    energy_idle: float
    energy_clock_fall: float
    windows: tuple
    clock_charge: tuple


def arc_point(runner, i, j):
    slew = CLOCK_SLEWS_NS[i]
    load = grid.LOADS_PF[j]
    vdd = runner.corner.vdd
    ramp = ramp_ns(slew)
    half = 1.0 + ramp + 12.0 * load
    first = START_NS + ramp / 2
    rises = [first + 2 * half * k for k in range(4)]
    clock = []
    for edge in rises:
        clock += [(edge, True), (edge + half, False)]
    data = ((rises[0] + 1.5 * half, True), (rises[1] + 1.5 * half, False))
    stop = rises[3] + 2 * half
    run = Run(tuple(clock), data, slew, ARC_DATA_SLEW_NS, load, stop)
    tag = f"arcs/c{i}l{j}"
    block = runner.simulate(run, tag)
    where = f"{runner.folder}/{tag}"

    rise = capture(block, rises[1], True, rises[2] - ramp, vdd)
    fall = capture(block, rises[2], False, rises[3] - ramp, vdd)
    for name, result in (("storing 1", rise), ("storing 0", fall)):
        if not result.held or None in (result.q_slew, result.qb_slew):
            raise LatchError(f"{where}: settled data is not stored ({name})")

    def window(edge):
        return edge - ramp / 2 - 0.02, edge + half - ramp / 2 - 0.02

    windows = [window(edge) for edge in rises[1:]]
    fall_start = rises[3] + half - ramp / 2 - 0.02
    windows.append((fall_start, stop))
    energies = [_energy(block, a, b, vdd) for a, b in windows]
    clock_charge = (-_charge(block, "iclk", rises[3] - ramp / 2, rises[3] + ramp / 2),
                    _charge(block, "iclk", rises[3] + half - ramp / 2, rises[3] + half + ramp / 2))
    for value in energies[:3]:
        if not value > 0:
            raise LatchError(f"{where}: a clock edge draws {value:g} J from VDD")
    return ArcPoint(rise, fall, *energies, tuple(b - a for a, b in windows), clock_charge)


CAPACITANCE_CLOCK_NS = 0.16
CAPACITANCE_DATA_NS = 0.06


def data_capacitance(runner):
    """Charge over swing of D and DB with the pass devices on: the pair crosses 50% at the middle
    of the internal pulse dck. Returns {pin: (rise pF, fall pF)}."""
    vdd = runner.corner.vdd
    line = Timeline(CAPACITANCE_CLOCK_NS)
    clock, edge = line.clock()
    run = Run(clock, ((edge - 1.0, True),), CAPACITANCE_CLOCK_NS, CAPACITANCE_DATA_NS,
              CONSTRAINT_LOAD_PF, line.stop)
    block = runner.simulate(run, "capacitance/pulse", probe=("dck",))
    opens = waves.first_crossing(block, "dck", vdd / 2, "rise", edge - 0.5, line.stop)
    closes = None if opens is None else waves.first_crossing(block, "dck", vdd / 2, "fall", opens,
                                                  line.stop)
    if closes is None:
        raise LatchError(f"{runner.folder}/capacitance/pulse: no pulse on dck")
    middle = (opens + closes) / 2
    ramp = ramp_ns(CAPACITANCE_DATA_NS)
    if closes - opens < ramp:
        raise LatchError(f"{runner.folder}/capacitance/pulse: the pulse of "
                         f"{(closes - opens) * 1e3:.0f} ps is shorter than the data ramp")
    found = {"D": [None, None], "DB": [None, None]}
    for value in (True, False):
        run = Run(clock, ((middle, value),), CAPACITANCE_CLOCK_NS, CAPACITANCE_DATA_NS,
                  CONSTRAINT_LOAD_PF, line.stop, d_start=not value)
        block = runner.simulate(run, f"capacitance/{'rise' if value else 'fall'}")
        start, stop = middle - ramp / 2, middle + ramp / 2
        for pin, column, rising in (("D", "id", value), ("DB", "idb", not value)):
            charge = _charge(block, column, start, stop)
            charge = -charge if rising else charge
            if not charge > 0:
                raise LatchError(f"{runner.folder}/capacitance: {pin} takes {charge:g} C")
            found[pin][0 if rising else 1] = charge / vdd * 1e12
    return {pin: tuple(values) for pin, values in found.items()}


def leakage(runner, clock, data, stored):
    """Power from every source, W, with the latch holding stored, by an operating point."""
    vdd = runner.corner.vdd
    level = {True: vdd, False: 0.0}
    lines = spice.header(f"{CELL} leakage at {runner.corner.name}", runner.corner,
                         runner.netlist, runner.root or spice.kit_root())
    lines += [
        f"xdut clk d db q qb vdd 0 {CELL}",
        f"vvdd vdd 0 {vdd:g}",
        f"vclk clk 0 {level[clock]:g}",
        f"vd d 0 {level[data]:g}",
        f"vdb db 0 {level[not data]:g}",
        # every inner node is guessed, as a nodeset of the outputs alone can settle midway
        f".nodeset v(xdut.a)={level[stored]:g} v(xdut.b)={level[not stored]:g} "
        f"v(q)={level[stored]:g} v(qb)={level[not stored]:g} v(xdut.c1)={level[not clock]:g} "
        f"v(xdut.c2)={level[clock]:g} v(xdut.c3)={level[not clock]:g} v(xdut.dclkb)={vdd:g} "
        "v(xdut.dck)=0 v(xdut.fa)=0 v(xdut.fb)=0",
        ".control",
        "op",
        "let power = v(vdd) * -i(vvdd) + v(clk) * -i(vclk) + v(d) * -i(vd) + v(db) * -i(vdb)",
        "let vq = v(q)",
        "let vqb = v(qb)",
        "print power vq vqb",
        ".endc",
        ".end",
    ]
    tag = f"leakage/c{int(clock)}d{int(data)}q{int(stored)}"
    with runner.slots:
        found = spice.run("\n".join(lines) + "\n", Path(runner.folder) / tag,
                          ("power", "vq", "vqb"), spice.find_ngspice(),
                          runner.root or spice.kit_root())
    if abs(found["vq"] - level[stored]) > 0.1 * vdd or abs(found["vqb"] - level[not stored]) > 0.1 * vdd:
        raise LatchError(f"{runner.folder}/{tag}: the operating point does not hold "
                         f"Q={int(stored)} (Q {found['vq']:.3f} V, QB {found['vqb']:.3f} V)")
    if found["power"] < 0:
        raise LatchError(f"{runner.folder}/{tag}: leakage of {found['power']:g} W is negative")
    return found["power"]


# the whole cell at one corner

@dataclass
class LatchModel:
    """Liberty figures of the latch at one corner: ns, pF, pJ and pW."""
    corner: object
    delay: dict            # (output, 'rise'|'fall'): [clock slew][load]
    transition: dict
    power: dict            # (output, 'rise'|'fall'): [clock slew][load]
    clock_power: dict      # 'rise'|'fall': [clock slew]
    boundary: dict         # (kind, sense): [clock][data] offsets
    constraint: dict       # (kind, sense): [clock][data] Liberty values
    settled: dict          # (sense, clock slew): (Q, QB) delays
    width: dict            # 'high'|'low': ns
    max_clock_slew: float
    capacitance: dict      # pin: (rise, fall)
    leakage: list          # ((clock, data, stored), pW)
    runs: int = 0
    raised: dict = field(default_factory=dict)   # (kind, sense): ns added for the block


def raise_constraint(model, kind, sense, amount):
    """Add amount (ns) to every entry of one constraint table, for the block's arrangement."""
    if not amount > 0:
        raise LatchError(f"a {kind} of {sense} data can only be raised, not by {amount:g} ns")
    table = model.constraint[(kind, sense)]
    model.constraint[(kind, sense)] = [[value + amount for value in row] for row in table]
    model.raised[(kind, sense)] = model.raised.get((kind, sense), 0.0) + amount


def _grid(rows, cols):
    return [[None] * cols for _ in range(rows)]


def characterise(runner, threads=64):
    """Every figure of the latch at the runner's corner."""
    from concurrent.futures import ThreadPoolExecutor

    vdd = runner.corner.vdd
    with ThreadPoolExecutor(max_workers=threads) as executor:
        settle = {(value, slew): executor.submit(runner.settle, value, slew)
                  for value in (True, False) for slew in CONSTRAINT_CLOCK_NS}
        for future in settle.values():
            future.result()

        searches = {}
        for entry in entries():
            before = searches.get(entry.neighbour) if entry.neighbour else None

            def task(entry=entry, before=before):
                start = None if before is None else before.result()
                return search_entry(runner, entry, start)
            searches[entry] = executor.submit(task)

        points = {(i, j): executor.submit(arc_point, runner, i, j)
                  for i in range(len(CLOCK_SLEWS_NS)) for j in range(len(grid.LOADS_PF))}
        widths = {phase: executor.submit(min_width, runner, phase) for phase in ("high", "low")}
        slew_limit = executor.submit(max_clock_slew, runner)
        capacitance = executor.submit(data_capacitance, runner)
        states = [(clock, data, stored) for clock in (False, True) for data in (False, True)
                  for stored in (False, True)]
        leaks = [executor.submit(leakage, runner, *state) for state in states]

        # the first failure names its run; the rest are cancelled or left to finish
        futures = (list(searches.values()) + list(points.values()) + list(widths.values())
                   + [slew_limit, capacitance] + leaks)
        for future in futures:
            if future.exception() is not None:
                for other in futures:
                    other.cancel()
                raise future.exception()

    leak = [(state, future.result() * 1e12) for state, future in zip(states, leaks)]
    mean_leak = sum(value for _, value in leak) / len(leak) * 1e-12

    rows, cols = len(CLOCK_SLEWS_NS), len(grid.LOADS_PF)
    delay = {(out, edge): _grid(rows, cols) for out in ("Q", "QB") for edge in ("rise", "fall")}
    transition = {key: _grid(rows, cols) for key in delay}
    power = {key: _grid(rows, cols) for key in delay}
    clock_power = {"rise": [None] * rows, "fall": [None] * rows}
    for (i, j), future in points.items():
        point = future.result()
        load = grid.LOADS_PF[j] * 1e-12
        # storing 1 raises Q and lowers QB; storing 0 the reverse; each charges one load
        idle = point.energy_idle - mean_leak * point.windows[2] * 1e-9
        stored_one = point.energy_rise - mean_leak * point.windows[0] * 1e-9 - load * vdd ** 2
        stored_zero = point.energy_fall - mean_leak * point.windows[1] * 1e-9 - load * vdd ** 2
        for capture_, q_edge, qb_edge, energy in ((point.rise, "rise", "fall", stored_one),
                                                  (point.fall, "fall", "rise", stored_zero)):
            delay[("Q", q_edge)][i][j] = capture_.q_delay
            delay[("QB", qb_edge)][i][j] = capture_.qb_delay
            transition[("Q", q_edge)][i][j] = capture_.q_slew
            transition[("QB", qb_edge)][i][j] = capture_.qb_slew
            power[("Q", q_edge)][i][j] = (energy - idle) / 2 * 1e12
            power[("QB", qb_edge)][i][j] = (energy - idle) / 2 * 1e12
        if j == grid.CAPACITANCE_POINT[1]:
            clock_power["rise"][i] = idle * 1e12
            clock_power["fall"][i] = (point.energy_clock_fall
                                      - mean_leak * point.windows[3] * 1e-9) * 1e12

    boundary, constraint = {}, {}
    for entry, future in searches.items():
        key = (entry.kind, entry.sense)
        boundary.setdefault(key, _grid(len(CONSTRAINT_CLOCK_NS), len(CONSTRAINT_DATA_NS)))
        constraint.setdefault(key, _grid(len(CONSTRAINT_CLOCK_NS), len(CONSTRAINT_DATA_NS)))
        offset = future.result()
        boundary[key][entry.clock][entry.data] = offset
        if entry.kind == "setup":
            settled = runner.settled(entry.sense == "rise", CONSTRAINT_CLOCK_NS[entry.clock])
            constraint[key][entry.clock][entry.data] = liberty_setup(offset, settled)
        else:
            constraint[key][entry.clock][entry.data] = offset

    width = {phase: future.result() for phase, future in widths.items()}
    point = points[(CLOCK_SLEWS_NS.index(CAPACITANCE_CLOCK_NS), grid.CAPACITANCE_POINT[1])].result()
    capacitances = dict(capacitance.result())
    capacitances["CLK"] = tuple(charge / vdd * 1e12 for charge in point.clock_charge)
    settled = {("rise" if value else "fall", slew): runner.settled(value, slew)
               for value in (True, False) for slew in CONSTRAINT_CLOCK_NS}
    return LatchModel(runner.corner, delay, transition, power, clock_power, boundary, constraint,
                      settled, width, slew_limit.result(), capacitances, leak,
                      runner.count)
