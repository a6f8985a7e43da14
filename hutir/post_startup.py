# ---------------------------------------------------------------------------
# post_startup.py: start-up time, seed release and time constants
# ---------------------------------------------------------------------------

import numpy as np

from hutir.benchio import load, power_up_time_constants, real_trace
from hutir.measure import (MeasureError, end_drift, paired_vectors, settle_time,
                           strictly_increasing)
from hutir.settled import DRIFT_LIMIT, OUTPUT, SettleError, point_value, settled_output

# Power-up window of benches/settle.inc
POWER_UP_WINDOW = 400e-3
BAND            = 0.01


def last_fall(time, values, level):
    """Time at which values last fall through level, interpolated.

    The trace must end below level, so a seed that never lets go fails.
    """
    time, values = paired_vectors("time", time, "values", values)
    strictly_increasing("time", time)
    if values[-1] >= level:
        raise MeasureError(f"trace ends at {values[-1]:.4g}, not below {level:.4g}")

    falls = np.flatnonzero((values[:-1] >= level) & (values[1:] < level))
    if len(falls) == 0:
        raise MeasureError(f"trace never falls through {level:.4g}")
    index = falls[-1]
    share = (values[index] - level) / (values[index] - values[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def seed_level(seed, supply):
    """Half the seed's peak, which must reach a fifth of the supply.

    The injectors' gate follows the seed, so a peak below a fifth of the
    supply means that they never fired.
    """
    peak = float(np.max(seed))
    if not peak >= 0.2 * supply:
        raise MeasureError(f"seed peaks at {peak:.4g} V, below a fifth of the {supply:.4g} V supply")
    return peak / 2


# ---------------------------------------------------------------------------
# Power-up that has not settled
# ---------------------------------------------------------------------------

def band_bound(time, current, band=BAND):
    """Latest time after which no final value keeps current within +-band.

    Whatever the final value, the current leaves its band at or after this
    time, so it is a lower bound of the settling time to that band.
    """
    time, current = paired_vectors("time", time, "current", current)
    strictly_increasing("time", time)
    if not current[-1] > 0:
        raise MeasureError(f"current ends at {current[-1]:.4g}, not above zero")
    highest = np.maximum.accumulate(current[::-1])[::-1]
    lowest = np.minimum.accumulate(current[::-1])[::-1]
    fits = highest * (1 - band) <= lowest * (1 + band)
    first = int(np.argmax(fits))
    return float(time[first - 1]) if first > 0 else float(time[0])


def unsettled_power_up(folder):
    """Drift of a power-up that ran its whole window without settling, else None.

    A power-up that stopped early is a broken run and fails.
    """
    powerup = load(folder, "powerup", "Transient")
    time = real_trace(powerup, "time")
    current = real_trace(powerup, OUTPUT)
    drift = end_drift(time, current)
    if drift <= DRIFT_LIMIT:
        return None
    if not time[-1] >= POWER_UP_WINDOW - 10e-6:
        raise SettleError(f"power-up stops at {time[-1] * 1e3:.4g} ms, "
                          f"before its {POWER_UP_WINDOW * 1e3:g} ms window ends")
    return drift


def lower_bound(folder, drift):
    """Printed lines of a clean run whose power-up had not settled.

    The operating point and the confirming transient must still be whole.
    """
    point_value(load(folder, "settled", "Operating Point"), OUTPUT)
    real_trace(load(folder, "confirm", "Transient"), OUTPUT)
    powerup = load(folder, "powerup", "Transient")
    time = real_trace(powerup, "time")
    bound = band_bound(time, real_trace(powerup, OUTPUT))
    return [f"note: I_OUT had not settled at the end of the {time[-1] * 1e3:.4g} ms power-up "
            f"(its last fifth drifts by {drift:.3%}, limit {DRIFT_LIMIT:.1%}), so t99_ms "
            "is the window's length, a lower bound",
            f"note: no final value keeps I_OUT within 1 % after "
            f"{bound * 1e3:.4g} ms of the power-up",
            f"t99_ms = {time[-1] * 1e3:.4g}"]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def startup(folder):
    """Printed lines of the start-up bench from its run folder."""
    drift = unsettled_power_up(folder)
    if drift is not None:
        return lower_bound(folder, drift)

    final = settled_output(folder)
    constants = power_up_time_constants(folder, final)
    supply = point_value(load(folder, "settled", "Operating Point"), "v(vdd)")
    powerup = load(folder, "powerup", "Transient")
    time = real_trace(powerup, "time")
    # The supply ramp starts at t = 0, a little ahead of the trace's first point
    t99 = time[0] + settle_time(time, real_trace(powerup, "i(vmeas)"), final, 0.01,
                                start=time[0])
    # A flat top-level extraction names the start-up's inner nets xstart_NET
    seed_name = next((name for name in ("v(xdut.xstart.seed)", "v(xdut.xstart_seed)") if name in powerup.variables),
                     "v(xdut.xstart.seed)")
    seed = real_trace(powerup, seed_name)
    release = last_fall(time, seed, seed_level(seed, supply))
    return [f"tau_vy_ms = {constants['vy'] * 1e3:.4g}",
            f"tau_vw_ms = {constants['vw'] * 1e3:.4g}",
            f"tau_tail_ms = {constants['tail'] * 1e3:.4g}",
            f"seed_fall_ms = {release * 1e3:.4g}",
            f"t99_ms = {t99 * 1e3:.4g}"]
