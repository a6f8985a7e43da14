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

NUMBER      = r"([-+0-9.eE]+)"
CAPACITANCE = re.compile(rf"^junction (\S+): kit {NUMBER} fF netlist {NUMBER} fF own {NUMBER} fF$")
LEAKAGE     = re.compile(rf"^leakage (\S+): kit {NUMBER} fA own {NUMBER} fA$")


def readings(text, pattern=CAPACITANCE):
    """{junction: values} of one kind of reading, every junction once."""
    found = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        junction = match.group(1)
        if junction in found:
            raise ValueError(f"two readings of {junction}")
        values = tuple(float(value) for value in match.groups()[1:])
        if not all(value > 0 for value in values):
            raise ValueError(f"readings of {junction} must be positive, got {values}")
        found[junction] = values
    missing = [junction for junction in JUNCTIONS if junction not in found]
    if missing:
        raise ValueError(f"no reading of {', '.join(missing)}")
    return found


def report(text):
    """Printed lines: each junction's capacitance and leakage, the worst error
    of the netlist against the kit, and the worst of the own diodes."""
    lines, worst, own_worst = [], 0.0, 0.0
    leakage = readings(text, LEAKAGE)
    for junction, (kit, netlist, own) in readings(text).items():
        kit_leak, own_leak = leakage[junction]
        error = netlist / kit - 1
        own_errors = (own / kit - 1, own_leak / kit_leak - 1)
        lines.append(f"{junction}_kit_ff = {kit:.5g}")
        lines.append(f"{junction}_netlist_ff = {netlist:.5g}")
        lines.append(f"{junction}_own_ff = {own:.5g}")
        lines.append(f"{junction}_error_pct = {error * 100:.3g}")
        lines.append(f"{junction}_kit_leak_fa = {kit_leak:.5g}")
        lines.append(f"{junction}_own_leak_fa = {own_leak:.5g}")
        worst = max(worst, abs(error))
        own_worst = max([own_worst] + [abs(value) for value in own_errors])
    lines.append(f"wells_error_pct = {worst * 100:.3g}")
    lines.append(f"wells_own_error_pct = {own_worst * 100:.3g}")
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
