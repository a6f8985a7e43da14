# ---------------------------------------------------------------------------
# benchio.py: traces, time constants and windows for bench posts
# ---------------------------------------------------------------------------

import math

import numpy as np

from hutir.measure import MeasureError, settle_time
from hutir.rawfile import RawFileError, read_plot
from hutir.settled import SettleError

SHORTEST_WINDOW = 5e-3
WINDOW_TAUS     = 5
TAIL_BANDS      = (0.02, 0.005)

# A capacitive node falls tenfold over the top decade, within this ratio
CAPACITIVE_SPREAD = 1.25

# Errors that end a post with a message and a non-zero exit
POST_ERRORS = (SettleError, MeasureError, RawFileError, OSError, KeyError, ValueError)


# ---------------------------------------------------------------------------
# Raw data
# ---------------------------------------------------------------------------

def load(folder, name, kind):
    """The plot of folder/name.raw, which must be of the given analysis."""
    plot = read_plot(folder / f"{name}.raw")
    if not plot.name.lower().startswith(kind.lower()):
        raise SettleError(f"{name}.raw holds {plot.name!r}, expected {kind!r}")
    return plot


def real_trace(plot, name):
    """A real vector of a plot, checked for finite values."""
    values = np.asarray(plot[name])
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise SettleError(f"{name} in plot {plot.name!r} is complex")
        values = values.real
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise SettleError(f"{name} in plot {plot.name!r} holds a value that is not finite")
    return values


# ---------------------------------------------------------------------------
# Time constants
# ---------------------------------------------------------------------------

def node_time_constant(frequency, impedance):
    """R*C of a node from its driving-point impedance.

    R is |Z| at the lowest frequency and C comes from |Z| at the highest,
    where the node must look like a plain capacitor. For a subthreshold node
    this is C*n*U_T/I, with the loop's feedback included in R.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(impedance, dtype=complex))
    if frequency.ndim != 1 or len(frequency) < 3 or magnitude.shape != frequency.shape:
        raise MeasureError("frequency and impedance must be equal vectors of 3 or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasureError("impedance sweep holds a value that is not finite")
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequency must be positive and increasing")
    if np.any(magnitude <= 0):
        raise MeasureError("impedance is zero somewhere in the sweep")

    top = len(frequency) - 1
    decade = int(np.searchsorted(frequency, frequency[top] / 10))
    if decade >= top:
        raise MeasureError("the sweep does not span a decade")
    ratio = magnitude[decade] / magnitude[top]
    expected = frequency[top] / frequency[decade]
    if not expected / CAPACITIVE_SPREAD <= ratio <= expected * CAPACITIVE_SPREAD:
        raise MeasureError(f"|Z| falls {ratio:.3g} times over the top decade, "
                           f"so the node is not capacitive at {frequency[top]:.3g} Hz")

    capacitance = 1 / (2 * math.pi * frequency[top] * magnitude[top])
    return float(magnitude[0] * capacitance)


def tail_time_constant(time, current, final):
    """Slowest time constant seen in a power-up's approach to final.

    Taken from the last entries into the 2 % and 0.5 % bands, which an
    exponential tail passes ln(4) time constants apart.
    """
    wide, narrow = (settle_time(time, current, final, band, start=time[0]) for band in TAIL_BANDS)
    return max(narrow - wide, 0.0) / math.log(TAIL_BANDS[0] / TAIL_BANDS[1])


def check_window_length(label, time, time_constants):
    """A window of at least 5 ms plus five of the slowest time constants."""
    if not time_constants:
        raise SettleError(f"{label}: no time constant to size the window by")
    slowest = max(time_constants)
    needed = SHORTEST_WINDOW + WINDOW_TAUS * slowest
    window = float(time[-1] - time[0])
    if window < needed:
        raise SettleError(f"{label}: window is {window * 1e3:.3g} ms, needs "
                          f"{needed * 1e3:.3g} ms for a time constant of "
                          f"{slowest * 1e3:.3g} ms")
    return needed


# ---------------------------------------------------------------------------
# Power-up window
# ---------------------------------------------------------------------------

def power_up_time_constants(folder, final):
    """Time constants of vy, vw and the power-up's tail, with the window checked.

    Reads powerup.raw (I_OUT as i(vmeas)) and impedance_vy.raw and
    impedance_vw.raw (AC runs with 1 A into the node).
    """
    powerup = load(folder, "powerup", "Transient")
    time = real_trace(powerup, "time")
    constants = {}
    for node in ("vy", "vw"):
        sweep = load(folder, f"impedance_{node}", "AC")
        constants[node] = node_time_constant(sweep.scale, sweep[f"v(xdut.{node})"])
    constants["tail"] = tail_time_constant(time, real_trace(powerup, "i(vmeas)"), final)
    check_window_length("power-up", time, list(constants.values()))
    return constants
