"""make lib: python -m swale.char --corner NAME --out FILE CELL ..."""

import argparse
import re
import sys
import time
from pathlib import Path

from swale.char import liberty, model, pool
from swale.char.corner import CornerError, read_corner
from swale.char.jobs import job_list, ports
from swale.char.spice import SimulationError
from swale.functions import FUNCTIONS, NO_LOGIC

_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


class CharError(RuntimeError):
    pass


def read_area(lef):
    try:
        match = _SIZE.search(Path(lef).read_text())
    except OSError as err:
        raise CharError(f"cannot read {lef}: {err.strerror}") from None
    if not match:
        raise CharError(f"{lef} has no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def characterise(cells, corner, netlist_dir, lef_dir, work, jobs=None):
    """Liberty text of the cells at one corner."""
    netlists = {}
    all_jobs = []
    for cell in cells:
        if cell in NO_LOGIC:
            continue
        if cell not in FUNCTIONS:
            raise CharError(f"{cell} has no logic function to characterise")
        netlist = Path(netlist_dir) / f"{cell}.spice"
        try:
            pool.check_ports(netlist, cell, ports(cell))
        except pool.NetlistError as err:
            raise CharError(str(err)) from None
        netlists[cell] = netlist
        all_jobs += job_list(cell, corner)

    folder = Path(work) / corner.name
    results = pool.run_all(all_jobs, netlists, folder, jobs)

    entries = []
    for cell in cells:
        area = read_area(Path(lef_dir) / f"{cell}.lef")
        if cell in NO_LOGIC:
            entries.append((NO_LOGIC[cell], cell, area))
            continue
        cell_jobs = [job for job in all_jobs if job.key.split("/", 1)[0] == cell]
        entries.append(("logic", model.build(cell, cell_jobs, results, folder), area))
    return liberty.render(corner, f"swale_hv_{corner.name}", entries), len(all_jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.char")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--limits", default="signoff/swale.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    # a failed run must leave no Liberty that a later step could take for a good one
    args.out.unlink(missing_ok=True)
    start = time.monotonic()
    try:
        corner = read_corner(args.limits, args.corner)
        text, count = characterise(args.cells, corner, args.netlists, args.lef_dir, args.work)
    except (CharError, CornerError, SimulationError, model.MeasureError, ValueError) as err:
        print(f"error: make lib stopped: {err}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    partial = args.out.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(args.out)
    print(f"{args.out}: {len(args.cells)} cells, {count} ngspice jobs, "
          f"{time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
