"""hvaoi21_x1 used as a NOR2 (A1 and A2 on one net). The main Liberty times one pin alone, and
both pins switching together are slower, so make block-sta adds to each such arc, on maximum
paths only, the characteriser's joined delay at that instance's own input slew and load less the
arc's delay there (design review G1)."""

import re
from pathlib import Path

from swale.char import liberty
from swale.char.table import TableError, lookup

CELL = "hvaoi21_x1"
PINS = ("A1", "A2")
EDGES = {"v": "cell_fall", "^": "cell_rise"}

class JoinedError(ValueError):
    pass


def read(text, where, corner=None):
    """The joined cell_rise and cell_fall tables of hvaoi21_x1 at the corner, by table name."""
    try:
        group = liberty.parse(text)
        if group.kind != "joined_delays" or (corner is not None and group.args != [corner]):
            raise JoinedError(f"{where}: holds {group.kind} {' '.join(group.args)}, not the "
                              f"joined delays of {corner}")
        cell = group.one("cell", CELL)
        if cell.attributes.get("pins", "").split() != list(PINS):
            raise JoinedError(f"{where}: {CELL} joins {cell.attributes.get('pins')!r}")
        if cell.attributes.get("output") != "Y":
            raise JoinedError(f"{where}: {CELL}'s joined delays are not to Y")
        return {name: cell.one(name) for name in EDGES.values()}
    except liberty.LibertyError as err:
        raise JoinedError(f"{where}: {err}") from None


def instances(verilog_text):
    """Names of the hvaoi21_x1 instances whose A1 and A2 share a net."""
    found = []
    for name, body in re.findall(rf"\b{CELL}\s+(\S+)\s*\((.*?)\);", verilog_text, re.S):
        pins = dict(re.findall(r"\.(\w+)\(\s*([^)\s]*)\s*\)", body))
        if any(not pins.get(pin) for pin in PINS):
            raise JoinedError(f"{CELL} {name} has no net on {' or '.join(PINS)}")
        if pins[PINS[0]] == pins[PINS[1]]:
            if pins.get("B1") == pins[PINS[0]]:
                raise JoinedError(f"{CELL} {name} has A1, A2 and B1 on one net; its joined "
                                  "delays were taken with B1 low")
            found.append(name)
    return found


def parse_dcalc(sections):
    """{(instance, pin, table): (input slew ns, load pF, delay ns)} from report_dcalc texts."""
    found = {}
    for (instance, pin), text in sections.items():
        for edge_in, edge_out, body in re.findall(
                rf"{pin} ([v^]) -> Y ([v^])\n(.*?)(?=\n{pin} [v^] -> Y|\Z)", text, re.S):
            slew = re.search(r"input_net_transition = (\S+)", body)
            load = re.search(r"total_output_net_capacitance = (\S+)", body)
            delay = re.search(r"^Delay = (\S+)", body, re.M)
            if not (slew and load and delay):
                raise JoinedError(f"{instance}/{pin}: unreadable delay calculation")
            try:
                found[(instance, pin, EDGES[edge_out])] = (
                    float(slew.group(1)), float(load.group(1)), float(delay.group(1)))
            except ValueError:
                raise JoinedError(f"{instance}/{pin}: unreadable delay calculation") from None
    return found


def increments(names, dcalc, tables):
    """{(instance, pin, table): ns} that brings each arc up to the joined delay at its own input
    slew and load; never negative, so a faster joined edge keeps the arc's delay."""
    result = {}
    for name in names:
        for pin in PINS:
            for table_name, table in tables.items():
                point = dcalc.get((name, pin, table_name))
                if point is None:
                    raise JoinedError(f"{name}/{pin}: no delay calculation for {table_name}")
                slew, load, delay = point
                try:
                    # OpenSTA extends a table below its first slew or load, for example at an
                    # input port without a driving cell, so the joined delay is read the same
                    # way; above the last, a limit is broken and the block fails anyway
                    together = lookup(table, slew, load, f"{CELL} joined {table_name}",
                                      below=True)
                except TableError as err:
                    raise JoinedError(f"{name}: {err}") from None
                result[(name, pin, table_name)] = max(0.0, together - delay)
    return result


def sdf(design, added):
    """SDF 3.0 of the increments on maximum paths alone. Each triple leaves min and typ empty:
    OpenSTA took a 0.0 in the min place as the arc's whole minimum delay."""
    lines = ["(DELAYFILE", ' (SDFVERSION "3.0")', f' (DESIGN "{design}")', " (TIMESCALE 1ns)"]
    for name in sorted({name for name, _, _ in added}):
        lines += [" (CELL", f'  (CELLTYPE "{CELL}")', f"  (INSTANCE {name})", "  (DELAY",
                  "   (INCREMENT"]
        for pin in PINS:
            rise = added[(name, pin, "cell_rise")]
            fall = added[(name, pin, "cell_fall")]
            lines.append(f"    (IOPATH {pin} Y (::{rise:.6f}) (::{fall:.6f}))")
        lines += ["   )", "  )", " )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


def from_files(tables_path, netlist_path, corner=None):
    try:
        text = Path(tables_path).read_text()
        netlist = Path(netlist_path).read_text()
    except OSError as err:
        raise JoinedError(f"cannot read {err.filename}: {err.strerror}") from None
    return read(text, tables_path, corner), instances(netlist)


# get_property prints delays to six places
READ_BACK_NS = 2e-6


def check_read_back(before, after, added):
    """Problems with the arcs that OpenSTA timed after reading the SDF: each maximum delay must be
    the first run's plus its increment, and each minimum delay must be unchanged."""
    problems = []
    for (name, pin) in sorted({(n, p) for n, p, _ in added}):
        if (name, pin) not in before or (name, pin) not in after:
            problems.append(f"{name}/{pin}: OpenSTA reported no arc to compare")
            continue
        first, second = before[(name, pin)], after[(name, pin)]
        wanted = (first[0] + added[(name, pin, "cell_rise")],
                  first[1] + added[(name, pin, "cell_fall")], first[2], first[3])
        for label, want, got in zip(("max rise", "max fall", "min rise", "min fall"), wanted,
                                    second):
            if abs(got - want) > READ_BACK_NS:
                problems.append(f"{name}/{pin} {label}: OpenSTA times {got:.6f} ns, "
                                f"not {want:.6f}")
    return problems
