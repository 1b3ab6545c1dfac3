import math
from pathlib import Path
from string import Template

import pytest

from swale.block import clocktree, derate, hold, sta, synth
from swale.block import netlist as netlists
from swale.block.clocktree import ClockTreeError
from swale.block.derate import DerateError
from swale.block.hold import HoldError
from swale.block.netlist import Instance, Netlist, NetlistError, Port
from swale.block.sta import StaError, Timing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
MODELS = [ROOT / "verilog" / f"{cell}.v" for cell in synth.CELLS]
TYPICAL = ROOT / "lib" / "swale_hv_typ_3p30V_25C.lib"
SLOW = ROOT / "lib" / "swale_hv_slow_3p00V_125C.lib"
DECK = ROOT / "benches" / "dptpl.sp"
TREE = Template((CASES / "tree.lib").read_text())
STA_TEXT = (CASES / "sync2_sta.txt").read_text()
HAIR = 1e-6
INVERTER_PINS = {"A": "input", "Y": "output"}
LATCH_PINS = {"CLK": "input", "D": "input", "DB": "input", "Q": "output"}


def tree_liberty(rise=10.0, fall=5.0, clock=(0.008, 0.007), inverter=(0.0025, 0.0024),
                 max_transition="0.4"):
    """Transitions linear in load (slope in ns/pF), the same at every input slew."""
    return TREE.substitute(rise_low=rise * 0.001, rise_high=rise * 0.201, fall_low=fall * 0.001,
                           fall_high=fall * 0.201, clock_rise_pf=clock[0], clock_fall_pf=clock[1],
                           inverter_rise_pf=inverter[0], inverter_fall_pf=inverter[1],
                           max_transition=max_transition)


def min_liberty(folder):
    # OpenSTA warns when the -min Liberty has the -max one's library name
    path = Path(folder) / "min.lib"
    path.write_text(TYPICAL.read_text().replace("library (swale_hv_typ_3p30V_25C)",
                                                "library (swale_hv_typ_min)"))
    return path


def typical_corner(folder, derate_factor=1.0):
    return sta.Corner("typ_3p30V_25C", TYPICAL, min_liberty(folder), derate_factor)


def latches(count):
    """count latches on the clock port clk, sharing one D and one DB inverter."""
    ports = [Port("clk", "input", [1]), Port("d", "input", [2]),
             Port("q", "output", list(range(10, 10 + count)))]
    instances = [Instance("u_db", "hvinv_x1", {"A": 2, "Y": 3}, dict(INVERTER_PINS))]
    instances += [Instance(f"r_{k}", "hvdptpl_x1", {"CLK": 1, "D": 2, "DB": 3, "Q": 10 + k},
                           dict(LATCH_PINS)) for k in range(count)]
    return Netlist("tree", ports, instances, {}, 10 + count)


def depth(netlist, latch, root=1):
    drivers = netlist.drivers()
    net = latch.pins["CLK"]
    count = 0
    while net != root:
        instance, _ = drivers[net]
        assert instance.cell == "hvinv_x1"
        net = instance.pins["A"]
        count += 1
    return count


def timing(hold_slacks, corner="typ", setup=10.0):
    return Timing(corner, 1.0, "none", {e: setup for e in hold_slacks}, dict(hold_slacks),
                  {e.split("/")[0] + "/CLK": 0.3 for e in hold_slacks if "/" in e})


def edited_sta(old, new):
    assert old in STA_TEXT
    return STA_TEXT.replace(old, new)


# clock tree sizing

def test_tree_sizing_reads_the_liberty():
    sizing = clocktree.Sizing(tree_liberty())
    assert sizing.max_transition_ns == 0.4
    assert sizing.target_ns == pytest.approx(0.3)
    assert sizing.clock_pf == 0.008
    assert sizing.inverter_pf == 0.0025
    assert sizing.leaf_fanout() == 3
    assert sizing.upper_fanout() == 6


@pytest.mark.parametrize("slower", ["rise", "fall"])
@pytest.mark.parametrize("excess, fanout", [(HAIR, 2), (-HAIR, 3)])
def test_transition_just_over_the_target_lowers_the_fanout(slower, excess, fanout):
    # three loads of 8 fF plus 2 fF of wiring put the slower edge at 0.3 ns times (1 + excess)
    slopes = {"rise": 5.0, "fall": 5.0, slower: 10.0 * (1 + excess)}
    sizing = clocktree.Sizing(tree_liberty(**slopes))
    assert sizing.transition(0.03) == pytest.approx(0.3 * (1 + excess), rel=1e-9)
    assert sizing.leaf_fanout() == fanout


@pytest.mark.parametrize("rise, fall", [(10.0, 7.0), (7.0, 10.0)])
def test_tree_takes_the_slower_edge(rise, fall):
    sizing = clocktree.Sizing(tree_liberty(rise=rise, fall=fall))
    assert sizing.transition(0.02) == pytest.approx(0.2)


@pytest.mark.parametrize("clock, inverter", [((0.008, 0.007), (0.0025, 0.0024)),
                                             ((0.007, 0.008), (0.0024, 0.0025))])
def test_tree_takes_the_greater_pin_capacitance(clock, inverter):
    sizing = clocktree.Sizing(tree_liberty(clock=clock, inverter=inverter))
    assert (sizing.clock_pf, sizing.inverter_pf) == (0.008, 0.0025)


def test_one_load_past_the_target_is_refused():
    sizing = clocktree.Sizing(tree_liberty(rise=40.0))
    with pytest.raises(ClockTreeError, match="one load of 8.00 fF already takes hvinv_x1"):
        sizing.leaf_fanout()


@pytest.mark.parametrize("text, message", [
    (tree_liberty().replace("cell (hvdptpl_x1)", "cell (hvdptpl_x2)"),
     "the Liberty has 0 cells hvdptpl_x1"),
    (tree_liberty().replace("max_transition : 0.4;", ""), "pin CLK has no max_transition"),
    (tree_liberty(max_transition="fast"), "max_transition is 'fast'"),
    (tree_liberty().replace("fall_transition", "fall_power"), "A->Y has no fall_transition"),
    (tree_liberty()[:-3], "cannot read the Liberty"),
])
def test_tree_sizing_refuses_a_bad_liberty(text, message):
    with pytest.raises(ClockTreeError, match=message):
        clocktree.Sizing(text)


def test_committed_slow_liberty_sizes_the_tree_at_its_limit():
    sizing = clocktree.Sizing(SLOW.read_text())
    for pin_pf, fanout in ((sizing.clock_pf, sizing.leaf_fanout()),
                           (sizing.inverter_pf, sizing.upper_fanout())):
        load = pin_pf + clocktree.WIRE_PF
        assert sizing.transition(fanout * load) <= sizing.target_ns
        assert sizing.transition((fanout + 1) * load) > sizing.target_ns
    assert sizing.upper_fanout() >= 2


# clock tree insertion

@pytest.mark.parametrize("fanouts", [(2, 4), (3, 2), (1, 2)])
@pytest.mark.parametrize("count", [1, 2, 3, 5, 8, 9, 17, 40])
def test_tree_is_balanced_and_even(count, fanouts):
    netlist = latches(count)
    leaf, upper = fanouts
    levels = clocktree.insert(netlist, "clk", leaf, upper)
    assert len(levels) % 2 == 0 and levels[-1] == 1
    depths = {depth(netlist, i) for i in netlist.instances if i.cell == "hvdptpl_x1"}
    assert depths == {len(levels)}

    loads = netlist.loads()
    for instance in netlist.instances:
        if instance.name.startswith("ck_"):
            level = int(instance.name.split("_")[1])
            assert 1 <= len(loads[instance.pins["Y"]]) <= (leaf if level == 0 else upper)
    assert sum(levels) == sum(i.name.startswith("ck_") for i in netlist.instances)
    assert [load for load in loads[1]] == [(netlist.instances[-1], "A")]
    synth.check_cells(netlist)


def test_tree_levels_for_nine_latches():
    assert clocktree.insert(latches(9), "clk", 2, 4) == [5, 2, 1, 1]


def test_tree_netlist_is_written(tmp_path):
    netlist = latches(5)
    clocktree.insert(netlist, "clk", 2, 4)
    netlists.write_verilog(netlist, tmp_path / "tree.v", "tree")
    assert "hvinv_x1 ck_1_0 (.A(clk), .Y(clk_1_0));" in (tmp_path / "tree.v").read_text()


def test_pins_of_one_unit_share_a_leaf():
    netlist = latches(5)
    units = [[(latch, "CLK"), (latch, "D")] for latch in netlist.instances[1:]]
    assert clocktree.build(netlist, 1, units, 2, 4, "fo0", "fo0_net") == [3, 1]
    for latch in netlist.instances[1:6]:
        assert latch.pins["CLK"] == latch.pins["D"]
    loads = netlist.loads()
    assert sorted(len(loads[i.pins["Y"]]) for i in netlist.instances if i.name.startswith(
        "fo0_0_")) == [2, 4, 4]


def test_tree_to_no_load_is_refused():
    with pytest.raises(ClockTreeError, match="no load to build a tree to from n1"):
        clocktree.build(latches(1), 1, [], 2, 4, "fo0", "fo0_net")


def test_clock_reaching_another_pin_is_refused():
    netlist = latches(2)
    netlist.instances[0].pins["A"] = 1
    with pytest.raises(ClockTreeError, match="clock clk also reaches u_db/A"):
        clocktree.insert(netlist, "clk", 2, 4)


def test_latch_clocked_by_a_net_is_refused():
    netlist = latches(2)
    netlist.instances[1].pins["CLK"] = 2
    with pytest.raises(NetlistError, match="latch r_0 is clocked by n2, not a port"):
        clocktree.insert(netlist, "clk", 2, 4)


@pytest.mark.parametrize("port", ["clock", "d", "q"])
def test_clock_port_must_be_one_input_bit(port):
    netlist = latches(2)
    netlist.ports[1].nets = [2] if port != "d" else [2, 4]
    with pytest.raises(ClockTreeError, match=f"no one-bit input port {port}"):
        clocktree.insert(netlist, port, 2, 4)


def test_clock_without_latches_is_refused():
    netlist = latches(0)
    with pytest.raises(ClockTreeError, match="reaches no latch"):
        clocktree.insert(netlist, "clk", 2, 4)


@pytest.mark.parametrize("leaf, upper", [(0, 4), (2, 1)])
def test_fanouts_that_build_no_tree_are_refused(leaf, upper):
    with pytest.raises(ClockTreeError, match="build no tree"):
        clocktree.insert(latches(3), "clk", leaf, upper)


# hold: which latches are short

def test_slack_a_hair_under_the_margin_is_padded():
    margin = hold.MARGIN_NS
    found = hold.short_latches([timing({"r_a/D": margin - HAIR, "r_a/DB": 1.0,
                                        "r_b/D": margin + HAIR, "r_b/DB": 1.0,
                                        "r_c/D": margin, "r_c/DB": 1.0})])
    assert found == {"r_a": pytest.approx(margin - HAIR)}


@pytest.mark.parametrize("d, db", [(0.01, 0.02), (0.02, 0.01)])
def test_least_of_d_and_db(d, db):
    assert hold.short_latches([timing({"r_a/D": d, "r_a/DB": db})]) == {"r_a": 0.01}


@pytest.mark.parametrize("typical, slow", [(0.01, 0.02), (0.02, 0.01)])
def test_least_over_the_corners(typical, slow):
    timings = [timing({"r_a/D": typical, "r_a/DB": 0.5}, "typ"),
               timing({"r_a/D": slow, "r_a/DB": 0.5}, "slow")]
    assert hold.short_latches(timings) == {"r_a": 0.01}


def test_ports_untimed_and_other_pins_are_not_padded():
    found = hold.short_latches([timing({"q": -1.0, "r_a/D": math.inf, "r_a/DB": math.inf,
                                        "r_b/CLK": -1.0, "r_c/D": 0.1})])
    assert found == {"r_c": 0.1}


@pytest.mark.parametrize("slack, pairs", [
    (hold.MARGIN_NS - HAIR, 1),
    (hold.MARGIN_NS - hold.PAIR_NS + HAIR, 1),
    (hold.MARGIN_NS - hold.PAIR_NS - HAIR, 2),
    (-0.5, 7),
])
def test_pairs_needed(slack, pairs):
    assert hold.pairs_needed(slack) == pairs


# hold: padding

def test_pairs_go_on_the_latch_own_branch():
    netlist = latches(2)
    hold.add_pairs(netlist, "r_0", 2, netlist.instances[0])
    added = [i for i in netlist.instances if i.name.startswith("hold_")]
    assert [i.name for i in added] == ["hold_r_0_0a", "hold_r_0_0b", "hold_r_0_1a", "hold_r_0_1b"]
    assert added[0].pins["A"] == 2
    for first, second in zip(added, added[1:]):
        assert second.pins["A"] == first.pins["Y"]
    latch = netlist.instances[1]
    assert latch.pins["D"] == added[-1].pins["Y"]
    assert netlist.instances[0].pins["A"] == latch.pins["D"]
    assert netlist.instances[2].pins["D"] == 2

    hold.add_pairs(netlist, "r_0", 1, netlist.instances[0])
    assert latch.pins["D"] == netlist.instances[-1].pins["Y"]
    assert netlist.instances[-1].name == "hold_r_0_2b"


def test_pairs_for_a_missing_latch_are_refused():
    netlist = latches(1)
    with pytest.raises(HoldError, match="no latch r_9"):
        hold.add_pairs(netlist, "r_9", 1, netlist.instances[0])


def pad_design(names):
    """Latches with their own D inputs and DB inverters."""
    ports = [Port("clk", "input", [1])]
    instances, inverters = [], {}
    for k, name in enumerate(names):
        ports.append(Port(f"d{k}", "input", [10 + k]))
        ports.append(Port(f"q{k}", "output", [20 + k]))
        inverter = Instance(f"{name}_db", "hvinv_x1", {"A": 10 + k, "Y": 30 + k},
                            dict(INVERTER_PINS))
        instances.append(inverter)
        instances.append(Instance(name, "hvdptpl_x1", {"CLK": 1, "D": 10 + k, "DB": 30 + k,
                                                        "Q": 20 + k}, dict(LATCH_PINS)))
        inverters[name] = inverter
    return Netlist("pad", ports, instances, {}, 40), inverters


def pairs_in_front(netlist, name):
    drivers = netlist.drivers()
    latch = next(i for i in netlist.instances if i.name == name)
    net, count = latch.pins["D"], 0
    while net in drivers and drivers[net][0].name.startswith("hold_"):
        net = drivers[net][0].pins["A"]
        count += 1
    assert count % 2 == 0
    return count // 2


class Slacks:
    """Hold slack that grows by gain for each pair, lower by slow_offset at the slow corner."""

    def __init__(self, base, gain, slow_offset=-0.03, untimed=()):
        self.base, self.gain, self.slow_offset, self.untimed = base, gain, slow_offset, untimed
        self.rounds = []

    def __call__(self, netlist, round_number):
        self.rounds.append(round_number)
        timings = []
        for corner, offset in (("typ", 0.0), ("slow", self.slow_offset)):
            slacks = {}
            for name, base in self.base.items():
                slack = base + offset + self.gain * pairs_in_front(netlist, name)
                slacks[f"{name}/D"] = slack
                slacks[f"{name}/DB"] = slack + 0.01
            slacks.update({e: math.inf for e in self.untimed})
            timings.append(timing(slacks, corner))
        return timings


def test_pad_meets_the_margin_in_one_round():
    netlist, inverters = pad_design(["r_a", "r_b"])
    slacks = Slacks({"r_a": -0.05, "r_b": 0.2}, gain=0.1)
    added, timings = hold.pad(netlist, slacks, inverters, [])
    assert added == {"r_a": 3}
    assert slacks.rounds == [0, 1]
    assert pairs_in_front(netlist, "r_a") == 3 and pairs_in_front(netlist, "r_b") == 0
    assert inverters["r_a"].pins["A"] == netlist.instances[1].pins["D"]
    assert hold.short_latches(timings) == {}
    synth.check_cells(netlist)


def test_pad_learns_the_pair_delay():
    netlist, inverters = pad_design(["r_a"])
    slacks = Slacks({"r_a": 0.0}, gain=0.04, slow_offset=0.0)
    added, _ = hold.pad(netlist, slacks, inverters, [])
    # two pairs at the first guess of 0.1 ns leave 0.08 ns, and 0.04 ns a pair asks two more
    assert added == {"r_a": 4}
    assert slacks.rounds == [0, 1, 2]


@pytest.mark.parametrize("excess, added", [(-HAIR, {"r_a": 1}), (HAIR, {})])
def test_pad_at_the_margin(excess, added):
    netlist, inverters = pad_design(["r_a"])
    slacks = Slacks({"r_a": hold.MARGIN_NS + excess}, gain=0.1, slow_offset=0.0)
    assert hold.pad(netlist, slacks, inverters, [])[0] == added


@pytest.mark.parametrize("base, worst", [({"r_a": -0.2, "r_b": -0.1}, "r_a"),
                                         ({"r_a": -0.1, "r_b": -0.2}, "r_b")])
def test_pad_stops_after_its_rounds(base, worst):
    netlist, inverters = pad_design(["r_a", "r_b"])
    slacks = Slacks(base, gain=0.0, slow_offset=0.0)
    with pytest.raises(HoldError, match=f"after 3 rounds 2 latches are still short of 150 ps "
                                        f"of hold slack, the worst {worst} at -200.0 ps"):
        hold.pad(netlist, slacks, inverters, [], rounds=3)
    assert slacks.rounds == [0, 1, 2, 3]


def test_pad_checks_untimed_endpoints():
    netlist, inverters = pad_design(["r_a", "r_s1"])
    slacks = Slacks({"r_a": 0.5}, gain=0.1, untimed=["r_s1/D", "r_s1/DB"])
    assert hold.pad(netlist, slacks, inverters, ["r_s1/*"])[0] == {}
    with pytest.raises(StaError, match="unconstrained endpoints r_s1/D, r_s1/DB"):
        hold.pad(netlist, slacks, inverters, [])


def test_pad_shift2_with_opensta(tmp_path):
    path = synth.run_yosys([CASES / "shift2.v"], "shift2", MODELS, tmp_path / "yosys")
    design = netlists.read_json(path, "shift2")
    synth.name_db_inverters(design)
    clocktree.insert(design, "clk", 2, 4)
    corner = typical_corner(tmp_path)

    def analyse(netlist, round_number):
        verilog = tmp_path / f"round{round_number}.v"
        netlists.write_verilog(netlist, verilog, "hold padding round")
        return [sta.run(corner, verilog, "shift2", CASES / "shift2.sdc",
                        tmp_path / f"round{round_number}")]

    added, timings = hold.pad(design, analyse, synth.db_inverters(design), [])
    assert "r_q" in added
    least = hold.short_latches(timings, math.inf)
    assert sorted(least) == ["r_a", "r_q", "r_r"]
    assert min(least.values()) >= hold.MARGIN_NS
    synth.check_cells(design)
    synth.db_inverters(design)


# OpenSTA's tagged lines

def test_parse_reads_every_tag():
    result = sta.parse(STA_TEXT, "typ_3p30V_25C")
    assert (result.corner, result.derate, result.parasitics) == ("typ_3p30V_25C", 1.181379, "none")
    assert sorted(result.setup) == ["q", "r_q/D", "r_q/DB", "r_s/D", "r_s/DB", "r_s1/D",
                                    "r_s1/DB", "s"]
    assert result.hold["r_s/D"] == -0.031091
    assert result.setup["r_s1/D"] == math.inf
    assert result.clock_slew == {"r_q/CLK": 0.33804, "r_s/CLK": 0.33804, "r_s1/CLK": 0.33804}
    assert result.unconstrained() == ["r_s1/D", "r_s1/DB"]
    assert result.worst("setup") == ("q", 19.355516)
    assert result.worst("hold") == ("r_q/D", -0.552756)
    assert (result.setup_problems, result.limit_lines) == ([], [])


def test_parse_keeps_the_check_setup_and_limit_lines():
    text = edited_sta("swale check_setup end", "Warning: There is 1 clock pin without a clock.\n"
                      "  r_q/CLK\nswale check_setup end")
    text = text.replace("swale limits end", "max slew\n\nr_q/CLK 0.6055 0.7000 -0.0945 (VIOLATED)"
                        "\nswale limits end")
    result = sta.parse(text, "typ")
    assert result.setup_problems == ["Warning: There is 1 clock pin without a clock.", "r_q/CLK"]
    assert result.limit_lines == ["max slew", "r_q/CLK 0.6055 0.7000 -0.0945 (VIOLATED)"]


@pytest.mark.parametrize("old, new, message", [
    ("swale endpoint q 19.355516 0.553237", "swale endpoint q 19.355516", "unparsed line"),
    ("swale clock_slew r_s/CLK 0.338040", "swale clock_slew r_s/CLK", "unparsed line"),
    ("swale parasitics none", "swale parasitic none", "unparsed line"),
    ("r_s/D 19.742252", "r_s/D 19.74225x", "unparsed slack '19.74225x'"),
    ("r_s/D 19.742252 -0.031091", "r_s/D 19.742252 NaN", "slack is not a number"),
    ("swale endpoint r_q/DB", "swale endpoint r_q/D", "endpoint r_q/D reported twice"),
    ("swale end\n", "", "stopped before the end"),
    ("swale limits end\nswale arc r_q/Q 0.511704 0.569084\nswale end\n", "",
     "section limits has no end"),
    ("swale arc r_q/Q 0.511704 0.569084\n", "", "no latch arc was reported"),
    ("swale arc r_q/Q 0.511704 0.569084", "swale arc r_q/Q 0.511704", "unparsed line"),
    ("swale check_setup end", "", "section check_setup has no end"),
    ("swale derate hvdptpl_x1 late cell_delay 1.181379\n", "", "no derate or parasitics"),
    ("swale parasitics none\n", "", "no derate or parasitics"),
    ("swale limits begin", "Error: sta.tcl, 52 unknown command\nswale limits begin",
     "OpenSTA: Error: sta.tcl, 52"),
])
def test_parse_refuses_garbled_output(old, new, message):
    with pytest.raises(StaError, match=message):
        sta.parse(edited_sta(old, new), "typ")


def test_parse_refuses_output_without_endpoints_or_clock_pins():
    lines = STA_TEXT.splitlines()
    no_endpoints = "\n".join(line for line in lines if "endpoint" not in line)
    with pytest.raises(StaError, match="no endpoint was reported"):
        sta.parse(no_endpoints, "typ")
    no_slews = "\n".join(line for line in lines if "clock_slew" not in line)
    with pytest.raises(StaError, match="no latch clock pin was reported"):
        sta.parse(no_slews, "typ")


@pytest.mark.parametrize("a, b, worst", [(0.2, 0.1, "b"), (0.1, 0.2, "a"), (0.1, 0.1, "a")])
def test_worst_slack_in_both_orders(a, b, worst):
    result = Timing("typ", 1.0, "none", {"a": a, "b": b, "c": math.inf},
                    {"a": b, "b": a, "c": math.inf})
    assert result.worst("setup") == (worst, min(a, b))
    assert result.worst("hold")[1] == min(a, b)


def test_worst_of_nothing_timed_fails():
    with pytest.raises(StaError, match="no setup slack"):
        Timing("typ", 1.0, "none", {"a": math.inf}, {"a": math.inf}).worst("setup")


# untimed endpoints

def test_named_synchroniser_may_go_untimed():
    sta.check_unconstrained(sta.parse(STA_TEXT, "typ"), ["r_s1/*"])


@pytest.mark.parametrize("patterns, message", [
    ([], "unconstrained endpoints r_s1/D, r_s1/DB"),
    (["r_s1/D"], "unconstrained endpoints r_s1/DB"),
    (["r_s1/*", "r_sync/*"], "no endpoint matches the asynchronous r_sync/*"),
    (["r_s1/*", "r_s/*"], "asynchronous endpoint r_s/D is timed"),
])
def test_untimed_endpoints_must_be_named_and_named_ones_untimed(patterns, message):
    with pytest.raises(StaError, match=message):
        sta.check_unconstrained(sta.parse(STA_TEXT, "typ"), patterns)


def test_hold_untimed_alone_counts_as_untimed():
    result = timing({"r_a/D": 0.3, "r_a/DB": 0.3})
    result.hold["r_a/DB"] = math.inf
    with pytest.raises(StaError, match="unconstrained endpoints r_a/DB"):
        sta.check_unconstrained(result, [])


# OpenSTA runs

def test_opensta_on_sync2(tmp_path):
    result = sta.run(typical_corner(tmp_path, 1.181379), CASES / "sync2.v", "sync2",
                     CASES / "sync2.sdc", tmp_path / "sta")
    assert result.derate == 1.181379 and result.parasitics == "none"
    assert sorted(result.setup) == sorted(sta.parse(STA_TEXT, "typ").setup)
    assert result.unconstrained() == ["r_s1/D", "r_s1/DB"]
    sta.check_unconstrained(result, ["r_s1/*"])
    assert set(result.clock_slew) == {"r_q/CLK", "r_s/CLK", "r_s1/CLK"}
    assert (tmp_path / "sta" / "setup.rpt").is_file() and (tmp_path / "sta" / "hold.rpt").is_file()


def test_opensta_warning_fails(tmp_path):
    corner = sta.Corner("typ", TYPICAL, TYPICAL)
    with pytest.raises(StaError, match="warned .*library swale_hv_typ_3p30V_25C already exists"):
        sta.run(corner, CASES / "sync2.v", "sync2", CASES / "sync2.sdc", tmp_path / "sta")


def test_opensta_error_fails(tmp_path):
    with pytest.raises(StaError, match="OpenSTA exit 1 at typ_3p30V_25C"):
        sta.run(typical_corner(tmp_path), CASES / "sync2.v", "sync3", CASES / "sync2.sdc",
                tmp_path / "sta")


def test_opensta_missing_input_fails(tmp_path):
    with pytest.raises(StaError, match="missing SDC"):
        sta.run(typical_corner(tmp_path), CASES / "sync2.v", "sync2", tmp_path / "none.sdc",
                tmp_path / "sta")


def test_missing_opensta_fails(tmp_path, monkeypatch):
    corner = typical_corner(tmp_path)
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(StaError, match="sta is not on PATH"):
        sta.run(corner, CASES / "sync2.v", "sync2", CASES / "sync2.sdc", tmp_path / "sta")


# late derate of the latch's CLK->Q

def test_bench_point():
    slew, load = derate.bench_point(DECK.read_text())
    assert slew == pytest.approx(0.06)
    assert load == pytest.approx(0.0265)


def test_typical_derate_by_hand():
    # the bench's settled figures in the block's arrangement at typical (make lib of 2026-12-23)
    # give Q rise as 389.28 ps, and the committed typical Liberty gives 311.89 ps at the bench's
    # 0.06 ns and 26.5 fF, an excess of 77.39 ps; its CLK->Q rise reads 191.786 ps at 0.06 ns and
    # 1 fF (its index point), so the factor is 1 + 77.39 / 191.79 = 1.4035
    factor, rows, least = derate.from_files(TYPICAL, CASES / "figures" / "typ_3p30V_25C.txt", DECK)
    assert least == pytest.approx(191.786, abs=0.01)
    assert factor == pytest.approx(1 + 77.39 / 191.79, rel=0.002)
    assert rows[0][:2] == ("Q", "rise")
    assert rows[0][2] == pytest.approx(311.89, abs=0.1)
    assert max(rows, key=lambda row: row[3] - row[2])[:2] == ("Q", "rise")


def figures(**values):
    return "".join(f"clk_{name}_ps = {value}\n" for name, value in values.items())


LIBERTY_PS = {name: row[2] for name, row in zip(
    ("q_rise", "q_fall", "qb_rise", "qb_fall"),
    derate.excess(TYPICAL.read_text(), figures(q_rise=1, q_fall=1, qb_rise=1, qb_fall=1),
                  DECK.read_text())[0])}
LEAST_PS = 191.786


def scaled(**ratios):
    return figures(**{name: LIBERTY_PS[name] * ratios.get(name, 1.0) for name in LIBERTY_PS})


@pytest.mark.parametrize("ratios, greatest", [
    ({"q_rise": 1.3, "qb_fall": 1.2}, ("Q", "rise")),
    ({"q_rise": 1.2, "qb_fall": 1.3}, ("QB", "fall")),
    ({"q_fall": 1.1, "qb_rise": 1.05}, ("Q", "fall")),
    ({"q_fall": 1.05, "qb_rise": 1.1}, ("QB", "rise")),
])
def test_derate_takes_the_greatest_excess(ratios, greatest):
    rows, least = derate.excess(TYPICAL.read_text(), scaled(**ratios), DECK.read_text())
    assert least == pytest.approx(LEAST_PS, abs=0.01)
    excess = {(r[0], r[1]): r[3] - r[2] for r in rows}
    expected = 1 + excess[greatest] / least
    assert max(excess.values()) == excess[greatest]
    assert derate.factor(rows, least) == pytest.approx(expected)
    assert derate.factor(list(reversed(rows)), least) == pytest.approx(expected)


def test_derate_is_never_below_one():
    rows, least = derate.excess(TYPICAL.read_text(), scaled(q_rise=0.9, q_fall=0.95, qb_rise=0.9,
                                                            qb_fall=0.99), DECK.read_text())
    assert derate.factor(rows, least) == 1.0
    rows, least = derate.excess(TYPICAL.read_text(), scaled(q_rise=1.0 + HAIR), DECK.read_text())
    expected = 1.0 + HAIR * LIBERTY_PS["q_rise"] / least
    assert derate.factor(rows, least) == pytest.approx(expected, rel=1e-9)
    assert derate.factor(rows, least) > 1.0


@pytest.mark.parametrize("least", [0.0, -1.0, None])
def test_derate_refuses_a_least_delay_that_is_not_positive(least):
    rows, _ = derate.excess(TYPICAL.read_text(), scaled(q_rise=1.2), DECK.read_text())
    with pytest.raises(DerateError, match="least CLK->Q"):
        derate.factor(rows, least)


@pytest.mark.parametrize("missing", ["q_rise", "q_fall", "qb_rise", "qb_fall"])
def test_figures_without_one_clk_q_are_refused(missing):
    text = "".join(line + "\n" for line in scaled().splitlines() if f"clk_{missing}_ps" not in line)
    with pytest.raises(DerateError, match=f"the bench's figures have no clk_{missing}_ps"):
        derate.excess(TYPICAL.read_text(), text, DECK.read_text())


def test_garbled_figure_is_refused():
    with pytest.raises(DerateError, match="unparsed figure"):
        derate.read_figures("clk_q_rise_ps = 416.2ps\n")


def test_liberty_without_the_latch_is_refused():
    text = TYPICAL.read_text().replace("cell (hvdptpl_x1)", "cell (hvdptpl_x2)")
    with pytest.raises(DerateError, match="no single hvdptpl_x1"):
        derate.excess(text, scaled(), DECK.read_text())


def test_unreadable_liberty_is_refused():
    with pytest.raises(DerateError, match="cannot read the Liberty"):
        derate.excess(TYPICAL.read_text()[:-10], scaled(), DECK.read_text())


@pytest.mark.parametrize("old, new, message", [
    ("tclk=100p", "tramp=100p", "the bench sets no tclk"),
    ("cload=25f", "cout=25f", "the bench sets no cload"),
    ("cwire=1.5f", "cwire=1.5fF", "unparsed value '1.5fF'"),
])
def test_deck_without_the_bench_point_is_refused(old, new, message):
    with pytest.raises(DerateError, match=message):
        derate.bench_point(DECK.read_text().replace(old, new))


def test_bench_point_outside_the_table_is_refused():
    deck = DECK.read_text().replace("tclk=100p", "tclk=10p")
    with pytest.raises(DerateError, match="outside the index"):
        derate.excess(TYPICAL.read_text(), scaled(), deck)


def test_no_rows_give_no_derate():
    with pytest.raises(DerateError, match="no CLK->Q figure"):
        derate.factor([], LEAST_PS)


def test_missing_figures_file_is_refused(tmp_path):
    with pytest.raises(DerateError, match="cannot read the bench figures"):
        derate.from_files(TYPICAL, tmp_path / "figures.txt", DECK)
