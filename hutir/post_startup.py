# ---------------------------------------------------------------------------
# post_startup.py: start-up time, seed release and time constants
# ---------------------------------------------------------------------------

import numpy as np

from hutir.benchio import load, power_up_time_constants, real_trace
from hutir.measure import MeasureError, paired_vectors, settle_time, strictly_increasing
from hutir.settled import point_value, settled_output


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


def startup(folder):
    """Printed lines of the start-up bench from its run folder."""
    final = settled_output(folder)
    constants = power_up_time_constants(folder, final)
    supply = point_value(load(folder, "settled", "Operating Point"), "v(vdd)")
    powerup = load(folder, "powerup", "Transient")
    time = real_trace(powerup, "time")
    # The supply ramp starts at t = 0, a little ahead of the trace's first point
    t99 = time[0] + settle_time(time, real_trace(powerup, "i(vmeas)"), final, 0.01,
                                start=time[0])
    seed = real_trace(powerup, "v(xdut.xstart.seed)")
    release = last_fall(time, seed, seed_level(seed, supply))
    return [f"tau_vy_ms = {constants['vy'] * 1e3:.4g}",
            f"tau_vw_ms = {constants['vw'] * 1e3:.4g}",
            f"tau_tail_ms = {constants['tail'] * 1e3:.4g}",
            f"seed_fall_ms = {release * 1e3:.4g}",
            f"t99_ms = {t99 * 1e3:.4g}"]
