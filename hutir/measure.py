# ---------------------------------------------------------------------------
# measure.py: box-method and start-up measurements
# ---------------------------------------------------------------------------

import math
from collections.abc import Mapping

import numpy as np


class MeasureError(ValueError):
    """Input that a measurement cannot be taken from."""


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _vector(name, values, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a list of numbers: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, has shape {array.shape}")
    if len(array) < minimum:
        raise MeasureError(f"{name} has {len(array)} points, needs {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def paired_vectors(x_name, x_values, y_name, y_values, minimum=2):
    """Two finite one-dimensional vectors of equal length, or MeasureError."""
    x = _vector(x_name, x_values, minimum)
    y = _vector(y_name, y_values, minimum)
    if len(x) != len(y):
        raise MeasureError(f"{x_name} has {len(x)} points and {y_name} {len(y)}")
    return x, y


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def strictly_increasing(name, time):
    """MeasureError unless every step of time is positive."""
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"{name} is not strictly increasing")


# ---------------------------------------------------------------------------
# Box method
# ---------------------------------------------------------------------------

def _box(sweep_name, sweep, currents):
    sweep, currents = paired_vectors(sweep_name, sweep, "currents", currents)
    if np.any(currents <= 0):
        raise MeasureError("currents must all be positive")
    span = sweep.max() - sweep.min()
    if span <= 0:
        raise MeasureError(f"{sweep_name} cover no range")
    return (currents.max() - currents.min()) / (currents.mean() * span)


def box_tc_ppm(temperatures, currents):
    """Box-method temperature coefficient in ppm/C."""
    return _box("temperatures", temperatures, currents) * 1e6


def line_sensitivity_pct_per_v(supplies, currents):
    """Box-method line sensitivity in %/V."""
    return _box("supplies", supplies, currents) * 100


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def settle_time(time, current, final, band=0.01, start=0.0):
    """Time from `start` until the current last enters final*(1 +- band).

    The crossing is interpolated linearly between samples, and 0 is returned
    when the trace is inside the band from `start` on.
    """
    time, current = paired_vectors("time", time, "current", current)
    strictly_increasing("time", time)
    final = _number("final", final)
    band = _number("band", band)
    start = _number("start", start)
    if final <= 0:
        raise MeasureError(f"final must be positive, is {final}")
    if not 0 < band < 1:
        raise MeasureError(f"band must lie between 0 and 1, is {band}")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start} lies outside the trace")
    if np.all(current == current[0]):
        raise MeasureError("current is flat, so no start-up was simulated")

    lower = final * (1 - band)
    upper = final * (1 + band)
    outside = ((current < lower) | (current > upper)) & (time >= start)
    if outside[-1]:
        raise MeasureError(f"current ends at {current[-1]:.6g}, outside "
                           f"{lower:.6g} to {upper:.6g}")
    if not np.any(outside):
        return 0.0

    last = np.flatnonzero(outside)[-1]
    edge = upper if current[last] > upper else lower
    step = (edge - current[last]) / (current[last + 1] - current[last])
    crossing = time[last] + step * (time[last + 1] - time[last])
    return float(crossing - start)


def end_drift(time, current, fraction=0.2):
    """(max - min) / mean of the current over the last `fraction` of the window."""
    time, current = paired_vectors("time", time, "current", current)
    strictly_increasing("time", time)
    fraction = _number("fraction", fraction)
    if not 0 < fraction <= 1:
        raise MeasureError(f"fraction must lie in (0, 1], is {fraction}")

    tail = current[time >= time[-1] - fraction * (time[-1] - time[0])]
    if len(tail) < 2:
        raise MeasureError(f"the last {fraction:g} of the window holds "
                           f"{len(tail)} points, needs 2")
    if np.any(tail <= 0):
        raise MeasureError("current at the end of the window is not positive")
    return float((tail.max() - tail.min()) / tail.mean())


# ---------------------------------------------------------------------------
# Selection
# ---------------------------------------------------------------------------

TRIM_DEFAULT = 16


def pick_trim_code(codes, current_cold, current_hot, lowest=2.5e-9, highest=10e-9):
    """Code with the least |I_hot - I_cold| among points inside [lowest, highest].

    Ties go to the code nearest the default code, then to the lower code.
    """
    cold = _vector("current_cold", current_cold, 1)
    hot = _vector("current_hot", current_hot, 1)
    lowest = _number("lowest", lowest)
    highest = _number("highest", highest)
    try:
        whole = [int(code) for code in codes]
    except (TypeError, ValueError):
        raise MeasureError(f"codes are not integers: {codes!r}") from None
    if any(number != code for number, code in zip(whole, codes)):
        raise MeasureError(f"codes are not integers: {codes!r}")
    codes = whole
    if not len(codes) == len(cold) == len(hot):
        raise MeasureError(f"{len(codes)} codes, {len(cold)} cold and "
                           f"{len(hot)} hot currents")
    if len(set(codes)) != len(codes):
        raise MeasureError("codes repeat")
    if not 0 < lowest < highest:
        raise MeasureError(f"current range {lowest} to {highest} is empty")

    candidates = [
        (abs(hot[index] - cold[index]), abs(code - TRIM_DEFAULT), code)
        for index, code in enumerate(codes)
        if lowest <= cold[index] <= highest and lowest <= hot[index] <= highest
    ]
    if not candidates:
        raise MeasureError(f"no code keeps both currents within "
                           f"{lowest:g} to {highest:g} A")
    return min(candidates)[2]


def step_about(values, code):
    """Change of a figure for one code step about code.

    values maps codes to the figure. The step is the central difference over
    code - 1 and code + 1, or the one-sided difference to the one that exists.
    """
    if not isinstance(values, Mapping):
        raise MeasureError("values must be a mapping from code to figure")
    figures = {}
    for other, value in values.items():
        if isinstance(other, bool) or not isinstance(other, (int, np.integer)):
            raise MeasureError(f"code {other!r} is not an integer")
        figures[int(other)] = _number(f"figure of code {other}", value)
    if code not in figures:
        raise MeasureError(f"no figure for code {code}")
    low = code - 1 if code - 1 in figures else code
    high = code + 1 if code + 1 in figures else code
    if low == high:
        raise MeasureError(f"neither code {code - 1} nor {code + 1} has a figure")
    return (figures[high] - figures[low]) / (high - low)


def worst(figures, key=None):
    """(label, value) whose key(value) is largest, from a mapping label -> value.

    Pass key=operator.neg where a low figure is the bad one. Ties go to the
    first label in sorted order, so the input order never matters.
    """
    if not isinstance(figures, Mapping):
        raise MeasureError("figures must be a mapping from label to value")
    if not figures:
        raise MeasureError("no figures to pick from")
    score = key or (lambda value: value)

    ranked = []
    for label, value in figures.items():
        value = _number(f"figure {label!r}", value)
        ranked.append((-_number(f"key of {label!r}", score(value)), str(label), label, value))
    ranked.sort(key=lambda entry: entry[:2])
    return ranked[0][2], ranked[0][3]
