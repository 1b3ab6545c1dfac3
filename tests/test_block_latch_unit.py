"""One latch unit (D with its DB inverter's input) against the fanout target, with the margin on D
(design review E2)."""

from pathlib import Path
from string import Template

import pytest

from swale.block import __main__ as cli
from swale.block import fanout
from swale.block.clocktree import ClockTreeError
from swale.block.netlist import Instance, Netlist, Port

ROOT = Path(__file__).resolve().parents[1]
REPAIR = Template((ROOT / "tests" / "cases" / "block" / "repair.lib").read_text())
SLOW = ROOT / "lib" / "swale_hv_slow_3p00V_125C.lib"
HAIR = 1e-6
MARGIN = fanout.DATA_MARGIN_PF

# with the inverter at 20 ns/pF on its slower edge and D limited to 0.32 ns, the target is
# 0.24 ns and one inverter holds 12 fF; the DB inverter's input and the wiring take 6.5 fF
SLOPE = 20.0
CAPACITY = 0.012
REST = 0.0025 + 2 * fanout.WIRE_PF
EDGE_D = CAPACITY - REST - MARGIN


def text(inverter=(SLOPE, SLOPE / 2), data_pf=(EDGE_D, 0.003), inverter_pf=(0.0025, 0.0024),
         data_limit=0.32, inverter_limit=2.56, gate=(SLOPE, SLOPE), corner="slow_3p00V_125C",
         edit=None):
    fields = dict(inverter_limit=inverter_limit, gate_limit=2.56, clock_limit=0.6, data_limit=data_limit,
                  clock_index_top=2.0)
    for name, (rise, fall) in (("inverter", inverter), ("and", gate), ("or", gate),
                               ("latch", (10.0, 10.0))):
        for edge, slope in (("rise", rise), ("fall", fall)):
            fields[f"{name}_{edge}_low"] = slope * 0.001
            fields[f"{name}_{edge}_high"] = slope * 0.201
    for name, (rise, fall) in (("inverter", inverter_pf), ("gate", (0.004, 0.003)),
                               ("clock", (0.008, 0.007)), ("data", data_pf)):
        fields[f"{name}_rise_pf"] = rise
        fields[f"{name}_fall_pf"] = fall
    found = REPAIR.substitute(fields)
    if corner:
        found = found.replace('time_unit : "1ns";',
                              f'time_unit : "1ns";\n  default_operating_conditions : {corner};', 1)
    if edit:
        assert edit[0] in found
        found = found.replace(edit[0], edit[1], 1)
    return found


def drive(**changes):
    return fanout.Drive(text(**changes))


def data(value, larger_first):
    """D's capacitance with value on the larger edge, rise first or fall first."""
    return (value, 0.003) if larger_first else (0.003, value)


# the unit against the target

@pytest.mark.parametrize("larger_first", [True, False])
@pytest.mark.parametrize("slower", [0, 1])
@pytest.mark.parametrize("excess, meets", [(-HAIR, True), (HAIR, False)])
def test_unit_just_inside_and_just_outside_the_margin(larger_first, slower, excess, meets):
    slopes = [SLOPE / 2, SLOPE / 2]
    slopes[slower] = SLOPE
    unit = fanout.latch_unit(drive(inverter=tuple(slopes),
                                   data_pf=data(EDGE_D + excess, larger_first)))
    assert unit.target == pytest.approx(0.24)
    assert unit.load == pytest.approx(CAPACITY + excess)
    assert unit.capacity == pytest.approx(CAPACITY, abs=1e-8)
    assert unit.meets is meets
    assert (unit.spare > 0) is meets
    if meets:
        assert fanout.check_latch_unit(drive(inverter=tuple(slopes),
                                             data_pf=data(EDGE_D + excess, larger_first))) == unit
    else:
        with pytest.raises(ClockTreeError, match=r"takes hvinv_x1 to 240\.0 ps, 0\.0 ps past the "
                                                 r"240\.0 ps target; the unit must lose 0\.001 fF"):
            fanout.check_latch_unit(drive(inverter=tuple(slopes),
                                          data_pf=data(EDGE_D + excess, larger_first)))


def test_margin_alone_decides():
    # D 0.5 fF over what the margin leaves: within the target without the margin, past it with
    table = drive(data_pf=(EDGE_D + 0.0005, 0.003))
    assert fanout.latch_unit(table, margin=0.0).meets
    unit = fanout.latch_unit(table)
    assert not unit.meets
    assert unit.transition - unit.target == pytest.approx(SLOPE * 0.0005)
    with pytest.raises(ClockTreeError, match=r"10\.0 ps past the 240\.0 ps target; the unit must "
                                             r"lose 0\.500 fF"):
        fanout.check_latch_unit(table)


def test_margin_is_one_femtofarad_on_both_data_pins():
    table = drive()
    assert MARGIN == 0.001
    assert table.load("hvdptpl_x1", "D") == pytest.approx(EDGE_D + MARGIN)
    assert table.load("hvdptpl_x1", "DB") == pytest.approx(EDGE_D + MARGIN)
    assert table.load("hvdptpl_x1", "CLK") == table.cap("hvdptpl_x1", "CLK")
    assert table.load("hvinv_x1", "A") == table.cap("hvinv_x1", "A")


@pytest.mark.parametrize("excess, limit", [(-HAIR, 0.32), (HAIR, 0.32), (-HAIR, 0.3),
                                           (HAIR, 0.3)])
def test_target_follows_d_max_transition(excess, limit):
    capacity = 0.75 * limit / SLOPE
    unit = fanout.latch_unit(drive(data_limit=limit,
                                   data_pf=(capacity - REST - MARGIN + excess, 0.003)))
    assert unit.target == pytest.approx(0.75 * limit)
    assert unit.meets is (excess < 0)


@pytest.mark.parametrize("limits", [(0.32, 0.3), (0.3, 0.32)])
@pytest.mark.parametrize("excess", [-HAIR, HAIR])
def test_target_is_the_lesser_limit_of_d_and_the_db_inverter(limits, excess):
    capacity = 0.75 * 0.3 / SLOPE
    unit = fanout.latch_unit(drive(data_limit=limits[0], inverter_limit=limits[1],
                                   data_pf=(capacity - REST - MARGIN + excess, 0.003)))
    assert unit.target == pytest.approx(0.225)
    assert unit.meets is (excess < 0)


def test_report_lines_say_by_how_much():
    lines = fanout.latch_unit(drive(data_pf=(EDGE_D + 0.0005, 0.003))).lines()
    assert lines[0] == "corner slow_3p00V_125C"
    assert lines[1] == "hvdptpl_x1 D capacitance, rise 5.000 fF, fall 3.000 fF"
    assert lines[2].endswith("= 12.500 fF")
    assert lines[-1] == "the unit misses its target by 10.0 ps, 0.500 fF too much"
    lines = fanout.latch_unit(drive(data_pf=(EDGE_D - 0.0005, 0.003))).lines()
    assert lines[-1] == "the unit meets its target by 10.0 ps, 0.500 fF to spare"


# the trees size latch units with the margin

def single(driver="hvaoi21_x1"):
    """u1 drives one latch unit; the gate's inputs and the clock are ports."""
    netlist = Netlist("blk", [], [], {}, 0)
    clk, a, d, db, q = (netlist.new_net(name) for name in ("clk", "a", "d", "db", "q"))
    netlist.ports = [Port("clk", "input", [clk]), Port("a", "input", [a]),
                     Port("q", "output", [q])]
    if driver == "hvaoi21_x1":
        pins = {"A1": a, "A2": a, "B1": a, "Y": d}
        directions = {"A1": "input", "A2": "input", "B1": "input", "Y": "output"}
    else:
        pins, directions = {"A": a, "Y": d}, {"A": "input", "Y": "output"}
    netlist.instances = [
        Instance("u1", driver, pins, directions),
        Instance("r_0", "hvdptpl_x1", {"CLK": clk, "D": d, "DB": db, "Q": q},
                 {"CLK": "input", "D": "input", "DB": "input", "Q": "output"}),
        Instance("r_0_db", "hvinv_x1", {"A": d, "Y": db}, {"A": "input", "Y": "output"})]
    return netlist, clk


MARGIN_NOT_IN_TREES = ("the trees are sized with the Liberty's D alone (SIZING_MARGIN_PF is 0), because one "
    "hvinv_x1 cannot drive a latch unit with DATA_MARGIN_PF on D; a listed miss, review E2")


@pytest.mark.parametrize("excess, trees", [
    (-HAIR, 0),
    pytest.param(HAIR, 1, marks=pytest.mark.xfail(strict=True, reason=MARGIN_NOT_IN_TREES))])
def test_driver_of_one_latch_unit_is_judged_with_the_margin(excess, trees):
    # the gate at 20 ns/pF reaches 0.24 ns at 12 fF, the inverter at 10 ns/pF drives the tree
    netlist, clock = single()
    table = drive(inverter=(SLOPE / 2, SLOPE / 4), data_pf=(EDGE_D + excess, 0.003))
    repaired = fanout.repair(netlist, table, {clock}, 0.025)
    assert len(repaired) == trees


@pytest.mark.xfail(strict=True, reason=MARGIN_NOT_IN_TREES)
def test_leaf_that_cannot_hold_one_latch_unit_says_by_how_much():
    netlist, clock = single("hvinv_x1")
    table = drive(data_pf=(EDGE_D + 0.0005, 0.003))
    with pytest.raises(ClockTreeError, match=r"a load of 12\.50 fF already takes hvinv_x1 past "
                                             r"240 ps \(to 250\.0 ps, 10\.0 ps over\)"):
        fanout.repair(netlist, table, {clock}, 0.025)


# missing or garbled entries

@pytest.mark.parametrize("old, new, message", [
    ("rise_capacitance : 0.0045;", "", "hvdptpl_x1/D has no rise_capacitance"),
    ("rise_capacitance : 0.0045;", "rise_capacitance : tiny;", "rise_capacitance is 'tiny'"),
    ("max_transition : 0.32;", "", "gives hvdptpl_x1/D no max_transition"),
    ("max_transition : 0.32;", "max_transition : slow;", "max_transition is 'slow'"),
    ("pin (D) {", "pin (E) {", "has no input hvdptpl_x1/D"),
    ("rise_capacitance : 0.0025;", "", "hvinv_x1/A has no rise_capacitance"),
    ('values ("0.02, 4.0200000000000005"', 'values ("0.02, fast"', "not a list of numbers"),
])
def test_missing_or_garbled_entry_fails(old, new, message):
    with pytest.raises(ClockTreeError, match=message):
        fanout.latch_unit(fanout.Drive(text(edit=(old, new))))


def test_unreadable_liberty_fails():
    with pytest.raises(ClockTreeError, match="cannot read the Liberty"):
        fanout.Drive(text()[:-3])


# per-variant figures

def unit_command(tmp_path, liberty_text, *extra):
    path = tmp_path / "variant.lib"
    path.write_text(liberty_text)
    report = tmp_path / "unit.txt"
    status = cli.main(["unit", "--liberty", str(path), "--report", str(report), *extra])
    return status, report.read_text() if report.exists() else None


def test_unit_command_passes_a_unit_within_the_margin(tmp_path, capsys):
    status, report = unit_command(tmp_path, text(data_pf=(EDGE_D - HAIR, 0.003)))
    assert status == 0
    lines = report.splitlines()
    assert lines[-1] == "PASS"
    assert "hvdptpl_x1 D capacitance, rise 4.499 fF, fall 3.000 fF" in lines
    assert "the unit meets its target by 0.0 ps, 0.001 fF to spare" in lines
    assert capsys.readouterr().out == report


def test_unit_command_fails_a_unit_past_the_margin(tmp_path):
    status, report = unit_command(tmp_path, text(data_pf=(EDGE_D + 0.0005, 0.003)))
    assert status == 1
    assert report.splitlines()[-2:] == [
        "FAIL one latch unit takes hvinv_x1 10.0 ps past its target and must lose 0.500 fF",
        "FAIL"]


@pytest.mark.parametrize("corner", ["typ_3p30V_25C", None])
def test_unit_command_refuses_another_corner(tmp_path, capsys, corner):
    status, report = unit_command(tmp_path, text(corner=corner))
    assert status == 1 and report is None
    assert f"a Liberty of {corner}, not slow_3p00V_125C" in capsys.readouterr().err


def test_unit_command_fails_on_a_garbled_liberty(tmp_path, capsys):
    status, report = unit_command(tmp_path, text(edit=("max_transition : 0.32;", "")))
    assert status == 1 and report is None
    assert "no max_transition" in capsys.readouterr().err


def test_unit_command_fails_on_a_missing_liberty(tmp_path, capsys):
    report = tmp_path / "unit.txt"
    assert cli.main(["unit", "--liberty", str(tmp_path / "none.lib"),
                     "--report", str(report)]) == 1
    assert not report.exists()
    assert "none.lib" in capsys.readouterr().err


@pytest.mark.xfail(strict=True, raises=ClockTreeError, reason=(
    "one latch unit of the present latch, 11.185 fF with the 1 fF margin on D's 3.677 fF, takes "
    "hvinv_x1 to 255.1 ps at slow against the 240 ps target; it must lose 0.849 fF "
    "(design review E2)"))
def test_present_latch_unit_meets_its_target_with_the_margin():
    fanout.check_latch_unit(fanout.Drive(SLOW.read_text()))
