from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

import layoutcheck
from layoutcheck import region
from swale import layers, template as tpl
from swale.cells import DRAWN, tgff
from swale.cells.matrix import Gate, MatrixError

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = tpl.load(ROOT / "template/swale_hv.toml")
SCHEMATIC = ROOT / "cells/hvtgff_x1.cdl"
SITES = 36


def bands():
    t = TEMPLATE
    return {("n",): (t.nmos_band.bottom, t.nmos_band.top),
            ("p",): (t.pmos_band.bottom, t.pmos_band.top)}


def drawn_gates(canvas):
    return layoutcheck.drawn_gates(canvas, bands())


def schematic_gates(table):
    expected = Counter()
    for group, size in table.items():
        band = tgff.PLAN[group][0]
        expected[(band, size.width, size.length)] += size.fingers
    return expected


def edited(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "hvtgff_x1.cdl"
    path.write_text(text.replace(old, new))
    return path


# devices against the schematic

def test_schematic_groups():
    table = tgff.read_schematic(SCHEMATIC)
    assert sum(size.fingers for size in table.values()) == 32
    assert sum(size.fingers for group, size in table.items() if group.startswith("MN")) == 16
    assert table["MN4"] == tgff.Size(2, 0.60, 0.45)
    assert table["MP9"] == tgff.Size(1, 0.40, 0.40)


def test_drawn_transistors_are_the_schematic():
    table = tgff.read_schematic(SCHEMATIC)
    canvas = tgff.hvtgff_x1(TEMPLATE)
    assert drawn_gates(canvas) == schematic_gates(table)


def test_every_group_has_its_fingers_and_size():
    table = tgff.read_schematic(SCHEMATIC)
    _, row, _ = tgff.layout(TEMPLATE)
    assert tgff.drawn_groups(row) == {group: size.fingers for group, size in table.items()}
    for column in row.columns:
        if not isinstance(column, Gate):
            continue
        for group in column.group.split(", "):
            band = tgff.PLAN[group][0]
            size = table[group]
            assert getattr(column, band) == (size.width, size.length), group


def test_each_band_of_a_column_carries_its_own_group_clock():
    _, row, _ = tgff.layout(TEMPLATE)
    for column in row.columns:
        if not isinstance(column, Gate):
            continue
        nets = {tgff.PLAN[group][0]: tgff.PLAN[group][1] for group in column.group.split(", ")}
        assert nets.get("n", nets.get("p")) == tgff.canonical(column.net)
        if column.net in tgff.SPLIT:
            assert nets["p"] == tgff.canonical(tgff.SPLIT[column.net])


def test_a_split_column_has_no_poly_between_the_bands():
    _, row, _ = tgff.layout(TEMPLATE)
    canvas = tgff.hvtgff_x1(TEMPLATE)
    dbu = canvas.layout.dbu
    poly = region(canvas, layers.GATPOLY)
    t = TEMPLATE
    splits = [x for column, x in zip(row.columns, row.xs)
              if isinstance(column, Gate) and column.net in tgff.SPLIT]
    assert splits
    for x in splits:
        middle = (t.nmos_band.top + t.pmos_band.bottom) / 2
        probe = kdb.Region(kdb.Box(round((x - 0.01) / dbu), round((middle - 0.2) / dbu),
                                   round((x + 0.01) / dbu), round((middle + 0.2) / dbu)))
        assert (poly & probe).is_empty(), x


# size

def test_site_count():
    _, _, count = tgff.layout(TEMPLATE)
    canvas = DRAWN["hvtgff_x1"](TEMPLATE)
    assert count == SITES
    assert canvas.width == pytest.approx(SITES * TEMPLATE.site_width)
    assert canvas.height == pytest.approx(TEMPLATE.height)


def test_own_spacing_check_passes():
    matrix, row, count = tgff.layout(TEMPLATE)
    canvas = tgff.Canvas(TEMPLATE, "hvtgff_x1", sites=count)
    matrix.c = canvas
    matrix.draw(row, upper=False)
    matrix.clock_lines(upper=False)
    assert matrix.shapes["metal2"]
    matrix.check()


def test_pins_are_labelled():
    canvas = tgff.hvtgff_x1(TEMPLATE)
    texts = {shape.text.string for shape in
             canvas.cell.shapes(canvas.layer(layers.METAL1_TEXT)).each()}
    assert texts == {"CLK", "D", "Q", "QB", "VDD", "VSS"}


# schematics the generator refuses

@pytest.mark.parametrize("old, new, words", [
    ("MN12_1 Q s2 VSS VSS sg13_hv_nmos W=0.60u L=0.45u\n",
     "MN12_1 Q s2 VSS VSS sg13_hv_nmos W=0.60u L=0.45u\n"
     "MN13_0 Q s1 VSS VSS sg13_hv_nmos W=0.60u L=0.45u\n",
     "group MN13: the layout does not draw it"),
    ("MN4_1 m2 m1 VSS VSS sg13_hv_nmos W=0.60u L=0.45u\n",
     "MN4_1 m2 m1 VSS VSS sg13_hv_nmos W=0.60u L=0.45u\n"
     "MN4_2 m2 m1 VSS VSS sg13_hv_nmos W=0.60u L=0.45u\n",
     "group MN4: 3 fingers, the layout draws 2"),
    ("MN3_0 m1 clkb db", "MN3_0 m1 clkp db",
     "group MN3: a nMOS gate on clkp is not where the layout draws it"),
    ("MN6_0 m1n m2 VSS VSS sg13_hv_nmos W=0.30u",
     "MN6_0 m1n m2 VSS VSS sg13_hv_nmos W=0.30u L=0.45u\n"
     "MN6_1 m1n m2 VSS VSS sg13_hv_nmos W=0.40u",
     "group MN6: its fingers differ"),
], ids=["extra_device", "third_finger", "clock_swapped", "unequal_fingers"])
def test_an_unsupported_schematic_is_refused(tmp_path, old, new, words):
    with pytest.raises(MatrixError, match=words):
        table = tgff.read_schematic(edited(tmp_path, old, new))
        tgff.hvtgff_x1(TEMPLATE, table)


def test_a_finger_wider_than_its_band_is_refused(tmp_path):
    path = edited(tmp_path, "MN11_0 QB s1 VSS VSS sg13_hv_nmos W=0.60u",
                  "MN11_0 QB s1 VSS VSS sg13_hv_nmos W=0.65u")
    path.write_text(path.read_text().replace("MN11_1 QB s1 VSS VSS sg13_hv_nmos W=0.60u",
                                             "MN11_1 QB s1 VSS VSS sg13_hv_nmos W=0.65u"))
    table = tgff.read_schematic(path)
    with pytest.raises(MatrixError, match="group MN11, MP11: a finger of 0.65 um does not fit "
                                          "the nMOS band"):
        tgff.hvtgff_x1(TEMPLATE, table)
