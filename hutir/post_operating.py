# ---------------------------------------------------------------------------
# post_operating.py: settled I_OUT and supply power
# ---------------------------------------------------------------------------

import sys

from hutir.benchio import POST_ERRORS, load, power_up_time_constants
from hutir.settled import SettleError, point_value, run_folder, settled_output


def main():
    try:
        folder = run_folder()
        current = settled_output(folder)
        power_up_time_constants(folder, current)
        settled = load(folder, "settled", "Operating Point")
        supply = point_value(settled, "v(vdd)")
        drawn = -point_value(settled, "i(vdd)")
        if drawn <= current:
            raise SettleError(f"supply current {drawn * 1e9:.4g} nA does not cover "
                              f"I_OUT of {current * 1e9:.4g} nA")
    except POST_ERRORS as error:
        sys.exit(f"operating: {error}")
    print(f"iout_na = {current * 1e9:.6g}")
    print(f"power_nw = {supply * drawn * 1e9:.6g}")


if __name__ == "__main__":
    main()
