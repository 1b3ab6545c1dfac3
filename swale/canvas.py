"""klayout.db drawing of a row cell on the template: what every cell shares, and helpers."""

import math

import klayout.db as kdb

from swale import layers

DBU = 0.001


def _i(value):
    return int(round(value / DBU))


class Canvas:
    """One row cell: boundary, rails, wells, implants, ThickGateOx and tap rows."""

    def __init__(self, template, name, sites, taps=True, implants=True):
        self.t = template
        self.name = name
        self.width = round(sites * template.site_width, 6)
        self.height = template.height
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self._draw_shared(taps, implants)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        self.cell.shapes(self.layer(spec)).insert(kdb.Box(_i(x1), _i(y1), _i(x2), _i(y2)))

    def label(self, net, x, y, x1, y1, x2, y2):
        """Pin shape on Metal1.pin and the net's text inside it."""
        self.box(layers.METAL1_PIN, x1, y1, x2, y2)
        text = kdb.Text(net, kdb.Trans(_i(x), _i(y)))
        self.cell.shapes(self.layer(layers.METAL1_TEXT)).insert(text)

    def contacts_row(self, x1, x2, y):
        """As many contacts as fit between x1 and x2 on the tap pitch, centred at y."""
        r = self.t.rules
        pitch = self.t.tap_contact_pitch
        room = x2 - x1 - 2 * r.cont_activ_enclosure
        count = int(math.floor((room - r.cont_width) / pitch + 1e-6)) + 1
        if room < r.cont_width - 1e-6:
            return 0
        span = (count - 1) * pitch + r.cont_width
        start = (x1 + x2 - span) / 2
        half = r.cont_width / 2
        for k in range(count):
            x = start + k * pitch
            self.box(layers.CONT, x, y - half, x + r.cont_width, y + half)
        return count

    def contact(self, x, y):
        half = self.t.rules.cont_width / 2
        self.box(layers.CONT, x - half, y - half, x + half, y + half)

    def _draw_shared(self, taps, implants):
        t = self.t
        w, h = self.width, self.height
        self.box(layers.PRBOUNDARY, 0, 0, w, h)

        # rails
        half = t.rail_width / 2
        self.box(layers.METAL1, 0, -half, w, half)
        self.box(layers.METAL1, 0, h - half, w, h + half)
        self.label("VSS", w / 2, 0, 0, -half, w, half)
        self.label("VDD", w / 2, h, 0, h - half, w, h + half)

        # wells and oxide
        self.box(layers.NWELL, -t.nwell_side, t.nwell_edge, w + t.nwell_side, t.nwell_top)
        m = t.tgo_margin
        self.box(layers.THICKGATEOX, -m, -m, w + m, h + m)

        if implants:
            side = t.psd_side
            self.box(layers.PSD, -side, -t.psd_ptap_top, w + side, t.psd_ptap_top)
            self.box(layers.PSD, -side, t.psd_pmos.bottom, w + side, t.psd_pmos.top)

        if taps:
            edge = t.edge_clearance
            for band in (t.ptap, t.ntap):
                self.box(layers.ACTIV, edge, band.bottom, w - edge, band.top)
                mid = (band.bottom + band.top) / 2
                if self.contacts_row(edge, w - edge, mid) == 0:
                    raise ValueError(f"{self.name}: no room for a tap contact in {w} um")

    def write(self, path):
        self.layout.write(str(path))
