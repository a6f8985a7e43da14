# ---------------------------------------------------------------------------
# post_noise.py: output current noise density at 10 Hz and 1 kHz
# ---------------------------------------------------------------------------

import sys

import numpy as np

from hutir.benchio import POST_ERRORS, load, real_trace
from hutir.measure import MeasureError
from hutir.settled import AC_MATCH, run_folder, settled_output

POINTS = {"noise_10hz_a_rthz": 10.0, "noise_1khz_a_rthz": 1e3}


def density_at(frequency, density, target):
    """Noise density at target, interpolated on log-log axes."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or density.shape != frequency.shape:
        raise MeasureError("frequency and density must be equal vectors of 2 or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("noise sweep holds a value that is not finite")
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequency must be positive and increasing")
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive everywhere")
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep, "
                           f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(density))))


def main():
    try:
        folder = run_folder()
        settled_output(folder, match=AC_MATCH)
        sweep = load(folder, "noise", "Noise Spectral Density")
        frequency = real_trace(sweep, "frequency")
        density = real_trace(sweep, "onoise_spectrum")
        values = {name: density_at(frequency, density, target)
                  for name, target in POINTS.items()}
    except POST_ERRORS as error:
        sys.exit(f"noise: {error}")
    print("note: output current noise is an estimate from .noise")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
