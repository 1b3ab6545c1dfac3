"""Nets that a cell cannot drive within its loads' max_transition get a tree of hvinv_x1,
sized at the slow corner, since the library has no buffer yet."""

from swale.char import liberty
from swale.char.arrangement import ArrangementError, lookup
from swale.block import clocktree
from swale.block.clocktree import ClockTreeError, INVERTER, LATCH

WIRE_PF = clocktree.WIRE_PF
SHARE = clocktree.SLEW_SHARE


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
        self.caps, self.limits, self.tables = {}, {}, {}
        for cell in library.find("cell"):
            name = cell.args[0]
            self.caps[name], self.limits[name], self.tables[name] = {}, {}, []
            for pin in cell.find("pin"):
                if pin.attributes.get("direction") == "input":
                    self.caps[name][pin.args[0]] = max(
                        _number(pin, name, edge, pin.attributes.get("capacitance"))
                        for edge in ("rise_capacitance", "fall_capacitance"))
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
        except (ArrangementError, liberty.LibertyError, KeyError, IndexError) as err:
            raise ClockTreeError(f"{cell}: unusable transition table: {err}") from None

    def fanout(self, unit_pf, target_ns):
        count = 0
        while count < 64 and self.transition(INVERTER, target_ns, (count + 1) * unit_pf) <= target_ns:
            count += 1
        if count == 0:
            raise ClockTreeError(f"a load of {unit_pf * 1e3:.2f} fF already takes {INVERTER} "
                                 f"past {target_ns * 1e3:.0f} ps")
        return count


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
        total = sum(drive.cap(i.cell, p) + WIRE_PF for i, p in pins) + ports * output_pf
        target = SHARE * min(drive.limit(i.cell, p) for i, p in pins)
        # a latch switches with its clock, whose slew is held to the CLK max_transition
        slew = drive.limit(LATCH, "CLK") if driver == LATCH else target
        if drive.transition(driver, slew, total) <= target:
            continue
        units = _units(netlist, pins)
        unit_pf = max(sum(drive.cap(i.cell, p) + WIRE_PF for i, p in unit) for unit in units)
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
