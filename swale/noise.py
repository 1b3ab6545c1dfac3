"""make noise: the VDD current of every drawn cell on each edge, against the template's budget.

SWALE architecture, section "Noise report"; design review B4 and E3. Each cell is simulated on the
netlist that `signoff extract` wrote, at a corner, with every input that switches driven through
an hvinv_x1 from a straight ramp and the template's load on every output. The drivers draw from a
supply of their own, so the figures are the cell's own VDD current. Per edge the report gives the
peak current, the charge drawn in the edge's window, and dI/dt: the 10% to 90% slope of the hump
that holds the peak, measured from the valley before it. The time step is fixed (STEP_S).

A combinational cell gets one run per arc of swale.functions (pin and side state), in which the
pin rises and then falls. The latch gets one run of five clock cycles in the block's arrangement
(D from an hvinv_x1, DB from D through a second one): a first edge that sets the state, then a
capturing edge of rising data, a quiet edge, a capturing edge of falling data and a quiet edge.
The data source changes in the gap between two windows, DATA_LEAD_S before the rising edge.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from swale import functions
from swale.char import pool, spice
from swale.char.corner import CornerError, read_corner
from swale.dptpl import waves
from swale.template import TemplateError, load

ROOT = Path(__file__).resolve().parents[1]
LATCH = "hvdptpl_x1"
DRIVER = "hvinv_x1"

STEP_S = 1e-12          # fixed time step of every run and of its written waveform
SPACING_S = 7e-9        # between one edge's source midpoint and the next
FIRST_S = 1e-9          # the first edge's source midpoint
BEFORE_S = 0.5e-9       # a window starts this long before its source midpoint
AFTER_S = 5e-9          # and ends this long after it
DATA_LEAD_S = 1.25e-9   # latch: the data source's midpoint, before the capturing edge's; in
                        # the gap between the falling edge's window and the rising edge's
SETTLED = 0.01          # the current at both ends of a window, at most this share of its peak
REBOUND = 0.05          # walking back from the peak, a rise of this share of the peak above the
                        # least value so far ends the valley search: that is an earlier hump
LOW, HIGH = 0.1, 0.9    # the hump's slope is taken between these shares of its height

# the latch's data at each rising edge, and the names of its reported edges
LATCH_DATA = (0, 1, 1, 0, 0)
LATCH_RISE = (None, "CLK rise, capture D rise", "CLK rise, quiet, Q=1",
              "CLK rise, capture D fall", "CLK rise, quiet, Q=0")
LATCH_FALL = ("CLK fall, Q=0, after the first edge", "CLK fall, Q=1, after a capture",
              "CLK fall, Q=1, after a quiet edge", "CLK fall, Q=0, after a capture",
              "CLK fall, Q=0, after a quiet edge")


class NoiseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Hump:
    """The rising side of the hump that holds a window's peak, in A and s."""
    slope: float
    valley: float
    valley_time: float
    low_time: float
    high_time: float


@dataclass(frozen=True)
class Figures:
    """One edge: peak current (A), its time, charge from VDD in the window (C), and its hump."""
    peak: float
    peak_time: float
    charge: float
    hump: Hump

    @property
    def didt(self):
        return self.hump.slope


def _crossing(time, values, index, level):
    """Time at which values pass level between index and index + 1, interpolated."""
    v0, v1 = values[index], values[index + 1]
    if v1 == v0:
        return float(time[index])
    return float(time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0))


def hump(time, current, peak_index, low=LOW, high=HIGH, rebound=REBOUND):
    """The 10% to 90% slope of the hump that holds current[peak_index], from the valley before it.

    The valley is the least value met walking back from the peak until the current rises above
    that least value by rebound times the peak, or the data starts.
    """
    peak = float(current[peak_index])
    if not peak > 0:
        raise NoiseError(f"the peak current is {peak:.3g} A, not positive")
    least = peak_index
    k = peak_index
    while k > 0:
        k -= 1
        if current[k] < current[least]:
            least = k
        elif current[k] > current[least] + rebound * peak:
            break
    valley = float(current[least])
    height = peak - valley
    if not height > 0:
        raise NoiseError("the peak stands on no hump: nothing before it is lower")
    level_low = valley + low * height
    level_high = valley + high * height
    rising = current[least:peak_index + 1]
    above = np.nonzero(rising >= level_high)[0]
    first_high = least + int(above[0])
    if first_high == least:
        raise NoiseError("the hump starts above its own 90% level")
    high_time = _crossing(time, current, first_high - 1, level_high)
    below = np.nonzero(current[least:first_high] <= level_low)[0]
    last_low = least + int(below[-1])
    low_time = _crossing(time, current, last_low, level_low)
    if not high_time > low_time:
        raise NoiseError("the hump's 90% point does not follow its 10% point")
    slope = (level_high - level_low) / (high_time - low_time)
    return Hump(slope, valley, float(time[least]), low_time, high_time)


def edge_figures(time, current, start, stop, step=STEP_S, settled=SETTLED):
    """Figures of the window [start, stop] of a supply current sampled at a fixed step.

    The window must hold whole samples of that step, and the current must have settled at both
    of its ends (at most `settled` of the peak), or the window cuts an edge and the run fails.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1:
        raise NoiseError("time and current differ in shape")
    keep = (time >= start - step / 4) & (time <= stop + step / 4)
    t, i = time[keep], current[keep]
    if len(t) < 3:
        raise NoiseError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns holds "
                         f"{len(t)} points")
    gaps = np.diff(t)
    if np.max(np.abs(gaps - step)) > step * 1e-3:
        raise NoiseError(f"the waveform is not on the fixed step of {step * 1e12:g} ps "
                         f"(steps from {gaps.min() * 1e12:.4g} to {gaps.max() * 1e12:.4g} ps)")
    if abs(t[0] - start) > step / 2 or abs(t[-1] - stop) > step / 2:
        raise NoiseError(f"the waveform does not cover {start * 1e9:.3f} to "
                         f"{stop * 1e9:.3f} ns")
    index = int(np.argmax(i))
    peak = float(i[index])
    found = hump(t, i, index)
    for name, value in (("start", i[0]), ("end", i[-1])):
        if abs(value) > settled * peak:
            raise NoiseError(f"the current at the window's {name} ({t[0 if name == 'start' else -1] * 1e9:.3f} ns) "
                             f"is {abs(value) / peak * 100:.1f}% of the peak, over "
                             f"{settled * 100:g}%: the window cuts an edge")
    charge = float(np.trapezoid(i, t))
    return Figures(peak, float(t[index]), charge, found)


@dataclass(frozen=True)
class Budget:
    peak: float     # A
    didt: float     # A/s

    def margin(self, figures):
        """Least share of either budget left, negative when over."""
        return min(1 - figures.peak / self.peak, 1 - figures.didt / self.didt)

    def over(self, figures):
        """Which budgets the figures exceed; equal to a budget is within it."""
        found = []
        if figures.peak > self.peak:
            found.append("peak")
        if figures.didt > self.didt:
            found.append("dI/dt")
        return found


def budget(template):
    return Budget(template.noise["peak_idd_ma"] * 1e-3,
                  template.noise["peak_didt_ma_per_ns"] * 1e6)


# runs ---------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Drive:
    """How a run drives and loads the cell."""
    transition: float       # the source ramp, 0 to 100%, s
    load: float             # on every output, F
    wire: float = 0.0       # on every data pin (and a combinational cell's driven pin), F
    clock: str = "inverter" # latch: CLK through an hvinv_x1, or "ramp" straight from the source
    spacing: float = SPACING_S
    before: float = BEFORE_S
    after: float = AFTER_S
    data_lead: float = DATA_LEAD_S
    settled: float = SETTLED


def _source(name, node, levels, edges, drive, vdd):
    """A pwl source that starts at levels[0] and moves to each next level at each edge time."""
    points = [(0.0, levels[0])]
    for time, level in zip(edges, levels[1:]):
        if level == points[-1][1]:
            continue
        points.append((time - drive.transition / 2, points[-1][1]))
        points.append((time + drive.transition / 2, level))
    text = " ".join(f"{t:.6g} {v * vdd:g}" for t, v in points)
    return f"{name} {node} 0 pwl({text})"


def _ports(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise NoiseError(f"{netlist}: no .subckt {cell}")


def _instance(netlist, cell, nets):
    ports = _ports(netlist, cell)
    missing = [port for port in ports if port.upper() not in nets]
    if missing:
        raise NoiseError(f"{netlist}: {cell} has ports {', '.join(missing)} that the run does "
                         "not drive or load")
    return "xdut " + " ".join(nets[port.upper()] for port in ports) + f" {cell}"


def _deck(title, corner, netlists, stop):
    head = spice.header(title, corner, netlists[0], spice.kit_root())
    head += [f".include {Path(path).resolve()}" for path in netlists[1:]]
    control = [".control", "set wr_singlescale", f"tran {STEP_S:g} {stop:g} 0 {STEP_S:g}"]
    return head, control


@dataclass(frozen=True)
class Edge:
    name: str
    source: float           # the source ramp's midpoint, s
    inputs: str = ""        # the side inputs' state


@dataclass(frozen=True)
class Run:
    """One ngspice run: its deck, the columns it writes and the edges it reports."""
    key: str
    cell: str
    deck: str
    columns: tuple
    edges: tuple
    checks: tuple = ()      # (time, column, level 0 or 1) that the run must show


def arc_run(cell, arc, corner, netlists, drive):
    """A combinational cell's run for one arc: the pin rises, then falls."""
    vdd = corner.vdd
    first = FIRST_S
    second = first + drive.spacing
    stop = second + drive.after
    pin = arc.pin.lower()
    nets = {"VDD": "vdd", "VSS": "0"}
    lines = [".options interp", "vdut vdd 0 {:g}".format(vdd), "vdrv vdrv 0 {:g}".format(vdd)]
    # the pin rises when its driver's source falls
    lines.append(_source("vsrc", "src", (1, 0, 1), (first, second), drive, vdd))
    lines.append(f"xdrv src {pin} vdrv 0 {DRIVER}")
    nets[arc.pin.upper()] = pin
    if drive.wire:
        lines.append(f"cwire {pin} 0 {drive.wire:g}")
    for name, value in arc.side:
        lines.append(f"v{name.lower()} {name.lower()} 0 {vdd if value else 0:g}")
        nets[name.upper()] = name.lower()
    _, outputs = functions.FUNCTIONS[cell]
    for output in outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 {drive.load:g}")
        nets[output.upper()] = output.lower()
    lines.append(_instance(netlists[0], cell, nets))
    out = arc.output.lower()
    names = ("src", pin, out, "ivdut")
    head, control = _deck(f"noise: {cell}, {arc.pin} edges", corner, netlists, stop)
    control += [f"wrdata noise.dat v(src) v({pin}) v({out}) i(vdut)", ".endc", ".end"]
    rise_out = "rise" if arc.positive else "fall"
    fall_out = "fall" if arc.positive else "rise"
    side = " ".join(f"{name}={int(value)}" for name, value in arc.side)
    edges = (Edge(f"{arc.pin} rise, {arc.output} {rise_out}", first, side),
             Edge(f"{arc.pin} fall, {arc.output} {fall_out}", second, side))
    settle = drive.after - 1e-12
    checks = ((first + settle, out, int(arc.positive)), (second + settle, out, int(not arc.positive)))
    key = f"{cell}/{arc.pin}" + "".join(f"_{name}{int(value)}" for name, value in arc.side)
    return Run(key, cell, "\n".join(head + lines + control) + "\n", names, edges, checks)


def data_outside(drive):
    """True when the latch's data source ramp lies in the gap between two windows."""
    return (drive.data_lead - drive.transition / 2 > drive.before
            and drive.data_lead + drive.transition / 2 < drive.spacing - drive.after)


def _with_data(name, source, changes, drive):
    """The edge's name, with a note when a data source ramp overlaps its window."""
    start, stop = source - drive.before, source + drive.after
    if any(change + drive.transition / 2 > start and change - drive.transition / 2 < stop
           for change in changes):
        return name + ", data changes in its window"
    return name


def latch_run(corner, netlists, drive, cell=LATCH):
    """The latch's run: five clock cycles, with the data of LATCH_DATA at each rising edge."""
    vdd = corner.vdd
    period = 2 * drive.spacing
    rises = [FIRST_S + k * period for k in range(len(LATCH_DATA))]
    falls = [time + drive.spacing for time in rises]
    stop = falls[-1] + drive.after
    lines = [".options interp", f"vdut vdd 0 {vdd:g}", f"vdrv vdrv 0 {vdd:g}"]
    if drive.clock == "inverter":
        # CLK rises when its driver's source falls
        levels = [1] + [level for _ in rises for level in (0, 1)]
        lines.append(_source("vck", "ck", levels, [t for pair in zip(rises, falls) for t in pair],
                             drive, vdd))
        lines.append(f"xdrvclk ck clk vdrv 0 {DRIVER}")
    elif drive.clock == "ramp":
        levels = [0] + [level for _ in rises for level in (1, 0)]
        lines.append(_source("vck", "clk", levels, [t for pair in zip(rises, falls) for t in pair],
                             drive, vdd))
    else:
        raise NoiseError(f"clock drive {drive.clock!r} is neither inverter nor ramp")
    # the not-D source: D is its inverse through one hvinv_x1, DB the inverse of D
    changes = [time - drive.data_lead for time in rises]
    lines.append(_source("vnd", "nd", [1 - bit for bit in LATCH_DATA], changes[1:], drive, vdd))
    lines.append(f"xdrvd nd d vdrv 0 {DRIVER}")
    lines.append(f"xdrvdb d db vdrv 0 {DRIVER}")
    if drive.wire:
        lines += [f"cwire_d d 0 {drive.wire:g}", f"cwire_db db 0 {drive.wire:g}"]
    lines += [f"cq q 0 {drive.load:g}", f"cqb qb 0 {drive.load:g}"]
    lines.append(_instance(netlists[0], cell, {"CLK": "clk", "D": "d", "DB": "db", "Q": "q",
                                               "QB": "qb", "VDD": "vdd", "VSS": "0"}))
    head, control = _deck(f"noise: {cell}, clock edges", corner, netlists, stop)
    control += ["wrdata noise.dat v(clk) v(d) v(q) i(vdut)", ".endc", ".end"]
    moved = [changes[k] for k in range(1, len(LATCH_DATA)) if LATCH_DATA[k] != LATCH_DATA[k - 1]]
    edges = []
    checks = []
    for k, (rise, fall) in enumerate(zip(rises, falls)):
        if LATCH_RISE[k] is not None:
            edges.append(Edge(_with_data(LATCH_RISE[k], rise, moved, drive), rise))
        edges.append(Edge(_with_data(LATCH_FALL[k], fall, moved, drive), fall))
        checks.append((rise + drive.after - 1e-12, "q", LATCH_DATA[k]))
        checks.append((fall + drive.after - 1e-12, "q", LATCH_DATA[k]))
    return Run(f"{cell}/clock", cell, "\n".join(head + lines + control) + "\n",
               ("clk", "d", "q", "ivdut"), tuple(edges), tuple(checks))


def runs(cells, corner, netlist_dir, drive):
    """Every run of the cells; a cell with no input is left out and named by no_input()."""
    found = []
    driver = Path(netlist_dir) / f"{DRIVER}.spice"
    for cell in cells:
        if cell in functions.NO_LOGIC:
            continue
        netlist = Path(netlist_dir) / f"{cell}.spice"
        if not netlist.is_file():
            raise NoiseError(f"{netlist}: no extracted netlist")
        netlists = [netlist] if cell == DRIVER else [netlist, driver]
        if not driver.is_file():
            raise NoiseError(f"{driver}: no extracted netlist of the driver")
        if cell == LATCH:
            found.append(latch_run(corner, netlists, drive))
        elif cell in functions.FUNCTIONS:
            found += [arc_run(cell, arc, corner, netlists, drive) for arc in functions.arcs(cell)]
        else:
            raise NoiseError(f"{cell}: neither a latch, a cell with a function, nor one without "
                             "logic")
    return found


def no_input(cells):
    return [cell for cell in cells if cell in functions.NO_LOGIC]


@dataclass(frozen=True)
class Row:
    cell: str
    edge: str
    inputs: str
    figures: Figures
    corner: bool = False    # the peak lies at the source ramp's first corner


def at_corner(figures, source, drive, step=STEP_S):
    """True when the peak lies within three steps of the source ramp's first corner: then it is
    the step that the corner couples through the driver, not switching current (design review
    B4), and the row says so."""
    return abs(figures.peak_time - (source - drive.transition / 2)) <= 3 * step


def read_run(run, folder, vdd, drive):
    """The rows of one finished run, from its waveform file."""
    path = Path(folder) / "noise.dat"
    blocks = waves.read_blocks(path, run.columns)
    if len(blocks) != 1:
        raise NoiseError(f"{path}: {len(blocks)} runs, expected 1")
    wave = blocks[0]
    for time, column, level in run.checks:
        high = wave.at(column, time) > vdd / 2
        if high != bool(level):
            raise NoiseError(f"{path}: {column} is {'high' if high else 'low'} at "
                             f"{time * 1e9:.3f} ns, expected {'high' if level else 'low'}")
    rows = []
    for edge in run.edges:
        try:
            # the current drawn from VDD is the negative of the source's own current
            found = edge_figures(wave.time, -wave["ivdut"], edge.source - drive.before,
                                 edge.source + drive.after, settled=drive.settled)
        except NoiseError as err:
            raise NoiseError(f"{path}: {run.cell}, {edge.name}: {err}") from None
        rows.append(Row(run.cell, edge.name, edge.inputs, found,
                        at_corner(found, edge.source, drive)))
    return rows


def simulate(all_runs, folder, vdd, drive, count=None):
    """Run every deck and read its rows; the first failure is raised."""
    folder = Path(folder)
    ngspice = spice.find_ngspice()
    root = spice.kit_root()

    def one(run):
        work = folder / run.key
        (work / "noise.dat").unlink(missing_ok=True)
        spice.run(run.deck, work, [], ngspice, root)
        return read_run(run, work, vdd, drive)

    with ThreadPoolExecutor(max_workers=count or pool.workers()) as executor:
        results = list(executor.map(one, all_runs))
    return [row for rows in results for row in rows]


# report -------------------------------------------------------------------------------------

def misses(rows, limit):
    """{cell: [(row, which budgets it exceeds)]} of every row over a budget."""
    found = {}
    for row in rows:
        over = limit.over(row.figures)
        if over:
            found.setdefault(row.cell, []).append((row, over))
    return found


def table(rows, quiet, limit=None):
    head = f"{'cell':<12} {'edge':<38} {'side inputs':<12} {'peak mA':>8} {'charge fC':>10} " \
           f"{'dI/dt mA/ns':>12}"
    if limit:
        head += f" {'budget':>18} {'margin':>7}"
    lines = [head]
    for row in rows:
        f = row.figures
        line = (f"{row.cell:<12} {row.edge:<38} {row.inputs or '-':<12} {f.peak * 1e3:>8.4f} "
                f"{f.charge * 1e15:>10.2f} {f.didt * 1e-6:>12.3f}")
        if limit:
            line += (f" {limit.peak * 1e3:>6.3g} mA, {limit.didt * 1e-6:>4.3g}/ns"
                     f" {limit.margin(f) * 100:>6.1f}%")
        if row.corner:
            line += "  (c)"
        lines.append(line)
    for cell in quiet:
        lines.append(f"{cell:<12} no input edge: the cell has no logic and nothing in it switches, "
                     "so it is not simulated")
    if any(row.corner for row in rows):
        lines.append("(c) the peak lies at the source ramp's first corner: the peak and dI/dt "
                     "are the step that the corner couples through the driver, not switching "
                     "current")
    return lines


TSV_HEAD = "corner\tcell\tedge\tside_inputs\tpeak_ma\tcharge_fc\tdidt_ma_per_ns\tat_ramp_corner"


def tsv_lines(corner, rows):
    """The rows of one corner for other tools, tab-separated, in the report's units."""
    return [f"{corner}\t{row.cell}\t{row.edge}\t{row.inputs or '-'}\t{row.figures.peak * 1e3:.4f}\t"
            f"{row.figures.charge * 1e15:.2f}\t{row.figures.didt * 1e-6:.3f}\t{int(row.corner)}"
            for row in rows]


def miss_lines(found):
    lines = []
    for cell, items in found.items():
        for row, over in items:
            f = row.figures
            lines.append(f"miss: swale-noise:{cell}  {row.edge}: peak {f.peak * 1e3:.4f} mA, "
                         f"dI/dt {f.didt * 1e-6:.3f} mA/ns, over the {' and '.join(over)} budget")
    return lines


def pending_rows(path):
    """Cells named by swale-noise rows of the pending list."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise NoiseError(f"{path}: cannot read: {err.strerror}") from None
    cells = set()
    for line in text.splitlines():
        key = line.split("  ", 1)[0].strip()
        if key.startswith("swale-noise:"):
            cells.add(key.split(":", 1)[1])
    return cells


def compare_pending(found, listed):
    """Errors for a miss with no pending row and for a row with no miss."""
    errors = [f"swale-noise:{cell} is over the budget and has no row in the pending list"
              for cell in sorted(set(found) - listed)]
    errors += [f"swale-noise:{cell} stands in the pending list, but the cell is within budget"
               for cell in sorted(listed - set(found))]
    return errors


def header(template, drive):
    return [
        "Noise report of the drawn cells (generated by python -m swale.noise; make noise)",
        "Netlists: as signoff extract wrote them. Each switching input is driven through an "
        f"hvinv_x1 from a straight {drive.transition * 1e12:g} ps ramp (0 to 100%), "
        f"{drive.load * 1e15:g} fF on every output; the drivers draw from a supply of their own.",
        f"Time step: {STEP_S * 1e12:g} ps, fixed. Window of an edge: {drive.before * 1e9:g} ns "
        f"before to {drive.after * 1e9:g} ns after its source's midpoint; the charge is the VDD "
        "charge in it.",
        "dI/dt: the 10% to 90% slope of the hump that holds the peak, measured from the valley "
        "before it (design review B4 and E3).",
        "The latch: CLK through an hvinv_x1, D from an hvinv_x1 and DB from D through a second one;"
        f" the data source changes {drive.data_lead * 1e9:g} ns before the capturing edge, "
        + ("outside every window." if data_outside(drive) else "inside a window."),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.noise", description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--template", default=str(ROOT / "template/swale_hv.toml"))
    parser.add_argument("--limits", default=str(ROOT / "signoff/swale.limits.toml"))
    parser.add_argument("--netlists", default=str(ROOT / "build/extracted"))
    parser.add_argument("--second", action="append", default=[],
                        help="a further corner, reported with no budget")
    parser.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    parser.add_argument("--work", default=str(ROOT / "build/noise"))
    parser.add_argument("--report", default=str(ROOT / "build/noise/report.txt"))
    parser.add_argument("--table", default=str(ROOT / "build/noise/noise.tsv"),
                        help="the same rows, tab-separated, for the datasheets")
    args = parser.parse_args(argv)
    try:
        template = load(args.template)
        limit = budget(template)
        drive = Drive(template.noise["input_transition_ps"] * 1e-12,
                      template.noise["load_ff"] * 1e-15)
        corners = [read_corner(args.limits, template.noise["corner"])]
        corners += [read_corner(args.limits, name) for name in args.second]
        lines = header(template, drive)
        tsv = [TSV_HEAD]
        found = {}
        for index, corner in enumerate(corners):
            all_runs = runs(args.cells, corner, args.netlists, drive)
            rows = simulate(all_runs, Path(args.work) / corner.name, corner.vdd, drive)
            tsv += tsv_lines(corner.name, rows)
            lines.append("")
            if index == 0:
                lines.append(f"{corner.name}, the template's corner; budget: peak "
                             f"{limit.peak * 1e3:g} mA, dI/dt {limit.didt * 1e-6:g} mA/ns")
                lines += table(rows, no_input(args.cells), limit)
                found = misses(rows, limit)
            else:
                lines.append(f"{corner.name}, no budget")
                lines += table(rows, no_input(args.cells))
        lines.append("")
        lines += miss_lines(found) or ["misses: none at the template's corner"]
        errors = compare_pending(found, pending_rows(args.pending))
    except (NoiseError, TemplateError, CornerError, spice.SimulationError, waves.WaveError,
            functions.FunctionError, ValueError) as err:
        print(f"noise: {err}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    Path(args.table).write_text("\n".join(tsv) + "\n")
    print(text, end="")
    for error in errors:
        print(f"noise: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
