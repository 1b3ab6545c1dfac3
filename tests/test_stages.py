import sys

import pytest

from swale import stages


def write(tmp_path, text):
    log = tmp_path / "stages.tsv"
    log.write_text(text)
    return log


def test_run_appends_time_and_status(tmp_path):
    log = tmp_path / "build" / "stages.tsv"
    assert stages.run(log, "unit", [sys.executable, "-c", "pass"]) == 0
    assert stages.run(log, "build", [sys.executable, "-c", "raise SystemExit(3)"]) == 3
    read = stages.read(log)
    assert [(name, status) for name, _, status in read] == [("unit", 0), ("build", 3)]


def test_stage_without_budget_is_refused(tmp_path):
    with pytest.raises(stages.StageLogError, match="no budget"):
        stages.run(tmp_path / "stages.tsv", "lunch", [sys.executable, "-c", "pass"])


def test_at_budget_passes_and_just_past_fails(tmp_path):
    log = write(tmp_path, "unit\t60.0\t0\nbuild\t180.1\t0\n")
    lines, over = stages.report(stages.read(log))
    assert over == ["build"]
    assert "over budget" in lines[2] and "over budget" not in lines[1]


def test_worst_found_in_either_order(tmp_path):
    first = stages.report(stages.read(write(tmp_path, "unit\t61\t0\nsignoff\t10\t0\n")))[1]
    second = stages.report(stages.read(write(tmp_path, "signoff\t10\t0\nunit\t61\t0\n")))[1]
    assert first == second == ["unit"]


def test_total_over_the_ci_budget(tmp_path):
    text = "lib\t900\t0\nblock\t600\t0\nsignoff\t1200\t0\nlib\t900.1\t0\n"
    _, over = stages.report(stages.read(write(tmp_path, text)))
    assert "total" in over and "lib" in over


def test_missing_log_fails(tmp_path, capsys):
    assert stages.main(["--log", str(tmp_path / "absent.tsv"), "report"]) == 1
    assert "cannot read the stage log" in capsys.readouterr().err


def test_empty_log_fails(tmp_path):
    with pytest.raises(stages.StageLogError, match="holds no stage"):
        stages.read(write(tmp_path, ""))


@pytest.mark.parametrize("line", ["unit\t1.0", "unit 1.0 0", "unit\tfast\t0", "lunch\t1\t0"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(stages.StageLogError):
        stages.read(write(tmp_path, f"build\t1\t0\n{line}\n"))


def test_main_prints_table_and_fails_over_budget(tmp_path, capsys):
    log = write(tmp_path, "unit\t2.5\t0\nsignoff\t1200.5\t0\n")
    assert stages.main(["--log", str(log), "report"]) == 1
    captured = capsys.readouterr()
    assert "signoff" in captured.out and "over budget: signoff" in captured.err
