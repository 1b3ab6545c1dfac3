"""CDL reading shared by the template reader and the LEF writer."""

import re
from dataclasses import dataclass


def logical_lines(text):
    """Lines of a CDL with '+' continuation lines joined to the line before."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


# SPICE scale suffixes; a bare number is in SI units
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", re.IGNORECASE)
DEVICE_KEYS = {"w", "l", "m", "ng", "nf", "as", "ad", "ps", "pd"}


class CdlError(ValueError):
    pass


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    values: dict      # parameter -> SI value


def transistor(line):
    """One transistor line; refuses missing nodes, unknown parameters, garbled numbers and a
    parameter written with spaces around its '='."""
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        raise CdlError("needs drain, gate, source, bulk and a model")
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in DEVICE_KEYS:
            raise CdlError(f"has {word!r}, which is not a known parameter")
        match = VALUE.fullmatch(value)
        if not match:
            raise CdlError(f"has {word!r}, which is not a number")
        values[key] = float(match.group(1)) * SCALE[match.group(2).lower()]
    return Transistor(*words[:6], values)
