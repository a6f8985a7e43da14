# ---------------------------------------------------------------------------
# post_ripple.py: output-current change per volt of supply ripple
# ---------------------------------------------------------------------------

import sys

import numpy as np

from hutir.benchio import POST_ERRORS, load
from hutir.measure import MeasureError
from hutir.settled import AC_MATCH, run_folder, settled_output

BAND = (10.0, 10e3)

# Band edges are matched to the sweep's points with this relative slack
EDGE_SLACK = 1e-6


def worst_ripple(frequency, response, current):
    """Largest |dI_OUT/dV_DD| / I_OUT in %/V over BAND."""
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
    inside = (frequency >= low * (1 - EDGE_SLACK)) & (frequency <= high * (1 + EDGE_SLACK))
    return float(np.abs(response[inside]).max() / current * 100)


def main():
    try:
        folder = run_folder()
        current = settled_output(folder, match=AC_MATCH)
        sweep = load(folder, "ripple", "AC")
        ripple = worst_ripple(sweep.scale, sweep["i(vmeas)"], current)
    except POST_ERRORS as error:
        sys.exit(f"ripple: {error}")
    print(f"ripple_pct_per_v = {ripple:.4g}")


if __name__ == "__main__":
    main()
