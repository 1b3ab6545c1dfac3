"""The platform's config.mk stops OpenROAD-flow-scripts on a missing library file."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "designs" / "spi_regs" / "config.mk"


CELLS = ("hvinv_x1", "hvaoi21_x1", "hvdptpl_x1", "hvtap", "hvfill")


def print_site(tmp_path, **overrides):
    # the GDS of make gds may not be built yet, and config.mk only asks that each file exists
    gds = tmp_path / "gds"
    gds.mkdir(exist_ok=True)
    for cell in CELLS:
        (gds / f"{cell}.gds").write_bytes(b"")
    env = dict(os.environ, DESIGN_CONFIG=str(CONFIG), WORK_HOME=str(tmp_path),
               SWALE_GDS_DIR=str(gds))
    env.update(overrides)
    makefile = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "Makefile"
    return subprocess.run(["make", "-f", str(makefile), "--no-print-directory", "print-PLACE_SITE"],
                          env=env, capture_output=True, text=True, timeout=120)


def test_platform_names_the_site(tmp_path):
    result = print_site(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "PLACE_SITE: swale_hv" in result.stdout


@pytest.mark.parametrize("variable, missing", [
    ("SWALE_LEF_DIR", "swale_sites.lef"),
    ("SWALE_LIB_DIR", "swale_hv_typ_3p30V_25C.lib"),
    ("SWALE_GDS_DIR", "hvinv_x1.gds"),
])
def test_missing_library_file_stops_the_flow(tmp_path, variable, missing):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = print_site(tmp_path, **{variable: str(empty)})
    assert result.returncode != 0
    assert f"SWALE platform: missing {empty}/{missing}" in result.stderr
