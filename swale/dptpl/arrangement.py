"""Per-pin setup and hold of the pulsed latch held to the bench's window when DB is made
from D by one hvinv_x1 beside the latch, as in a block."""

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

from swale.char import liberty
from swale.char.liberty import LibertyError
from swale.char.table import TableError, lookup

LATCH = "hvdptpl_x1"
INVERTER = "hvinv_x1"

# the bench's 100 ps ramps (0 to 100%) taken 20% to 80%, ns
T_CLOCK = 0.06
T_DATA = 0.06

# DB's edge for each edge of D
DB_EDGE = {"rise": "fall", "fall": "rise"}

FIGURES = [f"{kind}_d_{sense}_ps" for sense in ("rise", "fall") for kind in ("setup", "hold")]
PIN_FIGURES = [f"cpin_d_{sense}_ff" for sense in ("rise", "fall")]

# the bench's wire on D, pF
WIRE_PF = 0.0015

# an exact tie passes, whatever the rounding of ns to ps
SLACK_PS = 1e-6


class ArrangementError(ValueError):
    pass


Row = namedtuple("Row", "corner sense inverter pin_shift setup_d setup_db setup bench_setup "
                       "setup_margin "
                       "hold_d hold_db hold bench_hold hold_margin")


def _arc(pin, related, kind=None):
    found = [g for g in pin.find("timing") if g.attributes.get("related_pin") == related
             and (kind is None or g.attributes.get("timing_type") == kind)]
    if len(found) != 1:
        raise ArrangementError(f"pin {pin.args[0]}: expected one {kind or 'timing'} arc from "
                               f"{related}, found {len(found)}")
    return found[0]


def _capacitance(pin, edge):
    name = f"{edge}_capacitance" if edge else "capacitance"
    if name not in pin.attributes:
        raise ArrangementError(f"pin {pin.args[0]}: no {name}")
    try:
        return float(pin.attributes[name])
    except (TypeError, ValueError):
        raise ArrangementError(f"pin {pin.args[0]}: {name} is {pin.attributes[name]!r}") from None


def name_values(path, error=None):
    """Every 'name = value' line of the bench's stdout, as text; any other line raises error."""
    error = error or ArrangementError
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name or len(name.split()) != 1 or name in values:
            raise error(f"{path}:{number}: not one 'name = value' line: {line!r}")
        values[name] = value
    return values


def read_figures(path):
    """The bench's window figures from its stdout, in ps, and the D capacitance that its
    reference twin carried, in fF."""
    values = name_values(path)
    figures = {}
    for name in FIGURES + PIN_FIGURES:
        if name not in values:
            raise ArrangementError(f"{path}: no {name}")
        try:
            figures[name] = float(values[name])
        except ValueError:
            figures[name] = math.nan
        if not math.isfinite(figures[name]):
            raise ArrangementError(f"{path}: {name} = {values[name]!r} is not a number")
        if name in PIN_FIGURES and not figures[name] > 0:
            raise ArrangementError(f"{path}: {name} = {values[name]!r} is not a positive "
                                   "capacitance")
    return figures


def check(library, figures, corner):
    attributes = library.attributes
    if attributes.get("default_operating_conditions") != corner:
        raise ArrangementError("the Liberty's default_operating_conditions are "
                               f"{attributes.get('default_operating_conditions')}, not {corner}")
    units = attributes.get("time_unit"), attributes.get("capacitive_load_unit")
    if units != ("1ns", ["1", "pf"]):
        raise ArrangementError("the Liberty's units are not 1ns and 1pf")
    latch = library.one("cell", LATCH)
    output = _arc(library.one("cell", INVERTER).one("pin", "Y"), "A")
    arcs = {(pin, kind): _arc(latch.one("pin", pin), "CLK", f"{kind}_rising")
            for pin in ("D", "DB") for kind in ("setup", "hold")}

    def constraint(pin, kind, edge):
        name = f"{edge}_constraint"
        return 1e3 * lookup(arcs[(pin, kind)].one(name), T_CLOCK, T_DATA,
                            f"{LATCH} {pin} {kind} {name}")

    # STA times D with the Liberty's D capacitance on its driver, the bench's reference with the
    # lighter pin it carries before the pass device opens, so STA's D arrives later by the
    # difference. The bench's hold is moved by it; its setup is left, which errs the safe way.
    common = WIRE_PF + _capacitance(library.one("cell", INVERTER).one("pin", "A"), None)

    def driver(sense, load):
        return 1e3 * lookup(output.one(f"cell_{sense}"), T_DATA, common + load,
                            f"{INVERTER} cell_{sense}")

    rows, failures = [], []
    for sense, edge in DB_EDGE.items():
        load = _capacitance(latch.one("pin", "DB"), edge)
        delay = 1e3 * lookup(output.one(f"cell_{edge}"), T_DATA, load, f"{INVERTER} cell_{edge}")
        pin_shift = max(0.0, driver(sense, _capacitance(latch.one("pin", "D"), sense))
                        - driver(sense, figures[f"cpin_d_{sense}_ff"] * 1e-3))
        values = [corner, sense, delay, pin_shift]
        for kind, shift in (("setup", delay), ("hold", -delay)):
            own, other = constraint("D", kind, sense), constraint("DB", kind, edge) + shift
            enforced = max(own, other)
            bench = figures[f"{kind}_d_{sense}_ps"] + (pin_shift if kind == "hold" else 0.0)
            values += [own, other, enforced, bench, enforced - bench]
            if enforced < bench - SLACK_PS:
                failures.append(f"{corner} D {sense}: enforced {kind} {enforced:.2f} ps is less "
                                f"than the bench's {bench:.2f} ps")
        rows.append(Row(*values))
    return rows, failures


def report(rows, problems):
    titles = ("corner", "D", "t_inv", "t_pin", "setup_D", "setup_DB+t_inv", "setup", "bench",
              "margin", "hold_D", "hold_DB-t_inv", "hold", "bench+t_pin", "margin")
    table = [titles] + [row[:2] + tuple(f"{value:.2f}" for value in row[2:]) for row in rows]
    return verdict(["Per-pin checks of hvdptpl_x1 with DB from D through hvinv_x1, ps",
                    "t_pin: how much later STA's D arrives than the bench's reference, from "
                    "hvinv_x1 at the Liberty's D capacitance against the bench's", ""],
                   table, problems)


def verdict(head, table, problems):
    """The head lines, the table in right-aligned columns, then PASS or each problem."""
    widths = [max(len(line[k]) for line in table) for k in range(len(table[0]))]
    lines = list(head)
    lines += ["  ".join(cell.rjust(width) for cell, width in zip(line, widths)).rstrip()
              for line in table]
    lines += [""] + ([f"FAIL {problem}" for problem in problems] or ["PASS"])
    return "\n".join(lines) + "\n"


def corner_arguments(prog, argv, report_required=False):
    """The Liberty and bench figures of each corner, as both of the latch's per-corner checks
    take them."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--liberty", required=True, help="path, {corner} stands for the corner")
    parser.add_argument("--figures", required=True, help="path, {corner} stands for the corner")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--report", required=report_required, type=Path)
    args = parser.parse_args(argv)
    if len(set(args.corner)) > 1 and not all("{corner}" in path
                                             for path in (args.liberty, args.figures)):
        parser.error("with several corners, --liberty and --figures need {corner}")
    return args


def main(argv=None):
    args = corner_arguments("python -m swale.dptpl.arrangement", argv)

    rows, problems = [], []
    for corner in args.corner:
        try:
            text = Path(args.liberty.replace("{corner}", corner)).read_text()
            figures = read_figures(args.figures.replace("{corner}", corner))
            found, failures = check(liberty.parse(text), figures, corner)
        except (OSError, UnicodeDecodeError, LibertyError, ArrangementError,
                TableError) as err:
            problems.append(f"{corner}: {err}")
            continue
        rows += found
        problems += failures

    text = report(rows, problems)
    print(text, end="")
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(text)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
