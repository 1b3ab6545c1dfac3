"""Well and substrate tie cell, drawn with klayout.db on the SWALE template.

c4m-flexcell has no cell that is only a tap row pair; the template's own tap rows are the
whole cell, so it is drawn here directly.
"""

from swale.canvas import Canvas


def hvtap(template):
    return Canvas(template, "hvtap", sites=2)
