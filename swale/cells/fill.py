"""One-site filler, drawn with klayout.db on the SWALE template.

It holds the template's shared layers only: rails, tap rows, wells, implants and ThickGateOx.
c4m-flexcell's fill cell is not used because its layout does not follow this template.
"""

from swale.canvas import Canvas


def hvfill(template):
    return Canvas(template, "hvfill", sites=1)
