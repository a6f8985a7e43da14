# ---------------------------------------------------------------------------
# post_mismatch.py: settled I_OUT of one mismatch sample
# ---------------------------------------------------------------------------

import sys

from hutir.measure import MeasureError
from hutir.rawfile import RawFileError
from hutir.settled import SettleError, run_folder, settled_output


def main():
    try:
        current = settled_output(run_folder())
    except (SettleError, MeasureError, RawFileError, OSError, KeyError) as error:
        sys.exit(f"mismatch: {error}")
    print(f"iref_na = {current * 1e9:.6g}")


if __name__ == "__main__":
    main()
