"""The characteriser's jobs: one ngspice deck each, in its own folder."""

from dataclasses import dataclass

from swale.char import grid
from swale.char.corner import Corner
from swale.char.spice import header
from swale.functions import FUNCTIONS, arcs, states

# lead time before the first edge, ns
LEAD_NS = 0.5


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


def _two_edges(title, corner, netlist, root, cell, side, pin, slew, load):
    """Deck lines up to .tran for a pin that rises, then falls, with every output loaded.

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
    lines += [_pulse(pin, corner, slew, window)]
    lines += [f"c{out.lower()} {out} 0 {load * 1e3:g}f" for out in outputs]
    lines += [f".tran {step_ns(slew):g}n {stop:g}n 0 {step_ns(slew):g}n"]
    return lines, second, stop


@dataclass(frozen=True)
class ArcJob:
    """Pin rises then falls with the side inputs held; both output edges are measured."""
    arc: object
    corner: Corner
    slew_index: int
    load_index: int

    @property
    def key(self):
        side = "".join(f"{name}{int(value)}" for name, value in self.arc.side) or "none"
        return (f"{self.arc.cell}/{self.arc.pin}-{self.arc.output}/{side}/"
                f"s{self.slew_index}l{self.load_index}")

    names = ("d1", "s1", "d2", "s2", "q1", "q2", "v1", "v2")

    def deck(self, netlist, root):
        arc, corner = self.arc, self.corner
        slew = grid.SLEWS_NS[self.slew_index]
        load = grid.LOADS_PF[self.load_index]
        lines, b, stop = _two_edges(f"{self.key} at {corner.name}", corner, netlist, root,
                                    arc.cell, arc.side, arc.pin, slew, load)
        vdd = corner.vdd
        mid, low, high = vdd * grid.DELAY_AT, vdd * grid.SLEW_LOW, vdd * grid.SLEW_HIGH
        first, second = ("rise", "fall") if arc.positive else ("fall", "rise")
        out, pin = arc.output, arc.pin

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
        side = "".join(f"{name}{int(value)}" for name, value in self.side) or "none"
        return f"{self.cell}/cap-{self.pin}/{side}"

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
