import pytest

from checks import (CORNER, ROOT, VDD, CheckError, agrees, deck_header, finite, liberty_cell,
                    liberty_file, read_subcircuit, run_ngspice, table_entry)

CELL = "hvaoi21_x1"
NETLIST = ROOT / "build/extracted/hvaoi21_x1.spice"

# The deck starts each case from its operating point, while the characteriser reaches it through
# an earlier edge and a settling window. With A1 and A2 high and B1 low, the node between the
# pull-up devices drains through the B1 pMOS, which nearly cuts off near its threshold. It is still
# at 1.15 V when the characteriser's A1 falls, against 0.89 V at the operating point, so the A1
# cases come out about 0.4% apart. The B1 cases agree to a hundredth of a picosecond, and the
# least and the slowest state lie over 25% apart, far beyond twice the tolerance.
TOLERANCE = 0.02

# table point nearest 0.1 ns and 25 fF
ROW, COLUMN = 1, 3
SLEW_NS = 0.08
LOAD_PF = 0.025

RAMP_NS = SLEW_NS / 0.6
LEAD_NS = 1.0
STOP_NS = 6.0

# case: the inputs held, and the falling inputs (joined into one net) that make Y rise
CASES = {
    "b1_a00": ({"A1": 0, "A2": 0}, ("B1",)),
    "b1_a01": ({"A1": 0, "A2": 1}, ("B1",)),
    "b1_a10": ({"A1": 1, "A2": 0}, ("B1",)),
    "a1_alone": ({"A2": 1, "B1": 0}, ("A1",)),
    "a1_a2_joined": ({"B1": 0}, ("A1", "A2")),
}
B1_CASES = ("b1_a00", "b1_a01", "b1_a10")


# liberty

def min_liberty_path():
    main = liberty_file(CORNER)
    path = main.with_name(f"{main.stem}_min.lib")
    if not path.is_file():
        raise CheckError(f"{path} is missing; make lib writes it with --min-out")
    return path


def default_timing(cell, related):
    """The timing group of Y from the pin that carries no when condition."""
    found = [group for group in cell.one("pin", "Y").find("timing")
             if group.attributes.get("related_pin") == related and "when" not in group.attributes]
    if len(found) != 1:
        raise CheckError(f"Y: {len(found)} timing groups from {related} without a when")
    return found[0]


def rise_delay(path, related):
    timing = default_timing(liberty_cell(path, CELL), related)
    return table_entry(timing.one("cell_rise"), ROW, COLUMN, SLEW_NS, LOAD_PF)


# the deck

def delay_deck(ports):
    lines = deck_header("hvaoi21_x1 Y rise in every sensitising state, A1 and A2 also joined",
                        NETLIST)
    lines += [f"vvdd vdd 0 {VDD:g}", "vvss vss 0 0"]
    fall = f"pwl(0 {VDD:g} {LEAD_NS:g}n {VDD:g} {LEAD_NS + RAMP_NS:.6g}n 0)"
    measures, names = [], []
    for case, (held, falling) in CASES.items():
        nets = {"Y": f"y_{case}", "VDD": "vdd", "VSS": "vss"}
        nets.update({pin: f"{pin.lower()}_{case}" for pin in held})
        nets.update({pin: f"in_{case}" for pin in falling})
        lines.append(f"x{case} {' '.join(nets[port.upper()] for port in ports)} {CELL}")
        lines += [f"v{pin.lower()}_{case} {pin.lower()}_{case} 0 {VDD * level:g}"
                  for pin, level in held.items()]
        lines += [f"vin_{case} in_{case} 0 {fall}", f"cload_{case} y_{case} 0 {LOAD_PF * 1e3:g}f"]
        measures += [f".meas tran delay_{case} trig v(in_{case}) val={VDD / 2:g} fall=1 "
                     f"targ v(y_{case}) val={VDD / 2:g} rise=1",
                     f".meas tran start_{case} find v(y_{case}) at={LEAD_NS - 0.01:g}n",
                     f".meas tran end_{case} find v(y_{case}) at={STOP_NS - 0.01:g}n"]
        names += [f"delay_{case}", f"start_{case}", f"end_{case}"]
    lines += [f".tran 1p {STOP_NS:g}n 0 1p", *measures, ".end"]
    return "\n".join(lines) + "\n", names


def simulated_delays(folder):
    """Y rise delay of every case, ns."""
    if not NETLIST.is_file():
        raise CheckError(f"{NETLIST} is missing; make extract writes it")
    ports = read_subcircuit(NETLIST.read_text(), CELL).ports
    if [port.upper() for port in ports] != ["A1", "A2", "B1", "Y", "VDD", "VSS"]:
        raise CheckError(f"{NETLIST}: {CELL} has ports {' '.join(ports)}")
    deck, names = delay_deck(ports)
    figures = finite(run_ngspice(deck, folder, names))
    for case in CASES:
        if abs(figures[f"start_{case}"]) > 0.01 * VDD or \
                abs(figures[f"end_{case}"] - VDD) > 0.01 * VDD:
            raise CheckError(f"{case}: Y goes from {figures[f'start_{case}']:.3f} V to "
                             f"{figures[f'end_{case}']:.3f} V, not from 0 to {VDD:g} V")
    return {case: figures[f"delay_{case}"] * 1e9 for case in CASES}


# comparison

def problems(simulated, stated, slowest_stated):
    """What is wrong with the least-delay entries of B1, A1 and A2 and the main Liberty's B1
    entry against the simulated cases, all in ns."""
    found = []
    b1 = {case: simulated[case] for case in B1_CASES}
    least, slowest = min(b1.values()), max(b1.values())
    if slowest - least <= 2 * TOLERANCE * least:
        found.append("the B1 states lie too close together to tell the least from the slowest")
    if not agrees(stated["B1"], least, TOLERANCE):
        found.append(f"B1 is {stated['B1'] * 1e3:.2f} ps, not the least state's "
                     f"{least * 1e3:.2f} ps")
    if not agrees(slowest_stated, slowest, TOLERANCE):
        found.append(f"the main Liberty's B1 is {slowest_stated * 1e3:.2f} ps, not the slowest "
                     f"state's {slowest * 1e3:.2f} ps")

    joined, alone = simulated["a1_a2_joined"], simulated["a1_alone"]
    if alone - joined <= 2 * TOLERANCE * joined:
        found.append("A1 and A2 falling together are not faster than A1 alone by twice the "
                     "tolerance")
    for pin in ("A1", "A2"):
        if not agrees(stated[pin], joined, TOLERANCE):
            found.append(f"{pin} is {stated[pin] * 1e3:.2f} ps, not the joined inputs' "
                         f"{joined * 1e3:.2f} ps")
    return found


def test_min_liberty_takes_the_least_state(tmp_path):
    path = min_liberty_path()
    stated = {pin: rise_delay(path, pin) for pin in ("B1", "A1", "A2")}
    slowest_stated = rise_delay(liberty_file(CORNER), "B1")
    simulated = simulated_delays(tmp_path / "delays")
    shown = ", ".join(f"{case} {value * 1e3:.2f} ps" for case, value in simulated.items())
    shown += ", least-delay Liberty " + ", ".join(f"{pin} {value * 1e3:.2f} ps"
                                                  for pin, value in stated.items())
    shown += f", main Liberty B1 {slowest_stated * 1e3:.2f} ps"

    assert min(B1_CASES, key=simulated.get) == "b1_a00", shown
    assert problems(simulated, stated, slowest_stated) == [], shown


# comparison and readers on made-up figures

SIMULATED = {"b1_a00": 0.372, "b1_a01": 0.509, "b1_a10": 0.483, "a1_alone": 0.521,
             "a1_a2_joined": 0.386}
STATED = {"B1": 0.372, "A1": 0.385, "A2": 0.385}


def shuffled(order):
    values = [SIMULATED[case] for case in B1_CASES]
    return {**SIMULATED, **dict(zip(B1_CASES, (values[k] for k in order)))}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_least_and_slowest_states_in_any_order(order):
    assert problems(shuffled(order), STATED, 0.509) == []


def test_slowest_state_taken_for_the_least_fails():
    found = problems(SIMULATED, {**STATED, "B1": 0.509}, 0.509)
    assert found == ["B1 is 509.00 ps, not the least state's 372.00 ps"]


def test_single_input_taken_for_the_joined_fails():
    found = problems(SIMULATED, {**STATED, "A1": 0.521}, 0.509)
    assert found == ["A1 is 521.00 ps, not the joined inputs' 386.00 ps"]


@pytest.mark.parametrize("factor, count", [(1 + TOLERANCE * 0.99, 0), (1 + TOLERANCE * 1.01, 1),
                                           (1 - TOLERANCE * 0.99, 0), (1 - TOLERANCE * 1.01, 1)])
def test_tolerance_limit(factor, count):
    assert len(problems(SIMULATED, {**STATED, "B1": 0.372 * factor}, 0.509)) == count


def test_main_liberty_below_the_slowest_state_fails():
    assert problems(SIMULATED, STATED, 0.483) == [
        "the main Liberty's B1 is 483.00 ps, not the slowest state's 509.00 ps"]


@pytest.mark.parametrize("spread, count", [(2 * TOLERANCE * 0.99, 1), (2 * TOLERANCE * 1.01, 0)])
def test_states_too_close_together_fail(spread, count):
    slowest = 0.372 * (1 + spread)
    close = {**SIMULATED, "b1_a01": slowest, "b1_a10": 0.38}
    found = problems(close, STATED, slowest)
    assert len(found) == count and all("too close together" in item for item in found)


@pytest.mark.parametrize("spread, count", [(2 * TOLERANCE * 0.99, 1), (2 * TOLERANCE * 1.01, 0)])
def test_joined_inputs_not_faster_fail(spread, count):
    found = problems({**SIMULATED, "a1_alone": 0.386 * (1 + spread)}, STATED, 0.509)
    assert len(found) == count and all("not faster" in item for item in found)


def test_missing_min_liberty_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SWALE_LIBERTY_DIR", str(tmp_path))
    (tmp_path / f"swale_hv_{CORNER}.lib").write_text("library (x) { }\n")
    with pytest.raises(CheckError, match="_min.lib is missing"):
        min_liberty_path()


def _library(timings):
    return (f"library (swale_hv_{CORNER}_min) {{ operating_conditions ({CORNER}) {{ "
            f"voltage : {VDD:g}; temperature : 25; }} cell ({CELL}) {{ pin (Y) {{ {timings} }} }} "
            "}\n")


@pytest.mark.parametrize("timings, message", [
    ('timing () { related_pin : "B1"; when : "!A1&!A2"; }', "0 timing groups from B1"),
    ('timing () { related_pin : "B1"; } timing () { related_pin : "B1"; }',
     "2 timing groups from B1"),
    ('timing () { related_pin : "B1"; cell_rise (t) { index_1 ("0.03, 0.08"); '
     'index_2 ("0.001, 0.005, 0.012, 0.025"); values ("1, 2, 3, 4", "1, 2, 3, oops"); } }',
     "not a list of numbers"),
    ('timing () { related_pin : "B1"; cell_rise (t) { index_1 ("0.03, 0.1"); '
     'index_2 ("0.001, 0.005, 0.012, 0.025"); values ("1, 2, 3, 4", "1, 2, 3, 4"); } }',
     r"index \(1, 3\) is \(0.1 ns"),
])
def test_garbled_min_liberty_fails(tmp_path, timings, message):
    path = tmp_path / "min.lib"
    path.write_text(_library(timings))
    with pytest.raises((CheckError, ValueError), match=message):
        rise_delay(path, "B1")


def test_min_liberty_entry_read(tmp_path):
    path = tmp_path / "min.lib"
    path.write_text(_library(
        'timing () { related_pin : "B1"; when : "A1&!A2"; } timing () { related_pin : "B1"; '
        'cell_rise (t) { index_1 ("0.03, 0.08"); index_2 ("0.001, 0.005, 0.012, 0.025"); '
        'values ("1, 2, 3, 4", "5, 6, 7, 0.372"); } }'))
    assert rise_delay(path, "B1") == 0.372
