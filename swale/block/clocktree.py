"""Clock tree of hvinv_x1, built into the netlist before placement and sized at the slow corner."""

import math

from swale.char import liberty
from swale.char.table import TableError, lookup
from swale.block.netlist import Instance, NetlistError

INVERTER = "hvinv_x1"
LATCH = "hvdptpl_x1"

# wiring before placement, per load pin
WIRE_PF = 0.002

# share of the latch's CLK max_transition that the tree may use before wiring; the rest is
# left to the routed wires, which make block-sta then checks against the whole limit
SLEW_SHARE = 0.75


class ClockTreeError(ValueError):
    pass


def _cell(library, name):
    found = [c for c in library.find("cell") if c.args and c.args[0] == name]
    if len(found) != 1:
        raise ClockTreeError(f"the Liberty has {len(found)} cells {name}")
    return found[0]


def _pin(cell, name):
    found = [p for p in cell.find("pin") if p.args and p.args[0] == name]
    if len(found) != 1:
        raise ClockTreeError(f"cell {cell.args[0]} has {len(found)} pins {name}")
    return found[0]


def _number(group, attribute):
    try:
        return float(group.attributes[attribute])
    except KeyError:
        raise ClockTreeError(f"pin {group.args[0]} has no {attribute}") from None
    except (TypeError, ValueError):
        raise ClockTreeError(f"pin {group.args[0]}: {attribute} is "
                             f"{group.attributes[attribute]!r}") from None


class Sizing:
    """Fanouts of the tree's inverters from one corner's Liberty."""

    def __init__(self, text):
        try:
            library = liberty.parse(text)
        except liberty.LibertyError as err:
            raise ClockTreeError(f"cannot read the Liberty: {err}") from err
        inverter = _cell(library, INVERTER)
        latch = _cell(library, LATCH)
        self.inverter_pf = max(_number(_pin(inverter, "A"), "rise_capacitance"),
                               _number(_pin(inverter, "A"), "fall_capacitance"))
        clock = _pin(latch, "CLK")
        self.clock_pf = max(_number(clock, "rise_capacitance"), _number(clock, "fall_capacitance"))
        self.max_transition_ns = _number(clock, "max_transition")
        arcs = [g for g in _pin(inverter, "Y").find("timing")
                if g.attributes.get("related_pin") == "A"]
        if len(arcs) != 1:
            raise ClockTreeError(f"{INVERTER} has {len(arcs)} arcs from A to Y")
        self.tables = []
        for name in ("rise_transition", "fall_transition"):
            found = arcs[0].find(name)
            if len(found) != 1:
                raise ClockTreeError(f"{INVERTER} A->Y has no {name}")
            self.tables.append(found[0])
        self.target_ns = SLEW_SHARE * self.max_transition_ns

    def transition(self, load_pf):
        """Slower output edge of hvinv_x1 driven at the target slew."""
        try:
            return max(lookup(t, self.target_ns, load_pf, INVERTER) for t in self.tables)
        except TableError as err:
            raise ClockTreeError(str(err)) from err

    def fanout(self, pin_pf):
        count = 0
        while self.transition((count + 1) * (pin_pf + WIRE_PF)) <= self.target_ns:
            count += 1
            if count > 64:
                break
        if count == 0:
            raise ClockTreeError(f"one load of {pin_pf * 1e3:.2f} fF already takes {INVERTER} "
                                 f"past {self.target_ns * 1e3:.0f} ps")
        return count

    def leaf_fanout(self):
        return self.fanout(self.clock_pf)

    def upper_fanout(self):
        return self.fanout(self.inverter_pf)


def _split(items, size):
    count = math.ceil(len(items) / size)
    base, extra = divmod(len(items), count)
    groups = []
    start = 0
    for k in range(count):
        end = start + base + (1 if k < extra else 0)
        groups.append(items[start:end])
        start = end
    return groups


def insert(netlist, port_name, leaf_fanout, upper_fanout):
    """Replace the clock port's net to the latches by a balanced tree of an even depth."""
    ports = [p for p in netlist.ports if p.name == port_name]
    if len(ports) != 1 or ports[0].direction != "input" or len(ports[0].nets) != 1:
        raise ClockTreeError(f"no one-bit input port {port_name}")
    root = ports[0].nets[0]
    sinks = netlist.loads().get(root, [])
    others = [f"{i.name}/{p}" for i, p in sinks if i.cell != LATCH or p != "CLK"]
    if others:
        raise ClockTreeError(f"clock {port_name} also reaches {', '.join(others)}")
    if not sinks:
        raise ClockTreeError(f"clock {port_name} reaches no latch")
    for instance in netlist.instances:
        if instance.cell == LATCH and instance.pins.get("CLK") != root:
            raise NetlistError(f"latch {instance.name} is clocked by "
                               f"{netlist.net_name(instance.pins.get('CLK'))}, not a port")
    latches = sorted((i for i, _ in sinks), key=lambda i: i.name)
    return build(netlist, root, [[(latch, "CLK")] for latch in latches], leaf_fanout,
                 upper_fanout, "ck", "clk")


def build(netlist, root, units, leaf_fanout, upper_fanout, prefix, net_prefix):
    """A balanced tree of hvinv_x1 of even depth from root to the units, in the order given;
    the pins of one unit stay on one leaf. Gives the inverters by level from the loads."""
    if leaf_fanout < 1 or upper_fanout < 2:
        raise ClockTreeError(f"fanouts {leaf_fanout} and {upper_fanout} build no tree")
    if not units:
        raise ClockTreeError(f"no load to build a tree to from {netlist.net_name(root)}")
    levels = []
    groups = _split(units, leaf_fanout)
    while True:
        level = len(levels)
        inverters = []
        for k, group in enumerate(groups):
            output = netlist.new_net(f"{net_prefix}_{level}_{k}")
            inverter = Instance(f"{prefix}_{level}_{k}", INVERTER, {"A": None, "Y": output},
                                {"A": "input", "Y": "output"})
            for members in group:
                for instance, pin in members:
                    instance.pins[pin] = output
            inverters.append(inverter)
        levels.append(inverters)
        if len(inverters) == 1 and len(levels) % 2 == 0:
            break
        groups = _split([[(i, "A")] for i in inverters], upper_fanout)
    levels[-1][0].pins["A"] = root
    for inverters in levels:
        netlist.instances.extend(inverters)
    return [len(inverters) for inverters in levels]
