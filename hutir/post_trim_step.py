# ---------------------------------------------------------------------------
# post_trim_step.py: I_OUT excursion and recovery around a code step
# ---------------------------------------------------------------------------

import sys

import numpy as np

from hutir.benchio import POST_ERRORS, load, real_trace
from hutir.measure import MeasureError, settle_time
from hutir.settled import check_window, point_value, run_folder, settled_output

# The 1 ns code edges put spikes of a few attocoulombs on I_OUT (trim_step
# run, tt 27 C), which no next stage sees, so the peak is also given on 1 us
# means.
AVERAGE = 1e-6


def code_steps(time, pin, supply):
    """(down, up): first fall and last rise of a code pin through supply/2."""
    time = np.asarray(time, dtype=float)
    pin = np.asarray(pin, dtype=float)
    if time.ndim != 1 or len(time) < 2 or pin.shape != time.shape:
        raise MeasureError("time and pin must be equal vectors of 2 or more points")
    high = pin >= supply / 2
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    rises = np.flatnonzero(~high[:-1] & high[1:])
    if len(falls) == 0 or len(rises) == 0:
        raise MeasureError("the code pin does not step down and back up")
    down, up = time[falls[0] + 1], time[rises[-1] + 1]
    if not down < up:
        raise MeasureError(f"the code pin rises at {up:.4g} s, before it falls at {down:.4g} s")
    if not high[0] or not high[-1]:
        raise MeasureError("the code pin must start and end high")
    return float(down), float(up)


def running_mean(time, values, width):
    """Mean of values over the width before each time point (shorter at the start)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not width > 0:
        raise MeasureError(f"averaging width must be positive, is {width}")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    start = np.maximum(time - width, time[0])
    span = time - start
    mean = values.copy()
    later = span > 0
    mean[later] = (charge[later] - np.interp(start[later], time, charge)) / span[later]
    return mean


def peak_excursion(time, current, final, down):
    """Largest |I / final - 1| in % from the code step on."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    after = time >= down
    if not np.any(after):
        raise MeasureError("the trace ends before the code step")
    return float(np.abs(current[after] / final - 1).max() * 100)


def main():
    try:
        folder = run_folder()
        final = settled_output(folder)
        supply = point_value(load(folder, "settled", "Operating Point"), "v(vdd)")
        step = load(folder, "step", "Transient")
        time = real_trace(step, "time")
        current = real_trace(step, "i(vmeas)")
        down, up = code_steps(time, real_trace(step, "v(tc4)"), supply)
        back = time >= up
        check_window("after the step back to code 16", time[back], current[back], final)
        peak = peak_excursion(time, current, final, down)
        smooth = peak_excursion(time, running_mean(time, current, AVERAGE), final, down)
        recovery = settle_time(time, current, final, 0.01, start=up)
    except POST_ERRORS as error:
        sys.exit(f"trim_step: {error}")
    print(f"trim_step_peak_pct = {peak:.4g}")
    print(f"trim_step_peak_1us_pct = {smooth:.4g}")
    print(f"trim_step_recovery_ms = {recovery * 1e3:.4g}")


if __name__ == "__main__":
    main()
