"""Differential pass-transistor pulsed latch, drawn with klayout.db on the double-height template
as two gate-matrix rows whose columns follow the device table.

c4m-flexcell draws single-height rows only (its StdCellCanvas has no row with ground on both
outer rails), so it cannot express this cell. Its inverter on the SWALE row also fails the kit's
deck, as the inverter module records.

The lower row holds the pulse generator, the upper row the pass devices, the keepers, the
cross-coupled pMOS and the output inverters. dck and dclkb cross the middle VDD rail on poly,
through gaps in the ntap row, because Metal2 over that rail would meet the power grid's via
stacks in a block. The two rows are placed apart and then moved apart where a link must meet
itself on both sides of the rail.
"""

import math

from swale.canvas import Canvas
from swale.cells.matrix import ON, Contact, Gate, Level, Link, Matrix, MatrixError, Row
from swale.dptpl import devices

# wiring levels in the gap, row coordinates from the row's VSS rail
LOW, MID, HIGH = 1.40, 1.80, 2.20
# the CLK pair of the NAND is tied by poly under the dclkb stub and the dck link
CLK_TIE = 1.335
# dclkb joins the keepers between the nMOS band and the VSS rail
BELOW = 0.52

# pin crossings, row coordinates: over the nMOS band and in the gap
BAND_TRACKS = (0.63, 1.05)
GAP_TRACKS = (1.47, 1.89)


def _size(size):
    return (size.width, size.length)


def _inverter(gate, out, n, p, group, supply_first=True):
    """Columns of an inverter of as many fingers as its larger band, sources and drains
    alternating; the band of fewer fingers ends after its last drain or source."""
    fingers = max(n.fingers, p.fingers)
    nets = ["S", "D"] if supply_first else ["D", "S"]
    columns = []
    for k in range(fingers + 1):
        role = nets[k % 2]
        n_here = k <= n.fingers
        p_here = k <= p.fingers
        columns.append(Contact(n=("VSS" if role == "S" else out) if n_here else None,
                               p=("VDD" if role == "S" else out) if p_here else None))
        if k < fingers:
            columns.append(Gate(gate, group, n=_size(n) if k < n.fingers else None,
                                p=_size(p) if k < p.fingers else None))
    return columns


def lower_row(sizing):
    """Pulse generator: delay inverters 3 and 2 sharing a source, inverter 1, the NAND and the
    driver; the NAND's pMOS breaks where the dck link rises."""
    delay_n, delay_p = sizing.delay_n, sizing.delay_p
    if delay_n.fingers != 1 or delay_p.fingers != 1:
        raise MatrixError("group delay_n, delay_p: the delay chain is drawn with one finger an "
                          "inverter")
    d_n, d_p = _size(delay_n), _size(delay_p)
    columns = [Contact("c3", "c3"), Gate("c2", "delay", n=d_n, p=d_p), Contact("VSS", "VDD"),
               Gate("c1", "delay", n=d_n, p=d_p), Contact("c2", "c2"),
               Contact("c1", "c1"), Gate("CLK", "delay", n=d_n, p=d_p), Contact("VSS", "VDD")]

    # nand: a series stack a finger, the pMOS in parallel beside each gate
    nand_n, nand_p = sizing.nand_n, sizing.nand_p
    if nand_n.fingers != nand_p.fingers or nand_n.fingers not in (1, 2):
        raise MatrixError("group nand_n, nand_p: the NAND is drawn with one or two series stacks "
                          "and as many pMOS fingers")
    n, p = _size(nand_n), _size(nand_p)
    columns += [Gate("c3", "nand", n=n, p=p), Contact(ON, "dclkb"),
                Gate("CLK", "nand", n=n, p=p), Contact("dclkb", "VDD"), Link("dck", n=ON)]
    if nand_n.fingers == 2:
        columns += [Contact(ON, "VDD"), Gate("CLK", "nand", n=n, p=p, pad=False),
                    Contact(ON, "dclkb"), Gate("c3", "nand", n=n, p=p), Contact("VSS", "VDD")]
    else:
        raise MatrixError("group nand_n: one stack leaves the dck link no pMOS break")

    # driver; its first gate carries dclkb on to the upper row
    driver = _inverter("dclkb", "dck", sizing.driver_n, sizing.driver_p, "driver")
    first = driver[1]
    driver[1] = Gate(first.net, first.group, n=first.n, p=first.p, link=True)
    columns += driver[1:]
    levels = {"c3": Level(LOW, yields=True), "c2": Level(HIGH, low=LOW), "c1": Level(MID),
              "CLK": Level(MID, tie=CLK_TIE), "dclkb": Level(HIGH), "dck": Level(MID)}
    return Row(columns, levels)


def upper_row(sizing):
    """QB's inverter, keeper and cross-coupled pMOS on A's side, the pass devices about the dck
    link, then B's side mirrored with Q's inverter."""
    keeper = _size(sizing.keeper)
    qb_fingers = max(sizing.output_qb_n.fingers, sizing.output_qb_p.fingers)
    qb = _inverter("A", "QB", sizing.output_qb_n, sizing.output_qb_p, "output_qb",
                   supply_first=qb_fingers % 2 == 0)
    q = _inverter("B", "Q", sizing.output_q_n, sizing.output_q_p, "output_q")
    # the keepers' strip starts on a VSS contact of its own where QB's nMOS ends on a drain
    if qb[-1].n != "VSS":
        qb.append(Contact("VSS", None))
    columns = list(qb)
    columns += [Gate("dclkb", "keeper", n=keeper), Contact(ON, "VDD"),
                Gate("B", "keeper, cross_a", n=keeper, p=_size(sizing.cross_a)),
                Contact("A", "A")]
    columns += _pass("D", "A", sizing.pass_a, "pass_a", reverse=False)
    columns.append(Link("dck"))
    columns += _pass("DB", "B", sizing.pass_b, "pass_b", reverse=True)
    columns += [Contact("B", "B"),
                Gate("A", "keeper, cross_b", n=keeper, p=_size(sizing.cross_b)),
                Contact(ON, "VDD"), Gate("dclkb", "keeper", n=keeper, link=True)]
    columns += q
    levels = {"A": Level(MID), "B": Level(HIGH), "dck": Level(LOW, poly=True),
              "dclkb": Level(BELOW)}
    # an output of several drains joins them on the level under the pass devices' poly bar
    for net in ("Q", "QB"):
        if sum(1 for c in columns if isinstance(c, Contact) and net in (c.n, c.p)) > 1:
            levels[net] = Level(LOW)
    return Row(columns, levels)


def _pass(data, node, size, group, reverse):
    """Pass device fingers from the node's strap towards the middle of the row, sharing one
    data contact; a second finger ends on a contact of the node."""
    columns = [Gate("dck", group, n=_size(size)), Contact(data)]
    if size.fingers == 2:
        columns += [Gate("dck", group, n=_size(size)), Contact(node)]
    elif size.fingers != 1:
        raise MatrixError(f"group {group}: {size.fingers} fingers would give the data pin two "
                          "contacts, which the layout does not join")
    return columns[::-1] if reverse else columns


def layout(template, sizing=devices.PRESENT):
    """Placed rows, the site count and the x of both links."""
    devices.check(sizing)
    matrix = Matrix(template)
    lower, upper = lower_row(sizing), upper_row(sizing)
    start = template.edge_clearance + matrix.end()
    matrix.place(lower, start)
    matrix.place(upper, start)

    # each link crosses the middle rail at one x; it jogs under the ntap row of each side to
    # reach it, and where no such x is clear on both sides the rows are placed again with the
    # link no further left than the other row has it
    def link_index(row, net):
        return next(i for i, c in enumerate(row.columns)
                    if (isinstance(c, Link) or (isinstance(c, Gate) and c.link)) and c.net == net)

    pairs = [(link_index(lower, net), link_index(upper, net)) for net in ("dck", "dclkb")]
    for _ in range(len(lower.columns) + len(upper.columns)):
        lower.crossings, upper.crossings = {}, {}
        aligned = True
        for i, j in pairs:
            low_room, up_room = matrix.jog_room(lower, i), matrix.jog_room(upper, j)
            left, right = max(low_room[0], up_room[0]), min(low_room[1], up_room[1])
            grid = template.rules.grid
            left = math.ceil(left / grid - 1e-6) * grid
            right = math.floor(right / grid + 1e-6) * grid
            if left > right + 1e-9:
                aligned = False
                break
            middle = (lower.xs[i] + upper.xs[j]) / 2
            cross = round(min(max(round(middle / grid) * grid, left), right), 6)
            lower.crossings[i] = upper.crossings[j] = cross
        if aligned:
            break
        matrix.place(lower, start, {i: upper.xs[j] for i, j in pairs})
        matrix.place(upper, start, {j: lower.xs[i] for i, j in pairs})
    else:
        raise MatrixError("the dck and dclkb links find no crossing of the middle rail")
    links = [lower.crossings[i] for i, _ in pairs]
    right = max(lower.xs[-1], upper.xs[-1]) + matrix.end() + template.edge_clearance
    sites = math.ceil(right / template.site_width - 1e-6)
    return matrix, lower, upper, sites, links


def sites(template, sizing=devices.PRESENT):
    return layout(template, sizing)[3]


def hvdptpl_x1(template, sizing=devices.PRESENT):
    t = template
    matrix, lower, upper, count, links = layout(t, sizing)
    gap = matrix.r.poly_activ_space + 0.065
    c = Canvas(t, "hvdptpl_x1", sites=count, double=True,
               ntap_gaps=[(x - gap, x + gap) for x in links])
    matrix.c = c
    matrix.draw(lower, upper=False)
    matrix.draw(upper, upper=True)

    # pins
    clk = next(x for x, column in zip(lower.xs, lower.columns)
               if isinstance(column, Gate) and column.net == "CLK")
    matrix.pin("CLK", GAP_TRACKS, anchor=(clk, MID - 0.08, MID + 0.08, False))
    for net in ("Q", "QB", "D", "DB"):
        matrix.pin(net, BAND_TRACKS)
    matrix.check()
    return c
