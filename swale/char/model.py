"""Liberty figures of a cell from the characteriser's job results."""

from dataclasses import dataclass, field

from swale.char import grid
from swale.char.jobs import ArcJob, CapacitanceJob, LeakageJob, ramp_ns, window_ns
from swale.functions import FUNCTIONS, evaluate


class MeasureError(ValueError):
    """A figure that no table may hold; names the job's folder."""


def worst(values):
    """The larger of two or more figures: a delay, a slew or a capacitance."""
    return max(values)


def pin_capacitance(rise, fall):
    """Liberty's one capacitance of a pin: the worse of its rise and fall figures."""
    return worst([rise, fall])


def worst_table(tables):
    """Entry by entry, the slowest of several side states' tables."""
    rows = len(tables[0])
    cols = len(tables[0][0])
    return [[worst([table[i][j] for table in tables]) for j in range(cols)] for i in range(rows)]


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


def build(cell, jobs, results, folder):
    """CellModel of one cell at one corner from its jobs' figures."""
    inputs, outputs = FUNCTIONS[cell]
    leak = {}
    for job in jobs:
        if isinstance(job, LeakageJob):
            leak[job.state] = results[job.key]["power"]

    per_arc = {}
    for job in jobs:
        if not isinstance(job, ArcJob):
            continue
        arc, corner = job.arc, job.corner
        vdd = corner.vdd
        where = f"{folder}/{job.key}/deck.sp"
        figures = results[job.key]
        timing = per_arc.get(arc)
        if timing is None:
            timing = Timing(arc.pin, arc.output, _sense(arc.positive), arc.when)
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                         "rise_power", "fall_power"):
                setattr(timing, name, _empty())
            per_arc[arc] = timing

        i, j = job.slew_index, job.load_index
        load = grid.LOADS_PF[j]
        window = window_ns(grid.SLEWS_NS[i], load) * 1e-9
        first = "rise" if arc.positive else "fall"
        second = "fall" if arc.positive else "rise"
        high = {**arc.side_values, arc.pin: True}
        low = {**arc.side_values, arc.pin: False}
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
            energy -= leak[tuple(zip(inputs, state))] * window
            if edge == "rise":
                energy -= load * 1e-12 * vdd * vdd
            getattr(timing, f"cell_{edge}")[i][j] = delay
            getattr(timing, f"{edge}_transition")[i][j] = slew
            getattr(timing, f"{edge}_power")[i][j] = energy * 1e12

    timings = []
    for output in outputs:
        for pin in inputs:
            group = [t for arc, t in per_arc.items() if arc.pin == pin and arc.output == output]
            if not group:
                continue
            for timing in group:
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    if any(value is None for row in getattr(timing, name) for value in row):
                        raise MeasureError(f"{folder}/{cell}: {pin}->{output} {name} "
                                           "has an entry no job measured")
            if len(group) == 1:
                only = group[0]
                only.when = ""
                timings.append(only)
                continue
            timings.extend(group)
            senses = {t.sense for t in group}
            slowest = Timing(pin, output, senses.pop() if len(senses) == 1 else "non_unate")
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                         "rise_power", "fall_power"):
                setattr(slowest, name, worst_table([getattr(t, name) for t in group]))
            timings.append(slowest)

    capacitance = {}
    for pin in inputs:
        rises, falls = [], []
        for job in jobs:
            if isinstance(job, CapacitanceJob) and job.pin == pin:
                where = f"{folder}/{job.key}/deck.sp"
                vdd = job.corner.vdd
                figures = results[job.key]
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
