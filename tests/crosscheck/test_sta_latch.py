import re
import shutil
import subprocess

import pytest

from checks import ROOT, CheckError, liberty_file

CASES = ROOT / "tests/cases/sta"
CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")
# sta prints two decimals unless told otherwise, which would show a setup of a few ps as 0.00
DIGITS = 4

_COMPLAINT = re.compile(r"warning|error", re.IGNORECASE)
_NUMBER = r"[+-]?\d+\.\d+"
_SETUP_LINE = re.compile(rf"\s*({_NUMBER})\s+{_NUMBER}\s+library setup time")
_ARC_TITLE = re.compile(r"(\w+) -> (\w+) (.+)")
_ARC_ROW = re.compile(rf"\s+[\^v] -> [\^v] ({_NUMBER}):({_NUMBER})")


def liberty(corner):
    path = liberty_file(corner)
    assert path.is_file(), f"{path} is missing, run make lib"
    return path


# running sta

def run_sta(script, folder):
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    path = folder / "run.tcl"
    path.write_text(script)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)],
                          capture_output=True, text=True, timeout=30, cwd=folder)
    return done.returncode, done.stdout + done.stderr


def complaints(returncode, output):
    found = [line for line in output.splitlines() if _COMPLAINT.search(line)]
    if returncode:
        found.append(f"sta exited with status {returncode}")
    return found


def liberty_complaints(path, folder):
    return complaints(*run_sta(f"read_liberty {path}\n", folder))


# reading reports

def library_setup(report):
    """Setup times in ns of every path in a report_checks text, signed as in the Liberty."""
    lines = [line for line in report.splitlines() if "library setup time" in line]
    if not lines:
        raise CheckError("the report has no library setup time line")
    times = []
    for line in lines:
        match = _SETUP_LINE.fullmatch(line)
        if not match:
            raise CheckError(f"unreadable setup line: {line!r}")
        # the line holds the step added to the required time, which is the setup negated
        times.append(-float(match.group(1)))
    return times


def setup_arcs(report):
    """Setup arc values in ns by constrained pin, from report_edges text among other output."""
    arcs, pin = {}, None
    for line in report.splitlines():
        if match := _ARC_TITLE.fullmatch(line):
            pin = match.group(2) if match.group(3) == "setup" else None
        elif pin and line.lstrip().startswith(("^ ->", "v ->")):
            match = _ARC_ROW.fullmatch(line)
            if not match:
                raise CheckError(f"unreadable edge line: {line!r}")
            arcs.setdefault(pin, []).extend(float(value) for value in match.groups())
        else:
            pin = None
    if not arcs:
        raise CheckError("the report has no setup arc")
    return arcs


# sta on the project's Liberty

@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_reads_clean(corner, tmp_path):
    assert liberty_complaints(liberty(corner), tmp_path) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_two_latch_setup_is_negative(corner, tmp_path):
    script = [f"read_liberty {liberty(corner)}",
              f"read_verilog {CASES / 'two_latch.v'}",
              "link_design two_latch",
              f"read_sdc {CASES / 'two_latch.sdc'}"]
    for pin in ("D", "DB"):
        script += [f"report_checks -path_delay max -to u2/{pin} -digits {DIGITS}",
                   f"report_edges -from u2/CLK -to u2/{pin} -digits {DIGITS}"]
    returncode, output = run_sta("\n".join(script) + "\n", tmp_path)
    assert complaints(returncode, output) == [], output

    assert output.count("Startpoint: u1 ") == 2 and output.count("Endpoint: u2 ") == 2, output
    assert "invert_q1/Y (hvinv_x1)" in output, output

    # setup as applied on each path, and as the arcs of u2 give it
    setups = library_setup(output)
    arcs = setup_arcs(output)
    assert sorted(arcs) == ["D", "DB"], arcs
    assert all(value < 0 for values in arcs.values() for value in values), arcs
    assert len(setups) == 2 and all(time < 0 for time in setups), setups
    for time in setups:
        assert any(abs(time - value) < 10 ** -DIGITS for values in arcs.values()
                   for value in values), (setups, arcs)


# helper checks

def test_run_sta_fails_without_sta(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="not on PATH"):
        run_sta("exit\n", tmp_path)


def test_complaints():
    assert complaints(0, "Startpoint: u1\n  4.68 slack (MET)\n") == []
    assert complaints(0, "Warning: x.lib line 3, unknown attribute\n") != []
    assert complaints(0, "ERROR in read\n") != []
    assert complaints(1, "") == ["sta exited with status 1"]


def test_liberty_with_syntax_error_complains(tmp_path):
    text = liberty(CORNERS[0]).read_text()
    assert "library (" in text
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace("library (", "library ", 1))
    found = liberty_complaints(broken, tmp_path)
    assert any("syntax error" in line for line in found), found


def test_library_setup():
    report = ("   5.0000    5.0000 ^ u2/CLK (hvdptpl_x1)\n"
              "   0.0800    5.0800   library setup time\n"
              "             5.0800   data required time\n")
    assert library_setup(report) == [pytest.approx(-0.08)]
    assert library_setup(report.replace(" 0.0800 ", "-0.0500 ")) == [pytest.approx(0.05)]
    with pytest.raises(CheckError, match="no library setup"):
        library_setup(report.replace("library setup time", "library hold time"))
    with pytest.raises(CheckError, match="unreadable"):
        library_setup(report.replace(" 0.0800 ", "   n/a  "))


def test_setup_arcs():
    report = ("CLK -> D hold\n  ^ -> ^ 0.2000:0.2000\n"
              "CLK -> D setup\n  ^ -> ^ -0.0800:-0.0800\n  ^ -> v -0.0700:-0.0800\n")
    assert setup_arcs(report) == {"D": [-0.08, -0.08, -0.07, -0.08]}
    with pytest.raises(CheckError, match="no setup arc"):
        setup_arcs(report.split("CLK -> D setup")[0])
    with pytest.raises(CheckError, match="unreadable"):
        setup_arcs(report.replace("-0.0700", "nan"))
    with pytest.raises(CheckError, match="no setup arc"):
        setup_arcs("")
