"""One-site filler, drawn with klayout.db on the SWALE template.

c4m-flexcell's fill cell was not used because its taps reach the cell's side edges. On one
0.48 um site the template's edge clearance leaves 0.27 um for a tap, less than a contact needs
with its enclosure (0.30 um, Cnt.a and Cnt.c). The filler therefore carries rails, wells,
implants and ThickGateOx only, and its neighbours' taps tie the wells.
"""

from swale.canvas import Canvas


def hvfill(template):
    return Canvas(template, "hvfill", sites=1, taps=False)
