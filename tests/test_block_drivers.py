"""The driver of each latch's D in the block's netlist."""

import pytest


def _latch_netlist(driver_cell):
    from swale.block.netlist import Instance, Netlist, Port
    ports = [Port("clk", "input", [1]), Port("d", "input", [2]), Port("q", "output", [5])]
    instances = [
        Instance("u1", driver_cell, {"A": 2, "Y": 3} if driver_cell == "hvinv_x1"
                 else {"A1": 2, "A2": 2, "B1": 2, "Y": 3},
                 {"A": "input", "A1": "input", "A2": "input", "B1": "input", "Y": "output"}),
        Instance("r_q_db", "hvinv_x1", {"A": 3, "Y": 4}, {"A": "input", "Y": "output"}),
        Instance("r_q", "hvdptpl_x1", {"CLK": 1, "D": 3, "DB": 4, "Q": 5},
                 {"CLK": "input", "D": "input", "DB": "input", "Q": "output"}),
    ]
    return Netlist("t", ports, instances, {}, 5)


def test_latch_data_from_an_inverter_passes():
    from swale.block import synth
    synth.check_data_drivers(_latch_netlist("hvinv_x1"))


def test_latch_data_from_an_aoi_fails():
    from swale.block import synth
    with pytest.raises(synth.SynthError, match="r_q"):
        synth.check_data_drivers(_latch_netlist("hvaoi21_x1"))
