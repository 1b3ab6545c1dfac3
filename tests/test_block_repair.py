import argparse
import json
import itertools
import math
from pathlib import Path
from string import Template

import pytest

from swale.block import __main__ as cli
from swale.block import derate, fanout, flow, sta
from swale.block.clocktree import ClockTreeError
from swale.block.netlist import Instance, Netlist, Port
from swale.block.sta import Timing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
SLOW = ROOT / "lib" / "swale_hv_slow_3p00V_125C.lib"
REPAIR = Template((CASES / "repair.lib").read_text())
TREE = Template((CASES / "tree.lib").read_text())
ROUTE_LOG = Template((CASES / "route_log.txt").read_text())
HAIR = 1e-6
FINAL = ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef")

DIRECTIONS = {
    "hvinv_x1": {"A": "input", "Y": "output"},
    "hvaoi21_x1": {"A1": "input", "A2": "input", "B1": "input", "Y": "output"},
    "hvdptpl_x1": {"CLK": "input", "D": "input", "DB": "input", "Q": "output"},
}
FUNCTIONS = {
    "hvinv_x1": lambda v: not v["A"],
    "hvaoi21_x1": lambda v: not ((v["A1"] and v["A2"]) or v["B1"]),
}


def repair_liberty(inverter=(9.0, 7.0), gate_and=(12.0, 9.0), gate_or=(11.0, 10.0),
                   latch=(10.0, 8.0), inverter_pf=(0.004, 0.003), gate_pf=(0.004, 0.003),
                   clock_pf=(0.008, 0.007), data_pf=(0.004, 0.003), inverter_limit=0.4,
                   gate_limit=0.4, clock_limit=0.6, data_limit=0.4, clock_index_top=2.0,
                   edit=None):
    """Transitions linear in load (slopes in ns/pF, rise and fall), the same at every slew."""
    fields = dict(inverter_limit=inverter_limit, gate_limit=gate_limit, clock_limit=clock_limit,
                  data_limit=data_limit, clock_index_top=clock_index_top)
    for name, (rise, fall) in (("inverter", inverter), ("and", gate_and), ("or", gate_or),
                               ("latch", latch)):
        for edge, slope in (("rise", rise), ("fall", fall)):
            fields[f"{name}_{edge}_low"] = slope * 0.001
            fields[f"{name}_{edge}_high"] = slope * 0.201
    for name, (rise, fall) in (("inverter", inverter_pf), ("gate", gate_pf), ("clock", clock_pf),
                               ("data", data_pf)):
        fields[f"{name}_rise_pf"] = rise
        fields[f"{name}_fall_pf"] = fall
    template = REPAIR
    if edit:
        assert edit[0] in REPAIR.template
        template = Template(REPAIR.template.replace(edit[0], edit[1], 1))
    return template.substitute(fields)


def drive(**changes):
    return fanout.Drive(repair_liberty(**changes))


def cell(name, kind, **pins):
    return Instance(name, kind, dict(pins), {pin: DIRECTIONS[kind][pin] for pin in pins})


def design(ports, instances, names=None):
    nets = [n for p in ports for n in p.nets] + [n for i in instances for n in i.pins.values()]
    return Netlist("blk", ports, instances, dict(names or {}), max(nets))


def fan(loads, output_port=False):
    """hvaoi21_x1 u1 driving net 10 into hvinv_x1 loads, each to a bit of the output q."""
    ports = [Port("a", "input", [2]), Port("b", "input", [3]), Port("c", "input", [5]),
             Port("q", "output", [20 + k for k in range(loads)])]
    if output_port:
        ports.append(Port("y", "output", [10]))
    instances = [cell("u1", "hvaoi21_x1", A1=2, A2=3, B1=5, Y=10)]
    instances += [cell(f"u_{k}", "hvinv_x1", A=10, Y=20 + k) for k in range(loads)]
    return design(ports, instances)


def wide(count):
    """Net 10 into count latches, each with its DB inverter, and into a NOR (A1 and A2 joined)."""
    ports = [Port("clk", "input", [1]), Port("a", "input", [2]), Port("b", "input", [3]),
             Port("c", "input", [5]), Port("y", "output", [4]),
             Port("q", "output", [200 + k for k in range(count)])]
    instances = [cell("u1", "hvaoi21_x1", A1=2, A2=3, B1=5, Y=10)]
    for k in range(count):
        instances.append(cell(f"r_{k}", "hvdptpl_x1", CLK=1, D=10, DB=300 + k, Q=200 + k))
        instances.append(cell(f"r_{k}_db", "hvinv_x1", A=10, Y=300 + k))
    instances.append(cell("u2", "hvaoi21_x1", A1=10, A2=10, B1=3, Y=4))
    return design(ports, instances)


def evaluate(netlist, values):
    """Latch D and DB pins and the outputs of gates, from values on the input nets."""
    drivers = netlist.drivers()
    known = dict(values)

    def value(net):
        if net not in known:
            instance, _ = drivers[net]
            inputs = {pin: value(n) for pin, n in instance.pins.items()
                      if instance.directions[pin] == "input"}
            known[net] = FUNCTIONS[instance.cell](inputs)
        return known[net]

    found = {f"{i.name}/{pin}": value(net) for i in netlist.instances if i.cell == "hvdptpl_x1"
             for pin, net in i.pins.items() if pin in ("D", "DB")}
    outputs = [n for p in netlist.ports if p.direction == "output" for n in p.nets
               if drivers[n][0].cell in FUNCTIONS]
    found.update({netlist.net_name(n): value(n) for n in outputs})
    return found


def inverters_back(netlist, net, root):
    drivers = netlist.drivers()
    count = 0
    while net != root:
        instance, _ = drivers[net]
        assert instance.cell == "hvinv_x1" and instance.name.startswith("fo")
        net = instance.pins["A"]
        count += 1
    return count


def misses(netlist, table, output_pf, skip=()):
    """Nets whose driver, at its loads' target slew, misses that target."""
    drivers = netlist.drivers()
    inputs = {n for p in netlist.ports if p.direction == "input" for n in p.nets}
    outputs = {n for p in netlist.ports if p.direction == "output" for n in p.nets}
    found = []
    for net, pins in sorted(netlist.loads().items()):
        if net in skip:
            continue
        driver = drivers[net][0].cell if net in drivers else "hvinv_x1"
        assert net in drivers or net in inputs
        total = sum(table.cap(i.cell, p) + fanout.WIRE_PF for i, p in pins)
        total += output_pf if net in outputs else 0.0
        target = fanout.SHARE * min(table.limit(i.cell, p) for i, p in pins)
        if table.transition(driver, target, total) > target:
            found.append(netlist.net_name(net))
    return found


def unit_names(units):
    return [[(i.name, p) for i, p in unit] for unit in units]


# Liberty reading

@pytest.mark.parametrize("rise, fall", [(0.004, 0.003), (0.003, 0.004)])
def test_pin_capacitance_is_the_larger_edge(rise, fall):
    table = drive(inverter_pf=(rise, fall), gate_pf=(rise, fall), clock_pf=(rise, fall),
                  data_pf=(rise, fall))
    for kind, pin in (("hvinv_x1", "A"), ("hvaoi21_x1", "A1"), ("hvaoi21_x1", "B1"),
                      ("hvdptpl_x1", "CLK"), ("hvdptpl_x1", "DB")):
        assert table.cap(kind, pin) == 0.004


def test_plain_capacitance_stands_in_for_both_edges():
    text = repair_liberty().replace("rise_capacitance : 0.004;\n      fall_capacitance : 0.003;",
                                    "capacitance : 0.005;", 1)
    assert fanout.Drive(text).cap("hvinv_x1", "A") == 0.005


def test_pin_without_capacitance_fails():
    text = repair_liberty().replace("rise_capacitance : 0.004;\n      fall_capacitance : 0.003;",
                                    "", 1)
    with pytest.raises(ClockTreeError):
        fanout.Drive(text).cap("hvinv_x1", "A")


def test_garbled_capacitance_fails():
    # float() raises a bare ValueError here, which __main__ does not turn into an error line
    with pytest.raises(ValueError):
        drive(inverter_pf=("fast", 0.003))


def test_input_max_transition_is_read():
    table = drive(inverter_limit=0.45, gate_limit=2.56, data_limit=0.32, clock_limit=0.61)
    assert [table.limit(*p) for p in (("hvinv_x1", "A"), ("hvaoi21_x1", "A2"),
                                      ("hvdptpl_x1", "D"), ("hvdptpl_x1", "CLK"))] == [
        0.45, 2.56, 0.32, 0.61]


def test_pin_without_max_transition_fails():
    text = repair_liberty().replace("max_transition : 0.4;", "", 1)
    with pytest.raises(ClockTreeError, match="gives hvinv_x1/A no max_transition"):
        fanout.Drive(text).limit("hvinv_x1", "A")


def test_unknown_pin_fails():
    with pytest.raises(ClockTreeError, match="has no input hvinv_x1/B"):
        drive().cap("hvinv_x1", "B")


def test_unreadable_liberty_fails():
    with pytest.raises(ClockTreeError, match="cannot read the Liberty"):
        fanout.Drive(repair_liberty()[:-3])


@pytest.mark.parametrize("slowest", range(4))
def test_transition_is_the_slowest_table_of_the_cell(slowest):
    slopes = [10.0, 10.0, 10.0, 10.0]
    slopes[slowest] = 13.0
    table = drive(gate_and=tuple(slopes[:2]), gate_or=tuple(slopes[2:]))
    assert table.transition("hvaoi21_x1", 0.3, 0.02) == pytest.approx(0.26, rel=1e-9)


def test_load_past_the_index_is_infinite():
    table = drive()
    assert table.transition("hvinv_x1", 0.3, 0.201) == pytest.approx(9.0 * 0.201)
    assert table.transition("hvinv_x1", 0.3, 0.201 + HAIR) == math.inf


def test_cell_without_tables_fails():
    with pytest.raises(ClockTreeError, match="no transition table for hvtap"):
        drive().transition("hvtap", 0.3, 0.01)


@pytest.mark.parametrize("old, new", [
    ('values ("$and_rise_low, $and_rise_high"', 'values ("$and_rise_low, $and_rise_high, 1.0"'),
    ('index_2 ("0.001, 0.201");\n          values ("$and_rise_low',
     'index_2 ("0.201, 0.001");\n          values ("$and_rise_low'),
    ('index_2 ("0.001, 0.201");\n          values ("$and_rise_low', 'values ("$and_rise_low'),
])
def test_garbled_table_fails(old, new):
    table = fanout.Drive(repair_liberty(edit=(old, new)))
    with pytest.raises(ClockTreeError):
        table.transition("hvaoi21_x1", 0.3, 0.02)


def test_non_numeric_table_fails():
    # liberty.numbers raises LibertyError, a ValueError that __main__ does not catch either
    table = fanout.Drive(repair_liberty(edit=('"$and_rise_low,', '"fast,')))
    with pytest.raises(ValueError, match="not a list of numbers"):
        table.transition("hvaoi21_x1", 0.3, 0.02)


# fanout of one inverter

@pytest.mark.parametrize("slower", [0, 1])
@pytest.mark.parametrize("excess, count", [(HAIR, 4), (-HAIR, 5)])
def test_transition_just_over_the_target_lowers_the_fanout(slower, excess, count):
    # five loads of 6 fF put the slower edge at 0.3 ns times (1 + excess)
    slopes = [5.0, 5.0]
    slopes[slower] = 10.0 * (1 + excess)
    assert drive(inverter=tuple(slopes)).fanout(0.006, 0.3) == count


def test_first_load_over_the_target_fails():
    with pytest.raises(ClockTreeError, match="a load of 6.00 fF already takes hvinv_x1 past "
                                             "300 ps"):
        drive(inverter=(60.0, 5.0)).fanout(0.006, 0.3)


# units that share a leaf

@pytest.mark.parametrize("reverse", [False, True])
def test_units_keep_a_latch_with_its_db_inverter_and_a_nor_together(reverse):
    netlist = design([Port("clk", "input", [1]), Port("b", "input", [3])], [
        cell("r_0", "hvdptpl_x1", CLK=1, D=10, DB=40, Q=20),
        cell("r_0_db", "hvinv_x1", A=10, Y=40),
        cell("r_1", "hvdptpl_x1", CLK=1, D=10, DB=41, Q=21),
        cell("r_1_db", "hvinv_x1", A=10, Y=41),
        cell("u1", "hvaoi21_x1", A1=10, A2=10, B1=3, Y=22),
        cell("u2", "hvaoi21_x1", A1=3, A2=3, B1=10, Y=23),
    ])
    if reverse:
        netlist.instances.reverse()
    units = fanout._units(netlist, netlist.loads()[10])
    assert unit_names(units) == [[("r_0", "D"), ("r_0_db", "A")],
                                 [("r_1", "D"), ("r_1_db", "A")],
                                 [("u1", "A1"), ("u1", "A2")], [("u2", "B1")]]


def test_db_inverter_apart_from_its_latch_fails():
    netlist = design([Port("clk", "input", [1]), Port("a", "input", [2])], [
        cell("r_0", "hvdptpl_x1", CLK=1, D=2, DB=40, Q=20),
        cell("r_0_db", "hvinv_x1", A=10, Y=40),
        cell("u1", "hvinv_x1", A=10, Y=21),
    ])
    with pytest.raises(ClockTreeError, match="r_0_db is apart from its latch"):
        fanout._units(netlist, netlist.loads()[10])


def test_latch_without_its_db_inverter_fails():
    netlist = design([Port("clk", "input", [1]), Port("a", "input", [2])], [
        cell("r_0", "hvdptpl_x1", CLK=1, D=10, DB=40, Q=20),
        cell("r_0_db", "hvinv_x1", A=2, Y=40),
        cell("u1", "hvinv_x1", A=10, Y=21),
    ])
    with pytest.raises(ClockTreeError, match="latch r_0's DB inverter is not on its D net"):
        fanout._units(netlist, netlist.loads()[10])


# repair

@pytest.mark.parametrize("excess, trees", [(-HAIR, 0), (HAIR, 1)])
def test_driver_at_the_target_is_left_alone(excess, trees):
    # five hvinv_x1 loads of 4 fF plus 2 fF of wiring put the driver at 0.3 ns times (1 + excess)
    netlist = fan(5)
    table = drive(gate_and=(10.0 * (1 + excess), 5.0), gate_or=(5.0, 5.0))
    repaired = fanout.repair(netlist, table, set(), 0.025)
    assert len(repaired) == trees
    if trees:
        assert repaired[0][:2] == ("n10", 5)
    assert misses(netlist, table, 0.025) == []


@pytest.mark.parametrize("limits", [(0.4, 0.3), (0.3, 0.4)])
@pytest.mark.parametrize("reverse", [False, True])
def test_target_is_the_least_over_the_loads(limits, reverse):
    # 18 fF at 14 ns/pF gives 0.252 ns, between 0.75 of 0.3 ns and 0.75 of 0.4 ns
    netlist = design([Port("clk", "input", [1]), Port("a", "input", [2]),
                      Port("q", "output", [21])], [
        cell("u1", "hvaoi21_x1", A1=2, A2=2, B1=2, Y=10),
        cell("u_0", "hvinv_x1", A=10, Y=21),
        cell("r_0", "hvdptpl_x1", CLK=1, D=10, DB=40, Q=20),
        cell("r_0_db", "hvinv_x1", A=10, Y=40),
    ])
    if reverse:
        netlist.instances.reverse()
    table = drive(gate_and=(14.0, 5.0), gate_or=(5.0, 5.0), inverter_limit=limits[0],
                  data_limit=limits[1], inverter=(5.0, 5.0))
    assert table.transition("hvaoi21_x1", 0.225, 0.018) == pytest.approx(0.252)
    repaired = fanout.repair(netlist, table, set(), 0.025)
    assert [r[:2] for r in repaired] == [("n10", 2)]
    assert misses(netlist, table, 0.025) == []


@pytest.mark.parametrize("excess, trees", [(-HAIR, 0), (HAIR, 1)])
def test_output_port_adds_the_output_load(excess, trees):
    # three loads of 6 fF and 12 fF on the port at 10 ns/pF put the driver at 0.3 ns times
    # (1 + excess)
    table = drive(gate_and=(10.0, 5.0), gate_or=(5.0, 5.0))
    output_pf = 0.012 + 0.03 * excess
    assert len(fanout.repair(fan(3, output_port=True), table, set(), output_pf)) == trees
    assert fanout.repair(fan(3), table, set(), output_pf) == []


def test_nets_in_skip_are_left_alone():
    netlist = wide(6)
    before = [dict(i.pins) for i in netlist.instances]
    assert fanout.repair(netlist, drive(), {1, 10}, 0.025) == []
    assert [i.pins for i in netlist.instances] == before


def test_input_port_is_driven_as_the_input_cell():
    netlist = design([Port("a", "input", [2]), Port("q", "output", [20, 21, 22, 23, 24])],
                     [cell(f"u_{k}", "hvinv_x1", A=2, Y=20 + k) for k in range(5)],
                     {2: "a"})
    assert fanout.repair(netlist, drive(), set(), 0.025) == []
    repaired = fanout.repair(netlist, drive(), set(), 0.025, input_cell="hvaoi21_x1")
    assert [r[:2] for r in repaired] == [("a", 5)]


@pytest.mark.parametrize("count, levels", [(2, [2, 1]), (6, [4, 1]), (30, [16, 4, 1, 1])])
def test_tree_keeps_even_depth_and_the_logic(count, levels):
    netlist = wide(count)
    inputs = [2, 3, 5]
    before = [evaluate(netlist, dict(zip(inputs, bits)))
              for bits in itertools.product([False, True], repeat=3)]
    table = drive()
    assert fanout.repair(netlist, table, {1}, 0.025) == [("n10", count + 1, levels)]

    by_name = {i.name: i for i in netlist.instances}
    depths = set()
    for k in range(count):
        latch, inverter = by_name[f"r_{k}"], by_name[f"r_{k}_db"]
        assert latch.pins["D"] == inverter.pins["A"] != 10
        depths.add(inverters_back(netlist, latch.pins["D"], 10))
    assert by_name["u2"].pins["A1"] == by_name["u2"].pins["A2"] != 10
    depths.add(inverters_back(netlist, by_name["u2"].pins["A1"], 10))
    assert depths == {len(levels)}

    after = [evaluate(netlist, dict(zip(inputs, bits)))
             for bits in itertools.product([False, True], repeat=3)]
    assert after == before
    assert misses(netlist, table, 0.025, skip={1}) == []


def test_undriven_net_fails():
    netlist = design([Port("q", "output", [20])], [cell("u_0", "hvinv_x1", A=10, Y=20)])
    with pytest.raises(ClockTreeError, match="net n10 has no driver"):
        fanout.repair(netlist, drive(), set(), 0.025)


def repaired_or_refused(netlist, table, output_pf):
    try:
        fanout.repair(netlist, table, set(), output_pf)
    except ClockTreeError:
        return []
    return misses(netlist, table, output_pf)


def test_inverter_that_drives_one_inverter_alone_builds_no_wider_tree():
    # a 10 fF inverter input at 20 ns/pF: one inverter load takes 0.24 ns, two take 0.48 ns
    ports = [Port("a", "input", [2]), Port("b", "input", [3]), Port("c", "input", [5]),
             Port("e", "input", [50 + k for k in range(6)]),
             Port("q", "output", [20 + k for k in range(6)])]
    instances = [cell("u1", "hvaoi21_x1", A1=2, A2=3, B1=5, Y=10)]
    instances += [cell(f"u_{k}", "hvaoi21_x1", A1=50 + k, A2=50 + k, B1=10, Y=20 + k)
                  for k in range(6)]
    table = drive(inverter=(20.0, 20.0), inverter_pf=(0.010, 0.010))
    assert table.fanout(0.012, 0.3) == 1
    assert repaired_or_refused(design(ports, instances), table, 0.025) == []


def test_output_load_alone_past_the_target_does_not_pass():
    # 50 fF on the port at 12 ns/pF is 0.6 ns, twice the target
    assert repaired_or_refused(fan(2, output_port=True), drive(), 0.05) == []


def test_latch_driving_one_inverter_is_left_alone():
    netlist = design([Port("clk", "input", [1]), Port("a", "input", [2]),
                      Port("q", "output", [21])], [
        cell("r_0", "hvdptpl_x1", CLK=1, D=2, DB=40, Q=20),
        cell("r_0_db", "hvinv_x1", A=2, Y=40),
        cell("u_0", "hvinv_x1", A=20, Y=21),
    ], {20: "r_0_q"})
    # inverter inputs allow 2.56 ns, so the target is 1.92 ns, past the 0.64 ns clock index
    table = drive(inverter_limit=2.56, clock_index_top=0.64)
    assert table.transition("hvdptpl_x1", 0.64, 0.006) < 0.1
    assert fanout.repair(netlist, table, {1, 2}, 0.025) == []


def test_latch_driving_one_inverter_is_left_alone_at_the_slow_corner():
    netlist = design([Port("clk", "input", [1]), Port("a", "input", [2]),
                      Port("q", "output", [21])], [
        cell("r_0", "hvdptpl_x1", CLK=1, D=2, DB=40, Q=20),
        cell("r_0_db", "hvinv_x1", A=2, Y=40),
        cell("u_0", "hvinv_x1", A=20, Y=21),
    ], {20: "r_0_q"})
    repaired = fanout.repair(netlist, fanout.Drive(SLOW.read_text()), {1, 2}, 0.025)
    assert "r_0_q" not in [name for name, _, _ in repaired]


# flow logs

def flow_tree(tmp_path, first=224, last=0, net=0, pin=0):
    work = tmp_path / "orfs"
    logs = work / "logs" / "ihp-sg13g2" / "blk" / "base"
    results = work / "results" / "ihp-sg13g2" / "blk" / "base"
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    (logs / "3_3_place_gp.log").write_text(
        "[WARNING GPL-0302] Target density 0.6000 is too low for the available free area.\n")
    (logs / "5_2_route.log").write_text(ROUTE_LOG.substitute(first=first, last=last, net=net,
                                                              pin=pin))
    for name in FINAL:
        (results / name).write_bytes(b"\0")
    return work, logs, results


def edit_route(logs, old, new):
    path = logs / "5_2_route.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_clean_flow_passes(tmp_path):
    work, _, results = flow_tree(tmp_path)
    assert flow.check_logs(work, results) == ([], 0, [0, 0])


@pytest.mark.parametrize("log", ["2_1_floorplan.log", "3_3_place_gp.log", "5_2_route.log",
                                 "6_report.log"])
def test_rsz_0022_in_any_log_fails(tmp_path, log):
    work, logs, results = flow_tree(tmp_path)
    with open(logs / log, "a") as out:
        out.write("[WARNING RSZ-0022] no buffers found.\n")
    problems, _, _ = flow.check_logs(work, results)
    assert problems == [f"{log}: RSZ-0022, a step looked for a buffer"]


def test_error_line_fails(tmp_path):
    work, logs, results = flow_tree(tmp_path)
    (logs / "5_1_grt.log").write_text("[INFO GRT-0020] Min routing layer: Metal2\n"
                                      "[ERROR GRT-0119] Routing congestion too high.\n")
    problems, _, _ = flow.check_logs(work, results)
    assert problems == ["5_1_grt.log: [ERROR GRT-0119] Routing congestion too high."]


@pytest.mark.parametrize("first, last, passes", [(224, 0, True), (1, 0, True), (0, 1, False),
                                                 (224, 1, False)])
def test_last_detailed_route_count_decides(tmp_path, first, last, passes):
    work, _, results = flow_tree(tmp_path, first=first, last=last)
    problems, route, _ = flow.check_logs(work, results)
    assert route == last
    assert problems == ([] if passes else [f"detailed routing ended with {last} violations"])


@pytest.mark.parametrize("damage", ["drop", "garble"])
def test_route_log_without_a_count_fails(tmp_path, damage):
    work, logs, results = flow_tree(tmp_path)
    path = logs / "5_2_route.log"
    lines = path.read_text().splitlines()
    if damage == "drop":
        lines = [line for line in lines if "Number of violations" not in line]
    else:
        lines = [line.replace("= 0.", "= none.") for line in lines]
        lines = [line for line in lines if "= 224." not in line]
    path.write_text("\n".join(lines) + "\n")
    problems, route, _ = flow.check_logs(work, results)
    assert route is None
    assert problems == ["the detailed route log gives no violation count"]


def test_missing_route_log_fails(tmp_path):
    work, logs, results = flow_tree(tmp_path)
    (logs / "5_2_route.log").unlink()
    problems, _, _ = flow.check_logs(work, results)
    assert "the detailed route log gives no violation count" in problems
    assert "check_antennas reported no pin and net counts" in problems


@pytest.mark.parametrize("net, pin, passes", [(0, 0, True), (1, 0, False), (0, 1, False)])
def test_antenna_counts(tmp_path, net, pin, passes):
    work, _, results = flow_tree(tmp_path, net=net, pin=pin)
    problems, _, antennas = flow.check_logs(work, results)
    assert antennas == [net, pin]
    assert problems == ([] if passes else [f"check_antennas found violations: {[net, pin]}"])


@pytest.mark.parametrize("kept", ["net", "pin", None])
def test_fewer_than_two_antenna_counts_fail(tmp_path, kept):
    work, logs, results = flow_tree(tmp_path)
    for kind in ("net", "pin"):
        if kind != kept:
            edit_route(logs, f"Found 0 {kind} violations.", "")
    problems, _, _ = flow.check_logs(work, results)
    assert problems == ["check_antennas reported no pin and net counts"]


def test_two_pin_counts_without_a_net_count_fail(tmp_path):
    work, logs, results = flow_tree(tmp_path)
    edit_route(logs, "[INFO ANT-0002] Found 0 net violations.",
               "[INFO ANT-0001] Found 0 pin violations.")
    problems, _, _ = flow.check_logs(work, results)
    assert problems


@pytest.mark.parametrize("name", FINAL)
def test_missing_final_file_fails(tmp_path, name):
    work, _, results = flow_tree(tmp_path)
    (results / name).unlink()
    problems, _, _ = flow.check_logs(work, results)
    assert problems == [f"the flow wrote no {name}"]


def test_no_logs_fail(tmp_path):
    work, logs, results = flow_tree(tmp_path)
    for log in logs.iterdir():
        log.unlink()
    problems, _, _ = flow.check_logs(work, results)
    assert problems == [f"no flow log under {work}"]


# timing verdict

def tree_liberty():
    return TREE.substitute(rise_low=0.01, rise_high=2.01, fall_low=0.005, fall_high=1.005,
                           clock_rise_pf=0.008, clock_fall_pf=0.007, inverter_rise_pf=0.0025,
                           inverter_fall_pf=0.0024, max_transition="0.4")


ROWS = [("Q", "rise", 352.3, 416.2, 1.1814), ("QB", "fall", 368.0, 401.2, 1.0902)]
LEAST_PS = 340.0


ARC = ("r_a/Q", 0.5, 0.6)


def timing_of(corner, derate_factor, path_factor=None, **changes):
    """The timed path through r_a's CLK->Q fall shows path_factor (default: the derate)."""
    fields = dict(setup={"r_a/D": 1.0, "r_b/DB": 2.0, "q": 3.0},
                  hold={"r_a/D": 0.2, "r_b/DB": 0.3, "q": 0.5},
                  clock_slew={"r_a/CLK": 0.3, "r_b/CLK": 0.2},
                  setup_problems=[], limit_lines=[], arc=ARC)
    fields.update(changes)
    shown = derate_factor if path_factor is None else path_factor
    return Timing(corner, derate_factor, "blk.spef", arc_path_ns=shown * ARC[2], **fields)


def sta_args(tmp_path, corners=("typ_3p30V_25C",)):
    liberty = tmp_path / "tree.lib"
    liberty.write_text(tree_liberty())
    return argparse.Namespace(
        netlist=str(tmp_path / "blk.v"), spef=str(tmp_path / "blk.spef"), top="blk",
        sdc=str(tmp_path / "blk.sdc"), asynchronous=[],
        corner=[sta.Corner(name, liberty, liberty) for name in corners],
        figures=str(tmp_path / "{corner}_figures.txt"), deck=str(tmp_path / "dptpl.sp"),
        work=str(tmp_path / "sta"), report=str(tmp_path / "report" / "sta.txt"), joined=None)


def fake_sta(monkeypatch, changes=None, factor=1.1814, readback=None, path_factor=None):
    """derate.from_files gives factor; sta.run gives a Timing with changes by corner."""
    asked = []
    monkeypatch.setattr(derate, "from_files",
                        lambda liberty, figures, deck: (factor, ROWS, LEAST_PS))

    def run(corner, netlist, top, sdc, folder, spef=None):
        asked.append((corner.name, corner.derate, spef))
        return timing_of(corner.name, corner.derate if readback is None else readback,
                         path_factor, **(changes or {}).get(corner.name, {}))

    monkeypatch.setattr(sta, "run", run)
    return asked


def verdict(tmp_path, monkeypatch, corners=("typ_3p30V_25C",), **fake):
    args = sta_args(tmp_path, corners)
    asked = fake_sta(monkeypatch, **fake)
    status = cli.command_sta(args)
    lines = Path(args.report).read_text().splitlines()
    assert lines[-1] == ("FAIL" if status else "PASS")
    assert [name for name, _, _ in asked] == list(corners)
    return status, lines


def test_clean_timing_passes(tmp_path, monkeypatch):
    status, lines = verdict(tmp_path, monkeypatch)
    assert status == 0
    assert ("  late derate of hvdptpl_x1 cell delays 1.1814; the timed path from r_a/CLK shows "
            "1.1814") in lines
    assert "  CLK->Q rise: Liberty 352.3 ps, block arrangement 416.2 ps, ratio 1.1814" in lines
    assert not any(line.startswith("FAIL") for line in lines)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("slack, passes", [(-HAIR, False), (0.0, True)])
def test_negative_slack_fails(tmp_path, monkeypatch, kind, slack, passes):
    slacks = getattr(timing_of("typ_3p30V_25C", 1.0), kind)
    slacks["r_b/DB"] = slack
    status, lines = verdict(tmp_path, monkeypatch, changes={"typ_3p30V_25C": {kind: slacks}})
    assert status == (0 if passes else 1)
    assert f"  worst {kind} slack {slack:.4f} ns at r_b/DB" in lines
    if not passes:
        assert f"FAIL typ_3p30V_25C: negative {kind} slack -0.0000 ns at r_b/DB" in lines


@pytest.mark.parametrize("excess, passes", [(HAIR, False), (-HAIR, True)])
def test_clock_slew_against_the_clk_max_transition(tmp_path, monkeypatch, excess, passes):
    slews = {"r_a/CLK": 0.3, "r_b/CLK": 0.4 * (1 + excess)}
    status, lines = verdict(tmp_path, monkeypatch,
                            changes={"typ_3p30V_25C": {"clock_slew": slews}})
    assert status == (0 if passes else 1)
    assert ("  largest clock slew at a latch 400.0 ps at r_b/CLK, CLK max_transition 400.0 ps"
            in lines)
    assert any("clock slew 400.0 ps at r_b/CLK is over" in line for line in lines) != passes


@pytest.mark.parametrize("slews, pin", [
    ({"r_a/CLK": 0.41, "r_b/CLK": 0.2}, "r_a/CLK"),
    ({"r_b/CLK": 0.2, "r_a/CLK": 0.41}, "r_a/CLK"),
    ({"r_a/CLK": 0.2, "r_b/CLK": 0.41}, "r_b/CLK"),
    ({"r_b/CLK": 0.41, "r_a/CLK": 0.2}, "r_b/CLK"),
])
def test_largest_clock_slew_is_picked_in_any_order(tmp_path, monkeypatch, slews, pin):
    status, lines = verdict(tmp_path, monkeypatch,
                            changes={"typ_3p30V_25C": {"clock_slew": slews}})
    assert status == 1
    assert (f"  largest clock slew at a latch 410.0 ps at {pin}, CLK max_transition 400.0 ps"
            in lines)


@pytest.mark.parametrize("field, line, message", [
    ("setup_problems", "Warning: There is 1 unclocked register/latch pin.", "check_setup"),
    ("limit_lines", "r_a/D 0.3300 0.3200 -0.0100 (VIOLATED)", "limit"),
])
def test_check_setup_or_limit_line_fails(tmp_path, monkeypatch, field, line, message):
    status, lines = verdict(tmp_path, monkeypatch, changes={"typ_3p30V_25C": {field: [line]}})
    assert status == 1
    assert f"FAIL typ_3p30V_25C: {message}: {line}" in lines


@pytest.mark.parametrize("readback, passes", [(1.1814 + HAIR, False), (1.1814 - HAIR, False),
                                              (1.1814, True)])
def test_derate_read_back_must_be_the_one_asked(tmp_path, monkeypatch, readback, passes):
    status, lines = verdict(tmp_path, monkeypatch, readback=readback)
    assert status == (0 if passes else 1)
    assert any("OpenSTA timed the latch with a derate of" in line for line in lines) != passes


@pytest.mark.parametrize("path_factor, passes", [(1.1814 * 1.0051, False), (1.1814 * 0.9949, False),
                                                 (1.1814 * 1.0049, True), (1.1814 * 0.9951, True)])
def test_timed_path_must_show_the_derate(tmp_path, monkeypatch, path_factor, passes):
    # the JSON report gives four digits, so the path may differ from the factor by 0.5%
    status, lines = verdict(tmp_path, monkeypatch, path_factor=path_factor)
    assert status == (0 if passes else 1)
    assert any("OpenSTA timed the latch with a derate of" in line for line in lines) != passes


@pytest.mark.parametrize("failing", ["typ_3p30V_25C", "slow_3p00V_125C"])
@pytest.mark.parametrize("corners", [("typ_3p30V_25C", "slow_3p00V_125C"),
                                     ("slow_3p00V_125C", "typ_3p30V_25C")])
def test_one_failing_corner_fails_the_block(tmp_path, monkeypatch, failing, corners):
    hold_slacks = {"r_a/D": -0.01, "r_b/DB": 0.3, "q": 0.5}
    status, lines = verdict(tmp_path, monkeypatch, corners,
                            changes={failing: {"hold": hold_slacks}})
    assert status == 1
    assert [line for line in lines if line.startswith("FAIL ")] == [
        f"FAIL {failing}: negative hold slack -0.0100 ns at r_a/D"]


def test_asked_derate_and_parasitics_reach_opensta(tmp_path, monkeypatch):
    args = sta_args(tmp_path)
    asked = fake_sta(monkeypatch, factor=1.25)
    assert cli.command_sta(args) == 0
    assert asked == [("typ_3p30V_25C", 1.25, args.spef)]


def main_args(tmp_path, report):
    liberty = tmp_path / "tree.lib"
    liberty.write_text(tree_liberty())
    return ["sta", "--netlist", str(tmp_path / "blk.v"), "--spef", str(tmp_path / "blk.spef"),
            "--top", "blk", "--sdc", str(tmp_path / "blk.sdc"),
            "--corner", f"typ_3p30V_25C:{liberty}:{liberty}",
            "--figures", str(tmp_path / "{corner}_figures.txt"),
            "--deck", str(tmp_path / "dptpl.sp"), "--work", str(tmp_path / "sta"),
            "--report", str(report)]


def no_opensta(*args, **kwargs):
    raise AssertionError("OpenSTA was reached")


def test_missing_bench_figures_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sta, "run", no_opensta)
    assert cli.main(main_args(tmp_path, tmp_path / "sta.txt")) == 1
    assert "error: cannot read the bench figures" in capsys.readouterr().err


def test_liberty_without_a_clk_max_transition_fails(tmp_path, monkeypatch, capsys):
    fake_sta(monkeypatch)
    arguments = main_args(tmp_path, tmp_path / "sta.txt")
    (tmp_path / "tree.lib").write_text(tree_liberty().replace("max_transition : 0.4;", ""))
    assert cli.main(arguments) == 1
    assert "error: pin CLK has no max_transition" in capsys.readouterr().err


def test_untimed_endpoint_fails(tmp_path, monkeypatch, capsys):
    fake_sta(monkeypatch, changes={"typ_3p30V_25C": {"hold": {"r_a/D": math.inf, "r_b/DB": 0.3,
                                                                 "q": 0.5}}})
    assert cli.main(main_args(tmp_path, tmp_path / "sta.txt")) == 1
    assert "unconstrained endpoints r_a/D" in capsys.readouterr().err


def test_garbled_corner_derate_is_refused(tmp_path):
    arguments = main_args(tmp_path, tmp_path / "sta.txt")
    arguments[arguments.index("--corner") + 1] += ":fast"
    with pytest.raises(SystemExit) as stop:
        cli.main(arguments)
    assert stop.value.code == 2


def test_report_is_written_through_main(tmp_path, monkeypatch):
    fake_sta(monkeypatch)
    report = tmp_path / "new" / "sta.txt"
    assert cli.main(main_args(tmp_path, report)) == 0
    assert report.read_text().splitlines()[-1] == "PASS"


def test_failed_run_leaves_no_passing_report(tmp_path, monkeypatch):
    report = tmp_path / "sta.txt"
    report.write_text("PASS\n")
    monkeypatch.setattr(sta, "run", no_opensta)
    assert cli.main(main_args(tmp_path, report)) == 1
    assert not report.exists() or report.read_text().splitlines()[-1:] != ["PASS"]


# the derate read back from a timed path

def probe_report(start="r_a/Q", clock_ns=0.390, start_ns=1.130):
    return json.dumps({"checks": [{"source_clock_path": [{"pin": "clk", "arrival": 0.0},
                                                         {"pin": "r_a/CLK", "arrival": clock_ns * 1e-9}],
                                   "source_path": [{"pin": start, "arrival": start_ns * 1e-9},
                                                   {"pin": "u1/A", "arrival": start_ns * 1e-9}]}]})


def test_path_delay_is_the_start_less_the_clock():
    assert sta.path_delay(probe_report(), "r_a/Q") == pytest.approx(0.740)


@pytest.mark.parametrize("report, message", [
    (probe_report(start="r_b/Q"), "starts at r_b/Q"),
    ("{\"checks\": []}", "unreadable path report"),
    ("not json", "unreadable path report"),
    (json.dumps({"checks": [{"source_path": []}]}), "unreadable path report"),
])
def test_path_delay_refuses_a_wrong_or_garbled_report(report, message):
    with pytest.raises(sta.StaError, match=message):
        sta.path_delay(report, "r_a/Q")


@pytest.mark.parametrize("arc", [("r_a/Q", 0.5, 0.6), ("r_a/Q", 0.6, 0.5)])
def test_read_back_takes_the_nearer_edge_in_either_order(arc):
    timing = timing_of("typ_3p30V_25C", 1.3, arc=arc)
    timing.arc_path_ns = 1.3 * 0.6
    assert sta.derate_read_back(timing) == pytest.approx(1.3)


def test_read_back_of_an_arc_without_delay_fails():
    timing = timing_of("typ_3p30V_25C", 1.3, arc=("r_a/Q", 0.0, 0.0))
    timing.arc_path_ns = 0.78
    with pytest.raises(sta.StaError, match="no positive delay"):
        sta.derate_read_back(timing)


@pytest.mark.parametrize("arc", [("r_a/Q", 0.0, 0.6), ("r_a/Q", 0.6, 0.0)])
def test_read_back_passes_over_a_zero_edge(arc):
    timing = timing_of("typ_3p30V_25C", 1.0, arc=arc)
    timing.arc_path_ns = 1.3 * 0.6
    assert sta.derate_read_back(timing) == pytest.approx(1.3)


def test_read_back_without_a_timed_path_fails():
    timing = timing_of("typ_3p30V_25C", 1.3)
    timing.arc_path_ns = None
    with pytest.raises(sta.StaError, match="no timed path"):
        sta.derate_read_back(timing)
