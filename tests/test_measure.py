# ---------------------------------------------------------------------------
# test_measure.py: measurements against known answers
# ---------------------------------------------------------------------------

import math
import operator

import numpy as np
import pytest

from hutir.measure import (MeasureError, box_tc_ppm, end_drift,
                           line_sensitivity_pct_per_v, pick_trim_code,
                           settle_time, step_about, worst)

FINAL = 5e-9

# ---------------------------------------------------------------------------
# Box method
# ---------------------------------------------------------------------------

def test_tc_of_parabola():
    # I = I0 (1 + a (T - 35)^2) on 0..70 C in 5 C steps. The extremes are
    # 0.01225 I0 apart and the mean of (T - 35)^2 over the 15 points is 1400/3.
    temperatures = np.arange(0, 71, 5)
    currents = FINAL * (1 + 1e-5 * (temperatures - 35.0) ** 2)
    expected = 0.01225 / ((1 + 1e-5 * 1400 / 3) * 70) * 1e6
    assert expected == pytest.approx(174.19, abs=0.01)
    assert box_tc_ppm(temperatures, currents) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(temperatures[::-1], currents[::-1]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("slope", [1e-4, -1e-4])
def test_tc_of_line_is_unsigned(slope):
    temperatures = np.arange(0, 71, 5)
    currents = FINAL * (1 + slope * (temperatures - 35.0))
    assert box_tc_ppm(temperatures, currents) == pytest.approx(100, rel=1e-9)


def test_line_sensitivity():
    supplies = [1.8, 1.98, 1.62]
    currents = [FINAL * (1 + 0.02 * (supply - 1.8)) for supply in supplies]
    assert line_sensitivity_pct_per_v(supplies, currents) == pytest.approx(2, rel=1e-9)


BAD_BOX_INPUTS = {
    "one point":         ([27], [FINAL]),
    "no points":         ([], []),
    "unequal lengths":   ([0, 70], [FINAL, FINAL, FINAL]),
    "zero span":         ([27, 27], [FINAL, 1.1 * FINAL]),
    "zero current":      ([0, 70], [FINAL, 0.0]),
    "negative current":  ([0, 70], [-FINAL, -1.1 * FINAL]),
    "nan current":       ([0, 70], [FINAL, math.nan]),
    "infinite sweep":    ([0, math.inf], [FINAL, FINAL]),
    "missing current":   ([0, 70], [FINAL, None]),
    "text":              ([0, 70], "5e-9 5e-9"),
    "two-dimensional":   ([[0, 70]], [[FINAL, FINAL]]),
}


@pytest.mark.parametrize("case", BAD_BOX_INPUTS)
@pytest.mark.parametrize("measure", [box_tc_ppm, line_sensitivity_pct_per_v])
def test_box_rejects(measure, case):
    with pytest.raises(MeasureError):
        measure(*BAD_BOX_INPUTS[case])


# ---------------------------------------------------------------------------
# Start-up time
# ---------------------------------------------------------------------------

def test_settle_slow_tail():
    # 3 % below final with tau = 40 ms enters the 1 % band at 40 ms ln 3
    time = np.arange(0, 0.3, 2.5e-3)
    current = FINAL * (1 - 0.03 * np.exp(-time / 40e-3))
    assert settle_time(time, current, FINAL) == pytest.approx(43.94e-3, abs=0.1e-3)


def test_settle_exponential():
    time = np.arange(0, 20e-3, 0.1e-3)
    current = FINAL * (1 - np.exp(-time / 1e-3))
    assert settle_time(time, current, FINAL) == pytest.approx(4.605e-3, abs=0.02e-3)


def test_settle_takes_last_entry_after_overshoot():
    # Inside 1 % at 20 us on the way up, then 8 nA, 3 nA, and back at 7 ms
    knots_time = [0, 20e-6, 0.2e-3, 2e-3, 7e-3, 8e-3, 12e-3]
    knots_current = [0, 4.95e-9, 8e-9, 3e-9, 4.95e-9, 5e-9, 5e-9]
    time = np.linspace(0, 12e-3, 1201)
    current = np.interp(time, knots_time, knots_current)
    assert settle_time(time, current, FINAL) == pytest.approx(7e-3, abs=0.02e-3)


@pytest.mark.parametrize("current, expected", [
    ([0, 0.90, 1.05, 1.0], 2.80e-3),    # last out above the band
    ([0, 1.10, 0.96, 1.0], 2.75e-3),    # last out below the band
])
def test_settle_interpolates_on_the_crossed_edge(current, expected):
    time = [0, 1e-3, 2e-3, 3e-3]
    current = [FINAL * value for value in current]
    assert settle_time(time, current, FINAL) == pytest.approx(expected, rel=1e-9)


def test_settle_counts_from_ramp_start():
    time = np.arange(0, 25e-3, 0.1e-3)
    current = np.where(time < 3e-3, 0.0, FINAL * (1 - np.exp(-(time - 3e-3) / 1e-3)))
    assert settle_time(time, current, FINAL, start=3e-3) == pytest.approx(4.605e-3, abs=0.02e-3)


def test_settle_inside_band_from_start():
    time = np.linspace(0, 1e-3, 11)
    current = FINAL * (1 + 0.005 * np.sin(time / 1e-4))
    assert settle_time(time, current, FINAL) == 0
    current[0] = 0
    assert settle_time(time, current, FINAL, start=1e-4) == 0


def test_settle_wider_band():
    time = np.arange(0, 20e-3, 0.1e-3)
    current = FINAL * (1 - np.exp(-time / 1e-3))
    assert settle_time(time, current, FINAL, band=0.1) == pytest.approx(2.303e-3, abs=0.02e-3)


RAMP_TIME = [0, 1e-3, 2e-3, 3e-3]
RAMP_CURRENT = [0, 0.9 * FINAL, FINAL, FINAL]

BAD_SETTLE_INPUTS = {
    "flat zero":          (RAMP_TIME, [0.0] * 4, FINAL),
    "flat at final":      (RAMP_TIME, [FINAL] * 4, FINAL),
    "ends outside":       (RAMP_TIME, [0, FINAL, FINAL, 0.9 * FINAL], FINAL),
    "zero final":         (RAMP_TIME, RAMP_CURRENT, 0.0),
    "zero final, dead":   (RAMP_TIME, [FINAL, 0.5 * FINAL, 0, 0], 0.0),
    "negative final":     (RAMP_TIME, RAMP_CURRENT, -FINAL),
    "nan final":          (RAMP_TIME, RAMP_CURRENT, math.nan),
    "missing final":      (RAMP_TIME, RAMP_CURRENT, None),
    "time repeats":       ([0, 1e-3, 1e-3, 3e-3], RAMP_CURRENT, FINAL),
    "time reversed":      (RAMP_TIME[::-1], RAMP_CURRENT, FINAL),
    "nan current":        (RAMP_TIME, [0, math.nan, FINAL, FINAL], FINAL),
    "unequal lengths":    (RAMP_TIME, RAMP_CURRENT[1:], FINAL),
    "one point":          ([0], [FINAL], FINAL),
}


@pytest.mark.parametrize("case", BAD_SETTLE_INPUTS)
def test_settle_rejects(case):
    with pytest.raises(MeasureError):
        settle_time(*BAD_SETTLE_INPUTS[case])


@pytest.mark.parametrize("options", [{"band": 0}, {"band": 1}, {"start": -1e-3},
                                     {"start": 3e-3}, {"band": math.nan}])
def test_settle_rejects_options(options):
    with pytest.raises(MeasureError):
        settle_time(RAMP_TIME, RAMP_CURRENT, FINAL, **options)


# ---------------------------------------------------------------------------
# End drift
# ---------------------------------------------------------------------------

def test_end_drift_of_parabola():
    # x = (k + 0.5) / 100 for k = 0..99. The last fifth holds k = 80..99,
    # spanning 0.00342 with a mean of 1.00813325.
    x = (np.arange(100) + 0.5) / 100
    current = FINAL * (1 + 0.01 * x ** 2)
    assert end_drift(x * 1e-3, current) == pytest.approx(0.00342 / 1.00813325, rel=1e-9)


def test_end_drift_of_flat_tail():
    time = np.linspace(0, 1, 50)
    current = np.where(time < 0.5, 0.0, FINAL)
    assert end_drift(time, current) == 0


@pytest.mark.parametrize("time, current, fraction", [
    ([0, 1], [FINAL, FINAL], 0.2),
    (np.linspace(0, 1, 100), np.full(100, FINAL), 0.001),
    (np.linspace(0, 1, 100), np.full(100, FINAL), 0.0),
    (np.linspace(0, 1, 100), np.full(100, FINAL), 1.5),
    (np.linspace(0, 1, 100), np.zeros(100), 0.2),
    (np.linspace(0, 1, 100)[::-1], np.full(100, FINAL), 0.2),
    (np.linspace(0, 1, 100), np.full(99, FINAL), 0.2),
])
def test_end_drift_rejects(time, current, fraction):
    with pytest.raises(MeasureError):
        end_drift(time, current, fraction)


# ---------------------------------------------------------------------------
# Trim code
# ---------------------------------------------------------------------------

# (code, I at 0 C, I at 70 C). Code 13 has the least spread but a cold
# current below 2.5 nA, and code 20 lies above 10 nA, so code 19 wins.
TRIM_SWEEP = [
    (12, 4.00e-9, 4.60e-9),
    (13, 2.40e-9, 2.40e-9),
    (16, 4.50e-9, 4.80e-9),
    (18, 5.00e-9, 5.10e-9),
    (19, 5.20e-9, 5.25e-9),
    (20, 10.5e-9, 10.5e-9),
    (22, 6.00e-9, 5.20e-9),
]


def trim_columns(rows):
    return [list(column) for column in zip(*rows)]


@pytest.mark.parametrize("order", ["forward", "reverse", "mixed"])
def test_trim_pick(order):
    rows = {"forward": TRIM_SWEEP, "reverse": TRIM_SWEEP[::-1],
            "mixed": [TRIM_SWEEP[index] for index in (3, 6, 0, 4, 1, 5, 2)]}[order]
    assert pick_trim_code(*trim_columns(rows)) == 19


@pytest.mark.parametrize("rows, expected", [
    ([(14, 5e-9, 5.1e-9), (17, 5e-9, 5.1e-9)], 17),    # nearer the default
    ([(15, 5e-9, 5.1e-9), (17, 5e-9, 5.1e-9)], 15),    # equally near, lower
    ([(16, 5e-9, 5.2e-9), (17, 5e-9, 5.1e-9)], 17),    # spread before nearness
])
def test_trim_ties(rows, expected):
    assert pick_trim_code(*trim_columns(rows)) == expected
    assert pick_trim_code(*trim_columns(rows[::-1])) == expected


def test_trim_range_is_inclusive_and_adjustable():
    rows = [(10, 2.5e-9, 2.5e-9), (11, 3e-9, 3.2e-9)]
    assert pick_trim_code(*trim_columns(rows)) == 10
    assert pick_trim_code(*trim_columns(rows), lowest=2.6e-9) == 11


@pytest.mark.parametrize("codes, cold, hot", [
    ([13, 20], [2.4e-9, 10.5e-9], [2.4e-9, 10.5e-9]),
    ([16], [5e-9], [11e-9]),
    ([], [], []),
    ([15, 16], [5e-9, 5e-9], [5e-9]),
    ([16, 16], [5e-9, 5e-9], [5e-9, 5e-9]),
    ([15.5], [5e-9], [5e-9]),
    ([16], [math.nan], [5e-9]),
    ([16], [None], [5e-9]),
])
def test_trim_rejects(codes, cold, hot):
    with pytest.raises(MeasureError):
        pick_trim_code(codes, cold, hot)


# ---------------------------------------------------------------------------
# One code step
# ---------------------------------------------------------------------------
# TC in ppm/C against code, 24 ppm/C a code with its zero between codes 12
# and 13, as a trim search gives it.

def signed_tc(code):
    return 24.0 * (code - 12.5)


def test_step_about_is_central():
    values = {code: signed_tc(code) for code in (11, 12, 13)}
    assert step_about(values, 12) == pytest.approx(24.0)
    # A curved figure gives the mean of the two steps, not either one
    assert step_about({4: 1.0, 5: 2.0, 6: 5.0}, 5) == pytest.approx(2.0)


@pytest.mark.parametrize("codes, code", [((30, 31), 31), ((0, 1), 0), ((7, 8, 10), 8)])
def test_step_about_is_one_sided_at_an_edge(codes, code):
    values = {other: signed_tc(other) for other in codes}
    assert step_about(values, code) == pytest.approx(24.0)
    assert step_about(dict(reversed(list(values.items()))), code) == pytest.approx(24.0)


def test_step_about_keeps_the_sign():
    falling = {code: -signed_tc(code) for code in (11, 12, 13)}
    assert step_about(falling, 12) == pytest.approx(-24.0)


@pytest.mark.parametrize("values, code", [
    ({12: 1.0}, 12),
    ({10: 1.0, 12: 2.0, 14: 3.0}, 12),
    ({11: 1.0, 13: 2.0}, 12),
    ({11: 1.0, 12: math.nan, 13: 2.0}, 12),
    ({11: 1.0, 12: None}, 12),
    ({11.5: 1.0, 12: 2.0}, 12),
    ([(11, 1.0), (12, 2.0)], 12),
])
def test_step_about_rejects(values, code):
    with pytest.raises(MeasureError):
        step_about(values, code)


# ---------------------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------------------

TC_BY_CORNER = {"tt": 40.0, "ss": 120.0, "ff": 80.0, "sf": 95.0}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_pick(reverse):
    items = sorted(TC_BY_CORNER.items(), reverse=reverse)
    assert worst(dict(items)) == ("ss", 120.0)
    assert worst(dict(items), key=operator.neg) == ("tt", 40.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_by_magnitude(reverse):
    items = sorted({"ss": -150.0, "ff": 100.0, "tt": 20.0}.items(), reverse=reverse)
    assert worst(dict(items), key=abs) == ("ss", -150.0)
    assert worst(dict(items)) == ("ff", 100.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_tie_ignores_order(reverse):
    items = sorted({"ss": 90.0, "ff": 90.0, "tt": 10.0}.items(), reverse=reverse)
    assert worst(dict(items)) == ("ff", 90.0)


@pytest.mark.parametrize("figures, key", [
    ({}, None),
    ({"tt": 40.0, "ss": math.nan}, None),
    ({"tt": 40.0, "ss": None}, None),
    ([40.0, 120.0], None),
    ({"tt": 40.0}, lambda value: math.nan),
])
def test_worst_rejects(figures, key):
    with pytest.raises(MeasureError):
        worst(figures, key=key)
