"""Waveforms written by ngspice's wrdata, and the crossings read from them."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


@dataclass
class Waves:
    """One transient: a time axis and named columns of the same length."""

    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise WaveError(f"no waveform named {name}") from None

    def at(self, name, time):
        return float(np.interp(time, self.time, self[name]))

    def window(self, start, stop):
        keep = (self.time >= start) & (self.time <= stop)
        return self.time[keep], {name: values[keep] for name, values in self.columns.items()}


def read_blocks(path, names):
    """Split a wrdata file written with wr_singlescale and appendwrite into one Waves a run.

    A run starts wherever time falls back. Every line must hold the time and one value a name.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise WaveError(f"{path}: cannot read: {err.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names) + 1:
            raise WaveError(f"{path}:{number}: {len(words)} columns, expected {len(names) + 1}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = [float("nan")]
        if not np.all(np.isfinite(row)):
            raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise WaveError(f"{path}: no waveform")
    data = np.array(rows)
    starts = [0] + [int(i) + 1 for i in np.nonzero(np.diff(data[:, 0]) < 0)[0]] + [len(data)]
    blocks = []
    for first, last in zip(starts, starts[1:]):
        part = data[first:last]
        if len(part) < 2:
            raise WaveError(f"{path}: a run of fewer than two points at line {first + 1}")
        blocks.append(Waves(part[:, 0], {name: part[:, i + 1] for i, name in enumerate(names)}))
    return blocks


def crossings(time, values, level, sense):
    """Times at which values cross level, rising (sense 'rise') or falling ('fall'), interpolated."""
    if sense not in ("rise", "fall"):
        raise ValueError(f"sense must be rise or fall, not {sense!r}")
    above = values >= level
    if sense == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(waves, name, level, sense, start, stop=None):
    """The first crossing in [start, stop), or None."""
    times = crossings(waves.time, waves[name], level, sense)
    times = times[times >= start]
    if stop is not None:
        times = times[times < stop]
    return float(times[0]) if len(times) else None
