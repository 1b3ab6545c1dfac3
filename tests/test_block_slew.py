"""A latch's D whose slew the fanout step misjudges must stop synthesis (design review G3)."""

from pathlib import Path

import pytest

from swale.block import fanout, sta, synth
from swale.block.netlist import Instance, Netlist, Port, write_verilog

ROOT = Path(__file__).resolve().parents[1]
SLOW = ROOT / "lib" / "swale_hv_slow_3p00V_125C.lib"
SDC = """create_clock -name clk -period 20 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {a b c}]
set_driving_cell -lib_cell hvinv_x1 -pin Y [all_inputs]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.025 [all_outputs]
set_load 0.018 [get_nets x]
set_load 0.004 [get_nets d]
"""
GATE = {"A1": "input", "A2": "input", "B1": "input", "Y": "output"}
INVERTER = {"A": "input", "Y": "output"}


def slow_input_case(outputs=8):
    """An hvaoi21_x1 drives eight hvinv_x1 and the inverter of a latch's D: its slow edge is
    within the inverters' own limit, so no tree is built, yet the D inverter then misses D's.
    The SDC puts the fanout step's wire estimate (2 fF a load) on nets x and d."""
    design = Netlist("slowin", [], [], {}, 0)
    clk, a, b, c, x, d, db, q = (design.new_net(n) for n in "clk a b c x d db q".split())
    ends = [design.new_net(f"y{k}") for k in range(outputs)]
    design.ports = [Port("clk", "input", [clk]), Port("a", "input", [a]), Port("b", "input", [b]),
                    Port("c", "input", [c]), Port("q", "output", [q])]
    design.ports += [Port(f"y{k}", "output", [e]) for k, e in enumerate(ends)]
    design.instances = [Instance("g", "hvaoi21_x1", {"A1": a, "A2": b, "B1": c, "Y": x}, GATE),
                        Instance("dinv", "hvinv_x1", {"A": x, "Y": d}, INVERTER),
                        Instance("r_q_db", "hvinv_x1", {"A": d, "Y": db}, INVERTER),
                        Instance("r_q", "hvdptpl_x1", {"CLK": clk, "D": d, "DB": db, "Q": q},
                                 {"CLK": "input", "D": "input", "DB": "input", "Q": "output"})]
    design.instances += [Instance(f"o{k}", "hvinv_x1", {"A": x, "Y": e}, INVERTER)
                         for k, e in enumerate(ends)]
    return design, clk


def test_misjudged_data_slew_stops_synthesis(tmp_path):
    design, clock = slow_input_case()
    assert fanout.repair(design, fanout.Drive(SLOW.read_text()), {clock}, 0.025) == []
    synth.check_data_drivers(design)
    netlist = tmp_path / "slowin.v"
    write_verilog(design, netlist, "slow input case")
    (tmp_path / "slowin.sdc").write_text(SDC)
    corner = sta.Corner("slow_3p00V_125C", SLOW, SLOW.with_name(SLOW.stem + "_min.lib"))
    timing = sta.run(corner, netlist, "slowin", tmp_path / "slowin.sdc", tmp_path / "sta")
    assert any(line.split()[0] == "r_q/D" for line in timing.limit_lines if line.split())
    with pytest.raises(synth.SynthError, match="r_q/D"):
        synth.check_limits([timing])


def test_clean_timing_passes_the_limit_gate():
    timing = sta.Timing("typ", 1.0, "none", {"q": 1.0}, {"q": 1.0}, {"r/CLK": 0.1})
    synth.check_limits([timing])


@pytest.mark.parametrize("field", ["setup_problems", "limit_lines"])
def test_any_report_line_stops_synthesis(field):
    timing = sta.Timing("typ", 1.0, "none", {"q": 1.0}, {"q": 1.0}, {"r/CLK": 0.1})
    getattr(timing, field).append("u1/A  2.56  2.60  -0.04 (VIOLATED)")
    with pytest.raises(synth.SynthError, match="typ before placement"):
        synth.check_limits([timing])
