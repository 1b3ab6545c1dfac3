"""hvaoi21_x1 used as a NOR2, its arcs brought up to the joined delay at their own slew and load
on maximum paths (design review G1)."""

import argparse
from pathlib import Path

import pytest

from swale.block import __main__ as cli
from swale.block import derate, joined, sta
from swale.char import grid, liberty
from swale.char.table import lookup

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
TYPICAL = ROOT / "lib" / "swale_hv_typ_3p30V_25C.lib"
DCALC = (CASES / "nor_dcalc.txt").read_text()


def flat(value):
    return [[value] * len(grid.LOADS_PF) for _ in grid.SLEWS_NS]


def tables_text(rise=0.3, fall=0.3, pins=("A1", "A2")):
    return liberty.joined("typ_3p30V_25C", [("hvaoi21_x1", pins, "Y", "cell_rise", flat(rise)),
                                            ("hvaoi21_x1", pins, "Y", "cell_fall", flat(fall))])


def tables(**values):
    return joined.read(tables_text(**values), "joined.txt")


def point(a1_rise, a1_fall, a2_rise, a2_fall):
    return {("u", "A1", "cell_rise"): (0.1, 0.01, a1_rise), ("u", "A1", "cell_fall"): (0.1, 0.01, a1_fall),
            ("u", "A2", "cell_rise"): (0.1, 0.01, a2_rise), ("u", "A2", "cell_fall"): (0.1, 0.01, a2_fall)}


# the characteriser's tables

def test_tables_read_both_edges():
    found = tables()
    assert sorted(found) == ["cell_fall", "cell_rise"]


@pytest.mark.parametrize("text, message", [
    (tables_text(pins=("A1", "B1")), "joins 'A1 B1'"),
    (tables_text().replace("cell_fall", "cell_falls"), "expected one cell_fall"),
    (tables_text()[:-3], "ends early"),
])
def test_garbled_tables_fail(text, message):
    with pytest.raises(joined.JoinedError, match=message):
        joined.read(text, "joined.txt")


# the instances and their delay calculation

def test_only_the_instance_with_joined_pins_is_found():
    assert joined.instances((CASES / "nor.v").read_text()) == ["u_nor"]


def test_instance_without_a2_fails():
    with pytest.raises(joined.JoinedError, match="u1 has no net on A1 or A2"):
        joined.instances("hvaoi21_x1 u1 (.A1(a), .B1(b), .Y(y));\n")


def test_delay_calculation_is_read_for_both_edges():
    found = joined.parse_dcalc({("u_nor", "A1"): DCALC})
    assert found[("u_nor", "A1", "cell_fall")] == (0.115286, 0.002611, 0.076737)
    assert found[("u_nor", "A1", "cell_rise")] == (0.062235, 0.002661, 0.1371)


def test_garbled_delay_calculation_fails():
    with pytest.raises(joined.JoinedError, match="unreadable delay calculation"):
        joined.parse_dcalc({("u_nor", "A1"): DCALC.replace("Delay = 0.076737", "Delay = x")})


# the increment of each arc

@pytest.mark.parametrize("delays", [(0.25, 0.25, 0.2, 0.1), (0.1, 0.2, 0.25, 0.25)])
def test_increment_brings_each_arc_up_to_the_joined_delay(delays):
    added = joined.increments(["u"], point(*delays), tables())
    expected = dict(zip([("u", "A1", "cell_rise"), ("u", "A1", "cell_fall"),
                         ("u", "A2", "cell_rise"), ("u", "A2", "cell_fall")], delays))
    assert added == {key: pytest.approx(0.3 - value) for key, value in expected.items()}


def test_faster_joined_edge_adds_nothing():
    added = joined.increments(["u"], point(0.4, 0.31, 0.3, 0.29), tables())
    assert added[("u", "A1", "cell_rise")] == 0.0 and added[("u", "A1", "cell_fall")] == 0.0
    assert added[("u", "A2", "cell_fall")] == pytest.approx(0.01)


def test_missing_delay_calculation_fails():
    found = point(0.25, 0.25, 0.25, 0.25)
    del found[("u", "A2", "cell_fall")]
    with pytest.raises(joined.JoinedError, match="u/A2: no delay calculation for cell_fall"):
        joined.increments(["u"], found, tables())


def test_operating_point_outside_the_table_fails():
    found = point(0.25, 0.25, 0.25, 0.25)
    found[("u", "A1", "cell_rise")] = (3.0, 0.01, 0.25)
    with pytest.raises(joined.JoinedError, match="outside the index"):
        joined.increments(["u"], found, tables())


def test_sdf_leaves_the_minimum_empty():
    text = joined.sdf("nor", joined.increments(["u"], point(0.25, 0.2, 0.3, 0.1), tables()))
    assert "(INSTANCE u)" in text and "(INCREMENT" in text
    assert "(IOPATH A1 Y (::0.050000) (::0.100000))" in text
    assert "(IOPATH A2 Y (::0.000000) (::0.200000))" in text


# OpenSTA

def typical(**fields):
    return sta.Corner("typ_3p30V_25C", TYPICAL, TYPICAL.with_name(TYPICAL.stem + "_min.lib"),
                      **fields)


def test_opensta_prints_the_delay_calculation(tmp_path):
    timing = sta.run(typical(joined=["u_nor"]), CASES / "nor.v", "nor", CASES / "nor.sdc",
                     tmp_path)
    assert timing.joined == (0, 0.0)
    found = joined.parse_dcalc(timing.dcalc)
    assert sorted(found) == [("u_nor", pin, table) for pin in ("A1", "A2")
                             for table in ("cell_fall", "cell_rise")]


def test_opensta_adds_the_increments_to_maximum_paths_alone(tmp_path):
    # read before the delays are calculated, OpenSTA would take 0.2 ns as the whole delay
    sdf = tmp_path / "joined.sdf"
    sdf.write_text(joined.sdf("nor", {("u_nor", pin, table): 0.2 for pin in ("A1", "A2")
                                      for table in ("cell_rise", "cell_fall")}))
    added = sta.run(typical(joined_sdf=sdf), CASES / "nor.v", "nor", CASES / "nor.sdc",
                    tmp_path / "added")
    plain = sta.run(typical(), CASES / "nor.v", "nor", CASES / "nor.sdc", tmp_path / "plain")
    assert added.joined == (4, 0.2) and plain.joined == (0, 0.0)
    assert plain.setup["r_q/D"] - added.setup["r_q/D"] == pytest.approx(0.2, abs=1e-4)
    assert added.hold["r_q/D"] == pytest.approx(plain.hold["r_q/D"])
    assert added.setup["r_r/D"] == pytest.approx(plain.setup["r_r/D"])


def test_undriven_port_into_a_nor_is_read_as_opensta_reads_it(tmp_path):
    # port a has no driving cell, so its edge is faster than the tables' first slew
    timing = sta.run(typical(joined=["u_nor"]), CASES / "nor.v", "nor", CASES / "nor_undriven.sdc",
                     tmp_path)
    found = joined.parse_dcalc(timing.dcalc)
    output = liberty.parse(TYPICAL.read_text()).one("cell", "hvaoi21_x1").one("pin", "Y")
    for (name, pin, table_name), (slew, load, delay) in found.items():
        assert slew < grid.SLEWS_NS[0]
        arc, = [t for t in output.find("timing") if t.attributes.get("related_pin") == pin]
        table = arc.one(table_name)
        # the load is printed to six places, about 5 fs of delay; a clipped slew reads 3 to 7 ps
        # more
        assert lookup(table, slew, load, "t", below=True) == pytest.approx(
            delay, abs=2e-5)
    added = joined.increments(["u_nor"], found, tables(rise=0.3, fall=0.3))
    assert all(value > 0 for value in added.values())


def test_undriven_port_into_a_nor_is_timed_by_block_timing(tmp_path, monkeypatch):
    (tmp_path / "typ_3p30V_25C_joined.txt").write_text(tables_text(rise=0.3, fall=0.3))
    monkeypatch.setattr(derate, "from_files", lambda *args: (1.1, [], 300.0))
    args = argparse.Namespace(netlist=str(CASES / "nor.v"), spef=None, top="nor",
                              sdc=str(CASES / "nor_undriven.sdc"), asynchronous=[],
                              corner=[typical()], figures="f", deck="d",
                              work=str(tmp_path / "sta"), report=str(tmp_path / "sta.txt"),
                              joined=str(tmp_path / "{corner}_joined.txt"))
    assert cli.command_sta(args) == 0
    assert "1 hvaoi21_x1 used as NOR2: 4 arcs" in (tmp_path / "sta.txt").read_text()


# the block's verdict

@pytest.mark.parametrize("reported, passes", [((4, 0.1), True), ((0, 0.0), False),
                                              ((4, 0.09), False), ((3, 0.1), False)])
def test_block_timing_checks_the_nor_increments(tmp_path, monkeypatch, reported, passes):
    (tmp_path / "typ_3p30V_25C_joined.txt").write_text(tables_text(rise=0.3, fall=0.3))
    monkeypatch.setattr(derate, "from_files", lambda *args: (1.1, [], 300.0))
    section = DCALC.replace("Delay = 0.076737", "Delay = 0.2").replace("Delay = 0.137100",
                                                                       "Delay = 0.2")

    def run(corner, netlist, top, sdc, folder, spef=None):
        shown = reported if corner.joined_sdf else (0, 0.0)
        return sta.Timing(corner.name, corner.derate, "none", {"q": 1.0}, {"q": 1.0},
                          {"r_q/CLK": 0.1}, arc=("r_q/Q", 0.5, 0.6),
                          arc_path_ns=corner.derate * 0.6, joined=shown,
                          dcalc={("u_nor", pin): section.replace("A1 ", f"{pin} ")
                                 for pin in ("A1", "A2")},
                          joined_arcs={("u_nor", pin): (0.3, 0.3, 0.2, 0.2) if corner.joined_sdf
                                       else (0.2, 0.2, 0.2, 0.2) for pin in ("A1", "A2")})

    monkeypatch.setattr(sta, "run", run)
    args = argparse.Namespace(netlist=str(CASES / "nor.v"), spef=None, top="nor",
                              sdc=str(CASES / "nor.sdc"), asynchronous=[],
                              corner=[typical()], figures="f", deck="d",
                              work=str(tmp_path / "sta"), report=str(tmp_path / "sta.txt"),
                              joined=str(tmp_path / "{corner}_joined.txt"))
    assert cli.command_sta(args) == (0 if passes else 1)
    report = (tmp_path / "sta.txt").read_text()
    assert "1 hvaoi21_x1 used as NOR2: 4 arcs brought up to the joined delay on maximum paths, " \
           "by 100.0 ps at most" in report


# the file and the netlist, checked against what they claim

def test_tables_of_another_corner_fail():
    with pytest.raises(joined.JoinedError, match="not the joined delays of slow_3p00V_125C"):
        joined.read(tables_text(), "joined.txt", "slow_3p00V_125C")
    assert sorted(joined.read(tables_text(), "joined.txt", "typ_3p30V_25C")) == [
        "cell_fall", "cell_rise"]


def test_tables_to_another_output_fail():
    with pytest.raises(joined.JoinedError, match="not to Y"):
        joined.read(tables_text().replace("output : Y;", "output : X;"), "joined.txt")


@pytest.mark.parametrize("text, message", [
    ("hvaoi21_x1 u1 (.A1(), .A2(), .B1(b), .Y(y));\n", "u1 has no net on A1 or A2"),
    ("hvaoi21_x1 u1 (.A1(a), .A2(a), .B1(a), .Y(y));\n", "A1, A2 and B1 on one net"),
])
def test_instances_that_the_tables_do_not_describe_fail(text, message):
    with pytest.raises(joined.JoinedError, match=message):
        joined.instances(text)


def test_block_timing_clears_its_corner_folder(tmp_path, monkeypatch):
    stale = tmp_path / "sta" / "typ_3p30V_25C" / "joined_factors.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("u_nor 2.9\n")
    monkeypatch.setattr(derate, "from_files", lambda *args: (1.1, [], 300.0))
    monkeypatch.setattr(sta, "run", lambda corner, *args, **kwargs: sta.Timing(
        corner.name, corner.derate, "none", {"q": 1.0}, {"q": 1.0}, {"r_q/CLK": 0.1},
        arc=("r_q/Q", 0.5, 0.6), arc_path_ns=corner.derate * 0.6, joined=(0, 0.0)))
    args = argparse.Namespace(netlist=str(CASES / "nor.v"), spef=None, top="nor",
                              sdc=str(CASES / "nor.sdc"), asynchronous=[], corner=[typical()],
                              figures="f", deck="d", work=str(tmp_path / "sta"),
                              report=str(tmp_path / "sta.txt"), joined=None)
    assert cli.command_sta(args) == 0
    assert not stale.exists()
