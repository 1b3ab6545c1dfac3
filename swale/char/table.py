"""Reading of the Liberty's 2-D tables between their index points."""

import math
from bisect import bisect_right

from swale.char import liberty


class TableError(ValueError):
    pass


def _position(index, value, what, below=False):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise TableError(f"{what}: index {index} does not increase")
    if not math.isfinite(value) or value < 0:
        raise TableError(f"{what}: {value!r} is not a slew or load")
    if not (index[0] <= value or below) or not value <= index[-1]:
        raise TableError(f"{what}: {value:g} is outside the index, "
                         f"{index[0]:g} to {index[-1]:g}")
    k = max(min(bisect_right(index, value), len(index) - 1) - 1, 0)
    return k, (value - index[k]) / (index[k + 1] - index[k])


def lookup(group, first, second, what, below=False):
    """Bilinear reading of a 2-D table, never past the ends of its index. With `below`, a value
    under an index's first entry extends the first segment, as OpenSTA reads a table."""
    indices = []
    for name in ("index_1", "index_2"):
        if name not in group.attributes:
            raise TableError(f"{what}: no {name}")
        indices.append(liberty.numbers(", ".join(group.attributes[name])))
    rows = liberty.table(group)
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise TableError(f"{what}: values are not {len(indices[0])} x {len(indices[1])}")
    i, u = _position(indices[0], first, f"{what} index_1", below)
    j, v = _position(indices[1], second, f"{what} index_2", below)
    return ((1 - u) * ((1 - v) * rows[i][j] + v * rows[i][j + 1])
            + u * ((1 - v) * rows[i + 1][j] + v * rows[i + 1][j + 1]))
