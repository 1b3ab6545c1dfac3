"""AND-OR-invert cells, drawn with klayout.db on the SWALE template.

c4m-flexcell's layout on this row fails the kit's KLayout deck (its inv_x1 breaks pSD.i, Gat.c,
M1.c1, LU.a and the CntB rules, as the inverter module records and make flexcell-trial repeats),
so the cell is drawn here from the same template and rule values.
"""

from swale import layers
from swale.canvas import Canvas, contact_rows


def hvaoi21_x1(template):
    t = template
    r = t.rules
    c = Canvas(t, "hvaoi21_x1", sites=6)
    half_c = r.cont_width / 2
    enc = r.cont_activ_enclosure
    ext = r.cont_metal1_enclosure[1]
    nb, pb = t.nmos_band, t.pmos_band
    centre = c.width / 2

    # pMOS at its least contacted pitch: p1 | A1 | VDD | A2 | p1 | B1 | Y
    p_pitch = t.pmos_l + 2 * r.cont_gate_space + r.cont_width
    p_columns = [round(centre + (k - 1.5) * p_pitch, 6) for k in range(4)]
    p_gates = [round(centre + (k - 1) * p_pitch, 6) for k in range(3)]

    # nMOS: VSS | A1 | n1 | A2 | Y | B1 | VSS, with no contact on the stack node n1.
    # The two stacked gates are held apart by Gat.b1 (0.25 um), not the 0.18 um poly space.
    reach = t.nmos_l / 2 + r.cont_gate_space + half_c
    stack = t.nmos_l + r.gate_hv_space
    first = centre - (4 * reach + stack) / 2
    n_gates = [round(first + offset, 6) for offset in (reach, reach + stack, 3 * reach + stack)]
    n_columns = [round(first + offset, 6) for offset in (0, 2 * reach + stack, 4 * reach + stack)]

    for name, left, right in (("nMOS", n_columns[0], n_columns[-1]),
                              ("pMOS", p_columns[0], p_columns[-1])):
        if (left - half_c - enc < t.edge_clearance
                or right + half_c + enc > c.width - t.edge_clearance):
            raise ValueError(f"hvaoi21_x1: {name} active reaches into the edge clearance")

    # diffusion
    for columns, band in ((n_columns, nb), (p_columns, pb)):
        c.box(layers.ACTIV, columns[0] - half_c - enc, band.bottom,
              columns[-1] + half_c + enc, band.top)

    # gate poly, stepping at the split where the two pitches differ
    split = (nb.top + pb.bottom) / 2
    half_n = t.nmos_l / 2
    half_p = t.pmos_l / 2
    for n_x, p_x in zip(n_gates, p_gates):
        c.box(layers.GATPOLY, n_x - half_n, nb.bottom - r.poly_endcap, n_x + half_n, split)
        c.box(layers.GATPOLY, p_x - half_p, split, p_x + half_p, pb.top + r.poly_endcap)

    # horizontal levels between the bands
    m1w = r.metal1_width
    m1s = r.metal1_space
    pin_bottom = t.track_y(3) - m1w / 2
    pin_top = t.track_y(4) + m1w / 2
    jog_top = pin_bottom - m1s
    jog_bottom = jog_top - m1w
    link_bottom = pin_top + m1s
    link_top = link_bottom + m1w

    # The VSS contacts sit at the foot of the nMOS band so that their straps end a spacing
    # below the Y jog, which passes over the right-hand one.
    n_mid = (nb.bottom + nb.top) / 2
    vss_y = nb.bottom + enc + half_c
    vss_top = vss_y + half_c + ext
    if jog_bottom - vss_top < m1s - 1e-6:
        raise ValueError("hvaoi21_x1: no room for the Y jog over the VSS strap")
    for x in (n_columns[0], n_columns[2]):
        c.contact(x, vss_y)
        c.box(layers.METAL1, x - half_c, 0, x + half_c, vss_top)
    c.contact(n_columns[1], n_mid)

    # pMOS contacts
    p_rows = contact_rows(pb, r)
    p_bottom = p_rows[0] - half_c - ext
    p_top = p_rows[-1] + half_c + ext
    if p_bottom - link_top < m1s - 1e-6:
        raise ValueError("hvaoi21_x1: no room for the p1 link under the VDD strap")
    for x in p_columns:
        for y in p_rows:
            c.contact(x, y)

    # VDD strap
    x = p_columns[1]
    c.box(layers.METAL1, x - half_c, p_bottom, x + half_c, t.height)

    # p1 joined under the pMOS contacts
    for x in (p_columns[0], p_columns[2]):
        c.box(layers.METAL1, x - half_c, link_bottom, x + half_c, p_top)
    c.box(layers.METAL1, p_columns[0] - half_c, link_bottom, p_columns[2] + half_c, link_top)

    # output Y: nMOS drain, jog over the VSS strap, up to the pMOS drain
    y_track = t.track_x(5)
    y_left = p_columns[3] - half_c
    y_right = max(p_columns[3] + half_c, y_track + t.pin_width / 2)
    n_drain = n_columns[1]
    c.box(layers.METAL1, n_drain - half_c, n_mid - half_c - ext, n_drain + half_c, jog_top)
    c.box(layers.METAL1, n_drain - half_c, jog_bottom, y_right, jog_top)
    c.box(layers.METAL1, y_left, jog_bottom, y_right, p_top)
    c.label("Y", y_track, t.track_y(4), y_left, jog_bottom, y_right, p_top)

    # inputs: gate contact under the poly step, pin widened over its track
    gate_y = split - r.cont_poly_enclosure - half_c
    half_pin = t.pin_width / 2
    inputs = (("A1", n_gates[0], t.track_x(1)),
              ("A2", n_gates[1], t.track_x(2)),
              ("B1", n_gates[2], t.track_x(4)))
    for net, gate_x, track in inputs:
        c.contact(gate_x, gate_y)
        left = min(gate_x - half_c, track - half_pin)
        right = max(gate_x + half_c, track + half_pin)
        c.box(layers.METAL1, left, pin_bottom, right, pin_top)
        c.label(net, track, t.track_y(4), left, pin_bottom, right, pin_top)
    return c
