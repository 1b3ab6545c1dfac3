from pathlib import Path

import pytest

import rtlcheck
from rtlcheck import RtlCheckError, flop_count, lost_flops, netlist_faults, verdict

CASE = Path(__file__).resolve().parent / "cases" / "pwm8"
RTL = (CASE / "pwm8.v", CASE / "pwm8_counter.v")
BENCH = CASE / "pwm8_tb.v"
TOP = "pwm8"

FLOP_RANGE = (16, 32)


def simulate(folder, rtl=RTL):
    return rtlcheck.simulate(folder, rtl, BENCH, "pwm8_tb")


def mutant(folder, file, old, new):
    paths = []
    for path in RTL:
        text = path.read_text()
        if path.name == file:
            assert text.count(old) == 1, old
            text = text.replace(old, new)
        paths.append(Path(folder) / path.name)
        paths[-1].write_text(text)
    return paths


def test_bench_passes(tmp_path):
    assert verdict(simulate(tmp_path)) == "PASS"


@pytest.mark.parametrize("file, old, new", [
    ("pwm8.v", "(count < level)", "(count <= level)"),
    ("pwm8.v", "else if (load)", "else"),
    ("pwm8.v", "level <= 8'd0;", "level <= level;"),
    ("pwm8.v", "wrap <= ~rst & start;", "wrap <= start;"),
    ("pwm8_counter.v", "~|count", "&count"),
], ids=["duty-plus-one", "load-ignored", "level-kept-in-reset", "wrap-in-reset", "wrap-at-255"])
def test_bench_fails_a_broken_design(tmp_path, file, old, new):
    output = simulate(tmp_path, rtl=mutant(tmp_path, file, old, new))
    assert verdict(output).startswith("FAIL: ")
    assert "mismatch" in output


def test_design_maps_to_plain_flops(tmp_path):
    written, mapped = rtlcheck.synthesise(tmp_path, RTL, TOP)
    assert netlist_faults(mapped, TOP) == []
    assert lost_flops(written, mapped, TOP) == []
    assert FLOP_RANGE[0] <= flop_count(mapped, TOP) <= FLOP_RANGE[1]


def test_missing_rtl_fails(tmp_path):
    absent = (RTL[0], tmp_path / "absent.v")
    with pytest.raises(RtlCheckError, match="missing source"):
        simulate(tmp_path, rtl=absent)
    with pytest.raises(RtlCheckError, match="missing source"):
        rtlcheck.synthesise(tmp_path, absent, TOP)
