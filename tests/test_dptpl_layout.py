from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

import layoutcheck
from layoutcheck import region
from swale import layers, template as tpl
from swale.canvas import Canvas
from swale.cells import dptpl
from swale.cells.matrix import (LINK_HALF, METAL2_SPACE, ON, Contact, Gate, Level, Link, Matrix,
                                MatrixError, Row, through_pmos)
from swale.dptpl import devices

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = tpl.load(ROOT / "template/swale_hv.toml")
RULES = TEMPLATE.rules
PRESENT = devices.PRESENT
LOWER_GROUPS = ("delay", "nand", "driver")

# one more finger on the pMOS of Q's inverter
Q3 = PRESENT.changed(output_q_p=(3, 0.78, 0.40))

VARIANTS = {
    "present": PRESENT,
    "q_p_3": Q3,
    "pass_2": PRESENT.changed(pass_a=(2, 0.60, 0.45), pass_b=(2, 0.60, 0.45)),
    "driver_p_3": PRESENT.changed(driver_p=(3, 0.78, 0.40)),
    "qb_n_3": PRESENT.changed(output_qb_n=(3, 0.60, 0.45)),
}


def bands():
    """The four diffusion bands of the double-height cell, in cell coordinates."""
    t = TEMPLATE
    top = t.double_height
    return {
        ("lower", "n"): (t.nmos_band.bottom, t.nmos_band.top),
        ("lower", "p"): (t.pmos_band.bottom, t.pmos_band.top),
        ("upper", "p"): (top - t.pmos_band.top, top - t.pmos_band.bottom),
        ("upper", "n"): (top - t.nmos_band.top, top - t.nmos_band.bottom),
    }


def drawn_gates(canvas):
    return layoutcheck.drawn_gates(canvas, bands())


def table_gates(sizing):
    expected = Counter()
    for item in devices.devices(sizing):
        row = "lower" if item.group.split("_")[0] in LOWER_GROUPS else "upper"
        band = "n" if item.model == devices.NMOS else "p"
        expected[(row, band, round(item.width, 3), round(item.length, 3))] += 1
    return expected


def per_band(gates):
    totals = Counter()
    for (row, band, _, _), count in gates.items():
        totals[(row, band)] += count
    return totals


def gate_columns(row):
    return sum(1 for column in row.columns if isinstance(column, Gate))


# the counter itself

def test_counter_finds_two_fingers_on_one_strip():
    canvas = Canvas(TEMPLATE, "probe", sites=4, double=True)
    low, high = bands()[("upper", "p")]
    canvas.box(layers.ACTIV, 0.3, low, 1.5, high)
    for x in (0.6, 1.1):
        canvas.box(layers.GATPOLY, x - 0.2, low - 0.18, x + 0.2, high + 0.18)
    assert drawn_gates(canvas) == Counter({("upper", "p", 0.78, 0.4): 2})


def test_counter_refuses_a_gate_outside_the_bands():
    canvas = Canvas(TEMPLATE, "probe", sites=4, double=True)
    canvas.box(layers.ACTIV, 0.3, 1.6, 1.5, 2.0)
    canvas.box(layers.GATPOLY, 0.7, 1.4, 1.1, 2.2)
    with pytest.raises(AssertionError, match="no diffusion band"):
        drawn_gates(canvas)


# device count against the table

def test_one_more_output_finger_draws_one_more_gate_and_column():
    _, _, present_upper, _, _ = dptpl.layout(TEMPLATE, PRESENT)
    _, _, wider_upper, _, _ = dptpl.layout(TEMPLATE, Q3)
    present = drawn_gates(dptpl.hvdptpl_x1(TEMPLATE, PRESENT))
    wider = drawn_gates(dptpl.hvdptpl_x1(TEMPLATE, Q3))

    assert present == table_gates(PRESENT)
    assert wider == table_gates(Q3)
    assert wider - present == Counter({("upper", "p", 0.78, 0.4): 1})
    assert not present - wider
    assert gate_columns(wider_upper) == gate_columns(present_upper) + 1
    # the new gate brings the contact that ends its strip
    assert len(wider_upper.columns) == len(present_upper.columns) + 2
    groups = [c.group for c in wider_upper.columns if isinstance(c, Gate) and c.p]
    assert groups.count("output_q") == 3


@pytest.mark.parametrize("name", VARIANTS)
def test_drawn_devices_are_the_table(name):
    sizing = VARIANTS[name]
    drawn = drawn_gates(dptpl.hvdptpl_x1(TEMPLATE, sizing))
    assert per_band(drawn) == per_band(table_gates(sizing))
    assert drawn == table_gates(sizing)


# band width

@pytest.mark.parametrize("group, size, band", [
    ("output_q_p", (2, 0.80, 0.40), "pMOS"),
    ("output_q_p", (2, 0.785, 0.40), "pMOS"),
    ("output_q_n", (2, 0.605, 0.45), "nMOS"),
    ("cross_a", (1, 0.785, 0.40), "pMOS"),
])
def test_a_finger_wider_than_its_band_is_refused(group, size, band):
    # the cross-coupled pMOS shares its column, and so its group name, with a keeper
    name = group.rsplit("_", 1)[0] if group.startswith("output") else group
    with pytest.raises(MatrixError, match=f"group [^:]*\\b{name}: .* {band} band"):
        dptpl.hvdptpl_x1(TEMPLATE, PRESENT.changed(**{group: size}))


@pytest.mark.parametrize("sizes", [
    {"cross_a": (1, 0.78, 0.40), "cross_b": (1, 0.78, 0.40)},
    {"keeper": (1, 0.60, 0.45)},
    {"output_q_p": (3, 0.78, 0.40), "output_q_n": (2, 0.60, 0.45)},
], ids=["cross", "keeper", "output"])
def test_a_finger_exactly_the_band_width_is_drawn(sizes):
    sizing = PRESENT.changed(**sizes)
    assert drawn_gates(dptpl.hvdptpl_x1(TEMPLATE, sizing)) == table_gates(sizing)


# tables the generator does not draw

@pytest.mark.parametrize("sizes, words", [
    ({"pass_a": (3, 0.60, 0.45)}, "group pass_a: 3 fingers"),
    ({"pass_b": (3, 0.60, 0.45)}, "group pass_b: 3 fingers"),
    ({"nand_n": (3, 0.60, 0.45), "nand_p": (3, 0.78, 0.40)}, "group nand_n, nand_p"),
    ({"nand_n": (2, 0.60, 0.45), "nand_p": (3, 0.78, 0.40)}, "group nand_n, nand_p"),
    ({"nand_n": (1, 0.60, 0.45), "nand_p": (1, 0.78, 0.40)}, "group nand_n: one stack"),
    ({"delay_p": (2, 0.78, 0.45)}, "group delay_n, delay_p"),
])
def test_an_unsupported_table_is_refused_by_group(sizes, words):
    sizing = PRESENT.changed(**sizes)
    with pytest.raises(MatrixError, match=words):
        dptpl.layout(TEMPLATE, sizing)
    with pytest.raises(MatrixError, match=words):
        dptpl.hvdptpl_x1(TEMPLATE, sizing)


# own spacing check

@pytest.mark.parametrize("kind, space", [
    ("metal1", RULES.metal1_space), ("metal2", METAL2_SPACE), ("poly", RULES.poly_space)])
@pytest.mark.parametrize("flipped", [False, True])
def test_check_catches_two_nets_too_close(kind, space, flipped):
    first = ("X", 0.0, 0.0, 1.0, 0.2)
    for gap, meets in ((space - RULES.grid, True), (space, False)):
        second = ("Y", 1.0 + gap, 0.0, 2.0, 0.2)
        matrix = Matrix(TEMPLATE)
        matrix.shapes[kind] = [second, first] if flipped else [first, second]
        if meets:
            with pytest.raises(MatrixError, match=f"{kind} of [XY] and [XY] meet"):
                matrix.check()
        else:
            matrix.check()


def test_check_passes_one_net_and_distant_rows():
    matrix = Matrix(TEMPLATE)
    matrix.shapes["metal1"] = [("X", 0.0, 0.0, 1.0, 0.2), ("X", 1.05, 0.0, 2.0, 0.2),
                               ("Y", 0.0, 0.2 + RULES.metal1_space, 1.0, 0.6)]
    matrix.check()
    matrix.shapes["metal1"].append(("Y", 1.05, 0.2 + RULES.metal1_space - RULES.grid, 2.0, 0.6))
    with pytest.raises(MatrixError, match="X and Y|Y and X"):
        matrix.check()


def test_check_passes_the_present_cell():
    matrix, lower, upper, count, links = dptpl.layout(TEMPLATE)
    canvas = Canvas(TEMPLATE, "hvdptpl_x1", sites=count, double=True)
    matrix.c = canvas
    matrix.draw(lower, upper=False)
    matrix.draw(upper, upper=True)
    assert all(matrix.shapes.values())
    matrix.check()


# placement

NMOS = (0.60, 0.45)
PMOS = (0.78, 0.40)


def test_a_strip_that_ends_on_a_gate_is_refused():
    row = Row([Contact(n="X"), Gate("G", "g", n=NMOS), Contact(p="Y"), Contact(n="Z")],
              {"G": Level(1.8)})
    with pytest.raises(MatrixError, match="column 3: a nMOS strip ends on a gate"):
        Matrix(TEMPLATE).place(row)


def test_a_gate_at_the_end_of_the_row_is_refused_when_drawn():
    row = Row([Contact(n="VSS"), Gate("G", "last", n=NMOS)], {"G": Level(1.8)})
    matrix = Matrix(TEMPLATE, Canvas(TEMPLATE, "probe", sites=4))
    matrix.place(row, 0.5)
    with pytest.raises(MatrixError, match="group last: a gate ends its strip"):
        matrix.draw(row, upper=False)


def link_row():
    return Row([Contact("VSS", "VDD"), Gate("G", "g", n=NMOS, p=PMOS), Contact("X", "X"),
                Link("L"), Contact("Y", "Y"), Gate("G", "g", n=NMOS, p=PMOS),
                Contact("VSS", "VDD")],
               {"G": Level(1.8), "L": Level(1.4, poly=True), "X": Level(2.2),
                "Y": Level(2.2)})


def test_place_keeps_a_link_clear_of_the_pmos_diffusion():
    matrix = Matrix(TEMPLATE)
    row = link_row()
    xs = matrix.place(row)
    clear = matrix.end() + RULES.poly_activ_space + LINK_HALF
    assert xs[3] - xs[2] == pytest.approx(clear, abs=1e-9)
    assert xs[4] - xs[3] == pytest.approx(clear, abs=1e-9)

    # a column nearer than that on either side is moved out to it
    pulled = Matrix(TEMPLATE)
    assert pulled.place(row, least_at={3: xs[2] + clear - RULES.grid})[3] == xs[3]


def test_a_link_between_two_pmos_gates_is_refused():
    row = Row([Contact("VSS", "VDD"), Gate("G", "g", n=NMOS, p=PMOS), Link("L", n=ON),
               Gate("G", "g", n=NMOS, p=PMOS), Contact("VSS", "VDD")],
              {"G": Level(1.8), "L": Level(1.4, poly=True)})
    with pytest.raises(MatrixError, match="column 3: a pMOS strip ends on a gate"):
        Matrix(TEMPLATE).place(row)


def rising_poly(canvas, row):
    """Poly through a row's pMOS band that is no gate there, and how many of its edges lie
    nearer Activ than the rule allows."""
    poly, activ = region(canvas, layers.GATPOLY), region(canvas, layers.ACTIV)
    dbu = canvas.layout.dbu
    low, high = bands()[(row, "p")]
    window = kdb.Region(kdb.DBox(0, low, canvas.width, high).to_itype(dbu))
    rising = (poly & window).not_interacting(activ)
    near = rising.separation_check(activ, round(RULES.poly_activ_space / dbu))
    return rising.count(), near.count()


@pytest.mark.parametrize("gap, near", [(RULES.poly_activ_space, 0),
                                       (RULES.poly_activ_space - RULES.grid, 1)])
def test_rising_poly_measure_at_and_past_the_rule(gap, near):
    canvas = Canvas(TEMPLATE, "probe", sites=4, double=True)
    low, high = bands()[("lower", "p")]
    canvas.box(layers.ACTIV, 0.3, low, 1.0, high)
    canvas.box(layers.GATPOLY, 1.0 + gap, low - 0.2, 1.13 + gap, high + 0.2)
    assert rising_poly(canvas, "lower") == (1, near)
    assert rising_poly(canvas, "upper") == (0, 0)


@pytest.mark.parametrize("name", VARIANTS)
def test_links_keep_clear_of_the_drawn_pmos_diffusion(name):
    _, lower, upper, _, _ = dptpl.layout(TEMPLATE, VARIANTS[name])
    canvas = dptpl.hvdptpl_x1(TEMPLATE, VARIANTS[name])
    for row, placed in (("lower", lower), ("upper", upper)):
        expected = sum(1 for column in placed.columns if through_pmos(column))
        assert rising_poly(canvas, row) == (expected, 0), f"{row} row"


# the present cell

def test_present_cell_is_21_sites_and_links_cross_inside():
    matrix, lower, upper, count, links = dptpl.layout(TEMPLATE)
    canvas = dptpl.hvdptpl_x1(TEMPLATE)
    assert count == dptpl.sites(TEMPLATE) == canvas.sites == 21
    assert canvas.width == pytest.approx(21 * TEMPLATE.site_width)
    assert len(links) == 2
    for x in links:
        assert LINK_HALF < x < canvas.width - LINK_HALF

    # exactly two pieces of poly cross the middle rail, one at each link
    dbu = canvas.layout.dbu
    rail = kdb.Region(kdb.DBox(0, TEMPLATE.height - 0.001, canvas.width,
                               TEMPLATE.height + 0.001).to_itype(dbu))
    crossing = region(canvas, layers.GATPOLY) & rail
    centres = sorted(polygon.bbox().center().x * dbu for polygon in crossing.each())
    assert centres == pytest.approx(sorted(links), abs=1e-6)
    assert not (crossing & region(canvas, layers.ACTIV)).count()


def test_present_straps_of_both_nodes_are_single_and_mirrored():
    matrix, lower, upper, _, _ = dptpl.layout(TEMPLATE)
    canvas = dptpl.hvdptpl_x1(TEMPLATE)
    metal1 = region(canvas, layers.METAL1)
    dbu = canvas.layout.dbu
    (strap_a,), (strap_b,) = matrix.straps(upper, "A", True), matrix.straps(upper, "B", True)
    (strap_dck,) = matrix.straps(lower, "dck")
    assert strap_a[1:4:2] == strap_b[1:4:2]
    assert strap_a[0] < strap_b[0]
    assert strap_dck[3] < TEMPLATE.height < strap_a[1]
    for box in (strap_a, strap_b, strap_dck):
        assert (kdb.Region(kdb.DBox(*box).to_itype(dbu)) - metal1).is_empty()

    # supplies, a net on one band only and a split net have none
    assert matrix.straps(upper, "VDD", True) == []
    assert matrix.straps(upper, "D", True) == []
    assert matrix.straps(lower, "c2") == []
