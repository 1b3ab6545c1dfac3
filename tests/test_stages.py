import os
import sys

import pytest

from swale import stages


def write(tmp_path, text):
    log = tmp_path / "stages.tsv"
    log.write_text(text)
    return log


DECK = "* inverter\n.include cell.spice\n.tran 1p 2n\n.end\n"
CONTROL = "* leakage\n.control\nop\nprint all\n.endc\n.end\n"
NETLIST = ".subckt hvinv_x1 A Y VDD VSS\n.ends\n"


def test_run_appends_time_status_and_decks(tmp_path):
    log = tmp_path / "build" / "stages.tsv"
    root = tmp_path / "build"
    write_deck = f"open({str(root / 'a' / 'deck.sp')!r}, 'w').write({DECK!r})"
    (root / "a").mkdir(parents=True)
    assert stages.run(log, "unit", [sys.executable, "-c", write_deck], root) == 0
    assert stages.run(log, "build", [sys.executable, "-c", "raise SystemExit(3)"], root) == 3
    read = stages.read(log)
    assert [(name, status, count) for name, _, status, count in read] == [("unit", 0, 1),
                                                                         ("build", 3, 0)]


def test_stage_without_budget_is_refused(tmp_path):
    with pytest.raises(stages.StageLogError, match="no budget"):
        stages.run(tmp_path / "stages.tsv", "lunch", [sys.executable, "-c", "pass"])


def test_decks_with_an_analysis_are_counted(tmp_path):
    (tmp_path / "one").mkdir()
    (tmp_path / "one" / "deck.sp").write_text(DECK)
    (tmp_path / "one" / "leakage.sp").write_text(CONTROL)
    (tmp_path / "one" / "hvinv_x1.spice").write_text(NETLIST)
    (tmp_path / "one" / "deck.log").write_text(DECK)
    assert stages.decks(tmp_path, {}) == 2


def test_decks_of_an_earlier_stage_are_not_counted(tmp_path):
    old = tmp_path / "old.sp"
    old.write_text(DECK)
    before = stages.snapshot(tmp_path)
    (tmp_path / "new.sp").write_text(DECK)
    assert stages.decks(tmp_path, before) == 1
    os.utime(old, ns=(before[old] + 1000, before[old] + 1000))
    assert stages.decks(tmp_path, before) == 2


def test_no_build_folder_has_no_decks(tmp_path):
    assert stages.snapshot(tmp_path / "absent") == {}
    assert stages.decks(tmp_path / "absent", {}) == 0


def test_over_the_plan_is_reported_and_never_fails(tmp_path, capsys):
    log = write(tmp_path, "unit\t60.0\t0\t0\nbuild\t180.1\t0\t3\n")
    lines, longer = stages.report(stages.read(log))
    assert longer == ["build"]
    assert "longer than planned" in lines[2] and "longer" not in lines[1]
    assert stages.main(["--log", str(log), "report"]) == 0
    assert "reported only: build" in capsys.readouterr().out


def test_longer_found_in_either_order(tmp_path):
    first = stages.report(stages.read(write(tmp_path, "unit\t61\t0\t0\nsignoff\t10\t0\t9\n")))[1]
    second = stages.report(stages.read(write(tmp_path, "signoff\t10\t0\t9\nunit\t61\t0\t0\n")))[1]
    assert first == second == ["unit"]


def test_total_over_the_ci_figure(tmp_path):
    text = "lib\t900\t0\t5\nblock\t600\t0\t0\nsignoff\t1200\t0\t7\nlib\t900.1\t0\t1\n"
    lines, longer = stages.report(stages.read(write(tmp_path, text)))
    assert "total" in longer and "lib" in longer
    assert lines[-1].split()[-1] == "13"


def test_missing_log_fails(tmp_path, capsys):
    assert stages.main(["--log", str(tmp_path / "absent.tsv"), "report"]) == 1
    assert "cannot read the stage log" in capsys.readouterr().err


def test_empty_log_fails(tmp_path):
    with pytest.raises(stages.StageLogError, match="holds no stage"):
        stages.read(write(tmp_path, ""))


@pytest.mark.parametrize("line", ["unit\t1.0\t0", "unit 1.0 0 0", "unit\tfast\t0\t0",
                                  "lunch\t1\t0\t0", "unit\t1\t0\tmany", "unit\t1\t0\t-1"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(stages.StageLogError):
        stages.read(write(tmp_path, f"build\t1\t0\t0\n{line}\n"))


def test_main_prints_the_table(tmp_path, capsys):
    log = write(tmp_path, "unit\t2.5\t0\t0\nsignoff\t1200.5\t0\t38\n")
    assert stages.main(["--log", str(log), "report"]) == 0
    captured = capsys.readouterr()
    assert "signoff" in captured.out and "38" in captured.out
