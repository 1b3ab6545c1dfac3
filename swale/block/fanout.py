"""Nets that a cell cannot drive within its loads' max_transition get a tree of hvinv_x1,
sized at the slow corner, since the library has no buffer yet."""

from dataclasses import dataclass

from swale.char import liberty
from swale.char.table import TableError, lookup
from swale.block import clocktree
from swale.block.clocktree import ClockTreeError, INVERTER, LATCH

WIRE_PF = clocktree.WIRE_PF
SHARE = clocktree.SLEW_SHARE

# a latch's D and DB are sized with this much over their Liberty capacitance. The Liberty takes
# it at a 0.06 ns data edge, and at 0.16 ns the same measurement gives D about 1 fF more.
DATA_MARGIN_PF = 0.001
# one hvinv_x1 drives every latch unit, and none reaches the target with DATA_MARGIN_PF on D, so
# the trees are sized with the Liberty's D alone and the margin is reported as a miss
SIZING_MARGIN_PF = 0.0
DATA_PINS = ("D", "DB")


def _number(pin, cell, attribute, default=None):
    text = pin.attributes.get(attribute, default)
    if text is None:
        raise ClockTreeError(f"{cell}/{pin.args[0]} has no {attribute}")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise ClockTreeError(f"{cell}/{pin.args[0]}: {attribute} is {text!r}") from None


class Drive:
    """Pin capacitances, input max_transition and output transition tables of one Liberty."""

    def __init__(self, text):
        try:
            library = liberty.parse(text)
        except liberty.LibertyError as err:
            raise ClockTreeError(f"cannot read the Liberty: {err}") from err
        self.corner = library.attributes.get("default_operating_conditions")
        self.caps, self.edges, self.limits, self.tables = {}, {}, {}, {}
        for cell in library.find("cell"):
            name = cell.args[0]
            self.caps[name], self.edges[name], self.limits[name], self.tables[name] = {}, {}, {}, []
            for pin in cell.find("pin"):
                if pin.attributes.get("direction") == "input":
                    edges = tuple(_number(pin, name, edge, pin.attributes.get("capacitance"))
                                  for edge in ("rise_capacitance", "fall_capacitance"))
                    self.edges[name][pin.args[0]] = edges
                    self.caps[name][pin.args[0]] = max(edges)
                    if "max_transition" in pin.attributes:
                        self.limits[name][pin.args[0]] = _number(pin, name, "max_transition")
                for timing in pin.find("timing"):
                    for kind in ("rise_transition", "fall_transition"):
                        self.tables[name].extend(timing.find(kind))

    def cap(self, cell, pin):
        try:
            return self.caps[cell][pin]
        except KeyError:
            raise ClockTreeError(f"the Liberty has no input {cell}/{pin}") from None

    def edge_caps(self, cell, pin):
        """Rise and fall capacitance of an input, pF."""
        self.cap(cell, pin)
        return self.edges[cell][pin]

    def load(self, cell, pin, margin=DATA_MARGIN_PF):
        """The capacitance that the trees size an input with: the larger edge, and the margin
        on a latch's data pins."""
        return self.cap(cell, pin) + (margin if cell == LATCH and pin in DATA_PINS else 0.0)

    def limit(self, cell, pin):
        try:
            return self.limits[cell][pin]
        except KeyError:
            raise ClockTreeError(f"the Liberty gives {cell}/{pin} no max_transition") from None

    def transition(self, cell, slew_ns, load_pf):
        """Slowest output transition of the cell; infinite past its load index."""
        tables = self.tables.get(cell)
        if not tables:
            raise ClockTreeError(f"the Liberty has no transition table for {cell}")
        try:
            if any(load_pf > max(liberty.numbers(t.attributes["index_2"][0])) for t in tables):
                return float("inf")
            return max(lookup(t, slew_ns, load_pf, cell) for t in tables)
        except (TableError, liberty.LibertyError, KeyError, IndexError) as err:
            raise ClockTreeError(f"{cell}: unusable transition table: {err}") from None

    def capacity(self, cell, slew_ns, target_ns):
        """Largest load, pF, at which the cell's slowest transition stays within the target."""
        low, high = 0.0, 1e-3
        while self.transition(cell, slew_ns, high) <= target_ns:
            low, high = high, 2 * high
        if self.transition(cell, slew_ns, low) > target_ns:
            return 0.0
        while high - low > 1e-9:
            middle = (low + high) / 2
            if self.transition(cell, slew_ns, middle) <= target_ns:
                low = middle
            else:
                high = middle
        return low

    def fanout(self, unit_pf, target_ns):
        count = 0
        while count < 64 and self.transition(INVERTER, target_ns, (count + 1) * unit_pf) <= target_ns:
            count += 1
        if count == 0:
            reached = self.transition(INVERTER, target_ns, unit_pf)
            raise ClockTreeError(f"a load of {unit_pf * 1e3:.2f} fF already takes {INVERTER} "
                                 f"past {target_ns * 1e3:.0f} ps (to {reached * 1e3:.1f} ps, "
                                 f"{(reached - target_ns) * 1e3:.1f} ps over)")
        return count


@dataclass
class LatchUnit:
    """One latch's D with its DB inverter's input, as one hvinv_x1 drives them; pF and ns."""
    corner: str
    data: tuple
    margin: float
    inverter: float
    wire: float
    target: float
    transition: float
    capacity: float

    @property
    def load(self):
        return max(self.data) + self.margin + self.inverter + 2 * self.wire

    @property
    def spare(self):
        return self.capacity - self.load

    @property
    def meets(self):
        return self.transition <= self.target

    def lines(self):
        rise, fall = (1e3 * value for value in self.data)
        result = "meets" if self.meets else "misses"
        excess = abs(self.transition - self.target) * 1e3
        return [
            f"corner {self.corner}",
            f"{LATCH} D capacitance, rise {rise:.3f} fF, fall {fall:.3f} fF",
            f"latch unit, D {max(rise, fall):.3f} fF + margin {self.margin * 1e3:.3f} fF "
            f"+ {INVERTER} A {self.inverter * 1e3:.3f} fF + wiring 2 x {self.wire * 1e3:.3f} fF "
            f"= {self.load * 1e3:.3f} fF",
            f"{INVERTER} transition into one latch unit at {self.target * 1e3:.1f} ps input "
            f"transition, {self.transition * 1e3:.1f} ps against the {self.target * 1e3:.1f} ps "
            f"target",
            f"the unit {result} its target by {excess:.1f} ps, {abs(self.spare) * 1e3:.3f} fF "
            + ("to spare" if self.meets else "too much"),
        ]


def latch_unit(drive, margin=DATA_MARGIN_PF):
    """One hvinv_x1, driven at the target slew, into one latch unit with the margin on D."""
    data = drive.edge_caps(LATCH, "D")
    inverter = drive.cap(INVERTER, "A")
    target = SHARE * min(drive.limit(LATCH, "D"), drive.limit(INVERTER, "A"))
    load = max(data) + margin + inverter + 2 * WIRE_PF
    return LatchUnit(drive.corner, data, margin, inverter, WIRE_PF, target,
                     drive.transition(INVERTER, target, load),
                     drive.capacity(INVERTER, target, target))


def check_latch_unit(drive, margin=DATA_MARGIN_PF):
    """Every latch's D is driven by one hvinv_x1, so one latch unit must be within its target."""
    unit = latch_unit(drive, margin)
    if not unit.meets:
        raise ClockTreeError(
            f"one latch unit of {unit.load * 1e3:.3f} fF ({LATCH} D {max(unit.data) * 1e3:.3f} fF "
            f"with a margin of {margin * 1e3:.3f} fF) takes {INVERTER} to "
            f"{unit.transition * 1e3:.1f} ps, {(unit.transition - unit.target) * 1e3:.1f} ps past "
            f"the {unit.target * 1e3:.1f} ps target; the unit must lose "
            f"{-unit.spare * 1e3:.3f} fF")
    return unit


def _units(netlist, pins):
    """Pins of one instance stay together (A1 and A2 of a NOR switch together), and a latch's
    D stays with its DB inverter's input: each unit goes onto one leaf."""
    by_instance = {}
    for instance, pin in sorted(pins, key=lambda ip: (ip[0].name, ip[1])):
        by_instance.setdefault(instance.name, []).append((instance, pin))
    units, used, partners = [], set(), set()
    for name, members in sorted(by_instance.items()):
        if name in used:
            continue
        unit = list(members)
        used.add(name)
        if any(i.cell == LATCH and p == "D" for i, p in members):
            partner = by_instance.get(f"{name}_db")
            if partner is None:
                raise ClockTreeError(f"latch {name}'s DB inverter is not on its D net")
            unit.extend(partner)
            used.add(f"{name}_db")
            partners.add(f"{name}_db")
        units.append(unit)
    for name in by_instance:
        if name.endswith("_db") and name not in partners and by_instance[name][0][0].cell == INVERTER:
            raise ClockTreeError(f"{name} is apart from its latch")
    return units


def repair(netlist, drive, skip, output_pf, input_cell=INVERTER):
    """Trees on every net whose driver misses its loads' limit; (net name, units, levels)."""
    drivers = netlist.drivers()
    loads = netlist.loads()
    port_nets = netlist.port_nets()
    inputs = {n for p in netlist.ports if p.direction == "input" for n in p.nets}
    repaired = []
    for net in sorted(loads, key=netlist.net_name):
        if net in skip:
            continue
        pins = loads[net]
        if net in drivers:
            driver = drivers[net][0].cell
        elif net in inputs:
            driver = input_cell
        else:
            raise ClockTreeError(f"net {netlist.net_name(net)} has no driver")
        ports = 1 if net in port_nets and port_nets[net][0].direction == "output" else 0
        total = sum(drive.load(i.cell, p, SIZING_MARGIN_PF) + WIRE_PF for i, p in pins) \
            + ports * output_pf
        target = SHARE * min(drive.limit(i.cell, p) for i, p in pins)
        # a latch switches with its clock, whose slew is held to the CLK max_transition
        slew = drive.limit(LATCH, "CLK") if driver == LATCH else target
        if drive.transition(driver, slew, total) <= target:
            continue
        units = _units(netlist, pins)
        unit_pf = max(sum(drive.load(i.cell, p, SIZING_MARGIN_PF) + WIRE_PF for i, p in unit)
                      for unit in units)
        leaf = drive.fanout(unit_pf, target)
        upper = drive.fanout(drive.cap(INVERTER, "A") + WIRE_PF, target)
        if upper < 2:
            raise ClockTreeError(f"{INVERTER} drives one {INVERTER} alone within "
                                 f"{target * 1e3:.0f} ps, so no tree reaches {netlist.net_name(net)}")
        # the driver keeps the tree's first inverter and any output port
        rest = drive.cap(INVERTER, "A") + WIRE_PF + ports * output_pf
        rest_target = SHARE * drive.limit(INVERTER, "A")
        if drive.transition(driver, slew, rest) > rest_target:
            raise ClockTreeError(f"{driver} misses {rest_target * 1e3:.0f} ps on "
                                 f"{netlist.net_name(net)} with its output port alone")
        index = len(repaired)
        levels = clocktree.build(netlist, net, units, leaf, upper, f"fo{index}", f"fo{index}_net")
        repaired.append((netlist.net_name(net), len(units), levels))
    return repaired
