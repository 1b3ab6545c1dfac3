import numpy as np
import pytest

from checks import liberty_file
from swale.char import liberty, spice
from swale.char.jobs import ramp_ns
from swale.dptpl import bench, figures, study

CORNER = "typ_3p30V_25C"
CELL = "hvdptpl_x1"
LATCH = bench.ROOT / "build/extracted/hvdptpl_x1.spice"
RUNS = bench.ROOT / "build/study/dptpl/constraints_typ_3p30V_25C"

# the bench's own edges, 20% to 80%, ns
CLOCK_NS = 0.06
DATA_NS = 0.06
SWEEP_PS = (-300, 500, 5)

# Measured on the extracted latch: bench setup -110.7 ps (rise) and -110.9 ps (fall), Liberty
# -106.1 and -106.6 ps. At the table's own index points the bench lands within 0.9 ps of the
# Liberty, so the 4.3 to 4.5 ps here are the bilinear read of a table convex in both slews
# (3.9 ps, from the bench's own values at the four index points) and the characteriser's
# bisection, which keeps the passing end (under 0.8 ps). Sweep steps of 10 and 2.5 ps move
# the 10% point by 0.1 ps, and the bench's extra 1.5 fF on Q and QB moves the setup by 0.1 ps.
SETUP_TOLERANCE_S = 6e-12

# Measured: bench hold 220 ps (rise) and 265 ps (fall), Liberty 295.4 ps and 330.1 ps. The
# bench's hold is where a late change stops reaching the latch. The Liberty's is where it stops
# slowing a switching output by 10% or pulling it out of the 10% band, a later point: read by
# the Liberty rule, the bench's own falling-data runs past 220 ps give 298 ps. The Liberty's
# falling hold also carries the 34.2 ps by which make lib raises it for the block's
# arrangement, which ideal drivers do not have. The margin adds the 5 ps step of the bench's
# hold and a few ps of table interpolation.
HOLD_MARGIN_S = 90e-12


class ConstraintError(RuntimeError):
    pass


# liberty

def liberty_path(corner=CORNER):
    path = liberty_file(corner)
    if not path.is_file():
        raise ConstraintError(f"{path} is missing; make lib writes it")
    return path


def bilinear(first, second, rows, x, y):
    """A table's value at (x, y), which must lie inside its index."""
    if not (first[0] <= x <= first[-1] and second[0] <= y <= second[-1]):
        raise ConstraintError(f"({x:g}, {y:g}) lies outside the table")
    column = [np.interp(y, second, row) for row in rows]
    return float(np.interp(x, first, column))


def constraint(library, kind, sense, clock_ns=CLOCK_NS, data_ns=DATA_NS):
    """D's setup or hold for data of this sense at the given transitions, seconds."""
    pin = library.one("cell", CELL).one("pin", "D")
    timing = [group for group in pin.find("timing")
              if group.attributes.get("timing_type") == f"{kind}_rising"
              and group.attributes.get("related_pin") == "CLK"]
    if len(timing) != 1:
        raise ConstraintError(f"{CELL} pin D has {len(timing)} {kind}_rising groups")
    table = timing[0].one(f"{sense}_constraint")
    template = library.one("lu_table_template", *table.args).attributes
    if (template.get("variable_1"), template.get("variable_2")) != (
            "related_pin_transition", "constrained_pin_transition"):
        raise ConstraintError(f"{table.args[0]} is not indexed by CLK, then data transition")
    first = liberty.numbers(table.attributes["index_1"][0])
    second = liberty.numbers(table.attributes["index_2"][0])
    return bilinear(first, second, liberty.table(table), clock_ns, data_ns) * 1e-9


# the bench

def run_bench(folder):
    if not LATCH.is_file():
        raise bench.BenchError(f"{LATCH} is missing; make extract writes it")
    netlists = [LATCH, bench.ideal_netlist(folder)]
    # ideal twins do not feel their load, so the pin capacitance run is left out
    values = {"balanced": 1, "measure_pin": 0, "tclk": f"{ramp_ns(CLOCK_NS):g}n",
              "tin": f"{ramp_ns(DATA_NS):g}n"}
    return bench.run_sweep(study.corner(CORNER), netlists, folder, *SWEEP_PS,
                           values=values).points


@pytest.fixture(scope="module")
def points():
    return run_bench(RUNS)


@pytest.fixture(scope="module")
def library():
    return liberty.parse(liberty_path().read_text())


def ps(seconds):
    return f"{seconds * 1e12:.1f} ps"


# design review L2 and C1

@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_setup_against_the_sweep(points, library, sense):
    found = figures.growth_setup(points, sense)
    table = constraint(library, "setup", sense)
    text = (f"{sense} data: bench setup {ps(found.setup)} (CLK->{found.output} grown 10% at "
            f"{ps(found.offset)}), Liberty {ps(table)}")

    assert found.setup < 0 and table < 0, text
    assert abs(table - found.setup) <= SETUP_TOLERANCE_S, text


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_hold_against_the_sweep(points, library, sense):
    found = figures.hold(points, sense)
    table = constraint(library, "hold", sense)
    text = f"{sense} data: bench hold {ps(found)}, Liberty {ps(table)}"

    assert found > 0 and table > 0, text
    assert found <= table <= found + HOLD_MARGIN_S, text


# reader and failures

def test_bilinear_reads_a_bilinear_table_exactly():
    first, second = [0.03, 0.2, 0.6], [0.03, 0.16, 0.32]

    def surface(x, y):
        return 1 + 2 * x - 3 * y + 5 * x * y

    rows = [[surface(x, y) for y in second] for x in first]
    assert bilinear(first, second, rows, 0.06, 0.1) == pytest.approx(surface(0.06, 0.1))
    with pytest.raises(ConstraintError, match="outside"):
        bilinear(first, second, rows, 0.06, 0.4)


def test_missing_liberty_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SWALE_LIBERTY_DIR", str(tmp_path))
    with pytest.raises(ConstraintError, match="make lib"):
        liberty_path()


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(globals(), "LATCH", tmp_path / "hvdptpl_x1.spice")
    with pytest.raises(bench.BenchError, match="make extract"):
        run_bench(tmp_path)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="not on PATH"):
        run_bench(tmp_path)
