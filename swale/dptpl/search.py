"""Sizing search of the latch on its schematic, with the present layout's wiring on each net."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from swale.cdl import logical_lines
from swale.char import pool
from swale.char.corner import CornerError
from swale.char.spice import SimulationError
from swale.dptpl import bench, devices, figures, study, waves

EXTRACTION = bench.ROOT / "build/extracted/hvdptpl_x1.spice"
DRIVER = bench.ROOT / "cells/hvinv_x1.cdl"
STUDY = bench.ROOT / "build/study/dptpl"
REPORT = STUDY / "search.tsv"
RUNS = STUDY / "search"

# widest finger each band of the template holds, and the kit's least hv gate width, um
BAND = {devices.NMOS: 0.60, devices.PMOS: 0.78}
LEAST_W = 0.30

# the bench's sweep, and the coarser one allowed for a first pass
SWEEPS = {10: study.SWEEP_PS, 20: (-300, 700, 20)}

ARRANGEMENTS = ("block", "balanced")


class SearchError(ValueError):
    pass


# variants

@dataclass(frozen=True)
class Variant:
    name: str
    about: str
    changes: tuple

    def sizing(self):
        return devices.START.changed(**dict(self.changes))

    def changed_text(self):
        if not self.changes:
            return "-"
        return " ".join(f"{group}={size.fingers}x{size.width:g}/{size.length:g}"
                        for group, size in self.changes)


def check_bands(sizing):
    """Refuse a finger wider than its band or narrower than the kit allows, naming the group."""
    for item in devices.devices(sizing):
        if item.width > BAND[item.model] + 1e-9:
            raise devices.DeviceError(f"group {item.group}: width {item.width:g} um is over the "
                                      f"{BAND[item.model]:g} um band")
        if item.width < LEAST_W - 1e-9:
            raise devices.DeviceError(f"group {item.group}: width {item.width:g} um is under the "
                                      f"least hv gate width, {LEAST_W:g} um")


def variant(name, about, **changes):
    """A named set of changes to the sizing the re-design started from, checked as the table is built."""
    sizes = {}
    for group, size in changes.items():
        if not isinstance(size, devices.Size):
            try:
                size = devices.Size(*size)
            except TypeError:
                raise SearchError(f"variant {name}: group {group}: {size!r} is not "
                                  "(fingers, width, length)") from None
        sizes[group] = size
    try:
        sizing = devices.START.changed(**sizes)
        check_bands(sizing)
    except devices.DeviceError as err:
        raise SearchError(f"variant {name}: {err}") from None
    return Variant(name, about, tuple(sorted(sizes.items())))


def combine(name, about, *parts):
    """One variant holding the changes of several; a group set two ways is refused."""
    merged = {}
    for part in parts:
        for group, size in part.changes:
            if group in merged and merged[group] != size:
                raise SearchError(f"variant {name}: group {group} is set by two parts")
            merged[group] = size
    return variant(name, about, **merged)


def _both(prefix, size):
    return {f"{prefix}_a": size, f"{prefix}_b": size}


def _chain(width_n, width_p, length_n, length_p):
    return {"delay_n": (1, width_n, length_n), "delay_p": (1, width_p, length_p)}


ONE_AT_A_TIME = [
    variant("start", "the sizing the re-design started from"),
    # output inverters
    variant("q_p3", "Q pMOS 3 fingers", output_q_p=(3, 0.78, 0.40)),
    variant("q_p4", "Q pMOS 4 fingers", output_q_p=(4, 0.78, 0.40)),
    variant("q_p1", "Q pMOS 1 finger", output_q_p=(1, 0.78, 0.40)),
    variant("q_n1", "Q nMOS 1 finger", output_q_n=(1, 0.60, 0.45)),
    variant("q_n3", "Q nMOS 3 fingers", output_q_n=(3, 0.60, 0.45)),
    variant("qb_p1", "QB pMOS 1 finger", output_qb_p=(1, 0.78, 0.40)),
    variant("qb_p3", "QB pMOS 3 fingers", output_qb_p=(3, 0.78, 0.40)),
    variant("qb_n1", "QB nMOS 1 finger", output_qb_n=(1, 0.60, 0.45)),
    variant("qb_n3", "QB nMOS 3 fingers", output_qb_n=(3, 0.60, 0.45)),
    # pass devices
    variant("pass_2", "pass devices 2 fingers", **_both("pass", (2, 0.60, 0.45))),
    variant("pass_b2", "DB pass device 2 fingers", pass_b=(2, 0.60, 0.45)),
    variant("pass_a2", "D pass device 2 fingers", pass_a=(2, 0.60, 0.45)),
    variant("pass_3", "pass devices 3 fingers", **_both("pass", (3, 0.60, 0.45))),
    variant("pass_045", "pass devices 0.45 um", **_both("pass", (1, 0.45, 0.45))),
    # cross-coupled pMOS
    variant("cross_030", "cross pMOS 0.30 um", **_both("cross", (1, 0.30, 0.40))),
    variant("cross_060", "cross pMOS 0.60 um", **_both("cross", (1, 0.60, 0.40))),
    variant("cross_078", "cross pMOS 0.78 um", **_both("cross", (1, 0.78, 0.40))),
    variant("cross_b030", "MP8 (on B) 0.30 um", cross_b=(1, 0.30, 0.40)),
    variant("cross_a060", "MP7 (on A) 0.60 um", cross_a=(1, 0.60, 0.40)),
    variant("cross_l060", "cross pMOS L 0.60 um", **_both("cross", (1, 0.40, 0.60))),
    variant("cross_l080", "cross pMOS L 0.80 um", **_both("cross", (1, 0.40, 0.80))),
    # keepers
    variant("keep_060", "keepers 0.60 um", keeper=(1, 0.60, 0.45)),
    variant("keep_l080", "keepers L 0.80 um", keeper=(1, 0.30, 0.80)),
    # pulse width
    variant("chain_l055", "delay chain L 0.55 um", **_chain(0.60, 0.78, 0.55, 0.55)),
    variant("chain_w040", "delay chain 0.40/0.52 um", **_chain(0.40, 0.52, 0.45, 0.45)),
    variant("nand_3", "NAND nMOS 3 fingers", nand_n=(3, 0.60, 0.45)),
    variant("driver_n2", "driver nMOS 2 fingers", driver_n=(2, 0.60, 0.45)),
    variant("driver_p1", "driver pMOS 1 finger", driver_p=(1, 0.78, 0.40)),
    variant("driver_p3", "driver pMOS 3 fingers", driver_p=(3, 0.78, 0.40)),
    variant("driver_p4", "driver pMOS 4 fingers", driver_p=(4, 0.78, 0.40)),
]


def _joined(name, about, *parts):
    found = {item.name: item for item in ONE_AT_A_TIME}
    return combine(name, about, *(found[part] for part in parts))


PASS_DRIVER = "pass 2 fingers, driver pMOS 3"

COMBINED = [
    _joined("m_pass_cross", "pass 2 fingers, cross pMOS 0.30 um", "pass_2", "cross_030"),
    _joined("m_pass_drv", PASS_DRIVER, "pass_2", "driver_p3"),
    _joined("m_pass_drv_cross", f"{PASS_DRIVER}, cross pMOS 0.30 um", "pass_2", "driver_p3",
            "cross_030"),
    _joined("m_passb_drv_cross", "DB pass 2 fingers, driver pMOS 3, cross pMOS 0.30 um",
            "pass_b2", "driver_p3", "cross_030"),
    _joined("m_pass_drv_cross_nand", f"{PASS_DRIVER}, cross pMOS 0.30 um, NAND nMOS 3",
            "pass_2", "driver_p3", "cross_030", "nand_3"),
    _joined("m_pass_drv_cross_qp3", f"{PASS_DRIVER}, cross pMOS 0.30 um, Q pMOS 3",
            "pass_2", "driver_p3", "cross_030", "q_p3"),
    _joined("m_pass3_drv_cross", "pass 3 fingers, driver pMOS 3, cross pMOS 0.30 um",
            "pass_3", "driver_p3", "cross_030"),
]

# around pass 2, driver pMOS 3 and cross 0.30: a wider Q pMOS, with Q fall and QB fall
# bought back
_BASE = dict(pass_a=(2, 0.60, 0.45), pass_b=(2, 0.60, 0.45), driver_p=(3, 0.78, 0.40),
             cross_a=(1, 0.30, 0.40), cross_b=(1, 0.30, 0.40), output_q_p=(3, 0.78, 0.40))
Q_N3 = dict(output_q_n=(3, 0.60, 0.45))


def _around(name, about, **changes):
    return variant(name, f"{PASS_DRIVER}, {about}", **dict(_BASE, **changes))


COMBINED += [
    _around("r_mp8_040", "Q pMOS 3, MP7 0.30 um, MP8 0.40 um", cross_b=(1, 0.40, 0.40)),
    _around("r_mp8_060", "Q pMOS 3, MP7 0.30 um, MP8 0.60 um", cross_b=(1, 0.60, 0.40)),
    _around("r_qn3", "cross pMOS 0.30 um, Q pMOS 3 nMOS 3", **Q_N3),
    _around("r_qn3_mp8_040", "Q pMOS 3 nMOS 3, MP7 0.30 um, MP8 0.40 um",
            cross_b=(1, 0.40, 0.40), **Q_N3),
    _around("r_qp4_qn3", "cross pMOS 0.30 um, Q pMOS 4 nMOS 3", output_q_p=(4, 0.78, 0.40),
            **Q_N3),
    _around("r_qn3_qbn3", "cross pMOS 0.30 um, Q pMOS 3 nMOS 3, QB nMOS 3",
            output_qb_n=(3, 0.60, 0.45), **Q_N3),
    _around("s_qbp1", "cross pMOS 0.30 um, Q pMOS 3 nMOS 3, QB pMOS 1",
            output_qb_p=(1, 0.78, 0.40), **Q_N3),
    _around("s_qbn3_qbp1", "cross pMOS 0.30 um, Q pMOS 3 nMOS 3, QB nMOS 3 pMOS 1",
            output_qb_n=(3, 0.60, 0.45), output_qb_p=(1, 0.78, 0.40), **Q_N3),
    _around("s_mp7_040", "Q pMOS 3 nMOS 3, MP7 0.40 um, MP8 0.30 um",
            cross_a=(1, 0.40, 0.40), **Q_N3),
    _around("s_qbp1_mp7_040", "Q pMOS 3 nMOS 3, QB pMOS 1, MP7 0.40 um, MP8 0.30 um",
            output_qb_p=(1, 0.78, 0.40), cross_a=(1, 0.40, 0.40), **Q_N3),
    _around("s_mp7_060", "Q pMOS 3 nMOS 3, MP7 0.60 um, MP8 0.30 um",
            cross_a=(1, 0.60, 0.40), **Q_N3),
    _around("s_cross_040", "Q pMOS 3 nMOS 3", cross_a=(1, 0.40, 0.40),
            cross_b=(1, 0.40, 0.40), **Q_N3),
]

def table(variants):
    found = {}
    for item in variants:
        if item.name in found:
            raise SearchError(f"two variants named {item.name}")
        found[item.name] = item
    return found


# these stop a run: chain_l070 still passes late falling data at the sweep's last offset at
# slow, and nand_1 captures nothing at typical, so they come last
STOPPING = [
    variant("chain_l070", "delay chain L 0.70 um", **_chain(0.60, 0.78, 0.70, 0.70)),
    variant("nand_1", "NAND nMOS 1 finger", nand_n=(1, 0.60, 0.45)),
]

VARIANTS = table(ONE_AT_A_TIME + COMBINED + STOPPING)


# wiring from the extraction

@dataclass
class Extraction:
    nets: set
    stacks: list


def read_extraction(path, flop=devices.CELL):
    """Nets inside the extracted cell, and Magic's own names of the NAND stacks' middle nodes,
    found as the nets between an nMOS gated by CLK and one gated by c3."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path} is missing; copy the present extraction into build/extracted")
    ports = None
    nets = set()
    clocked, gated = set(), set()
    for number, line in enumerate(logical_lines(path.read_text()), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) > 1 and words[1] == flop:
                ports = {word.lower() for word in words[2:]}
            continue
        if ports is None or head == ".ends":
            if head == ".ends":
                break
            continue
        if head[0] in "xm" and len(words) >= 6:
            drain, gate, source, bulk, model = (word.lower() for word in words[1:6])
            nets |= {drain, gate, source, bulk}
            if model == devices.NMOS:
                if gate == "clk":
                    clocked |= {drain, source}
                elif gate == "c3":
                    gated |= {drain, source}
        elif head[0] == "c" and len(words) == 4:
            nets |= {words[1].lower(), words[2].lower()}
        else:
            raise SearchError(f"{path}:{number}: cannot read '{line.strip()}'")
    if ports is None:
        raise SearchError(f"{path}: no .subckt {flop}")
    nets -= ports
    stacks = sorted((clocked & gated) - ports - {"dclkb"})
    if not stacks:
        raise SearchError(f"{path}: no node between a CLK and a c3 nMOS, so no NAND stack")
    return Extraction(nets, stacks)


def inside_nets(sizing):
    names = set()
    for item in devices.devices(sizing):
        names |= {item.drain, item.gate, item.source, item.bulk}
    return names - set(devices.PORTS)


def is_stack(net):
    return net.startswith("n4") and len(net) == 3


def variant_wiring(sizing, path=EXTRACTION):
    """Farad on every net inside the variant's schematic, from the extraction.

    Named nets take Magic's figure under the same name, and a net on one side only is an error.
    The NAND's middle nodes take Magic's stack nodes in name order. The stacks are parallel and
    alike, so the order does not matter, and a stack that the layout lacks takes the largest
    figure of those it has.
    """
    extraction = read_extraction(path)
    nets = inside_nets(sizing)
    named = sorted(net for net in nets if not is_stack(net))
    stacks = sorted(net for net in nets if is_stack(net))
    found = {net.lower() for net in named}
    missing = sorted(found - extraction.nets)
    if missing:
        raise SearchError(f"{path}: the extraction has no net {', '.join(missing)}")
    extra = sorted(extraction.nets - found - set(extraction.stacks))
    if extra:
        raise SearchError(f"{path}: nets {', '.join(extra)} are not in the schematic")
    wiring = bench.extracted_wiring(path, named)
    drawn = list(bench.extracted_wiring(path, extraction.stacks).values())
    for k, net in enumerate(stacks):
        wiring[net] = drawn[k] if k < len(drawn) else max(drawn)
    return wiring


def schematic(sizing, path=EXTRACTION, title=None):
    """The variant as ngspice reads it, with the extraction's wiring on its nets."""
    text = devices.cdl(sizing, title=title)
    return bench.schematic_text(text, variant_wiring(sizing, path), title or devices.CELL)


# runs

COLUMNS = ("variant", "arrangement", "corner", "points", "step_ps", "nmos", "pmos", "dq_min_ps",
           "setup_ps", "plateau_ps", "hold_ps", "capture_late", "cpin_d_rise_ff",
           "cpin_d_fall_ff", "changes")


@dataclass
class Row:
    variant: str
    arrangement: str
    corner: str
    points: int
    step_ps: int
    nmos: int
    pmos: int
    dq_min_ps: float
    setup_ps: float
    plateau_ps: float
    hold_ps: float
    capture_late: int
    cpin_d_rise_ff: float
    cpin_d_fall_ff: float
    changes: str

    def key(self):
        return (self.variant, self.arrangement, self.corner, self.step_ps)


def run(item, corner_name, folder, step_ps=10, balanced=False, path=EXTRACTION, chunks=None):
    """One variant at one corner; every figure or an error that names the decks."""
    if step_ps not in SWEEPS:
        raise SearchError(f"no sweep of {step_ps} ps; the search sweeps at "
                          f"{' or '.join(str(step) for step in SWEEPS)} ps")
    folder = Path(folder)
    sizing = item.sizing()
    folder.mkdir(parents=True, exist_ok=True)
    latch = folder / "hvdptpl_x1.spice"
    latch.write_text(schematic(sizing, path, f"{devices.CELL} variant {item.name}"))
    driver = folder / "hvinv_x1.spice"
    driver.write_text(bench.schematic_netlist(DRIVER))
    values = {"balanced": 1} if balanced else None
    sweep = SWEEPS[step_ps]
    try:
        result = bench.run_sweep(study.corner(corner_name), [latch, driver], folder, *sweep,
                                 values=values, chunks=chunks or pool.workers())
        setup = figures.sweep_setup(result.points)
        hold = figures.hold_time(result.points)
        capture = figures.capture_late(result.points)
    except SimulationError as err:
        raise SearchError(f"variant {item.name} at {corner_name}: {err}") from None
    except (figures.FigureError, waves.WaveError, bench.BenchError) as err:
        raise SearchError(f"variant {item.name} at {corner_name}, decks {folder}/part*/deck.sp: "
                          f"{err}") from None
    nmos, pmos = devices.finger_counts(sizing)
    return Row(item.name, "balanced" if balanced else "block", corner_name, len(result.points),
               step_ps, nmos, pmos, setup.least * 1e12, setup.setup * 1e12,
               setup.plateau * 1e12, hold * 1e12, capture, result.pins["cpin_d_rise_ff"],
               result.pins["cpin_d_fall_ff"], item.changed_text())


# report

def row_text(row):
    cells = []
    for name in COLUMNS:
        value = getattr(row, name)
        # four places, so that a figure just past its bound is not rounded onto it
        cells.append(f"{value:.4f}" if isinstance(value, float) else str(value))
    return "\t".join(cells)


def write_report(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ordered = sorted(rows, key=lambda row: (row.step_ps, row.arrangement, row.variant,
                                            row.corner))
    path.write_text("\n".join(["\t".join(COLUMNS)] + [row_text(row) for row in ordered]) + "\n")


def _number(text, kind, where):
    try:
        value = kind(text)
    except ValueError:
        raise SearchError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SearchError(f"{where}: {text!r} is not a finite number")
    return value


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path}: no report")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split("\t") != list(COLUMNS):
        raise SearchError(f"{path}: the first line is not the report's header")
    kinds = {"points": int, "step_ps": int, "nmos": int, "pmos": int, "capture_late": int,
             "dq_min_ps": float, "setup_ps": float, "plateau_ps": float, "hold_ps": float,
             "cpin_d_rise_ff": float, "cpin_d_fall_ff": float}
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        cells = line.split("\t")
        if len(cells) != len(COLUMNS):
            raise SearchError(f"{where}: {len(cells)} fields, expected {len(COLUMNS)}")
        values = {}
        for name, text in zip(COLUMNS, cells):
            if not text:
                raise SearchError(f"{where}: {name} is empty")
            values[name] = _number(text, kinds[name], f"{where}, {name}") if name in kinds \
                else text
        if values["arrangement"] not in ARRANGEMENTS:
            raise SearchError(f"{where}: arrangement {values['arrangement']!r}")
        if values["capture_late"] not in (0, 1):
            raise SearchError(f"{where}: capture_late {values['capture_late']}")
        row = Row(**values)
        if row.key() in rows:
            raise SearchError(f"{where}: a second row of {row.variant}, {row.arrangement}, "
                              f"{row.corner} at {row.step_ps} ps")
        rows[row.key()] = row
    return list(rows.values())


def merge(old, new):
    """The old rows with the new ones in place of any of the same run."""
    found = {row.key(): row for row in old}
    found.update({row.key(): row for row in new})
    return list(found.values())


# choice of the best variants

@dataclass(frozen=True)
class Bound:
    name: str
    figure: str
    corners: tuple
    least: float = None
    most: float = None

    def excess(self, value):
        if self.most is not None:
            return value - self.most
        return self.least - value


# report columns of the bench's figures
FIGURE_COLUMNS = {"dptpl.dq_min_ps": "dq_min_ps", "dptpl.setup_ps": "setup_ps",
                  "dptpl.hold_ps": "hold_ps", "dptpl.capture_late": "capture_late"}


def read_bounds(limits=study.LIMITS):
    """The specification's rows on the figures the report holds, at the corners they name."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise SearchError(f"cannot read the bounds from {limits}: {err}") from None
    every = tuple(corner["name"] for corner in data.get("corner", []))
    bounds = []
    for spec in data.get("spec", []):
        column = FIGURE_COLUMNS.get(spec.get("figure"))
        if column is None or spec.get("stretch"):
            continue
        if ("max" in spec) == ("min" in spec):
            raise SearchError(f"{limits}: row {spec.get('name')} needs exactly one of max, min")
        bounds.append(Bound(spec["name"], column, tuple(spec.get("corners", every)),
                            spec.get("min"), spec.get("max")))
    missing = sorted(set(FIGURE_COLUMNS.values()) - {bound.figure for bound in bounds})
    if missing:
        raise SearchError(f"{limits}: no bound on {', '.join(missing)}")
    return bounds


@dataclass
class Standing:
    variant: str
    missed: list
    shortfall_ps: float
    nmos: int
    pmos: int
    dq_typ_ps: float

    def key(self):
        return (sum(1 for name in self.missed if name == "capture"), self.shortfall_ps,
                self.nmos, self.pmos, self.dq_typ_ps)


def standing(rows, bounds, corners=study.CORNERS):
    """How one variant's rows stand against the bounds at every corner."""
    by_corner = {row.corner: row for row in rows}
    names = {row.variant for row in rows}
    if len(names) != 1 or len(by_corner) != len(rows):
        raise SearchError("a standing is taken over one run of one variant a corner")
    name = names.pop()
    absent = [corner for corner in corners if corner not in by_corner]
    if absent:
        raise SearchError(f"variant {name} has no row at {', '.join(absent)}")
    missed = []
    shortfall = 0.0
    for bound in bounds:
        for corner in bound.corners:
            if corner not in by_corner:
                raise SearchError(f"row {bound.name} is set at {corner}, which the search "
                                  "does not run")
            excess = bound.excess(getattr(by_corner[corner], bound.figure))
            if excess > 0:
                missed.append(bound.name)
                if bound.figure != "capture_late":
                    shortfall += excess
    first = by_corner[corners[0]]
    return Standing(name, missed, shortfall, first.nmos, first.pmos, first.dq_min_ps)


def best(rows, bounds, count=3, step_ps=10, arrangement="block"):
    """The variants of one sweep step and arrangement, best first: fewest capture misses, least
    total shortfall in ps over the other rows, then fewest nMOS and pMOS fingers, then the
    least D-Q at the first corner."""
    chosen = [row for row in rows if row.step_ps == step_ps and row.arrangement == arrangement]
    if not chosen:
        raise SearchError(f"no {arrangement} rows at {step_ps} ps in the report")
    groups = {}
    for row in chosen:
        groups.setdefault(row.variant, []).append(row)
    found = sorted((standing(group, bounds) for group in groups.values()),
                   key=lambda item: item.key())
    return found[:count]


# tables for the study

def markdown(rows, variants, bounds, step_ps=10, arrangement="block", corners=study.CORNERS):
    """One line a variant, by nMOS fingers and then D-Q at the first corner: what changed,
    fingers, D-Q, setup and hold at both corners, capture. A figure past any of its bounds at
    that corner is set in bold."""
    lines = ["| variant | changed | nMOS | pMOS | dq_min typ / slow (ps) | setup typ / slow (ps) "
             "| hold typ / slow (ps) | capture |",
             "|---|---|---|---|---|---|---|---|"]
    chosen = {}
    for row in rows:
        if row.step_ps == step_ps and row.arrangement == arrangement:
            chosen.setdefault(row.variant, {})[row.corner] = row
    for name, by_corner in chosen.items():
        absent = [corner for corner in corners if corner not in by_corner]
        if absent:
            raise SearchError(f"variant {name} has no row at {', '.join(absent)}")

    def cells(by_corner, figure, form):
        shown = []
        for corner in corners:
            value = getattr(by_corner[corner], figure)
            text = format(value, form)
            if any(bound.figure == figure and corner in bound.corners and bound.excess(value) > 0
                   for bound in bounds):
                text = f"**{text}**"
            shown.append(text)
        return " / ".join(shown) if form else "/".join(shown)

    for name, by_corner in sorted(chosen.items(), key=lambda pair: (
            pair[1][corners[0]].nmos, pair[1][corners[0]].dq_min_ps)):
        first = by_corner[corners[0]]
        about = variants[name].about if name in variants else first.changes
        lines.append(f"| {name} | {about} | {first.nmos} | {first.pmos} "
                     f"| {cells(by_corner, 'dq_min_ps', '.1f')} "
                     f"| {cells(by_corner, 'setup_ps', '.1f')} "
                     f"| {cells(by_corner, 'hold_ps', '.0f')} "
                     f"| {cells(by_corner, 'capture_late', '')} |")
    return "\n".join(lines) + "\n"


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.dptpl.search")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("list", help="the variant table")
    runs = commands.add_parser("run", help="run variants at both corners into the report")
    runs.add_argument("variants", nargs="+", help="names from the table, or all")
    runs.add_argument("--step-ps", type=int, default=10, choices=sorted(SWEEPS))
    runs.add_argument("--balanced", action="store_true",
                      help="each pin from its own hvinv_x1, for comparison")
    runs.add_argument("--report", type=Path, default=REPORT)
    runs.add_argument("--out", type=Path, default=RUNS)
    chosen = commands.add_parser("best", help="the best variants of the report")
    chosen.add_argument("--report", type=Path, default=REPORT)
    chosen.add_argument("--count", type=int, default=3)
    chosen.add_argument("--step-ps", type=int, default=10, choices=sorted(SWEEPS))
    shown = commands.add_parser("table", help="the report as a table for the study")
    shown.add_argument("--report", type=Path, default=REPORT)
    shown.add_argument("--step-ps", type=int, default=10, choices=sorted(SWEEPS))
    shown.add_argument("--balanced", action="store_true")
    args = parser.parse_args(argv)

    try:
        if args.command == "list":
            for item in VARIANTS.values():
                nmos, pmos = devices.finger_counts(item.sizing())
                print(f"{item.name}\t{nmos}\t{pmos}\t{item.changed_text()}")
        elif args.command == "run":
            if args.variants == ["all"]:
                args.variants = list(VARIANTS)
            unknown = [name for name in args.variants if name not in VARIANTS]
            if unknown:
                raise SearchError(f"no variant {', '.join(unknown)}")
            rows = read_report(args.report) if args.report.exists() else []
            arrangement = "balanced" if args.balanced else "block"
            # a variant enters the report with both corners or not at all
            for name in args.variants:
                done = []
                for corner_name in study.CORNERS:
                    folder = args.out / f"{arrangement}_{args.step_ps}" / name / corner_name
                    done.append(run(VARIANTS[name], corner_name, folder, args.step_ps,
                                    args.balanced))
                    print(row_text(done[-1]), flush=True)
                rows = merge(rows, done)
                write_report(args.report, rows)
        elif args.command == "best":
            for item in best(read_report(args.report), read_bounds(), args.count, args.step_ps):
                missed = ", ".join(item.missed) or "none"
                print(f"{item.variant}\tshortfall {item.shortfall_ps:.1f} ps\tmissed {missed}\t"
                      f"{item.nmos} nMOS, {item.pmos} pMOS")
        else:
            print(markdown(read_report(args.report), VARIANTS, read_bounds(), args.step_ps,
                           "balanced" if args.balanced else "block"), end="")
    except (SearchError, CornerError, devices.DeviceError, bench.BenchError, OSError,
            ValueError) as err:
        print(f"search: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
