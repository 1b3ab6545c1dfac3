"""Flat gate netlist of a block, read from Yosys's JSON and written as structural Verilog."""

import json
import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict            # pin -> net number
    directions: dict      # pin -> "input" | "output"


@dataclass
class Port:
    name: str
    direction: str
    nets: list            # net numbers, least significant bit first


@dataclass
class Netlist:
    top: str
    ports: list
    instances: list
    names: dict = field(default_factory=dict)     # net number -> readable name
    next_net: int = 0

    def new_net(self, name=None):
        self.next_net += 1
        net = self.next_net
        if name:
            self.names[net] = name
        return net

    def port_nets(self):
        return {net: (port, bit) for port in self.ports for bit, net in enumerate(port.nets)}

    def drivers(self):
        """net -> (instance, pin) for every instance output; a port input drives its own net."""
        found = {}
        for instance in self.instances:
            for pin, net in instance.pins.items():
                if instance.directions[pin] == "output":
                    if net in found:
                        raise NetlistError(f"net {self.net_name(net)} has two drivers")
                    found[net] = (instance, pin)
        return found

    def loads(self):
        found = {}
        for instance in self.instances:
            for pin, net in instance.pins.items():
                if instance.directions[pin] == "input":
                    found.setdefault(net, []).append((instance, pin))
        return found

    def net_name(self, net):
        return self.names.get(net, f"n{net}")

    def cell_counts(self):
        counts = {}
        for instance in self.instances:
            counts[instance.cell] = counts.get(instance.cell, 0) + 1
        return dict(sorted(counts.items()))


def identifier(text):
    """A plain Verilog identifier, so that no tool downstream sees an escaped name."""
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    name = re.sub(r"_+", "_", name)
    if not name or name[0].isdigit():
        name = "n_" + name
    return name


def read_json(path, top):
    try:
        return _read_json(path, top)
    except (KeyError, TypeError) as err:
        raise NetlistError(f"{path}: a port, cell or net entry lacks {err}") from None


def _read_json(path, top):
    try:
        design = json.loads(Path(path).read_text())
    except OSError as err:
        raise NetlistError(f"cannot read {path}: {err.strerror}") from err
    except json.JSONDecodeError as err:
        raise NetlistError(f"{path} is not JSON: {err}") from err
    module = design.get("modules", {}).get(top)
    if module is None:
        raise NetlistError(f"{path} holds no module {top}")

    constants = []
    ports = []
    for name, port in module.get("ports", {}).items():
        if port["direction"] not in ("input", "output"):
            raise NetlistError(f"port {name} is {port['direction']}; only input and output are built")
        for bit in port["bits"]:
            if isinstance(bit, str):
                constants.append(f"port {name}")
        ports.append(Port(name, port["direction"], port["bits"]))

    instances = []
    used = set()
    for name, cell in module.get("cells", {}).items():
        pins = {}
        for pin, bits in cell["connections"].items():
            if not bits:
                continue
            if len(bits) != 1:
                raise NetlistError(f"instance {name} pin {pin} has {len(bits)} bits")
            if isinstance(bits[0], str):
                constants.append(f"{cell['type']} {name} pin {pin}")
            pins[pin] = bits[0]
        directions = dict(cell["port_directions"])
        undirected = sorted(set(pins) - set(directions))
        if undirected:
            raise NetlistError(f"instance {name} gives no direction for {undirected}")
        instances.append(Instance(name, cell["type"], pins, directions))
        used.add(name)
    if constants:
        raise NetlistError("constant drivers, which the library cannot build: "
                           + ", ".join(sorted(constants)))

    names = {}
    nets = [b for p in ports for b in p.nets] + [n for i in instances for n in i.pins.values()]
    for name, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name"):
            continue
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = name if width == 1 else f"{name}[{index}]"
    netlist = Netlist(top, ports, instances, names, max(nets, default=0))
    _rename(netlist)
    return netlist


def _rename(netlist):
    """Plain instance and net names; a latch takes its output's name."""
    taken = set()

    def unique(base):
        name = base
        count = 1
        while name in taken:
            count += 1
            name = f"{base}_{count}"
        taken.add(name)
        return name

    for port in netlist.ports:
        taken.add(port.name)
    port_nets = netlist.port_nets()
    for net in sorted(netlist.names):
        if net in port_nets:
            continue
        netlist.names[net] = unique(identifier(netlist.names[net]))
    for instance in netlist.instances:
        if instance.cell == "hvdptpl_x1":
            instance.name = unique("r_" + identifier(netlist.net_name(instance.pins["Q"])))
    count = 0
    for instance in netlist.instances:
        if instance.cell != "hvdptpl_x1":
            count += 1
            instance.name = unique(f"u{count}")


def write_verilog(netlist, path, header):
    port_nets = netlist.port_nets()

    def reference(net):
        if net in port_nets:
            port, bit = port_nets[net]
            return port.name if len(port.nets) == 1 else f"{port.name}[{bit}]"
        return netlist.net_name(net)

    seen = {}
    for port in netlist.ports:
        for net in port.nets:
            seen.setdefault(net, []).append(port.name)
    shared = [names for names in seen.values() if len(names) > 1]
    if shared:
        raise NetlistError(f"ports on one net need a buffer, which the library lacks: {shared}")

    wires = sorted({n for i in netlist.instances for n in i.pins.values()} - set(port_nets))
    names = [netlist.net_name(n) for n in wires] + [i.name for i in netlist.instances]
    names += [p.name for p in netlist.ports]
    clashes = sorted({n for n in names if names.count(n) > 1})
    if clashes:
        raise NetlistError(f"names used twice: {', '.join(clashes)}")

    lines = [f"// {header}", f"module {netlist.top} ({', '.join(p.name for p in netlist.ports)});"]
    for port in netlist.ports:
        width = f" [{len(port.nets) - 1}:0]" if len(port.nets) > 1 else ""
        lines.append(f"  {port.direction}{width} {port.name};")
    for net in wires:
        lines.append(f"  wire {netlist.net_name(net)};")
    lines.append("")
    for instance in netlist.instances:
        pins = ", ".join(f".{pin}({reference(net)})" for pin, net in sorted(instance.pins.items()))
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    Path(path).write_text("\n".join(lines) + "\n")
