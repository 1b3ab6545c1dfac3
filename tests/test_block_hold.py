"""A register feeding another directly: the block's timing must pad it or fail it."""

import subprocess
import sys
from pathlib import Path

import pytest

from swale.block import clocktree, fanout, netlist, synth

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")
MODELS = [ROOT / "verilog" / f"{c}.v" for c in ("hvinv_x1", "hvaoi21_x1", "hvdptpl_x1")]


def corner_arguments():
    arguments = []
    for corner in CORNERS:
        arguments += ["--corner", f"{corner}:{ROOT}/lib/swale_hv_{corner}.lib:"
                                  f"{ROOT}/lib/swale_hv_{corner}_min.lib"]
    return arguments


def block(*arguments):
    return subprocess.run([sys.executable, "-m", "swale.block", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def unpadded(folder):
    """shift2 as synthesis leaves it before the hold step."""
    json_path = synth.run_yosys([CASES / "shift2.v"], "shift2", MODELS, folder)
    design = netlist.read_json(json_path, "shift2")
    synth.check_cells(design)
    synth.name_db_inverters(design)
    text = (ROOT / "lib" / "swale_hv_slow_3p00V_125C.lib").read_text()
    sizing = clocktree.Sizing(text)
    clocktree.insert(design, "clk", sizing.leaf_fanout(), sizing.upper_fanout())
    skip = {i.pins["Y"] for i in design.instances if i.name.startswith("ck_")}
    skip |= {n for p in design.ports if p.name == "clk" for n in p.nets}
    fanout.repair(design, fanout.Drive(text), skip, 0.01)
    path = Path(folder) / "unpadded.v"
    netlist.write_verilog(design, path, "shift2 without hold padding")
    return path


def timing(netlist_path, folder):
    return block("sta", "--netlist", netlist_path, "--top", "shift2", "--sdc",
                 CASES / "shift2.sdc", *corner_arguments(),
                 "--figures", CASES / "figures" / "{corner}.txt", "--deck",
                 ROOT / "benches" / "dptpl.sp", "--work", Path(folder) / "sta",
                 "--report", Path(folder) / "sta.txt")


def test_direct_register_fails_without_padding(tmp_path):
    result = timing(unpadded(tmp_path), tmp_path)
    report = (tmp_path / "sta.txt").read_text()
    assert result.returncode == 1, result.stdout + result.stderr
    assert report.splitlines()[-1] == "FAIL"
    for corner in CORNERS:
        assert f"FAIL {corner}: negative hold slack" in report
    assert "at r_q/D" in report or "at r_q/DB" in report


def test_direct_register_passes_once_padded(tmp_path):
    padded = tmp_path / "padded.v"
    result = block("synth", "--rtl", CASES / "shift2.v", "--top", "shift2", "--clock", "clk",
                   "--sdc", CASES / "shift2.sdc", "--cell-model", *MODELS, "--tree-liberty",
                   ROOT / "lib" / "swale_hv_slow_3p00V_125C.lib", "--output-load", "0.01",
                   *corner_arguments(), "--work", tmp_path / "synth", "--out", padded,
                   "--report", tmp_path / "synth.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    text = padded.read_text()
    assert "hold_r_q_" in text, "the register fed directly was not padded"
    result = timing(padded, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "sta.txt").read_text().splitlines()[-1] == "PASS"


def test_timing_refuses_a_missing_minimum_liberty(tmp_path):
    arguments = corner_arguments()
    arguments[1] = arguments[1].replace("_min.lib", "_nothing.lib")
    result = block("sta", "--netlist", CASES / "pair.v", "--top", "pair", "--sdc",
                   CASES / "shift2.sdc", *arguments, "--figures",
                   CASES / "figures" / "{corner}.txt", "--deck", ROOT / "benches" / "dptpl.sp",
                   "--work", tmp_path / "sta", "--report", tmp_path / "sta.txt")
    assert result.returncode == 1
    assert "missing minimum-path Liberty" in result.stderr
