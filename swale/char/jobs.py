"""The characteriser's jobs: one ngspice deck each, in its own folder."""

import itertools
from dataclasses import dataclass

from swale.char import grid
from swale.char.corner import Corner
from swale.char.spice import header
from swale.functions import FUNCTIONS, arcs, evaluate, states

# lead time before the first edge, ns
LEAD_NS = 0.5

# Inputs that the block ties together, by cell. They are run switching as one for the Liberty of
# least delays only, because no when condition can describe them. The block maps NOR2 onto
# hvaoi21_x1 with A1 and A2 joined, and both pull-up devices then turn on at once.
JOINED = {
    "hvaoi21_x1": (("A1", "A2"),),
}


class JobError(ValueError):
    pass


def ports(cell):
    inputs, outputs = FUNCTIONS[cell]
    return inputs + list(outputs) + ["VDD", "VSS"]


def ramp_ns(slew_ns):
    """Full 0 to 100% time of a straight ramp with this 20% to 80% transition."""
    return slew_ns / (grid.SLEW_HIGH - grid.SLEW_LOW)


def window_ns(slew_ns, load_pf):
    """Time given to one edge: the ramp, then room for a weak stack to settle the load."""
    return ramp_ns(slew_ns) + 5.0 + 100.0 * load_pf


def step_ns(slew_ns):
    return min(max(ramp_ns(slew_ns) / 50, 0.0005), 0.02)


def _instance(cell):
    return f"xdut {' '.join(ports(cell))} {cell}"


def _supplies(corner):
    return [f"vvdd VDD 0 {corner.vdd:g}", "vvss VSS 0 0"]


def _static_inputs(values, corner, skip=()):
    return [f"v{name.lower()} {name} 0 {corner.vdd if value else 0:g}"
            for name, value in values.items() if name not in skip]


def _pulse(pin, corner, slew_ns, window):
    ramp = ramp_ns(slew_ns)
    a = LEAD_NS
    b = LEAD_NS + window
    return (f"v{pin.lower()} {pin} 0 pwl(0 0 {a:g}n 0 {a + ramp:g}n {corner.vdd:g} "
            f"{b:g}n {corner.vdd:g} {b + ramp:g}n 0)")


def _two_edges(title, corner, netlist, root, cell, side, pin, slew, load, joined=()):
    """Deck lines up to .tran for a pin that rises, then falls, with every output loaded.
    The joined pins are driven with the same ramps.

    Returns the lines, the time of the second edge and the stop time, in ns.
    """
    window = window_ns(slew, load)
    second = LEAD_NS + window
    stop = second + window
    _, outputs = FUNCTIONS[cell]
    lines = header(title, corner, netlist, root)
    lines += [_instance(cell)]
    lines += _supplies(corner)
    lines += _static_inputs(dict(side), corner)
    lines += [_pulse(name, corner, slew, window) for name in (pin, *joined)]
    lines += [f"c{out.lower()} {out} 0 {load * 1e3:g}f" for out in outputs]
    lines += [f".tran {step_ns(slew):g}n {stop:g}n 0 {step_ns(slew):g}n"]
    return lines, second, stop


def _side_name(side):
    return "".join(f"{name}{int(value)}" for name, value in side) or "none"


def _arc_deck(title, arc, pins, corner, netlist, root, slew_index, load_index):
    """Both output edges of an arc, timed from the first of its pins."""
    slew = grid.SLEWS_NS[slew_index]
    load = grid.LOADS_PF[load_index]
    pin, *joined = pins
    lines, b, stop = _two_edges(title, corner, netlist, root, arc.cell, arc.side, pin, slew, load,
                                joined)
    vdd = corner.vdd
    mid, low, high = vdd * grid.DELAY_AT, vdd * grid.SLEW_LOW, vdd * grid.SLEW_HIGH
    first, second = ("rise", "fall") if arc.positive else ("fall", "rise")
    out = arc.output

    def slew_meas(name, edge, after):
        start, end = (low, high) if edge == "rise" else (high, low)
        return (f".meas tran {name} trig v({out}) val={start:g} {edge}=1 td={after:g}n "
                f"targ v({out}) val={end:g} {edge}=1 td={after:g}n")

    lines += [
        f".meas tran d1 trig v({pin}) val={mid:g} rise=1 "
        f"targ v({out}) val={mid:g} {first}=1",
        slew_meas("s1", first, 0),
        f".meas tran d2 trig v({pin}) val={mid:g} fall=1 td={b:g}n "
        f"targ v({out}) val={mid:g} {second}=1 td={b:g}n",
        slew_meas("s2", second, b),
        f".meas tran q1 integ i(vvdd) from={LEAD_NS - 0.01:g}n to={b - 0.01:g}n",
        f".meas tran q2 integ i(vvdd) from={b - 0.01:g}n to={stop:g}n",
        f".meas tran v1 find v({out}) at={b - 0.01:g}n",
        f".meas tran v2 find v({out}) at={stop - 0.01:g}n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


ARC_FIGURES = ("d1", "s1", "d2", "s2", "q1", "q2", "v1", "v2")


@dataclass(frozen=True)
class ArcJob:
    """Pin rises then falls with the side inputs held; both output edges are measured."""
    arc: object
    corner: Corner
    slew_index: int
    load_index: int

    @property
    def key(self):
        return (f"{self.arc.cell}/{self.arc.pin}-{self.arc.output}/{_side_name(self.arc.side)}/"
                f"s{self.slew_index}l{self.load_index}")

    names = ARC_FIGURES

    def deck(self, netlist, root):
        return _arc_deck(f"{self.key} at {self.corner.name}", self.arc, (self.arc.pin,),
                         self.corner, netlist, root, self.slew_index, self.load_index)


@dataclass(frozen=True)
class JoinedArc:
    """Pins that switch as one, with the other inputs held where the output follows them."""
    cell: str
    pins: tuple
    output: str
    side: tuple
    positive: bool

    @property
    def side_values(self):
        return dict(self.side)


def joined_arcs(cell):
    """Every joined group of the cell and side state in which the group changes an output."""
    inputs, outputs = FUNCTIONS[cell]
    found = []
    for pins in JOINED.get(cell, ()):
        if len(pins) < 2 or len(set(pins)) != len(pins) or not set(pins) <= set(inputs):
            raise JobError(f"{cell}: joined pins {' '.join(pins)} are not two or more of its "
                           f"inputs {' '.join(inputs)}")
        others = [name for name in inputs if name not in pins]
        for output, function in outputs.items():
            count = len(found)
            for values in itertools.product((False, True), repeat=len(others)):
                side = tuple(zip(others, values))
                low = evaluate(function, {**dict(side), **dict.fromkeys(pins, False)})
                high = evaluate(function, {**dict(side), **dict.fromkeys(pins, True)})
                if low != high:
                    found.append(JoinedArc(cell, tuple(pins), output, side, positive=high))
            if len(found) == count:
                raise JobError(f"{cell}: joined pins {' '.join(pins)} never change {output}")
    return found


@dataclass(frozen=True)
class JoinedArcJob:
    """The joined pins rise together, then fall together; timed from the first of them."""
    arc: JoinedArc
    corner: Corner
    slew_index: int
    load_index: int

    @property
    def key(self):
        return (f"{self.arc.cell}/{''.join(self.arc.pins)}-{self.arc.output}/"
                f"{_side_name(self.arc.side)}/s{self.slew_index}l{self.load_index}")

    names = ARC_FIGURES

    def deck(self, netlist, root):
        return _arc_deck(f"{self.key} at {self.corner.name}", self.arc, self.arc.pins,
                         self.corner, netlist, root, self.slew_index, self.load_index)


@dataclass(frozen=True)
class CapacitanceJob:
    """Charge that the pin's source gives over its rising ramp and takes back over its falling one.

    Only the ramp itself counts. After the input has settled the output is still swinging and
    pulls charge through the gate-drain overlap, which a driver no longer sees as delay.
    """
    cell: str
    pin: str
    side: tuple
    corner: Corner

    @property
    def key(self):
        return f"{self.cell}/cap-{self.pin}/{_side_name(self.side)}"

    names = ("q1", "q2")

    def deck(self, netlist, root):
        slew = grid.SLEWS_NS[grid.CAPACITANCE_POINT[0]]
        load = grid.LOADS_PF[grid.CAPACITANCE_POINT[1]]
        lines, b, _ = _two_edges(f"{self.key} at {self.corner.name}", self.corner, netlist,
                                 root, self.cell, self.side, self.pin, slew, load)
        ramp = ramp_ns(slew)
        source = f"v{self.pin.lower()}"
        lines += [
            f".meas tran q1 integ i({source}) from={LEAD_NS:g}n to={LEAD_NS + ramp:g}n",
            f".meas tran q2 integ i({source}) from={b:g}n to={b + ramp:g}n",
            ".end",
        ]
        return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class LeakageJob:
    """Power drawn from every source at one input vector, by an operating point."""
    cell: str
    state: tuple
    corner: Corner

    @property
    def key(self):
        return f"{self.cell}/leak/" + "".join(f"{name}{int(v)}" for name, v in self.state)

    names = ("power",)

    def deck(self, netlist, root):
        values = dict(self.state)
        sources = ["vvdd"] + [f"v{name.lower()}" for name in values]
        nodes = ["VDD"] + list(values)
        drawn = " + ".join(f"v({node}) * -i({source})" for node, source in zip(nodes, sources))
        lines = header(f"{self.key} at {self.corner.name}", self.corner, netlist, root)
        lines += [_instance(self.cell)]
        lines += _supplies(self.corner)
        lines += _static_inputs(values, self.corner)
        lines += [".control", "op", f"let power = {drawn}", "print power", ".endc", ".end"]
        return "\n".join(lines) + "\n"


def job_list(cell, corner):
    """Every job of one cell at one corner, in a fixed order."""
    jobs = []
    for arc in arcs(cell):
        for s in range(len(grid.SLEWS_NS)):
            for load in range(len(grid.LOADS_PF)):
                jobs.append(ArcJob(arc, corner, s, load))
    inputs, _ = FUNCTIONS[cell]
    for pin in inputs:
        for state in states(cell):
            if state[pin]:
                continue
            side = tuple((name, value) for name, value in state.items() if name != pin)
            jobs.append(CapacitanceJob(cell, pin, side, corner))
    for state in states(cell):
        jobs.append(LeakageJob(cell, tuple(state.items()), corner))
    return jobs


def joined_job_list(cell, corner):
    """The joined pins' jobs of one cell at one corner, in a fixed order."""
    return [JoinedArcJob(arc, corner, s, load) for arc in joined_arcs(cell)
            for s in range(len(grid.SLEWS_NS)) for load in range(len(grid.LOADS_PF))]
