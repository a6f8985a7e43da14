# ---------------------------------------------------------------------------
# test_post_line.py: supply sweep checks of the line bench
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hutir.measure import MeasureError, line_sensitivity_pct_per_v
from hutir.post_line import check_sweep, join_sweeps
from hutir.settled import SettleError

FINAL    = 5e-9
SUPPLIES = np.round(np.arange(1.62, 1.9801, 0.04), 6)


def currents(slope=0.01):
    return FINAL * (1 + slope * (SUPPLIES - 1.8))


def test_settled_sweep_passes():
    check_sweep(SUPPLIES, currents(), 1.8, FINAL)
    assert line_sensitivity_pct_per_v(SUPPLIES, currents()) == pytest.approx(1, rel=1e-9)


@pytest.mark.parametrize("settled", [FINAL * 1.02, FINAL * 0.98])
def test_sweep_off_the_settled_branch_fails(settled):
    with pytest.raises(SettleError, match="against the settled"):
        check_sweep(SUPPLIES, currents(), 1.8, settled)


def test_current_outside_range_fails():
    dead = currents()
    dead[0] = 1e-12
    with pytest.raises(SettleError, match="at 1.62 V"):
        check_sweep(SUPPLIES, dead, 1.8, FINAL)


@pytest.mark.parametrize("supplies, values, message", [
    (SUPPLIES[:6], currents()[:6], "needs 7"),
    (SUPPLIES[1:], currents()[1:], "not 1.62 to 1.98"),
    (SUPPLIES[:-1], currents()[:-1], "not 1.62 to 1.98"),
    (SUPPLIES[::-1], currents()[::-1], "not increasing"),
])
def test_incomplete_sweep_fails(supplies, values, message):
    with pytest.raises(MeasureError, match=message):
        check_sweep(supplies, values, 1.8, FINAL)


def test_settled_supply_outside_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        check_sweep(SUPPLIES, currents(), 2.0, FINAL)


def test_settled_supply_at_sweep_end_passes():
    supplies = np.array(SUPPLIES, dtype=float)
    supplies[-1] -= 1e-9
    check_sweep(supplies, currents(), 1.98, FINAL)


def test_garbled_current_fails():
    garbled = currents()
    garbled[3] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        check_sweep(SUPPLIES, garbled, 1.8, FINAL)


# ---------------------------------------------------------------------------
# Joined sweeps
# ---------------------------------------------------------------------------

def sweep(supplies):
    supplies = np.asarray(supplies, dtype=float)
    return {"supply": supplies, "current": FINAL * supplies / 1.8}


def test_sweeps_join_in_supply_order():
    joined = join_sweeps(sweep([1.8, 1.7, 1.62]), sweep([1.8, 1.9, 1.98]))
    assert joined["supply"] == pytest.approx([1.62, 1.7, 1.8, 1.9, 1.98])
    assert joined["current"] == pytest.approx(FINAL * joined["supply"] / 1.8)


@pytest.mark.parametrize("down, up", [([1.62], [1.62, 1.8, 1.98]), ([1.98, 1.8, 1.62], [1.98])])
def test_sweep_from_an_end_of_the_range(down, up):
    joined = join_sweeps(sweep(down), sweep(up))
    assert joined["supply"] == pytest.approx([1.62, 1.8, 1.98])


def test_sweeps_from_different_supplies_fail():
    with pytest.raises(MeasureError, match="not at one supply"):
        join_sweeps(sweep([1.8, 1.62]), sweep([1.82, 1.98]))
