# ---------------------------------------------------------------------------
# post_trim_step.py: I_OUT excursion and recovery around a code step
# ---------------------------------------------------------------------------

import sys

import numpy as np

from hutir.benchio import POST_ERRORS, load, real_trace
from hutir.measure import MeasureError, paired_vectors, settle_time, strictly_increasing
from hutir.settled import (END_MATCH, SettleError, check_window, point_value, run_folder,
                           settled_output)

# The 1 ns code edges put spikes of a few attocoulombs on I_OUT (trim_step
# run, tt 27 C), which no next stage sees, so the peak is also given on 1 us
# means.
AVERAGE = 1e-6
BAND    = 0.01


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


def lobe_charge(time, current, final):
    """Charge of I - final over the lobe that holds the largest excursion."""
    time, current = paired_vectors("time", time, "current", current)
    excess = current - final
    peak = int(np.argmax(np.abs(excess)))
    sign = np.sign(excess[peak])
    if sign == 0:
        return 0.0
    same = np.sign(excess) == sign
    first = peak
    while first > 0 and same[first - 1]:
        first -= 1
    last = peak
    while last < len(excess) - 1 and same[last + 1]:
        last += 1
    lobe = slice(max(first - 1, 0), min(last + 2, len(excess)))
    # Points beside the lobe are clipped to zero so that the lobe ends at its crossings
    part = np.where(same[lobe], excess[lobe], 0.0)
    return float(np.sum(np.diff(time[lobe]) * (part[1:] + part[:-1]) / 2))


def step_response(time, current, step, end, final):
    """Peak in %, the charge of its lobe in C and the time back within 1 % of final."""
    time, current = paired_vectors("time", time, "current", current)
    strictly_increasing("time", time)
    inside = (time >= step) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the trace holds no points from {step:.4g} to {end:.4g} s")
    time, current = time[inside], current[inside]
    peak = float(np.abs(current / final - 1).max() * 100)
    charge = abs(lobe_charge(time, current, final))
    recovery = settle_time(time, current, final, BAND, start=time[0])
    return peak, charge, recovery


def level_before(time, current, step):
    """I_OUT a microsecond ahead of the step, clear of the code edge."""
    time, current = paired_vectors("time", time, "current", current)
    before = time < step - AVERAGE
    if not np.any(before):
        raise MeasureError("the trace starts at the code step")
    return float(current[before][-1])


def trim_step(folder):
    """Printed lines of the trim_step bench from its run folder."""
    final = settled_output(folder)
    supply = point_value(load(folder, "settled", "Operating Point"), "v(vdd)")
    step = load(folder, "step", "Transient")
    time = real_trace(step, "time")
    current = real_trace(step, "i(vmeas)")
    down, up = code_steps(time, real_trace(step, "v(tc4)"), supply)

    # Code 15 must settle before the step back, and code 16 must return to its level
    held = (time >= down) & (time < up - AVERAGE)
    check_window("code 15 before the step back", time[held], current[held], current[held][-1])
    back = time >= up
    check_window("after the step back to code 16", time[back], current[back], final)
    before = level_before(time, current, down)
    returned = current[-1] / before - 1
    if abs(returned) > END_MATCH:
        raise SettleError(f"I_OUT ends at {current[-1] * 1e9:.5g} nA after the step back, "
                          f"{returned:+.3%} from the {before * 1e9:.5g} nA before the step, "
                          f"limit {END_MATCH:.1%}")

    responses = {"down": step_response(time, current, down, time[held][-1], current[held][-1]),
                 "up": step_response(time, current, up, time[-1], final)}
    smooth = peak_excursion(time, running_mean(time, current, AVERAGE), final, down)
    lines = []
    for name, (peak, charge, recovery) in responses.items():
        lines += [f"trim_step_{name}_peak_pct = {peak:.4g}",
                  f"trim_step_{name}_charge_fc = {charge * 1e15:.4g}",
                  f"trim_step_{name}_recovery_ms = {recovery * 1e3:.4g}"]
    peaks, charges, recoveries = zip(*responses.values())
    lines += [f"trim_step_peak_pct = {max(peaks):.4g}",
              f"trim_step_peak_1us_pct = {smooth:.4g}",
              f"trim_step_charge_fc = {max(charges) * 1e15:.4g}",
              f"trim_step_recovery_ms = {max(recoveries) * 1e3:.4g}",
              f"trim_step_final_pct = {returned * 100:.3g}"]
    return lines


def main():
    try:
        lines = trim_step(run_folder())
    except POST_ERRORS as error:
        sys.exit(f"trim_step: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
