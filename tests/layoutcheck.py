"""Shapes of a drawn canvas as the layout tests read them."""

from collections import Counter

import klayout.db as kdb

from swale import layers


def region(canvas, spec):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(spec))).merged()


def drawn_gates(canvas, bands):
    """Each transistor as GatPoly over Activ, counted by its band's key (a tuple), then its width
    and length in um. bands maps each key to the band's bottom and top in um."""
    dbu = canvas.layout.dbu
    found = Counter()
    for polygon in (region(canvas, layers.GATPOLY) & region(canvas, layers.ACTIV)).each():
        box = polygon.bbox()
        assert polygon.is_box(), f"gate at {box} is not a rectangle"
        y1, y2 = box.bottom * dbu, box.top * dbu
        home = [key for key, (low, high) in bands.items()
                if low - 1e-6 <= y1 and y2 <= high + 1e-6]
        assert home, f"gate at {box} lies in no diffusion band"
        found[(*home[0], round(box.height() * dbu, 3), round(box.width() * dbu, 3))] += 1
    return found
