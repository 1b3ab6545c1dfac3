from checks import ROOT, read_subcircuit
from swale import template as tpl
from swale.cells import dptpl
from swale.char import spice
from swale.netcap import (Coefficients, extracted_capacitance, hand_capacitance,
                          kit_coefficients, net_wiring)

CELL = "hvdptpl_x1"
LAYOUT = ROOT / f"build/gds/{CELL}.gds"
EXTRACTED = ROOT / f"build/extracted/{CELL}.spice"
SCHEMATIC = ROOT / f"cells/{CELL}.cdl"
STUDY = ROOT / "build/study/dptpl"
PORTS = {"CLK", "D", "DB", "Q", "QB", "VDD", "VSS"}

# Magic names the series nodes of the NAND stacks after their position (net_3_895_0_58)
SERIES = {"n4a", "n4b"}

TEMPLATE = ROOT / "template/swale_hv.toml"

# The hand figure leaves out the sidewall coupling to the neighbouring lines, which makes up
# most of the 0.65 fF that Magic puts between a and b, and comes out near 0.61 of the extracted
# figure. A doubled extraction (0.31) or a halved one (1.23) falls outside the window.
LOW, HIGH = 0.5, 1.0

NOMINAL = Coefficients(poly_area=87.433, poly_perimeter=44.537, metal1_area=35.015,
                       metal1_perimeter=39.585, metal2_area=18.180, metal2_perimeter=34.798,
                       metal1_poly=78.653, metal1_diffusion=57.702, metal2_metal1=67.225,
                       metal2_poly=25.537)


def straps():
    """Node a's and node b's straps across the upper row's gap, where the generator places
    them, and a probe on a's."""
    matrix, _, upper, _, _ = dptpl.layout(tpl.load(TEMPLATE))
    found = {net: matrix.straps(upper, net, upper=True) for net in ("A", "B")}
    for net, boxes in found.items():
        assert len(boxes) == 1, f"node {net.lower()} has {len(boxes)} straps in the upper row"
    strap_a, strap_b = found["A"][0], found["B"][0]
    probe_a = ((strap_a[0] + strap_a[2]) / 2, (strap_a[1] + strap_a[3]) / 2)
    return strap_a, strap_b, probe_a


def tech_file():
    return spice.kit_root() / "libs.tech/magic/ihp-sg13g2-extract.tech"


def built(*paths):
    steps = {LAYOUT: "make gds", EXTRACTED: "make extract"}
    for path in paths:
        assert path.is_file(), f"{path} is missing, run {steps[path]}"


def within(ratio):
    return LOW <= ratio <= HIGH


def record(name, lines):
    STUDY.mkdir(parents=True, exist_ok=True)
    (STUDY / name).write_text("\n".join(lines) + "\n")


def test_kit_nominal_coefficients():
    # the kit repeats these keys for its high and low corners with other values
    assert kit_coefficients(tech_file()) == NOMINAL


def test_node_a_wiring_against_extraction():
    built(LAYOUT, EXTRACTED)
    strap_a, strap_b, probe_a = straps()
    wiring = net_wiring(LAYOUT, CELL, *probe_a)
    assert wiring.covers(*strap_a), f"the net at {probe_a} is not node a"
    assert not wiring.covers(*strap_b), f"the net at {probe_a} reaches node b"

    hand = hand_capacitance(wiring, kit_coefficients(tech_file()))
    extracted = extracted_capacitance(EXTRACTED, "a")
    ratio = hand / extracted

    figures = {}
    for name in ("poly_area", "poly_perimeter", "metal1_area", "metal1_perimeter",
                 "metal2_area", "metal2_perimeter", "metal1_over_poly", "metal1_over_diffusion",
                 "poly_under_metal1", "metal2_over_metal1", "metal1_under_metal2",
                 "metal2_over_poly"):
        unit = "um" if name.endswith("perimeter") else "um2"
        figures[f"{name}_{unit}"] = getattr(wiring, name)
    figures.update(hand_ff=hand, extracted_ff=extracted, ratio=ratio)
    record("wiring_a.txt", [f"{name} = {value:.4g}" for name, value in figures.items()])

    shown = f"hand {hand:.4g} fF, extracted {extracted:.4g} fF, ratio {ratio:.3f}"
    assert within(ratio), shown
    assert not within(hand / (2 * extracted)), shown
    assert not within(hand / (0.5 * extracted)), shown


def test_inner_net_capacitance():
    built(EXTRACTED)
    layout = read_subcircuit(EXTRACTED.read_text(), CELL)
    schematic = read_subcircuit(SCHEMATIC.read_text(), CELL)
    assert set(layout.ports) == PORTS and set(schematic.ports) == PORTS

    def inner(circuit):
        nets = {c.first for c in circuit.capacitors} | {c.second for c in circuit.capacitors}
        for t in circuit.transistors:
            nets |= {t.drain, t.gate, t.source, t.bulk}
        return nets - PORTS

    nets = sorted(inner(layout))
    found = {net.lower() for net in nets}
    drawn = {net.lower() for net in inner(schematic)}
    assert SERIES <= drawn, f"{SCHEMATIC} has no {' '.join(sorted(SERIES - drawn))}"
    named = drawn - SERIES
    assert named <= found, f"{EXTRACTED} has no {' '.join(sorted(named - found))}"
    extra = sorted(found - named)
    assert len(extra) == len(SERIES), f"extracted nets not in {SCHEMATIC}: {' '.join(extra)}"

    totals = {net: extracted_capacitance(EXTRACTED, net) for net in nets}
    record("wiring.txt", [f"{net}_ff = {value:.4g}" for net, value in totals.items()])
    assert all(value > 0 for value in totals.values())
