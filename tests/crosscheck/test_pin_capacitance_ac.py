import math

from checks import (EXTRACTED, VDD, agrees, between, deck_header, finite, liberty_cell,
                    overlap_capacitance, read_subcircuit, run_ngspice)
from swale.char import grid
from swale.char.jobs import LEAD_NS, ramp_ns, step_ns, window_ns

# The charge over the ramp is a state function, taken along a path that sweeps A with Y held at
# its starting rail (Cgg by AC at every step) and then moves Y by its swing within the ramp
# against a constant Cgd, which is the kit's PSP overlap of both devices plus the extracted A-Y
# wiring. The estimate leaves out the bias dependence of the overlap and the intrinsic gate-drain
# capacitance of the device that is turning on, which stays small while that device is
# saturated, so the hand Cgd is checked against an AC transcapacitance where each ramp ends. The
# Miller term is under 5% of either figure and the other errors come to a few tenths of a
# percent, so 2% leaves a wide margin. The old whole window counts the Miller charge of the full
# output swing and comes out about 15% high.
TOLERANCE = 0.02

# hand Cgd against the AC transcapacitance, worth at most 0.4% of the rise figure
GATE_DRAIN_TOLERANCE = 0.10

STEPS = 66
FREQUENCY = 1e6

SLEW_NS = grid.SLEWS_NS[grid.CAPACITANCE_POINT[0]]
LOAD_PF = grid.LOADS_PF[grid.CAPACITANCE_POINT[1]]

# input before and after the ramp, and the output's starting rail
EDGES = {"rise": (0.0, VDD, VDD), "fall": (VDD, 0.0, 0.0)}


def instance(subcircuit, name, nets):
    return f"x{name} {' '.join(nets[port.upper()] for port in subcircuit.ports)} {subcircuit.name}"


def supplies():
    return [f"vvdd vdd 0 {VDD:g}", "vvss vss 0 0"]


def transient_deck(subcircuit):
    ramp = ramp_ns(SLEW_NS)
    end = LEAD_NS + ramp
    settled = LEAD_NS + window_ns(SLEW_NS, LOAD_PF)
    step = step_ns(SLEW_NS)
    lines = deck_header("hvinv_x1 output swing within the input ramp, and the whole window",
                        EXTRACTED)
    lines += supplies()
    for edge, (start, final, _) in EDGES.items():
        nets = {"A": f"a{edge}", "Y": f"y{edge}", "VDD": "vdd", "VSS": "vss"}
        lines += [instance(subcircuit, edge, nets),
                  f"va{edge} a{edge} 0 pwl(0 {start:g} {LEAD_NS:g}n {start:g} {end:g}n {final:g})",
                  f"c{edge} y{edge} 0 {LOAD_PF * 1e3:g}f"]
    lines.append(f".tran {step:g}n {settled + 0.1:g}n 0 {step:g}n")
    for edge in EDGES:
        lines += [f".meas tran before_{edge} find v(y{edge}) at={LEAD_NS:g}n",
                  f".meas tran after_{edge} find v(y{edge}) at={end:g}n",
                  f".meas tran whole_{edge} integ i(va{edge}) from=0 to={settled:g}n"]
    lines.append(".end")
    names = [f"{kind}_{edge}" for edge in EDGES for kind in ("before", "after", "whole")]
    return "\n".join(lines) + "\n", names


def ac_deck(subcircuit, swing):
    """Cgg of A at every input step with Y held at its rail, and Cgd where each ramp ends."""
    lines = deck_header("hvinv_x1 small-signal gate capacitance of A along the input sweep",
                        EXTRACTED)
    lines += supplies()
    measures = {}
    def held(name, level_a, level_y, driven):
        nets = {"A": f"a{name}", "Y": f"y{name}", "VDD": "vdd", "VSS": "vss"}
        return [instance(subcircuit, name, nets),
                f"va{name} a{name} 0 dc {level_a:.6g}" + (" ac 1" if driven == "A" else ""),
                f"vy{name} y{name} 0 dc {level_y:.6g}" + (" ac 1" if driven == "Y" else "")]

    for edge, (_, final, rail) in EDGES.items():
        for k in range(STEPS + 1):
            lines += held(f"{edge}{k}", VDD * k / STEPS, rail, "A")
            measures[f"gate_{edge}{k}"] = f"-imag(i(va{edge}{k}))"

        # ac on Y, so the current into the held A is the transcapacitance
        lines += held(f"{edge}end", final, swing[edge], "Y")
        measures[f"drain_{edge}"] = f"imag(i(va{edge}end))"

    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"let {name} = {current} / (2 * pi * {FREQUENCY:g})"
              for name, current in measures.items()]
    names = list(measures)
    lines += ["print " + " ".join(names[i:i + 8]) for i in range(0, len(names), 8)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def simpson(values, spacing):
    assert len(values) % 2 == 1, "simpson's rule needs an even number of steps"
    inner = 4 * sum(values[1:-1:2]) + 2 * sum(values[2:-1:2])
    return spacing / 3 * (values[0] + values[-1] + inner)


def hand_gate_drain(subcircuit):
    """Gate-drain overlap of both devices and the extracted A-Y wiring, F."""
    devices = [t for t in subcircuit.transistors if t.gate.upper() == "A"]
    assert len(devices) == 2 and all("Y" in (t.drain.upper(), t.source.upper()) for t in devices)
    assert all(dict(t.parameters).get("pre_layout") == "0" for t in devices)
    overlap = sum(overlap_capacitance(t) for t in devices)
    wiring = between(subcircuit.capacitors, "A", "Y")
    assert len(wiring) == 1, f"{EXTRACTED}: A-Y wiring is {wiring}"
    return overlap + wiring[0]


def test_pin_capacitance_against_ac_sweep(tmp_path):
    pin = liberty_cell().one("pin", "A")
    stated = {edge: float(pin.attributes[f"{edge}_capacitance"]) for edge in EDGES}
    subcircuit = read_subcircuit(EXTRACTED.read_text(), "hvinv_x1")

    # output swing within the ramp
    deck, names = transient_deck(subcircuit)
    transient = finite(run_ngspice(deck, tmp_path / "transient", names))
    swing = {}
    for edge, (_, _, rail) in EDGES.items():
        assert abs(transient[f"before_{edge}"] - rail) < 1e-3, transient
        swing[edge] = transient[f"after_{edge}"]
        assert 0 < abs(swing[edge] - rail) < VDD / 2, transient

    # cgg along the sweep and cgd at the ramp end
    deck, names = ac_deck(subcircuit, swing)
    ac = finite(run_ngspice(deck, tmp_path / "ac", names))
    gate_drain = hand_gate_drain(subcircuit)

    sweep, miller, estimate, whole = {}, {}, {}, {}
    for edge, (_, _, rail) in EDGES.items():
        gate = [ac[f"gate_{edge}{k}"] for k in range(STEPS + 1)]
        assert min(gate) > 0, gate
        sweep[edge] = simpson(gate, VDD / STEPS)
        miller[edge] = gate_drain * abs(swing[edge] - rail)
        estimate[edge] = (sweep[edge] + miller[edge]) / VDD * 1e12
        whole[edge] = abs(transient[f"whole_{edge}"]) / VDD * 1e12

        shown = (f"{edge}: hand Cgd {gate_drain * 1e15:.4g} fF, "
                 f"AC at the ramp end {ac[f'drain_{edge}'] * 1e15:.4g} fF")
        assert agrees(gate_drain, ac[f"drain_{edge}"], GATE_DRAIN_TOLERANCE), shown

    for edge in EDGES:
        shown = (f"{edge}: Liberty {stated[edge]:.5g} pF, estimate {estimate[edge]:.5g} pF "
                 f"(sweep {sweep[edge] / VDD * 1e12:.5g}, Miller {miller[edge] / VDD * 1e12:.3g}, "
                 f"swing {abs(swing[edge] - EDGES[edge][2]):.3f} V), "
                 f"ratio {stated[edge] / estimate[edge]:.4f}, whole window {whole[edge]:.5g} pF")
        assert agrees(stated[edge], estimate[edge], TOLERANCE), shown
        assert not agrees(whole[edge], estimate[edge], TOLERANCE), shown
        assert not agrees(2 * stated[edge], estimate[edge], TOLERANCE), shown
        assert not agrees(0.5 * stated[edge], estimate[edge], TOLERANCE), shown

    # rise and fall lie closer than the tolerance, so a swap is caught by their difference,
    # which comes from the unequal Miller terms
    difference = estimate["rise"] - estimate["fall"]
    allowed = TOLERANCE * min(estimate.values())
    shown = (f"Liberty rise - fall {stated['rise'] - stated['fall']:.4g} pF, "
             f"estimate {difference:.4g} pF")
    assert math.isclose(stated["rise"] - stated["fall"], difference, abs_tol=allowed), shown
    assert not math.isclose(stated["fall"] - stated["rise"], difference, abs_tol=allowed), shown
