"""A fixed list of ngspice jobs over a pool of workers."""

import os
import re
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from swale.char import spice

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def workers():
    text = os.environ.get("SWALE_JOBS", "")
    if not text:
        return os.cpu_count() or 1
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"SWALE_JOBS={text!r} is not a whole number") from None
    if count < 1:
        raise ValueError(f"SWALE_JOBS={count} must be at least 1")
    return count


def check_ports(netlist, cell, want):
    """The netlist's .subckt line of the cell has exactly these ports, in this order."""
    try:
        text = Path(netlist).read_text()
    except OSError as err:
        raise NetlistError(f"{netlist}: cannot read: {err.strerror}") from None
    for line in text.splitlines():
        match = _SUBCKT.match(line)
        if match and match.group(1) == cell:
            have = [word for word in match.group(2).split() if "=" not in word]
            if [p.upper() for p in have] != [p.upper() for p in want]:
                raise NetlistError(f"{netlist}: {cell} has ports {' '.join(have)}, "
                                   f"expected {' '.join(want)}")
            return
    raise NetlistError(f"{netlist}: no .subckt {cell}")


def run_all(jobs, netlists, folder, count=None):
    """Run every job; return {job.key: figures}. The first failure stops the pool and is raised."""
    ngspice = spice.find_ngspice()
    root = spice.kit_root()
    folder = Path(folder)
    keys = [job.key for job in jobs]
    if len(set(keys)) != len(keys):
        raise ValueError("two jobs share a folder")

    def one(job):
        cell = job.key.split("/", 1)[0]
        deck = job.deck(netlists[cell], root)
        return job.key, spice.run(deck, folder / job.key, job.names, ngspice, root)

    results = {}
    with ThreadPoolExecutor(max_workers=count or workers()) as executor:
        futures = [executor.submit(one, job) for job in jobs]
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in futures:
            if future.cancelled():
                continue
            error = future.exception()
            if error is not None:
                executor.shutdown(wait=True, cancel_futures=True)
                raise error
            key, figures = future.result()
            results[key] = figures
    if len(results) != len(jobs):
        raise RuntimeError(f"{len(jobs) - len(results)} jobs gave no result")
    return results
