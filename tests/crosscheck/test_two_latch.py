import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from checks import ROOT, CheckError, read_figures, run_ngspice
from swale.char import spice
from swale.char.corner import Corner
from swale.dptpl import study

CORNERS = study.CORNERS
LATCH = ROOT / "build/extracted/hvdptpl_x1.spice"
INVERTER = ROOT / "build/extracted/hvinv_x1.spice"

# data present before clock edges 1 to 10
DATA = (1, 0, 0, 1, 1, 1, 0, 1, 0, 0)

# timeline of the ideal sources, ns
PERIOD_NS = 2.0
FIRST_EDGE_NS = 1.0
RAMP_NS = 0.1
DATA_AFTER_NS = 1.2

# reads, ns after the ideal clock edge
SAMPLE_STEP_NS = 0.05
SAMPLE_SPAN_NS = 1.2
READ_BEFORE_NS = 0.1

WIRE_FF = 1.5
LOAD_FF = 25

# a settled read must lie this close to a rail, as a share of the supply
BAND = 0.1

# Extra delay on latch 2's clock. On the extracted cells the padded chain first captures twice
# at 145 ps (typical) and 220 ps (slow), and the direct chain at 15 ps and 40 ps. The direct
# runs at DIRECT_SKEW_PS show that the bench sees a double capture.
SKEW_PS = 50
DIRECT_SKEW_PS = 80
SKEW_SWEEP_PS = range(0, 201, 20)

# cores given to ngspice
WORKERS = 2


def edge_ns(edge):
    return FIRST_EDGE_NS + (edge - 1) * PERIOD_NS


def sample_times(edge):
    """Read times of one edge: through the pulse and the outputs' change, then the settled read."""
    count = round(SAMPLE_SPAN_NS / SAMPLE_STEP_NS)
    start = edge_ns(edge)
    return [start + k * SAMPLE_STEP_NS for k in range(count + 1)] + [
        start + PERIOD_NS - READ_BEFORE_NS]


def measure_name(output, edge, index):
    return f"{output}_e{edge:02d}_s{index:02d}"


def measure_names(edges=len(DATA)):
    return [measure_name(output, edge, index) for output in ("q1", "q2")
            for edge in range(1, edges + 1) for index in range(len(sample_times(edge)))]


# the deck

def data_source(vdd, bits=DATA):
    """The ideal not-D source; its change for edge n is centred DATA_AFTER_NS after edge n-1."""
    level = vdd * (1 - bits[0])
    points = [(0.0, level)]
    for edge in range(2, len(bits) + 1):
        new = vdd * (1 - bits[edge - 1])
        if new == level:
            continue
        middle = edge_ns(edge - 1) + DATA_AFTER_NS
        points += [(middle - RAMP_NS / 2, level), (middle + RAMP_NS / 2, new)]
        level = new
    return "pwl(" + " ".join(f"{time:.6g}n {value:g}" for time, value in points) + ")"


def clock_source(vdd, delay_ps):
    high = PERIOD_NS / 2 - RAMP_NS
    start = FIRST_EDGE_NS - RAMP_NS / 2 + delay_ps * 1e-3
    return (f"pulse(0 {vdd:g} {start:.6g}n {RAMP_NS:g}n {RAMP_NS:g}n {high:g}n "
            f"{PERIOD_NS:g}n)")


def deck(corner, padded, skew_ps, latch=LATCH, inverter=INVERTER, bits=DATA):
    for path in (latch, inverter):
        if not Path(path).is_file():
            raise CheckError(f"{path} is missing, run make extract")
    if skew_ps < 0:
        raise CheckError(f"latch 2's clock cannot come {-skew_ps} ps early in this bench")
    vdd = corner.vdd
    lines = spice.header("hvdptpl_x1 two-latch shift register", corner, latch, spice.kit_root())
    lines += [f".include {Path(inverter).resolve()}", f"vvdd vdd 0 {vdd:g}"]

    # ideal sources
    lines += [f"vclk clk 0 {clock_source(vdd, 0)}", f"vdata nd 0 {data_source(vdd, bits)}"]

    # two-level clock tree
    branch = "clk"
    if skew_ps:
        # A shifted copy of the source stands in for a delay line. A matched lossless line
        # gives the same waveform, but it stretched a run from seconds to minutes.
        lines.append(f"vclkskew clkskew 0 {clock_source(vdd, skew_ps)}")
        branch = "clkskew"
    lines += ["xclk1a clk clk1a vdd 0 hvinv_x1", "xclk1b clk1a clk1 vdd 0 hvinv_x1",
              f"xclk2a {branch} clk2a vdd 0 hvinv_x1", "xclk2b clk2a clk2 vdd 0 hvinv_x1"]

    # latch 1 and its drivers
    lines += ["xd1 nd d1 vdd 0 hvinv_x1", "xdb1 d1 db1 vdd 0 hvinv_x1",
              "xlatch1 clk1 d1 db1 q1 qb1 vdd 0 hvdptpl_x1", "xqb1 qb1 nqb1 vdd 0 hvinv_x1"]

    # hold padding, or none
    d2 = "q1"
    if padded:
        lines += ["xpad1 q1 pad vdd 0 hvinv_x1", "xpad2 pad d2 vdd 0 hvinv_x1"]
        d2 = "d2"

    # latch 2
    lines += [f"xdb2 {d2} db2 vdd 0 hvinv_x1",
              f"xlatch2 clk2 {d2} db2 q2 qb2 vdd 0 hvdptpl_x1", "xqb2 qb2 nqb2 vdd 0 hvinv_x1",
              f"cq2 q2 0 {LOAD_FF}f"]
    nets = ["clk1a", "clk1", "clk2a", "clk2", "d1", "db1", "q1", "qb1"]
    nets += (["pad", "d2"] if padded else []) + ["db2", "q2", "qb2"]
    lines += [f"cw_{net} {net} 0 {WIRE_FF:g}f" for net in nets]

    # reads
    for output in ("q1", "q2"):
        for edge in range(1, len(bits) + 1):
            for index, time in enumerate(sample_times(edge)):
                lines.append(f".meas tran {measure_name(output, edge, index)} "
                             f"find v({output}) at={time:.6g}n")

    stop = edge_ns(len(bits)) + PERIOD_NS
    lines += [f".tran 2p {stop:g}n 0 10p", ".end"]
    return "\n".join(lines) + "\n"


# judging

@dataclass(frozen=True)
class Expected:
    """Levels an output should show around one edge; old is None where it is not yet known."""
    output: str
    edge: int
    old: object
    target: int


def expectations(bits=DATA):
    """Q1 takes the data present before edge n, Q2 what Q1 held before edge n."""
    found = []
    for edge in range(1, len(bits) + 1):
        found.append(Expected("q1", edge, bits[edge - 2] if edge > 1 else None, bits[edge - 1]))
        if edge > 1:
            found.append(Expected("q2", edge, bits[edge - 3] if edge > 2 else None,
                                  bits[edge - 2]))
    return found


def levels(figures, expected, vdd):
    """Volts and logic levels of an output's reads around one edge."""
    volts = []
    for index in range(len(sample_times(expected.edge))):
        name = measure_name(expected.output, expected.edge, index)
        if name not in figures:
            raise CheckError(f"no read {name}")
        volts.append(figures[name])
    return volts, [int(value > vdd / 2) for value in volts]


def shown(volts):
    return " ".join(f"{value:.2f}" for value in volts)


def faults(figures, vdd, bits=DATA):
    """Every edge at which an output does not move exactly one stage, as readable lines."""
    found = []
    for expected in expectations(bits):
        volts, logic = levels(figures, expected, vdd)
        name = expected.output.upper()
        settled = volts[-1]
        wrong = None
        if min(settled, vdd - settled) > BAND * vdd:
            wrong = f"settles at {settled:.2f} V, near neither rail"
        elif logic[-1] != expected.target:
            wrong = f"settles at {logic[-1]}"
        elif sum(a != b for a, b in zip(logic, logic[1:])) > 1:
            wrong = "changes more than once"
        elif expected.old is not None and logic[0] != expected.old:
            wrong = f"starts at {logic[0]}"
        if wrong:
            old = "unknown" if expected.old is None else expected.old
            found.append(f"edge {expected.edge}: {name} {wrong}, expected {old} -> "
                         f"{expected.target}, read {shown(volts)} V")
    return found


def double_captures(figures, vdd, bits=DATA):
    """Edges at which Q1 changes and Q2 settles at Q1's new value."""
    found = []
    for edge in range(2, len(bits) + 1):
        new, old = bits[edge - 1], bits[edge - 2]
        if new == old:
            continue
        volts, logic = levels(figures, Expected("q2", edge, None, old), vdd)
        if logic[-1] == new:
            found.append(edge)
    return found


def largest_clean_skew(outcomes):
    """The largest skew (ps) up to which every swept skew moved one stage per edge, or None."""
    largest = None
    for skew in sorted(outcomes):
        if not outcomes[skew]:
            break
        largest = skew
    return largest


# the runs

def simulate(corner_name, padded, skew_ps, folder, latch=LATCH, inverter=INVERTER):
    corner = study.corner(corner_name)
    text = deck(corner, padded, skew_ps, latch, inverter)
    return corner.vdd, run_ngspice(text, folder, measure_names())


def run_cases(cases, folder):
    """(corner, padded, skew) to (vdd, figures), two ngspice runs at a time."""
    def one(case):
        corner, padded, skew = case
        tag = f"{corner}_{'padded' if padded else 'direct'}_skew{skew}"
        return simulate(corner, padded, skew, Path(folder) / tag)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(zip(cases, pool.map(one, cases)))


CASES = [(corner, padded, skew) for corner in CORNERS
         for padded, skew in ((True, 0), (True, SKEW_PS), (False, 0), (False, DIRECT_SKEW_PS))]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return run_cases(CASES, tmp_path_factory.mktemp("two_latch"))


def chain(corner, padded, skew):
    return f"{corner}, {'padded' if padded else 'Q1 straight to D2'}, latch 2 clock {skew} ps late"


# the chain

@pytest.mark.parametrize("skew", [0, SKEW_PS])
@pytest.mark.parametrize("corner", CORNERS)
def test_padded_chain_moves_one_stage_per_edge(runs, corner, skew):
    vdd, figures = runs[(corner, True, skew)]
    found = faults(figures, vdd)
    assert not found, f"{chain(corner, True, skew)}: " + "; ".join(found)


def check_double_capture(runs, corner, skew):
    vdd, figures = runs[(corner, False, skew)]
    edges = double_captures(figures, vdd)
    assert edges, (f"{chain(corner, False, skew)}: no double capture; "
                   + ("; ".join(faults(figures, vdd)) or "one stage per edge"))


@pytest.mark.parametrize("corner", CORNERS)
def test_direct_chain_captures_twice_with_skew(runs, corner):
    check_double_capture(runs, corner, DIRECT_SKEW_PS)


# design review L1: with Q1 wired straight to D2 the re-designed latch captures twice even with
# no skew; the starting sizing did so only from 15 ps of skew (typical) and 40 ps (slow)
@pytest.mark.parametrize("corner", CORNERS)
def test_direct_chain_captures_twice_at_zero_skew(runs, corner):
    check_double_capture(runs, corner, 0)


# judging checks

def clean_figures(vdd=3.3, bits=DATA, q1_delay=0.4, q2_delay=0.45):
    """Reads of an ideal chain whose outputs switch the given time after each edge, ns."""
    figures = {}
    for output, delay, lag in (("q1", q1_delay, 0), ("q2", q2_delay, 1)):
        for edge in range(1, len(bits) + 1):
            for index, time in enumerate(sample_times(edge)):
                after = edge - lag
                before = after - 1
                value = after if time - edge_ns(edge) >= delay else before
                level = bits[value - 1] if value >= 1 else 0
                figures[measure_name(output, edge, index)] = vdd * level
    return figures


def set_reads(figures, output, edge, volts):
    for index in range(len(sample_times(edge))):
        figures[measure_name(output, edge, index)] = volts(index)


def test_clean_chain_has_no_fault():
    figures = clean_figures()
    assert faults(figures, 3.3) == []
    assert double_captures(figures, 3.3) == []


def test_double_capture_is_seen_with_its_edge():
    figures = clean_figures()
    # at edge 8 Q1 goes from 0 to 1, and Q2 should go from 1 to 0 and stay there
    set_reads(figures, "q2", 8, lambda index: 3.3 if index < 9 or index > 12 else 0.0)
    assert double_captures(figures, 3.3) == [8]
    found = faults(figures, 3.3)
    assert len(found) == 1 and found[0].startswith("edge 8: Q2 settles at 1, expected 1 -> 0")
    assert "read 3.30 3.30" in found[0]


def test_late_single_capture_is_no_fault():
    figures = clean_figures()
    set_reads(figures, "q2", 8, lambda index: 3.3 if index < 24 else 0.0)
    assert faults(figures, 3.3) == []
    assert double_captures(figures, 3.3) == []


def test_glitch_through_the_pulse_is_a_fault():
    figures = clean_figures()
    # edge 6 holds Q2 at 1, so a dip below half the supply in mid-pulse is a fault
    reads = [1.6 if index == 8 else 3.3 for index in range(len(sample_times(6)))]
    set_reads(figures, "q2", 6, lambda index: reads[index])
    assert faults(figures, 3.3) == [
        f"edge 6: Q2 changes more than once, expected 1 -> 1, read {shown(reads)} V"]
    set_reads(figures, "q2", 6, lambda index: 1.7 if index == 8 else 3.3)
    assert faults(figures, 3.3) == []


def test_held_value_that_leaves_is_a_fault():
    figures = clean_figures()
    set_reads(figures, "q1", 5, lambda index: 3.3 if index < 10 else 0.0)
    assert faults(figures, 3.3)[0].startswith("edge 5: Q1 settles at 0")
    set_reads(figures, "q1", 5, lambda index: 0.0 if index < 10 else 3.3)
    assert faults(figures, 3.3)[0].startswith("edge 5: Q1 starts at 0")


def test_output_that_moves_early_is_a_fault():
    figures = clean_figures()
    # edge 3 takes Q2 from 1 to 0, and a move to 0 before the edge shows at edge 2
    set_reads(figures, "q2", 2, lambda index: 3.3 if index < 20 else 0.0)
    assert faults(figures, 3.3)[0].startswith("edge 2: Q2 settles at 0, expected unknown -> 1")

    # Q1 should go from 0 to 1 at edge 4, so it must still read 0 at the edge
    figures = clean_figures()
    set_reads(figures, "q1", 4, lambda index: 3.3)
    found = faults(figures, 3.3)
    assert len(found) == 1 and found[0].startswith("edge 4: Q1 starts at 1, expected 0 -> 1")


@pytest.mark.parametrize("settled, passes", [(0.32, True), (0.34, False), (2.98, True),
                                             (2.96, False)])
def test_settled_read_must_sit_near_a_rail(settled, passes):
    figures = clean_figures()
    # Q1 stores 0 at edge 7 and 1 at edge 8
    edge = 7 if settled < 1.65 else 8
    figures[measure_name("q1", edge, len(sample_times(edge)) - 1)] = settled
    found = [line for line in faults(figures, 3.3) if line.startswith(f"edge {edge}: Q1")]
    assert (found == []) == passes, found


def test_unknown_first_value_is_accepted_once():
    figures = clean_figures()
    set_reads(figures, "q2", 2, lambda index: 0.0 if index < 12 else 3.3)
    assert faults(figures, 3.3) == []
    set_reads(figures, "q2", 3, lambda index: 0.0 if index < 12 else 3.3)
    assert faults(figures, 3.3)[0].startswith("edge 3: Q2 settles at 1, expected 1 -> 0")


def test_missing_read_fails():
    figures = clean_figures()
    del figures[measure_name("q2", 7, 3)]
    with pytest.raises(CheckError, match="no read q2_e07_s03"):
        faults(figures, 3.3)
    with pytest.raises(CheckError, match="no read q2_e07_s03"):
        double_captures(figures, 3.3)


def printed(figures):
    return "\n".join(f"{name:20s}=  {value:.6e}" for name, value in figures.items()) + "\n"


def test_reads_come_back_from_printed_output():
    figures = clean_figures()
    assert read_figures(printed(figures), measure_names()) == pytest.approx(figures)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("q2_e06_s03          =", "q2_e06_s03 missing  ="),
    lambda text: text.replace("q1_e02_s04          =  3.300000e+00", "q1_e02_s04 = 3.3volt"),
    lambda text: text + "q2_e10_s25 = nan\n",
    lambda text: text + "Error: measure q2_e10_s25 failed!\n",
    lambda text: text[:len(text) // 2],
])
def test_garbled_output_fails(change):
    text = change(printed(clean_figures()))
    with pytest.raises(CheckError):
        read_figures(text, measure_names())


def test_expectations_follow_the_data():
    found = {(item.output, item.edge): item for item in expectations((1, 0, 1))}
    assert found[("q1", 1)] == Expected("q1", 1, None, 1)
    assert found[("q1", 3)] == Expected("q1", 3, 0, 1)
    assert found[("q2", 2)] == Expected("q2", 2, None, 1)
    assert found[("q2", 3)] == Expected("q2", 3, 1, 0)
    assert ("q2", 1) not in found


def test_data_covers_both_senses_and_repeats():
    pairs = set(zip(DATA, DATA[1:]))
    assert len(DATA) >= 8 and pairs == {(0, 0), (0, 1), (1, 0), (1, 1)}


@pytest.mark.parametrize("outcomes, largest", [
    ({0: True, 20: True, 40: False, 60: True}, 20),
    ({60: True, 40: False, 20: True, 0: True}, 20),
    ({0: True, 20: True}, 20),
    ({20: True, 0: True}, 20),
    ({0: False, 20: True}, None),
    ({}, None),
])
def test_largest_clean_skew(outcomes, largest):
    assert largest_clean_skew(outcomes) == largest


# the deck and its runs

def test_data_source_and_samples():
    assert data_source(3.3, (1, 1, 0, 1)) == ("pwl(0n 0 4.15n 0 4.25n 3.3 6.15n 3.3 6.25n 0)")
    times = sample_times(2)
    assert times[0] == pytest.approx(3.0) and times[-1] == pytest.approx(4.9)
    assert times[-2] == pytest.approx(3.0 + SAMPLE_SPAN_NS)


def test_deck_wiring():
    corner = study.corner(CORNERS[0])
    padded = deck(corner, True, 0)
    direct = deck(corner, False, 40)
    assert "xpad2 pad d2 vdd 0 hvinv_x1" in padded and "clkskew" not in padded
    assert "xlatch2 clk2 d2 db2 q2 qb2 vdd 0 hvdptpl_x1" in padded
    assert "xlatch2 clk2 q1 db2 q2 qb2 vdd 0 hvdptpl_x1" in direct and "xpad" not in direct
    assert "vclkskew clkskew 0 pulse(0 3.3 0.99n 0.1n 0.1n 0.9n 2n)" in direct
    assert "xclk2a clkskew clk2a vdd 0 hvinv_x1" in direct
    assert " m=" not in padded
    assert padded.count(".meas tran") == len(measure_names())
    with pytest.raises(CheckError, match="early"):
        deck(corner, True, -20)


def test_wrong_kit_process_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        deck(Corner("typ_3p30V_25C", "nokit", 3.3, 25.0), True, 0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="make extract"):
        simulate(CORNERS[0], True, 0, tmp_path / "run", latch=tmp_path / "none.spice")
    with pytest.raises(CheckError, match="make extract"):
        simulate(CORNERS[0], True, 0, tmp_path / "run", inverter=tmp_path / "none.spice")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="not on PATH"):
        simulate(CORNERS[0], True, 0, tmp_path / "run")


def test_failed_run_fails(tmp_path):
    # an inverter netlist without the subcircuit leaves ngspice with unknown instances
    broken = tmp_path / "hvinv_x1.spice"
    broken.write_text("* empty\n")
    with pytest.raises(CheckError, match="ngspice exited"):
        simulate(CORNERS[0], True, 0, tmp_path / "run", inverter=broken)


def skew_sweep(folder, padded=True, corners=CORNERS, skews=SKEW_SWEEP_PS):
    """Largest clean skew of a chain at each corner, and each run's first fault."""
    cases = [(corner, padded, skew) for corner in corners for skew in skews]
    results = run_cases(cases, folder)
    report = {}
    for corner in corners:
        outcomes, notes = {}, {}
        for skew in skews:
            vdd, figures = results[(corner, padded, skew)]
            found = faults(figures, vdd)
            outcomes[skew] = not found
            notes[skew] = found[0] if found else "clean"
        report[corner] = (largest_clean_skew(outcomes), notes)
    return report


if __name__ == "__main__":
    for padded in (True, False):
        kind = "padded" if padded else "direct"
        for corner, (largest, notes) in skew_sweep(Path(sys.argv[1]), padded).items():
            print(f"{corner}, {kind}: largest clean skew {largest} ps")
            for skew, note in notes.items():
                print(f"  {skew:4d} ps  {note}")
