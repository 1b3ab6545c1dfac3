from itertools import takewhile
from pathlib import Path

import numpy as np
import pytest

from checks import CORNER, ROOT, VDD, CheckError, liberty_file, cards, deck_header, liberty_cell, run_ngspice
from swale.char.liberty import LibertyError
from swale.dptpl import waves

CELL = "hvdptpl_x1"
EXTRACTED = ROOT / f"build/extracted/{CELL}.spice"
LIBRARY = f"swale_hv_{CORNER}.lib"

# D and DB cross 50% together, as the characteriser swings them
DATA_SLEW_NS = 0.06
RAMP_NS = DATA_SLEW_NS / 0.6
START_NS = 0.5
STOP_NS = START_NS + RAMP_NS + 0.4
STEP_NS = 0.001
LOAD_FF = 25

# The pass device is held on by ideal sources in place of the pulse. The test's copy of the
# extracted netlist brings dck and dclkb out as ports, and the deck holds dck at VDD and dclkb low
# so that the keepers are off, as they are during the pulse. The charge from D's source over its
# own ramp, divided by the swing, is the second figure. It keeps every device and wiring
# capacitance on a and b and the Miller charge of b, Q and QB as they move within the ramp.
#
# It leaves out the shape of the real pulse, which is only twice as wide as the ramp. In the
# characteriser's run dck is near 3.1 V where the ramp starts, peaks at 3.39 V within it and is
# near 3.2 V where it ends. The held figure moves by about 4% (rise) and 7% (fall) for 100 mV
# on dck, so the two methods differ by a few percent in opposite directions.
#
# At typical the held figures are 4.718 fF rising and 3.708 fF falling, against the Liberty's
# 4.564 fF and 3.779 fF (ratios 0.967 and 1.019). The band of 0.9 to 1.1 leaves a margin of at
# least twice those differences. The held rise is 27% above its fall, so swapped Liberty figures
# land at 0.80 and 1.23 and fail, as does a factor of 2.
BAND = (0.9, 1.1)

# With dck held low and CLK low, as signoff holds D, only the pass device's own drain and overlap
# and the wiring on D remain (0.525 fF rising, 0.523 fF falling at typical).
PASS_OFF_FACTOR = 2

# pass on as during the pulse, pass off as with CLK low
STATES = {
    "on": {"clk": VDD, "dck": VDD, "dclkb": 0.0},
    "off": {"clk": 0.0, "dck": 0.0, "dclkb": VDD},
}
EDGES = ("rise", "fall")
HELD = ("dck", "dclkb")


# liberty

def liberty_path():
    return liberty_file()


def liberty_capacitance(path, pin="D"):
    """(rise, fall) capacitance of a pin of the latch in the typical Liberty, pF."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing, run make lib")
    attributes = liberty_cell(path, CELL).one("pin", pin).attributes
    found = []
    for edge in EDGES:
        text = attributes.get(f"{edge}_capacitance")
        if text is None:
            raise CheckError(f"{path}: pin {pin} has no {edge}_capacitance")
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise CheckError(f"{path}: {edge}_capacitance of {pin} is {text!r}") from None
        if not np.isfinite(value) or value <= 0:
            raise CheckError(f"{path}: {edge}_capacitance of {pin} is {value:g}")
        found.append(value)
    return tuple(found)


# netlist copy with held nets

def card_nets(words):
    kind = words[0][0].lower()
    if kind in "xm":
        positional = list(takewhile(lambda word: "=" not in word, words[1:]))
        if len(positional) < 2:
            raise CheckError(f"cannot read {' '.join(words)!r}")
        return positional[:-1]
    if kind in "crlvi" and len(words) >= 4:
        return words[1:3]
    raise CheckError(f"cannot read {' '.join(words)!r}")


def held_copy(text, cell, nets):
    """The cell's subcircuit renamed, with inner nets brought out as extra ports.

    Returns the new name, its ports and its text. A net that no card of the cell touches fails,
    so a renamed node cannot leave the copy running on its own pulse.
    """
    ports, body, closed = None, [], False
    for line in cards(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if ports is not None:
                raise CheckError(f"two subcircuits named {cell}")
            ports = words[2:]
        elif ports is not None and not closed:
            if head == ".ends":
                closed = True
            elif head.startswith("."):
                raise CheckError(f"cannot copy {line!r} inside {cell}")
            else:
                body.append(words)
    if ports is None:
        raise CheckError(f"no subcircuit {cell}")
    if not closed:
        raise CheckError(f"subcircuit {cell} has no .ends")

    touched = {net.lower() for words in body for net in card_nets(words)}
    for net in nets:
        if net.lower() in {port.lower() for port in ports}:
            raise CheckError(f"{net} is already a port of {cell}")
        if net.lower() not in touched:
            raise CheckError(f"no net {net} in {cell}")

    name = f"{cell}_held"
    ports = ports + list(nets)
    lines = [f"* {cell} with {' '.join(nets)} held from outside",
             f".subckt {name} {' '.join(ports)}"]
    lines += [" ".join(words) for words in body]
    lines.append(f".ends {name}")
    return name, ports, "\n".join(lines) + "\n"


def held_netlist(source, folder):
    source = Path(source)
    if not source.is_file():
        raise CheckError(f"{source} is missing, run make extract")
    name, ports, text = held_copy(source.read_text(), CELL, HELD)
    path = Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, name, ports


# charge

def charge(time_ns, current, start, stop):
    """Charge in C that a current in A carries from start to stop (ns), ends interpolated."""
    time = np.asarray(time_ns, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise CheckError("time and current must be one row each of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise CheckError("time or current is not a finite number")
    if np.any(np.diff(time) < 0):
        raise CheckError("time runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise CheckError(f"window {start:g} to {stop:g} ns is not inside "
                         f"{time[0]:g} to {time[-1]:g} ns")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, current), points)) * 1e-9


# deck

def case_names():
    return [f"{state}_{edge}" for state in STATES for edge in EDGES]


def deck(netlist, name, ports):
    lines = deck_header(f"{CELL} D and DB ramps with dck and dclkb held", netlist)
    lines.append(f"vvdd vdd 0 {VDD:g}")
    for state, levels in STATES.items():
        lines += [f"v{net}_{state} {net}_{state} 0 {level:g}" for net, level in levels.items()]

    end = START_NS + RAMP_NS
    columns = []
    for case in case_names():
        state, edge = case.split("_")
        low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
        nets = {"clk": f"clk_{state}", "dck": f"dck_{state}", "dclkb": f"dclkb_{state}",
                "d": f"d_{case}", "db": f"db_{case}", "q": f"q_{case}", "qb": f"qb_{case}",
                "vdd": "vdd", "vss": "0"}
        try:
            instance = " ".join(nets[port.lower()] for port in ports)
        except KeyError as err:
            port = err.args[0]
            raise CheckError(f"{name} has a port {port} that the deck does not drive") from None
        lines += [
            f"x{case} {instance} {name}",
            f"vd_{case} d_{case} 0 pwl(0 {low:g} {START_NS:g}n {low:g} {end:g}n {high:g})",
            f"vdb_{case} db_{case} 0 pwl(0 {high:g} {START_NS:g}n {high:g} {end:g}n {low:g})",
            f"cq_{case} q_{case} 0 {LOAD_FF}f",
            f"cqb_{case} qb_{case} 0 {LOAD_FF}f",
            # the held-off latch would otherwise settle wherever the operating point leaves it
            f".nodeset v(x{case}.a)={low:g} v(x{case}.b)={high:g}",
        ]
        columns += [f"i(vd_{case})", f"v(x{case}.a)"]

    # the pulse chain settles with c3 low, so the nand drives against the held dclkb. That
    # current flows in the supply and the held sources, never in D's.
    lines += [".control", "set wr_singlescale",
              f"tran {STEP_NS:g}n {STOP_NS:g}n 0 {STEP_NS:g}n",
              f"wrdata held.dat {' '.join(columns)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", columns


def measure(folder, source=EXTRACTED):
    """D's charge over swing by case (state_edge), pF, with the pass device held on or off."""
    folder = Path(folder)
    netlist, name, ports = held_netlist(source, folder)
    text, columns = deck(netlist, name, ports)
    run_ngspice(text, folder, ())
    try:
        block, = waves.read_blocks(folder / "held.dat", columns)
    except (waves.WaveError, ValueError) as err:
        raise CheckError(f"{folder / 'held.dat'}: {err}") from None
    time = block.time * 1e9

    found = {}
    for case in case_names():
        state, edge = case.split("_")
        low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)

        # node a follows D with the pass device on, and holds with it off
        node = block[f"v(x{case}.a)"]
        before = float(np.interp(START_NS, time, node))
        after = float(node[-1])
        if state == "on" and not (abs(before - low) < 0.1 * VDD and abs(after - high) < 0.2 * VDD):
            raise CheckError(f"{folder}: node a does not follow D in {case} "
                             f"({before:.3f} V to {after:.3f} V)")
        if state == "off" and abs(after - before) > 0.1 * VDD:
            raise CheckError(f"{folder}: node a moves from {before:.3f} V to {after:.3f} V "
                             f"in {case}")

        taken = charge(time, block[f"i(vd_{case})"], START_NS, START_NS + RAMP_NS)
        taken = -taken if edge == "rise" else taken
        if not taken > 0:
            raise CheckError(f"{folder}: D takes {taken:g} C in {case}")
        found[case] = taken / VDD * 1e12
    return found


# the comparison

@pytest.fixture(scope="module")
def held(tmp_path_factory):
    return measure(tmp_path_factory.mktemp("held"))


def within(ratio):
    return BAND[0] <= ratio <= BAND[1]


def test_d_capacitance_against_held_pass_device(held):
    stated = dict(zip(EDGES, liberty_capacitance(liberty_path())))
    estimate = {edge: held[f"on_{edge}"] for edge in EDGES}
    ratio = {edge: stated[edge] / estimate[edge] for edge in EDGES}
    shown = ", ".join(f"{edge}: Liberty {stated[edge] * 1e3:.4g} fF, held "
                      f"{estimate[edge] * 1e3:.4g} fF, ratio {ratio[edge]:.3f}" for edge in EDGES)

    assert all(within(value) for value in ratio.values()), shown
    assert not within(stated["fall"] / estimate["rise"]), shown
    assert not within(stated["rise"] / estimate["fall"]), shown
    for edge in EDGES:
        assert not within(2 * ratio[edge]), shown
        assert not within(0.5 * ratio[edge]), shown


def test_d_capacitance_above_pass_off(held):
    stated = dict(zip(EDGES, liberty_capacitance(liberty_path())))
    for edge in EDGES:
        off = held[f"off_{edge}"]
        shown = f"{edge}: Liberty {stated[edge] * 1e3:.4g} fF, pass off {off * 1e3:.4g} fF"
        assert off > 0 and stated[edge] >= PASS_OFF_FACTOR * off, shown
        assert held[f"on_{edge}"] >= PASS_OFF_FACTOR * off, shown


# helper checks

LATCH = """* extracted
.subckt hvdptpl_x1 CLK D DB Q QB VDD VSS
X26 D dck a VSS sg13_hv_nmos ad=0.204p pd=1.88u
+ w=0.6u l=0.45u
X0 dck dclkb VSS VSS sg13_hv_nmos w=0.6u l=0.45u
Cw13 D dck 1.762e-17
.ends hvdptpl_x1
"""

SMALL_LIBRARY = """library (test) {
  operating_conditions (typ_3p30V_25C) { voltage : 3.3; temperature : 25; }
  cell (hvdptpl_x1) {
    pin (D) { rise_capacitance : 0.0045; fall_capacitance : 0.0038; }
  }
}
"""


def test_held_copy():
    name, ports, text = held_copy(LATCH, CELL, HELD)
    assert name == "hvdptpl_x1_held"
    assert ports == ["CLK", "D", "DB", "Q", "QB", "VDD", "VSS", "dck", "dclkb"]
    lines = text.splitlines()
    assert lines[1] == ".subckt hvdptpl_x1_held CLK D DB Q QB VDD VSS dck dclkb"
    assert lines[2] == "X26 D dck a VSS sg13_hv_nmos ad=0.204p pd=1.88u w=0.6u l=0.45u"
    assert lines[-1] == ".ends hvdptpl_x1_held"


@pytest.mark.parametrize("text, cell, nets", [
    (LATCH.replace("dck", "pulse"), CELL, HELD),
    (LATCH.replace(" dclkb ", " clkb "), CELL, HELD),
    (LATCH, CELL, ("dck", "VSS")),
    (LATCH, "hvdptpl_x2", HELD),
    (LATCH.replace(".ends hvdptpl_x1\n", ""), CELL, HELD),
    (LATCH.replace("Cw13 D dck", "Cw13 D"), CELL, HELD),
    (LATCH.replace("Cw13", "Q13"), CELL, HELD),
])
def test_held_copy_refuses(text, cell, nets):
    with pytest.raises(CheckError):
        held_copy(text, cell, nets)


def test_held_copy_of_extracted_netlist():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing, run make extract"
    text = EXTRACTED.read_text()
    _, ports, copy = held_copy(text, CELL, HELD)
    assert ports[-2:] == list(HELD)
    assert len(cards(copy)) == len(cards(text))
    with pytest.raises(CheckError, match="no net dck"):
        held_copy(text.replace(" dck ", " pulse "), CELL, HELD)


def test_held_netlist_missing(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        held_netlist(tmp_path / "none.spice", tmp_path)


def test_charge():
    time = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    assert charge(time, np.full(5, 2e-3), 0.0, 0.4) == pytest.approx(8e-13, rel=1e-12)
    # a straight current is integrated exactly between samples
    assert charge(time, 1e-3 * time, 0.05, 0.25) == pytest.approx(3e-14, rel=1e-12)
    assert charge(time, -1e-3 * time, 0.05, 0.25) == pytest.approx(-3e-14, rel=1e-12)


@pytest.mark.parametrize("time, current, start, stop", [
    ([0.0, 0.1, 0.2], [1e-3, 1e-3, 1e-3], 0.0, 0.3),
    ([0.0, 0.1, 0.2], [1e-3, 1e-3, 1e-3], 0.15, 0.05),
    ([0.0, 0.1, 0.2], [1e-3, np.nan, 1e-3], 0.0, 0.2),
    ([0.0, 0.2, 0.1], [1e-3, 1e-3, 1e-3], 0.0, 0.1),
    ([0.0, 0.1, 0.2], [1e-3, 1e-3], 0.0, 0.2),
    ([0.0], [1e-3], 0.0, 0.0),
])
def test_charge_refuses(time, current, start, stop):
    with pytest.raises(CheckError):
        charge(time, current, start, stop)


def test_liberty_capacitance(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIBRARY)
    assert liberty_capacitance(path) == (0.0045, 0.0038)


@pytest.mark.parametrize("text, error", [
    (SMALL_LIBRARY.replace(" fall_capacitance : 0.0038;", ""), CheckError),
    (SMALL_LIBRARY.replace("0.0038", "n/a"), CheckError),
    (SMALL_LIBRARY.replace("0.0045", "-0.0045"), CheckError),
    (SMALL_LIBRARY.replace("pin (D)", "pin (DB)"), LibertyError),
    (SMALL_LIBRARY.replace("voltage : 3.3", "voltage : 3"), CheckError),
    (SMALL_LIBRARY.replace("library (test) {", "library (test)"), LibertyError),
    (SMALL_LIBRARY[:-3], LibertyError),
])
def test_liberty_capacitance_refuses(tmp_path, text, error):
    path = tmp_path / "small.lib"
    path.write_text(text)
    with pytest.raises(error):
        liberty_capacitance(path)


def test_liberty_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SWALE_LIBERTY_DIR", str(tmp_path))
    assert liberty_path() == tmp_path.resolve() / LIBRARY
    with pytest.raises(CheckError, match="make lib"):
        liberty_capacitance(liberty_path())


def test_measure_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="not on PATH"):
        measure(tmp_path / "run")
