# ---------------------------------------------------------------------------
# test_post_noise.py: noise density read at fixed frequencies
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hutir.measure import MeasureError
from hutir.post_noise import density_at

FREQUENCY = np.logspace(0, 5, 51)


def flicker(frequency):
    """1/f power, so the amplitude density falls as f^-0.5."""
    return 1e-12 / np.sqrt(frequency)


@pytest.mark.parametrize("target", [10.0, 1e3, 20.0, 3e3])
def test_power_law_is_exact(target):
    assert density_at(FREQUENCY, flicker(FREQUENCY), target) == pytest.approx(
        flicker(target), rel=1e-9)


def test_sweep_ends_are_reachable():
    assert density_at(FREQUENCY, flicker(FREQUENCY), 1.0) == pytest.approx(1e-12)
    assert density_at(FREQUENCY, flicker(FREQUENCY), 1e5) == pytest.approx(flicker(1e5))


@pytest.mark.parametrize("frequency, density, target", [
    (FREQUENCY, flicker(FREQUENCY), 0.5),
    (FREQUENCY, flicker(FREQUENCY), 2e5),
    (FREQUENCY, np.where(FREQUENCY > 50, 0.0, 1e-13), 1e3),
    (FREQUENCY, np.where(FREQUENCY > 50, math.nan, 1e-13), 1e3),
    (FREQUENCY[::-1], flicker(FREQUENCY[::-1]), 10.0),
    (FREQUENCY[:1], flicker(FREQUENCY[:1]), 1.0),
])
def test_bad_input_fails(frequency, density, target):
    with pytest.raises(MeasureError):
        density_at(frequency, density, target)
