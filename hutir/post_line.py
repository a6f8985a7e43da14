# ---------------------------------------------------------------------------
# post_line.py: box-method line sensitivity and slope of vq
# ---------------------------------------------------------------------------

import numpy as np

from hutir.benchio import load
from hutir.measure import MeasureError, line_sensitivity_pct_per_v, paired_vectors
from hutir.rawfile import read_raw
from hutir.settled import (AC_MATCH, HIGHEST, LOWEST, OUTPUT, SettleError, point_value,
                           settled_output)

LOWEST_SUPPLY  = 1.62
HIGHEST_SUPPLY = 1.98
LEAST_POINTS   = 7
SUPPLY_SLACK   = 1e-3


def check_sweep(supplies, currents, settled_supply, settled_current):
    """A sweep over the whole supply range on the settled branch."""
    supplies, currents = paired_vectors("supplies", supplies, "currents", currents,
                                        LEAST_POINTS)
    if not np.all(np.diff(supplies) > 0):
        raise MeasureError("supply sweep is not increasing")
    if (abs(supplies[0] - LOWEST_SUPPLY) > SUPPLY_SLACK
            or abs(supplies[-1] - HIGHEST_SUPPLY) > SUPPLY_SLACK):
        raise MeasureError(f"sweep runs from {supplies[0]:.4g} to {supplies[-1]:.4g} V, "
                           f"not {LOWEST_SUPPLY} to {HIGHEST_SUPPLY} V")
    outside = (currents < LOWEST) | (currents > HIGHEST)
    if np.any(outside):
        supply = supplies[np.flatnonzero(outside)[0]]
        raise SettleError(f"I_OUT leaves {LOWEST * 1e9:g} to {HIGHEST * 1e9:g} nA "
                          f"at {supply:.4g} V")
    if not supplies[0] - SUPPLY_SLACK <= settled_supply <= supplies[-1] + SUPPLY_SLACK:
        raise MeasureError(f"settled supply {settled_supply:.4g} V lies outside the sweep")

    # A sweep that started on another branch misses the settled point
    swept = np.interp(settled_supply, supplies, currents)
    if abs(swept / settled_current - 1) > AC_MATCH:
        raise SettleError(f"sweep gives {swept * 1e9:.5g} nA at {settled_supply:.4g} V "
                          f"against the settled {settled_current * 1e9:.5g} nA")


def read_points(folder):
    """Supplies, I_OUT and vq of the operating points in line.raw, in supply order."""
    plots = read_raw(folder / "line.raw")
    points = sorted((point_value(plot, "v(vdd)"), point_value(plot, OUTPUT),
                     point_value(plot, "v(xdut.vq)")) for plot in plots)
    if not points:
        raise MeasureError("line.raw holds no operating point")
    supply, current, vq = (np.array(column) for column in zip(*points))
    return {"supply": supply, "current": current, "vq": vq}


def line(folder):
    """Printed lines of the line bench from its run folder."""
    current = settled_output(folder, match=AC_MATCH)
    supply = point_value(load(folder, "settled", "Operating Point"), "v(vdd)")
    sweep = read_points(folder)
    check_sweep(sweep["supply"], sweep["current"], supply, current)
    sensitivity = line_sensitivity_pct_per_v(sweep["supply"], sweep["current"])
    slope = np.polyfit(sweep["supply"], sweep["vq"], 1)[0]
    return [f"vq_slope_mv_per_v = {slope * 1e3:.4g}",
            f"ls_pct_per_v = {sensitivity:.4g}"]
