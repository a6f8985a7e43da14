# ---------------------------------------------------------------------------
# post_mismatch.py: settled I_OUT and rail offset of one mismatch sample
# ---------------------------------------------------------------------------

import sys

from hutir.benchio import POST_ERRORS, load
from hutir.post_operating import rail_offset
from hutir.settled import run_folder, settled_output


def mismatch(folder):
    """Printed lines of one sample."""
    current = settled_output(folder)
    offset = rail_offset(load(folder, "settled", "Operating Point"))
    return [f"iref_na = {current * 1e9:.6g}", f"vq_vw_mv = {offset * 1e3:.5g}"]


def main():
    try:
        lines = mismatch(run_folder())
    except POST_ERRORS as error:
        sys.exit(f"mismatch: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
