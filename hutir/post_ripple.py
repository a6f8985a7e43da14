# ---------------------------------------------------------------------------
# post_ripple.py: supply ripple on I_OUT and on the inner nets
# ---------------------------------------------------------------------------

import numpy as np

from hutir.benchio import load
from hutir.measure import MeasureError
from hutir.settled import AC_MATCH, settled_output

BAND = (10.0, 10e3)

# Band edges are matched to the sweep's points with this relative slack
EDGE_SLACK = 1e-6

# Nets of the top level whose share of the ripple is reported
NETS = ("vp", "vg", "vx", "vy", "vw", "vq", "vb")


def worst_ripple(frequency, response, current):
    """(frequency, %/V) of the largest |dI_OUT/dV_DD| / I_OUT over BAND."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape:
        raise MeasureError("frequency and response must be equal vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("ripple sweep holds a value that is not finite")
    if not current > 0:
        raise MeasureError(f"settled current must be positive, is {current}")
    low, high = BAND
    if frequency.min() > low * (1 + EDGE_SLACK) or frequency.max() < high * (1 - EDGE_SLACK):
        raise MeasureError(f"sweep covers {frequency.min():.3g} to {frequency.max():.3g} Hz, "
                           f"not {low:g} to {high:g} Hz")
    inside = np.flatnonzero((frequency >= low * (1 - EDGE_SLACK))
                            & (frequency <= high * (1 + EDGE_SLACK)))
    peak = inside[np.argmax(np.abs(response[inside]))]
    return float(frequency[peak]), float(np.abs(response[peak]) / current * 100)


def transfer(frequency, supply, node, at):
    """|v(node) / v(vdd)| at the sweep point at, a frequency of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    supply = np.asarray(supply, dtype=complex)
    node = np.asarray(node, dtype=complex)
    if not frequency.shape == supply.shape == node.shape:
        raise MeasureError("frequency, supply and node must be equal vectors")
    index = np.flatnonzero(np.isclose(frequency, at, rtol=EDGE_SLACK, atol=0))
    if len(index) != 1:
        raise MeasureError(f"{at:.4g} Hz is not a point of the sweep")
    ratio = node[index[0]] / supply[index[0]]
    if not np.isfinite(ratio):
        raise MeasureError(f"transfer at {at:.4g} Hz is {ratio}")
    return float(abs(ratio))


def ripple(folder):
    """Printed lines of the ripple bench from its run folder."""
    current = settled_output(folder, match=AC_MATCH)
    sweep = load(folder, "ripple", "AC")
    frequency = sweep.scale.real
    peak, worst = worst_ripple(frequency, sweep["i(vmeas)"], current)
    lines = [f"ripple_peak_hz = {peak:.4g}"]
    for net in NETS:
        share = transfer(frequency, sweep["v(vdd)"], sweep[f"v(xdut.{net})"], peak)
        lines.append(f"ripple_{net}_mv_per_v = {share * 1e3:.4g}")
    lines.append(f"ripple_pct_per_v = {worst:.4g}")
    return lines
