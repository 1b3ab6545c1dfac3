"""Layout sources of the row cells, one module a family."""

from swale.cells import aoi, dptpl, fill, inverter, tap, tgff

DRAWN = {
    "hvinv_x1": inverter.hvinv_x1,
    "hvtap": tap.hvtap,
    "hvfill": fill.hvfill,
    "hvaoi21_x1": aoi.hvaoi21_x1,
    "hvdptpl_x1": dptpl.hvdptpl_x1,
    "hvtgff_x1": tgff.hvtgff_x1,
}
