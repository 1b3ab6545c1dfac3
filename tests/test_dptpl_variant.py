import subprocess
from pathlib import Path

import pytest

from swale import template as tpl
from swale.cdl import logical_lines, transistor
from swale.cells import dptpl
from swale.dptpl import devices, variant
from swale.dptpl.variant import VariantError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = f"build/extracted/{devices.CELL}.spice"

# a signoff run of the four drawn checks, as the tool prints it
SIGNOFF_OUTPUT = """\
signoff 1.6c: variant (cells, ihp-sg13g2); logs in build/signoff/variant
PASS  lef          3 of 3 items passed, 0 s
PASS  pex          1 of 1 items passed, 1 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  lvs          2 of 2 items passed, 1 s
        note: the pieces of VDD, VSS are taken as joined by the level above
PASS  drc          1 of 1 items passed, 16 s
        note: antenna rules are not run
figures: hvdptpl_x1.area_um2=76.205
SIGNOFF PARTIAL variant (not signed off): 4 passed; not run: lock, abutment, original
"""


class Runner:
    """Stands in for subprocess.run: prints the given run output and writes the netlist."""

    def __init__(self, output=SIGNOFF_OUTPUT, extract_code=0, writes=True):
        self.output = output
        self.extract_code = extract_code
        self.writes = writes
        self.calls = []

    def __call__(self, command, cwd, capture_output, text):
        self.calls.append((command, Path(cwd)))
        if command[1] == "run":
            return subprocess.CompletedProcess(command, 0, self.output, "")
        if self.writes:
            netlist = Path(cwd) / NETLIST
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(f".subckt {devices.CELL}\n.ends\n")
        return subprocess.CompletedProcess(command, self.extract_code, "extracted\n", "failed\n")


def replaced(check, word):
    """SIGNOFF_OUTPUT with one check's line given another word, or dropped for None."""
    lines = []
    for line in SIGNOFF_OUTPUT.splitlines(keepends=True):
        if line.split()[:2] == ["PASS", check]:
            if word is None:
                continue
            line = line.replace("PASS", word, 1)
        lines.append(line)
    return "".join(lines)


# verdicts

def test_verdicts_read_each_checks_word():
    assert variant.verdicts(SIGNOFF_OUTPUT) == {"lef": "PASS", "pex": "PASS", "lvs": "PASS",
                                                "drc": "PASS"}
    assert variant.verdicts(replaced("lvs", "FAIL"))["lvs"] == "FAIL"
    assert variant.verdicts(replaced("drc", "ERROR"))["drc"] == "ERROR"
    assert variant.verdicts(replaced("pex", "OPEN"))["pex"] == "OPEN"


@pytest.mark.parametrize("text", [
    "",
    "SIGNOFF PASS variant\n",
    "PASS: drc 1 of 1 items passed\n",
    "drc PASS 1 of 1 items passed\n",
    "  PASS  drc   indented under another check\n",
    "pass  drc   1 of 1 items passed\n",
])
def test_verdicts_take_nothing_from_other_lines(text):
    assert variant.verdicts(text) == {}


# drawn checks and extraction

def test_check_runs_the_four_checks_then_extracts(tmp_path):
    runner = Runner()
    netlist = variant.check("q3", tmp_path, runner=runner)
    assert netlist == tmp_path / NETLIST
    assert [call[1] for call in runner.calls] == [tmp_path, tmp_path]
    assert runner.calls[0][0] == ["signoff", "run", "signoff/variant.toml", "--only",
                                  "drc,lvs,lef,pex"]
    assert runner.calls[1][0] == ["signoff", "extract", "signoff/variant.toml", devices.CELL]


@pytest.mark.parametrize("check", variant.CHECKS)
@pytest.mark.parametrize("word", [None, "FAIL", "OPEN", "ERROR"])
def test_a_check_missing_or_not_passed_stops_the_variant(tmp_path, check, word):
    runner = Runner(replaced(check, word))
    shown = f"{check} {word or 'not reported'}"
    with pytest.raises(VariantError, match=f"q3: signoff in .*: {shown}"):
        variant.check("q3", tmp_path, runner=runner)
    assert len(runner.calls) == 1
    assert not (tmp_path / NETLIST).exists()


def test_an_empty_run_names_every_check(tmp_path):
    with pytest.raises(VariantError) as caught:
        variant.check("q3", tmp_path, runner=Runner(""))
    assert all(f"{check} not reported" in str(caught.value) for check in variant.CHECKS)


@pytest.mark.parametrize("first, second", [
    ("PASS", "FAIL"),
    ("FAIL", "PASS"),
])
def test_a_check_reported_twice_with_different_words_stops_the_variant(tmp_path, first,
                                                                         second):
    output = SIGNOFF_OUTPUT + f"{first}  drc  1 of 1 items\n{second}  drc  1 of 1 items\n"
    with pytest.raises(VariantError, match="drc"):
        variant.check("q3", tmp_path, runner=Runner(output))


def test_an_extraction_that_writes_no_netlist_stops_the_variant(tmp_path):
    with pytest.raises(VariantError, match="q3: signoff extract failed"):
        variant.check("q3", tmp_path, runner=Runner(writes=False))


def test_an_extraction_that_fails_stops_the_variant(tmp_path):
    with pytest.raises(VariantError, match="q3: signoff extract failed"):
        variant.check("q3", tmp_path, runner=Runner(extract_code=1))


def test_a_netlist_left_from_an_earlier_run_is_not_taken(tmp_path):
    variant.check("q3", tmp_path, runner=Runner())
    with pytest.raises(VariantError, match="q3: signoff extract failed"):
        variant.check("q3", tmp_path, runner=Runner(writes=False))


# corners

CORNER = """[[corner]]
name = "{name}"
process = "tt"
vdd = 3.3
temp = 25
"""


@pytest.mark.parametrize("count", [0, 1])
def test_fewer_than_two_corners_are_refused(tmp_path, count):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "cells"\n\n' + "\n".join(CORNER.format(name=f"c{k}")
                                                     for k in range(count))
                      + '\n[[spec]]\nname = "hold"\n')
    with pytest.raises(VariantError, match=f"holds {count} \\[\\[corner\\]\\] tables"):
        variant.corner_tables(limits)


def test_two_corners_are_taken_as_written(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "cells"\n\n' + CORNER.format(name="c0") + "\n"
                      + CORNER.format(name="c1") + '\n[[spec]]\nname = "hold"\n')
    tables = variant.corner_tables(limits)
    assert tables.count("[[corner]]") == 2
    assert 'name = "c0"' in tables and 'name = "c1"' in tables
    assert "spec" not in tables and "hold" not in tables


def test_locked_corners_are_the_studys():
    tables = variant.corner_tables()
    assert tables.count("[[corner]]") == 2
    for corner in variant.CORNERS:
        assert f'name = "{corner}"' in tables


def test_a_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(OSError):
        variant.corner_tables(tmp_path / "absent.toml")


# a prepared folder

def schematic_rows(text):
    found = []
    for line in logical_lines(text):
        if line.strip() and line[0].upper() == "M":
            item = transistor(line)
            found.append((item.name, item.drain, item.gate, item.source, item.bulk, item.model,
                          round(item.values["w"] * 1e9), round(item.values["l"] * 1e9)))
    return sorted(found)


def table_rows(sizing):
    return sorted((item.name, item.drain, item.gate, item.source, item.bulk, item.model,
                   round(item.width * 1e3), round(item.length * 1e3))
                  for item in devices.devices(sizing))


@pytest.mark.parametrize("name, sizing", [
    ("present", devices.PRESENT),
    ("q3", devices.PRESENT.changed(output_q_p=(3, 0.78, 0.40))),
])
def test_prepare_writes_a_folder_signoff_accepts(tmp_path, name, sizing):
    template = tpl.load(ROOT / "template/swale_hv.toml")
    folder = tmp_path / name
    sites = variant.prepare(name, sizing, folder, template)
    assert sites == dptpl.sites(template, sizing)

    cell = devices.CELL
    schematic = (folder / f"cells/{cell}.cdl").read_text()
    assert schematic_rows(schematic) == table_rows(sizing)
    assert len(schematic_rows(schematic)) == len(devices.devices(sizing))
    for part in (f"build/gds/{cell}.gds", f"lef/{cell}.lef", "lef/swale_sites.lef"):
        assert (folder / part).stat().st_size > 0, part

    result = subprocess.run(["signoff", "validate", "signoff/variant.toml"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "No check was run" in result.stdout
