"""Well and substrate tie cell, drawn with klayout.db on the SWALE template.

The cell is the template's own tap rows with nothing else, which c4m-flexcell has no cell for.
"""

from swale.canvas import Canvas


def hvtap(template):
    return Canvas(template, "hvtap", sites=2)
