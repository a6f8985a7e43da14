# ---------------------------------------------------------------------------
# post_wells.py: own junction models against the kit's diodes
# ---------------------------------------------------------------------------

import re
import sys

from hutir.settled import run_folder

BIASES       = ("0", "0.2", "0.5")
TEMPERATURES = ("27", "70")
JUNCTIONS    = ("pw2dn", "ps2dn")

# The two models differ only in rs, so anything beyond round-off is a typing
# slip in the project's copy of the kit's parameters
AGREEMENT = 0.01

NUMBER      = r"([-+0-9.eE]+)"
CAPACITANCE = re.compile(rf"^capacitance at (\S+) V: pw2dn kit {NUMBER} fF own {NUMBER} fF, "
                         rf"ps2dn kit {NUMBER} fF own {NUMBER} fF$")
LEAKAGE     = re.compile(rf"^leakage at (\S+) C: pw2dn kit {NUMBER} fA own {NUMBER} fA, "
                         rf"ps2dn kit {NUMBER} fA own {NUMBER} fA$")


def readings(text, pattern, keys):
    """{key: ((kit, own) of pw2dn, (kit, own) of ps2dn)}, every key once."""
    found = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        key = match.group(1)
        if key in found:
            raise ValueError(f"two readings at {key}")
        values = [float(value) for value in match.groups()[1:]]
        found[key] = ((values[0], values[1]), (values[2], values[3]))
    missing = [key for key in keys if key not in found]
    if missing:
        raise ValueError(f"no reading at {', '.join(missing)}")
    return found


def ratio(kit, own):
    """own / kit of two positive readings."""
    if not kit > 0 or not own > 0:
        raise ValueError(f"readings must be positive, got kit {kit:g} and own {own:g}")
    return own / kit


def report(text):
    """Printed lines: each reading of the kit, and the worst ratio of own to kit."""
    lines, worst = [], 0.0
    tables = (("cap", "ff", BIASES, readings(text, CAPACITANCE, BIASES)),
              ("leak", "fa", TEMPERATURES, readings(text, LEAKAGE, TEMPERATURES)))
    for kind, unit, keys, table in tables:
        for key in keys:
            for junction, (kit, own) in zip(JUNCTIONS, table[key]):
                label = key.replace(".", "p")
                lines.append(f"{junction}_{kind}_{label}_kit_{unit} = {kit:.5g}")
                worst = max(worst, abs(ratio(kit, own) - 1))
    lines.append(f"wells_error_pct = {worst * 100:.3g}")
    if worst > AGREEMENT:
        raise ValueError(f"own junction models differ from the kit's by {worst:.2%}, "
                         f"limit {AGREEMENT:.0%}")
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
