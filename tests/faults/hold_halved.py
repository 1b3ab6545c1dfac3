"""Writes tests/faults/dptpl_liberty_hold_halved.patch from the committed typical Liberty.

python tests/faults/hold_halved.py [--check]

The patch is a deliberate test bug; run this again whenever make lib changes the Liberty.
"""

import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIBERTY = "lib/swale_hv_typ_3p30V_25C.lib"
PATCH = ROOT / "tests/faults/dptpl_liberty_hold_halved.patch"
HEADER = ("deliberate test bug: every hold value of hvdptpl_x1 in the typical Liberty is halved,\n"
          "so a data change half-way to the real hold would be timed as safe\n\n")
NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?")


def halved(lines):
    out, cell, hold, changed = [], False, False, 0
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("cell ("):
            cell = stripped.startswith("cell (hvdptpl_x1)")
        if cell and stripped.startswith("timing_type :"):
            hold = stripped == "timing_type : hold_rising;"
        if cell and hold and stripped.startswith('"'):
            line = NUMBER.sub(lambda match: f"{float(match.group(0)) / 2:.6g}", line)
            changed += 1
        out.append(line)
    if changed != 4 * 3:
        raise SystemExit(f"{LIBERTY}: {changed} hold rows of hvdptpl_x1, expected 12")
    return out


def patch_text():
    lines = (ROOT / LIBERTY).read_text().splitlines(keepends=True)
    diff = difflib.unified_diff(lines, halved(lines), f"a/{LIBERTY}", f"b/{LIBERTY}")
    return HEADER + "".join(diff)


if __name__ == "__main__":
    text = patch_text()
    if sys.argv[1:] == ["--check"]:
        if PATCH.read_text() != text:
            raise SystemExit(f"{PATCH} is stale: run python {Path(__file__).relative_to(ROOT)}")
    else:
        PATCH.write_text(text)
