"""Corners of the specification, as the characteriser and the latch bench read them."""

import tomllib
from dataclasses import dataclass
from pathlib import Path


class CornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corner(limits, name):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise CornerError(f"cannot read corners from {limits}: {err}") from None
    for entry in data.get("corner", []):
        if entry.get("name") == name:
            try:
                return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
            except KeyError as err:
                raise CornerError(f"{limits}: corner {name} lacks {err}") from None
            except (TypeError, ValueError):
                raise CornerError(f"{limits}: corner {name} has a vdd or temp that is not a "
                                  "number") from None
    raise CornerError(f"{limits} has no corner {name}")
