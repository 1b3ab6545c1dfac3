import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from checks import CORNER, ROOT, VDD, CheckError, liberty_file, deck_header, liberty_cell, run_ngspice
from swale.char.liberty import LibertyError
from swale.dptpl import waves

CELL = "hvdptpl_x1"
EXTRACTED = ROOT / f"build/extracted/{CELL}.spice"
LIBRARY = f"swale_hv_{CORNER}.lib"
PHASES = ("high", "low")

# clock and data edges, 20% to 80% and full ramp, ns
SLEW_NS = 0.03
RAMP_NS = SLEW_NS / 0.6
LOAD_FF = 25

# A step of 2 ps stops ngspice 45 at the end of this deck with "timestep too small", so 2.5 ps
# is used.
STEP_NS = 0.0025

# timeline, ns
FIRST_NS = 0.3
LONG_NS = 1.2
DATA_AFTER_NS = 0.6
KEEP_NS = 2.0

# stored in time: rails within 10% of the swing, CLK->Q and CLK->QB within 10% of a long pulse
BAND = 0.1
GROWTH = 0.1

# Share of the Liberty width that must store, and share that must not. At typical the 1.1
# runs store with the slower output 5.2% late, and at 0.7 no pulse stores at all.
PASSES_AT = 1.1
FAILS_AT = 0.7

# The low width is set by the delay chain. After CLK falls, the NAND cannot pull dclkb down
# again until c3 has come back up through c1, c2 and c3. At typical, CLK falling (50%) to c3
# rising (50%) takes 208.5 ps, against the Liberty's low width of 198.2 ps (ratio 0.951). At
# that width c3 stands near half swing when CLK crosses 50%, and the late, narrower pulse still
# stores within the 10% delay allowance. The band leaves about 50 ps either way, under one of
# the chain's three stages. Swapped widths (124.4 ps as the low width) give 0.597, and a factor
# of 2 gives 1.90 or 0.475, so each falls outside.
REARM_BAND = (0.75, 1.25)

COLUMNS = ("clk", "q", "qb", "xdut.c3", "xdut.dck")


# liberty

def liberty_path():
    return liberty_file()


def liberty_widths(path):
    """min_pulse_width_high and _low of the latch's CLK pin, ns."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing, run make lib")
    attributes = liberty_cell(path, CELL).one("pin", "CLK").attributes
    found = {}
    for phase in PHASES:
        name = f"min_pulse_width_{phase}"
        text = attributes.get(name)
        if text is None:
            raise CheckError(f"{path}: pin CLK of {CELL} has no {name}")
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise CheckError(f"{path}: {name} is {text!r}") from None
        if not np.isfinite(value) or value <= 0:
            raise CheckError(f"{path}: {name} is {value:g}")
        found[phase] = value
    return found


# stimulus

@dataclass(frozen=True)
class Clock:
    """A first edge that stores the old value, then the tested edge, 50% times in ns.

    D changes halfway through the first high phase, after the first pulse has closed.
    """
    high: float = LONG_NS
    low: float = LONG_NS

    @property
    def fall(self):
        return FIRST_NS + LONG_NS

    @property
    def edge(self):
        return self.fall + self.low

    @property
    def data(self):
        return FIRST_NS + DATA_AFTER_NS

    @property
    def edges(self):
        return (FIRST_NS, self.fall, self.edge, self.edge + self.high)

    @property
    def stop(self):
        return self.edge + KEEP_NS + RAMP_NS


def pwl(times, start_high):
    """A source that toggles at each 50% time, ramps centred on it."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for time in times:
        begin = time - RAMP_NS / 2
        if begin <= points[-1][0]:
            raise CheckError(f"edge at {time:g} ns overlaps the one before")
        old, level = level, VDD - level
        points += [(begin, old), (begin + RAMP_NS, level)]
    return "pwl(" + " ".join(f"{time:.6g}n {value:g}" for time, value in points) + ")"


def deck(clock, value, netlist):
    lines = deck_header(f"{CELL} clock pulse width", netlist)
    lines += [
        f"xdut clk d db q qb vdd 0 {CELL}",
        f"vvdd vdd 0 {VDD:g}",
        f"vclk clk 0 {pwl(clock.edges, False)}",
        f"vd d 0 {pwl((clock.data,), not value)}",
        f"vdb db 0 {pwl((clock.data,), value)}",
        f"cq q 0 {LOAD_FF}f",
        f"cqb qb 0 {LOAD_FF}f",
        ".control",
        "set wr_singlescale",
        f"tran {STEP_NS:g}n {clock.stop:.6g}n 0 {STEP_NS:g}n",
        "wrdata run.dat " + " ".join(f"v({name})" for name in COLUMNS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_run(path):
    """Time in ns and the columns of one run."""
    try:
        block, = waves.read_blocks(path, COLUMNS)
    except (waves.WaveError, ValueError) as err:
        raise CheckError(f"{path}: {err}") from None
    return block.time * 1e9, {name.removeprefix("xdut."): block[name] for name in COLUMNS}


def simulate(clock, value, folder, netlist=EXTRACTED):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"{netlist} is missing, run make extract")
    run_ngspice(deck(clock, value, netlist), folder, ())
    time, columns = read_run(Path(folder) / "run.dat")
    if columns["dck"][np.searchsorted(time, clock.data)] > BAND * VDD:
        raise CheckError(f"{folder}: the first pulse is still open when D changes")
    return time, columns


# waveforms

def checked(time, columns, names, stop):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise CheckError("time must be one increasing row")
    found = {}
    for name in names:
        if name not in columns:
            raise CheckError(f"no waveform {name}")
        values = np.asarray(columns[name], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise CheckError(f"{name} is not a finite row as long as time")
        found[name] = values
    if time[-1] < stop:
        raise CheckError(f"the run ends at {time[-1]:g} ns, before {stop:g} ns")
    return time, found


def crossing(time, values, level, rising, start):
    """First time at or after start where values pass level in the given sense, or None."""
    above = values >= level
    moved = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    for i in np.nonzero(moved & (time[1:] >= start))[0]:
        when = time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])
        if when >= start:
            return float(when)
    return None


@dataclass(frozen=True)
class Response:
    """CLK->Q and CLK->QB in ns (None where the output never crossed 50%), and whether both
    reached their new rails and stayed there."""
    q_delay: float
    qb_delay: float
    held: bool


def response(time, columns, value, edge):
    """How Q and QB answer the rising CLK edge at edge (ns) that should store value."""
    time, columns = checked(time, columns, ("clk", "q", "qb"), edge + KEEP_NS)
    clock = crossing(time, columns["clk"], VDD / 2, True, edge - RAMP_NS)
    if clock is None or clock > edge + RAMP_NS:
        raise CheckError(f"no rising CLK at {edge:g} ns")
    stop = clock + KEEP_NS

    delays, held = {}, True
    for name, high in (("q", value), ("qb", not value)):
        values = columns[name]
        old = np.interp(clock, time, values)
        if abs(old - (0.0 if high else VDD)) > BAND * VDD:
            raise CheckError(f"{name} is at {old:.3f} V at the tested edge, not the old value")
        rail = (1 - BAND) * VDD if high else BAND * VDD
        cross = crossing(time, values, VDD / 2, high, clock)
        reach = crossing(time, values, rail, high, clock)
        delays[name] = None if cross is None else cross - clock
        if reach is None or reach > stop:
            held = False
            continue
        after = values[(time > reach) & (time <= stop)]
        inside = after >= rail if high else after <= rail
        held = held and bool(np.all(inside))
    return Response(delays["q"], delays["qb"], held)


def in_time(found, reference, growth=GROWTH):
    """Held, and neither delay more than growth over the long pulse's."""
    if not reference.held or None in (reference.q_delay, reference.qb_delay):
        raise CheckError(f"the long pulse does not store: {reference}")
    if not found.held or None in (found.q_delay, found.qb_delay):
        return False
    return (found.q_delay <= (1 + growth) * reference.q_delay
            and found.qb_delay <= (1 + growth) * reference.qb_delay)


def rearm(time, columns, fall):
    """CLK falling (50%) near fall to c3 rising (50%), ns."""
    time, columns = checked(time, columns, ("clk", "c3"), fall + RAMP_NS)
    clock = crossing(time, columns["clk"], VDD / 2, False, fall - RAMP_NS)
    if clock is None or clock > fall + RAMP_NS:
        raise CheckError(f"no falling CLK at {fall:g} ns")
    rise = crossing(time, columns["c3"], VDD / 2, True, clock)
    if rise is None:
        raise CheckError(f"c3 does not rise after CLK falls at {clock:g} ns")
    return rise - clock


# the runs

def cases(widths):
    found = {}
    for phase in PHASES:
        for tag, share in (("passes", PASSES_AT), ("fails", FAILS_AT)):
            width = share * widths[phase]
            if width <= RAMP_NS:
                raise CheckError(f"{share:g} of the Liberty's {phase} width {widths[phase]:g} ns "
                                 f"is shorter than the clock ramp of {RAMP_NS:g} ns")
            found[f"{phase}_{tag}"] = Clock(**{phase: width})
    return found


def run_all(clocks, folder):
    """Response and waveforms of every case, storing 1 and 0, ngspice runs side by side."""
    jobs = [(case, value) for case in clocks for value in (True, False)]

    def job(key):
        case, value = key
        clock = clocks[case]
        time, columns = simulate(clock, value, Path(folder) / f"{case}_{int(value)}")
        return response(time, columns, value, clock.edge), (time, columns)

    with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        return dict(zip(jobs, pool.map(job, jobs)))


@pytest.fixture(scope="module")
def widths():
    return liberty_widths(liberty_path())


@pytest.fixture(scope="module")
def long_runs(tmp_path_factory):
    return run_all({"long": Clock()}, tmp_path_factory.mktemp("long"))


@pytest.fixture(scope="module")
def responses(widths, long_runs, tmp_path_factory):
    found = run_all(cases(widths), tmp_path_factory.mktemp("widths"))
    found.update(long_runs)
    return {key: result for key, (result, _) in found.items()}


def ps(value_ns):
    return f"{value_ns * 1e3:.1f} ps"


def shown(responses, case):
    lines = []
    for value in (True, False):
        found, reference = responses[(case, value)], responses[("long", value)]
        delays = " ".join("none" if delay is None else ps(delay)
                          for delay in (found.q_delay, found.qb_delay))
        lines.append(f"store {int(value)}: CLK->Q, CLK->QB {delays} (long pulse "
                     f"{ps(reference.q_delay)} {ps(reference.qb_delay)}), held {found.held}")
    return "; ".join(lines)


# the comparison

@pytest.mark.parametrize("phase", PHASES)
def test_width_stores_above_and_fails_below(responses, widths, phase):
    for tag, share in (("passes", PASSES_AT), ("fails", FAILS_AT)):
        case = f"{phase}_{tag}"
        stored = [in_time(responses[(case, value)], responses[("long", value)])
                  for value in (True, False)]
        text = (f"CLK {phase} time {ps(share * widths[phase])} "
                f"({share:g} of the Liberty's {ps(widths[phase])}): {shown(responses, case)}")
        if tag == "passes":
            assert all(stored), text
        else:
            assert not all(stored), text


def test_low_width_against_delay_chain(long_runs, widths):
    rearms = [rearm(*waveforms, Clock().fall) for _, waveforms in long_runs.values()]
    estimate = sum(rearms) / len(rearms)

    def within(value):
        return REARM_BAND[0] <= value / estimate <= REARM_BAND[1]

    text = (f"Liberty low {ps(widths['low'])}, high {ps(widths['high'])}, CLK fall to c3 rise "
            f"{' and '.join(ps(delay) for delay in rearms)}")
    assert within(widths["low"]), text
    assert not within(widths["high"]), text
    assert not within(2 * widths["low"]), text
    assert not within(0.5 * widths["low"]), text


# helper checks

SMALL_LIBRARY = """library (test) {
  operating_conditions (typ_3p30V_25C) { voltage : 3.3; temperature : 25; }
  cell (hvdptpl_x1) {
    pin (CLK) { min_pulse_width_high : 0.124; min_pulse_width_low : 0.198; }
  }
}
"""


def test_liberty_widths(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIBRARY)
    assert liberty_widths(path) == {"high": 0.124, "low": 0.198}


@pytest.mark.parametrize("text, error", [
    (SMALL_LIBRARY.replace(" min_pulse_width_low : 0.198;", ""), CheckError),
    (SMALL_LIBRARY.replace("0.124", "n/a"), CheckError),
    (SMALL_LIBRARY.replace("0.198", "0"), CheckError),
    (SMALL_LIBRARY.replace("0.198", "nan"), CheckError),
    (SMALL_LIBRARY.replace("pin (CLK)", "pin (D)"), LibertyError),
    (SMALL_LIBRARY.replace("temperature : 25", "temperature : 125"), CheckError),
    (SMALL_LIBRARY[:-3], LibertyError),
])
def test_liberty_widths_refuses(tmp_path, text, error):
    path = tmp_path / "small.lib"
    path.write_text(text)
    with pytest.raises(error):
        liberty_widths(path)


def test_liberty_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SWALE_LIBERTY_DIR", str(tmp_path))
    assert liberty_path() == tmp_path.resolve() / LIBRARY
    with pytest.raises(CheckError, match="make lib"):
        liberty_widths(liberty_path())


def test_pwl():
    text = pwl((1.0, 2.0), False)
    assert text == "pwl(0n 0 0.975n 0 1.025n 3.3 1.975n 3.3 2.025n 0)"
    assert pwl((1.0,), True) == "pwl(0n 3.3 0.975n 3.3 1.025n 0)"
    with pytest.raises(CheckError, match="overlaps"):
        pwl((1.0, 1.04), False)


def test_clock_timeline():
    clock = Clock(low=0.2)
    assert clock.edges == pytest.approx((0.3, 1.5, 1.7, 2.9))
    assert FIRST_NS < clock.data < clock.fall
    assert Clock(high=0.1).edges[3] - Clock(high=0.1).edges[2] == pytest.approx(0.1)


def ramp(time, middle, rising, length=0.1):
    """Samples of a straight edge between the rails with its 50% point at middle."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return np.interp(time, [middle - length / 2, middle + length / 2], [low, high])


def store_wave(value, q_delay=0.3, qb_delay=0.32, edge=1.0):
    time = np.arange(0.0, edge + KEEP_NS + 0.1, 0.001)
    columns = {
        "clk": ramp(time, edge, True, RAMP_NS),
        "q": ramp(time, edge + q_delay, value),
        "qb": ramp(time, edge + qb_delay, not value),
    }
    return time, columns


@pytest.mark.parametrize("value", [True, False])
def test_response_of_a_clean_store(value):
    time, columns = store_wave(value)
    found = response(time, columns, value, 1.0)
    assert found.held
    assert found.q_delay == pytest.approx(0.3, abs=1e-6)
    assert found.qb_delay == pytest.approx(0.32, abs=1e-6)


def test_response_of_a_store_that_falls_back():
    time, columns = store_wave(True)
    columns["q"] = np.where(time > 2.5, 0.8 * VDD, columns["q"])
    found = response(time, columns, True, 1.0)
    assert not found.held
    assert found.q_delay == pytest.approx(0.3, abs=1e-6)


def test_response_of_no_store():
    time, columns = store_wave(True)
    columns["q"] = np.zeros_like(time)
    columns["qb"] = np.full_like(time, VDD)
    found = response(time, columns, True, 1.0)
    assert found == Response(None, None, False)


@pytest.mark.parametrize("change", [
    lambda time, columns: (time, {**columns, "q": columns["q"][:-1]}),
    lambda time, columns: (time, {**columns, "qb": np.where(time > 2, np.nan, columns["qb"])}),
    lambda time, columns: (time, {name: columns[name] for name in ("clk", "q")}),
    lambda time, columns: (time[::-1], columns),
    lambda time, columns: (time[time < 2.5], {name: values[time < 2.5]
                                              for name, values in columns.items()}),
    lambda time, columns: (time, {**columns, "clk": np.zeros_like(time)}),
    lambda time, columns: (time, {**columns, "q": np.full_like(time, VDD / 2)}),
])
def test_response_refuses(change):
    time, columns = change(*store_wave(True))
    with pytest.raises(CheckError):
        response(time, columns, True, 1.0)


def test_in_time():
    reference = Response(0.34, 0.36, True)
    assert in_time(Response(0.37, 0.39, True), reference)
    assert not in_time(Response(0.37, 0.40, True), reference)
    assert not in_time(Response(0.34, 0.36, False), reference)
    assert not in_time(Response(None, 0.36, True), reference)
    with pytest.raises(CheckError, match="long pulse"):
        in_time(reference, Response(0.34, None, True))
    with pytest.raises(CheckError, match="long pulse"):
        in_time(reference, Response(0.34, 0.36, False))


def test_rearm():
    time = np.arange(0.0, 3.0, 0.001)
    columns = {"clk": ramp(time, 1.5, False, RAMP_NS), "c3": ramp(time, 1.7, True)}
    assert rearm(time, columns, 1.5) == pytest.approx(0.2, abs=1e-6)
    with pytest.raises(CheckError, match="c3 does not rise"):
        rearm(time, {**columns, "c3": np.zeros_like(time)}, 1.5)
    with pytest.raises(CheckError, match="no falling CLK"):
        rearm(time, {**columns, "clk": np.zeros_like(time)}, 1.5)
    with pytest.raises(CheckError, match="no waveform c3"):
        rearm(time, {"clk": columns["clk"]}, 1.5)


def test_read_run_refuses(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        read_run(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0 0 3.3 3.3 0\n1e-10 0 0 3.3\n")
    with pytest.raises(CheckError, match="columns"):
        read_run(garbled)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="make extract"):
        simulate(Clock(), True, tmp_path / "run", tmp_path / "none.spice")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="not on PATH"):
        simulate(Clock(), True, tmp_path / "run")
