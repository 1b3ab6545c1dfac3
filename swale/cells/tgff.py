"""Transmission-gate master-slave D flop hvtgff_x1, drawn with klayout.db on the single-height
template as one gate-matrix row.

A transmission gate has clkb on one device and clkp on the other, and its keeper the reverse, so
none of their columns carries one clock on both bands. Each transmission-gate device and each clock gate of
the slave keeper stands alone in its band, in a column where the other band breaks its strip.
The master keeper's two clock gates share one column whose poly is cut between the bands.

clkp runs on Metal2 between the VSS rail and the nMOS band, clkb between the pMOS band and the VDD
rail, each joined to its gates by Via1 and a vertical Metal2 stub, so the gap between the bands
carries only the local nets. The master keeper's narrow fingers leave room for each half's
contact right on its clock's line. The slave keeper has clkb on its nMOS and clkp on its pMOS
finger, the reverse of the lines' sides, so its halves cannot share a column: one stub would
cross the other clock's line.
"""

import math
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from swale import cdl, layers
from swale.canvas import Canvas
from swale.cells.matrix import (LINE_HALF, METAL2_HALF, PAD_METAL, VIA_HALF, Contact, Gate,
                                Level, Matrix, MatrixError, Row)

CELL = "hvtgff_x1"
SCHEMATIC = Path(__file__).resolve().parents[2] / "cells" / f"{CELL}.cdl"
MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}

# wiring levels, row coordinates from the VSS rail
LOW, MID, HIGH = 1.42, 1.80, 2.20
# keeper clock contacts beside the narrow fingers, on the clock's Metal2 line
BELOW, ABOVE = 0.545, 3.10
# via of the clkp inverter's pMOS drain, low enough for the clkb line and moved right over the
# break in the pMOS strip, clear of the clkb contact beside it
PMOS_DRAIN = 2.64
JOG = {"clkp@MP1": 0.46}
CLOCK_LINE = {"clkp": BELOW, "clkb": ABOVE}

# pin crossings: over the nMOS band and in the gap
BAND_TRACKS = (0.63, 1.05)
GAP_TRACKS = (1.47, 1.89)

# each group's band and gate net, as the schematic names them
PLAN = {
    "MN0": ("n", "CLK"), "MP0": ("p", "CLK"),
    "MN1": ("n", "clkb"), "MP1": ("p", "clkb"),
    "MN2": ("n", "D"), "MP2": ("p", "D"),
    "MN3": ("n", "clkb"), "MP3": ("p", "clkp"),
    "MN4": ("n", "m1"), "MP4": ("p", "m1"),
    "MN5": ("n", "clkp"), "MN6": ("n", "m2"),
    "MP5": ("p", "clkb"), "MP6": ("p", "m2"),
    "MN7": ("n", "clkp"), "MP7": ("p", "clkb"),
    "MN8": ("n", "s1"), "MP8": ("p", "s1"),
    "MN9": ("n", "clkb"), "MN10": ("n", "s2"),
    "MP9": ("p", "clkp"), "MP10": ("p", "s2"),
    "MN11": ("n", "s1"), "MP11": ("p", "s1"),
    "MN12": ("n", "s2"), "MP12": ("p", "s2"),
}
TWO_FINGERS = {"MN4", "MP4", "MN11", "MP11", "MN12", "MP12"}


@dataclass(frozen=True)
class Size:
    fingers: int
    width: float
    length: float


def read_schematic(path=SCHEMATIC):
    """Device groups of the schematic, MN4_0 and MN4_1 being two fingers of MN4."""
    found = {}
    text = Path(path).read_text()
    for line in cdl.logical_lines(text):
        if line[:1].upper() != "M":
            continue
        device = cdl.transistor(line)
        group = device.name.split("_")[0].upper()
        band = MODELS.get(device.model)
        if band is None:
            raise MatrixError(f"group {group}: model {device.model} is not an hv device")
        width = round(device.values["w"] * 1e6, 3)
        length = round(device.values["l"] * 1e6, 3)
        found.setdefault(group, []).append((band, device.gate, width, length))
    table = {}
    for group, fingers in found.items():
        if len(set(fingers)) != 1:
            raise MatrixError(f"group {group}: its fingers differ in band, gate or size")
        band, gate, width, length = fingers[0]
        if PLAN.get(group, (band, gate)) != (band, gate):
            raise MatrixError(f"group {group}: a {band}MOS gate on {gate} is not where the "
                              "layout draws it")
        table[group] = Size(len(fingers), width, length)
    return table


def check(table):
    missing = sorted(set(PLAN) - set(table))
    extra = sorted(set(table) - set(PLAN))
    if extra:
        raise MatrixError(f"group {', '.join(extra)}: the layout does not draw it")
    if missing:
        raise MatrixError(f"group {', '.join(missing)}: missing from the schematic")
    for group, size in table.items():
        wanted = 2 if group in TWO_FINGERS else 1
        if size.fingers != wanted:
            raise MatrixError(f"group {group}: {size.fingers} fingers, the layout draws "
                              f"{wanted}")


def _size(size):
    return (size.width, size.length)


def columns(table):
    """The row from left to right; a clock gate alone in its band names its own net, such as
    clkb@MP7, which is drawn as clkb."""
    s = {group: _size(size) for group, size in table.items()}

    def full(net, n, p, **extra):
        return Gate(net, f"{n}, {p}", n=s[n], p=s[p], **extra)

    supply = Contact("VSS", "VDD")
    row = [
        # clkb inverter and data inverter
        Contact("clkb", "clkb"), full("CLK", "MN0", "MP0"), supply,
        full("D", "MN2", "MP2"), Contact("db", "db"),

        # master
        Gate("clkb@MN3", "MN3", n=s["MN3"]), Contact("m1", "db"),
        Gate("clkp@MP3", "MP3", p=s["MP3"]), Contact("m1", "m1"),
        Gate("clkp@MN5", "MN5, MP5", n=s["MN5"], p=s["MP5"]), full("m2", "MN6", "MP6"),

        # master output inverter, then the clkp inverter, whose drains reach the clkp line
        # apart so that m2 passes between them
        supply, full("m1", "MN4", "MP4"), Contact("m2", "m2"),
        full("m1", "MN4", "MP4", pad=False), supply,
        full("clkb", "MN1", "MP1"), Contact("clkp", "clkp@MP1"),

        # slave
        Contact("m2", None),
        Gate("clkp@MN7", "MN7", n=s["MN7"]), Contact("s1", "m2"),
        Gate("clkb@MP7", "MP7", p=s["MP7"]), Contact("s1", "s1"),
        Gate("clkb@MN9", "MN9", n=s["MN9"]), Gate("s2", "MN10", n=s["MN10"], pad=False),
        Contact("VSS", "s1"),
        Gate("clkp@MP9", "MP9", p=s["MP9"]), Gate("s2", "MP10", p=s["MP10"]),

        # QB, Q, then the slave inverter
        supply, full("s1", "MN11", "MP11"), Contact("QB", "QB"),
        full("s1", "MN11", "MP11"), supply,
        full("s2", "MN12", "MP12"), Contact("Q", "Q"),
        full("s2", "MN12", "MP12"), supply,
        full("s1", "MN8", "MP8"), Contact("s2", "s2"),
    ]
    return row


LEVELS = {
    "clkp": Level(BELOW), "clkb": Level(HIGH),
    "clkb@MN3": Level(HIGH), "clkp@MP3": Level(HIGH),
    "clkp@MN5": Level(BELOW),
    "clkp@MN7": Level(HIGH), "clkb@MP7": Level(HIGH),
    "clkb@MN9": Level(HIGH), "clkp@MP9": Level(ABOVE),
    "clkp@MP1": Level(PMOS_DRAIN),
    "CLK": Level(MID), "D": Level(MID),
    "db": Level(MID), "m1": Level(LOW), "m2": Level(MID),
    "s1": Level(LOW), "s2": Level(MID),
}


# a split column cuts its poly between the bands: the first net is the nMOS half's, whose level
# the row holds, the second the pMOS half's, whose contact is drawn above the pMOS finger
SPLIT = {"clkp@MN5": "clkb@MP5"}


def canonical(net):
    return net.split("@")[0] if net else net


class FlopMatrix(Matrix):
    """The matrix engine with the clocks on Metal2 and pins of one gate."""

    clocks = ("clkb", "clkp")
    lone = ("CLK", "D")

    def __init__(self, template, canvas=None):
        super().__init__(template, canvas)
        self.clock_points = {net: [] for net in self.clocks}

    def box(self, spec, net, x1, y1, x2, y2, upper):
        if spec == layers.GATPOLY and net in SPLIT:
            t, r = self.t, self.r
            low_edge = t.nmos_band.top + r.poly_activ_space
            high_edge = t.pmos_band.bottom - r.poly_activ_space
            if abs(y1 - low_edge) < 1e-6 and abs(y2 - high_edge) < 1e-6:
                # the cut: each half keeps its endcap past its band
                n, p = self.split_sizes[(net, round((x1 + x2) / 2, 6))]
                x = (x1 + x2) / 2
                super().box(spec, canonical(net), x - n[1] / 2, low_edge, x + n[1] / 2,
                            t.nmos_band.top + r.poly_endcap, upper)
                return super().box(spec, canonical(SPLIT[net]), x - p[1] / 2,
                                   t.pmos_band.bottom - r.poly_endcap, x + p[1] / 2, high_edge,
                                   upper)
            if y1 >= high_edge - 1e-6:
                net = SPLIT[net]
        return super().box(spec, canonical(net), x1, y1, x2, y2, upper)

    def draw(self, row, upper):
        self.split_sizes = {(column.net, round(x, 6)): (column.n, column.p)
                            for column, x in zip(row.columns, row.xs)
                            if isinstance(column, Gate) and column.net in SPLIT}
        self.deferred = []
        super().draw(row, upper)
        for (net, x) in self.split_sizes:
            other = SPLIT[net]
            self.poly_contact(other, x, ABOVE, upper)
            self.deferred.append((canonical(other), x, ABOVE, "gate", upper))

        # clock vias last, those on contacts first, so each gate's landing sees its neighbours
        for net, x, y, kind, upper in sorted(self.deferred, key=lambda via: via[3] == "gate"):
            self.clock_via(net, x, y, kind, upper)

    def poly_contact(self, net, x, y, upper):
        super().poly_contact(canonical(net), x, y, upper)

    def wire(self, net, y, line, verticals, polys, level, upper):
        name = canonical(net)
        if name in self.lone and len(line) == 1:
            self.reached.add((line[0][0], y))
            return
        if name not in self.clocks:
            super().wire(net, y, line, verticals, polys, level, upper)
            return
        for x, kind in line:
            self.reached.add((x, y))
            shift = JOG.get(net, 0.0)
            if shift:
                self.box(layers.METAL1, name, x - LINE_HALF, y - VIA_HALF - 0.05, x + shift,
                         y + VIA_HALF + 0.05, upper)
            self.deferred.append((name, round(x + shift, 6), y, kind, upper))

    def clock_via(self, net, x, y, kind, upper):
        """Via1 on a clock point and Metal2 from it to the clock's line. A gate's landing is
        its only Metal1, so it is drawn tall enough for the Metal1 area rule, away from the
        middle of the gap."""
        self.box(layers.VIA1, None, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF,
                 upper)
        if kind == "gate":
            landing = self.landing(net, x, y, upper)
        else:
            landing = (x - VIA_HALF - 0.01, y - VIA_HALF - 0.05, x + VIA_HALF + 0.01,
                       y + VIA_HALF + 0.05)
            # a via under the nMOS band reaches up over its contact's foot, as wide as the foot
            if y < self.t.nmos_band.bottom:
                landing = (x - PAD_METAL[0], landing[1], x + PAD_METAL[0],
                           self.t.nmos_band.bottom + 0.34)
        self.box(layers.METAL1, net, *landing, upper)
        line = CLOCK_LINE[net]
        end = VIA_HALF + 0.05
        low, high = sorted((y, line))
        self.box(layers.METAL2, net, x - METAL2_HALF, low - end, x + METAL2_HALF, high + end,
                 upper)
        self.clock_points[net].append(x)

    def landing(self, net, x, y, upper):
        """Metal1 under a clock gate's via, its endcaps along x where the contacts beside the
        gate leave room and along y otherwise, grown away from the middle of the gap."""
        r, t = self.r, self.t
        grid = r.grid
        bottom = t.rail_width / 2 + r.metal1_space
        top = t.height - bottom
        middle = (t.nmos_band.top + t.pmos_band.bottom) / 2
        endcaps = ((VIA_HALF + 0.05, VIA_HALF + 0.01), (VIA_HALF + 0.01, VIA_HALF + 0.05))
        for wide, near in endcaps:
            tall = math.ceil(r.metal1_area / (2 * wide) / grid - 1e-6) * grid
            down = (max(y + near - tall, bottom), y + near)
            up = (y - near, min(y - near + tall, top))
            for y1, y2 in ((down, up) if y < middle else (up, down)):
                if y1 > y - near + 1e-9 or y2 < y + near - 1e-9:
                    continue
                if (y2 - y1) * 2 * wide < r.metal1_area - 1e-9:
                    continue
                box = (round(x - wide, 6), round(y1, 6), round(x + wide, 6), round(y2, 6))
                if self.clear("metal1", net, box, upper):
                    return box
        raise MatrixError(f"the {net} contact at x = {x} has no room for its Metal1")

    def clock_lines(self, upper):
        end = VIA_HALF + 0.05
        for net, xs in self.clock_points.items():
            if not xs:
                continue
            y = CLOCK_LINE[net]
            self.box(layers.METAL2, net, min(xs) - end, y - METAL2_HALF, max(xs) + end,
                     y + METAL2_HALF, upper)


def layout(template, table=None):
    """Placed row, its matrix and the site count."""
    table = read_schematic() if table is None else table
    check(table)
    matrix = FlopMatrix(template)
    row = Row(columns(table), dict(LEVELS))
    # the clkp line's end at the first column keeps Metal2 clear of a neighbour's rail via
    start = template.edge_clearance + matrix.end() + template.rules.grid
    matrix.place(row, start)
    right = row.xs[-1] + matrix.end() + template.edge_clearance
    sites = math.ceil(right / template.site_width - 1e-6)
    return matrix, row, sites


def sites(template, table=None):
    return layout(template, table)[2]


def drawn_groups(row):
    """Fingers of each group as the row draws them."""
    count = Counter()
    for column in row.columns:
        if isinstance(column, Gate):
            for group in column.group.split(", "):
                count[group] += 1
    return count


def hvtgff_x1(template, table=None):
    t = template
    matrix, row, count = layout(t, table)
    c = Canvas(t, CELL, sites=count)
    matrix.c = c
    matrix.draw(row, upper=False)
    matrix.clock_lines(upper=False)

    # pins
    for net, level, tracks in (("CLK", MID, GAP_TRACKS), ("D", MID, GAP_TRACKS)):
        x = next(x for x, column in zip(row.xs, row.columns)
                 if isinstance(column, Gate) and column.net == net)
        matrix.pin(net, tracks, anchor=(x, level - 0.08, level + 0.08, False))
    for net in ("Q", "QB"):
        matrix.pin(net, BAND_TRACKS)
    matrix.check()
    return c
