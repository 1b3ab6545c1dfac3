"""Figures of the latch bench: offset sweep, setup by the 2% rule and by 10% CLK->Q growth,
hold, capture, energy."""

from dataclasses import dataclass

import numpy as np

from swale.dptpl.waves import crossings, first_crossing

SWEEP_NAMES = ("clk", "twind_r", "twindb_r", "twind_f", "twindb_f", "d", "db", "q", "qb")
ACTIVITY_NAMES = ("clk", "idd", "q", "qb", "data")

# the two twins of each data sense: column, its own edge, and the pin it stands for
TWINS = {"rise": (("twind_r", "rise", "D"), ("twindb_r", "fall", "DB")),
         "fall": (("twind_f", "fall", "D"), ("twindb_f", "rise", "DB"))}

# D-Q within this fraction of its least value counts as on the plateau
SETUP_FRACTION = 0.02
# data this long after the clock edge must still be captured
LATE_S = 100e-12
# a sweep point stands for an offset when it lies this close
OFFSET_TOLERANCE_S = 2e-12
# settled output: within this fraction of the rail
SETTLED_FRACTION = 0.10
# CLK->Q counts as settled when the first two captured offsets agree to this fraction
SETTLED_CLK_Q = 0.01
# the characteriser's setup: the offset at which CLK->Q has grown by this fraction
GROWTH = 0.10


class FigureError(ValueError):
    pass


@dataclass
class Edge:
    """One data edge of one sweep point, timed from the earlier of its two twins. pin is the 50%
    crossing of the pin that the reference twin stands for (D or DB) less the clock edge, None
    where that pin does not cross in the run."""

    sense: str
    offset: float
    reached: bool
    captured: bool
    q_delay: float = None
    qb_delay: float = None
    reference: str = "D"
    q_clock: float = None
    qb_clock: float = None
    pin: float = None

    def worst(self):
        return max(self.q_delay, self.qb_delay)


@dataclass
class Point:
    rise: Edge
    fall: Edge

    @property
    def offset(self):
        return 0.5 * (self.rise.offset + self.fall.offset)

    @property
    def captured(self):
        return self.rise.captured and self.fall.captured

    def delay(self):
        """The worst of rise and fall over Q and QB, with the output and data edge it came from."""
        candidates = [(self.rise.q_delay, "Q rise"), (self.rise.qb_delay, "QB fall"),
                      (self.fall.q_delay, "Q fall"), (self.fall.qb_delay, "QB rise")]
        if any(value is None for value, _ in candidates):
            raise FigureError(f"offset {self.offset * 1e12:.1f} ps has no delay: not captured")
        return max(candidates)


def reference(waves, sense, earliest, end, vdd):
    """The earlier of the sense's two twin crossings, and the pin whose twin it was.

    The latch starts to move on whichever input arrives first. Both twins must cross.
    """
    found = []
    for name, edge, pin in TWINS[sense]:
        time = first_crossing(waves, name, 0.5 * vdd, edge, earliest)
        if time is None or time >= end:
            raise FigureError(f"the {pin} twin of {sense} data does not {edge} between "
                              f"{earliest * 1e9:.3f} and {end * 1e9:.3f} ns; the offset may lie "
                              "outside the run")
        found.append((time, pin))
    return min(found)


def _edge(waves, sense, clock, period, vdd):
    half = 0.5 * vdd
    end = min(clock + period, waves.time[-1])
    earliest = waves.time[0] if sense == "rise" else clock - 0.5 * period
    start, pin = reference(waves, sense, earliest, end, vdd)
    q_sense, qb_sense = (sense, "fall" if sense == "rise" else "rise")
    t_q = first_crossing(waves, "q", half, q_sense, clock, end)
    t_qb = first_crossing(waves, "qb", half, qb_sense, clock, end)
    # a late change that leaves Q at its own value has reached the latch even where the outputs
    # never crossed: falling data can cancel the rise that the edge had started
    late_value = waves.at("q", end - 1e-12) >= half
    reached = t_q is not None or t_qb is not None or late_value == (sense == "rise")
    captured = False
    if t_q is not None and t_qb is not None:
        back_q = first_crossing(waves, "q", half, qb_sense, t_q, end)
        back_qb = first_crossing(waves, "qb", half, q_sense, t_qb, end)
        settle = end - 1e-12
        q_end, qb_end = waves.at("q", settle), waves.at("qb", settle)
        high, low = (1 - SETTLED_FRACTION) * vdd, SETTLED_FRACTION * vdd
        if sense == "rise":
            settled = q_end >= high and qb_end <= low
        else:
            settled = q_end <= low and qb_end >= high
        captured = back_q is None and back_qb is None and settled
    pin_edge = next(edge for _, edge, name in TWINS[sense] if name == pin)
    pin_time = first_crossing(waves, pin.lower(), half, pin_edge, earliest, end)
    edge = Edge(sense, start - clock, reached, captured, reference=pin,
                pin=None if pin_time is None else pin_time - clock)
    if captured:
        edge.q_delay, edge.qb_delay = t_q - start, t_qb - start
        edge.q_clock, edge.qb_clock = t_q - clock, t_qb - clock
    return edge


def sweep_point(waves, vdd):
    """Rising data before the first clock edge of the run, falling data before the second."""
    half = 0.5 * vdd
    first = first_crossing(waves, "clk", half, "rise", waves.time[0])
    if first is None:
        raise FigureError("no rising clock edge in the run")
    second = first_crossing(waves, "clk", half, "rise", first + 1e-12)
    if second is None:
        raise FigureError("no second rising clock edge in the run")
    period = second - first
    rise = _edge(waves, "rise", first, period, vdd)
    fall = _edge(waves, "fall", second, period, vdd)
    if abs(rise.offset - fall.offset) > OFFSET_TOLERANCE_S:
        raise FigureError(f"rise and fall offsets differ: {rise.offset * 1e12:.2f} and "
                          f"{fall.offset * 1e12:.2f} ps")
    return Point(rise, fall)


@dataclass
class Setup:
    setup: float
    plateau: float
    least: float
    least_offset: float
    worst_edge: str


def setup_rule(offsets, delays, fraction=SETUP_FRACTION):
    """Setup by the 2% rule on a curve of D-Q against offset, captured points only, in order.

    setup = -(earliest offset at which D-Q is within fraction of its least value), interpolated
    between the two sweep points that bracket the threshold. The least value must lie inside the
    sweep, and the curve must start above the threshold, or there is no number to give.
    """
    offsets = np.asarray(offsets, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if len(offsets) != len(delays) or len(offsets) < 3:
        raise FigureError("the setup rule needs at least three captured points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(delays))):
        raise FigureError("the sweep holds an offset or a D-Q delay that is not a number")
    if np.any(np.diff(offsets) <= 0):
        raise FigureError("sweep offsets are not in rising order")
    least_index = int(np.argmin(delays))
    least = float(delays[least_index])
    if least_index in (0, len(delays) - 1):
        raise FigureError(f"the least D-Q ({least * 1e12:.1f} ps) is at the end of the sweep, so "
                          f"the curve never comes within {fraction:.0%} of a least value inside it")
    threshold = (1 + fraction) * least
    within = np.nonzero(delays <= threshold)[0]
    first = int(within[0])
    if first == 0:
        raise FigureError(f"the sweep starts within {fraction:.0%} of the least D-Q; start earlier")
    o0, o1, d0, d1 = offsets[first - 1], offsets[first], delays[first - 1], delays[first]
    earliest = o0 + (threshold - d0) * (o1 - o0) / (d1 - d0)
    last = first
    while last + 1 < len(delays) and delays[last + 1] <= threshold:
        last += 1
    if last + 1 < len(delays):
        o0, o1, d0, d1 = offsets[last], offsets[last + 1], delays[last], delays[last + 1]
        latest = o0 + (threshold - d0) * (o1 - o0) / (d1 - d0)
    else:
        latest = offsets[last]
    return Setup(-earliest, latest - earliest, least, float(offsets[least_index]), "")


def _first_run(items, what):
    """Items in the given order from the first captured one to the first miss after it."""
    run = []
    for item in items:
        if item.captured:
            run.append(item)
        elif run:
            break
    if not run:
        raise FigureError(f"the latch captured {what} at no offset of the sweep")
    return run


def captured_run(points):
    """The points in offset order, cut at the first miss after the first capture."""
    return _first_run(sorted(points, key=lambda point: point.offset), "data")


def sweep_setup(points):
    run = captured_run(points)
    worst = [point.delay() for point in run]
    result = setup_rule([point.offset for point in run], [value for value, _ in worst])
    result.worst_edge = min(worst)[1]
    return result


# a data pin crosses this long or more before the clock edge's 50% point: the pass device, which
# opens after the pulse generator's delay, has not yet touched it
UNDISTURBED_S = 100e-12


@dataclass
class PinCheck:
    least: float
    pin_at_least: float
    least_offset: float
    lags: list

    def greatest_lag(self):
        """The reference's lag behind its pin that is greatest in size, with its sign."""
        return max(self.lags, key=abs)


def pin_delay(edge):
    """The worse of Q and QB of a captured edge, timed from the 50% crossing of the pin that its
    reference stands for."""
    if not edge.captured:
        raise FigureError(f"{edge.sense} data at {edge.offset * 1e12:.1f} ps is not captured")
    if edge.pin is None:
        raise FigureError(f"the {edge.reference} pin does not cross for {edge.sense} data at "
                          f"{edge.offset * 1e12:.1f} ps")
    return edge.worst() + edge.offset - edge.pin


def pin_check(points, undisturbed=UNDISTURBED_S):
    """The least D-Q of the captured run from the reference, the same point's D-Q from the pin
    that the reference stands for, and how far the reference crosses after that pin (offset less
    pin time) at every edge whose pin crosses at least undisturbed before the clock edge. Later
    pins are left out of the lags: there the open pass device may move the pin, which is why the
    reference is a twin. In the block's arrangement the pin is D."""
    run = captured_run(points)
    least = min(run, key=lambda point: point.delay()[0])
    lags = [edge.offset - edge.pin for point in run for edge in (point.rise, point.fall)
            if edge.pin is not None and edge.pin <= -undisturbed]
    if not lags:
        raise FigureError(f"no captured edge has its pin cross {undisturbed * 1e12:.0f} ps or "
                          "more before the clock edge")
    return PinCheck(least.delay()[0], max(pin_delay(least.rise), pin_delay(least.fall)),
                    least.offset, lags)


def sense_run(points, sense):
    """Edges of one data sense in offset order, cut at the first miss after the first capture."""
    ordered = sorted(points, key=lambda point: point.offset)
    return _first_run([getattr(point, sense) for point in ordered], f"{sense} data")


def sense_setup(points, sense):
    """Setup of one data sense by the 2% rule, on the worse of Q and QB."""
    run = sense_run(points, sense)
    return setup_rule([edge.offset for edge in run], [edge.worst() for edge in run])


def last_capture(points, sense):
    return sense_run(points, sense)[-1].offset


def settled_clock_to_output(points, sense):
    """CLK->Q and CLK->QB of one data sense with the data long settled: the earliest capture.

    The next captured offset must give the same figures within SETTLED_CLK_Q, or the sweep
    starts too late for the data to have settled.
    """
    run = sense_run(points, sense)
    if len(run) < 2:
        raise FigureError(f"{sense} data is captured at fewer than two offsets")
    first, second = run[0], run[1]
    for a, b, name in ((first.q_clock, second.q_clock, "Q"),
                       (first.qb_clock, second.qb_clock, "QB")):
        if abs(b - a) > SETTLED_CLK_Q * a:
            raise FigureError(f"CLK->{name} of {sense} data moves from {a * 1e12:.1f} to "
                              f"{b * 1e12:.1f} ps between the first two captured offsets; "
                              "start the sweep earlier")
    return first.q_clock, first.qb_clock


def window(points, sense):
    """Window from D and settled CLK->Q of one data sense, by figure name, in seconds."""
    q, qb = settled_clock_to_output(points, sense)
    other = "fall" if sense == "rise" else "rise"
    return {f"setup_d_{sense}": sense_setup(points, sense).setup,
            f"last_capture_d_{sense}": last_capture(points, sense),
            f"hold_d_{sense}": hold(points, sense),
            f"clk_q_{sense}": q,
            f"clk_qb_{other}": qb}


def growth_offset(offsets, delays, settled, growth=GROWTH):
    """Earliest offset at which a CLK->Q curve has grown by growth over its settled value.

    offsets rise and hold captured points only. The crossing is interpolated between the two
    points that bracket it. A curve that starts above the threshold or never passes it gives no
    number.
    """
    offsets = np.asarray(offsets, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if len(offsets) != len(delays) or len(offsets) < 2:
        raise FigureError("the growth point needs at least two captured points")
    if settled is None or not np.isfinite(settled) or not settled > 0:
        raise FigureError(f"no settled CLK->Q to grow from: {settled!r}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(delays))):
        raise FigureError("the sweep holds an offset or a CLK->Q delay that is not a number")
    if np.any(np.diff(offsets) <= 0):
        raise FigureError("sweep offsets are not in rising order")
    threshold = (1 + growth) * settled
    above = np.nonzero(delays > threshold)[0]
    if len(above) == 0:
        raise FigureError(f"the delay stays within {growth:.0%} of {settled * 1e12:.1f} ps up to "
                          f"the last captured offset ({offsets[-1] * 1e12:.1f} ps)")
    first = int(above[0])
    if first == 0:
        raise FigureError(f"the delay has grown by {growth:.0%} at the first offset; start earlier")
    o0, o1, d0, d1 = offsets[first - 1], offsets[first], delays[first - 1], delays[first]
    return float(o0 + (threshold - d0) * (o1 - o0) / (d1 - d0))


@dataclass
class Growth:
    offset: float
    setup: float
    output: str
    settled: tuple


def growth_setup(points, sense, growth=GROWTH):
    """Setup of one data sense by the characteriser's rule, from the sweep.

    The offset is where CLK->Q or CLK->QB first grows by growth over its settled value, and the
    setup is minus that offset plus the same share of the larger settled delay.
    """
    settled = settled_clock_to_output(points, sense)
    run = sense_run(points, sense)
    offsets = [edge.offset for edge in run]
    found, misses = [], []
    for name, delays, value in (("Q", [edge.q_clock for edge in run], settled[0]),
                                ("QB", [edge.qb_clock for edge in run], settled[1])):
        try:
            found.append((growth_offset(offsets, delays, value, growth), name))
        except FigureError as err:
            misses.append(f"CLK->{name}: {err}")
    if not found:
        raise FigureError(f"{sense} data: {'; '.join(misses)}")
    offset, output = min(found)
    return Growth(offset, -offset + growth * max(settled), output, settled)


def hold(points, sense):
    """Least offset from which on a data change of this sense reaches neither Q nor QB and
    leaves Q at the value D had at the edge."""
    ordered = sorted(points, key=lambda point: point.offset)
    edges = [getattr(point, sense) for point in ordered]
    if edges[-1].reached:
        raise FigureError(f"{sense} data still reaches the output at the sweep's last offset "
                          f"({edges[-1].offset * 1e12:.1f} ps); sweep later")
    index = len(edges) - 1
    while index > 0 and not edges[index - 1].reached:
        index -= 1
    if index == 0:
        raise FigureError(f"{sense} data reaches the output at no offset of the sweep")
    return edges[index].offset


def hold_time(points):
    return max(hold(points, "rise"), hold(points, "fall"))


def capture_late(points, late=LATE_S):
    """1 when data the given time after the clock edge is captured in both senses, else 0."""
    near = [point for point in points if abs(point.offset - late) <= OFFSET_TOLERANCE_S]
    if not near:
        raise FigureError(f"no sweep point within {OFFSET_TOLERANCE_S * 1e12:.0f} ps of "
                          f"{late * 1e12:.0f} ps")
    point = min(near, key=lambda point: abs(point.offset - late))
    return 1 if point.captured else 0


@dataclass
class Activity:
    energy_cycle: float
    peak_idd: float
    charge_rise: float
    charge_fall: float
    cycles: int
    changes: int


def cycles(waves, vdd):
    """The rising clock edges of an activity run, and (edge index, start, middle, stop) of every
    whole cycle after the first edge.

    A cycle runs from a quarter period before one rising clock edge to a quarter period before
    the next. Its first half is the rising edge's window, its second the falling edge's.
    """
    edges = crossings(waves.time, waves["clk"], 0.5 * vdd, "rise")
    if len(edges) < 3:
        raise FigureError("the activity run has fewer than three clock edges")
    period = float(np.median(np.diff(edges)))
    found = []
    for k in range(1, len(edges) - 1):
        start = edges[k] - 0.25 * period
        stop = edges[k + 1] - 0.25 * period
        if stop > waves.time[-1]:
            break
        found.append((k, start, edges[k] + 0.25 * period, stop))
    if not found:
        raise FigureError("the activity run holds no whole cycle")
    return edges, found


def activity(waves, vdd):
    """Energy and charge per cycle from VDD, over every whole cycle of cycles(). The latch must
    hold at each edge the data it saw at the edge before."""
    half = 0.5 * vdd
    edges, windows = cycles(waves, vdd)
    supply = -waves["idd"]
    cycles_found = []
    changes = 0
    for k, start, middle, stop in windows:
        rise_charge = integral(waves.time, supply, start, middle)
        fall_charge = integral(waves.time, supply, middle, stop)
        data = waves.at("data", edges[k]) > half
        before = waves.at("data", edges[k - 1]) > half
        changes += data != before
        settle = edges[k + 1] - 1e-12
        q_high = waves.at("q", settle) > half
        qb_high = waves.at("qb", settle) > half
        if q_high != data or qb_high == data:
            raise FigureError(f"the latch did not take the data of the edge at "
                              f"{edges[k] * 1e9:.3f} ns")
        cycles_found.append((start, stop, rise_charge, fall_charge))
    first, last = cycles_found[0][0], cycles_found[-1][1]
    inside = (waves.time >= first) & (waves.time <= last)
    rise = float(np.mean([c[2] for c in cycles_found]))
    fall = float(np.mean([c[3] for c in cycles_found]))
    return Activity(vdd * (rise + fall), float(np.max(supply[inside])), rise, fall,
                    len(cycles_found), int(changes))


def integral(time, values, start, stop):
    """The trapezoid integral of a sampled waveform from start to stop, its ends interpolated."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid))
