from checks import (EXTRACTED, VDD, agrees, deck_header, internal_power, liberty_cell,
                    read_subcircuit, run_ngspice, table_entry)

TOLERANCE = 0.05

# grid point (2, 3) of the tables
ROW, COLUMN = 2, 3
SLEW_NS = 0.16
LOAD_PF = 0.025

# straight ramp whose 20% to 80% part takes SLEW_NS
RAMP_NS = SLEW_NS / 0.6
LEAD_NS = 1.0
WINDOW_NS = 10.0
STOP_NS = LEAD_NS + 2 * WINDOW_NS


def energy_deck():
    ports = read_subcircuit(EXTRACTED.read_text(), "hvinv_x1").ports
    fall = LEAD_NS
    rise = LEAD_NS + WINDOW_NS
    # A falls first, so the output rises first, the reverse of the characteriser's order
    source = (f"va A 0 pwl(0 {VDD:g} {fall:g}n {VDD:g} {fall + RAMP_NS:.6g}n 0 "
              f"{rise:g}n 0 {rise + RAMP_NS:.6g}n {VDD:g})")
    lines = deck_header("hvinv_x1 energy per output edge", EXTRACTED)
    lines += [f"xcell {' '.join(ports)} hvinv_x1",
              f"vvdd VDD 0 {VDD:g}",
              "vvss VSS 0 0",
              source,
              f"cload Y 0 {LOAD_PF * 1e3:g}f",
              f".tran 1p {STOP_NS:g}n 0 1p",
              f".meas tran charge_rise integ i(vvdd) from={fall - 0.1:g}n to={rise - 0.1:g}n",
              f".meas tran charge_fall integ i(vvdd) from={rise - 0.1:g}n to={STOP_NS:g}n",
              f".meas tran high_end find v(Y) at={rise - 0.1:g}n",
              f".meas tran low_end find v(Y) at={STOP_NS - 0.01:g}n",
              ".end"]
    return "\n".join(lines) + "\n"


def test_internal_power_against_energy_integral(tmp_path):
    group = internal_power(liberty_cell(), "Y", "A")
    stated = {edge: table_entry(group.one(f"{edge}_power"), ROW, COLUMN, SLEW_NS, LOAD_PF)
              for edge in ("rise", "fall")}

    names = ["charge_rise", "charge_fall", "high_end", "low_end"]
    figures = run_ngspice(energy_deck(), tmp_path / "energy", names)
    assert abs(figures["high_end"] - VDD) < 0.01 * VDD, figures
    assert abs(figures["low_end"]) < 0.01 * VDD, figures

    # leakage over a window is below 1e-5 of either edge's energy and is not subtracted
    load_energy = LOAD_PF * 1e-12 * VDD ** 2
    simulated = {"rise": (-VDD * figures["charge_rise"] - load_energy) * 1e12,
                 "fall": -VDD * figures["charge_fall"] * 1e12}

    for edge in ("rise", "fall"):
        shown = (f"{edge}_power: Liberty {stated[edge]:.5g} pJ, integral {simulated[edge]:.5g} pJ, "
                 f"ratio {stated[edge] / simulated[edge]:.4f}")
        assert agrees(stated[edge], simulated[edge], TOLERANCE), shown
    assert not agrees(simulated["rise"], simulated["fall"], 0.5), simulated
    assert not agrees(stated["rise"], simulated["fall"], TOLERANCE)
    assert not agrees(stated["fall"], simulated["rise"], TOLERANCE)
