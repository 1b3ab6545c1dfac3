"""python -m swale.char --corner NAME [--corner NAME ...] --out FILE [--min-out FILE] CELL ...

With several corners FILE holds {corner}. --min-out also writes each corner's Liberty of least
delays over the side-input states, for minimum paths. make lib runs the latch's own
characteriser on top of these functions (python -m swale.dptpl lib).
"""

import argparse
import re
import sys
import time
from pathlib import Path

from swale.char import liberty, model, pool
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
    """Liberty entries of the cells at one corner. With least_delays the entries of least
    delays follow, else None."""
    netlists = {}
    all_jobs = []
    # every cell is refused or accepted before any netlist is read
    for cell in cells:
        if cell not in NO_LOGIC and cell not in FUNCTIONS:
            raise CharError(f"{cell} has no logic function to characterise")
    for cell in cells:
        if cell in NO_LOGIC:
            continue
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


def characterise_corners(cells, corners, netlist_dir, lef_dir, work, jobs=None,
                         least_delays=False):
    """Liberty entries of the cells by corner name, the same for the Liberty of least delays
    and the joined pins' delays with least_delays (else None), and the count of ngspice runs."""
    found, fastest, joined, count = {}, {}, {}, 0
    for corner in corners:
        found[corner.name], fastest[corner.name], runs, joined[corner.name] = characterise(
            cells, corner, netlist_dir, lef_dir, work, jobs, least_delays)
        count += runs
    if not least_delays:
        return found, None, None, count
    return found, fastest, joined, count


def render_all(corners, found, fastest, joined, count, templates=()):
    """What run() writes: {corner name: Liberty text}, the same for the Liberty of least delays
    and for the joined delays (None without fastest), and the count of ngspice runs."""
    texts = {corner.name: liberty.render(corner, f"swale_hv_{corner.name}", found[corner.name],
                                         templates=templates)
             for corner in corners}
    if fastest is None:
        return texts, None, count, None
    least_texts = {corner.name: liberty.render(corner, f"swale_hv_{corner.name}_min",
                                               fastest[corner.name], least=True,
                                               templates=templates)
                   for corner in corners}
    joined_texts = {corner.name: liberty.joined(corner.name, joined[corner.name])
                    for corner in corners}
    return texts, least_texts, count, joined_texts


def libraries(cells, corners, netlist_dir, lef_dir, work, least_delays=False):
    """{corner name: Liberty text}, the same for the Liberty of least delays and the joined
    delays with least_delays (else None), and the count of ngspice runs."""
    found, fastest, joined, count = characterise_corners(
        cells, corners, netlist_dir, lef_dir, work, pool.workers(), least_delays)
    return render_all(corners, found, fastest, joined, count)


def add_arguments(parser):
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
    parser.add_argument("cells", nargs="+")


def run(args, build):
    """Check the output names, then write what build(corners, least_delays) gives, as
    libraries() gives it; 1 on any refusal or failure."""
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
        texts, least_texts, count, joined_texts = build(corners, bool(least_outs))
    except (CharError, CornerError, SimulationError, model.MeasureError, JobError,
            ValueError) as err:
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.char")
    add_arguments(parser)
    args = parser.parse_args(argv)
    return run(args, lambda corners, least_delays: libraries(
        args.cells, corners, args.netlists, args.lef_dir, args.work, least_delays))


if __name__ == "__main__":
    sys.exit(main())
