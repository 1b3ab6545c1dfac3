"""Liberty figures of a cell from the characteriser's job results."""

from dataclasses import dataclass, field, replace

from swale.char import grid
from swale.char.jobs import (ArcJob, CapacitanceJob, JoinedArc, JoinedArcJob, LeakageJob,
                             joined_arcs, ramp_ns, window_ns)
from swale.functions import FUNCTIONS, arcs, evaluate


class MeasureError(ValueError):
    """A figure that no table may hold; names the job's folder."""


def worst(values):
    """The larger of two or more figures: a delay, a slew or a capacitance."""
    return max(values)


def pin_capacitance(rise, fall):
    """Liberty's one capacitance of a pin: the worse of its rise and fall figures."""
    return worst([rise, fall])


def least(values):
    """The smaller of two or more delays or slews."""
    return min(values)


def _entrywise(pick, tables):
    rows = len(tables[0])
    cols = len(tables[0][0])
    if any(len(table) != rows or any(len(row) != cols for row in table) for table in tables):
        raise MeasureError(f"tables of unequal size cannot be merged ({rows} by {cols} first)")
    return [[pick([table[i][j] for table in tables]) for j in range(cols)] for i in range(rows)]


def worst_table(tables):
    """Entry by entry, the slowest of several side states' tables."""
    return _entrywise(worst, tables)


def least_table(tables):
    """Entry by entry, the fastest of several side states' tables."""
    return _entrywise(least, tables)


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


@dataclass
class Timing:
    """One timing and internal_power group: tables in ns and pJ, rows by slew, columns by load."""
    pin: str
    output: str
    sense: str
    when: str = ""
    cell_rise: list = field(default_factory=list)
    cell_fall: list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)
    rise_power: list = field(default_factory=list)
    fall_power: list = field(default_factory=list)


@dataclass
class CellModel:
    name: str
    inputs: list
    outputs: dict
    timings: list
    capacitance: dict      # pin: (rise pF, fall pF)
    leakage: list          # (when, pW)


def _empty():
    return [[None] * len(grid.LOADS_PF) for _ in grid.SLEWS_NS]


def _settled(value, rail, vdd, where):
    if abs(value - rail) > 0.1 * vdd:
        raise MeasureError(f"{where}: output at {value:.3f} V has not settled to {rail:g} V")


def _positive(value, what, where):
    if not value > 0:
        raise MeasureError(f"{where}: {what} is {value:g}, not positive")
    return value


def _sense(positive):
    return "positive_unate" if positive else "negative_unate"


def _leakage(jobs, results, folder):
    leak = {}
    for job in jobs:
        if isinstance(job, LeakageJob):
            leak[job.state] = _figures(results, job, folder)["power"]
    return leak


def _figures(results, job, folder):
    figures = results.get(job.key)
    if figures is None:
        raise MeasureError(f"{folder}/{job.key}: no figures from this run")
    return figures


def _measure(cell, jobs, results, folder, kinds, leak):
    """{arc: Timing} of every job of the given kinds, every table entry filled."""
    inputs, _ = FUNCTIONS[cell]
    per_arc = {}
    for job in jobs:
        if not isinstance(job, kinds):
            continue
        arc, corner = job.arc, job.corner
        vdd = corner.vdd
        where = f"{folder}/{job.key}/deck.sp"
        figures = _figures(results, job, folder)
        pins = arc.pins if isinstance(arc, JoinedArc) else (arc.pin,)
        timing = per_arc.get(arc)
        if timing is None:
            timing = Timing(pins[0], arc.output, _sense(arc.positive),
                            "" if isinstance(arc, JoinedArc) else arc.when)
            for name in DELAY_TABLES + POWER_TABLES:
                setattr(timing, name, _empty())
            per_arc[arc] = timing

        i, j = job.slew_index, job.load_index
        load = grid.LOADS_PF[j]
        window = window_ns(grid.SLEWS_NS[i], load) * 1e-9
        first = "rise" if arc.positive else "fall"
        second = "fall" if arc.positive else "rise"
        high = {**arc.side_values, **dict.fromkeys(pins, True)}
        low = {**arc.side_values, **dict.fromkeys(pins, False)}
        after = (tuple(high.get(name) for name in inputs), tuple(low.get(name) for name in inputs))

        for edge, n, state in ((first, 1, after[0]), (second, 2, after[1])):
            rail = vdd if edge == "rise" else 0.0
            _settled(figures[f"v{n}"], rail, vdd, where)
            # with a slow input and a light load the output may cross mid-rail before the input
            delay = figures[f"d{n}"] * 1e9
            if delay <= -ramp_ns(grid.SLEWS_NS[i]):
                raise MeasureError(f"{where}: {edge} delay {delay:g} ns precedes the input ramp")
            slew = _positive(figures[f"s{n}"], f"{edge} transition", where) * 1e9
            energy = -figures[f"q{n}"] * vdd
            vector = tuple(zip(inputs, state))
            if vector not in leak:
                state_name = "&".join(f"{name}={int(value)}" for name, value in vector)
                raise MeasureError(f"{where}: no leakage run at {state_name}")
            energy -= leak[vector] * window
            if edge == "rise":
                energy -= load * 1e-12 * vdd * vdd
            getattr(timing, f"cell_{edge}")[i][j] = delay
            getattr(timing, f"{edge}_transition")[i][j] = slew
            getattr(timing, f"{edge}_power")[i][j] = energy * 1e12

    for arc, timing in per_arc.items():
        for name in DELAY_TABLES:
            if any(value is None for row in getattr(timing, name) for value in row):
                raise MeasureError(f"{folder}/{cell}: {_arc_name(arc)} {name} has an entry no "
                                   "job measured")
    return per_arc


def _arc_name(arc):
    pins = "+".join(arc.pins) if isinstance(arc, JoinedArc) else arc.pin
    side = "&".join(f"{name}={int(value)}" for name, value in arc.side)
    return f"{pins}->{arc.output}" + (f" at {side}" if side else "")


def _missing(cell, want, have, folder):
    absent = [_arc_name(arc) for arc in want if arc not in have]
    if absent:
        raise MeasureError(f"{folder}/{cell}: no runs of {', '.join(absent)}")


def build(cell, jobs, results, folder):
    """CellModel of one cell at one corner from its jobs' figures."""
    inputs, outputs = FUNCTIONS[cell]
    leak = _leakage(jobs, results, folder)
    per_arc = _measure(cell, jobs, results, folder, ArcJob, leak)
    _missing(cell, arcs(cell), per_arc, folder)

    timings = []
    for output in outputs:
        for pin in inputs:
            group = [t for arc, t in per_arc.items() if arc.pin == pin and arc.output == output]
            if not group:
                continue
            if len(group) == 1:
                only = group[0]
                only.when = ""
                timings.append(only)
                continue
            timings.extend(group)
            senses = {t.sense for t in group}
            slowest = Timing(pin, output, senses.pop() if len(senses) == 1 else "non_unate")
            for name in DELAY_TABLES + POWER_TABLES:
                setattr(slowest, name, worst_table([getattr(t, name) for t in group]))
            timings.append(slowest)

    capacitance = {}
    for pin in inputs:
        rises, falls = [], []
        for job in jobs:
            if isinstance(job, CapacitanceJob) and job.pin == pin:
                where = f"{folder}/{job.key}/deck.sp"
                vdd = job.corner.vdd
                figures = _figures(results, job, folder)
                rises.append(_positive(-figures["q1"] / vdd, "rise charge", where) * 1e12)
                falls.append(_positive(figures["q2"] / vdd, "fall charge", where) * 1e12)
        if not rises:
            raise MeasureError(f"{folder}/{cell}: no capacitance job for {pin}")
        capacitance[pin] = (worst(rises), worst(falls))

    leakage = []
    for state, power in leak.items():
        if power < 0:
            raise MeasureError(f"{folder}/{cell}: leakage at {state} is negative ({power:g} W)")
        values = dict(state)
        for output, function in outputs.items():
            values[output] = evaluate(function, dict(state))
        when = "&".join(name if value else f"!{name}" for name, value in values.items())
        leakage.append((when, power * 1e12))
    return CellModel(cell, inputs, outputs, timings, capacitance, leakage)


def build_least(cell, jobs, results, folder, slowest):
    """The cell's model for minimum paths, made from slowest, the model that build gave.

    Every arc without a when condition takes the least delay and transition over its side
    states and the joined pins' runs, entry by entry. Power, leakage, capacitance and the
    conditional arcs stay as they are in slowest.
    """
    leak = _leakage(jobs, results, folder)
    per_arc = _measure(cell, jobs, results, folder, ArcJob, leak)
    _missing(cell, arcs(cell), per_arc, folder)
    joined = _measure(cell, jobs, results, folder, JoinedArcJob, leak)
    _missing(cell, joined_arcs(cell), joined, folder)

    measured = {}
    for arc, timing in per_arc.items():
        measured.setdefault((arc.pin, arc.output), []).append(timing)
    for arc, timing in joined.items():
        for pin in arc.pins:
            measured.setdefault((pin, arc.output), []).append(timing)

    timings = []
    for timing in slowest.timings:
        if timing.when:
            timings.append(replace(timing))
            continue
        tables = measured.get((timing.pin, timing.output))
        if not tables:
            raise MeasureError(f"{folder}/{cell}: no runs of {timing.pin}->{timing.output}")
        fastest = replace(timing)
        for name in DELAY_TABLES:
            setattr(fastest, name, least_table([getattr(t, name) for t in tables]))
        timings.append(fastest)
    return replace(slowest, timings=timings)


def joined_tables(cell, jobs, results, folder):
    """Delays of the joined pins switching together: [(pins, output, table name, rows)], for
    cell_rise and cell_fall. The main Liberty times one pin alone, so a block that joins the
    pins derates such instances by these (design review G1)."""
    leak = _leakage(jobs, results, folder)
    joined = _measure(cell, jobs, results, folder, JoinedArcJob, leak)
    _missing(cell, joined_arcs(cell), joined, folder)
    rows = []
    for arc, timing in sorted(joined.items(), key=lambda item: (item[0].pins, item[0].output,
                                                                item[0].side)):
        for name in ("cell_rise", "cell_fall"):
            rows.append((arc.pins, arc.output, name, getattr(timing, name)))
    return rows

