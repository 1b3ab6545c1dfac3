"""A block design's own folder: its OpenROAD-flow-scripts config.mk names the top, the RTL, the
SDC, the clock port and the asynchronous endpoints."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

CONFIG = "config.mk"
KEYS = ("DESIGN_NAME", "VERILOG_FILES", "SDC_FILE", "SWALE_CLOCK_PORT", "SWALE_ASYNCHRONOUS")
# origins of a variable that the config.mk itself set
SET_BY_FILE = ("file", "override")
ORIGINS = ("undefined", "default", "environment override", "environment", "file",
           "command line", "override", "automatic")
TIMEOUT_S = 60


class DesignError(ValueError):
    pass


@dataclass
class Design:
    name: str
    top: str
    rtl: list
    sdc: Path
    clock: str
    asynchronous: list


def evaluate(config, keys=KEYS):
    """The values of keys as GNU make reads the config.mk, with DESIGN_CONFIG set as the flow
    sets it; an environment of PATH alone keeps a caller's variables out."""
    config = Path(config).resolve()
    if not config.is_file():
        raise DesignError(f"missing {config}")
    printer = ("swale-print: ; $(foreach v," + " ".join(keys)
               + ",$(info swale $(v) $(origin $(v)) $($(v))))")
    env = {"PATH": os.environ.get("PATH", "/usr/bin:/bin")}
    try:
        result = subprocess.run(["make", "-s", "-r", "-R", "--no-print-directory", "-f",
                                 str(config), f"DESIGN_CONFIG={config}", "--eval", printer,
                                 "swale-print"], cwd=config.parent, env=env, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise DesignError("make is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DesignError(f"make ran past {TIMEOUT_S} s reading {config}") from None
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise DesignError(f"make cannot read {config}: " + " | ".join(tail))
    values = {}
    for line in result.stdout.splitlines():
        found = re.match(r"swale (\w+) (" + "|".join(ORIGINS) + r")(?: (.*))?$", line)
        if found is None or found.group(1) not in keys:
            raise DesignError(f"{config}: unread line {line!r}")
        key, origin, value = found.groups()
        if origin in SET_BY_FILE:
            values[key] = (value or "").strip()
    return values


def read(folder):
    folder = Path(folder)
    config = folder / CONFIG
    values = evaluate(config)
    for key in KEYS:
        if key not in values:
            raise DesignError(f"{config} sets no {key}")

    top = values["DESIGN_NAME"]
    clock = values["SWALE_CLOCK_PORT"]
    for key, value in (("DESIGN_NAME", top), ("SWALE_CLOCK_PORT", clock)):
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", value):
            raise DesignError(f"{config}: {key} {value!r} is not one plain name")
    rtl = [Path(p) for p in values["VERILOG_FILES"].split()]
    if not rtl:
        raise DesignError(f"{config}: VERILOG_FILES names no file")
    sdc = Path(values["SDC_FILE"])
    for path in rtl + [sdc]:
        if not path.is_file():
            raise DesignError(f"{config}: missing {path}")
    return Design(folder.name, top, rtl, sdc, clock,
                  values["SWALE_ASYNCHRONOUS"].split())
