"""OpenSTA on the block at one corner, and the reading of its tagged lines."""

import fnmatch
import json
import math
import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "flow" / "scripts" / "sta.tcl"
TIMEOUT_S = 900


class StaError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    liberty: Path
    min_liberty: Path
    derate: float = 1.0
    joined: list = field(default_factory=list)    # hvaoi21_x1 used as NOR2, for the delay calculation
    joined_sdf: Path = None                       # increments of those arcs on maximum paths


@dataclass
class Timing:
    corner: str
    derate: float
    parasitics: str
    setup: dict = field(default_factory=dict)      # endpoint -> ns
    hold: dict = field(default_factory=dict)
    clock_slew: dict = field(default_factory=dict)
    setup_problems: list = field(default_factory=list)
    limit_lines: list = field(default_factory=list)
    arc: tuple = None           # (pin, rise ns, fall ns) of one latch's CLK->Q, underated
    arc_path_ns: float = None   # that CLK->Q as a timed path gives it
    joined: tuple = None        # (increments read, greatest ns) from the NOR2 SDF
    dcalc: dict = field(default_factory=dict)   # (instance, pin) -> report_dcalc text
    joined_arcs: dict = field(default_factory=dict)  # (instance, pin) -> (max rise, max fall, min rise, min fall) ns

    def worst(self, kind):
        slacks = {e: s for e, s in getattr(self, kind).items() if math.isfinite(s)}
        if not slacks:
            raise StaError(f"{self.corner}: no {kind} slack was reported")
        endpoint = min(slacks, key=lambda e: (slacks[e], e))
        return endpoint, slacks[endpoint]

    def unconstrained(self):
        return sorted(e for e in self.setup
                      if not math.isfinite(self.setup[e]) or not math.isfinite(self.hold[e]))


def check_unconstrained(timing, asynchronous):
    """Only the first flops of the synchronisers may go untimed, and each of them must."""
    untimed = timing.unconstrained()
    allowed = [e for e in untimed if any(fnmatch.fnmatchcase(e, p) for p in asynchronous)]
    strays = sorted(set(untimed) - set(allowed))
    if strays:
        raise StaError(f"{timing.corner}: unconstrained endpoints {', '.join(strays[:8])}")
    for pattern in asynchronous:
        matched = [e for e in timing.setup if fnmatch.fnmatchcase(e, pattern)]
        if not matched:
            raise StaError(f"{timing.corner}: no endpoint matches the asynchronous {pattern}")
        timed = sorted(set(matched) - set(untimed))
        if timed:
            raise StaError(f"{timing.corner}: asynchronous endpoint {timed[0]} is timed")


def _slack(text, line):
    try:
        value = float(text)
    except ValueError:
        raise StaError(f"unparsed slack {text!r} in: {line}") from None
    if math.isnan(value):
        raise StaError(f"slack is not a number in: {line}")
    return value


def parse(text, corner):
    """Tagged lines of flow/scripts/sta.tcl; anything missing or garbled stops the reading."""
    timing = None
    derate = None
    parasitics = None
    section = None
    ended = False
    setup, hold, slews, problems, limits = {}, {}, {}, [], []
    arc = None
    joined = None
    dcalc = {}
    joined_arcs = {}
    for line in text.splitlines():
        words = line.split()
        if section == "check_setup":
            if line == "swale check_setup end":
                section = None
            elif line.strip():
                problems.append(line.strip())
            continue
        if isinstance(section, tuple):
            if line == "swale dcalc_end":
                dcalc[section[1:]] = "\n".join(collected)
                section = None
            else:
                collected.append(line)
            continue
        if section == "limits":
            if line == "swale limits end":
                section = None
            elif line.strip():
                limits.append(line.rstrip())
            continue
        if not words or words[0] != "swale":
            if line.startswith("Error") or line.startswith("error"):
                raise StaError(f"OpenSTA: {line}")
            continue
        tag = words[1] if len(words) > 1 else ""
        if tag == "parasitics" and len(words) == 3:
            parasitics = words[2]
        elif tag == "derate" and len(words) == 6:
            derate = _slack(words[5], line)
        elif tag == "check_setup" and words[2:] == ["begin"]:
            section = "check_setup"
        elif tag == "limits" and words[2:] == ["begin"]:
            section = "limits"
        elif tag == "endpoint" and len(words) == 5:
            if words[2] in setup:
                raise StaError(f"endpoint {words[2]} reported twice")
            setup[words[2]] = _slack(words[3], line)
            hold[words[2]] = _slack(words[4], line)
        elif tag == "joined" and len(words) == 4:
            try:
                joined = (int(words[2]), _slack(words[3], line))
            except ValueError:
                raise StaError(f"unparsed line: {line}") from None
        elif tag == "joined_arc" and len(words) == 8:
            if (words[2], words[3]) in joined_arcs:
                raise StaError(f"joined arc {words[2]}/{words[3]} reported twice")
            joined_arcs[(words[2], words[3])] = tuple(_slack(w, line) for w in words[4:])
        elif tag == "dcalc_begin" and len(words) == 4:
            section = ("dcalc", words[2], words[3])
            collected = []
        elif tag == "arc" and len(words) == 5:
            arc = (words[2], _slack(words[3], line), _slack(words[4], line))
        elif tag == "clock_slew" and len(words) == 4:
            slews[words[2]] = _slack(words[3], line)
        elif tag == "end" and len(words) == 2:
            ended = True
        else:
            raise StaError(f"unparsed line: {line}")
    if section:
        raise StaError(f"section {section} has no end")
    if not ended:
        raise StaError("OpenSTA stopped before the end of the script")
    if derate is None or parasitics is None:
        raise StaError("no derate or parasitics line")
    if not setup:
        raise StaError("no endpoint was reported")
    if not slews:
        raise StaError("no latch clock pin was reported")
    if arc is None:
        raise StaError("no latch arc was reported")
    if joined is None:
        raise StaError("no joined line was reported")
    return Timing(corner, derate, parasitics, setup, hold, slews, problems, limits, arc,
                  joined=joined, dcalc=dcalc, joined_arcs=joined_arcs)


def path_delay(report, pin):
    """CLK->Q of the latch that starts the first path of a JSON timing report."""
    try:
        check = json.loads(report)["checks"][0]
        clock = check["source_clock_path"][-1]["arrival"]
        start = check["source_path"][0]
    except (ValueError, KeyError, IndexError, TypeError) as err:
        raise StaError(f"unreadable path report: {err}") from None
    if start.get("pin") != pin:
        raise StaError(f"the path report starts at {start.get('pin')}, not {pin}")
    return (start["arrival"] - clock) * 1e9


def derate_read_back(timing):
    """The derate that the timed path shows: its CLK->Q over the nearer of the arc's rise and
    fall delays."""
    _, rise, fall = timing.arc
    if timing.arc_path_ns is None:
        raise StaError("no timed path through the latch arc")
    ratios = [timing.arc_path_ns / d for d in (rise, fall) if d > 0]
    if not ratios:
        raise StaError("the latch arc has no positive delay")
    return min(ratios, key=lambda r: abs(r - timing.derate))


def run(corner, netlist, top, sdc, folder, spef=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for what, path in (("Liberty", corner.liberty), ("minimum-path Liberty", corner.min_liberty),
                       ("netlist", netlist), ("SDC", sdc)) + ((("SPEF", spef),) if spef else ()):
        if not Path(path).is_file():
            raise StaError(f"missing {what} {path}")
    names = ""
    if corner.joined:
        names = folder / "joined_instances.txt"
        names.write_text("\n".join(corner.joined) + "\n")
    env = dict(os.environ, SWALE_STA_JOINED=str(names),
               SWALE_STA_JOINED_SDF=str(corner.joined_sdf or ""),
               SWALE_STA_LIB=str(corner.liberty),
               SWALE_STA_MIN_LIB=str(corner.min_liberty), SWALE_STA_NETLIST=str(netlist),
               SWALE_STA_TOP=top, SWALE_STA_SDC=str(sdc), SWALE_STA_SPEF=str(spef or ""),
               SWALE_STA_DERATE=repr(corner.derate), SWALE_STA_REPORTS=str(folder))
    log = folder / "sta.log"
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=env,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise StaError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA ran past {TIMEOUT_S} s at {corner.name}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StaError(f"OpenSTA exit {result.returncode} at {corner.name}; see {log}")
    warnings = [line for line in (result.stdout + result.stderr).splitlines()
                if line.startswith("Warning")]
    if warnings:
        raise StaError(f"OpenSTA at {corner.name} warned ({len(warnings)}); see {log}: "
                       + warnings[0])
    try:
        timing = parse(result.stdout, corner.name)
        probe = folder / "derate_probe.json"
        if not probe.is_file():
            raise StaError(f"no {probe.name}")
        timing.arc_path_ns = path_delay(probe.read_text(), timing.arc[0])
    except StaError as err:
        raise StaError(f"{log}: {err}") from None
    return timing
