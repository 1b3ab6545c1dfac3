"""Device table of the pulsed latch: each group's finger count, width and length.

The layout generator places its columns from this table, the sizing study writes its variants'
schematics from it, and the hand-written schematic is held equal to the present sizing.
"""

from dataclasses import dataclass, fields, replace

CELL = "hvdptpl_x1"
PORTS = ("CLK", "D", "DB", "Q", "QB", "VDD", "VSS")
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

# least channel lengths of the hv devices, rules Gat.a3 and Gat.a4
LEAST_L = {"n": 0.45, "p": 0.40}


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    fingers: int
    width: float
    length: float


@dataclass(frozen=True)
class Sizing:
    """One size a group; the A side carries QB, the B side Q."""

    delay_n: Size
    delay_p: Size
    nand_n: Size
    nand_p: Size
    driver_n: Size
    driver_p: Size
    pass_a: Size
    pass_b: Size
    cross_a: Size
    cross_b: Size
    keeper: Size
    output_qb_n: Size
    output_qb_p: Size
    output_q_n: Size
    output_q_p: Size

    def groups(self):
        return {item.name: getattr(self, item.name) for item in fields(self)}

    def changed(self, **sizes):
        """A copy with some groups set; a size given as a tuple is (fingers, width, length)."""
        unknown = sorted(set(sizes) - set(self.groups()))
        if unknown:
            raise DeviceError(f"no device group {', '.join(unknown)}")
        return replace(self, **{name: size if isinstance(size, Size) else Size(*size)
                                for name, size in sizes.items()})


# the sizing the re-design started from; the search's variants are changes to it
START = Sizing(
    delay_n=Size(1, 0.60, 0.45),
    delay_p=Size(1, 0.78, 0.45),
    nand_n=Size(2, 0.60, 0.45),
    nand_p=Size(2, 0.78, 0.40),
    driver_n=Size(1, 0.60, 0.45),
    driver_p=Size(2, 0.78, 0.40),
    pass_a=Size(1, 0.60, 0.45),
    pass_b=Size(1, 0.60, 0.45),
    cross_a=Size(1, 0.40, 0.40),
    cross_b=Size(1, 0.40, 0.40),
    keeper=Size(1, 0.30, 0.45),
    output_qb_n=Size(2, 0.60, 0.45),
    output_qb_p=Size(2, 0.78, 0.40),
    output_q_n=Size(2, 0.60, 0.45),
    output_q_p=Size(2, 0.78, 0.40),
)

# variant m_passb_drv_cross of the search
PRESENT = Sizing(
    delay_n=Size(1, 0.60, 0.45),
    delay_p=Size(1, 0.78, 0.45),
    nand_n=Size(2, 0.60, 0.45),
    nand_p=Size(2, 0.78, 0.40),
    driver_n=Size(1, 0.60, 0.45),
    driver_p=Size(3, 0.78, 0.40),
    pass_a=Size(1, 0.60, 0.45),
    pass_b=Size(2, 0.60, 0.45),
    cross_a=Size(1, 0.30, 0.40),
    cross_b=Size(1, 0.30, 0.40),
    keeper=Size(1, 0.30, 0.45),
    output_qb_n=Size(2, 0.60, 0.45),
    output_qb_p=Size(2, 0.78, 0.40),
    output_q_n=Size(2, 0.60, 0.45),
    output_q_p=Size(2, 0.78, 0.40),
)


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    group: str


def _kind(group):
    if group in ("pass_a", "pass_b", "keeper") or group.endswith("_n"):
        return "n"
    return "p"


def check(sizing):
    """Refuse a size that no device can take, naming the group."""
    for group, size in sizing.groups().items():
        kind = _kind(group)
        if not isinstance(size.fingers, int) or size.fingers < 1:
            raise DeviceError(f"group {group}: {size.fingers!r} fingers")
        if size.width <= 0:
            raise DeviceError(f"group {group}: width {size.width} um")
        if size.length < LEAST_L[kind] - 1e-9:
            raise DeviceError(f"group {group}: length {size.length} um is under the least "
                              f"{LEAST_L[kind]} um of the hv {kind}MOS")
    if sizing.keeper.fingers != 1:
        raise DeviceError("group keeper: each keeper is one series pair, so it takes one finger")


def devices(sizing):
    """Every transistor of the latch, named as in the schematic: a group of several fingers
    repeats the instance with _0, _1 and so on."""
    check(sizing)
    found = []

    def add(stem, drain, gate, source, group, bulk=None):
        size = getattr(sizing, group)
        kind = _kind(group)
        model = NMOS if kind == "n" else PMOS
        bulk = bulk or ("VSS" if kind == "n" else "VDD")
        for k in range(size.fingers):
            name = stem if size.fingers == 1 else f"{stem}_{k}"
            found.append(Device(name, drain, gate, source, bulk, model, size.width, size.length,
                                group))

    # pulse delay chain
    for k, (out, inp) in enumerate((("c1", "CLK"), ("c2", "c1"), ("c3", "c2")), start=1):
        add(f"MN{k}", out, inp, "VSS", "delay_n")
        add(f"MP{k}", out, inp, "VDD", "delay_p")

    # pulse nand, one series stack a finger, and its driver
    for k in range(sizing.nand_n.fingers):
        stem = "" if sizing.nand_n.fingers == 1 else f"_{k}"
        middle = f"n4{chr(ord('a') + k)}"
        size = sizing.nand_n
        found.append(Device(f"MN4{stem}", "dclkb", "CLK", middle, "VSS", NMOS, size.width,
                            size.length, "nand_n"))
        found.append(Device(f"MN5{stem}", middle, "c3", "VSS", "VSS", NMOS, size.width,
                            size.length, "nand_n"))
    add("MP4", "dclkb", "CLK", "VDD", "nand_p")
    add("MP5", "dclkb", "c3", "VDD", "nand_p")
    add("MN6", "dck", "dclkb", "VSS", "driver_n")
    add("MP6", "dck", "dclkb", "VDD", "driver_p")

    # pass devices, restore pair and keepers
    add("MN7", "A", "dck", "D", "pass_a")
    add("MN8", "B", "dck", "DB", "pass_b")
    add("MP7", "A", "B", "VDD", "cross_a")
    add("MP8", "B", "A", "VDD", "cross_b")
    add("MN9", "A", "B", "fa", "keeper")
    add("MN10", "fa", "dclkb", "VSS", "keeper")
    add("MN11", "B", "A", "fb", "keeper")
    add("MN12", "fb", "dclkb", "VSS", "keeper")

    # output inverters
    add("MN13", "QB", "A", "VSS", "output_qb_n")
    add("MP13", "QB", "A", "VDD", "output_qb_p")
    add("MN14", "Q", "B", "VSS", "output_q_n")
    add("MP14", "Q", "B", "VDD", "output_q_p")
    return found


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def cdl(sizing, name=CELL, title=None):
    """The latch as a CDL subcircuit with the schematic's port order."""
    lines = [f"* {title or name}", f".SUBCKT {name} {' '.join(PORTS)}",
             "*.PININFO CLK:I D:I DB:I Q:O QB:O VDD:B VSS:B"]
    for item in devices(sizing):
        lines.append(f"{item.name} {item.drain} {item.gate} {item.source} {item.bulk} "
                     f"{item.model} W={_um(item.width)} L={_um(item.length)}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def finger_counts(sizing):
    """nMOS and pMOS fingers of the whole cell."""
    items = devices(sizing)
    return (sum(1 for item in items if item.model == NMOS),
            sum(1 for item in items if item.model == PMOS))
