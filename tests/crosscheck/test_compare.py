"""The comparison table of make comparison at typical against hand figures and the Liberty.

E x D is checked as the product of the two reported figures it is made of, and each flop's clock
pin energy against C V^2. For C the test takes the reported pin capacitance (charge within the
clock ramp), the typical Liberty's CLK rise capacitance for the latch (the characteriser's own
runs), and for the flop the oxide capacitance of its CLK gates from the schematic and the kit's
model cards. The clock pin energy integrates a quarter period either side of the edge, so it also
holds the charge that moves after the ramp."""

import csv

import pytest

import checks
from swale.dptpl import compare

TABLE = checks.ROOT / "build/compare/compare.tsv"
TOLERANCE = 0.20
FJ_NS = 1e-3


@pytest.fixture(scope="module")
def rows():
    assert TABLE.is_file(), f"{TABLE} is missing; make comparison writes it"
    with TABLE.open() as handle:
        found = list(csv.DictReader(handle, delimiter="\t"))
    assert list(found[0]) == compare.HEAD.split("\t")
    return {(row["corner"], row["flop"], row["arrangement"]): row for row in found}


def typical(rows, flop):
    return rows[(checks.CORNER, flop, "block")]


@pytest.mark.parametrize("flop", compare.FLOPS)
def test_exd_is_the_product_of_energy_and_dq(rows, flop):
    row = typical(rows, flop)
    energy = float(row["energy_fj"])
    parts = sum(float(row[name]) for name in ("energy_cycle_fj", "db_driver_fj", "clock_pin_fj"))
    assert energy == pytest.approx(parts, abs=0.02)
    assert float(row["exd_fj_ns"]) == pytest.approx(energy * float(row["dq_min_ps"]) * FJ_NS,
                                                    rel=1e-3)


@pytest.mark.parametrize("flop", compare.FLOPS)
def test_clock_pin_energy_against_its_capacitance(rows, flop):
    row = typical(rows, flop)
    hand = float(row["clk_cap_ff"]) * checks.VDD ** 2
    assert float(row["clock_pin_fj"]) == pytest.approx(hand, rel=TOLERANCE)


def test_latch_clock_energy_against_the_liberty(rows):
    pin = checks.liberty_cell(cell="hvdptpl_x1").one("pin", "CLK")
    capacitance = float(pin.attributes["rise_capacitance"]) * 1e3
    row = typical(rows, "hvdptpl_x1")
    assert float(row["clock_pin_fj"]) == pytest.approx(capacitance * checks.VDD ** 2,
                                                       rel=TOLERANCE)


def test_flop_clock_energy_against_its_gates():
    cell = checks.read_subcircuit((checks.ROOT / "cells/hvtgff_x1.cdl").read_text(), "hvtgff_x1")
    gates = [t for t in cell.transistors if t.gate.upper() == "CLK"]
    assert len(gates) == 2
    capacitance = sum(checks.gate_capacitance(t.model) * t.width * t.length for t in gates) * 1e15
    with TABLE.open() as handle:
        row = next(r for r in csv.DictReader(handle, delimiter="\t")
                   if (r["corner"], r["flop"]) == (checks.CORNER, "hvtgff_x1"))
    assert float(row["clock_pin_fj"]) == pytest.approx(capacitance * checks.VDD ** 2,
                                                       rel=TOLERANCE)


def test_the_flop_is_compared_in_the_block_arrangement_only(rows):
    assert (checks.CORNER, "hvtgff_x1", "balanced") not in rows
    assert (checks.CORNER, "hvdptpl_x1", "balanced") in rows


def test_db_driver_energy_by_hand(rows):
    # the activity run's data rises twice in its 20 cycles, so DB rises twice; each rise draws
    # C V^2 from the driver's supply for the DB pin and the bench's 1.5 fF of wire, and the
    # driver's own drain and crowbar charge are left out
    pin = checks.liberty_cell(cell="hvdptpl_x1").one("pin", "DB")
    capacitance = float(pin.attributes["capacitance"]) * 1e3 + 1.5
    hand = 2 / 20 * capacitance * checks.VDD ** 2
    row = typical(rows, "hvdptpl_x1")
    assert float(row["db_driver_fj"]) == pytest.approx(hand, rel=TOLERANCE)
    assert float(typical(rows, "hvtgff_x1")["db_driver_fj"]) == 0
