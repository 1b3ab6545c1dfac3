from checks import (EXTRACTED, SCHEMATIC, agrees, gate_capacitance, liberty_cell,
                    read_subcircuit, touching)

# The hand figure is the oxide capacitance over the drawn gates plus the extracted wiring on A.
# It leaves out the gate overlap and the fringe field at the poly edges, which raise the
# simulated figure. It counts the full oxide capacitance over the whole swing, although the
# channel sits in depletion around threshold, and the Liberty takes charge over the input ramp
# only, so it misses the part of the A-Y coupling that flows while Y is still swinging. Both
# lower the simulated figure, and the Liberty comes out at 0.78 of the hand figure, inside 25%
# by three points. A factor of 2 either way fails.
TOLERANCE = 0.25


def hand_capacitance_pf():
    schematic = read_subcircuit(SCHEMATIC.read_text(), "hvinv_x1")
    assert sorted(t.model for t in schematic.transistors) == ["sg13_hv_nmos", "sg13_hv_pmos"]
    assert all(t.gate == "A" for t in schematic.transistors)
    gate = sum(t.width * t.length * gate_capacitance(t.model) for t in schematic.transistors)

    extracted = read_subcircuit(EXTRACTED.read_text(), "hvinv_x1")
    wiring = touching(extracted.capacitors, "A")
    assert wiring, f"{EXTRACTED} holds no capacitance on A"
    return (gate + sum(wiring)) * 1e12


def test_input_capacitance_against_hand_figure():
    pin = liberty_cell().one("pin", "A")
    simulated = float(pin.attributes["capacitance"])
    hand = hand_capacitance_pf()

    shown = f"Liberty {simulated:.5g} pF, hand {hand:.5g} pF, ratio {simulated / hand:.3f}"
    assert agrees(simulated, hand, TOLERANCE), shown
    assert not agrees(2 * simulated, hand, TOLERANCE), shown
    assert not agrees(0.5 * simulated, hand, TOLERANCE), shown
