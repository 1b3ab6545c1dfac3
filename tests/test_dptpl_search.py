import pytest

from swale import rules
from swale.char.spice import SimulationError
from swale.dptpl import devices, search, study

TYP, SLOW = study.CORNERS


# variant table

def test_the_table_builds_and_holds_the_present_sizing():
    assert search.VARIANTS["start"].sizing() == devices.START
    assert search.VARIANTS["start"].changed_text() == "-"
    assert devices.finger_counts(search.VARIANTS["pass_2"].sizing()) == (20, 15)


@pytest.mark.parametrize("changes, words", [
    ({"output_q": (2, 0.78, 0.40)}, "no device group output_q"),
    ({"pass_b": (0, 0.60, 0.45)}, "group pass_b: 0 fingers"),
    ({"cross_a": (1, 0.40, 0.39)}, "group cross_a: length 0.39 um"),
    ({"pass_a": (1, 0.61, 0.45)}, "group pass_a: width 0.61 um is over the 0.6 um band"),
    ({"output_q_p": (2, 0.79, 0.40)}, "group output_q_p: width 0.79 um is over the 0.78 um"),
    ({"keeper": (1, 0.29, 0.45)}, "group keeper: width 0.29 um is under the least hv gate width"),
    ({"keeper": (1, 0.30)}, "group keeper: .* is not \\(fingers, width, length\\)"),
])
def test_a_variant_with_an_unknown_group_or_a_bad_size_is_refused(changes, words):
    with pytest.raises(search.SearchError, match=f"variant odd: {words}"):
        search.variant("odd", "odd", **changes)


def test_band_edges_themselves_pass():
    item = search.variant("edge", "edge", pass_b=(1, 0.60, 0.45), cross_b=(1, 0.78, 0.40),
                          keeper=(1, 0.30, 0.45))
    assert item.sizing().cross_b == devices.Size(1, 0.78, 0.40)


def test_the_least_width_is_the_kits():
    assert search.LEAST_W == rules.kit_rules().gate_min_w


def test_combine_joins_changes_and_refuses_a_group_set_two_ways():
    first = search.variant("first", "", output_q_p=(3, 0.78, 0.40))
    second = search.variant("second", "", output_q_n=(1, 0.60, 0.45))
    joined = search.combine("both", "", first, second)
    assert joined.sizing() == devices.START.changed(output_q_p=(3, 0.78, 0.40),
                                                      output_q_n=(1, 0.60, 0.45))
    other = search.variant("other", "", output_q_p=(4, 0.78, 0.40))
    with pytest.raises(search.SearchError, match="group output_q_p is set by two parts"):
        search.combine("clash", "", first, other)


def test_two_variants_of_one_name_are_refused():
    with pytest.raises(search.SearchError, match="two variants named twice"):
        search.table([search.variant("twice", ""), search.variant("twice", "")])


# wiring from the extraction

def extraction_text(sizing=devices.PRESENT, rename=None, extra=""):
    """The variant as Magic would write it: lower-case nets, the NAND's middles unnamed, one
    capacitor to VSS on every net inside the cell with a figure of 1 fF a letter of its name."""
    rename = dict({"A": "a", "B": "b", "n4a": "net_7_0", "n4b": "net_2_0"}, **(rename or {}))
    lines = [".subckt hvdptpl_x1 CLK D DB Q QB VDD VSS"]
    nets = []
    for k, item in enumerate(devices.devices(sizing)):
        ends = [rename.get(net, net) for net in (item.drain, item.gate, item.source, item.bulk)]
        nets += [net for net in ends if net not in devices.PORTS and net not in nets]
        lines.append(f"X{k} {' '.join(ends)} {item.model} w={item.width}u l={item.length}u")
    for k, net in enumerate(nets):
        lines.append(f"Cw{k} {net} VSS {len(net)}f")
    lines.append(extra)
    return "\n".join(lines + [".ends hvdptpl_x1", ""])


def test_every_net_takes_its_own_figure_and_the_stacks_take_magics(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(extraction_text())
    found = search.read_extraction(path)
    assert found.stacks == ["net_2_0", "net_7_0"]
    wiring = search.variant_wiring(devices.PRESENT, path)
    assert set(wiring) == search.inside_nets(devices.PRESENT)
    assert wiring["dclkb"] == pytest.approx(5e-15)
    assert wiring["A"] == pytest.approx(1e-15)
    assert wiring["n4a"] == pytest.approx(7e-15) and wiring["n4b"] == pytest.approx(7e-15)


def test_a_stack_the_layout_lacks_takes_the_largest_stack_figure(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(extraction_text(extra="Cx net_2_0 VSS 1f"))
    wiring = search.variant_wiring(search.VARIANTS["nand_3"].sizing(), path)
    assert wiring["n4a"] == pytest.approx(8e-15)
    assert wiring["n4b"] == pytest.approx(7e-15)
    assert wiring["n4c"] == pytest.approx(8e-15)


def test_a_net_missing_from_the_extraction_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(extraction_text(rename={"fa": "net_9_9"}))
    with pytest.raises(search.SearchError, match="the extraction has no net fa"):
        search.variant_wiring(devices.PRESENT, path)


def test_a_net_of_the_extraction_that_the_schematic_lacks_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(extraction_text(extra="Cx stray VSS 1f"))
    with pytest.raises(search.SearchError, match="nets stray are not in the schematic"):
        search.variant_wiring(devices.PRESENT, path)


def test_an_extraction_without_a_nand_stack_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(extraction_text(rename={"c3": "c3x"}))
    with pytest.raises(search.SearchError, match="no NAND stack"):
        search.read_extraction(path)


def test_a_garbled_or_absent_extraction_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(extraction_text(extra="R1 a b 1k"))
    with pytest.raises(search.SearchError, match="cannot read 'R1 a b 1k'"):
        search.read_extraction(path)
    path.write_text(extraction_text().replace("hvdptpl_x1", "other"))
    with pytest.raises(search.SearchError, match="no .subckt hvdptpl_x1"):
        search.read_extraction(path)
    with pytest.raises(search.SearchError, match="is missing"):
        search.read_extraction(tmp_path / "none.spice")


def test_the_schematic_carries_the_wiring_on_its_nets(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(extraction_text())
    text = search.schematic(devices.PRESENT, path, "hvdptpl_x1 variant present")
    assert text.startswith("* hvdptpl_x1 variant present\n")
    assert "Cwire_dclkb dclkb VSS 5e-15" in text.splitlines()


# report

def row(variant="present", corner=TYP, dq=300.0, setup=-120.0, hold=400.0, capture=1,
        nmos=18, pmos=15, arrangement="block", step=10):
    return search.Row(variant, arrangement, corner, 101, step, nmos, pmos, dq, setup, 40.0,
                      hold, capture, 5.5, 9.9, "-")


def test_the_report_reads_back_as_written(tmp_path):
    path = tmp_path / "search.tsv"
    rows = [row(), row(corner=SLOW, dq=512.34567), row("q_p3", arrangement="balanced")]
    search.write_report(path, rows)
    back = search.read_report(path)
    assert sorted(back, key=search.Row.key) == sorted(
        [row(), row(corner=SLOW, dq=512.3457), row("q_p3", arrangement="balanced")],
        key=search.Row.key)


def test_a_hold_just_past_its_bound_stays_a_miss_through_the_report(tmp_path):
    path = tmp_path / "search.tsv"
    search.write_report(path, pair("edge", 240.0, 440.0, hold=600.003))
    found = search.standing(search.read_report(path), search.read_bounds())
    assert found.missed == ["hold", "hold"]


def test_merge_puts_a_new_run_in_place_of_the_old():
    merged = search.merge([row(dq=300.0), row(corner=SLOW)], [row(dq=280.0)])
    assert sorted(item.dq_min_ps for item in merged) == [280.0, 300.0]


@pytest.mark.parametrize("damage, words", [
    (lambda lines: lines[:1] + [lines[1] + "\textra"] + lines[2:], "16 fields, expected 15"),
    (lambda lines: lines[:1] + [lines[1].replace("300.0000", "3OO")] + lines[2:],
     "dq_min_ps: '3OO' is not a number"),
    (lambda lines: lines[:1] + [lines[1].replace("300.0000", "nan")] + lines[2:],
     "not a finite number"),
    (lambda lines: lines[:1] + [lines[1].replace("block", "blok")] + lines[2:],
     "arrangement 'blok'"),
    (lambda lines: lines[:1] + [lines[1].rstrip("-")] + lines[2:], "changes is empty"),
    (lambda lines: lines[:1] + [lines[1], lines[1]] + lines[2:], "a second row of present"),
    (lambda lines: lines[1:], "not the report's header"),
])
def test_a_garbled_report_fails(tmp_path, damage, words):
    path = tmp_path / "search.tsv"
    search.write_report(path, [row(), row(corner=SLOW)])
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(search.SearchError, match=words):
        search.read_report(path)


def test_a_capture_figure_other_than_0_or_1_fails(tmp_path):
    path = tmp_path / "search.tsv"
    search.write_report(path, [row(capture=2)])
    with pytest.raises(search.SearchError, match="capture_late 2"):
        search.read_report(path)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(search.SearchError, match="no report"):
        search.read_report(tmp_path / "none.tsv")


# bounds and the choice of the best

def test_the_bounds_are_the_specifications_rows():
    bounds = {bound.name: bound for bound in search.read_bounds()}
    assert set(bounds) == {"dq_min_typ", "dq_min", "setup", "capture", "hold"}
    assert bounds["dq_min_typ"].corners == (TYP,) and bounds["dq_min_typ"].most == 250
    assert bounds["dq_min"].corners == (TYP, SLOW) and bounds["dq_min"].most == 450
    assert bounds["capture"].least == 1


def test_bounds_without_a_row_on_a_figure_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n'
                      '[[spec]]\nname = "setup"\nfigure = "dptpl.setup_ps"\nmax = -100\n')
    with pytest.raises(search.SearchError, match="no bound on capture_late, dq_min_ps, hold_ps"):
        search.read_bounds(limits)


def pair(name, dq_typ, dq_slow, setup=-120.0, hold=400.0, capture=1, nmos=18):
    return [row(name, TYP, dq_typ, setup, hold, capture, nmos),
            row(name, SLOW, dq_slow, setup, hold, capture, nmos)]


BOUNDS = search.read_bounds()


def names(found):
    return [item.variant for item in found]


def test_a_bound_just_met_is_no_miss_and_just_past_is_one():
    met = search.standing(pair("met", 250.0, 450.0, setup=-100.0, hold=600.0), BOUNDS)
    assert met.missed == [] and met.shortfall_ps == 0
    past = search.standing(pair("past", 250.01, 450.0, setup=-100.0, hold=600.0), BOUNDS)
    assert past.missed == ["dq_min_typ"] and past.shortfall_ps == pytest.approx(0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_best_takes_the_least_shortfall_in_either_order(order):
    rows = pair("near", 260.0, 440.0) + pair("far", 300.0, 460.0)
    rows = rows[::order]
    assert names(search.best(rows, BOUNDS, 2)) == ["near", "far"]
    assert search.best(rows, BOUNDS, 1)[0].shortfall_ps == pytest.approx(10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_best_puts_a_capture_miss_last_in_either_order(order):
    rows = (pair("fast", 200.0, 400.0, capture=0) + pair("slow", 300.0, 500.0))[::order]
    assert names(search.best(rows, BOUNDS, 2)) == ["slow", "fast"]


@pytest.mark.parametrize("order", [1, -1])
def test_among_variants_that_meet_every_row_the_fewer_fingers_win_in_either_order(order):
    rows = (pair("small", 240.0, 440.0, nmos=17) + pair("large", 200.0, 400.0, nmos=20))[::order]
    assert names(search.best(rows, BOUNDS, 2)) == ["small", "large"]


@pytest.mark.parametrize("order", [1, -1])
def test_setup_and_hold_misses_count_in_the_shortfall_in_either_order(order):
    rows = (pair("late", 250.0, 450.0, setup=-90.0) + pair("long", 250.0, 450.0, hold=605.0))
    rows = rows[::order]
    found = search.best(rows, BOUNDS, 2)
    assert names(found) == ["long", "late"]
    assert found[1].missed == ["setup", "setup"] and found[1].shortfall_ps == pytest.approx(20)


def test_best_refuses_a_variant_run_at_one_corner_only():
    with pytest.raises(search.SearchError, match="variant half has no row at slow_3p00V_125C"):
        search.best(pair("whole", 260.0, 440.0) + [row("half")], BOUNDS)


def test_best_takes_only_the_named_step_and_arrangement():
    rows = pair("block", 260.0, 440.0) + [row("coarse", TYP, 200.0, step=20)]
    assert names(search.best(rows, BOUNDS, 3)) == ["block"]
    with pytest.raises(search.SearchError, match="no balanced rows at 10 ps"):
        search.best(rows, BOUNDS, arrangement="balanced")


def test_markdown_has_one_line_a_variant_and_refuses_a_missing_corner():
    text = search.markdown(pair("start", 349.3, 562.4), search.VARIANTS, BOUNDS)
    assert "| start | the sizing the re-design started from | 18 | 15 | **349.3** / **562.4** " \
           "| -120.0 / -120.0 | 400 / 400 | 1/1 |" in text
    with pytest.raises(search.SearchError, match="variant present has no row at slow"):
        search.markdown([row()], search.VARIANTS, BOUNDS)


def test_markdown_sets_a_figure_just_past_its_bound_in_bold_and_one_on_it_plain():
    rows = [row("present", TYP, 250.0, -100.0, 600.0),
            row("present", SLOW, 450.0, -99.99, 600.003, capture=0)]
    line = search.markdown(rows, search.VARIANTS, BOUNDS).splitlines()[2]
    assert "| 250.0 / 450.0 | -100.0 / **-100.0** | 600 / **600** | 1/**0** |" in line


def test_the_command_line_refuses_an_unknown_variant(capsys):
    assert search.main(["run", "nosuch", "--report", "/nonexistent/x.tsv"]) == 1
    assert "no variant nosuch" in capsys.readouterr().err


def test_markdown_orders_by_nmos_fingers_then_d_q():
    rows = pair("slower", 330.0, 520.0, nmos=18) + pair("faster", 320.0, 520.0, nmos=18) \
        + pair("fewer", 400.0, 600.0, nmos=16)
    lines = search.markdown(rows[::-1], search.VARIANTS, BOUNDS).splitlines()[2:]
    assert [line.split(" | ")[0].lstrip("| ") for line in lines] == ["fewer", "faster", "slower"]


# failing runs

def test_a_failed_simulation_stops_with_its_deck_named(tmp_path, monkeypatch):
    extraction = tmp_path / "cell.spice"
    extraction.write_text(extraction_text())

    def fail(corner, netlists, folder, *sweep, **options):
        raise SimulationError(folder / "part2/deck.sp", "ngspice exited with 1")

    monkeypatch.setattr(search.bench, "run_sweep", fail)
    folder = tmp_path / "run"
    words = f"variant q_p3 at {SLOW}: {folder}/part2/deck.sp"
    with pytest.raises(search.SearchError, match=words):
        search.run(search.VARIANTS["q_p3"], SLOW, folder, path=extraction, chunks=4)
    assert "Cwire_dclkb dclkb VSS 5e-15" in (folder / "hvdptpl_x1.spice").read_text()


def test_a_run_without_figures_stops_with_its_decks_named(tmp_path, monkeypatch):
    extraction = tmp_path / "cell.spice"
    extraction.write_text(extraction_text())

    def empty(corner, netlists, folder, *sweep, **options):
        return search.bench.Sweep([], None, {})

    monkeypatch.setattr(search.bench, "run_sweep", empty)
    folder = tmp_path / "run"
    with pytest.raises(search.SearchError, match=f"decks {folder}/part\\*/deck.sp: the latch "
                                                 "captured data at no offset"):
        search.run(search.VARIANTS["start"], TYP, folder, path=extraction, chunks=4)


def test_a_sweep_step_the_search_does_not_hold_is_refused(tmp_path):
    with pytest.raises(search.SearchError, match="no sweep of 5 ps"):
        search.run(search.VARIANTS["start"], TYP, tmp_path, step_ps=5)
