import shutil
import subprocess
from functools import lru_cache

import pytest

import checks
from swale.char import grid, spice
from swale.dptpl import bench, figures, study, waves

STUDY = checks.ROOT / "build/study/dptpl"
FAULT = checks.ROOT / "tests/faults/dptpl_pulse_chain_one_inverter.patch"
CORNERS = study.CORNERS
TYPICAL, SLOW = CORNERS


def record(name, **values):
    """Figures of a study run, one 'name = value' a line, for the sizing study's tables."""
    STUDY.mkdir(parents=True, exist_ok=True)
    lines = [f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}"
             for key, value in values.items()]
    (STUDY / f"{name}.txt").write_text("\n".join(lines) + "\n")


def latch(corner, wiring=bench.WIRE_INTERNAL, ideal=False, flop="hvdptpl_x1"):
    return _latch(corner, wiring, ideal, flop)


# every argument positional, so that a call spelt another way finds the same run
@lru_cache(maxsize=None)
def _latch(corner, wiring, ideal, flop):
    tag = f"{flop}_{corner}_wire{wiring * 1e15:g}{'_ideal' if ideal else ''}"
    return study.latch(corner, STUDY / tag, wiring=wiring, ideal=ideal, flop=flop, energy=True)


def extracted_run(corner, balanced=False):
    return _extracted_run(corner, bool(balanced))


@lru_cache(maxsize=None)
def _extracted_run(corner, balanced):
    tag = f"extracted_{corner}{'_balanced' if balanced else ''}"
    return study.latch(corner, STUDY / tag, energy=True, netlists=study.extracted_netlists(),
                       balanced=balanced)


def extracted(corner):
    return extracted_run(corner)[1]


# the latch with the wiring estimate, and its sensitivity to it

def record_rows(name, result):
    """Every row figure of a run with its activity, and the pin capacitance."""
    record(name, dq_min_ps=result.dq_min * 1e12, setup_ps=result.setup * 1e12,
           plateau_ps=result.plateau * 1e12, hold_ps=result.hold * 1e12,
           capture_late=result.capture_late,
           energy_cycle_fj=result.activity.energy_cycle * 1e15,
           peak_idd_ma=result.activity.peak_idd * 1e3,
           charge_rise_fc=result.activity.charge_rise * 1e15,
           charge_fall_fc=result.activity.charge_fall * 1e15,
           **{f"{name}_ff": result.pins[f"{name}_ff"] for name in bench.PINS})


def record_window(name, points):
    """Window from D and settled CLK->Q of each data sense."""
    values = {f"{key}_ps": value * 1e12 for sense in ("rise", "fall")
              for key, value in figures.window(points, sense).items()}
    record(name, **values)
    return values


@pytest.mark.parametrize("corner", CORNERS)
def test_latch_rows_with_drivers_and_wiring(corner):
    _, result = latch(corner)
    record_rows(f"latch_{corner}", result)
    assert result.capture_late == 1
    assert result.activity.changes == 4 and result.activity.cycles == 20


# the same bench on the netlists that signoff extract wrote

@pytest.mark.parametrize("balanced", [False, True], ids=["block", "balanced"])
@pytest.mark.parametrize("corner", CORNERS)
def test_latch_rows_after_extraction(corner, balanced):
    sweep, result = extracted_run(corner, balanced)
    tag = f"extracted_{corner}{'_balanced' if balanced else ''}"
    record_rows(tag, result)
    record_window(f"window_{tag}", sweep.points)
    assert result.capture_late == 1
    assert result.activity.changes == 4 and result.activity.cycles == 20


# design review B9: the block's arrangement is slower than balanced drive

@pytest.mark.parametrize("corner", CORNERS)
def test_block_arrangement_against_balanced_drive(corner):
    block = extracted_run(corner)
    balanced = extracted_run(corner, True)
    record(f"arrangements_{corner}", dq_min_block_ps=block[1].dq_min * 1e12,
           dq_min_balanced_ps=balanced[1].dq_min * 1e12,
           clk_q_rise_block_ps=figures.settled_clock_to_output(block[0].points, "rise")[0] * 1e12,
           clk_q_rise_balanced_ps=figures.settled_clock_to_output(balanced[0].points,
                                                                  "rise")[0] * 1e12)
    assert block[1].dq_min > balanced[1].dq_min
    assert {point.rise.reference for point in block[0].points} == {"D"}


# the data reference against the D pin: the paper times D-Q from the data input, and wherever
# the pass device has not opened yet the reference must cross where the pin does

# half the sweep's 10 ps step: a reference this close cannot move the least D-Q to another point
PIN_TOLERANCE_S = 5e-12

TGFF_SLOW_LAG = ("listed miss: at slow on the schematic the twin, a lumped capacitor of the "
                 "pin's whole charge, crosses 6.4 ps after hvtgff_x1's D pin, whose input "
                 "inverter draws part of that charge through its gate-drain overlap after the "
                 "pin's 50% point")


def reference_against_pin(name, points):
    found = figures.pin_check(points)
    lag = found.greatest_lag()
    values = dict(dq_min_reference_ps=found.least * 1e12, dq_min_pin_ps=found.pin_at_least * 1e12,
                  least_offset_ps=found.least_offset * 1e12, greatest_lag_ps=lag * 1e12,
                  edges=len(found.lags))
    record(name, **values)
    print(name, ", ".join(f"{key} {value:.2f}" for key, value in values.items()))
    assert abs(lag) <= PIN_TOLERANCE_S
    assert abs(found.pin_at_least - found.least) <= PIN_TOLERANCE_S


@pytest.mark.parametrize("corner", CORNERS)
def test_reference_against_the_d_pin_after_extraction(corner):
    reference_against_pin(f"reference_extracted_{corner}", extracted_run(corner)[0].points)


@pytest.mark.parametrize("corner, flop", [
    (TYPICAL, "hvdptpl_x1"), (SLOW, "hvdptpl_x1"), (TYPICAL, "hvtgff_x1"),
    pytest.param(SLOW, "hvtgff_x1", marks=pytest.mark.xfail(strict=True, reason=TGFF_SLOW_LAG))])
def test_reference_against_the_d_pin_on_the_schematic(corner, flop):
    reference_against_pin(f"reference_{flop}_{corner}", latch(corner, flop=flop)[0].points)


@pytest.mark.parametrize("corner", CORNERS)
def test_setup_steps_after_extraction(corner):
    coarse, fine, coarse_plateau, fine_plateau = study.step_agreement(
        corner, STUDY / f"extracted_steps_{corner}", netlists=study.extracted_netlists())
    record(f"extracted_steps_{corner}", setup_10ps=coarse * 1e12, setup_5ps=fine * 1e12,
           plateau_10ps=coarse_plateau * 1e12, plateau_5ps=fine_plateau * 1e12)
    assert abs(coarse - fine) <= 10e-12


@pytest.mark.parametrize("corner", CORNERS)
def test_capture_against_clock_slew_after_extraction(corner):
    captures = study.capture_against_slew(corner, STUDY / f"extracted_slew_{corner}",
                                          extracted(corner).pins,
                                          netlists=study.extracted_netlists())
    largest = study.largest_capturing_slew(captures)
    record(f"extracted_slew_{corner}",
           largest_capturing_ns=largest if largest is not None else "none",
           **{f"capture_{slew:g}ns": captured for slew, captured in captures})
    assert captures[0] == (grid.SLEWS_NS[0], 1)


def test_extracted_netlists_must_exist(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "EXTRACTED", tmp_path)
    with pytest.raises(bench.BenchError, match="make extract"):
        study.extracted_netlists()


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("wiring", [0.0, 1.0e-15])
def test_latch_against_wiring(corner, wiring):
    _, result = latch(corner, wiring)
    record(f"wiring_{corner}_{wiring * 1e15:g}fF", dq_min_ps=result.dq_min * 1e12,
           setup_ps=result.setup * 1e12, hold_ps=result.hold * 1e12,
           capture_late=result.capture_late)
    assert result.capture_late == 1


# design review L4: the setup rule does not move with the step

@pytest.mark.parametrize("corner", CORNERS)
def test_setup_agrees_at_10_and_5_ps_steps(corner):
    coarse, fine, coarse_plateau, fine_plateau = study.step_agreement(corner,
                                                                      STUDY / f"steps_{corner}")
    record(f"steps_{corner}", setup_10ps=coarse * 1e12, setup_5ps=fine * 1e12,
           plateau_10ps=coarse_plateau * 1e12, plateau_5ps=fine_plateau * 1e12)
    assert abs(coarse - fine) <= 10e-12


# design review O4: hvinv_x1 drivers against ideal sources

def test_drivers_against_ideal_sources_at_the_slow_corner():
    _, driven = latch(SLOW)
    _, ideal = latch(SLOW, ideal=True)
    record("ideal_slow", dq_min_driven_ps=driven.dq_min * 1e12,
           dq_min_ideal_ps=ideal.dq_min * 1e12, setup_driven_ps=driven.setup * 1e12,
           setup_ideal_ps=ideal.setup * 1e12, hold_driven_ps=driven.hold * 1e12,
           hold_ideal_ps=ideal.hold * 1e12)
    # with drivers D's slope and DB's inverter come into the D-Q, which an ideal edge leaves out
    assert ideal.capture_late == 1 and driven.capture_late == 1
    assert driven.dq_min > ideal.dq_min


# design review O5: capture of late data against the clock's transition

@pytest.mark.parametrize("corner", CORNERS)
def test_capture_against_clock_slew(corner):
    _, result = latch(corner)
    captures = study.capture_against_slew(corner, STUDY / f"slew_{corner}", result.pins)
    largest = study.largest_capturing_slew(captures)
    record(f"slew_{corner}", largest_capturing_ns=largest if largest is not None else "none",
           **{f"capture_{slew:g}ns": captured for slew, captured in captures})
    assert captures[0] == (grid.SLEWS_NS[0], 1)


def test_largest_capturing_slew_stops_at_the_first_miss():
    assert study.largest_capturing_slew([(0.64, 0), (0.03, 1), (0.16, 1), (1.28, 1)]) == 0.16
    assert study.largest_capturing_slew([(0.03, 0), (0.16, 1)]) is None


# the comparison flop on the same bench

@pytest.mark.parametrize("corner", CORNERS)
def test_comparison_flop(corner):
    _, latch_result = latch(corner)
    _, flop = latch(corner, flop="hvtgff_x1")
    latch_product = latch_result.activity.energy_cycle * latch_result.dq_min
    flop_product = flop.activity.energy_cycle * flop.dq_min
    record(f"tgff_{corner}", dq_min_ps=flop.dq_min * 1e12, setup_ps=flop.setup * 1e12,
           energy_cycle_fj=flop.activity.energy_cycle * 1e15,
           peak_idd_ma=flop.activity.peak_idd * 1e3, exd_fj_ns=flop_product * 1e24,
           latch_exd_fj_ns=latch_product * 1e24)
    assert flop.capture_late == 0


# specification fault: the pulse chain cut to one inverter, on the schematic

def test_pulse_chain_cut_to_one_inverter_misses_late_data(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(checks.ROOT / "cells/hvdptpl_x1.cdl", cells)
    (tmp_path / "swale/cells").mkdir(parents=True)
    shutil.copy(checks.ROOT / "swale/cells/dptpl.py", tmp_path / "swale/cells")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    netlist = tmp_path / "hvdptpl_x1.spice"
    netlist.write_text(bench.schematic_netlist(cells / "hvdptpl_x1.cdl", bench.WIRE_INTERNAL))
    driver = tmp_path / "hvinv_x1.spice"
    driver.write_text(bench.schematic_netlist(checks.ROOT / "cells/hvinv_x1.cdl"))
    for corner in CORNERS:
        result = bench.run_sweep(study.corner(corner), [netlist, driver], tmp_path / corner,
                                 80, 120, 10)
        assert figures.capture_late(result.points) == 0
        assert latch(corner)[1].capture_late == 1


# second measurements: D-Q by ngspice's meas from the earlier twin, and the charge on the
# rising edge by its integral, on the extracted netlists

TWIN_MEAS = """meas tran {prefix}d_rise when v(twind_r)=$half rise=1 from={rise}
meas tran {prefix}db_rise when v(twindb_r)=$half fall=1 from={rise}
meas tran {prefix}d_fall when v(twind_f)=$half fall=1 from={fall}
meas tran {prefix}db_fall when v(twindb_f)=$half rise=1 from={fall}
"""

SEPARATE_CONTROL = """.control
set wr_singlescale
let half_value = const.vsup / 2
set half = "$&half_value"

* lead of each twin over the source
tran 2p 6.4n 0 10p
meas tran source_rise when v(nd)=$half fall=1 from=2.4n
meas tran source_fall when v(nd)=$half rise=1 from=4.4n
""" + TWIN_MEAS.format(prefix="", rise="2.4n", fall="4.4n") + """let lead_rise = min(d_rise, db_rise) - source_rise
let lead_fall = min(d_fall, db_fall) - source_fall

* data 100 ps after the clock edges at 3 and 5 ns
let rise_at = 3.1n - lead_rise
let fall_at = 5.1n - lead_fall
alterparam tdr = $&rise_at
alterparam tdf = $&fall_at
reset
tran 2p 7n 2n 10p
wrdata point.dat v(clk) v(twind_r) v(twindb_r) v(twind_f) v(twindb_f) v(d) v(db) v(q) v(qb)
""" + TWIN_MEAS.format(prefix="at_", rise="2.5n", fall="4.5n") + """meas tran at_q_rise when v(q)=$half rise=1 from=3n
meas tran at_qb_fall when v(qb)=$half fall=1 from=3n
meas tran at_q_fall when v(q)=$half fall=1 from=5n
meas tran at_qb_rise when v(qb)=$half rise=1 from=5n
let dq_q_rise = at_q_rise - min(at_d_rise, at_db_rise)
let dq_qb_fall = at_qb_fall - min(at_d_rise, at_db_rise)
let dq_q_fall = at_q_fall - min(at_d_fall, at_db_fall)
let dq_qb_rise = at_qb_rise - min(at_d_fall, at_db_fall)
print dq_q_rise dq_qb_fall dq_q_fall dq_qb_rise

* charge from VDD in the half period around each rising edge from 3 to 41 ns
alterparam activity = 1
reset
tran 2p 45n 0 10p
let total = 0
let edge = 3n
while edge < 42n
  let before = edge - 0.5n
  let after = edge + 0.5n
  meas tran window integ i(vdut) from=$&before to=$&after
  let total = total + window
  let edge = edge + 2n
end
let charge_rise_fc = -total / 20 * 1e15
print charge_rise_fc
.endc
.end
"""

SEPARATE_NAMES = ["charge_rise_fc", "dq_q_rise", "dq_qb_fall", "dq_q_fall", "dq_qb_rise"]


@lru_cache(maxsize=None)
def separate(corner):
    folder = STUDY / f"separate_{corner}"
    values = bench.pin_values(extracted(corner).pins)
    text = bench.deck_text(study.corner(corner), study.extracted_netlists(), values)
    text = text[:text.index(".control")] + SEPARATE_CONTROL
    found = spice.run(text, folder / "run", SEPARATE_NAMES)
    run, = waves.read_blocks(folder / "run/point.dat", figures.SWEEP_NAMES)
    return found, figures.sweep_point(run, study.corner(corner).vdd)


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_dq_against_meas(corner):
    found, point = separate(corner)
    record(f"dq_meas_{corner}", offset_ps=point.offset * 1e12,
           **{name: found[name] * 1e12 for name in SEPARATE_NAMES[1:]})
    assert abs(point.offset - 100e-12) <= figures.OFFSET_TOLERANCE_S
    assert point.captured
    bench_values = [point.rise.q_delay, point.rise.qb_delay, point.fall.q_delay,
                    point.fall.qb_delay]
    for name, value in zip(SEPARATE_NAMES[1:], bench_values):
        assert abs(found[name] - value) <= 1e-12, name


@pytest.mark.parametrize("corner", CORNERS)
def test_charge_rise_against_integral(corner):
    found, _ = separate(corner)
    result = extracted(corner)
    bench_rise = result.activity.charge_rise * 1e15
    bench_fall = result.activity.charge_fall * 1e15
    record(f"charge_{corner}", bench_rise_fc=bench_rise, bench_fall_fc=bench_fall,
           integral_rise_fc=found["charge_rise_fc"])
    assert checks.agrees(bench_rise, found["charge_rise_fc"], 0.01)


@pytest.mark.parametrize("corner", CORNERS)
def test_charge_edges_differ(corner):
    # a swapped edge is caught only where the two edges draw unlike charges
    found, _ = separate(corner)
    result = extracted(corner)
    assert not checks.agrees(result.activity.charge_fall * 1e15, found["charge_rise_fc"], 0.10)


# energy per cycle against C V^2 of the switched nets

def hand_energy(corner, wiring=bench.WIRE_INTERNAL, cload=25e-15, activity=0.2):
    """Gate and wiring capacitance of the nets that VDD charges, times VDD squared.

    Every clock net of the pulse generator charges once a cycle. Each data change charges one
    of A and B and one output with its load. Diffusion capacitance, crowbar current and the
    part of A or B charged through the pass device are left out, so the figure reads low.
    """
    vdd = study.corner(corner).vdd
    section = "mos_tt" if study.corner(corner).process == "tt" else "mos_ss"
    oxide = {device: checks.gate_capacitance(device, section) for device in checks.MODEL_CARDS}
    cell = checks.read_subcircuit((checks.ROOT / "cells/hvdptpl_x1.cdl").read_text(),
                                  "hvdptpl_x1")
    gate = {}
    for device in cell.transistors:
        gate[device.gate] = (gate.get(device.gate, 0.0)
                             + oxide[device.model] * device.width * device.length)
    clock = sum(gate[net] + wiring for net in ("c1", "c2", "c3", "dclkb", "dck"))
    data = gate["A"] + wiring + cload + wiring
    return (clock + activity * data) * vdd ** 2


@pytest.mark.parametrize("corner", CORNERS)
def test_energy_against_hand_calculation(corner):
    _, result = latch(corner)
    hand = hand_energy(corner)
    simulated = result.activity.energy_cycle
    record(f"energy_{corner}", simulated_fj=simulated * 1e15, hand_fj=hand * 1e15,
           ratio=hand / simulated)
    # the hand figure leaves diffusion and crowbar out; a factor of 2 lands outside the band
    assert 0.6 <= hand / simulated <= 1.0


# a bench whose measure fails stops the run

def test_bench_whose_measure_fails_stops_the_run(tmp_path):
    netlist = tmp_path / "hvdptpl_x1.spice"
    netlist.write_text(bench.schematic_netlist(checks.ROOT / "cells/hvdptpl_x1.cdl"))
    stuck = checks.ROOT / "tests/cases/hvinv_x1_stuck.spice"
    with pytest.raises(spice.SimulationError, match=r"d_rise when v\(twind_r\).* failed"):
        bench.run_sweep(study.corner(TYPICAL), [netlist, stuck], tmp_path / "run", 100, 100, 10)
