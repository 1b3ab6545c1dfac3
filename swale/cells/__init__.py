"""Layout sources of the row cells, one module a family."""

from swale.cells import fill, inverter, tap

DRAWN = {
    "hvinv_x1": inverter.hvinv_x1,
    "hvtap": tap.hvtap,
    "hvfill": fill.hvfill,
}
