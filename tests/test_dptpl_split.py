from pathlib import Path

import numpy as np
import pytest

from swale.char.corner import read_corner
from swale.dptpl import bench, split, waves
from swale.dptpl.figures import Edge, Point
from swale.dptpl.split import Boundary, SplitError, Stage, Window

PS = 1e-12
NS = 1e-9
VDD = 3.3
TIME = np.linspace(2 * NS, 7 * NS, 5001)
WINDOW = Window(2 * NS, 3 * NS, 5 * NS)


def ramp(start, stop, centre, width=100 * PS, time=TIME):
    return np.interp(time, [centre - width / 2, centre + width / 2], [start, stop])


def rising_data_run():
    """Rising data into the first clock edge at 3 ns, each node a 100 ps ramp centred on its
    50% crossing: D's twin at 3.110 ns, D at 3.066, DB at 3.106, B at 3.248 and Q at 3.437.
    B falls over 200 ps, so it passes 80% 60 ps before its 50% crossing."""
    clock = np.interp(TIME, [2.95 * NS, 3.05 * NS, 3.95 * NS, 4.05 * NS, 4.95 * NS, 5.05 * NS],
                      [0, VDD, VDD, 0, 0, VDD])
    columns = {
        "clk": clock,
        "twind_r": ramp(0, VDD, 3.110 * NS),
        "twindb_r": ramp(VDD, 0, 3.150 * NS),
        "d": ramp(0, VDD, 3.066 * NS),
        "db": ramp(VDD, 0, 3.106 * NS),
        "dut_b": ramp(VDD, 0, 3.248 * NS, 200 * PS),
        "dut_a": ramp(0, VDD, 3.242 * NS),
        "q": ramp(0, VDD, 3.437 * NS),
    }
    return waves.Waves(TIME, columns)


# crossing times and the chain

def test_stage_delays_run_from_crossing_to_crossing():
    run = rising_data_run()
    stages = split.chain("rise", "q")
    found = [split.stage_delay(run, stage, VDD, WINDOW) / PS for stage in stages]
    assert found == pytest.approx([-44, 40, 82, 60, 189], abs=1e-6)
    assert sum(found) == pytest.approx(327, abs=1e-6)


def test_a_crossing_is_interpolated_between_samples():
    time = np.array([0, 1, 2, 3]) * NS
    run = waves.Waves(time, {"d": np.array([0, 1.0, 2.0, 3.3])})
    window = Window(0, 0, 3 * NS)
    found = split.boundary_time(run, Boundary("d", 0.5, "rise"), VDD, window)
    assert found == pytest.approx(1.65 * NS, rel=1e-12)


def test_outputs_are_looked_for_after_the_clock_edge():
    time = np.linspace(0, 4 * NS, 401)
    early_glitch = np.interp(time, [0.5 * NS, 0.6 * NS, 0.7 * NS], [0, VDD, 0])
    q = early_glitch + ramp(0, VDD, 3 * NS, time=time)
    run = waves.Waves(time, {"q": q, "d": q})
    window = Window(0, 2 * NS, 4 * NS)
    assert split.boundary_time(run, Boundary("q", 0.5, "rise"), VDD, window) == \
        pytest.approx(3 * NS)
    assert split.boundary_time(run, Boundary("d", 0.5, "rise"), VDD, window) < 1 * NS


def test_the_driver_stage_starts_at_the_twin_never_at_the_ramp():
    for sense in ("rise", "fall"):
        for output in ("q", "qb"):
            first = split.chain(sense, output)[0]
            assert first.start.node == f"twind_{sense[0]}"
            assert first.stop.node == "d"
            assert "nd" not in first.own


def test_rising_data_passes_db_and_b():
    stages = split.chain("rise", "q")
    assert [stage.name for stage in stages] == [
        split.DRIVER_STAGE, split.INVERTER_STAGE, split.PASS_STAGE,
        split.REGENERATION_STAGE, split.OUTPUT_STAGE]
    assert stages[2].start == Boundary("db", 0.5, "fall")
    assert stages[2].stop == Boundary("dut_b", 0.8, "fall")
    assert stages[4].stop == Boundary("q", 0.5, "rise")


def test_falling_data_passes_a_and_has_no_inverter_stage():
    stages = split.chain("fall", "qb")
    assert split.INVERTER_STAGE not in [stage.name for stage in stages]
    assert stages[1].start == Boundary("d", 0.5, "fall")
    assert stages[1].stop == Boundary("dut_a", 0.8, "fall")
    assert stages[2].stop == Boundary("dut_a", 0.5, "fall")
    assert stages[3].stop == Boundary("qb", 0.5, "rise")


def test_stages_join_end_to_start():
    for sense in ("rise", "fall"):
        for output in ("q", "qb"):
            stages = split.chain(sense, output)
            assert all(a.stop == b.start for a, b in zip(stages, stages[1:]))


def test_the_twin_of_db_leading_is_refused():
    with pytest.raises(SplitError, match="DB's twin crossed first"):
        split.chain("rise", "q", "DB")


# a boundary that never crosses

def test_a_node_that_never_crosses_fails_naming_it():
    run = rising_data_run()
    run.columns["dut_b"] = np.full_like(TIME, 0.9 * VDD)
    stage = split.chain("rise", "q")[2]
    with pytest.raises(SplitError, match=r"B does not fall through 80% of VDD"):
        split.stage_delay(run, stage, VDD, WINDOW)


def test_a_crossing_after_the_window_does_not_count():
    run = rising_data_run()
    run.columns["q"] = ramp(0, VDD, 5.2 * NS)
    with pytest.raises(SplitError, match="Q does not rise"):
        split.stage_delay(run, split.chain("rise", "q")[-1], VDD, WINDOW)


# the sum of the separate runs against the D-Q

@pytest.mark.parametrize("ratio, within", [(1.0999, True), (1.1001, False),
                                           (0.9001, True), (0.8999, False)])
def test_sum_just_inside_and_just_outside_ten_percent(ratio, within):
    dq = 327.4 * PS
    if within:
        assert split.sum_ratio(ratio * dq, dq) == pytest.approx(ratio)
    else:
        with pytest.raises(SplitError, match="outside 10%"):
            split.sum_ratio(ratio * dq, dq)


@pytest.mark.parametrize("total, dq", [(float("nan"), 300 * PS), (300 * PS, 0.0),
                                       (300 * PS, float("inf"))])
def test_a_sum_or_dq_that_is_not_a_number_fails(total, dq):
    with pytest.raises(SplitError, match="cannot compare"):
        split.sum_ratio(total, dq)


# the worse edge of a point, in both orders

def point(q_rise, qb_fall, q_fall, qb_rise):
    rise = Edge("rise", 110 * PS, True, True, q_rise * PS, qb_fall * PS)
    fall = Edge("fall", 110 * PS, True, True, q_fall * PS, qb_rise * PS)
    return Point(rise, fall)


@pytest.mark.parametrize("delays, expected", [
    ((327, 306, 290, 295), ("rise", "q", 327)),
    ((306, 327, 290, 295), ("rise", "qb", 327)),
    ((290, 295, 327, 306), ("fall", "q", 327)),
    ((290, 295, 306, 327), ("fall", "qb", 327)),
])
def test_the_worse_edge_is_the_slowest_of_four(delays, expected):
    sense, output, delay = split.worse_edge(point(*delays))
    assert (sense, output) == expected[:2]
    assert delay == pytest.approx(expected[2] * PS)


def test_a_point_that_missed_an_edge_has_no_worse_edge():
    missed = Point(Edge("rise", 0, True, False), Edge("fall", 0, True, True, 1e-10, 1e-10))
    with pytest.raises(SplitError, match="not captured"):
        split.worse_edge(missed)


def test_the_window_needs_two_clock_edges():
    run = waves.Waves(TIME, {"clk": ramp(0, VDD, 3 * NS)})
    with pytest.raises(SplitError, match="fewer than two rising clock edges"):
        split.edge_window(run, "rise", VDD)


def test_the_window_of_falling_data_starts_half_a_period_before_its_edge():
    window = split.edge_window(rising_data_run(), "fall", VDD)
    assert window.clock == pytest.approx(5 * NS)
    assert window.earliest == pytest.approx(4 * NS)
    assert window.end == pytest.approx(7 * NS)


# waveform files

NAMES = ("d", "dut_b")


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(SplitError, match="cannot read"):
        split.read_run(tmp_path / "stage.dat", NAMES)


@pytest.mark.parametrize("text, message", [
    ("1e-9 0.1 3.2\n2e-9 0.2\n", "2 columns, expected 3"),
    ("1e-9 0.1 3.2\n2e-9 0.2 x\n", "not a number"),
    ("", "no waveform"),
    ("1e-9 0 3.3\n2e-9 0 3.3\n1e-9 0 3.3\n2e-9 0 3.3\n", "2 runs, expected 1"),
])
def test_a_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "stage.dat"
    path.write_text(text)
    with pytest.raises(SplitError, match=message):
        split.read_run(path, NAMES)


def test_a_whole_waveform_file_is_read(tmp_path):
    path = tmp_path / "stage.dat"
    path.write_text("1e-9 0.1 3.2\n2e-9 0.2 3.1\n")
    run = split.read_run(path, NAMES)
    assert run["dut_b"].tolist() == [3.2, 3.1]


# the latch's netlist

EXTRACTED = """* hvdptpl_x1, extracted by Magic
.subckt hvdptpl_x1 CLK D DB Q QB VDD VSS
X0 b dck DB VSS sg13_hv_nmos w=0.6u l=0.45u pre_layout=0
X1 a dck D VSS sg13_hv_nmos w=0.6u l=0.45u pre_layout=0
X2 VDD a b VDD sg13_hv_pmos w=0.4u l=0.4u pre_layout=0
X3 Q b VSS VSS sg13_hv_nmos w=0.6u l=0.45u
+ pre_layout=0
Cw0 a b 6.48e-16
.ends hvdptpl_x1
"""


def test_the_latch_is_read_with_bench_net_names():
    elements, inner = split.latch_elements(EXTRACTED)
    assert inner == ["dut_a", "dut_b", "dut_dck"]
    assert elements[0] == split.Element("xdut_X0", ("dut_b", "dut_dck", "db", "0"),
                                        "sg13_hv_nmos w=0.6u l=0.45u pre_layout=0")
    assert elements[3].tail.endswith("pre_layout=0")
    assert elements[-1].line() == "cdut_Cw0 dut_a dut_b 6.48e-16"


def test_a_schematic_is_read_as_schematic_text_writes_it():
    cdl = (bench.ROOT / "cells/hvdptpl_x1.cdl").read_text()
    elements, inner = split.latch_elements(bench.schematic_text(cdl, 1.5e-15))
    assert {"dut_a", "dut_b", "dut_dck", "dut_dclkb", "dut_c1", "dut_c2", "dut_c3"} <= set(inner)
    assert sum(element.name.startswith("cdut_") for element in elements) == len(inner)


@pytest.mark.parametrize("change, message", [
    (("CLK D DB Q QB VDD VSS", "D CLK DB Q QB VDD VSS"), "has ports D CLK"),
    (("CLK D DB Q QB VDD VSS", "CLK D DB Q VDD VSS"), "has ports CLK D DB Q VDD"),
    (("Cw0 a b 6.48e-16", "Cw0 a b"), "cannot read 'Cw0 a b'"),
    (("X2 VDD a b VDD sg13_hv_pmos", "X2 VDD a b VDD nokit_pmos"), "cannot read 'X2"),
    (("hvdptpl_x1 CLK", "other CLK"), "no .subckt hvdptpl_x1"),
])
def test_a_latch_netlist_that_does_not_fit_fails(change, message):
    with pytest.raises(SplitError, match=message):
        split.latch_elements(EXTRACTED.replace(*change))


def test_a_latch_without_node_b_fails():
    text = EXTRACTED.replace(" b ", " bb ").replace(" b\n", " bb\n")
    with pytest.raises(SplitError, match="has no inner net b"):
        split.latch_elements(text)


def test_two_latches_in_one_netlist_fail():
    with pytest.raises(SplitError, match="two subcircuits"):
        split.latch_elements(EXTRACTED + EXTRACTED)


# stage runs

def test_a_stage_keeps_what_touches_its_nodes_and_plays_back_the_rest():
    elements, _ = split.latch_elements(EXTRACTED)
    deck = bench.DECK.read_text()
    world = split.bench_elements(deck) + elements
    stage = split.chain("rise", "q")[2]
    kept, driven = split.stage_circuit(stage, world)
    assert {element.name for element in kept} == {"xdut_X0", "xdut_X2", "xdut_X3", "cdut_Cw0"}
    assert driven == ["db", "dut_a", "dut_dck", "q"]


def test_the_driver_stage_carries_the_latch_pin_and_the_inverter_of_db():
    elements, _ = split.latch_elements(EXTRACTED)
    world = split.bench_elements(bench.DECK.read_text()) + elements
    kept, driven = split.stage_circuit(split.chain("rise", "q")[0], world)
    assert {"xdrvd", "xdrvdb", "cwd", "xtwind_r", "xtwindb_r", "ctwind_r", "ctwindb_r",
            "xdut_X1"} <= {element.name for element in kept}
    assert "xtwind_f" not in {element.name for element in kept}
    assert driven == ["db", "dut_a", "dut_dck", "nd"]


def test_a_stage_without_a_measured_input_fails_naming_it():
    elements, _ = split.latch_elements(EXTRACTED)
    world = split.bench_elements(bench.DECK.read_text()) + elements
    run = rising_data_run()
    del run.columns["dut_a"]
    corner = read_corner(split.LIMITS, "typ_3p30V_25C")
    with pytest.raises(SplitError, match="no measured waveform of A"):
        split.stage_deck(split.chain("rise", "q")[2], world, run, corner, Path("inv.spice"),
                         {"vdd": "3.3"}, Path("/kit"))


def test_a_bench_deck_without_its_drivers_fails():
    deck = bench.DECK.read_text().replace("cwdb dbdrv 0 {cwire}", "cwdb dbdrv 0 2f")
    with pytest.raises(SplitError, match="no longer holds 'cwdb dbdrv 0 {cwire}'"):
        split.bench_elements(deck)


def test_the_full_run_writes_the_inner_nets(tmp_path):
    corner = read_corner(split.LIMITS, "typ_3p30V_25C")
    latch = tmp_path / "latch.spice"
    latch.write_text(EXTRACTED)
    text = split.full_deck(corner, [latch], 110, ["dut_a", "dut_b"])
    assert "wrdata split.dat v(clk)" in text
    assert text.rstrip().count("v(nd) v(xdut.a) v(xdut.b)") == 1
    assert "wrdata sweep.dat" not in text


def test_a_bench_deck_without_its_sweep_output_fails(tmp_path):
    corner = read_corner(split.LIMITS, "typ_3p30V_25C")
    deck = tmp_path / "deck.sp"
    deck.write_text(bench.DECK.read_text().replace("v(q) v(qb)\n", "v(q)\n"))
    with pytest.raises(SplitError, match="no single line 'wrdata sweep.dat"):
        split.full_deck(corner, [tmp_path / "latch.spice"], 110, ["dut_a"], deck=deck)


def test_bench_parameters_are_read_from_the_deck():
    assert split.deck_params(".param a=1 cwire=1.5f cload=25f\n", ("cwire", "cload")) == \
        {"cwire": "1.5f", "cload": "25f"}
    with pytest.raises(SplitError, match="sets no cload"):
        split.deck_params(".param cwire=1.5f\n", ("cwire", "cload"))


def test_playback_drops_times_that_do_not_rise():
    lines = split.pwl_lines("vplay_d", "d", np.array([0.0, 1e-9, 1e-9, 2e-9]),
                            np.array([0.0, 1.0, 1.1, 2.0]))
    assert lines[0] == "vplay_d d 0 pwl("
    assert lines[1] == "+ 0 0 1e-09 1 2e-09 2"
    assert lines[-1] == "+ )"


@pytest.mark.parametrize("items, expected", [
    (["1.5e-15"], 1.5e-15),
    (["a=2e-15", "b=1e-15"], {"a": 2e-15, "b": 1e-15}),
])
def test_wiring_is_one_value_or_net_by_net(items, expected):
    assert split.wiring_value(items) == expected


@pytest.mark.parametrize("items", [[], ["1.5f"], ["a=2e-15", "b"], ["a=x"]])
def test_garbled_wiring_fails(items):
    with pytest.raises(SplitError):
        split.wiring_value(items)


def test_the_report_says_outside_when_the_sum_misses():
    stages = split.chain("rise", "q")
    result = split.Result("typ_3p30V_25C", 110, 110.01 * PS, "rise", "q", 300 * PS, stages,
                          [60 * PS] * 5, [67 * PS] * 5, "latch", "inv")
    text = split.report(result)
    assert "rising D, Q rise" in text
    assert "| sum | D's twin at 50%, rise | Q at 50%, rise | 300.0 | 335.0 |" in text
    assert "ratio 1.117, outside 10%" in text


def test_the_cli_refuses_wiring_without_a_schematic(tmp_path, capsys):
    code = split.main(["--corner", "typ_3p30V_25C", "--netlist", str(tmp_path / "x.spice"),
                       "--driver", str(tmp_path / "inv.spice"), "--wiring", "1e-15",
                       "--work", str(tmp_path / "work"), "--out", str(tmp_path / "out.txt")])
    assert code == 1
    assert "--wiring goes with --schematic" in capsys.readouterr().err


def test_the_cli_refuses_a_driver_netlist_without_hvinv_x1(tmp_path, capsys):
    latch = tmp_path / "latch.spice"
    latch.write_text(EXTRACTED)
    driver = tmp_path / "inv.spice"
    driver.write_text(".subckt other A Y VDD VSS\n.ends\n")
    code = split.main(["--corner", "typ_3p30V_25C", "--netlist", str(latch),
                       "--driver", str(driver), "--offset-ps", "110",
                       "--work", str(tmp_path / "work"), "--out", str(tmp_path / "out.txt")])
    assert code == 1
    assert "no .subckt hvinv_x1" in capsys.readouterr().err
    assert not (tmp_path / "out.txt").exists()


def test_a_stage_run_starts_its_own_nodes_where_the_full_run_had_them():
    elements, _ = split.latch_elements(EXTRACTED)
    world = split.bench_elements(bench.DECK.read_text()) + elements
    run = rising_data_run()
    for name in ("dut_dck", "dut_fa", "dut_fb", "dut_c3", "qb", "clk"):
        run.columns.setdefault(name, np.zeros_like(TIME))
    corner = read_corner(split.LIMITS, "typ_3p30V_25C")
    deck = split.stage_deck(split.chain("rise", "q")[3], world, run, corner, Path("inv.spice"),
                            {"vdd": "3.3"}, Path("/kit"))
    assert ".ic v(dut_a)=0 v(dut_b)=3.3" in deck.splitlines()
    assert "wrdata stage.dat v(dut_a) v(dut_b)" in deck
    assert "vplay_dut_a" not in deck and "vplay_d d 0 pwl(" in deck
