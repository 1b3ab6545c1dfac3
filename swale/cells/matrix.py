"""Gate-matrix rows drawn with klayout.db: columns of gates and contacts on the poly pitch, and
horizontal wiring levels named by the nets they carry.

A row is a list of columns from left to right. A column holds, in the nMOS band and in the pMOS
band, a gate, a diffusion contact, diffusion that runs on without a contact (ON), or nothing.
Gates in the two bands of one column share their poly. The columns are set as close as the
rules allow, so a device group of more fingers takes more columns and moves the rest along.

Each routed net has a level in the gap between the bands. A net drawn as a strap joins its nMOS
and pMOS contacts with Metal1 across the gap and meets its level there. A split net takes its
nMOS contacts to a lower level and its pMOS contacts to an upper one, and its gates carry a poly
contact on both, so the gap between them stays free for other nets. Where a net's Metal1 would
cross another net's strap or stub, two neighbouring gates of the net are tied by poly under it,
or the net hops over it on Metal2. Every shape is kept with its net, and shapes of different nets
closer than the layer's spacing stop the drawing with both nets named.
"""

from dataclasses import dataclass, field

from swale import layers
from swale.canvas import contact_rows
from swale.template import Band

import math

ON = "~"
SUPPLIES = ("VSS", "VDD")

# via1 and its Metal1 landing, long along x
VIA_HALF = 0.095
VIA_PAD = (0.145, 0.105)
METAL2_HALF = 0.10
METAL2_SPACE = 0.21
# poly contact pad and its Metal1, poly ties and links
PAD_HALF = 0.15
PAD_METAL = (0.13, 0.08)
TIE_HALF = 0.075
LINK_HALF = 0.065
PAD_SHIFT = PAD_HALF - LINK_HALF
LINE_HALF = 0.08


class MatrixError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    """One finger a band, each (width, length) in um; group names the device group. A gate
    with link carries its poly on through the pMOS band to the middle rail."""

    net: str
    group: str
    n: tuple = None
    p: tuple = None
    link: bool = False
    pad: bool = True


@dataclass(frozen=True)
class Contact:
    n: str = None
    p: str = None


@dataclass(frozen=True)
class Link:
    """Poly from this row's level of the net through the pMOS band to the middle rail; n = ON
    lets the nMOS diffusion run on beneath it."""

    net: str
    n: str = None


@dataclass(frozen=True)
class Level:
    """y in row coordinates; a split net takes its nMOS contacts to low, and a poly net is a
    poly bar with no contact."""

    y: float
    low: float = None
    poly: bool = False
    metal2: bool = False
    tie: float = None
    yields: bool = False

    @property
    def ys(self):
        return (self.y,) if self.low is None else (self.low, self.y)


@dataclass
class Row:
    columns: list
    levels: dict
    xs: list = field(default_factory=list)
    pads: dict = field(default_factory=dict)
    crossings: dict = field(default_factory=dict)


def band_item(column, band):
    """What a column holds in a band: the Gate, a contact's net, ON or None."""
    if isinstance(column, Gate):
        return column if getattr(column, band) else None
    if isinstance(column, Contact):
        return getattr(column, band)
    if isinstance(column, Link) and band == "n":
        return column.n
    return None


def through_pmos(column):
    return isinstance(column, Link) or (isinstance(column, Gate) and column.link
                                        and column.p is None)


class Matrix:
    """Rows on a canvas. A row's y runs from its VSS rail to its VDD rail; the upper row of a
    double-height cell is mirrored about the middle rail."""

    def __init__(self, template, canvas=None):
        self.c = canvas
        self.t = template
        self.r = template.rules
        self.shapes = {"metal1": [], "metal2": [], "poly": []}
        self.pads = {}
        self.widths = {}

    # placement

    def end(self):
        """Contact centre to the end of its diffusion."""
        return self.r.cont_width / 2 + self.r.cont_activ_enclosure

    def spacing(self, left, right, band):
        """Least centre distance of two neighbouring items of one strip."""
        r = self.r
        if isinstance(left, Gate) and isinstance(right, Gate):
            return (getattr(left, band)[1] + getattr(right, band)[1]) / 2 + r.gate_hv_space
        gate = left if isinstance(left, Gate) else right
        if not isinstance(gate, Gate):
            raise MatrixError("two contacts follow each other in one strip")
        return r.cont_width / 2 + r.cont_gate_space + getattr(gate, band)[1] / 2

    def in_gap(self, row, contact):
        """Whether a contact column carries Metal1 into the gap."""
        if contact.n == contact.p and contact.n not in (None, ON) + SUPPLIES:
            return True
        return any(net in row.levels for net in (contact.n, contact.p))

    def poly_half(self, column, row=None):
        if isinstance(column, Link):
            if row is not None and self.level(row, column.net).poly:
                return LINK_HALF
            return PAD_HALF
        return max(size[1] for size in (column.n, column.p) if size) / 2

    def place(self, row, start=0.0, least_at=None):
        """Column centres from start, each as close to the one before as every band allows and
        no further left than least_at gives for its index."""
        r = self.r
        least_at = least_at or {}
        xs = []
        last = {"n": None, "p": None}       # [column, x, broken]
        crossings = []                       # x of poly through the pMOS band
        row.pads = {}
        for index, column in enumerate(row.columns):
            pad_from = None
            least = [xs[-1] if xs else start] + ([least_at[index]] if index in least_at else [])
            placed = []
            for band in ("n", "p"):
                item = band_item(column, band)
                if item is None:
                    if last[band]:
                        last[band][2] = True
                    continue
                if item == ON:
                    continue
                here = column if isinstance(item, Gate) else item
                if last[band]:
                    before, bx, broken = last[band]
                    # two contacts side by side end one strip and start the next
                    broken = broken or not (isinstance(before, Gate) or isinstance(here, Gate))
                    if broken:
                        if isinstance(before, Gate) or isinstance(here, Gate):
                            raise MatrixError(f"column {index}: a {band}MOS strip ends on a gate")
                        least.append(bx + 2 * self.end() + r.activ_space)
                    else:
                        least.append(bx + self.spacing(before, here, band))
                if band == "p":
                    for px in crossings:
                        least.append(px + LINK_HALF + r.poly_activ_space + self.end())
                placed.append((band, here))
            if through_pmos(column):
                if last["p"] and not last["p"][2]:
                    raise MatrixError(f"column {index}: poly to the middle rail crosses a "
                                      "pMOS strip")
                if last["p"]:
                    least.append(last["p"][1] + self.end() + r.poly_activ_space + LINK_HALF)
            # a link's contact pad keeps Metal1 spacing from the contact columns beside it
            beside = row.columns[index - 1] if xs else None
            link = column if isinstance(column, Link) else beside
            contact = beside if isinstance(column, Link) else column
            if isinstance(link, Link) and isinstance(contact, Contact) and \
                    not self.level(row, link.net).poly and self.in_gap(row, contact):
                # the link's contact may sit off its poly by up to PAD_SHIFT, away from the
                # contact column
                clear = LINE_HALF + r.metal1_space + PAD_METAL[0]
                least.append(xs[-1] + clear - (PAD_SHIFT if column is link else 0))
                if column is link:
                    pad_from = xs[-1] + clear
            if isinstance(column, (Gate, Link)):
                for k, (earlier, ex) in enumerate(zip(row.columns, xs)):
                    ex = row.pads.get(k, ex)
                    if isinstance(earlier, (Gate, Link)):
                        least.append(ex + self.poly_half(earlier, row) + r.poly_space
                                     + self.poly_half(column, row))
            grid = r.grid
            x = round(math.ceil(max(least) / grid - 1e-6) * grid, 6)
            xs.append(x)
            if pad_from is not None:
                row.pads[index] = round(max(x, math.ceil(pad_from / grid - 1e-6) * grid), 6)
            for band, here in placed:
                last[band] = [here, x, False]
            if through_pmos(column):
                crossings.append(x)
        row.xs = xs
        return xs

    def straps(self, row, net, upper=False):
        """Boxes (x1, y1, x2, y2) in cell coordinates where the net's straps cross the gap
        between the bands, left to right, taken from the placed row without drawing it."""
        level = row.levels.get(net)
        if net in SUPPLIES or (level is not None and level.low is not None):
            return []
        half = self.r.cont_width / 2
        bottom, top = self.t.nmos_band.top, self.t.pmos_band.bottom
        if upper:
            bottom, top = self.t.double_height - top, self.t.double_height - bottom
        return [(round(x - half, 6), bottom, round(x + half, 6), top)
                for column, x in zip(row.columns, row.xs)
                if isinstance(column, Contact) and column.n == column.p == net]

    def shift(self, row, index, amount):
        """Move column index and every column after it right by amount."""
        row.xs[index:] = [round(x + amount, 6) for x in row.xs[index:]]

    # drawing

    def y(self, value, upper):
        return self.c.height - value if upper else value

    def box(self, spec, net, x1, y1, x2, y2, upper):
        if upper:
            y1, y2 = self.c.height - y2, self.c.height - y1
        x1, x2 = sorted((round(x1, 6), round(x2, 6)))
        y1, y2 = sorted((round(y1, 6), round(y2, 6)))
        self.c.box(spec, x1, y1, x2, y2)
        kind = {layers.METAL1: "metal1", layers.METAL2: "metal2", layers.GATPOLY: "poly"}
        if spec in kind and net is not None:
            self.shapes[kind[spec]].append((net, x1, y1, x2, y2))
        return x1, y1, x2, y2

    def device_range(self, band, width, group):
        room = self.t.nmos_band if band == "n" else self.t.pmos_band
        if width > room.width + 1e-9:
            raise MatrixError(f"group {group}: a finger of {width} um does not fit the "
                              f"{band}MOS band of {room.width} um")
        if band == "n":
            return Band(round(room.top - width, 6), room.top)
        return Band(room.bottom, round(room.bottom + width, 6))

    def strips(self, row, band):
        """Runs of neighbouring items of one band, as column indices without the ON ones."""
        runs, current = [], []
        for index, column in enumerate(row.columns):
            item = band_item(column, band)
            if item is None:
                if current:
                    runs.append(current)
                current = []
            elif item != ON:
                if current and not isinstance(item, Gate) and \
                        not isinstance(row.columns[current[-1]], Gate):
                    runs.append(current)
                    current = []
                current.append(index)
        if current:
            runs.append(current)
        return runs

    def draw(self, row, upper):
        contacts = self.draw_diffusion(row, upper)
        self.draw_gates(row, upper)
        self.route(row, contacts, upper)

    def draw_diffusion(self, row, upper):
        r = self.r
        contacts = {}
        for band in ("n", "p"):
            for run in self.strips(row, band):
                for k, index in enumerate(run):
                    column = row.columns[index]
                    x = row.xs[index]
                    if isinstance(column, Gate):
                        size = getattr(column, band)
                        area = self.device_range(band, size[0], column.group)
                        if k == 0 or k == len(run) - 1:
                            raise MatrixError(f"group {column.group}: a gate ends its strip")
                        self.box(layers.ACTIV, None, row.xs[run[k - 1]], area.bottom,
                                 row.xs[run[k + 1]], area.top, upper)
                        continue
                    if not any(0 <= j < len(run) and isinstance(row.columns[run[j]], Gate)
                               for j in (k - 1, k + 1)):
                        raise MatrixError(f"column {index}: a contact with no gate beside it")
                    areas = []
                    for j, side in ((k - 1, -1), (k + 1, 1)):
                        if 0 <= j < len(run) and isinstance(row.columns[run[j]], Gate):
                            gate = row.columns[run[j]]
                            area = self.device_range(band, getattr(gate, band)[0], gate.group)
                            areas.append(area)
                            # the source or drain runs past the contact for Act.c
                            self.box(layers.ACTIV, None, x - side * self.r.cont_width / 2,
                                     area.bottom, x + side * self.end(), area.top, upper)
                    inner = Band(max(a.bottom for a in areas), min(a.top for a in areas))
                    self.box(layers.ACTIV, None, x - self.end(), inner.bottom, x + self.end(),
                             inner.top, upper)
                    ys = contact_rows(inner, r)
                    for y in ys:
                        self.c.contact(x, self.y(y, upper))
                    contacts[(index, band)] = (band_item(column, band), ys)
        return contacts

    def draw_gates(self, row, upper):
        t, r = self.t, self.r
        low_edge = t.nmos_band.top + r.poly_activ_space
        high_edge = t.pmos_band.bottom - r.poly_activ_space
        for index, column in enumerate(row.columns):
            x = row.xs[index]
            if isinstance(column, Link):
                level = self.level(row, column.net)
                self.rise(row, index, level.y - LINK_HALF, upper)
                continue
            if not isinstance(column, Gate):
                continue
            level = self.level(row, column.net)
            pads = level.ys
            reach = TIE_HALF if level.poly else PAD_HALF
            half = self.poly_half(column)
            if column.n:
                area = self.device_range("n", column.n[0], column.group)
                bottom = min([area.bottom - r.poly_endcap] + [y - reach for y in pads])
                top = low_edge if column.p else max([area.top + r.poly_endcap]
                                                    + [y + reach for y in pads])
                if column.link and not column.p:
                    top = max(top, high_edge)
                self.box(layers.GATPOLY, column.net, x - column.n[1] / 2, bottom,
                         x + column.n[1] / 2, top, upper)
            if column.p:
                area = self.device_range("p", column.p[0], column.group)
                bottom = high_edge if column.n else min([area.bottom - r.poly_endcap]
                                                        + [y - reach for y in pads])
                top = area.top + r.poly_endcap
                self.box(layers.GATPOLY, column.net, x - column.p[1] / 2, bottom,
                         x + column.p[1] / 2, top, upper)
            if column.n and column.p:
                self.box(layers.GATPOLY, column.net, x - half, low_edge, x + half, high_edge,
                         upper)
            if column.link:
                start = (area.top + r.poly_endcap - 0.01) if column.p else high_edge - 0.01
                self.rise(row, index, start, upper)

    def jog_band(self):
        """Where a link may run along x: above every pMOS endcap's reach of Activ and under
        the ntap row."""
        t, r = self.t, self.r
        top = round(t.height - t.tap_height / 2 - r.poly_activ_space, 6)
        return round(top - LINK_HALF * 2, 6), top

    def rise(self, row, index, start, upper):
        """Poly of a link from start to the middle rail, jogging under the ntap row to its
        crossing where the rows agreed one."""
        t = self.t
        net = row.columns[index].net
        x = row.xs[index]
        cross = row.crossings.get(index, x)
        low, high = self.jog_band()
        # each side runs a little past the rail's centre line, so the crossing is one shape
        top = t.height + LINK_HALF
        if abs(cross - x) < 1e-6:
            self.box(layers.GATPOLY, net, x - LINK_HALF, start, x + LINK_HALF, top, upper)
            return
        # a gate's own rise keeps its length up to the jog, so no notch opens under it
        column = row.columns[index]
        half = column.p[1] / 2 if isinstance(column, Gate) and column.p else LINK_HALF
        self.box(layers.GATPOLY, net, x - half, start, x + half, high, upper)
        self.box(layers.GATPOLY, net, min(x, cross) - LINK_HALF, low, max(x, cross) + LINK_HALF,
                 high, upper)
        self.box(layers.GATPOLY, net, cross - LINK_HALF, low, cross + LINK_HALF, top, upper)

    def jog_room(self, row, index):
        """Where the crossing of the link at index may lie: clear of every other poly that
        reaches the jog band."""
        r = self.r
        x = row.xs[index]
        left, right = -math.inf, math.inf
        for k, column in enumerate(row.columns):
            if k == index:
                continue
            if isinstance(column, Gate) and column.p:
                half = column.p[1] / 2
            elif isinstance(column, (Link, Gate)) and (isinstance(column, Link) or column.link):
                half = LINK_HALF
            else:
                continue
            other = row.crossings.get(k, row.xs[k])
            for edge in {row.xs[k], other}:
                reach = half + r.poly_space + LINK_HALF
                if edge < x:
                    left = max(left, edge + reach)
                else:
                    right = min(right, edge - reach)
        return left, right


    def poly_contact(self, net, x, y, upper):
        self.c.contact(x, self.y(y, upper))
        self.box(layers.GATPOLY, net, x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF,
                 upper)
        self.box(layers.METAL1, net, x - PAD_METAL[0], y - PAD_METAL[1], x + PAD_METAL[0],
                 y + PAD_METAL[1], upper)

    def level(self, row, net):
        if net not in row.levels:
            raise MatrixError(f"net {net} has no level in its row")
        return row.levels[net]

    # routing

    def route(self, row, contacts, upper):
        t, r = self.t, self.r
        half = r.cont_width / 2
        reach = half + r.cont_metal1_enclosure[1]
        verticals = []       # (net, x, y1, y2) of Metal1 that crosses levels
        points = {}          # (net, y) -> [(x, kind)]
        by_column = {}
        for (index, band), (net, ys) in contacts.items():
            by_column.setdefault(index, {})[band] = (net, ys)
        for index, found in sorted(by_column.items()):
            x = row.xs[index]
            n_net, n_ys = found.get("n", (None, None))
            p_net, p_ys = found.get("p", (None, None))
            n_pad = (n_ys[0] - reach, n_ys[-1] + reach) if n_ys else None
            p_pad = (p_ys[0] - reach, p_ys[-1] + reach) if p_ys else None
            # Metal1 that leaves an nMOS contact upwards encloses it along x at its foot, to
            # keep clear of a line between the band and the VSS rail
            if n_ys and n_net not in (None, "VSS") and (n_net == p_net or n_net in row.levels):
                self.box(layers.METAL1, n_net, x - PAD_METAL[0], n_ys[0] - half,
                         x + PAD_METAL[0], n_ys[0] + half, upper)
                n_pad = (n_ys[0], n_pad[1])
            if n_net == "VSS":
                self.box(layers.METAL1, "VSS", x - half, 0, x + half, n_pad[1], upper)
            if p_net == "VDD":
                # the same foot for a source that rises to the VDD rail
                self.box(layers.METAL1, "VDD", x - PAD_METAL[0], p_ys[0] - half,
                         x + PAD_METAL[0], p_ys[0] + half, upper)
                self.box(layers.METAL1, "VDD", x - half, p_ys[0], x + half, t.height, upper)
            level_n = row.levels.get(n_net)
            if n_net and n_net == p_net and n_net not in SUPPLIES and (
                    level_n is None or level_n.low is None):
                self.box(layers.METAL1, n_net, x - half, n_pad[0], x + half, p_pad[1], upper)
                verticals.append((n_net, x, n_pad[0], p_pad[1]))
                self.pads[n_net] = (x, n_pad[0], p_pad[1], upper)
                if level_n is not None:
                    points.setdefault((n_net, level_n.y), []).append((x, "strap"))
                continue
            for band, net, ys, pad in (("n", n_net, n_ys, n_pad), ("p", p_net, p_ys, p_pad)):
                if net is None or net in SUPPLIES:
                    continue
                level = row.levels.get(net)
                if level is None:
                    # a pin with no wiring of its own: the pad runs along x
                    self.box(layers.METAL1, net, x - PAD_METAL[0], ys[0] - half,
                             x + PAD_METAL[0], ys[-1] + half, upper)
                    self.pads[net] = (x, ys[0] - half, ys[-1] + half, upper)
                    continue
                y = level.low if (band == "n" and level.low is not None) else level.y
                if band == "n" and y > pad[0]:
                    y1, y2 = pad[0], y + LINE_HALF
                else:
                    y1, y2 = min(y - LINE_HALF, pad[0]), max(pad[1], y + LINE_HALF)
                self.box(layers.METAL1, net, x - half, y1, x + half, y2, upper)
                verticals.append((net, x, y1, y2))
                points.setdefault((net, y), []).append((x, "stub"))
        polys = []
        untied = []
        for index, column in enumerate(row.columns):
            if not isinstance(column, (Gate, Link)):
                continue
            x = row.xs[index]
            level = self.level(row, column.net)
            polys.append((x, column.net, *self.poly_span(column, level)))
            self.widths[round(x, 6)] = 2 * self.poly_half(column, row)
            kind = "poly" if level.poly else "gate"
            x = row.pads.get(index, x)
            if isinstance(column, Gate) and not column.pad:
                untied.append((x, column.net))
                continue
            for y in level.ys:
                points.setdefault((column.net, y), []).append((x, kind))
        for x, net in untied:
            self.tie(row, net, x, points, polys, upper)
        self.reached = set()
        # a yielding net treats the other nets' lines on its level as blocking
        spans = [(net, y, min(x for x, _ in line), max(x for x, _ in line))
                 for (net, y), line in points.items()
                 if not (row.levels[net].poly or row.levels[net].metal2)]
        for (net, y), line in points.items():
            blocking = verticals
            if row.levels[net].yields:
                blocking = verticals + [(other, (x1 + x2) / 2, y - LINE_HALF, y + LINE_HALF,
                                         x1, x2) for other, oy, x1, x2 in spans
                                        if other != net and abs(oy - y) < 1e-6]
            self.wire(net, y, sorted(line), blocking, polys, row.levels[net], upper)
        for (net, y), line in points.items():
            for x, kind in line:
                if kind != "gate":
                    continue
                if (x, y) in self.reached:
                    self.poly_contact(net, x, y, upper)
                elif len(line) == 1:
                    raise MatrixError(f"a gate of {net} at x = {x} reaches nothing")

    def poly_span(self, column, level):
        """Lowest and highest y of a column's poly in its row."""
        t, r = self.t, self.r
        if isinstance(column, Link):
            return level.y - PAD_HALF, t.height
        reach = TIE_HALF if level.poly else PAD_HALF
        ys = [y + sign * reach for y in level.ys for sign in (-1, 1)]
        low = high = None
        if column.n:
            area = self.device_range("n", column.n[0], column.group)
            low = area.bottom - r.poly_endcap
        else:
            low = min([t.pmos_band.bottom - r.poly_endcap] + ys)
        if column.p:
            area = self.device_range("p", column.p[0], column.group)
            high = area.top + r.poly_endcap
        else:
            high = max([t.nmos_band.top + r.poly_endcap] + ys)
        if column.link:
            high = t.height
        return min([low] + ys), max([high] + ys)

    def tie(self, row, net, x, points, polys, upper):
        """Join a gate without its own contact to the nearest gate of its net by poly."""
        level = self.level(row, net)
        y = level.tie if level.tie is not None else level.y
        gates = sorted({gx for (pnet, _), line in points.items() if pnet == net
                        for gx, kind in line if kind == "gate"}, key=lambda gx: abs(gx - x))
        for gx in gates:
            low, high = sorted((gx, x))
            crossed = [px for px, pnet, bottom, top in polys
                       if pnet != net and low < px < high
                       and bottom - self.r.poly_space < y + TIE_HALF
                       and top + self.r.poly_space > y - TIE_HALF]
            if not crossed:
                self.box(layers.GATPOLY, net, low, y - TIE_HALF, high, y + TIE_HALF, upper)
                return
        raise MatrixError(f"a gate of {net} at x = {x} has no gate of its net to tie to")

    def wire(self, net, y, line, verticals, polys, level, upper):
        if level.poly:
            self.box(layers.GATPOLY, net, line[0][0], y - TIE_HALF, line[-1][0], y + TIE_HALF,
                     upper)
            return
        if level.metal2:
            for x, kind in line:
                self.via(net, x, y, upper, along_x=kind != "strap", alone=kind == "gate")
                self.reached.add((x, y))
            self.metal2(net, line[0][0], line[-1][0], y, upper)
            return
        space = self.r.metal1_space
        hop = LINE_HALF + space + VIA_PAD[0]
        for (x1, kind1), (x2, kind2) in zip(line, line[1:]):
            blocked = sorted(edge for vnet, vx, y1, y2, *extent in verticals
                             for edge in (extent or [vx, vx])
                             if vnet != net and x1 < (extent[1] if extent else vx)
                             and (extent[0] if extent else vx) < x2
                             and y1 - space - LINE_HALF < y < y2 + space + LINE_HALF)
            if not blocked:
                self.box(layers.METAL1, net, x1 - LINE_HALF, y - LINE_HALF, x2 + LINE_HALF,
                         y + LINE_HALF, upper)
                self.reached |= {(x1, y), (x2, y)}
                continue
            crossed = [px for px, pnet, bottom, top in polys
                       if pnet != net and x1 < px < x2
                       and bottom - self.r.poly_space < y + TIE_HALF
                       and top + self.r.poly_space > y - TIE_HALF]
            if kind1 == kind2 == "gate" and not crossed:
                self.box(layers.GATPOLY, net, x1, y - TIE_HALF, x2, y + TIE_HALF, upper)
                continue
            if self.arm(net, y, (x1, kind1), (x2, kind2), blocked, verticals, polys, upper):
                continue
            left = max(x1, blocked[0] - hop)
            right = min(x2, blocked[-1] + hop)
            for end, x, kind, away in ((left, x1, kind1, -1), (right, x2, kind2, 1)):
                if abs(end - x) < 2 * VIA_PAD[0]:
                    end = x
                alone = kind == "gate" and end == x
                if end != x:
                    self.box(layers.METAL1, net, min(end, x) - LINE_HALF, y - LINE_HALF,
                             max(end, x) + LINE_HALF, y + LINE_HALF, upper)
                self.via(net, end, y, upper, along_x=(end != x or kind != "strap"),
                         alone=alone, away=away)
                self.reached.add((x, y))
                if away < 0:
                    left = end
                else:
                    right = end
            self.metal2(net, left, right, y, upper)

    def metal2(self, net, left, right, y, upper):
        """A Metal2 line between two vias, its ends enclosing them along y (V1.c1)."""
        end = VIA_HALF + self.r.grid
        self.box(layers.METAL2, net, left, y - METAL2_HALF, right, y + METAL2_HALF, upper)
        for x in (left, right):
            self.box(layers.METAL2, net, x - end, y - VIA_PAD[0], x + end, y + VIA_PAD[0],
                     upper)

    def arm(self, net, y, first, second, blocked, verticals, polys, upper):
        """Reach from a gate past the Metal1 that blocks it on a poly arm, with the contact
        beyond; False where no arm fits."""
        r = self.r
        clear = LINE_HALF + r.metal1_space + PAD_METAL[0]
        grid = r.grid
        for (gate, kind), (other, _), side in ((first, second, 1), (second, first, -1)):
            if kind != "gate":
                continue
            edge = blocked[-1] if side > 0 else blocked[0]
            pad = edge + side * clear
            pad = round((math.ceil if side > 0 else math.floor)(pad / grid - side * 1e-6) * grid, 6)
            if (pad - other) * side > 0:
                continue
            low, high = sorted((gate, pad))
            crossed = [px for px, pnet, bottom, top in polys
                       if pnet != net and low - PAD_HALF - r.poly_space - 0.25 < px
                       < high + PAD_HALF + r.poly_space + 0.25 and abs(px - gate) > 1e-6
                       and bottom - r.poly_space < y + PAD_HALF
                       and top + r.poly_space > y - PAD_HALF]
            crossed = [px for px in crossed
                       if px - self.poly_width(polys, px) / 2 < high + PAD_HALF + r.poly_space
                       and px + self.poly_width(polys, px) / 2 > low - PAD_HALF - r.poly_space]
            still = [vx for vnet, vx, y1, y2, *extent in verticals
                     if vnet != net and min(pad, other) < vx < max(pad, other)
                     and y1 - r.metal1_space - LINE_HALF < y < y2 + r.metal1_space + LINE_HALF]
            if crossed or still:
                continue
            self.box(layers.GATPOLY, net, low, y - TIE_HALF, high, y + TIE_HALF, upper)
            self.poly_contact(net, pad, y, upper)
            self.box(layers.METAL1, net, min(pad, other) - LINE_HALF, y - LINE_HALF,
                     max(pad, other) + LINE_HALF, y + LINE_HALF, upper)
            self.reached.add((other, y))
            return True
        return False

    def poly_width(self, polys, x):
        return self.widths.get(round(x, 6), 2 * PAD_HALF)

    def via(self, net, x, y, upper, along_x=True, alone=False, away=0):
        """Via1 with its Metal1 landing. A landing that is a gate's only Metal1 is drawn long
        enough for the Metal1 area rule, the extra length on the side away (-1 left, 1 right,
        0 both)."""
        self.box(layers.VIA1, None, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF,
                 upper)
        wide, tall = VIA_PAD if along_x else VIA_PAD[::-1]
        left = right = wide
        if alone:
            grid = self.r.grid
            length = math.ceil(self.r.metal1_area / (2 * tall) / grid + 1) * grid
            extra = max(0.0, length - 2 * wide)
            if away < 0:
                left += extra
            elif away > 0:
                right += extra
            else:
                left += extra / 2
                right += extra / 2
            left, right = (round(math.ceil(v / grid - 1e-6) * grid, 6) for v in (left, right))
        self.box(layers.METAL1, net, x - left, y - tall, x + right, y + tall, upper)

    # pins

    def pin(self, net, tracks_y, anchor=None, reach=1.0):
        """Widen the net's pad, or the anchor (x, y1, y2, upper) given, over the nearest free
        track crossing, two crossings where they fit; returns the count of crossings."""
        if anchor is None and net not in self.pads:
            raise MatrixError(f"pin {net} has no pad to widen")
        x0, y1, y2, upper = anchor or self.pads[net]
        t = self.t
        tracks_x = [t.track_x(k) for k in range(int(self.c.width / t.track_x_pitch) + 1)
                    if t.track_x(k) < self.c.width]
        tracks_x = sorted((x for x in tracks_x if abs(x - x0) <= reach), key=lambda x: abs(x - x0))
        half = t.pin_width / 2
        near = sorted(tracks_y, key=lambda y: min(abs(y - y1), abs(y - y2)))
        choices = []
        for count in (2, 1):
            for tx in tracks_x:
                for k, ty in enumerate(near):
                    group = sorted(near[k:k + count]) if count == 2 else [ty]
                    if count == 2 and (len(group) < 2 or group[1] - group[0] > 0.43):
                        continue
                    choices.append((tx, group))
        # a crossing that Metal2 can leave comes first, then two crossings before one
        choices.sort(key=lambda choice: not all(self.escapes(net, choice[0], ty, upper)
                                                for ty in choice[1]))
        for tx, group in choices:
            low, high = group[0] - half, group[-1] + half
            if low > y2 - LINE_HALF:
                low = y2 - 2 * LINE_HALF
            if high < y1 + LINE_HALF:
                high = y1 + 2 * LINE_HALF
            box = (min(x0 - LINE_HALF, tx - half), low, max(x0 + LINE_HALF, tx + half), high)
            box = self.grown(net, box, upper)
            if box and self.clear("metal1", net, box, upper):
                drawn = self.box(layers.METAL1, net, *box[:2], *box[2:], upper)
                self.c.label(net, tx, self.y(group[0], upper), *drawn)
                return len(group)
        raise MatrixError(f"pin {net} reaches no free track crossing")

    def grown(self, net, box, upper):
        """The pin's box, grown along y (up, then down) to the Metal1 area rule where it is
        smaller; None where it cannot grow clear of other nets."""
        x1, y1, x2, y2 = box
        need = self.r.metal1_area / (x2 - x1) - (y2 - y1)
        if need <= 0:
            return box
        grid = self.r.grid
        need = math.ceil(need / grid - 1e-6) * grid
        for grown in ((x1, y1, x2, y2 + need), (x1, y1 - need, x2, y2)):
            if self.clear("metal1", net, grown, upper):
                return tuple(round(v, 6) for v in grown)
        return None

    def escapes(self, net, x, y, upper):
        """Whether Metal2 on the vertical track at x can leave the crossing at row height y
        upwards or downwards past every other net's Metal2 in the cell."""
        y = self.y(y, upper)
        reach = METAL2_HALF + METAL2_SPACE
        above = below = True
        for other, x1, y1, x2, y2 in self.shapes["metal2"]:
            if other == net or x2 <= x - reach or x1 >= x + reach:
                continue
            if y2 > y:
                above = False
            if y1 < y:
                below = False
        return above or below

    def clear(self, kind, net, box, upper):
        if upper:
            h = self.c.height
            box = (box[0], h - box[3], box[2], h - box[1])
        space = self.r.metal1_space
        for other, x1, y1, x2, y2 in self.shapes[kind]:
            dx, dy = max(x1 - box[2], box[0] - x2), max(y1 - box[3], box[1] - y2)
            if dx < space - 1e-6 and dy < space - 1e-6:
                # a shape of the same net may touch, but not leave a notch
                if other != net or max(dx, dy) > 1e-6:
                    return False
        return True

    # own check of the drawn nets

    def check(self):
        space = {"metal1": self.r.metal1_space, "metal2": METAL2_SPACE,
                 "poly": self.r.poly_space}
        for kind, boxes in self.shapes.items():
            for i, (net1, ax1, ay1, ax2, ay2) in enumerate(boxes):
                for net2, bx1, by1, bx2, by2 in boxes[i + 1:]:
                    if net1 == net2:
                        continue
                    dx = max(bx1 - ax2, ax1 - bx2)
                    dy = max(by1 - ay2, ay1 - by2)
                    if dx < space[kind] - 1e-6 and dy < space[kind] - 1e-6:
                        raise MatrixError(f"{kind} of {net1} and {net2} meet near "
                                          f"({max(ax1, bx1):.3f}, {max(ay1, by1):.3f})")
