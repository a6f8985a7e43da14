# ---------------------------------------------------------------------------
# post_stability.py: phase margins from Tian's double injection
# ---------------------------------------------------------------------------

import numpy as np

from hutir.rawfile import read_plot
from hutir.settled import AC_MATCH, OUTPUT, SettleError, point_value, settled_output

# Split net and its series probe source
LOOPS = {"vy": "vpy", "vp": "vpp", "vq": "vpq", "vg": "vpg"}

# The rail's loop, vw through the followers into vq and back through the
# junctions and leakers on vq
RAIL_LOOP = "vq"

# Stands for the margin when no loop reaches unity gain
UNLIMITED = 180.0

# A loop whose peak gain lies within this ratio of unity gets its phase printed
NEAR_UNITY = 10 ** (6 / 20)


class StabilityError(ValueError):
    """Loop-gain data that no phase margin can be taken from."""


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def loop_gain(driver_voltage, load_voltage, probe_current):
    """Loop gain T by double injection, positive for negative feedback.

    The method is that of Tian et al., "Striving for small-signal stability",
    IEEE Circuits and Devices Magazine, 2001.

    driver_voltage and load_voltage are the split net's two sides under the
    voltage injection (series source from driver to load side),
    probe_current is ngspice's current through that source under the current
    injection (1 A into the driver side).
    """
    driver = np.asarray(driver_voltage, dtype=complex)
    load = np.asarray(load_voltage, dtype=complex)
    current = np.asarray(probe_current, dtype=complex)
    if not driver.shape == load.shape == current.shape:
        raise StabilityError("injection runs differ in length")
    if np.any(load == 0) or np.any(current == 0):
        raise StabilityError("an injection run holds a zero response")

    voltage_ratio = -driver / load
    current_ratio = -(1 + current) / current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_vectors(frequency, gain):
    """Frequency and loop gain as equal, finite vectors of 2 or more points."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 2 or gain.shape != frequency.shape:
        raise StabilityError("frequency and gain must be equal vectors of 2 or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise StabilityError("loop gain holds a value that is not finite")
    return frequency, gain


def phase_margin(frequency, gain):
    """(unity-gain frequency, margin in degrees) of the worst crossing.

    Returns None when |T| stays below 1 over the whole sweep.
    """
    frequency, gain = loop_vectors(frequency, gain)
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise StabilityError("frequency must be positive and increasing")

    magnitude = np.abs(gain)
    if np.all(magnitude < 1):
        return None
    if np.all(magnitude >= 1):
        raise StabilityError("|T| never falls below 1 in the sweep")
    if magnitude[-1] >= 1:
        raise StabilityError(f"|T| is {magnitude[-1]:.3g} at the top of the sweep")
    if gain[0].real < 0:
        raise StabilityError(f"T is {gain[0]:.3g} at the lowest frequency, so the loop is "
                             "positive feedback or the sweep starts above its first pole")

    # Unwrapped from the lowest frequency, where T is near the positive real axis
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude >= 1
    crossings = np.flatnonzero(above[:-1] != above[1:])

    worst = None
    for index in crossings:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        log_frequency = np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])
        margin = 180.0 + phase[index] + share * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[1]:
            worst = (float(np.exp(log_frequency)), float(margin))
    return worst


def peak(frequency, gain):
    """(frequency, |T|, phase in degrees within -180 to 180) where |T| peaks."""
    frequency, gain = loop_vectors(frequency, gain)
    index = int(np.argmax(np.abs(gain)))
    return float(frequency[index]), float(abs(gain[index])), float(np.degrees(np.angle(gain[index])))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def read_loop(folder, name, probe):
    voltage_run = read_plot(folder / f"loop_{name}_v.raw")
    current_run = read_plot(folder / f"loop_{name}_i.raw")
    frequency = voltage_run.scale.real
    if not np.array_equal(frequency, current_run.scale.real):
        raise StabilityError(f"loop {name}: the two injection runs have different frequencies")
    gain = loop_gain(voltage_run[f"v(xdut.{name})"], voltage_run[f"v(xdut.{name}_r)"],
                     current_run[f"i(v.xdut.{probe})"])
    return frequency, gain


def stability(folder):
    """Printed lines of the bench: per-loop results, then the least margin."""
    settled = settled_output(folder, match=AC_MATCH)
    current = point_value(read_plot(folder / "after_ac.raw"), OUTPUT)
    if abs(current / settled - 1) > AC_MATCH:
        raise SettleError(f"operating point after the AC runs gives {current * 1e9:.5g} nA "
                          f"against {settled * 1e9:.5g} nA")

    lines, margins, peaks = [], {}, {}
    for name, probe in LOOPS.items():
        frequency, gain = read_loop(folder, name, probe)
        crossing = phase_margin(frequency, gain)
        top_frequency, top_gain, top_phase = peak(frequency, gain)
        peaks[name] = top_gain
        lines.append(f"peak_gain_{name} = {top_gain:.4g}")
        if 1 / NEAR_UNITY <= top_gain <= NEAR_UNITY:
            lines += [f"peak_{name}_hz = {top_frequency:.4g}",
                      f"peak_phase_{name}_deg = {top_phase:.4g}"]
        if crossing is None:
            lines.append(f"note: loop {name} stays below unity gain, so its margin does not limit")
            continue
        margins[name] = crossing[1]
        lines += [f"ugf_{name}_hz = {crossing[0]:.4g}", f"pm_{name}_deg = {crossing[1]:.4g}"]

    if not margins:
        lines.append(f"note: no loop reaches unity gain, so {UNLIMITED:g} deg stands "
                     "for an unlimited margin")
    lines += [f"rail_peak_gain = {peaks[RAIL_LOOP]:.4g}",
              f"iout_settled_na = {settled * 1e9:.6g}",
              f"phase_margin_deg = {min(margins.values(), default=UNLIMITED):.4g}"]
    return lines
