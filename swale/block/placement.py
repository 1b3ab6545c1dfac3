"""Rows and placement of a finished block: the 0.48 um row grid (design review T3), the latch on
a row pair with VSS outer rails, every site filled (T1), hvtap spacing, and the DB inverters."""

import os
import subprocess
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "flow" / "scripts" / "placement.tcl"

SITE_UM = 0.48
ROW_UM = 3.78
# rules LU.a and LU.b: 20 um from any P+ or N+ Activ to a tie, measured here from each site's
# centre to the nearest hvtap centre in its own row or the row across its VDD rail, which shares
# its NWell, along x plus along y
TAP_REACH_UM = 20.0
LATCH = "hvdptpl_x1"
TAP = "hvtap"
FILL = "hvfill"


class PlacementError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    count: int
    spacing: int
    height: int


@dataclass
class Placed:
    name: str
    master: str
    x0: int
    y0: int
    x1: int
    y1: int
    orient: str
    status: str


@dataclass
class Layout:
    dbu: int
    core: tuple
    rows: list
    instances: list
    tracks: dict = None     # layer -> (x origin, x count, x step, y origin, y count, y step)


# layers whose tracks carry the cells' pins and the block's signal routes
TRACK_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def parse(text):
    dbu = core = None
    rows, instances, tracks = [], [], {}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "swale":
            continue
        if len(words) < 2:
            raise PlacementError(f"unparsed line: {line}")
        try:
            if words[1] == "dbu" and len(words) == 3:
                dbu = int(words[2])
            elif words[1] == "core" and len(words) == 6:
                core = tuple(int(w) for w in words[2:])
            elif words[1] == "row" and len(words) == 11:
                rows.append(Row(words[2], words[3], int(words[4]), int(words[5]), words[6],
                                int(words[7]), int(words[8]), int(words[10])))
            elif words[1] == "inst" and len(words) == 10:
                instances.append(Placed(words[2], words[3], *(int(w) for w in words[4:8]),
                                        words[8], words[9]))
            elif words[1] == "track" and len(words) == 9:
                tracks[words[2]] = tuple(int(w) for w in words[3:])
            elif words[1] == "end" and len(words) == 2:
                ended = True
            else:
                raise ValueError
        except ValueError:
            raise PlacementError(f"unparsed line: {line}") from None
    if not ended or dbu is None or core is None:
        raise PlacementError("the placement listing stopped early")
    if not rows or not instances:
        raise PlacementError("the block has no rows or no instances")
    return Layout(dbu, core, rows, instances, tracks)


def read(odb):
    if not Path(odb).is_file():
        raise PlacementError(f"missing {odb}")
    env = dict(os.environ, SWALE_ODB=str(odb))
    try:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(SCRIPT)],
                                env=env, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise PlacementError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PlacementError("openroad ran past 600 s listing the placement") from None
    if result.returncode != 0:
        raise PlacementError(f"openroad exit {result.returncode}: {result.stderr.strip()[-300:]}")
    return parse(result.stdout)


def check_tracks(layout, template):
    """Every row's pin tracks, x = offset + k pitch and y = offset + j pitch in the cell (and
    mirrored in an MX row), must lie on the block's tracks of Metal1 to Metal5."""
    problems = []
    scale = layout.dbu
    x_offset, x_pitch = round(template.track_x_offset * scale), round(template.track_x_pitch * scale)
    y_offset, y_pitch = round(template.track_y_offset * scale), round(template.track_y_pitch * scale)
    for layer in TRACK_LAYERS:
        grid = (layout.tracks or {}).get(layer)
        if grid is None:
            problems.append(f"the block has no single track grid on {layer}")
            continue
        x_origin, _, x_step, y_origin, _, y_step = grid
        if x_step != x_pitch or y_step != y_pitch:
            problems.append(f"{layer} tracks step {x_step} by {y_step}, the cells' pins "
                            f"{x_pitch} by {y_pitch}")
            continue
        for row in layout.rows:
            bottom = y_offset if row.orient == "R0" else row.height - y_offset
            if (row.x + x_offset - x_origin) % x_pitch or (row.y + bottom - y_origin) % y_pitch:
                problems.append(f"the pin tracks of row {row.name} miss the {layer} tracks")
                break
    return problems


def check(layout):
    """Problems (an empty list passes) and figures."""
    problems = []
    site = round(SITE_UM * layout.dbu)
    row_height = round(ROW_UM * layout.dbu)
    x_core, y_core, x_top, y_top = layout.core

    singles = [r for r in layout.rows if r.height == row_height]
    doubles = [r for r in layout.rows if r.height == 2 * row_height]
    strange = [r.name for r in layout.rows if r not in singles and r not in doubles]
    if strange:
        problems.append(f"rows of another height: {', '.join(strange)}")
    for row in layout.rows:
        if (row.x - x_core) % site or row.spacing != site:
            problems.append(f"row {row.name} starts {(row.x - x_core) / layout.dbu:.3f} um from "
                            f"the core's corner or steps {row.spacing}, off the 0.48 um grid")
        if (row.y - y_core) % row_height:
            problems.append(f"row {row.name} at y {row.y} is off the 3.78 um row grid")
    levels = {(row.y - y_core) // row_height for row in singles}
    missing = sorted(set(range((y_top - y_core) // row_height)) - levels)
    if missing or not singles:
        problems.append(f"the single rows leave core levels {missing[:10]} without a row")
    for row in singles:
        if row.x != x_core or row.x + row.count * site != x_top:
            problems.append(f"row {row.name} does not span the core")
    for row in singles:
        index = (row.y - y_core) // row_height
        if row.orient != ("R0" if index % 2 == 0 else "MX"):
            problems.append(f"row {row.name} is {row.orient}; rows alternate R0 and MX from R0")
    for row in doubles:
        if (row.y - y_core) % (2 * row_height):
            problems.append(f"double row {row.name} starts on a VDD rail")

    occupied = defaultdict(list)
    for inst in layout.instances:
        if inst.status not in ("PLACED", "FIXED", "FIRM", "LOCKED"):
            problems.append(f"{inst.name} is {inst.status}")
            continue
        if (inst.x0 - x_core) % site or (inst.y0 - y_core) % row_height:
            problems.append(f"{inst.name} at ({inst.x0}, {inst.y0}) is off the site grid")
            continue
        height = inst.y1 - inst.y0
        if inst.x0 < x_core or inst.x1 > x_top or inst.y0 < y_core or inst.y1 > y_top:
            problems.append(f"{inst.name} stands outside the core")
            continue
        level = (inst.y0 - y_core) // row_height
        rails_up = inst.orient in ("R0", "MY")
        if height == row_height and rails_up != (level % 2 == 0):
            problems.append(f"{inst.name} is {inst.orient} in a row of the other flip")
        if inst.master == LATCH and (height != 2 * row_height or (inst.y0 - y_core) % (2 * row_height)):
            problems.append(f"latch {inst.name} at y {inst.y0 / layout.dbu:.2f} um does not stand "
                            f"on a row pair with VSS outer rails")
        for level in range((inst.y0 - y_core) // row_height, (inst.y1 - y_core) // row_height):
            occupied[level].append((inst.x0, inst.x1, inst.name, inst.master))

    gaps = []
    for row in singles:
        level = (row.y - y_core) // row_height
        start, end = row.x, row.x + row.count * site
        cursor = start
        for x0, x1, name, _ in sorted(occupied.get(level, [])):
            if x0 < cursor:
                problems.append(f"{name} overlaps its neighbour in row {row.name}")
            elif x0 > cursor:
                gaps.append((row.name, (cursor - x_core) / layout.dbu, (x0 - cursor) // site))
            cursor = max(cursor, x1)
        if cursor < end:
            gaps.append((row.name, (cursor - x_core) / layout.dbu, (end - cursor) // site))
    for row_name, x, count in gaps[:10]:
        problems.append(f"gap of {count} sites in row {row_name} at x {x:.2f} um")
    if len(gaps) > 10:
        problems.append(f"... {len(gaps)} gaps in all")

    taps = defaultdict(list)
    for level, entries in occupied.items():
        taps[level] = sorted((x0 + x1) // 2 for x0, x1, _, master in entries if master == TAP)
    if not any(taps.values()):
        problems.append(f"the block has no {TAP}")
    farthest = 0.0
    for row in singles:
        level = (row.y - y_core) // row_height
        # an R0 row shares its NWell with the row above, an MX row with the row below
        partner = level + 1 if level % 2 == 0 else level - 1
        nearby = [(x, abs(other - level) * row_height)
                  for other in (level, partner) for x in taps.get(other, [])]
        for k in range(row.count):
            centre = row.x + k * site + site // 2
            nearest = min((abs(x - centre) + dy for x, dy in nearby), default=None)
            if nearest is None:
                problems.append(f"row {row.name} and the row sharing its NWell have no {TAP}")
                break
            farthest = max(farthest, nearest / layout.dbu)
    if farthest > TAP_REACH_UM:
        problems.append(f"a site stands {farthest:.2f} um from the nearest {TAP}, "
                        f"over {TAP_REACH_UM:.0f} um")

    by_name = {inst.name: inst for inst in layout.instances}
    distances = []
    for inst in layout.instances:
        if inst.master != LATCH:
            continue
        inverter = by_name.get(f"{inst.name}_db")
        if inverter is None:
            problems.append(f"latch {inst.name} has no inverter {inst.name}_db")
            continue
        distances.append((_gap(inst, inverter) / layout.dbu, inst.name))

    counts = defaultdict(int)
    for inst in layout.instances:
        counts[inst.master] += 1
    core_um2 = (x_top - x_core) * (y_top - y_core) / layout.dbu ** 2
    cells_um2 = sum((i.x1 - i.x0) * (i.y1 - i.y0) for i in layout.instances
                    if i.master != FILL) / layout.dbu ** 2
    figures = {"instances": len(layout.instances), "cells": dict(sorted(counts.items())),
               "core_um2": core_um2, "cells_um2": cells_um2,
               "utilisation": cells_um2 / core_um2 if core_um2 else None,
               "tap_reach_um": farthest,
               "db_inverter_gap_um": max(distances)[0] if distances else None,
               "db_inverter_farthest": max(distances)[1] if distances else None}
    return problems, figures


def _gap(first, second):
    """Empty space between two boxes along x plus along y."""
    dx = max(0, max(first.x0, second.x0) - min(first.x1, second.x1))
    dy = max(0, max(first.y0, second.y0) - min(first.y1, second.y1))
    return dx + dy
