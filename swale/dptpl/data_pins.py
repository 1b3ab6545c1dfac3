"""The latch's D and DB capacitance by the Liberty's definition and by the bench's, side by side.

The Liberty takes the charge over the pin's own edge with the pass device held on, which is what
OpenSTA loads the driver with. The bench's twins carry the charge that one data change draws with
the clock held low, the pass device off: what the pin carries before a clock edge opens it.
"""

import math
import sys
from collections import namedtuple
from pathlib import Path

from swale.char import liberty
from swale.char.liberty import LibertyError
from swale.dptpl import arrangement

LATCH = "hvdptpl_x1"
PINS = ("D", "DB")
EDGES = ("rise", "fall")


class DataPinError(ValueError):
    pass


Row = namedtuple("Row", "corner pin edge liberty bench")


def bench_name(pin, edge):
    return f"cpin_{pin.lower()}_{edge}_ff"


def _positive(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DataPinError(f"{where} is {text!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise DataPinError(f"{where} is {text!r}, not a positive capacitance")
    return value


def from_liberty(library, corner):
    """fF of each data pin and edge."""
    attributes = library.attributes
    if attributes.get("default_operating_conditions") != corner:
        raise DataPinError("the Liberty's default_operating_conditions are "
                           f"{attributes.get('default_operating_conditions')}, not {corner}")
    if attributes.get("capacitive_load_unit") != ["1", "pf"]:
        raise DataPinError("the Liberty's capacitive_load_unit is not 1pf")
    cells = [c for c in library.find("cell") if c.args and c.args[0] == LATCH]
    if len(cells) != 1:
        raise DataPinError(f"the Liberty has {len(cells)} cells {LATCH}")
    found = {}
    for pin in PINS:
        groups = [p for p in cells[0].find("pin") if p.args and p.args[0] == pin]
        if len(groups) != 1:
            raise DataPinError(f"{LATCH} has {len(groups)} pins {pin}")
        for edge in EDGES:
            name = f"{edge}_capacitance"
            if name not in groups[0].attributes:
                raise DataPinError(f"{LATCH}/{pin} has no {name}")
            found[(pin, edge)] = 1e3 * _positive(groups[0].attributes[name],
                                                 f"{LATCH}/{pin} {name}")
    return found


def from_figures(path):
    """fF of each data pin and edge, from the bench's figures."""
    values = arrangement.name_values(path, DataPinError)
    found = {}
    for pin in PINS:
        for edge in EDGES:
            name = bench_name(pin, edge)
            if name not in values:
                raise DataPinError(f"{path}: no {name}")
            found[(pin, edge)] = _positive(values[name], f"{path}: {name}")
    return found


def rows(corner, library_ff, bench_ff):
    return [Row(corner, pin, edge, library_ff[(pin, edge)], bench_ff[(pin, edge)])
            for pin in PINS for edge in EDGES]


def report(found, problems):
    titles = ("corner", "pin", "edge", "Liberty", "bench", "bench-Liberty", "bench/Liberty")
    table = [titles] + [(row.corner, row.pin, row.edge, f"{row.liberty:.3f}",
                         f"{row.bench:.3f}", f"{row.bench - row.liberty:+.3f}",
                         f"{row.bench / row.liberty:.3f}") for row in found]
    return arrangement.verdict([f"{LATCH} data pin capacitance, fF",
                                "Liberty: charge over the pin's own edge with the pass device "
                                "held on",
                                "bench: charge over the pin's own edge with the clock held low, "
                                "the pass device off, as the bench's twins carry it", ""],
                               table, problems)


def main(argv=None):
    args = arrangement.corner_arguments("python -m swale.dptpl.data_pins", argv,
                                        report_required=True)

    args.report.unlink(missing_ok=True)
    found, problems = [], []
    for corner in args.corner:
        try:
            text = Path(args.liberty.replace("{corner}", corner)).read_text()
            library_ff = from_liberty(liberty.parse(text), corner)
            bench_ff = from_figures(args.figures.replace("{corner}", corner))
        except (OSError, UnicodeDecodeError, LibertyError, DataPinError) as err:
            problems.append(f"{corner}: {err}")
            continue
        found += rows(corner, library_ff, bench_ff)

    text = report(found, problems)
    print(text, end="")
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(text)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
