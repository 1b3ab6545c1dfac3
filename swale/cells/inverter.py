"""Inverters, drawn with klayout.db on the SWALE template.

c4m-flexcell was tried first (make flexcell-trial). Its StdCellCanvas takes the 3.78 um row with
sg13g2_hv_nmos and sg13g2_hv_pmos and returns an inv_x1, but the kit's KLayout deck finds 25
errors in that layout: pSD.i and pSD.i1 (pSD enclosure of the PFET gate), Gat.c, Cnt.f, Cnt.j,
M1.c1, LU.a and the contact-bar rules CntB.a, CntB.a1, CntB.b2, CntB.d, CntB.h1 and CntB.j. The
cell is therefore drawn here from the same template and rule values.
"""

from swale import layers
from swale.canvas import Canvas, contact_rows


def hvinv_x1(template):
    t = template
    r = t.rules
    c = Canvas(t, "hvinv_x1", sites=3)
    cw = r.cont_width
    enc = r.cont_activ_enclosure
    nb, pb = t.nmos_band, t.pmos_band

    # one gate column on the A track, drain contacts under the Y track
    gate_x = t.track_x(1)
    half_n = t.nmos_l / 2
    half_p = t.pmos_l / 2
    source_x = gate_x - half_n - r.cont_gate_space - cw / 2
    drain_x = gate_x + half_n + r.cont_gate_space + cw / 2
    act_left = source_x - cw / 2 - enc
    act_right = drain_x + cw / 2 + enc
    if act_left < t.edge_clearance or act_right > c.width - t.edge_clearance:
        raise ValueError("hvinv_x1: active reaches into the edge clearance")

    # diffusion
    c.box(layers.ACTIV, act_left, nb.bottom, act_right, nb.top)
    c.box(layers.ACTIV, act_left, pb.bottom, act_right, pb.top)

    # gate poly, L = nmos_l over the nMOS and pmos_l over the pMOS
    split = (nb.top + pb.bottom) / 2
    c.box(layers.GATPOLY, gate_x - half_n, nb.bottom - r.poly_endcap, gate_x + half_n, split)
    c.box(layers.GATPOLY, gate_x - half_p, split, gate_x + half_p, pb.top + r.poly_endcap)

    # source and drain contacts
    n_mid = (nb.bottom + nb.top) / 2
    p_rows = contact_rows(pb, r)
    for x in (source_x, drain_x):
        c.contact(x, n_mid)
        for y in p_rows:
            c.contact(x, y)

    # input contact on the gate, between the bands
    in_y = t.track_y(4)
    c.contact(gate_x, in_y)

    half_c = cw / 2
    ext = r.cont_metal1_enclosure[1]

    # sources to the rails
    c.box(layers.METAL1, source_x - half_c, 0, source_x + half_c, n_mid + half_c + ext)
    c.box(layers.METAL1, source_x - half_c, p_rows[0] - half_c - ext, source_x + half_c, t.height)

    # output Y: drains joined, widened over the Y track
    y_track = t.track_x(2)
    y_left = drain_x - half_c
    y_right = max(drain_x + half_c, y_track + t.pin_width / 2)
    y_bottom = n_mid - half_c - ext
    y_top = p_rows[-1] + half_c + ext
    c.box(layers.METAL1, y_left, y_bottom, y_right, y_top)
    c.label("Y", y_track, in_y, y_left, y_bottom, y_right, y_top)

    # input A on its track, over three horizontal tracks
    a_half = t.pin_width / 2
    a_bottom = t.track_y(3) - r.metal1_width / 2
    a_top = t.track_y(5) + r.metal1_width / 2
    c.box(layers.METAL1, gate_x - a_half, a_bottom, gate_x + a_half, a_top)
    c.label("A", gate_x, in_y, gate_x - a_half, a_bottom, gate_x + a_half, a_top)
    return c
