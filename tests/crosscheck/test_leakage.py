from checks import (SCHEMATIC, VDD, agrees, deck_header, leakage_states, liberty_cell,
                    read_subcircuit, run_ngspice)

TOLERANCE = 0.02

# input level by the Liberty's when string
STATES = {"!A&Y": 0.0, "A&!Y": VDD}


def schematic_netlist(subcircuit):
    """The CDL cell as kit subcircuit calls, which ngspice needs for the hv devices."""
    lines = [f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}"]
    # the extracted netlist runs the kit models with pre_layout=0, which trims the pMOS gate
    # overlap and with it the drain leakage in A&!Y by about 40%. The same mode is set here so
    # that the deck measures what the Liberty claims to hold.
    for t in subcircuit.transistors:
        lines.append(f"x{t.name} {t.drain} {t.gate} {t.source} {t.bulk} {t.model} "
                     f"w={t.width:g} l={t.length:g} pre_layout=0")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def leakage_deck(subcircuit, netlist):
    lines = deck_header("hvinv_x1 leakage on the schematic, both states", netlist)
    sources = {}
    for number, (when, level) in enumerate(STATES.items()):
        nets = {"A": f"a{number}", "Y": f"y{number}", "VDD": f"vdd{number}", "VSS": f"vss{number}"}
        lines.append(f"xcell{number} {' '.join(nets[p.upper()] for p in subcircuit.ports)} "
                     f"{subcircuit.name}")
        sources[when] = {f"vsupply{number}": (nets["VDD"], VDD),
                         f"vground{number}": (nets["VSS"], 0.0),
                         f"vinput{number}": (nets["A"], level)}
        lines += [f"{name} {node} 0 {volts:g}" for name, (node, volts) in sources[when].items()]

    currents = [name for group in sources.values() for name in group]
    lines += [".control", "op"]
    lines += [f"let current_{name} = i({name})" for name in currents]
    lines += ["print " + " ".join(f"current_{name}" for name in currents), ".endc", ".end"]
    return "\n".join(lines) + "\n", sources


def test_leakage_against_schematic_operating_point(tmp_path):
    stated = leakage_states(liberty_cell())
    assert sorted(stated) == sorted(STATES)

    subcircuit = read_subcircuit(SCHEMATIC.read_text(), "hvinv_x1")
    netlist = tmp_path / "hvinv_x1_schematic.sp"
    netlist.write_text(schematic_netlist(subcircuit))
    deck, sources = leakage_deck(subcircuit, netlist)
    names = [f"current_{name}" for group in sources.values() for name in group]
    figures = run_ngspice(deck, tmp_path / "leakage", names)

    # power delivered by every source, current into its plus terminal being negative
    simulated = {when: -sum(volts * figures[f"current_{name}"]
                            for name, (_, volts) in group.items()) * 1e12
                 for when, group in sources.items()}

    for when in STATES:
        shown = (f"{when}: Liberty {stated[when]:.5g} pW, operating point {simulated[when]:.5g} pW, "
                 f"ratio {stated[when] / simulated[when]:.4f}")
        assert agrees(stated[when], simulated[when], TOLERANCE), shown
    assert simulated["A&!Y"] > 1.5 * simulated["!A&Y"], simulated
    assert stated["A&!Y"] > stated["!A&Y"], stated
    assert not agrees(stated["A&!Y"], simulated["!A&Y"], TOLERANCE)
    assert not agrees(stated["!A&Y"], simulated["A&!Y"], TOLERANCE)
