# ---------------------------------------------------------------------------
# test_post_trim_step.py: code step detection, means and excursion
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from hutir.benchio import POST_ERRORS
from hutir.measure import MeasureError
from hutir.post_trim_step import (code_steps, lobe_charge, peak_excursion, running_mean,
                                  step_response, trim_step)
from hutir.settled import SettleError
from rawcases import write_raw, write_run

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


# ---------------------------------------------------------------------------
# Peak, charge and recovery of each step
# ---------------------------------------------------------------------------

def test_lobe_charge_of_a_pulse():
    # 50 % of 5 nA for 100 us is 125 fC, and the later dip is a lobe of its own
    time = np.linspace(0, 1e-3, 10001)
    current = np.full_like(time, FINAL)
    current[(time >= 100e-6) & (time <= 200e-6)] = 1.5 * FINAL
    current[(time >= 300e-6) & (time <= 350e-6)] = 0.9 * FINAL
    assert lobe_charge(time, current, FINAL) == pytest.approx(125e-15, rel=2e-3)


@pytest.mark.parametrize("high, low", [(1.5, 0.2), (1.2, 0.4)])
def test_lobe_charge_takes_the_largest_excursion(high, low):
    time = np.linspace(0, 1e-3, 10001)
    current = np.full_like(time, FINAL)
    current[(time >= 100e-6) & (time <= 200e-6)] = high * FINAL
    current[(time >= 300e-6) & (time <= 400e-6)] = low * FINAL
    largest = max((high - 1, 1 - low), key=abs)
    sign = 1 if high - 1 > 1 - low else -1
    assert lobe_charge(time, current, FINAL) == pytest.approx(sign * largest * FINAL * 100e-6,
                                                              rel=2e-3)


def ringing(time, step, final, peak=0.9, tau=100e-6):
    """A damped response that starts at final and peaks near peak * final."""
    after = np.clip(time - step, 0, None)
    return final * (1 + peak * 2.7183 * (after / tau) * np.exp(-after / tau))


def test_step_response_of_a_known_pulse():
    time = np.linspace(0, 10e-3, 100001)
    current = ringing(time, 1e-3, FINAL)
    peak, charge, recovery = step_response(time, current, 1e-3, 10e-3, FINAL)
    # x * exp(-x) peaks at 1/e, and its integral is tau
    assert peak == pytest.approx(90, rel=1e-3)
    assert charge == pytest.approx(0.9 * 2.7183 * FINAL * 100e-6, rel=1e-3)
    # x * exp(-x) falls to 0.01 / (0.9 e) at x = 7.517
    assert recovery == pytest.approx(751.7e-6, rel=1e-3)


def test_step_response_that_ends_outside_the_band_fails():
    time = np.linspace(0, 2e-3, 2001)
    with pytest.raises(MeasureError):
        step_response(time, ringing(time, 1e-3, FINAL, tau=1e-3), 1e-3, 2e-3, FINAL)


def test_step_response_without_points_fails():
    with pytest.raises(MeasureError):
        step_response(np.linspace(0, 1e-3, 11), np.full(11, FINAL), 2e-3, 3e-3, FINAL)


# ---------------------------------------------------------------------------
# Whole post
# ---------------------------------------------------------------------------

DOWN, UP, STOP = 1e-3, 11e-3, 21e-3


def write_step(folder, up_peak=0.9, down_peak=0.7, lsb=-0.016, end=1.0):
    """A run that settles at FINAL, steps to code 15 and back, and ends at end * FINAL."""
    write_run(folder, operating=FINAL)
    time = np.unique(np.concatenate((np.linspace(0, STOP, 21001),
                                     [DOWN - 1e-10, UP - 1e-10])))
    held = (time >= DOWN) & (time < UP)
    current = np.where(held, ringing(time, DOWN, FINAL * (1 + lsb), down_peak),
                       ringing(time, UP, FINAL * end, up_peak))
    current = np.where(time < DOWN, FINAL, current)
    pin = np.where(held, 0.0, VDD)
    pin[np.flatnonzero(held)[0] - 1] = VDD
    write_raw(folder / "step.raw", "Transient Analysis",
              {"time": time, "i(vmeas)": current, "v(tc4)": pin})
    return folder


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_trim_step_of_a_known_run(tmp_path):
    printed = figures(trim_step(write_step(tmp_path)))
    assert printed["trim_step_up_peak_pct"] == pytest.approx(90, rel=2e-3)
    assert printed["trim_step_down_peak_pct"] == pytest.approx(70, rel=2e-3)
    assert printed["trim_step_up_charge_fc"] == pytest.approx(0.9 * 2.7183 * 500, rel=2e-3)
    assert printed["trim_step_down_charge_fc"] == pytest.approx(
        0.7 * 2.7183 * 500 * 0.984, rel=2e-3)
    assert printed["trim_step_up_recovery_ms"] == pytest.approx(0.7517, rel=1e-3)
    assert printed["trim_step_final_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("up, down", [(0.9, 0.7), (0.7, 0.9)])
def test_trim_step_takes_the_worse_step(tmp_path, up, down):
    printed = figures(trim_step(write_step(tmp_path, up_peak=up, down_peak=down)))
    assert printed["trim_step_peak_pct"] == pytest.approx(90, rel=2e-3)
    assert printed["trim_step_charge_fc"] == pytest.approx(
        max(up, down * 0.984) * 2.7183 * 500, rel=2e-3)
    assert printed["trim_step_recovery_ms"] == pytest.approx(
        max(printed["trim_step_up_recovery_ms"], printed["trim_step_down_recovery_ms"]))


def test_trim_step_that_leaves_another_state_fails(tmp_path):
    with pytest.raises(SettleError, match="after the step back"):
        trim_step(write_step(tmp_path, end=1.01))


@pytest.mark.parametrize("name", ["step.raw", "settled.raw", "powerup.raw"])
def test_trim_step_with_a_missing_file_fails(tmp_path, name):
    folder = write_step(tmp_path)
    (folder / name).unlink()
    with pytest.raises(OSError):
        trim_step(folder)


def test_trim_step_with_a_truncated_file_fails(tmp_path):
    folder = write_step(tmp_path)
    text = (folder / "step.raw").read_text()
    (folder / "step.raw").write_text(text[: len(text) * 2 // 3])
    with pytest.raises(POST_ERRORS):
        trim_step(folder)
