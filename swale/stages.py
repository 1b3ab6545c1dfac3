"""Wall time and ngspice deck count of each stage of make test, beside the plan's budgets."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

# seconds on the 8-core CI machine (SWALE architecture, Budgets); reported, never a gate,
# because machines differ by a factor of about 1.7
BUDGETS = {
    "unit": 60,
    "build": 180,
    "lib": 900,
    "block": 600,
    "signoff": 1200,
}
CI_BUDGET = 3600

DECK_SUFFIXES = (".sp", ".cir", ".spice")
# an analysis card or control-block command; a netlist alone has none
_ANALYSIS = re.compile(r"^\s*\.?(tran|ac|dc|op|noise|pz|sens)\b", re.I | re.M)


class StageLogError(ValueError):
    pass


def _deck_files(root):
    root = Path(root)
    if not root.is_dir():
        return
    for path in root.rglob("*"):
        if path.suffix in DECK_SUFFIXES and not path.is_symlink() and path.is_file():
            yield path


def snapshot(root):
    """Modification times of the deck-like files under root, before a stage."""
    try:
        return {path: path.stat().st_mtime_ns for path in _deck_files(root)}
    except OSError as err:
        raise StageLogError(f"cannot read {err.filename}: {err.strerror}") from None


def decks(root, before):
    """ngspice decks under root that are new or rewritten since the snapshot `before`."""
    count = 0
    for path in _deck_files(root):
        try:
            if before.get(path) == path.stat().st_mtime_ns:
                continue
            text = path.read_text(errors="replace")
        except OSError as err:
            raise StageLogError(f"cannot read {path}: {err.strerror}") from None
        if _ANALYSIS.search(text):
            count += 1
    return count


def run(log, name, command, root=Path("build")):
    if name not in BUDGETS:
        raise StageLogError(f"stage {name!r} has no budget")

    before = snapshot(root)
    start = time.monotonic()
    status = subprocess.call(command)
    seconds = time.monotonic() - start
    count = decks(root, before)

    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("a") as handle:
        handle.write(f"{name}\t{seconds:.1f}\t{status}\t{count}\n")
    print(f"stage {name}: {seconds:.1f} s (plan {BUDGETS[name]} s), {count} ngspice decks, "
          f"exit {status}", flush=True)
    return status


def read(log):
    try:
        text = log.read_text()
    except OSError as err:
        raise StageLogError(f"cannot read the stage log {log}: {err.strerror}") from err
    stages = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("\t")
        try:
            name, seconds, status, count = fields
            seconds, status, count = float(seconds), int(status), int(count)
        except ValueError:
            raise StageLogError(f"{log}:{number}: line not understood: {line!r}") from None
        if name not in BUDGETS:
            raise StageLogError(f"{log}:{number}: stage {name!r} has no budget")
        if seconds < 0 or count < 0:
            raise StageLogError(f"{log}:{number}: negative figure in {line!r}")
        stages.append((name, seconds, status, count))
    if not stages:
        raise StageLogError(f"{log} holds no stage")
    return stages


def report(stages):
    """Table lines, and the stages that ran longer than the plan's figure."""
    lines = [f"{'stage':<10} {'seconds':>8} {'plan':>8} {'decks':>7}  exit"]
    longer = []
    for name, seconds, status, count in stages:
        mark = ""
        if seconds > BUDGETS[name]:
            longer.append(name)
            mark = "  longer than planned"
        lines.append(f"{name:<10} {seconds:8.1f} {BUDGETS[name]:8d} {count:7d}  {status:4d}{mark}")
    total = sum(seconds for _, seconds, _, _ in stages)
    count = sum(count for _, _, _, count in stages)
    lines.append(f"{'total':<10} {total:8.1f} {CI_BUDGET:8d} {count:7d}")
    if total > CI_BUDGET:
        longer.append("total")
    return lines, longer


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.stages")
    parser.add_argument("--log", type=Path, default=Path("build/stages.tsv"))
    parser.add_argument("--root", type=Path, default=Path("build"),
                        help="where the stages write their ngspice decks")
    sub = parser.add_subparsers(dest="action", required=True)
    run_parser = sub.add_parser("run")
    run_parser.add_argument("name")
    run_parser.add_argument("command", nargs=argparse.REMAINDER)
    sub.add_parser("report")
    args = parser.parse_args(argv)

    try:
        if args.action == "run":
            command = args.command[1:] if args.command[:1] == ["--"] else args.command
            if not command:
                parser.error("run needs a command")
            return run(args.log, args.name, command, args.root)
        lines, longer = report(read(args.log))
    except StageLogError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if longer:
        print(f"note: longer than the plan's figure, reported only: {', '.join(longer)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
