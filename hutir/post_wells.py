# ---------------------------------------------------------------------------
# post_wells.py: simulated junctions against the kit's diodes
# ---------------------------------------------------------------------------

import re
import sys

from hutir.settled import run_folder

JUNCTIONS = ("vw", "vy", "dnwell")

# The netlist's capacitors follow the kit's diodes at tt and 27 C only, so
# this is met there and measures the corner's departure elsewhere
AGREEMENT = 0.01

NUMBER  = r"([-+0-9.eE]+)"
READING = re.compile(rf"^junction (\S+): kit {NUMBER} fF netlist {NUMBER} fF$")


def readings(text):
    """{junction: (kit, netlist)} in fF, every junction once."""
    found = {}
    for line in text.splitlines():
        match = READING.match(line.strip())
        if not match:
            continue
        junction = match.group(1)
        if junction in found:
            raise ValueError(f"two readings of {junction}")
        kit, netlist = float(match.group(2)), float(match.group(3))
        if not kit > 0 or not netlist > 0:
            raise ValueError(f"readings of {junction} must be positive, got kit {kit:g} and netlist {netlist:g}")
        found[junction] = (kit, netlist)
    missing = [junction for junction in JUNCTIONS if junction not in found]
    if missing:
        raise ValueError(f"no reading of {', '.join(missing)}")
    return found


def report(text):
    """Printed lines: each junction of the kit and of the netlist, and the worst
    error of the netlist against the kit."""
    lines, worst = [], 0.0
    for junction, (kit, netlist) in readings(text).items():
        error = netlist / kit - 1
        lines.append(f"{junction}_kit_ff = {kit:.5g}")
        lines.append(f"{junction}_netlist_ff = {netlist:.5g}")
        lines.append(f"{junction}_error_pct = {error * 100:.3g}")
        worst = max(worst, abs(error))
    lines.append(f"wells_error_pct = {worst * 100:.3g}")
    return lines


def main():
    try:
        lines = report((run_folder() / "run.log").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"wells: {error}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
