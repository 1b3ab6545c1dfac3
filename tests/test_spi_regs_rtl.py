import json
from pathlib import Path

import pytest

import rtlcheck
from rtlcheck import FLOP, RtlCheckError, flop_count, lost_flops, netlist_faults, verdict

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "flow" / "designs" / "spi_regs" / "spi_regs.v"
BENCH = ROOT / "tests" / "cases" / "spi_regs" / "spi_regs_tb.v"

FLOP_RANGE = (90, 100)


def simulate(folder, rtl=RTL, parameters=(), compiler="iverilog", runner="vvp"):
    return rtlcheck.simulate(folder, [rtl], BENCH, "spi_regs_tb", parameters, compiler, runner)


def synthesise(folder, rtl, top):
    return rtlcheck.synthesise(folder, [rtl], top)


def size_fits(flops):
    return FLOP_RANGE[0] <= flops <= FLOP_RANGE[1]


def mutant(folder, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, old
    path = Path(folder) / "spi_regs.v"
    path.write_text(text.replace(old, new))
    return path


# the design against its bench

def test_bench_passes_at_both_ratios(tmp_path):
    assert verdict(simulate(tmp_path)) == "PASS"


def test_bench_passes_with_ratios_swapped(tmp_path):
    parameters = [("FAST_RATIO", 20), ("SLOW_RATIO", 8)]
    assert verdict(simulate(tmp_path, parameters=parameters)) == "PASS"


def test_ratio_six_misses_the_miso_setup(tmp_path):
    output = simulate(tmp_path, parameters=[("FAST_RATIO", 6)])
    assert verdict(output).startswith("FAIL: ")
    assert "miso changed" in output


@pytest.mark.xfail(strict=True, reason="ratio 7, just under the stated clk/8, passes in zero-delay "
                   "simulation with 0.1 ns to spare at the worst phase; only a netlist's clk-to-Q "
                   "makes it fail, so the RTL run cannot show the limit tight")
def test_ratio_seven_misses_the_miso_setup(tmp_path):
    assert verdict(simulate(tmp_path, parameters=[("FAST_RATIO", 7)])).startswith("FAIL: ")


@pytest.mark.parametrize("old, new", [
    ("(count == 4'd15)", "(count == 4'd14)"),
    ("if (reset | cs_sync)", "if (reset)"),
    ("(address == k)", "(address[1:0] == k % 4)"),
    ("{shift_out[6:0], shift_out[7]}", "{shift_out[7], shift_out[6:0]}"),
    ("(count == 4'd8)", "(count == 4'd9)"),
    ("value <= byte_in;", "value <= {byte_in[6:0], byte_in[7]};"),
], ids=["commit-at-15", "cs-keeps-count", "two-registers", "no-shift", "late-load", "bit-order"])
def test_bench_fails_a_broken_design(tmp_path, old, new):
    assert verdict(simulate(tmp_path, rtl=mutant(tmp_path, old, new))).startswith("FAIL: ")


def test_design_under_another_name_fails(tmp_path):
    with pytest.raises(RtlCheckError, match="iverilog failed"):
        simulate(tmp_path, rtl=mutant(tmp_path, "module spi_regs (", "module spi_bank ("))


def test_missing_tool_fails(tmp_path):
    with pytest.raises(RtlCheckError, match="nokit is not on PATH"):
        simulate(tmp_path, compiler="nokit")
    with pytest.raises(RtlCheckError, match="nokit is not on PATH"):
        simulate(tmp_path, runner="nokit")


def test_missing_source_fails(tmp_path):
    with pytest.raises(RtlCheckError, match="missing source"):
        simulate(tmp_path, rtl=tmp_path / "absent.v")


@pytest.mark.parametrize("output", ["", "\n\n", "mismatch: regs 00\n", "PASS\nstill running\n",
                                    "mismatch: read\nPASS\n", "PASSED\n"])
def test_output_without_a_clean_verdict_fails(output):
    with pytest.raises(RtlCheckError):
        verdict(output)


def test_fail_line_is_returned():
    assert verdict("mismatch: read\nFAIL: 1 mismatch\n") == "FAIL: 1 mismatch"


# the design against the library's limits

def test_design_drives_no_constant(tmp_path):
    written, mapped = synthesise(tmp_path, RTL, "spi_regs")
    assert netlist_faults(mapped, "spi_regs") == []
    assert lost_flops(written, mapped, "spi_regs") == []
    assert size_fits(flop_count(mapped, "spi_regs"))


@pytest.mark.parametrize("body, fault", [
    ("reg q; always @(posedge clk) q <= q; assign y = q ^ d;", "flops: 1 in the RTL, 0 after"),
    ("reg q; always @(posedge clk) q <= 1'b1; assign y = q & d;", "flops: 1 in the RTL, 0 after"),
    ("reg q; always @(posedge clk) q <= 1'b0; assign y = q;", "y[0] tied to 0"),
    ("assign y = 1'b0;", "y[0] tied to 0"),
    ("reg q; always @(posedge clk) q <= clk; assign y = q;", "input d[0] drives nothing"),
])
def test_constant_or_stripped_logic_is_found(tmp_path, body, fault):
    rtl = tmp_path / "small.v"
    rtl.write_text(f"module small (input clk, input d, output y); {body} endmodule\n")
    written, mapped = synthesise(tmp_path, rtl, "small")
    faults = netlist_faults(mapped, "small") + lost_flops(written, mapped, "small")
    assert any(fault in line for line in faults), faults


def netlist(cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2]},
                      "y": {"direction": "output", "bits": [3]}}
    return json.dumps({"modules": {"top": {"ports": ports, "cells": cells}}})


def test_hand_netlists():
    clean = {"n": {"type": "$_NOT_", "connections": {"A": [2], "Y": [3]}}}
    tied = {"n": {"type": "$_AND_", "connections": {"A": [2], "B": ["1"], "Y": [3]}}}
    reset = {"f": {"type": "$_SDFF_PP0_", "connections": {"C": [2], "D": [2], "R": [2],
                                                          "Q": [3]}}}
    latch = {"l": {"type": "$_DLATCH_P_", "connections": {"E": [2], "D": [2], "Q": [3]}}}
    assert netlist_faults(netlist(clean), "top") == []
    assert netlist_faults(netlist(tied), "top") == ["n.B tied to 1"]
    assert netlist_faults(netlist(reset), "top") == ["f: flop type $_SDFF_PP0_"]
    assert netlist_faults(netlist(latch), "top") == ["l: flop type $_DLATCH_P_"]
    assert flop_count(netlist(reset), "top") == flop_count(netlist(latch), "top") == 1


def test_flop_counts_differing_either_way():
    one = {"f": {"type": FLOP, "connections": {"C": [2], "D": [2], "Q": [3]}}}
    two = dict(one, g={"type": FLOP, "connections": {"C": [2], "D": [3], "Q": [4]}})
    fewer = lost_flops(netlist(two), netlist(one), "top")
    more = lost_flops(netlist(one), netlist(two), "top")
    assert fewer == ["flops: 2 in the RTL, 1 after synthesis"]
    assert more == ["flops: 1 in the RTL, 2 after synthesis"]
    assert lost_flops(netlist(two), netlist(two), "top") == []


@pytest.mark.parametrize("flops, fits", [(89, False), (90, True), (100, True), (101, False)])
def test_size_limits(flops, fits):
    assert size_fits(flops) is fits


@pytest.mark.parametrize("text", ["", "{", json.dumps({"modules": {}}),
                                  json.dumps({"modules": {"top": {"ports": {}}}})])
def test_garbled_netlist_fails(text):
    with pytest.raises(RtlCheckError, match="no module top"):
        netlist_faults(text, "top")


def test_missing_yosys_input_fails(tmp_path):
    with pytest.raises(RtlCheckError, match="missing source"):
        synthesise(tmp_path, tmp_path / "absent.v", "spi_regs")
