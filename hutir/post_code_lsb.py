# ---------------------------------------------------------------------------
# post_code_lsb.py: change of the settled I_OUT for one code step
# ---------------------------------------------------------------------------

import sys

from hutir.benchio import POST_ERRORS
from hutir.rawfile import read_raw
from hutir.settled import (SettleError, check_operating_point, injector_currents, point_value,
                           run_folder, settled_output)

OUTPUT = "i(vmeas)"
CODES  = (16, 15)


def code_step(currents):
    """Change of I_OUT from the first code to the second, in %."""
    first, second = currents
    if not first > 0 or not second > 0:
        raise SettleError(f"I_OUT must be positive at both codes, got {first:.4g} and {second:.4g} A")
    return (second / first - 1) * 100


def code_lsb(folder):
    """Printed lines of the code_lsb bench from its run folder."""
    settled = settled_output(folder)
    plots = read_raw(folder / "codes.raw")
    if len(plots) != len(CODES):
        raise SettleError(f"codes.raw holds {len(plots)} operating points, expected {len(CODES)}")
    currents = []
    for code, plot in zip(CODES, plots):
        current = point_value(plot, OUTPUT)
        check_operating_point(f"operating point at code {code}", current, injector_currents(plot))
        currents.append(current)
    if abs(currents[0] / settled - 1) > 0.01:
        raise SettleError(f"code 16 gives {currents[0] * 1e9:.5g} nA against the settled "
                          f"{settled * 1e9:.5g} nA")
    step = code_step(currents)
    return [f"iout_code16_na = {currents[0] * 1e9:.5g}",
            f"iout_code15_na = {currents[1] * 1e9:.5g}",
            f"code_step_signed_pct = {step:.4g}",
            f"code_step_pct = {abs(step):.4g}"]


def main():
    try:
        lines = code_lsb(run_folder())
    except POST_ERRORS as error:
        sys.exit(f"code_lsb: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
