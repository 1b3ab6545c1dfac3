import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from swale.dptpl import __main__ as dptpl
from swale.dptpl import bench, figures, study, waves
from swale.dptpl.figures import Edge, FigureError, Point
from swale.dptpl.waves import WaveError

PS = 1e-12
NS = 1e-9
FC = 1e-15
VDD = 3.3
HALF = 0.5 * VDD


def approx(expected, rel=1e-6, abs=1e-20):
    """pytest.approx without its 1e-12 absolute floor, which would pass any charge in
    coulombs and any delay within a picosecond."""
    return pytest.approx(expected, rel=rel, abs=abs)

# a sweep run of the deck's 2 ns period, here from 2.4 ns to 7 ns, the clock rising at 3 and 5 ns
SWEEP_TIME = np.linspace(2.4 * NS, 7 * NS, 921)
CLOCK = [(3 * NS, VDD), (4 * NS, 0.0), (5 * NS, VDD), (6 * NS, 0.0), (7 * NS, VDD)]


def wave(time, start, changes, width=100 * PS):
    """A level that ramps linearly to each new value, the ramp centred on the change time."""
    corners_t, corners_v = [-1.0], [start]
    level = start
    for centre, value in changes:
        corners_t += [centre - 0.5 * width, centre + 0.5 * width]
        corners_v += [level, value]
        level = value
    return np.interp(time, corners_t, corners_v)


def inverted(changes):
    return [(centre, VDD - value) for centre, value in changes]


def sweep_run(offset, delay=200 * PS, time=SWEEP_TIME, db_after=60 * PS):
    """One run of the offset sweep with Q rise the slowest of the four output edges.

    D's twins cross at the clock edges plus offset and DB's twins db_after later, as DB's
    inverter follows D in a block. A delay of None leaves the data out of reach, and the latch
    takes the rise at the next clock edge instead.
    """
    rise, fall = 3 * NS + offset, 5 * NS + offset
    data = [(rise, VDD), (fall, 0.0)]
    complement = [(rise + db_after, 0.0), (fall + db_after, VDD)]
    if delay is None:
        q = [(5 * NS + 150 * PS, VDD)]
        qb = [(5 * NS + 130 * PS, 0.0)]
    else:
        q = [(rise + delay, VDD), (fall + delay - 10 * PS, 0.0)]
        qb = [(rise + delay - 20 * PS, 0.0), (fall + delay - 30 * PS, VDD)]
    columns = {
        "clk": wave(time, 0.0, CLOCK),
        "twind_r": wave(time, 0.0, data),
        "twindb_r": wave(time, VDD, complement),
        "twind_f": wave(time, 0.0, data),
        "twindb_f": wave(time, VDD, complement),
        "d": wave(time, 0.0, data),
        "db": wave(time, VDD, inverted(data)),
        "q": wave(time, 0.0, q, 60 * PS),
        "qb": wave(time, VDD, qb, 60 * PS),
    }
    return waves.Waves(time, columns)


def edge(sense, offset, delays=None, reached=True):
    result = Edge(sense, offset * PS, reached, delays is not None)
    if delays is not None:
        result.q_delay, result.qb_delay = delays[0] * PS, delays[1] * PS
    return result


def point(offset, delays=(200, 180, 190, 170), reached=True):
    """A sweep point in ps. Delays are Q rise, QB fall, Q fall and QB rise, or None if missed."""
    if delays is None:
        return Point(edge("rise", offset, None, reached), edge("fall", offset, None, reached))
    return Point(edge("rise", offset, delays[:2]), edge("fall", offset, delays[2:]))


# setup rule

PLATEAU_OFFSETS = np.arange(-50, 51, 10) * PS
PLATEAU_DELAYS = np.array([200, 150, 110, 101, 100, 100, 100, 100, 100, 100, 104]) * PS


def test_setup_on_a_flat_plateau():
    result = figures.setup_rule(PLATEAU_OFFSETS, PLATEAU_DELAYS)

    # 102 ps is crossed between -30 ps (110) and -20 ps (101), and left between 40 and 50 ps
    earliest = -30 + 10 * (102 - 110) / (101 - 110)
    assert result.setup == approx(-earliest * PS)
    assert result.setup == approx(21.111 * PS, abs=0.001 * PS)
    assert result.plateau == approx((45 - earliest) * PS)
    assert result.least == approx(100 * PS)
    assert result.least_offset == approx(-10 * PS)


def smooth_curve(offset_ps):
    return 100 + 200 * np.exp(-(offset_ps + 120) / 10) + 0.002 * (offset_ps + 36.5) ** 2


def test_setup_holds_when_the_least_point_moves_with_the_step():
    coarse = np.arange(-200, 100.1, 10)
    fine = np.arange(-200, 100.1, 5)
    at_coarse = figures.setup_rule(coarse * PS, smooth_curve(coarse) * PS)
    at_fine = figures.setup_rule(fine * PS, smooth_curve(fine) * PS)

    assert at_coarse.least_offset == approx(-40 * PS)
    assert at_fine.least_offset == approx(-35 * PS)
    assert at_coarse.setup == approx(at_fine.setup, abs=10 * PS)
    assert at_coarse.setup > 0


@pytest.mark.parametrize("beside, on_plateau", [(1.019, True), (1.021, False)])
def test_plateau_edge_just_inside_and_just_past_two_percent(beside, on_plateau):
    offsets = np.arange(-40, 41, 10) * PS
    delays = np.array([150, 120, 100 * beside, 100, 100, 100, 100, 100, 110]) * PS
    result = figures.setup_rule(offsets, delays)

    if on_plateau:
        earliest = -30 + 10 * (102 - 120) / (100 * beside - 120)
        assert result.setup >= 20 * PS
    else:
        earliest = -20 + 10 * (102 - 100 * beside) / (100 - 100 * beside)
        assert result.setup < 20 * PS
    assert result.setup == approx(-earliest * PS)


def test_curve_falling_to_the_end_has_no_setup():
    offsets = np.arange(-50, 51, 10) * PS
    delays = np.array([300, 200, 150, 120, 110, 104, 102, 101, 100.6, 100.3, 100]) * PS
    with pytest.raises(FigureError, match="end of the sweep"):
        figures.setup_rule(offsets, delays)


def test_curve_starting_on_the_plateau_has_no_setup():
    offsets = np.arange(-20, 21, 10) * PS
    delays = np.array([101.5, 100.5, 100, 100.5, 110]) * PS
    with pytest.raises(FigureError, match="start earlier"):
        figures.setup_rule(offsets, delays)


@pytest.mark.parametrize("offsets, delays", [
    ([-20, -10, -15, 0, 10], [150, 120, 100, 100, 110]),
    ([-20, -10, -10, 0, 10], [150, 120, 100, 100, 110]),
    ([-10, 0], [150, 100]),
    ([-20, -10, 0, 10], [150, 120, 100]),
])
def test_setup_refuses_bad_curves(offsets, delays):
    with pytest.raises(FigureError):
        figures.setup_rule(np.array(offsets) * PS, np.array(delays) * PS)


def test_setup_refuses_a_nan_offset():
    offsets = PLATEAU_OFFSETS.copy()
    offsets[2] = np.nan
    with pytest.raises(FigureError):
        figures.setup_rule(offsets, PLATEAU_DELAYS)


def test_setup_refuses_a_nan_delay():
    delays = PLATEAU_DELAYS.copy()
    delays[5] = np.nan
    with pytest.raises(FigureError):
        figures.setup_rule(PLATEAU_OFFSETS, delays)


# worst of rise and fall, Q and QB

@pytest.mark.parametrize("delays, label", [
    ((240, 180, 190, 170), "Q rise"),
    ((170, 240, 190, 180), "QB fall"),
    ((180, 170, 240, 190), "Q fall"),
    ((190, 180, 170, 240), "QB rise"),
    ((240, 170, 180, 190), "Q rise"),
    ((190, 240, 180, 170), "QB fall"),
    ((170, 190, 240, 180), "Q fall"),
    ((180, 170, 190, 240), "QB rise"),
])
def test_point_delay_is_the_worst_of_four(delays, label):
    assert point(0, delays).delay() == (approx(240 * PS), label)


def test_point_without_delay_fails():
    with pytest.raises(FigureError, match="not captured"):
        point(0, None).delay()


def test_sweep_setup_uses_the_worst_edge_of_each_point():
    points = [point(offset, (delay, delay + 5, delay - 5, delay - 10))
              for offset, delay in zip((-50, -40, -30, -20, -10, 0, 10, 20, 30, 40, 50),
                                       (200, 150, 110, 101, 100, 100, 100, 100, 100, 100, 104))]
    result = figures.sweep_setup(points[::-1])
    expected = figures.setup_rule(PLATEAU_OFFSETS, PLATEAU_DELAYS + 5 * PS)
    assert result.setup == approx(expected.setup)
    assert result.least == approx(105 * PS)
    assert result.worst_edge == "QB fall"


# data reference

def stalled(time, start, centre, level):
    """A D pin edge that stops 45% of the way for 80 ps while the pass device opens."""
    stop = VDD - start
    step = stop - start
    return np.interp(time, [-1.0, centre - 50 * PS, centre - 5 * PS, centre + 75 * PS,
                            centre + 130 * PS],
                     [start, start, start + 0.45 * step, start + level * step, stop])


def test_offset_and_delay_come_from_the_twin_not_the_stalled_pin():
    offset = -150 * PS
    run = sweep_run(offset, 300 * PS)
    clean = figures.sweep_point(run, VDD)
    before_fall = run.time < 4 * NS
    run.columns["d"] = np.where(before_fall, stalled(run.time, 0.0, 3 * NS + offset, 0.47),
                                run.columns["d"])
    run.columns["db"] = np.where(before_fall, stalled(run.time, VDD, 3 * NS + offset, 0.47),
                                 run.columns["db"])
    found = figures.sweep_point(run, VDD)

    twin = waves.first_crossing(run, "twind_r", HALF, "rise", 2.4 * NS)
    pin = waves.first_crossing(run, "d", HALF, "rise", 2.4 * NS)
    q = waves.first_crossing(run, "q", HALF, "rise", 2.4 * NS)
    assert twin == approx(3 * NS + offset)
    assert found.rise.offset == approx(offset)
    assert found.rise.q_delay == approx(q - twin)
    assert found.rise.q_delay == approx(300 * PS)
    assert pin - twin > 70 * PS
    assert q - pin < found.rise.q_delay - 70 * PS
    assert found.rise.pin == approx(pin - 3 * NS)
    assert replace(found.rise, pin=clean.rise.pin) == clean.rise
    assert found.fall == clean.fall


# the D pin's own crossing, beside the reference

def test_pin_is_the_d_pins_own_crossing():
    offset = -150 * PS
    run = sweep_run(offset)
    late = [(3 * NS + offset + 40 * PS, VDD), (5 * NS + offset + 25 * PS, 0.0)]
    run.columns["d"] = wave(run.time, 0.0, late)
    found = figures.sweep_point(run, VDD)
    assert found.rise.offset == approx(offset)
    assert found.rise.pin == approx(offset + 40 * PS)
    assert found.fall.pin == approx(offset + 25 * PS)


def test_pin_is_dbs_own_crossing_where_dbs_twin_is_the_reference():
    offset = -150 * PS
    run = sweep_run(offset + 100 * PS, db_after=-100 * PS)
    complement = [(3 * NS + offset + 30 * PS, 0.0), (5 * NS + offset + 20 * PS, VDD)]
    run.columns["db"] = wave(run.time, VDD, complement)
    found = figures.sweep_point(run, VDD)
    assert found.rise.reference == "DB" and found.fall.reference == "DB"
    assert found.rise.offset == approx(offset)
    assert found.rise.pin == approx(offset + 30 * PS)
    assert found.fall.pin == approx(offset + 20 * PS)


def test_pin_that_never_crosses_is_none():
    run = sweep_run(-150 * PS)
    run.columns["d"] = np.zeros_like(run.time)
    found = figures.sweep_point(run, VDD)
    assert found.rise.pin is None and found.fall.pin is None


def pinned(offset, pins, delays=(200, 180, 190, 170)):
    """A captured sweep point in ps whose D pin crosses at pins (rise, fall)."""
    found = point(offset, delays)
    found.rise.pin, found.fall.pin = pins[0] * PS, pins[1] * PS
    return found


def test_pin_delay_adds_the_reference_after_the_pin():
    found = pinned(-150, (-190, -160))
    # worst of Q and QB (200, 190) plus how far the reference crossed after the pin
    assert figures.pin_delay(found.rise) == approx(240 * PS)
    assert figures.pin_delay(found.fall) == approx(200 * PS)


def test_pin_delay_of_a_missed_edge_or_a_pin_that_never_crossed_fails():
    with pytest.raises(FigureError, match="not captured"):
        figures.pin_delay(point(-150, None).rise)
    with pytest.raises(FigureError, match="does not cross"):
        figures.pin_delay(point(-150).rise)


@pytest.mark.parametrize("first, second, greatest", [((-3, 7), (-8, 2), -8), ((-8, 2), (-3, 7), -8),
                                                     ((3, -7), (8, -2), 8), ((8, -2), (3, -7), 8)])
def test_pin_check_gives_the_greatest_lag_in_size_either_order(first, second, greatest):
    # lags are offset less pin: the reference at -200 ps, the pins moved by the given amounts
    points = [point(-300, None), pinned(-200, (-200 - first[0], -200 - first[1])),
              pinned(-190, (-190 - second[0], -190 - second[1]))]
    found = figures.pin_check(points)
    assert found.greatest_lag() == approx(greatest * PS)
    assert len(found.lags) == 4


def test_pin_check_takes_pins_from_the_undisturbed_limit_on():
    at_limit = pinned(-103, (-100, -100))
    past = pinned(-102, (-99, -98))
    found = figures.pin_check([at_limit, past])
    assert found.lags == [approx(-3 * PS), approx(-3 * PS)]
    with pytest.raises(FigureError, match="its pin cross 100 ps or more before"):
        figures.pin_check([past])


def test_pin_check_times_the_references_least_point_from_the_pin():
    # the reference's least D-Q is at -150 ps (200 ps); from the pin that point reads 220 ps, and
    # the pin's own least (205 ps at -140 ps) is not the figure
    points = [pinned(-150, (-170, -160), (200, 180, 190, 170)),
              pinned(-140, (-140, -140), (205, 180, 190, 170))]
    for order in (points, points[::-1]):
        found = figures.pin_check(order)
        assert found.least == approx(200 * PS)
        assert found.least_offset == approx(-150 * PS)
        assert found.pin_at_least == approx(220 * PS)


def test_pin_check_of_a_run_with_a_pin_that_never_crossed_at_the_least_point_fails():
    points = [pinned(-200, (-200, -200), (210, 180, 190, 170)), point(-150)]
    with pytest.raises(FigureError, match="does not cross"):
        figures.pin_check(points)


# the data edge is the earlier twin of each sense

@pytest.mark.parametrize("db_after, reference, start", [(-100, "DB", -200), (100, "D", -100)],
                         ids=["DB 100 ps ahead of D", "D 100 ps ahead of DB"])
def test_data_edge_is_the_earlier_twin(db_after, reference, start):
    run = sweep_run(-100 * PS, 300 * PS, db_after=db_after * PS)
    found = figures.sweep_point(run, VDD)
    q = waves.first_crossing(run, "q", HALF, "rise", 2.4 * NS)
    qb = waves.first_crossing(run, "qb", HALF, "rise", 4.4 * NS)

    for edge in (found.rise, found.fall):
        assert edge.reference == reference
        assert edge.offset == approx(start * PS)
    assert found.rise.q_delay == approx(q - (3 * NS + start * PS))
    assert found.fall.qb_delay == approx(qb - (5 * NS + start * PS))
    assert found.rise.q_clock == approx(q - 3 * NS)


@pytest.mark.parametrize("name, sense, pin", [("twind_r", "rise", "D"), ("twindb_r", "rise", "DB"),
                                              ("twind_f", "fall", "D"), ("twindb_f", "fall", "DB")])
def test_twin_that_never_crosses_fails(name, sense, pin):
    run = sweep_run(-100 * PS)
    run.columns[name] = np.full_like(run.time, VDD if "db" in name else 0.0)
    with pytest.raises(FigureError, match=f"the {pin} twin of {sense} data"):
        figures.sweep_point(run, VDD)


def test_rise_and_fall_offsets_that_disagree_fail():
    run = sweep_run(-100 * PS)
    late = [(3 * NS - 100 * PS, VDD), (5 * NS - 95 * PS, 0.0)]
    run.columns["twind_f"] = wave(run.time, 0.0, late)
    with pytest.raises(FigureError, match="offsets differ"):
        figures.sweep_point(run, VDD)


def test_run_with_one_clock_edge_fails():
    run = sweep_run(-100 * PS)
    run.columns["clk"] = wave(run.time, 0.0, CLOCK[:2])
    with pytest.raises(FigureError, match="second rising clock edge"):
        figures.sweep_point(run, VDD)


def test_run_without_a_column_fails():
    run = sweep_run(-100 * PS)
    del run.columns["twindb_f"]
    with pytest.raises(WaveError, match="twindb_f"):
        figures.sweep_point(run, VDD)


# capture

def test_latch_that_captures_nothing_fails():
    runs = [sweep_run(offset * PS) for offset in range(-100, 101, 50)]
    for run in runs:
        run.columns["q"] = np.zeros_like(run.time)
        run.columns["qb"] = np.full_like(run.time, VDD)
    points = [figures.sweep_point(run, VDD) for run in runs]

    # Q never leaves the value that falling data would leave, so no hold can be shown for it
    assert not any(p.rise.reached for p in points)
    assert all(p.fall.reached for p in points)
    with pytest.raises(FigureError, match="at the sweep's last offset"):
        figures.hold(points, "fall")
    with pytest.raises(FigureError, match="no offset"):
        figures.captured_run(points)
    with pytest.raises(FigureError, match="no offset"):
        figures.sweep_setup(points)


@pytest.mark.parametrize("name", ["q", "qb"])
def test_output_that_glitches_back_is_not_captured(name):
    offset = -100 * PS
    run = sweep_run(offset)
    rise = 3 * NS + offset
    if name == "q":
        run.columns["q"] = wave(run.time, 0.0, [(rise + 200 * PS, VDD), (rise + 400 * PS, 0.0),
                                                 (rise + 600 * PS, VDD),
                                                 (5 * NS + offset + 190 * PS, 0.0)], 60 * PS)
    else:
        run.columns["qb"] = wave(run.time, VDD, [(rise + 180 * PS, 0.0), (rise + 400 * PS, VDD),
                                                  (rise + 600 * PS, 0.0),
                                                  (5 * NS + offset + 170 * PS, VDD)], 60 * PS)
    found = figures.sweep_point(run, VDD)
    assert found.rise.reached
    assert not found.rise.captured
    assert found.rise.q_delay is None and found.rise.qb_delay is None
    assert not found.captured


@pytest.mark.parametrize("name, sense, level, captured", [
    ("q", "rise", 0.901, True), ("q", "rise", 0.899, False),
    ("qb", "rise", 0.099, True), ("qb", "rise", 0.101, False),
    ("q", "fall", 0.099, True), ("q", "fall", 0.101, False),
    ("qb", "fall", 0.901, True), ("qb", "fall", 0.899, False),
])
def test_output_must_end_within_ten_percent_of_the_rail(name, sense, level, captured):
    offset = -100 * PS
    run = sweep_run(offset)
    rise, fall = 3 * NS + offset, 5 * NS + offset
    if name == "q":
        changes = [(rise + 200 * PS, VDD), (fall + 190 * PS, 0.0)]
        start = 0.0
    else:
        changes = [(rise + 180 * PS, 0.0), (fall + 170 * PS, VDD)]
        start = VDD
    index = 0 if sense == "rise" else 1
    changes[index] = (changes[index][0], level * VDD)
    run.columns[name] = wave(run.time, start, changes, 60 * PS)

    found = getattr(figures.sweep_point(run, VDD), sense)
    assert found.reached
    assert found.captured is captured


@pytest.mark.parametrize("recovers", [False, True], ids=["stays back", "recovers"])
def test_glitch_before_the_falling_data_is_not_its_response(recovers):
    offset = -100 * PS
    run = sweep_run(offset)
    rise, fall = 3 * NS + offset, 5 * NS + offset
    q = [(rise + 200 * PS, VDD), (rise + 400 * PS, 0.0)]
    qb = [(rise + 180 * PS, 0.0), (rise + 400 * PS, VDD)]
    if recovers:
        q += [(rise + 600 * PS, VDD), (fall + 190 * PS, 0.0)]
        qb += [(rise + 600 * PS, 0.0), (fall + 170 * PS, VDD)]
    run.columns["q"] = wave(run.time, 0.0, q, 60 * PS)
    run.columns["qb"] = wave(run.time, VDD, qb, 60 * PS)
    found = figures.sweep_point(run, VDD)

    assert not found.rise.captured
    if recovers:
        # the falling edge itself is clean, 190 ps to Q and 170 ps to QB
        assert found.fall.captured
        assert found.fall.q_delay == approx(190 * PS)
    else:
        # nothing moves after the falling data, but Q is left at its value
        assert found.fall.reached
        assert not found.fall.captured


@pytest.mark.parametrize("cancelled", [True, False])
def test_late_falling_data_that_cancels_the_rise_has_reached_the_latch(cancelled):
    offset = 250 * PS
    run = sweep_run(offset)
    fall_edge = 5 * NS
    if cancelled:
        # the edge starts to store the 1 that D held, the late fall pulls it back before Q crosses
        run.columns["q"] = wave(run.time, 0.0, [(fall_edge + 300 * PS, 0.4 * VDD),
                                                 (fall_edge + 500 * PS, 0.0)], 60 * PS)
        run.columns["qb"] = np.full_like(run.time, VDD)
    else:
        run.columns["q"] = wave(run.time, 0.0, [(fall_edge + 300 * PS, VDD)], 60 * PS)
        run.columns["qb"] = wave(run.time, VDD, [(fall_edge + 280 * PS, 0.0)], 60 * PS)
    found = figures.sweep_point(run, VDD)
    assert found.fall.reached is cancelled
    assert not found.rise.reached


def test_captured_run_is_sorted_and_stops_at_the_first_miss():
    points = [point(30), point(-10), point(20, None), point(-20, None), point(0), point(10)]
    run = figures.captured_run(points)
    assert [p.offset for p in run] == approx([-10 * PS, 0.0, 10 * PS])


# hold

def hold_points(rise_last, fall_last):
    """Points from -40 to 60 ps whose data reaches the output up to the given offsets."""
    points = []
    for offset in range(-40, 61, 10):
        rise = edge("rise", offset, (200, 180) if offset <= rise_last else None,
                    offset <= rise_last)
        fall = edge("fall", offset, (190, 170) if offset <= fall_last else None,
                    offset <= fall_last)
        points.append(Point(rise, fall))
    return points


@pytest.mark.parametrize("rise_last, fall_last, expected", [(10, 30, 40), (30, 10, 40)])
def test_hold_is_the_larger_of_rise_and_fall(rise_last, fall_last, expected):
    points = hold_points(rise_last, fall_last)
    assert figures.hold(points, "rise") == approx((rise_last + 10) * PS)
    assert figures.hold(points, "fall") == approx((fall_last + 10) * PS)
    assert figures.hold_time(points[::-1]) == approx(expected * PS)


def test_hold_is_the_start_of_the_last_unreached_run():
    points = hold_points(10, 10)
    points[0] = Point(edge("rise", -40, None, False), edge("fall", -40, None, False))
    assert figures.hold_time(points) == approx(20 * PS)


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_data_reaching_at_the_last_offset_fails(sense):
    points = hold_points(60 if sense == "rise" else 10, 60 if sense == "fall" else 10)
    with pytest.raises(FigureError, match="sweep later"):
        figures.hold_time(points)


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_data_reaching_at_no_offset_fails(sense):
    points = hold_points(-50 if sense == "rise" else 10, -50 if sense == "fall" else 10)
    with pytest.raises(FigureError, match="no offset"):
        figures.hold_time(points)


# window of each data sense and settled CLK->Q

def sense_points(rise_delays, fall_delays, offsets=range(-50, 51, 10), clock=(400, 380)):
    """Points whose two senses follow their own D-Q curves; CLK->Q is clock plus the delay's
    excess over the offset's own share, so it is flat while the data is early."""
    points = []
    for offset, rise, fall in zip(offsets, rise_delays, fall_delays):
        edges = []
        for sense, delay in (("rise", rise), ("fall", fall)):
            if delay is None:
                edges.append(edge(sense, offset, None))
                continue
            found = edge(sense, offset, (delay, delay - 5))
            found.q_clock, found.qb_clock = clock[0] * PS, clock[1] * PS
            edges.append(found)
        points.append(Point(*edges))
    return points


SLOWER = (200, 150, 110, 101, 100, 100, 100, 100, 100, 100, 104)
FASTER = (180, 130, 95, 92, 91, 90, 90, 90, 90, 95, None)


@pytest.mark.parametrize("order", [1, -1])
def test_each_sense_has_its_own_setup_and_last_capture(order):
    points = sense_points(SLOWER, FASTER)[::order]
    rise = figures.sense_setup(points, "rise")
    fall = figures.sense_setup(points, "fall")

    assert rise.setup == approx(figures.setup_rule(PLATEAU_OFFSETS,
                                                          np.array(SLOWER) * PS).setup)
    # 91.8 ps is crossed between -20 ps (92) and -10 ps (91)
    assert fall.setup == approx(-(-20 + 10 * (91.8 - 92) / (91 - 92)) * PS)
    assert fall.setup == approx(18 * PS)
    assert figures.last_capture(points, "rise") == approx(50 * PS)
    assert figures.last_capture(points, "fall") == approx(40 * PS)

    swapped = sense_points(FASTER, SLOWER)[::order]
    assert figures.sense_setup(swapped, "fall").setup == approx(rise.setup)
    assert figures.sense_setup(swapped, "rise").setup == approx(fall.setup)


def test_sense_that_captures_nothing_fails():
    points = sense_points(SLOWER, [None] * 11)
    with pytest.raises(FigureError, match="captured fall data at no offset"):
        figures.last_capture(points, "fall")


@pytest.mark.parametrize("output", ["q_clock", "qb_clock"])
@pytest.mark.parametrize("change, settled", [(0.0099, True), (0.0101, False),
                                             (-0.0099, True), (-0.0101, False)])
def test_settled_clock_to_output_within_one_percent(output, change, settled):
    points = sense_points(SLOWER, SLOWER)
    second = points[1].fall
    setattr(second, output, getattr(second, output) * (1 + change))
    if settled:
        assert figures.settled_clock_to_output(points, "fall") == (
            approx(400 * PS), approx(380 * PS))
    else:
        with pytest.raises(FigureError, match="start the sweep earlier"):
            figures.settled_clock_to_output(points, "fall")
    assert figures.settled_clock_to_output(points, "rise") == (
        approx(400 * PS), approx(380 * PS))


def test_settled_clock_to_output_needs_two_captures():
    points = sense_points(SLOWER, [100] + [None] * 10)
    with pytest.raises(FigureError, match="fewer than two"):
        figures.settled_clock_to_output(points, "fall")


# setup by 10% growth of CLK->Q

def growth_points(q_clock, qb_clock, offsets=range(-40, 41, 10)):
    """Points whose two senses share one CLK->Q and one CLK->QB curve, ps; None is a miss."""
    points = []
    for offset, q, qb in zip(offsets, q_clock, qb_clock):
        edges = []
        for sense in ("rise", "fall"):
            if q is None:
                edges.append(edge(sense, offset, None))
                continue
            found = edge(sense, offset, (q - offset, qb - offset))
            found.q_clock, found.qb_clock = q * PS, qb * PS
            edges.append(found)
        points.append(Point(*edges))
    return points


# 330 ps is crossed between 0 ps (320) and 10 ps (340); QB stays below its 352 ps
GROWING = (300, 300, 301, 305, 320, 340, 380, 450, None)
LAGGING = (320, 320, 320, 321, 324, 330, 340, 350, None)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("swapped", [False, True], ids=["Q grows", "QB grows"])
def test_growth_setup_between_points(order, swapped):
    q, qb = (LAGGING, GROWING) if swapped else (GROWING, LAGGING)
    points = growth_points(q, qb)[::order]
    for sense in ("rise", "fall"):
        found = figures.growth_setup(points, sense)
        assert found.output == ("QB" if swapped else "Q")
        assert found.offset == approx(5 * PS)
        # the larger settled delay sets the added growth, whichever output crossed
        assert found.setup == approx((-5 + 32) * PS)


def test_growth_takes_the_earlier_crossing_of_the_two():
    later = (320, 320, 320, 321, 324, 340, 360, 400, None)
    found = figures.growth_setup(growth_points(GROWING, later), "rise")
    # QB crosses 352 ps between 10 and 20 ps, Q at 5 ps
    assert (found.output, found.offset) == ("Q", approx(5 * PS))


def test_growth_exactly_at_the_threshold_is_not_grown():
    offsets = np.array([0, 10, 20]) * PS
    assert figures.growth_offset(offsets, np.array([300, 330, 360]) * PS,
                                 300 * PS) == approx(10 * PS)


@pytest.mark.parametrize("tail", [(None,), ()], ids=["then missed", "to the end"])
def test_growth_that_never_reaches_ten_percent_fails(tail):
    q = (300, 300, 301, 305, 310, 320, 325, 329) + tail
    qb = tuple(value and value + 20 for value in q)
    points = growth_points(q, qb)
    with pytest.raises(FigureError, match="stays within 10%"):
        figures.growth_setup(points, "rise")


def test_growth_from_the_first_point_fails():
    with pytest.raises(FigureError, match="start earlier"):
        figures.growth_offset(np.array([0, 10, 20]) * PS, np.array([340, 350, 360]) * PS,
                              300 * PS)


@pytest.mark.parametrize("offsets, delays, settled", [
    ([], [], 300 * PS),
    ([0.0], [300 * PS], 300 * PS),
    ([0.0, 10 * PS], [300 * PS], 300 * PS),
    ([0.0, 10 * PS, 20 * PS], [300 * PS, 320 * PS, 340 * PS], None),
    ([0.0, 10 * PS, 20 * PS], [300 * PS, float("nan"), 340 * PS], 300 * PS),
    ([0.0, 20 * PS, 10 * PS], [300 * PS, 320 * PS, 340 * PS], 300 * PS),
])
def test_growth_refuses_missing_input(offsets, delays, settled):
    with pytest.raises(FigureError):
        figures.growth_offset(offsets, delays, settled)


def test_growth_setup_of_a_sweep_that_captures_nothing_fails():
    with pytest.raises(FigureError, match="no offset"):
        figures.growth_setup(growth_points([None] * 9, [None] * 9), "rise")
    with pytest.raises(FigureError):
        figures.growth_setup([], "fall")


# capture at +100 ps

@pytest.mark.parametrize("order", [1, -1])
def test_capture_late_takes_the_nearest_point(order):
    points = [point(98.5), point(101, None, reached=True)][::order]
    assert figures.capture_late(points) == 0
    points = [point(98.5, None, reached=True), point(101)][::order]
    assert figures.capture_late(points) == 1


@pytest.mark.parametrize("offset, found", [(101.9, True), (102.1, False),
                                           (98.1, True), (97.9, False)])
def test_capture_late_within_two_ps(offset, found):
    points = [point(90), point(offset), point(110)]
    if found:
        assert figures.capture_late(points) == 1
    else:
        with pytest.raises(FigureError, match="within 2 ps"):
            figures.capture_late(points)


# energy from the activity run

ACTIVITY_TIME = np.linspace(0.0, 45 * NS, 9001)
ACTIVITY_CHANGES = [(4 * NS, VDD), (14 * NS, 0.0), (26 * NS, VDD), (38 * NS, 0.0)]


def pulses(time, centres, charge, base=100 * PS):
    """Triangular current pulses of the given charge each."""
    peak = 2 * charge / base
    total = np.zeros_like(time)
    for centre in centres:
        total += np.interp(time, [centre - 0.5 * base, centre, centre + 0.5 * base], [0, peak, 0],
                           left=0, right=0)
    return total


def activity_run(supply, follow=True, time=ACTIVITY_TIME):
    """Twenty whole cycles of 2 ns with four data changes, supply being the current VDD delivers."""
    rising = [(1 + 2 * k) * NS for k in range(22)]
    clock = sorted([(t, VDD) for t in rising] + [(t + NS, 0.0) for t in rising])
    outputs = [(centre + NS + 150 * PS, value) for centre, value in ACTIVITY_CHANGES]
    columns = {
        "clk": wave(time, 0.0, clock),
        "idd": -supply,
        "q": wave(time, 0.0, outputs if follow else [], 60 * PS),
        "qb": wave(time, VDD, inverted(outputs) if follow else [], 60 * PS),
        "data": wave(time, 0.0, ACTIVITY_CHANGES),
    }
    return waves.Waves(time, columns)


def clock_pulses(time, rise_charge, fall_charge):
    rising = [(1 + 2 * k) * NS for k in range(22)]
    return (pulses(time, rising, rise_charge)
            + pulses(time, [t + NS for t in rising], fall_charge))


def test_activity_with_a_constant_supply():
    result = figures.activity(activity_run(np.full_like(ACTIVITY_TIME, 10e-6)), VDD)
    assert result.cycles == 20
    assert result.changes == 4
    assert result.charge_rise == approx(10 * FC)
    assert result.charge_fall == approx(10 * FC)
    assert result.energy_cycle == approx(VDD * 20 * FC)
    assert result.peak_idd == approx(10e-6)


@pytest.mark.parametrize("rise_charge, fall_charge", [(30 * FC, 12 * FC), (12 * FC, 30 * FC)])
def test_activity_with_a_pulse_at_each_clock_edge(rise_charge, fall_charge):
    supply = clock_pulses(ACTIVITY_TIME, rise_charge, fall_charge)
    result = figures.activity(activity_run(supply), VDD)
    assert result.charge_rise == approx(rise_charge, rel=1e-6)
    assert result.charge_fall == approx(fall_charge, rel=1e-6)
    assert result.energy_cycle == approx(VDD * 42 * FC, rel=1e-6)
    assert (result.charge_rise + result.charge_fall) * VDD == approx(result.energy_cycle)
    assert result.peak_idd == approx(2 * 30 * FC / (100 * PS), rel=1e-6)


def test_activity_with_exactly_three_clock_edges():
    time = np.linspace(0.0, 6.5 * NS, 1301)
    run = activity_run(np.full_like(time, 10e-6), time=time)
    result = figures.activity(run, VDD)
    assert result.cycles == 1
    assert result.charge_rise == approx(10 * FC)


def test_latch_that_does_not_take_data_fails_activity():
    with pytest.raises(FigureError, match="did not take the data"):
        figures.activity(activity_run(np.full_like(ACTIVITY_TIME, 10e-6), follow=False), VDD)


def test_stuck_qb_fails_activity():
    run = activity_run(np.full_like(ACTIVITY_TIME, 10e-6))
    run.columns["qb"] = np.full_like(ACTIVITY_TIME, VDD)
    with pytest.raises(FigureError, match="did not take the data"):
        figures.activity(run, VDD)


def test_activity_with_two_clock_edges_fails():
    time = ACTIVITY_TIME[ACTIVITY_TIME <= 4.5 * NS]
    with pytest.raises(FigureError, match="fewer than three"):
        figures.activity(activity_run(np.full_like(time, 10e-6), time=time), VDD)


# wrdata files and crossings

def write_runs(path, runs, names):
    with open(path, "w") as out:
        for run in runs:
            table = np.column_stack([run.time] + [run.columns[name] for name in names])
            np.savetxt(out, table, fmt="%.12e")


def test_read_blocks_splits_where_time_falls_back(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("0 0.0 3.3\n1e-9 1.0 2.3\n2e-9 2.0 1.3\n\n0 0.5 3.3\n1e-9 1.5 2.0\n")
    first, second = waves.read_blocks(path, ("a", "b"))
    assert list(first.time) == [0, 1e-9, 2e-9]
    assert list(first["b"]) == [3.3, 2.3, 1.3]
    assert list(second["a"]) == [0.5, 1.5]


@pytest.mark.parametrize("text, message", [
    ("0 0.0 3.3\n1e-9 1.0\n", "2 columns, expected 3"),
    ("0 0.0 3.3\n1e-9 1.0 2.3 0.0\n", "4 columns, expected 3"),
    ("0 0.0 3.3\n1e-9 1.O 2.3\n", "not a number"),
    ("", "no waveform"),
    ("0 0.0 3.3\n1e-9 1.0 2.3\n0 0.5 3.3\n", "fewer than two points"),
    pytest.param("0 0.0 3.3\n1e-9 nan 2.3\n", "not a number"),
    pytest.param("0 0.0 3.3\n1e-9 inf 2.3\n", "not a number"),
])
def test_read_blocks_refuses_garbled_files(tmp_path, text, message):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(WaveError, match=message):
        waves.read_blocks(path, ("a", "b"))


def test_read_blocks_refuses_a_missing_file(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        waves.read_blocks(tmp_path / "sweep.dat", ("a", "b"))


def test_crossings_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 1.0, 3.0, 1.0, 0.0, 4.0])
    assert list(waves.crossings(time, values, 2.0, "rise")) == approx([1.5, 4.5])
    assert list(waves.crossings(time, values, 2.0, "fall")) == approx([2.5])
    assert len(waves.crossings(time, values, 5.0, "rise")) == 0


def test_crossings_refuse_an_unknown_sense():
    with pytest.raises(ValueError, match="rise or fall"):
        waves.crossings(np.arange(3.0), np.arange(3.0), 1.0, "up")


# deck assembly

def test_set_params_replaces_named_values():
    text = ("* deck\n.param period=2n tclk=100p cload=25f\n.param offmin=-300p step=10p\n"
            ".param tdr={1.5*period - 150p} tdf={2.5*period - 150p} energy=1\n"
            ".csparam step={step}\nvclk clk 0 pulse(0 1 0 {tclk} {tclk} 1n 2n)\n")
    changed = bench.set_params(text, {"cload": "50f", "step": "5p", "tdr": "{3n - 150p}"})
    lines = changed.splitlines()
    assert ".param period=2n tclk=100p cload=50f" in lines
    assert ".param offmin=-300p step=5p" in lines
    assert ".param tdr={3n - 150p} tdf={2.5*period - 150p} energy=1" in lines
    assert ".csparam step={step}" in lines
    assert len(lines) == len(text.splitlines())


def test_set_params_on_the_bench_deck():
    text = bench.DECK.read_text()
    changed = bench.set_params(text, {"step": "5p", "measure_pin": 0})
    assert any(line.startswith(".param") and "step=5p" in line for line in changed.splitlines())
    assert any(line.startswith(".param") and "measure_pin=0" in line
               for line in changed.splitlines())
    assert len(changed.splitlines()) == len(text.splitlines())


@pytest.mark.parametrize("name", ["nosuch", "vsup"])
def test_set_params_refuses_an_unknown_name(name):
    with pytest.raises(bench.BenchError, match=name):
        bench.set_params(bench.DECK.read_text(), {"cload": "50f", name: "1"})


def test_offsets_in_whole_steps():
    assert bench.offsets(-400, 400, 10) == [-400 + 10 * k for k in range(81)]
    assert bench.offsets(0, 0, 10) == [0]


@pytest.mark.parametrize("start, stop, step", [(0, 25, 10), (0, 10.001, 10), (10, 0, 10)])
def test_offsets_refuse_a_partial_step(start, stop, step):
    with pytest.raises(bench.BenchError, match="whole number"):
        bench.offsets(start, stop, step)


def test_offsets_refuse_a_zero_step():
    with pytest.raises(bench.BenchError):
        bench.offsets(0, 10, 0)


def test_dut_line_maps_ports_by_name(tmp_path):
    cdl = tmp_path / "flops.cdl"
    cdl.write_text(".SUBCKT other A Y VDD VSS\n.ENDS\n"
                   ".SUBCKT myflop D CLK\n+ qb Q DB VDD VSS\nMN1 Q D VSS VSS nmos\n.ENDS\n")
    assert bench.dut_line("myflop", cdl) == "xdut d clk qb q db vdd 0 myflop"
    assert bench.dut_line("hvdptpl_x1", bench.ROOT / "cells/hvdptpl_x1.cdl") == bench.DUT


def test_dut_line_refuses_an_unknown_port_or_cell(tmp_path):
    cdl = tmp_path / "flops.cdl"
    cdl.write_text(".SUBCKT myflop D CLK RN Q QB DB VDD VSS\n.ENDS\n")
    with pytest.raises(bench.BenchError, match="no net for RN"):
        bench.dut_line("myflop", cdl)
    with pytest.raises(bench.BenchError, match="no .SUBCKT yourflop"):
        bench.dut_line("yourflop", cdl)


def test_ideal_drivers_with_a_netlist(tmp_path, monkeypatch):
    latch = tmp_path / "hvdptpl_x1.spice"
    latch.write_text(".subckt hvdptpl_x1 CLK D DB Q QB VDD VSS\n.ends\n")
    given = []

    def run_sweep(corner, netlists, *args, **kwargs):
        given.extend(netlists)
        raise bench.BenchError("stopped before ngspice")

    monkeypatch.setattr(bench, "run_sweep", run_sweep)
    out = tmp_path / "out"
    argv = ["sweep", "--corner", "typ_3p30V_25C", "--out", str(out), "--ideal-drivers"]
    assert dptpl.main(argv + ["--netlist", str(latch)]) == 1
    assert given == [latch, out / "hvinv_x1.spice"]
    assert (out / "hvinv_x1.spice").read_text() == bench.IDEAL_INVERTER


def test_ideal_drivers_refuse_a_netlist_with_its_own_inverter(tmp_path, capsys):
    drivers = tmp_path / "hvinv_x1.spice"
    drivers.write_text("* extracted\n.SUBCKT hvinv_x1 A Y VDD VSS\n.ENDS\n")
    argv = ["sweep", "--corner", "typ_3p30V_25C", "--out", str(tmp_path / "out"),
            "--ideal-drivers"]
    assert dptpl.main(argv + ["--netlist", str(drivers)]) == 1
    assert "defines hvinv_x1" in capsys.readouterr().err
    assert dptpl.main(argv) == 1
    assert "no netlist" in capsys.readouterr().err


PAIR_CDL = """* two inverters
.SUBCKT pair A Y VDD VSS
MN1 mid A VSS VSS sg13_hv_nmos W=0.5u L=0.45u
MP1 mid A VDD VDD sg13_hv_pmos
+ W=1u L=0.4u
MN2 Y mid vss VSS sg13_hv_nmos W=0.5u L=0.45u
MP2 Y mid vdd VDD sg13_hv_pmos W=1u L=0.4u
.ENDS
"""


def test_schematic_netlist_calls_devices_and_loads_inner_nets(tmp_path):
    cdl = tmp_path / "pair.cdl"
    cdl.write_text(PAIR_CDL)
    lines = bench.schematic_netlist(cdl, 1.5e-15).splitlines()

    devices = [line for line in lines if line.upper().startswith(("M", "XM"))]
    assert [line.split()[0] for line in devices] == ["XMN1", "XMP1", "XMN2", "XMP2"]
    assert devices[1].split()[-2:] == ["W=1u", "L=0.4u"]
    assert [line for line in lines if line.startswith("C")] == ["Cwire_mid mid VSS 1.5e-15"]
    assert lines.index("Cwire_mid mid VSS 1.5e-15") == lines.index(".ENDS") - 1
    assert lines[0] == "* two inverters"


def test_schematic_netlist_without_wiring_adds_no_capacitor(tmp_path):
    cdl = tmp_path / "pair.cdl"
    cdl.write_text(PAIR_CDL)
    lines = bench.schematic_netlist(cdl).splitlines()
    assert not any(line.startswith("C") for line in lines)
    assert sum(line.startswith("XM") for line in lines) == 4


# post after signoff

# D-Q falls with offset to a plateau, rises as the pulse closes and is out of reach from 160 ps
SIGNOFF_OFFSETS = list(range(-200, 241, 20))


def signoff_delay(offset):
    if offset >= 160:
        return None
    if offset == 140:
        return 140
    return max(150 - offset, 120)


@pytest.fixture(scope="module")
def signoff_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("signoff")
    runs = [sweep_run(offset * PS, None if signoff_delay(offset) is None
                      else signoff_delay(offset) * PS)
            for offset in SIGNOFF_OFFSETS]
    write_runs(folder / "sweep.dat", runs, figures.SWEEP_NAMES)
    supply = clock_pulses(ACTIVITY_TIME, 30 * FC, 12 * FC)
    write_runs(folder / "activity.dat", [activity_run(supply)], figures.ACTIVITY_NAMES)
    return folder


@pytest.fixture
def signoff_dir(signoff_files, tmp_path, monkeypatch):
    for name in ("sweep.dat", "activity.dat"):
        shutil.copy(signoff_files / name, tmp_path / name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return tmp_path


def test_post_prints_the_figures(signoff_dir, capsys):
    assert dptpl.main(["post"]) == 0
    lines = capsys.readouterr().out.splitlines()
    # threshold 122.4 ps is crossed between 20 ps (130) and 40 ps (120), left between 120 and 140 ps
    assert lines == [
        "dq_min_ps = 120.00",
        "setup_ps = -35.20",
        "plateau_ps = 87.20",
        "least_offset_ps = 40.00",
        "hold_ps = 160.00",
        "capture_late = 1",
        "setup_d_rise_ps = -35.20",
        "last_capture_d_rise_ps = 140.00",
        "hold_d_rise_ps = 160.00",
        "clk_q_rise_ps = 150.00",
        "clk_qb_fall_ps = 130.00",
        # falling data is timed on the worse of Q (delay - 10 ps) and QB (delay - 30 ps):
        # 112.2 ps is crossed between 20 ps (120) and 40 ps (110)
        "setup_d_fall_ps = -35.60",
        "last_capture_d_fall_ps = 140.00",
        "hold_d_fall_ps = 160.00",
        "clk_q_fall_ps = 140.00",
        "clk_qb_rise_ps = 120.00",
        "energy_cycle_fj = 138.60",
        "peak_idd_ma = 0.6000",
        "charge_rise_fc = 30.00",
        "charge_fall_fc = 12.00",
    ]


def garble(path):
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


def shorten(path):
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(None, 1)[0]
    path.write_text("\n".join(lines) + "\n")


def nan_at_q_rise(path, offset=140):
    """Put NaN on the Q sample at the rising crossing of one run, as a broken wrdata would."""
    crossing = 3 * NS + (offset + signoff_delay(offset)) * PS
    sample = int(np.argmin(abs(SWEEP_TIME - crossing)))
    number = SIGNOFF_OFFSETS.index(offset) * len(SWEEP_TIME) + sample
    lines = path.read_text().splitlines()
    words = lines[number].split()
    words[1 + figures.SWEEP_NAMES.index("q")] = "nan"
    lines[number] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def unset(name):
    return lambda folder, monkeypatch: monkeypatch.delenv(name)


def spoil(name, change):
    return lambda folder, monkeypatch: change(folder / name)


@pytest.mark.parametrize("fault", [
    pytest.param(unset("SIGNOFF_DIR"), id="no SIGNOFF_DIR"),
    pytest.param(unset("SIGNOFF_VDD"), id="no SIGNOFF_VDD"),
    pytest.param(lambda folder, monkeypatch: monkeypatch.setenv("SIGNOFF_VDD", "3.3V"),
                 id="garbled SIGNOFF_VDD"),
    pytest.param(spoil("sweep.dat", Path.unlink), id="no sweep.dat"),
    pytest.param(spoil("activity.dat", Path.unlink), id="no activity.dat"),
    pytest.param(spoil("sweep.dat", garble), id="garbled sweep.dat"),
    pytest.param(spoil("sweep.dat", shorten), id="short line in sweep.dat"),
    pytest.param(spoil("activity.dat", garble), id="garbled activity.dat"),
    pytest.param(spoil("sweep.dat", nan_at_q_rise), id="nan in sweep.dat"),
])
def test_post_fails_without_figures(signoff_dir, monkeypatch, capsys, fault):
    fault(signoff_dir, monkeypatch)
    assert dptpl.main(["post"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("dptpl: ")


def test_post_of_a_latch_that_captures_nothing(tmp_path, monkeypatch, capsys):
    runs = [sweep_run(offset * PS, None) for offset in SIGNOFF_OFFSETS]
    write_runs(tmp_path / "sweep.dat", runs, figures.SWEEP_NAMES)
    supply = clock_pulses(ACTIVITY_TIME, 30 * FC, 12 * FC)
    write_runs(tmp_path / "activity.dat", [activity_run(supply)], figures.ACTIVITY_NAMES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert dptpl.main(["post"]) == 0
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert "capture_late = 0" in lines
    assert not any(line.startswith(("dq_min_ps", "setup_ps", "hold_ps")) for line in lines)
    assert "captured data at no offset" in captured.err
    assert "reaches the output at no offset" in captured.err


# the 5 ps sweep of the plateau

def plateau_points(offsets, delays, misses):
    return ([point(offset, (delay, delay - 5, delay - 10, delay - 15))
             for offset, delay in zip(offsets, delays)]
            + [point(offset, None, reached=False) for offset in misses])


def test_fine_range_covers_the_plateau_only():
    points = plateau_points(range(-50, 51, 10),
                            (200, 150, 110, 101, 100, 100, 100, 100, 100, 100, 104), (60, 70))
    # the 2% threshold (102 ps) is crossed at -21.1 ps, and the last capture is at 50 ps
    assert study.fine_range(points) == (-45, 50, 5)
    assert study.fine_range(points[::-1], lead=0) == (-25, 50, 5)


def test_fine_range_refuses_a_plateau_shorter_than_three_steps():
    points = plateau_points(range(-50, -9, 10), (200, 150, 110, 100, 104), (0, 10))
    with pytest.raises(FigureError, match="too short"):
        study.fine_range(points, lead=0, step=10)


def test_schematic_netlist_takes_wiring_net_by_net(tmp_path):
    cdl = tmp_path / "pair.cdl"
    cdl.write_text(PAIR_CDL)
    lines = bench.schematic_netlist(cdl, {"MID": 2.5e-15}).splitlines()
    assert [line for line in lines if line.startswith("C")] == ["Cwire_mid mid VSS 2.5e-15"]


@pytest.mark.parametrize("wiring, words", [
    ({}, "no wiring given for mid"),
    ({"mid": 1e-15, "a": 1e-15}, "wiring given for a, which are not nets"),
    ({"mid": -1e-18}, "wiring of mid is"),
    ({"mid": float("nan")}, "wiring of mid is"),
])
def test_schematic_netlist_refuses_wiring_that_misses_or_strays(tmp_path, wiring, words):
    cdl = tmp_path / "pair.cdl"
    cdl.write_text(PAIR_CDL)
    with pytest.raises(bench.BenchError, match=words):
        bench.schematic_netlist(cdl, wiring)


def test_extracted_wiring_reads_every_capacitor_on_the_net(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A Y VDD VSS\nC1 mid VSS 1.5f\nC2 mid Y 0.5f\n"
                       "C3 Y VSS 2f\n.ends\n")
    found = bench.extracted_wiring(netlist, ["MID"])
    assert found["MID"] == pytest.approx(2.0e-15)
    with pytest.raises(bench.BenchError, match="no capacitor on net other"):
        bench.extracted_wiring(netlist, ["other"])
