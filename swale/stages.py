"""Wall time of each stage of make test, against the stage budgets of the plan."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

# seconds on the 8-core CI machine (SWALE architecture, Budgets)
BUDGETS = {
    "unit": 60,
    "build": 180,
    "lib": 900,
    "block": 600,
    "signoff": 1200,
}
CI_BUDGET = 3600


class StageLogError(ValueError):
    pass


def run(log, name, command):
    if name not in BUDGETS:
        raise StageLogError(f"stage {name!r} has no budget")
    start = time.monotonic()
    status = subprocess.call(command)
    seconds = time.monotonic() - start
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("a") as handle:
        handle.write(f"{name}\t{seconds:.1f}\t{status}\n")
    print(f"stage {name}: {seconds:.1f} s of {BUDGETS[name]} s, exit {status}", flush=True)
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
            name, seconds, status = fields
            seconds, status = float(seconds), int(status)
        except ValueError:
            raise StageLogError(f"{log}:{number}: line not understood: {line!r}") from None
        if name not in BUDGETS:
            raise StageLogError(f"{log}:{number}: stage {name!r} has no budget")
        stages.append((name, seconds, status))
    if not stages:
        raise StageLogError(f"{log} holds no stage")
    return stages


def report(stages):
    """Table lines and the names of stages over budget."""
    lines = [f"{'stage':<10} {'seconds':>8} {'budget':>8}  exit"]
    over = []
    for name, seconds, status in stages:
        mark = ""
        if seconds > BUDGETS[name]:
            over.append(name)
            mark = "  over budget"
        lines.append(f"{name:<10} {seconds:8.1f} {BUDGETS[name]:8d}  {status:4d}{mark}")
    total = sum(seconds for _, seconds, _ in stages)
    lines.append(f"{'total':<10} {total:8.1f} {CI_BUDGET:8d}")
    if total > CI_BUDGET:
        over.append("total")
    return lines, over


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swale.stages")
    parser.add_argument("--log", type=Path, default=Path("build/stages.tsv"))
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
            return run(args.log, args.name, command)
        lines, over = report(read(args.log))
    except StageLogError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if over:
        print(f"error: over budget: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
