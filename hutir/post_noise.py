# ---------------------------------------------------------------------------
# post_noise.py: output current noise density at 10 Hz and 1 kHz
# ---------------------------------------------------------------------------

import sys

import numpy as np

from hutir.benchio import POST_ERRORS, load, real_trace
from hutir.measure import MeasureError, paired_vectors, strictly_increasing
from hutir.settled import AC_MATCH, run_folder, settled_output

POINTS = {"noise_10hz_a_rthz": 10.0, "noise_1khz_a_rthz": 1e3}


def density_at(frequency, density, target):
    """Noise density at target, interpolated on log-log axes."""
    frequency, density = paired_vectors("frequency", frequency, "density", density)
    strictly_increasing("frequency", frequency)
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive")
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
