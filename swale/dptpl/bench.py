"""The latch bench run outside signoff: deck assembly, schematic netlists and split sweeps."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from swale.cdl import logical_lines
from swale.char import pool, spice
from swale.dptpl import figures, waves
from swale.netcap import NetcapError, extracted_capacitance

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches/dptpl.sp"

# wiring estimate on every net inside a cell until the layout exists, farad
WIRE_INTERNAL = 1.5e-15

_PARAM = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


class BenchError(RuntimeError):
    pass


def set_params(text, values):
    """Give .param names new values in a deck; a name the deck does not hold is an error."""
    left = dict(values)
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            def swap(match):
                name = match.group(1)
                if name in left:
                    return f"{name}={left.pop(name)}"
                return match.group(0)
            line = _PARAM.sub(swap, line)
        lines.append(line)
    if left:
        raise BenchError(f"the deck has no .param {', '.join(sorted(left))}")
    return "\n".join(lines) + "\n"


BENCH_NETS = {"CLK": "clk", "D": "d", "DB": "db", "Q": "q", "QB": "qb", "VDD": "vdd", "VSS": "0"}
DUT = "xdut clk d db q qb vdd 0 hvdptpl_x1"


def dut_line(flop, cdl):
    """The bench's instance line for another flop, its ports tied to the bench's nets by name."""
    for line in logical_lines(Path(cdl).read_text()):
        words = line.split()
        if len(words) > 2 and words[0].upper() == ".SUBCKT" and words[1] == flop:
            ports = [word.upper() for word in words[2:]]
            unknown = [port for port in ports if port not in BENCH_NETS]
            if unknown:
                raise BenchError(f"{cdl}: the bench has no net for {', '.join(unknown)}")
            return " ".join(["xdut"] + [BENCH_NETS[port] for port in ports] + [flop])
    raise BenchError(f"{cdl}: no .SUBCKT {flop}")


def deck_text(corner, netlists, values, deck=DECK, dut=None):
    """The bench deck with the corner's models and the cells' netlists, as signoff builds it."""
    text = Path(deck).read_text()
    if dut is not None:
        if text.count(DUT) != 1:
            raise BenchError(f"{deck}: no single line {DUT!r} to replace")
        text = text.replace(DUT, dut)
    title, _, body = text.partition("\n")
    if not netlists:
        raise BenchError("the bench needs the netlists of its cells")
    first, *others = netlists
    head = spice.header(title.lstrip("* "), corner, first, spice.kit_root())
    head += [f".include {Path(path).resolve()}" for path in others]
    head.append(f".param vdd={corner.vdd:g}")
    return set_params("\n".join(head) + "\n" + body, values)


def schematic_netlist(cdl, wiring=0.0):
    """A CDL schematic as ngspice reads it, with a capacitor to VSS on every net inside it."""
    return schematic_text(Path(cdl).read_text(), wiring, str(cdl))


def schematic_text(text, wiring=0.0, source="the schematic"):
    """As schematic_netlist, from CDL text. wiring is one value in farad for every net inside
    the cell, or a mapping of net to farad that must name exactly the nets inside it."""
    lines = []
    ports = []
    inside = []
    for line in logical_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            lines.append(line)
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            ports = [word.upper() for word in words[2:]]
        elif head[0] == "M":
            line = "X" + line
            for net in words[1:5]:
                if net.upper() not in ports and net not in inside:
                    inside.append(net)
        elif head == ".ENDS":
            lines += _wire_lines(inside, wiring, source)
            inside = []
        lines.append(line)
    return "\n".join(lines) + "\n"


def _wire_lines(inside, wiring, source):
    if not isinstance(wiring, dict):
        return [f"Cwire_{net} {net} VSS {wiring:.4g}" for net in inside] if wiring else []
    given = {net.lower(): value for net, value in wiring.items()}
    nets = {net.lower() for net in inside}
    missing = sorted(nets - set(given))
    if missing:
        raise BenchError(f"{source}: no wiring given for {', '.join(missing)}")
    stray = sorted(set(given) - nets)
    if stray:
        raise BenchError(f"{source}: wiring given for {', '.join(stray)}, which are not nets "
                         "inside the cell")
    lines = []
    for net in inside:
        value = given[net.lower()]
        if not value >= 0:
            raise BenchError(f"{source}: wiring of {net} is {value}")
        if value:
            lines.append(f"Cwire_{net} {net} VSS {value:.4g}")
    return lines


def extracted_wiring(spice_path, nets):
    """Farad on each of the nets as Magic extracted it: every capacitor that touches the net,
    coupling ones included, taken to ground. A net the extraction does not name is an error."""
    found = {}
    for net in nets:
        try:
            found[net] = extracted_capacitance(spice_path, net.lower()) * 1e-15
        except NetcapError as err:
            raise BenchError(str(err)) from None
    return found


def schematic_netlists(folder, ideal_drivers=False, flop="hvdptpl_x1", wiring=WIRE_INTERNAL):
    """The flop and its drivers from cells/*.cdl, written into folder; returns their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    latch = folder / f"{flop}.spice"
    latch.write_text(schematic_netlist(ROOT / f"cells/{flop}.cdl", wiring))
    if ideal_drivers:
        return [latch, ideal_netlist(folder)]
    drivers = folder / "hvinv_x1.spice"
    drivers.write_text(schematic_netlist(ROOT / "cells/hvinv_x1.cdl"))
    return [latch, drivers]


# drivers with no delay and no output resistance, for the ideal-source comparison
IDEAL_INVERTER = """.subckt hvinv_x1 A Y VDD VSS
Bideal Y VSS V = v(VDD, VSS) - v(A, VSS)
.ends
"""

_DRIVER = re.compile(r"^\s*\.subckt\s+hvinv_x1\s", re.IGNORECASE | re.MULTILINE)


def ideal_netlist(folder):
    """The ideal inverter written into folder as hvinv_x1.spice; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "hvinv_x1.spice"
    path.write_text(IDEAL_INVERTER)
    return path


def with_ideal_drivers(netlists, folder):
    """The given netlists and the ideal inverter in place of hvinv_x1.

    A given netlist that defines hvinv_x1 itself is refused, as ngspice would be left with two.
    """
    for path in netlists:
        if _DRIVER.search(Path(path).read_text()):
            raise BenchError(f"{path} defines hvinv_x1, which the ideal drivers replace")
    return list(netlists) + [ideal_netlist(folder)]


def offsets(start_ps, stop_ps, step_ps):
    if not step_ps > 0:
        raise BenchError(f"the sweep step must be positive, not {step_ps} ps")
    count = int(round((stop_ps - start_ps) / step_ps))
    if count < 0 or abs(start_ps + count * step_ps - stop_ps) > 1e-6:
        raise BenchError(f"{start_ps} to {stop_ps} ps is not a whole number of {step_ps} ps steps")
    return [start_ps + k * step_ps for k in range(count + 1)]


# pin capacitance with the clock held low, each pin and sense apart, as the deck prints it
PINS = ("cpin_d_rise", "cpin_d_fall", "cpin_db_rise", "cpin_db_fall")


def pin_values(pins):
    """Deck parameters that give the twins these capacitances and skip the deck's own run."""
    missing = [name for name in PINS if f"{name}_ff" not in pins]
    if missing:
        raise BenchError(f"no pin capacitance {', '.join(missing)}")
    values = {name: f"{pins[name + '_ff']:.6g}f" for name in PINS}
    values["measure_pin"] = 0
    return values


@dataclass
class Sweep:
    points: list
    activity: object
    pins: dict


def run_sweep(corner, netlists, folder, start_ps, stop_ps, step_ps, values=None, chunks=None,
              energy=False, dut=None, deck=DECK, activity_names=figures.ACTIVITY_NAMES):
    """The offset sweep split over ngspice processes; the activity run goes with the first.

    Gives the sweep points, the activity run's waveforms (None without energy) and the pin
    capacitances that the first part measured (empty when the caller gave them).
    """
    points_ps = offsets(start_ps, stop_ps, step_ps)
    chunks = max(1, min(chunks or pool.workers(), len(points_ps)))
    size = -(-len(points_ps) // chunks)
    parts = [points_ps[k:k + size] for k in range(0, len(points_ps), size)]
    folder = Path(folder)
    root = spice.kit_root()
    ngspice = spice.find_ngspice()
    settings = dict(values or {})
    measured = str(settings.get("measure_pin", 1)) != "0"

    def one(index):
        part = parts[index]
        values = dict(settings, offmin=f"{part[0]}p", offmax=f"{part[-1]}p", step=f"{step_ps}p",
                      energy=1 if energy and index == 0 else 0)
        work = folder / f"part{index}"
        for name in ("sweep.dat", "activity.dat"):
            (work / name).unlink(missing_ok=True)
        pins = spice.run(deck_text(corner, netlists, values, deck=deck, dut=dut), work,
                         [f"{name}_ff" for name in PINS] if measured else [], ngspice, root)
        blocks = waves.read_blocks(work / "sweep.dat", figures.SWEEP_NAMES)
        if len(blocks) != len(part):
            raise BenchError(f"{work}: {len(blocks)} runs in sweep.dat, expected {len(part)}")
        return [figures.sweep_point(block, corner.vdd) for block in blocks], pins

    with ThreadPoolExecutor(max_workers=len(parts)) as executor:
        results = list(executor.map(one, range(len(parts))))
    points = [point for part, _ in results for point in part]
    activity = None
    if energy:
        runs = waves.read_blocks(folder / "part0/activity.dat", activity_names)
        if len(runs) != 1:
            raise BenchError(f"{folder}/part0/activity.dat holds {len(runs)} runs, expected 1")
        activity = runs[0]
    return Sweep(points, activity, results[0][1])
