"""A failed flow leaves no earlier block behind for the checks that follow (design review G8)."""

from pathlib import Path

from swale.block import __main__ as cli
from swale.block import flow

FINAL = ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef")


def test_failed_flow_removes_the_earlier_block(tmp_path, monkeypatch):
    final = tmp_path / "block"
    final.mkdir()
    for name in FINAL:
        (final / name).write_text("earlier block")
    report = tmp_path / "flow.txt"
    report.write_text("PASS\n")

    def fail(self):
        raise flow.FlowError("place failed (exit 2); see flow.log")

    monkeypatch.setattr(flow.Flow, "run", fail)
    status = cli.main(["flow", "--config", str(tmp_path / "config.mk"), "--netlist",
                       str(tmp_path / "netlist.v"), "--work", str(tmp_path / "orfs"),
                       "--cores", "1", "--final", str(final), "--report", str(report)])
    assert status == 1
    assert [name for name in FINAL if (final / name).exists()] == []
    assert not report.exists()
