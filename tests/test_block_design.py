from pathlib import Path

import pytest

from swale.block import __main__ as cli
from swale.block import design

ROOT = Path(__file__).resolve().parents[1]
SPI_REGS = ROOT / "flow" / "designs" / "spi_regs"
PWM8 = ROOT / "tests" / "cases" / "pwm8"

CONFIG = """export DESIGN_NAME = blk
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))blk.v
export SDC_FILE = $(dir $(DESIGN_CONFIG))blk.sdc
export SWALE_CLOCK_PORT = ck
export SWALE_ASYNCHRONOUS =
"""


def folder_with(tmp_path, config=CONFIG):
    (tmp_path / "blk.v").write_text("module blk; endmodule\n")
    (tmp_path / "blk.sdc").write_text("")
    (tmp_path / "config.mk").write_text(config)
    return tmp_path


def test_spi_regs_names_its_synchronisers():
    found = design.read(SPI_REGS)
    assert (found.name, found.top, found.clock) == ("spi_regs", "spi_regs", "clk")
    assert found.rtl == [SPI_REGS.resolve() / "spi_regs.v"]
    assert found.sdc == SPI_REGS.resolve() / "constraint.sdc"
    assert found.asynchronous == ["r_*_meta/D", "r_*_meta/DB"]


def test_second_design_has_two_files_and_no_synchroniser():
    found = design.read(PWM8)
    assert (found.top, found.clock, found.asynchronous) == ("pwm8", "pclk", [])
    assert len(found.rtl) == 2 and all(path.is_file() for path in found.rtl)


def test_empty_asynchronous_list_is_read(tmp_path):
    found = design.read(folder_with(tmp_path))
    assert (found.top, found.clock, found.asynchronous) == ("blk", "ck", [])


def test_a_caller_variable_is_not_taken_for_the_design(tmp_path, monkeypatch):
    monkeypatch.setenv("SWALE_CLOCK_PORT", "clk")
    config = CONFIG.replace("export SWALE_CLOCK_PORT = ck\n", "")
    with pytest.raises(design.DesignError, match="sets no SWALE_CLOCK_PORT"):
        design.read(folder_with(tmp_path, config))


@pytest.mark.parametrize("old, new, message", [
    ("export SWALE_ASYNCHRONOUS =\n", "", "sets no SWALE_ASYNCHRONOUS"),
    ("export DESIGN_NAME = blk\n", "", "sets no DESIGN_NAME"),
    ("SWALE_CLOCK_PORT = ck", "SWALE_CLOCK_PORT = ck other", "SWALE_CLOCK_PORT 'ck other' is not"),
    ("SWALE_CLOCK_PORT = ck", "SWALE_CLOCK_PORT =", "SWALE_CLOCK_PORT '' is not"),
    ("))blk.v", "))absent.v", "missing .*absent.v"),
    ("export VERILOG_FILES = $(dir $(DESIGN_CONFIG))blk.v", "export VERILOG_FILES =",
     "VERILOG_FILES names no file"),
    ("))blk.sdc", "))absent.sdc", "missing .*absent.sdc"),
    ("export DESIGN_NAME = blk\n", "export DESIGN_NAME = blk\nifeq (\n", "make cannot read"),
])
def test_a_wrong_config_is_refused(tmp_path, old, new, message):
    assert old in CONFIG
    with pytest.raises(design.DesignError, match=message):
        design.read(folder_with(tmp_path, CONFIG.replace(old, new)))


def test_a_folder_without_config_is_refused(tmp_path):
    with pytest.raises(design.DesignError, match="missing .*config.mk"):
        design.read(tmp_path)


def sta_arguments(tmp_path, *extra):
    return ["sta", "--netlist", "n.v", "--corner", "typ:a.lib:b.lib", "--figures", "f",
            "--deck", "d", "--work", str(tmp_path), "--report", str(tmp_path / "r.txt"), *extra]


def test_design_folder_and_its_items_are_not_mixed(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(sta_arguments(tmp_path, "--design", str(SPI_REGS), "--top", "other"))
    assert stop.value.code == 2
    assert "--top may not be given with it" in capsys.readouterr().err


def test_synthesis_without_a_design_needs_every_item(tmp_path, capsys):
    with pytest.raises(SystemExit):
        cli.main(["synth", "--top", "blk", "--sdc", "blk.sdc", "--cell-model", "m.v",
                  "--tree-liberty", "t.lib", "--corner", "typ:a.lib:b.lib", "--work",
                  str(tmp_path), "--out", "o.v", "--report", str(tmp_path / "r.txt")])
    assert "needs --design or --rtl, --clock" in capsys.readouterr().err


def test_a_broken_design_folder_fails_with_its_reason(tmp_path, capsys):
    assert cli.main(sta_arguments(tmp_path, "--design", str(tmp_path / "nothing"))) == 1
    assert "missing" in capsys.readouterr().err
