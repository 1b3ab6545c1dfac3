"""Gaps of one, two and three sites in a placed row, filled by the flow's fill step."""

import os
import re
import subprocess
from pathlib import Path

from swale.block import placement

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "cases" / "block" / "fill" / "gaps.tcl"
# hvinv_x1 is three sites wide: gaps of 1, 2 and 3 sites between four of them fill 18 sites
SITES = "0 4 9 15"


def fill_cells():
    text = (ROOT / "flow" / "platform" / "config.mk").read_text()
    found = re.findall(r"^export FILL_CELLS\s*=\s*(.+)$", text, re.M)
    assert len(found) == 1, "the platform must set FILL_CELLS once"
    return found[0].split()


def gaps(layout):
    problems, _ = placement.check(layout)
    return sorted(p for p in problems if p.startswith("gap of"))


def test_fill_closes_gaps_of_one_two_and_three_sites(tmp_path):
    assert fill_cells() == ["hvfill"]
    env = dict(os.environ, TECH_LEF=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/"
               "sg13g2_stdcell/lef/sg13g2_tech.lef", SWALE_LEF_DIR=str(ROOT / "lef"),
               SWALE_SITES=SITES, SWALE_LIBERTY=str(ROOT / "lib" / "swale_hv_typ_3p30V_25C.lib"),
               SWALE_VERILOG=str(SCRIPT.with_name("gaps.v")), SWALE_OUT=str(tmp_path), FILL_CELLS=" ".join(fill_cells()))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(SCRIPT)],
                            env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    before = placement.read(tmp_path / "before.odb")
    assert gaps(before) == ["gap of 1 sites in row ROW_0 at x 1.44 um",
                            "gap of 2 sites in row ROW_0 at x 3.36 um",
                            "gap of 3 sites in row ROW_0 at x 5.76 um"]

    after = placement.read(tmp_path / "after.odb")
    assert gaps(after) == []
    fillers = [i for i in after.instances if i.master == "hvfill"]
    assert len(fillers) == 6


def test_latches_fill_every_double_height_row(tmp_path):
    # review O3: with SYMMETRY X Y the latch may stand on R0 and MX double rows alike
    env = dict(os.environ, TECH_LEF=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/"
               "sg13g2_stdcell/lef/sg13g2_tech.lef", SWALE_LEF_DIR=str(ROOT / "lef"),
               SWALE_LIBERTY=str(ROOT / "lib" / "swale_hv_typ_3p30V_25C.lib"),
               SWALE_VERILOG=str(SCRIPT.with_name("latches.v")), SWALE_OUT=str(tmp_path))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash",
                             str(SCRIPT.with_name("latches.tcl"))],
                            env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    layout = placement.read(tmp_path / "latches.odb")
    problems, figures = placement.check(layout)
    assert [p for p in problems if "hvtap" not in p and "_db" not in p] == []
    latches = [i for i in layout.instances if i.master == "hvdptpl_x1"]
    assert len(latches) == 8
    rows = {(i.y0 - layout.core[1]) // 7560 for i in latches}
    assert rows == {0, 1, 2, 3}
    assert {i.orient for i in latches} & {"MX", "R180"}, "no latch stands on an MX double row"
