"""make lib: python -m swale.char --corner NAME [--corner NAME ...] --out FILE CELL ...

With several corners FILE holds {corner}. The latch's CLK max_transition is the least over the
corners given, so all of them are characterised in one run.
"""

import argparse
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from swale.char import arrangement, latch, liberty, model, pool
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
    """Liberty entries of the cells at one corner; the latch's entry is left as None."""
    netlists = {}
    all_jobs = []
    for cell in cells:
        if cell in NO_LOGIC or cell == latch.CELL:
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
        elif cell == latch.CELL:
            entries.append(("latch", None, area))
        else:
            cell_jobs = [job for job in all_jobs if job.key.split("/", 1)[0] == cell]
            entries.append(("logic", model.build(cell, cell_jobs, results, folder), area))
    return entries, len(all_jobs)


def characterise_latch(corners, netlist_dir, work, slots):
    """LatchModel of every corner, the corners side by side on one pool of ngspice slots."""
    netlist = Path(netlist_dir) / f"{latch.CELL}.spice"
    try:
        pool.check_ports(netlist, latch.CELL, latch.PORTS)
    except pool.NetlistError as err:
        raise CharError(str(err)) from None
    driver = Path(netlist_dir) / "hvinv_x1.spice"
    try:
        pool.check_ports(driver, "hvinv_x1", ports("hvinv_x1"))
    except pool.NetlistError as err:
        raise CharError(f"the latch's drivers: {err}") from None
    semaphore = threading.Semaphore(slots)
    runners = [latch.Runner(corner, netlist, Path(work) / corner.name / latch.CELL, semaphore,
                            driver) for corner in corners]
    with ThreadPoolExecutor(max_workers=len(runners)) as executor:
        return list(executor.map(latch.characterise, runners))


def summary(model_):
    """One line of the latch's main figures at a corner, ps."""
    i = len(latch.CONSTRAINT_CLOCK_NS) // 2
    j = len(latch.CONSTRAINT_DATA_NS) // 2
    parts = [f"{model_.corner.name}: {latch.CELL}"]
    for kind in ("setup", "hold"):
        for sense in ("rise", "fall"):
            parts.append(f"{kind} {sense} {model_.constraint[(kind, sense)][i][j] * 1e3:.1f}")
    parts += [f"CLK max_transition {model_.max_clock_slew * 1e3:.1f}",
              f"least high {model_.width['high'] * 1e3:.1f}",
              f"least low {model_.width['low'] * 1e3:.1f}"]
    parts += [f"{kind} of {sense} data raised {amount * 1e3:.1f} for the block"
              for (kind, sense), amount in sorted(model_.raised.items())]
    return ", ".join(parts) + f" (constraints at CLK {latch.CONSTRAINT_CLOCK_NS[i]:g} ns, " \
        f"data {latch.CONSTRAINT_DATA_NS[j]:g} ns)"


# the Liberty's six digits round every entry, so a raised table is given this much more
RAISE_MARGIN_PS = 0.1


def block_window(models, corners, texts, windows):
    """Raise the latch models' constraints, in place, where the per-pin checks of the texts,
    with DB made from D by an hvinv_x1, enforce less than the bench's window in that
    arrangement."""
    for corner, model_ in zip(corners, models):
        path = windows.replace("{corner}", corner.name)
        try:
            figures = arrangement.read_figures(path)
            rows, _ = arrangement.check(liberty.parse(texts[corner.name]), figures, corner.name)
        except (OSError, arrangement.ArrangementError) as err:
            raise CharError(f"the block's window at {corner.name}: {err}") from None
        for row in rows:
            for kind, margin in (("setup", row.setup_margin), ("hold", row.hold_margin)):
                if margin < 0:
                    latch.raise_constraint(model_, kind, row.sense,
                                           (RAISE_MARGIN_PS - margin) * 1e-3)


def libraries(cells, corners, netlist_dir, lef_dir, work, windows=None):
    """{corner name: Liberty text} and the count of ngspice runs. windows names the bench's
    figures of the block's arrangement, {corner} standing for the corner."""
    if latch.CELL in cells and windows is None:
        raise CharError(f"{latch.CELL} needs the bench's window of the block's arrangement "
                        "(--window)")
    if latch.CELL in cells and arrangement.INVERTER not in cells:
        raise CharError(f"{latch.CELL} is held to the block's window with "
                        f"{arrangement.INVERTER}'s delay, so {arrangement.INVERTER} must be "
                        "characterised with it")
    slots = pool.workers()
    found, count = {}, 0
    for corner in corners:
        found[corner.name], jobs = characterise(cells, corner, netlist_dir, lef_dir, work, slots)
        count += jobs
    if latch.CELL in cells:
        models = characterise_latch(corners, netlist_dir, work, slots)
        least = latch.least([model_.max_clock_slew for model_ in models])
        for corner, model_ in zip(corners, models):
            count += model_.runs
            found[corner.name] = [("latch", (model_, least), area) if kind == "latch"
                                  else (kind, item, area)
                                  for kind, item, area in found[corner.name]]

    def render():
        return {corner.name: liberty.render(corner, f"swale_hv_{corner.name}", found[corner.name])
                for corner in corners}

    texts = render()
    if latch.CELL in cells:
        block_window(models, corners, texts, windows)
        texts = render()
        for model_ in models:
            print(summary(model_))
    return texts, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.char")
    parser.add_argument("--corner", required=True, action="append")
    parser.add_argument("--out", required=True)
    parser.add_argument("--limits", default="signoff/swale.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--window", help="the latch bench's figures in the block's arrangement, "
                        "{corner} standing for the corner")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    if len(args.corner) > 1 and "{corner}" not in args.out:
        print("error: make lib stopped: --out must hold {corner} with several corners",
              file=sys.stderr)
        return 1
    outs = {name: Path(args.out.replace("{corner}", name)) for name in args.corner}

    # a failed run must leave no Liberty that a later step could take for a good one
    for out in outs.values():
        out.unlink(missing_ok=True)
    start = time.monotonic()
    try:
        corners = [read_corner(args.limits, name) for name in args.corner]
        texts, count = libraries(args.cells, corners, args.netlists, args.lef_dir, args.work,
                                 args.window)
    except (CharError, CornerError, SimulationError, model.MeasureError, latch.LatchError,
            ValueError) as err:
        print(f"error: make lib stopped: {err}", file=sys.stderr)
        return 1
    for name, out in outs.items():
        out.parent.mkdir(parents=True, exist_ok=True)
        partial = out.with_suffix(".partial")
        partial.write_text(texts[name])
        partial.replace(out)
    print(f"{', '.join(str(out) for out in outs.values())}: {len(args.cells)} cells, "
          f"{count} ngspice runs, {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
