"""Yosys synthesis onto the central cells, then the clock tree and the hold padding."""

import os
import subprocess
from pathlib import Path

from swale.block import netlist as netlists
from swale.block.netlist import NetlistError

CELLS = ("hvinv_x1", "hvaoi21_x1", "hvdptpl_x1")
SCRIPTS = Path(__file__).resolve().parents[2] / "flow" / "scripts"


class SynthError(RuntimeError):
    pass


def run_yosys(rtl, top, cell_models, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in list(rtl) + list(cell_models):
        if not Path(path).is_file():
            raise SynthError(f"missing input {path}")
    output = folder / "yosys.json"
    if output.exists():
        output.unlink()
    env = dict(os.environ, SWALE_RTL=" ".join(str(Path(p).resolve()) for p in rtl),
               SWALE_TOP=top, SWALE_CELLS=" ".join(str(Path(p).resolve()) for p in cell_models),
               SWALE_MAP=str(SCRIPTS / "map_cells.v"), SWALE_JSON=str(output.resolve()),
               TMPDIR="/tmp")
    log = folder / "yosys.log"
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(log), "-c", str(SCRIPTS / "synth.tcl")],
                                env=env, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise SynthError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SynthError(f"yosys ran past 600 s; see {log}") from None
    if result.returncode != 0 or not output.is_file():
        tail = (result.stderr or result.stdout).strip().splitlines()[-5:]
        raise SynthError(f"yosys failed (exit {result.returncode}); see {log}: " + " | ".join(tail))
    return output


def check_cells(netlist):
    """Every instance is one of the central cells, with every pin of its own tied."""
    strange = sorted({i.cell for i in netlist.instances if i.cell not in CELLS})
    if strange:
        raise SynthError(f"unmapped cells left by synthesis: {', '.join(strange)}")
    required = {"hvinv_x1": {"A", "Y"}, "hvaoi21_x1": {"A1", "A2", "B1", "Y"},
                "hvdptpl_x1": {"CLK", "D", "DB", "Q"}}
    for instance in netlist.instances:
        missing = required[instance.cell] - set(instance.pins)
        if missing:
            raise SynthError(f"{instance.cell} {instance.name} has no net on {sorted(missing)}")
    drivers = netlist.drivers()
    loads = netlist.loads()
    inputs = {n for p in netlist.ports if p.direction == "input" for n in p.nets}
    outputs = {n for p in netlist.ports if p.direction == "output" for n in p.nets}
    floating = sorted(netlist.net_name(n) for n in loads if n not in drivers and n not in inputs)
    if floating:
        raise SynthError(f"undriven nets: {', '.join(floating[:10])}")
    undriven = sorted(netlist.net_name(n) for n in outputs if n not in drivers)
    if undriven:
        raise SynthError(f"outputs driven by no cell: {', '.join(undriven[:10])}")


def db_inverters(netlist):
    """The hvinv_x1 beside each latch that makes DB from D, by latch name."""
    drivers = netlist.drivers()
    loads = netlist.loads()
    found = {}
    for latch in (i for i in netlist.instances if i.cell == "hvdptpl_x1"):
        driver = drivers.get(latch.pins["DB"])
        if driver is None or driver[0].cell != "hvinv_x1" or driver[0].pins["A"] != latch.pins["D"]:
            raise SynthError(f"latch {latch.name}: DB is not made from D by one hvinv_x1")
        if loads.get(latch.pins["DB"]) != [(latch, "DB")]:
            raise SynthError(f"latch {latch.name}: its DB inverter drives more than DB")
        found[latch.name] = driver[0]
    return found


def name_db_inverters(netlist):
    for latch_name, inverter in db_inverters(netlist).items():
        inverter.name = f"{latch_name}_db"


def check_data_drivers(netlist):
    """Every latch's D comes from an hvinv_x1 or an input port, which the SDC drives with one, as
    in the arrangement that the bench and the Liberty's constraints assume."""
    drivers = netlist.drivers()
    inputs = {n for p in netlist.ports if p.direction == "input" for n in p.nets}
    wrong = []
    for latch in (i for i in netlist.instances if i.cell == "hvdptpl_x1"):
        net = latch.pins["D"]
        if net in inputs:
            continue
        driver = drivers.get(net)
        if driver is None or driver[0].cell != "hvinv_x1":
            wrong.append(f"{latch.name} ({driver[0].cell if driver else 'no driver'})")
    if wrong:
        raise SynthError(f"latches whose D is not driven by hvinv_x1: {', '.join(wrong[:8])}")


def check_limits(timings):
    """OpenSTA before placement: the fanout trees leave no limit unmet (design review G3)."""
    for timing in timings:
        found = timing.setup_problems + timing.limit_lines
        if found:
            raise SynthError(f"{timing.corner} before placement: "
                             + " | ".join(line.strip() for line in found[:6]))
