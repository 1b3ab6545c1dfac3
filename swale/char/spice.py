"""ngspice decks of the characteriser, their runs and their printed figures."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

MODEL_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
OSDI = ("psp103.osdi", "psp103_nqs.osdi")

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
_ERROR = re.compile(r"\berror\b|\bfailed!|timestep too small|singular matrix|aborted",
                    re.IGNORECASE)


class SimulationError(RuntimeError):
    """A deck that ngspice could not run or whose figures are missing; names the deck."""

    def __init__(self, deck, cause):
        self.deck = Path(deck)
        super().__init__(f"{deck}: {cause}")


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not root.is_dir():
        raise SimulationError(root, "the kit ihp-sg13g2 is not installed here")
    return root


def spiceinit(root):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {root / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def header(title, corner, netlist, root):
    section = MODEL_SECTIONS.get(corner.process)
    if section is None:
        raise ValueError(f"corner {corner.name}: no hv model section for process {corner.process!r}")
    models = root / "libs.tech/ngspice/models/cornerMOShv.lib"
    return [
        f"* {title}",
        f".lib {models} {section}",
        f".temp {corner.temp:g}",
        f".include {Path(netlist).resolve()}",
    ]


def find_ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice", "ngspice is not on PATH")
    return path


def run(deck_text, folder, names, ngspice="ngspice", root=None):
    """Write the deck into its folder, run ngspice once, and return the named figures.

    A non-zero exit, an error line in the log, a figure that is missing or not a number
    each raise SimulationError with the deck's path.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    log = folder / "deck.log"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(spiceinit(root or kit_root()))
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=env,
                                capture_output=True, text=True)
    except OSError as err:
        raise SimulationError(deck, f"cannot start {ngspice}: {err.strerror}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(deck, f"ngspice exited with {result.returncode}, see {log}")
    return figures(result.stdout + result.stderr, names, deck)


def figures(text, names, deck):
    found = {}
    for line in text.splitlines():
        if _ERROR.search(line):
            raise SimulationError(deck, f"ngspice reported: {line.strip()}")
        match = _FIGURE.match(line)
        if match and match.group(1).lower() in names:
            name, value = match.group(1).lower(), match.group(2)
            try:
                found[name] = float(value)
            except ValueError:
                raise SimulationError(deck, f"{name} is not a number: {value!r}") from None
            if not math.isfinite(found[name]):
                raise SimulationError(deck, f"{name} is not a finite number: {value!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(deck, f"no value printed for {', '.join(missing)}")
    return found
