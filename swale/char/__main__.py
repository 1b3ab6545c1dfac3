"""make lib: python -m swale.char --corner NAME [--corner NAME ...] --out FILE [--min-out FILE]
CELL ...

With several corners FILE holds {corner}. The latch's CLK max_transition is the least over the
corners given, so all of them are characterised in one run. --min-out also writes each corner's
Liberty of least delays over the side-input states, for minimum paths.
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
from swale.char.jobs import JOINED, JobError, job_list, joined_job_list, ports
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


def characterise(cells, corner, netlist_dir, lef_dir, work, jobs=None, least_delays=False):
    """Liberty entries of the cells at one corner, with the latch's entry left as None. With
    least_delays the entries of least delays follow, else None."""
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
        if least_delays:
            all_jobs += joined_job_list(cell, corner)

    folder = Path(work) / corner.name
    results = pool.run_all(all_jobs, netlists, folder, jobs)

    entries, fastest, joined = [], [], []
    for cell in cells:
        area = read_area(Path(lef_dir) / f"{cell}.lef")
        if cell in NO_LOGIC:
            entries.append((NO_LOGIC[cell], cell, area))
            fastest.append(entries[-1])
        elif cell == latch.CELL:
            entries.append(("latch", None, area))
            fastest.append(entries[-1])
        else:
            cell_jobs = [job for job in all_jobs if job.key.split("/", 1)[0] == cell]
            slowest = model.build(cell, cell_jobs, results, folder)
            entries.append(("logic", slowest, area))
            if least_delays:
                fastest.append(("logic", model.build_least(cell, cell_jobs, results, folder,
                                                           slowest), area))
                if cell in JOINED:
                    joined += [(cell, *row) for row in model.joined_tables(
                        cell, cell_jobs, results, folder)]
    if not least_delays:
        return entries, None, len(all_jobs), None
    return entries, fastest, len(all_jobs), joined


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


def libraries(cells, corners, netlist_dir, lef_dir, work, windows=None, least_delays=False):
    """{corner name: Liberty text}, the same for the Liberty of least delays with least_delays
    (else None), and the count of ngspice runs. windows names the bench's figures of the
    block's arrangement, {corner} standing for the corner."""
    if latch.CELL in cells and windows is None:
        raise CharError(f"{latch.CELL} needs the bench's window of the block's arrangement "
                        "(--window)")
    if latch.CELL in cells and arrangement.INVERTER not in cells:
        raise CharError(f"{latch.CELL} is held to the block's window with "
                        f"{arrangement.INVERTER}'s delay, so {arrangement.INVERTER} must be "
                        "characterised with it")
    slots = pool.workers()
    found, fastest, joined, count = {}, {}, {}, 0
    for corner in corners:
        found[corner.name], fastest[corner.name], jobs, joined[corner.name] = characterise(
            cells, corner, netlist_dir, lef_dir, work, slots, least_delays)
        count += jobs
    if latch.CELL in cells:
        models = characterise_latch(corners, netlist_dir, work, slots)
        least = latch.least([model_.max_clock_slew for model_ in models])
        # the latch has no side inputs, so both Liberties take the same entry
        for corner, model_ in zip(corners, models):
            count += model_.runs
            for entries in (found, fastest):
                if entries[corner.name] is None:
                    continue
                entries[corner.name] = [("latch", (model_, least), area) if kind == "latch"
                                        else (kind, item, area)
                                        for kind, item, area in entries[corner.name]]

    def render():
        return {corner.name: liberty.render(corner, f"swale_hv_{corner.name}", found[corner.name])
                for corner in corners}

    texts = render()
    if latch.CELL in cells:
        block_window(models, corners, texts, windows)
        texts = render()
        for model_ in models:
            print(summary(model_))
    least_texts = joined_texts = None
    if least_delays:
        least_texts = {corner.name: liberty.render(corner, f"swale_hv_{corner.name}_min",
                                                   fastest[corner.name], least=True)
                       for corner in corners}
        joined_texts = {corner.name: liberty.joined(corner.name, joined[corner.name])
                        for corner in corners}
    return texts, least_texts, count, joined_texts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.char")
    parser.add_argument("--corner", required=True, action="append")
    parser.add_argument("--out", required=True)
    parser.add_argument("--min-out", help="the Liberty of least delays, {corner} standing for "
                        "the corner")
    parser.add_argument("--joined-out", help="the delays of joined pins switching together, "
                        "{corner} standing for the corner; needs --min-out")
    parser.add_argument("--limits", default="signoff/swale.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--window", help="the latch bench's figures in the block's arrangement, "
                        "{corner} standing for the corner")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    patterns = {"--out": args.out}
    if args.min_out is not None:
        patterns["--min-out"] = args.min_out
    if args.joined_out is not None:
        if args.min_out is None:
            print("error: make lib stopped: --joined-out needs --min-out", file=sys.stderr)
            return 1
        patterns["--joined-out"] = args.joined_out
    for option, pattern in patterns.items():
        if len(args.corner) > 1 and "{corner}" not in pattern:
            print(f"error: make lib stopped: {option} must hold {{corner}} with several corners",
                  file=sys.stderr)
            return 1
    outs = {name: Path(args.out.replace("{corner}", name)) for name in args.corner}
    least_outs = {}
    if args.min_out is not None:
        least_outs = {name: Path(args.min_out.replace("{corner}", name)) for name in args.corner}
        main_files = {out.resolve() for out in outs.values()}
        if any(out.resolve() in main_files for out in least_outs.values()):
            print("error: make lib stopped: --min-out names the same file as --out",
                  file=sys.stderr)
            return 1

    joined_outs = {}
    if args.joined_out is not None:
        joined_outs = {name: Path(args.joined_out.replace("{corner}", name))
                       for name in args.corner}

    # a failed run must leave no Liberty that a later step could take for a good one
    for out in [*outs.values(), *least_outs.values(), *joined_outs.values()]:
        out.unlink(missing_ok=True)
    start = time.monotonic()
    try:
        corners = [read_corner(args.limits, name) for name in args.corner]
        texts, least_texts, count, joined_texts = libraries(
            args.cells, corners, args.netlists, args.lef_dir, args.work, args.window,
            bool(least_outs))
    except (CharError, CornerError, SimulationError, model.MeasureError, latch.LatchError,
            JobError, ValueError) as err:
        print(f"error: make lib stopped: {err}", file=sys.stderr)
        return 1
    written = [(out, texts[name]) for name, out in outs.items()]
    written += [(out, least_texts[name]) for name, out in least_outs.items()]
    written += [(out, joined_texts[name]) for name, out in joined_outs.items()]
    for out, text in written:
        out.parent.mkdir(parents=True, exist_ok=True)
        partial = out.with_suffix(".partial")
        partial.write_text(text)
        partial.replace(out)
    print(f"{', '.join(str(out) for out, _ in written)}: {len(args.cells)} cells, "
          f"{count} ngspice runs, {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
