# ---------------------------------------------------------------------------
# test_post_ripple.py: worst ripple over 10 Hz to 10 kHz
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hutir.measure import MeasureError
from hutir.post_ripple import worst_ripple

FINAL     = 5e-9
FREQUENCY = np.logspace(0, 5, 101)


def response(peaks):
    """0.1 %/V everywhere plus a given |dI/dV| in %/V at chosen points."""
    values = np.full(len(FREQUENCY), 1e-3 * FINAL, dtype=complex)
    for frequency, percent in peaks.items():
        index = int(np.argmin(np.abs(FREQUENCY - frequency)))
        values[index] = -1j * percent / 100 * FINAL
    return values


def test_peak_inside_band():
    assert worst_ripple(FREQUENCY, response({1e3: 12.0}), FINAL) == pytest.approx(12.0)


def test_peaks_outside_band_are_ignored():
    values = response({1.0: 90.0, 5.0: 80.0, 20e3: 70.0, 1e5: 60.0, 1e3: 12.0})
    assert worst_ripple(FREQUENCY, values, FINAL) == pytest.approx(12.0)


@pytest.mark.parametrize("edge", [10.0, 10e3])
def test_band_edges_count(edge):
    assert worst_ripple(FREQUENCY, response({edge: 40.0}), FINAL) == pytest.approx(40.0)


@pytest.mark.parametrize("peaks", [{100.0: 30.0, 3e3: 20.0}, {100.0: 20.0, 3e3: 30.0}])
def test_larger_of_two_peaks(peaks):
    assert worst_ripple(FREQUENCY, response(peaks), FINAL) == pytest.approx(30.0)


def test_scales_with_settled_current():
    values = response({1e3: 12.0})
    assert worst_ripple(FREQUENCY, values, 2 * FINAL) == pytest.approx(6.0)


@pytest.mark.parametrize("frequency, values, current", [
    (FREQUENCY[:60], response({})[:60], FINAL),
    (FREQUENCY[30:], response({})[30:], FINAL),
    (FREQUENCY, np.where(FREQUENCY > 100, math.nan, 1e-12), FINAL),
    (FREQUENCY, response({}), 0.0),
    (FREQUENCY, response({})[:-1], FINAL),
])
def test_bad_input_fails(frequency, values, current):
    with pytest.raises(MeasureError):
        worst_ripple(frequency, values, current)
