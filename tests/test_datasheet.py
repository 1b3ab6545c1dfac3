"""Datasheets against the files they are read from, their refusals, and the PDF page."""

import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from swale import datasheet, layers
from swale.char import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ("typ_3p30V_25C", "slow_3p00V_125C")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LEF = KIT / datasheet.KIT_LEF
KIT_LAYERS = KIT / datasheet.KIT_LAYERS
NOISE = CASES / "noise.tsv"
COMPARE = CASES / "compare.tsv"


def committed(corner):
    return ROOT / "lib" / f"swale_hv_{corner}.lib"


def write_gds(folder, cell):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*layers.METAL1)).insert(kdb.Box(0, 0, 1440, 3780))
    top.shapes(layout.layer(*layers.ACTIV)).insert(kdb.Box(200, 600, 1200, 1200))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path


def run(tmp_path, cells, liberty_pattern=None, noise=NOISE, compare=COMPARE, gds=True,
        lef_dir=ROOT / "lef"):
    gds_dir = tmp_path / "gds"
    gds_dir.mkdir(exist_ok=True)
    if gds:
        for cell in cells:
            write_gds(gds_dir, cell)
    out = tmp_path / "out"
    argv = [f"--corner={corner}" for corner in CORNERS]
    argv += ["--liberty", liberty_pattern or str(ROOT / "lib" / "swale_hv_{corner}.lib"),
             "--lef-dir", str(lef_dir), "--kit-lef", str(KIT_LEF), "--gds-dir", str(gds_dir),
             "--noise", str(noise), "--compare", str(compare), "--out", str(out), "--no-pdf"]
    return datasheet.main(argv + list(cells)), out


def sections(text):
    """{heading: [table, ...]} of a datasheet, each table a list of dicts by column title."""
    found = {}
    heading = None
    lines = text.splitlines()
    k = 0
    while k < len(lines):
        line = lines[k]
        if line.startswith("## "):
            heading = line[3:]
            found[heading] = []
        elif line.startswith("| ") and heading:
            header = [item.strip() for item in line.strip("|").split("|")]
            k += 2
            rows = []
            while k < len(lines) and lines[k].startswith("| "):
                rows.append(dict(zip(header, (item.strip()
                                              for item in lines[k].strip("|").split("|")))))
                k += 1
            found[heading].append(rows)
            continue
        k += 1
    return found


# independent reading of the Liberty

def library(corner):
    return liberty.parse(committed(corner).read_text())


def cell_group(top, name):
    return top.one("cell", name)


def at(group, first, second=None):
    index_1 = liberty.numbers(group.attributes["index_1"][0])
    rows = liberty.table(group)
    if second is None:
        return rows[0][index_1.index(first)]
    index_2 = liberty.numbers(group.attributes["index_2"][0])
    return rows[index_1.index(first)][index_2.index(second)]


def arc_group(pin, label, kind="timing"):
    related = label.split(" -> ")[0]
    when = label.split(", when ")[1] if ", when " in label else None
    found = [t for t in pin.find(kind) if t.attributes.get("related_pin") == related
             and t.attributes.get("when") == when]
    assert len(found) == 1
    return found[0]


def close(text, value, scale, digits):
    number = float(text.split()[0])
    assert abs(number - value * scale) <= 0.51 * 10 ** -digits, (text, value * scale)


def check_pins(page, cell, libraries):
    for row in sections(page)["Pins"][0]:
        if row["direction"] != "input":
            continue
        for corner, top in libraries.items():
            pin = cell_group(top, cell).one("pin", row["pin"])
            close(row[f"capacitance {corner}, fF"], float(pin.attributes["capacitance"]), 1e3, 3)


COLUMNS = (("rise delay, ps", "cell_rise"), ("rise transition, ps", "rise_transition"),
           ("fall delay, ps", "cell_fall"), ("fall transition, ps", "fall_transition"))


def check_delays(page, cell, libraries):
    rows = sections(page)["Delay and transition"][0]
    assert rows
    for row in rows:
        top = libraries[row["corner"]]
        output = row["arc"].split(" -> ")[1].split(",")[0]
        timing = arc_group(cell_group(top, cell).one("pin", output), row["arc"])
        for column, name in COLUMNS:
            close(row[column], at(timing.one(name), 0.16, 0.025), 1e3, 1)


def check_energy(page, cell, libraries):
    rows = sections(page)["Leakage and energy"][1]
    for row in rows:
        group = cell_group(libraries[row["corner"]], cell)
        if row["arc"].endswith(", pin"):
            power = group.one("pin", row["arc"].split(",")[0]).one("internal_power")
            point = (0.16,)
        else:
            output = row["arc"].split(" -> ")[1].split(",")[0]
            power = arc_group(group.one("pin", output), row["arc"], "internal_power")
            point = (0.16, 0.025)
        close(row["rise, fJ"], at(power.one("rise_power"), *point), 1e3, 2)
        close(row["fall, fJ"], at(power.one("fall_power"), *point), 1e3, 2)
    for row in sections(page)["Leakage and energy"][0]:
        group = cell_group(libraries[row["corner"]], cell)
        value = float(group.attributes["cell_leakage_power"])
        assert float(row["cell_leakage_power, pW"]) == pytest.approx(value, rel=5e-4)
        states = {state.attributes["when"]: float(state.attributes["value"])
                  for state in group.find("leakage_power")}
        if states:
            assert states[row["greatest state"]] == max(states.values())
            assert float(row["its leakage, pW"]) == pytest.approx(max(states.values()), rel=5e-4)


def noise_rows(cell):
    lines = NOISE.read_text().splitlines()
    return [line.split("\t") for line in lines[1:] if line.split("\t")[1] == cell]


def check_noise(page, cell):
    rows = sections(page)["Supply current"][0]
    expected = noise_rows(cell)
    assert len(rows) == len(expected)
    for row, fields in zip(rows, expected):
        assert [row["corner"], row["edge"], row["side inputs"]] == [fields[0]] + fields[2:4]
        assert row["peak, mA"] == fields[4]
        assert row["charge, fC"] == fields[5]
        assert row["dI/dt, mA/ns"].split()[0] == fields[6]


def check_size(page, cell, kit_cell):
    rows = sections(page)["Size"][0]
    lef = (ROOT / "lef" / f"{cell}.lef").read_text()
    width, height = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", lef).groups()
    assert rows[0]["cell"] == cell
    assert (rows[0]["width, um"], rows[0]["height, um"]) == (width, height)
    kit = KIT_LEF.read_text()
    block = kit[kit.index(f"MACRO {kit_cell}\n"):]
    kit_width, kit_height = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", block).groups()
    assert rows[1]["cell"] == kit_cell
    assert float(rows[1]["width, um"]) == float(kit_width)
    assert float(rows[1]["height, um"]) == float(kit_height)
    assert float(rows[1]["area, um2"]) == pytest.approx(float(kit_width) * float(kit_height),
                                                       abs=1e-4)


@pytest.fixture(scope="module")
def libraries():
    return {corner: library(corner) for corner in CORNERS}


@pytest.fixture(scope="module")
def pages(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("datasheets")
    status, out = run(tmp_path, ["hvinv_x1", "hvdptpl_x1", "hvtap", "hvfill", "hvaoi21_x1"])
    assert status == 0
    return {path.stem: path.read_text() for path in out.glob("*.md")}


# figures against their files

def test_generated_line_first(pages):
    for page in pages.values():
        assert page.splitlines()[0] == datasheet.GENERATED
        assert "make datasheets" in page.splitlines()[0]
        assert "python -m swale.datasheet" in page.splitlines()[0]


def test_only_the_latch_says_its_clock_to_output_needs_the_block_derate(pages):
    sentence = "The clock-to-output figures hold with D and DB from ideal sources"
    for cell, page in pages.items():
        delays = page.split("## Delay and transition")[-1].split("\n## ")[0]
        assert (sentence in delays) == (cell == "hvdptpl_x1"), cell


def test_inverter_against_its_files(pages, libraries):
    page = pages["hvinv_x1"]
    assert "Function: `Y = !A`" in page
    check_pins(page, "hvinv_x1", libraries)
    check_delays(page, "hvinv_x1", libraries)
    check_energy(page, "hvinv_x1", libraries)
    check_size(page, "hvinv_x1", "sg13g2_inv_1")
    check_noise(page, "hvinv_x1")
    assert "lib/swale_hv_typ_3p30V_25C.lib" in page and "lef/hvinv_x1.lef" in page


def test_latch_against_its_files(pages, libraries):
    page = pages["hvdptpl_x1"]
    assert "Function: Q = D at the rising CLK edge, QB = !Q." in page
    check_pins(page, "hvdptpl_x1", libraries)
    check_delays(page, "hvdptpl_x1", libraries)
    check_energy(page, "hvdptpl_x1", libraries)
    check_size(page, "hvdptpl_x1", "sg13g2_dfrbp_1")
    check_noise(page, "hvdptpl_x1")

    constraints, figures = sections(page)["Clocking"]
    for row in constraints:
        kind, pin_sense = row["constraint"].split(", ")
        pin_name, sense = pin_sense.split()
        for corner, top in libraries.items():
            pin = cell_group(top, "hvdptpl_x1").one("pin", pin_name)
            timing = [t for t in pin.find("timing")
                      if t.attributes["timing_type"] == f"{kind}_rising"][0]
            group = timing.one(f"{sense}_constraint")
            close(row[f"{corner}, ps"], at(group, 0.2, 0.16), 1e3, 1)
            greatest = max(value for line in liberty.table(group) for value in line)
            close(row[f"{corner}, greatest, ps"], greatest, 1e3, 1)

    by_name = {row["figure"]: row for row in figures}
    for corner, top in libraries.items():
        clock = cell_group(top, "hvdptpl_x1").one("pin", "CLK")
        close(by_name["CLK max_transition, ps"][corner], float(clock.attributes["max_transition"]),
              1e3, 1)
    latch = [fields for fields in noise_rows("hvdptpl_x1")]
    for corner in CORNERS:
        rising = [f for f in latch if f[0] == corner and f[2].startswith("CLK rise")]
        falling = [f for f in latch if f[0] == corner and f[2].startswith("CLK fall")]
        for sense, members in (("rising", rising), ("falling", falling)):
            peak = by_name[f"peak VDD current, {sense} CLK edge, mA"][corner]
            charge = by_name[f"charge from VDD, {sense} CLK edge, fC"][corner]
            assert float(peak.split()[0]) == max(float(f[4]) for f in members)
            assert float(charge.split()[0]) == max(float(f[5]) for f in members)

    compare = sections(page)["Against hvtgff_x1"][0]
    expected = [line.split("\t") for line in COMPARE.read_text().splitlines()[1:]]
    assert sorted(list(row.values()) for row in compare) == sorted(expected)
    assert "tests/cases/datasheet/compare.tsv" in page


def test_figure_from_the_wrong_corner_fails(pages, libraries):
    swapped = {CORNERS[0]: libraries[CORNERS[1]], CORNERS[1]: libraries[CORNERS[0]]}
    with pytest.raises(AssertionError):
        check_delays(pages["hvdptpl_x1"], "hvdptpl_x1", swapped)
    with pytest.raises(AssertionError):
        check_pins(pages["hvinv_x1"], "hvinv_x1", swapped)


def test_liberty_of_another_corner_is_refused(tmp_path, capsys):
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "typ_3p30V_25C.lib").write_text(committed("slow_3p00V_125C").read_text())
    (folder / "slow_3p00V_125C.lib").write_text(committed("slow_3p00V_125C").read_text())
    status, _ = run(tmp_path, ["hvinv_x1"], liberty_pattern=str(folder / "{corner}.lib"))
    assert status == 1
    error = capsys.readouterr().err
    assert str(folder / "typ_3p30V_25C.lib") in error and "slow_3p00V_125C, not" in error


def test_cells_without_logic(pages):
    assert "Function: tap." in pages["hvtap"]
    assert "Function: filler." in pages["hvfill"]
    assert "The kit's library holds no tap cell" in pages["hvtap"]
    assert "sg13g2_fill_1" in pages["hvfill"]
    assert "has no edge of hvfill" in pages["hvfill"]


def test_conditional_arcs_of_the_aoi(pages, libraries):
    page = pages["hvaoi21_x1"]
    check_delays(page, "hvaoi21_x1", libraries)
    check_energy(page, "hvaoi21_x1", libraries)
    assert "B1 -> Y, when !A1&!A2" in page
    assert "slowest side state" in page


# missing and garbled inputs

def edited(tmp_path, corner, old, new, count=1):
    text = committed(corner).read_text()
    assert old in text
    folder = tmp_path / "lib"
    folder.mkdir(exist_ok=True)
    for other in CORNERS:
        (folder / f"swale_hv_{other}.lib").write_text(committed(other).read_text())
    path = folder / f"swale_hv_{corner}.lib"
    path.write_text(text.replace(old, new, count))
    return str(folder / "swale_hv_{corner}.lib"), path


def test_missing_liberty_entry(tmp_path, capsys):
    pattern, path = edited(tmp_path, "slow_3p00V_125C", "    cell_leakage_power : 505.808;\n", "")
    status, out = run(tmp_path, ["hvinv_x1", "hvdptpl_x1"], liberty_pattern=pattern)
    assert status == 1
    error = capsys.readouterr().err
    assert str(path) in error and "cell_leakage_power" in error
    assert not (out / "hvinv_x1.md").exists()


def test_missing_liberty_cell(tmp_path, capsys):
    pattern, path = edited(tmp_path, "typ_3p30V_25C", "cell (hvaoi21_x1)", "cell (hvaoi21_x2)")
    assert run(tmp_path, ["hvaoi21_x1"], liberty_pattern=pattern)[0] == 1
    error = capsys.readouterr().err
    assert str(path) in error and "hvaoi21_x1" in error


def test_missing_liberty_file(tmp_path, capsys):
    pattern = str(tmp_path / "none_{corner}.lib")
    assert run(tmp_path, ["hvinv_x1"], liberty_pattern=pattern)[0] == 1
    assert str(tmp_path / "none_typ_3p30V_25C.lib") in capsys.readouterr().err


def test_missing_noise_report(tmp_path, capsys):
    missing = tmp_path / "noise" / "noise.tsv"
    assert run(tmp_path, ["hvinv_x1"], noise=missing)[0] == 1
    assert str(missing) in capsys.readouterr().err


def test_noise_report_without_the_cell(tmp_path, capsys):
    path = tmp_path / "noise.tsv"
    path.write_text("\n".join(line for line in NOISE.read_text().splitlines()
                              if "\thvaoi21_x1\t" not in line) + "\n")
    assert run(tmp_path, ["hvaoi21_x1"], noise=path)[0] == 1
    error = capsys.readouterr().err
    assert str(path) in error and "no row of hvaoi21_x1" in error


def test_missing_comparison(tmp_path, capsys):
    missing = tmp_path / "compare" / "compare.tsv"
    assert run(tmp_path, ["hvdptpl_x1"], compare=missing)[0] == 1
    assert str(missing) in capsys.readouterr().err
    assert run(tmp_path, ["hvinv_x1", "hvtap"], compare=missing)[0] == 0


def test_comparison_without_a_row(tmp_path, capsys):
    path = tmp_path / "compare.tsv"
    path.write_text("\n".join(line for line in COMPARE.read_text().splitlines()
                              if not line.startswith("slow_3p00V_125C\thvtgff_x1\tblock"))
                    + "\n")
    assert run(tmp_path, ["hvdptpl_x1"], compare=path)[0] == 1
    error = capsys.readouterr().err
    assert str(path) in error and "slow_3p00V_125C hvtgff_x1 block" in error


def test_cell_without_layout(tmp_path, capsys):
    status, out = run(tmp_path, ["hvinv_x1"], gds=False)
    assert status == 1
    assert str(tmp_path / "gds" / "hvinv_x1.gds") in capsys.readouterr().err
    assert not (out / "hvinv_x1.md").exists()


def test_cell_without_lef(tmp_path, capsys):
    lef_dir = tmp_path / "lef"
    lef_dir.mkdir()
    assert run(tmp_path, ["hvinv_x1"], lef_dir=lef_dir)[0] == 1
    assert str(lef_dir / "hvinv_x1.lef") in capsys.readouterr().err


def test_no_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    write_gds(tmp_path / "gds", "hvinv_x1")
    argv = [f"--corner={corner}" for corner in CORNERS]
    argv += ["--gds-dir", str(tmp_path / "gds"), "--noise", str(NOISE), "--out",
             str(tmp_path / "out"), "--no-pdf", "hvinv_x1"]
    assert datasheet.main(argv) == 1
    assert "/nokit/" in capsys.readouterr().err
    monkeypatch.delenv("PDK_ROOT")
    assert datasheet.main(argv) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_unparsable_liberty_value(tmp_path, capsys):
    pattern, path = edited(tmp_path, "typ_3p30V_25C", "capacitance : 0.00266148;",
                           "capacitance : 0.0026x148;")
    assert run(tmp_path, ["hvinv_x1"], liberty_pattern=pattern)[0] == 1
    error = capsys.readouterr().err
    assert str(path) in error and "0.0026x148" in error


def test_unparsable_table_value(tmp_path, capsys):
    pattern, path = edited(tmp_path, "typ_3p30V_25C", '"0.185085, ', '"0.185O85, ')
    assert run(tmp_path, ["hvdptpl_x1"], liberty_pattern=pattern)[0] == 1
    assert str(path) in capsys.readouterr().err


def test_point_not_an_index_entry(tmp_path, capsys):
    old = 'index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");'
    pattern, path = edited(tmp_path, "typ_3p30V_25C", old,
                           'index_2 ("0.001, 0.005, 0.012, 0.026, 0.05, 0.1, 0.2");', count=-1)
    assert run(tmp_path, ["hvinv_x1"], liberty_pattern=pattern)[0] == 1
    error = capsys.readouterr().err
    assert str(path) in error and "not an entry of index_2" in error


def test_function_against_swale_functions(tmp_path, capsys):
    pattern, path = edited(tmp_path, "slow_3p00V_125C", 'function : "!A";', 'function : "A";')
    assert run(tmp_path, ["hvinv_x1"], liberty_pattern=pattern)[0] == 1
    assert str(path) in capsys.readouterr().err


def test_other_units_refused(tmp_path, capsys):
    pattern, path = edited(tmp_path, "typ_3p30V_25C", 'time_unit : "1ns";', 'time_unit : "1ps";')
    assert run(tmp_path, ["hvinv_x1"], liberty_pattern=pattern)[0] == 1
    assert str(path) in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [("\t0.1935\t", "\t0.19x5\t"), ("\t90.20\t", "\t\t"),
                                      ("\t3.577\t0", "\t3.577\t2"), ("\t3.577\t0", "\t3.577")])
def test_garbled_noise_row(tmp_path, capsys, old, new):
    text = NOISE.read_text()
    assert old in text
    path = tmp_path / "noise.tsv"
    path.write_text(text.replace(old, new, 1))
    assert run(tmp_path, ["hvinv_x1"], noise=path)[0] == 1
    assert str(path) in capsys.readouterr().err


def test_garbled_noise_header(tmp_path, capsys):
    path = tmp_path / "noise.tsv"
    path.write_text(NOISE.read_text().replace("peak_ma", "peak"))
    assert run(tmp_path, ["hvinv_x1"], noise=path)[0] == 1
    assert str(path) in capsys.readouterr().err


def test_garbled_comparison(tmp_path, capsys):
    path = tmp_path / "compare.tsv"
    path.write_text(COMPARE.read_text().replace("\t0.700\t", "\tn/a\t"))
    assert run(tmp_path, ["hvdptpl_x1"], compare=path)[0] == 1
    assert str(path) in capsys.readouterr().err


def test_noise_rows_of_a_tap_refused(tmp_path, capsys):
    path = tmp_path / "noise.tsv"
    path.write_text(NOISE.read_text() + "typ_3p30V_25C\thvtap\tA rise\t-\t0.1\t1.0\t1.0\t0\n")
    assert run(tmp_path, ["hvtap"], noise=path)[0] == 1
    assert str(path) in capsys.readouterr().err


# greatest values, unequal, in both orders

HEAD = """library (small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  default_operating_conditions : typ_3p30V_25C;
"""


def small_library(tmp_path, body):
    path = tmp_path / "small.lib"
    path.write_text(HEAD + body + "}\n")
    return datasheet.Library(path, "typ_3p30V_25C")


def leakage_cell(values):
    states = "".join(f'    leakage_power () {{ when : "{when}"; value : {value}; }}\n'
                     for when, value in values)
    return f"  cell (cut) {{\n    cell_leakage_power : 1.5;\n{states}  }}\n"


@pytest.mark.parametrize("values", [[("!A", 1.0), ("A", 2.0)], [("A", 2.0), ("!A", 1.0)]])
def test_greatest_leakage_state(tmp_path, values):
    blocks = datasheet.power_block("cut", [small_library(tmp_path, leakage_cell(values))])
    assert blocks[0].rows == [["typ_3p30V_25C", "1.5", "A", "2"]]


def constraint(rows):
    body = ", ".join('"' + ", ".join(str(v) for v in row) + '"' for row in rows)
    return ('  cell (cut) { pin (D) { timing () { rise_constraint (t) {\n'
            '    index_1 ("0.03, 0.2"); index_2 ("0.03, 0.16");\n'
            f'    values ({body}); }} }} }} }}\n')


@pytest.mark.parametrize("rows, expected", [([[0.5, 0.1], [0.2, 0.3]], (0.5, 0.03, 0.03)),
                                            ([[0.1, 0.2], [0.3, 0.5]], (0.5, 0.2, 0.16))])
def test_greatest_constraint_entry(tmp_path, rows, expected):
    lib = small_library(tmp_path, constraint(rows))
    group = lib.cell("cut").one("pin", "D").one("timing").one("rise_constraint")
    assert lib.greatest(group) == expected


def clock_row(edge, peak, charge):
    return datasheet.NoiseRow("typ_3p30V_25C", "hvdptpl_x1", edge, "-", peak, charge, 1.0, False)


@pytest.mark.parametrize("reverse", [False, True])
def test_greatest_clock_edge(reverse):
    rise_capture, rise_quiet = datasheet.noise.LATCH_RISE[1:3]
    fall_first, fall_capture = datasheet.noise.LATCH_FALL[:2]
    rows = [clock_row(rise_capture, 0.7, 90.0), clock_row(rise_quiet, 0.4, 200.0),
            clock_row(fall_first, 0.1, 40.0), clock_row(fall_capture, 0.2, 30.0)]
    if reverse:
        rows.reverse()
    found = datasheet.clock_edges(rows, "noise.tsv")
    assert found["rising"][0].edge == rise_capture
    assert found["rising"][1].edge == rise_quiet
    assert found["falling"][0].edge == fall_capture
    assert found["falling"][1].edge == fall_first


def test_unknown_clock_edge_refused():
    with pytest.raises(datasheet.DatasheetError, match="not a clock edge"):
        datasheet.clock_edges([clock_row("CLK sideways", 0.1, 1.0)], "noise.tsv")


# PDF page

def test_pdf_is_one_page(tmp_path):
    gds = write_gds(tmp_path, "hvinv_x1")
    page = datasheet.Sheet("hvinv_x1", [datasheet.Heading("Function"),
                                        datasheet.Text("Function: `Y = !A`."),
                                        datasheet.Table(["pin", "direction"], [["A", "input"]])])
    path = tmp_path / "hvinv_x1.pdf"
    datasheet.pdf(page, gds, KIT_LAYERS, path)
    data = path.read_bytes()
    assert data.startswith(b"%PDF")
    assert len(re.findall(rb"/Type\s*/Page\b(?!s)", data)) == 1


def test_picture_of_a_layout_without_the_cell(tmp_path):
    gds = write_gds(tmp_path, "other")
    with pytest.raises(datasheet.DatasheetError, match="holds no cell hvinv_x1"):
        datasheet.layout_picture(gds, "hvinv_x1", KIT_LAYERS)


@pytest.mark.parametrize("cell,old,new", [
    ("hvdptpl_x1", "    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;",
     "    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;"),
    ("hvinv_x1", "  lu_table_template (delay_7x7) {\n    variable_1 : input_net_transition;\n"
     "    variable_2 : total_output_net_capacitance;",
     "  lu_table_template (delay_7x7) {\n    variable_1 : total_output_net_capacitance;\n"
     "    variable_2 : input_net_transition;")], ids=["constraint", "delay"])
def test_template_with_swapped_indices_fails(tmp_path, capsys, cell, old, new):
    pattern, path = edited(tmp_path, "typ_3p30V_25C", old, new)
    assert run(tmp_path, [cell], liberty_pattern=pattern)[0] == 1
    error = capsys.readouterr().err
    assert str(path) in error and "template's variables" in error
