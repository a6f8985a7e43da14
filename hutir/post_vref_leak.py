# ---------------------------------------------------------------------------
# post_vref_leak.py: trim code sweep of the vref_leak bench
# ---------------------------------------------------------------------------

import re
import sys

from hutir.settled import run_folder

CODES = 32
LINE  = re.compile(r"^code (\d+): V_X (\S+) mV$")


def code_sweep(text):
    """V_X in mV by code, from the bench's log; every code must be there."""
    sweep = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            sweep[int(match.group(1))] = float(match.group(2))
    missing = sorted(set(range(CODES)) - set(sweep))
    if missing:
        raise ValueError(f"code sweep lacks codes {missing}")
    return [sweep[code] for code in range(CODES)]


def main():
    sweep = code_sweep((run_folder() / "run.log").read_text())
    steps = [high - low for low, high in zip(sweep, sweep[1:])]
    print(f"trim_steps_down_70 = {sum(step <= 0 for step in steps)}")
    print(f"trim_lsb_min_mv_70 = {min(steps):.4g}")
    print(f"trim_lsb_max_mv_70 = {max(steps):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
