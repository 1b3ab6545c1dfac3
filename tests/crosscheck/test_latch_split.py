from functools import lru_cache

from swale.dptpl import split, study, waves

STUDY = split.STUDY / "split_crosscheck"
TYPICAL = "typ_3p30V_25C"

# Data 100 ps after the edge must be captured by the capture row, so every variant of the latch
# has a D-Q there. The fixed offset spares the sweep that finds the least-D-Q offset: the test
# costs one run of the bench point and one run a stage, six runs of ngspice for rising data.
OFFSET_PS = 100


@lru_cache(maxsize=None)
def typical_split():
    latch, driver = study.extracted_netlists()
    return split.split(study.corner(TYPICAL), latch, driver, STUDY, OFFSET_PS)


def test_separate_stage_runs_add_up_to_the_dq():
    result = typical_split()
    text = split.report(result)
    split.STUDY.mkdir(parents=True, exist_ok=True)
    (split.STUDY / "split_crosscheck.txt").write_text(text)
    assert len(result.separate) == len(result.stages)
    assert split.sum_ratio(result.total, result.dq) == result.total / result.dq, text


def test_a_driver_stage_taken_from_the_ramp_misses():
    result = typical_split()
    latch, _ = study.extracted_netlists()
    _, inner = split.latch_elements(latch.read_text())
    full = split.read_run(STUDY / "full" / split.FULL_DATA, split.full_names(inner))
    vdd = study.corner(TYPICAL).vdd
    window = split.edge_window(full, result.sense, vdd)
    twin = split.boundary_time(full, result.stages[0].start, vdd, window)
    # the not-D source nd falls as D rises
    ramp_sense = split.OTHER[result.sense]
    ramp = waves.first_crossing(full, "nd", 0.5 * vdd, ramp_sense, window.earliest, window.end)
    from_ramp = result.total + (twin - ramp)
    assert twin - ramp > 0
    assert abs(from_ramp - result.dq) > split.TOLERANCE * result.dq
