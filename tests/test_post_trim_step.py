# ---------------------------------------------------------------------------
# test_post_trim_step.py: code step detection, means and excursion
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from hutir.measure import MeasureError
from hutir.post_trim_step import code_steps, peak_excursion, running_mean

FINAL = 5e-9
VDD   = 1.8


def pin_trace(down, up, points=1601, stop=16e-3):
    time = np.linspace(0, stop, points)
    pin = np.where((time >= down) & (time < up), 0.0, VDD)
    return time, pin


def test_code_steps_found():
    time, pin = pin_trace(1e-3, 6e-3)
    assert code_steps(time, pin, VDD) == pytest.approx((1e-3, 6e-3))


@pytest.mark.parametrize("pin", [
    np.full(11, VDD),
    np.full(11, 0.0),
    np.array([0.0] * 3 + [VDD] * 8),
    np.array([VDD] * 3 + [0.0] * 8),
])
def test_missing_step_fails(pin):
    with pytest.raises(MeasureError):
        code_steps(np.linspace(0, 1e-3, 11), pin, VDD)


def test_pin_that_starts_low_fails():
    time = np.linspace(0, 1e-3, 11)
    pin = np.array([0.0, VDD, VDD, 0.0, 0.0, VDD, VDD, VDD, VDD, VDD, VDD])
    with pytest.raises(MeasureError, match="start and end high"):
        code_steps(time, pin, VDD)


def test_running_mean_of_pulse():
    # 10 ns of +100 % on a 1 ns grid, averaged over 1 us, adds 1 %
    time = np.arange(0, 3001) * 1e-9
    current = np.where((time >= 1000e-9) & (time < 1010e-9), 2 * FINAL, FINAL)
    mean = running_mean(time, current, 1e-6)
    assert mean.max() == pytest.approx(1.01 * FINAL, rel=1e-9)
    assert mean[-1] == pytest.approx(FINAL, rel=1e-12)


def test_running_mean_keeps_a_constant():
    time = np.sort(np.random.default_rng(3).uniform(0, 1e-3, 200))
    assert running_mean(time, np.full(200, FINAL), 1e-5) == pytest.approx(np.full(200, FINAL))


def test_running_mean_needs_a_width():
    with pytest.raises(MeasureError):
        running_mean([0.0, 1e-6], [FINAL, FINAL], 0.0)


@pytest.mark.parametrize("dip, rise", [(0.7, 1.2), (0.8, 1.3)])
def test_peak_excursion_takes_the_larger_side(dip, rise):
    time = np.linspace(0, 10e-3, 11)
    current = FINAL * np.array([1.0, 0.5, 1.0, dip, 1.0, rise, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert peak_excursion(time, current, FINAL, 2e-3) == pytest.approx(30.0)


def test_peak_excursion_after_end_fails():
    with pytest.raises(MeasureError):
        peak_excursion([0.0, 1e-3], [FINAL, FINAL], FINAL, 2e-3)
