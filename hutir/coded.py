# ---------------------------------------------------------------------------
# coded.py: settled benches at the corner's own trimmed code
# ---------------------------------------------------------------------------

import argparse
import re
import sys

from hutir import post_line, post_ripple, post_stability, post_startup
from hutir.benchio import POST_ERRORS
from hutir.post_stability import StabilityError
from hutir.rawfile import read_raw
from hutir.trim import (CODES, DEFAULT_CODE, FAILURE, ROOT, SEARCH_TEMPERATURES, SETTLE, TOP,
                        TRIM_SUPPLY, TrimError, bits, drawn_top, flat_names, top_given, run_ngspice, signoff_files,
                        trimmed_code)

REPORTS = {
    "startup":   post_startup.startup,
    "line":      post_line.line,
    "ripple":    post_ripple.ripple,
    "stability": post_stability.stability,
}

# Code pin of a deck: a 10 kOhm resistor from tc<bit> to vdd or to ground
PIN     = re.compile(r"^(rtc([0-4])\s+tc\2\s+)(vdd|0)(\s+10k[ \t]*)$", re.MULTILINE)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)[ \t]*$", re.MULTILINE | re.IGNORECASE)


class CodedError(RuntimeError):
    """A bench deck that cannot be set to a code."""


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def coded_deck(text, header, netlist, code, top_given=False, top_drawn=False):
    """The bench deck on signoff's header and cells, with its code pins at code.

    The deck's own includes are made absolute, because the run folder is not
    the project's root. With top_given, where signoff's netlist holds a top
    level, the deck's own include of the schematic top level is left out, and
    with top_drawn, where that top level is the flat extraction, the leaves'
    inner nets take their flat names.
    """
    levels = dict(zip((4, 3, 2, 1, 0), bits(code)))
    pins = PIN.findall(text)
    if sorted(int(pin[1]) for pin in pins) != sorted(levels):
        raise CodedError(f"deck drives code pins {[int(pin[1]) for pin in pins]}, "
                         "expected each of tc4 to tc0 once")
    text = PIN.sub(lambda match: match.group(1) + ("vdd" if levels[int(match.group(2))] else "0")
                   + match.group(4), text)

    # The flat top level names a leaf's inner net xdut.xstart_seed, where the
    # deck's probe copy of the top level keeps xdut.xstart.seed
    flat = top_drawn and re.search(r"^xdut\s.*\shutir\s*$", text, re.MULTILINE)

    def absolute(match):
        path = ROOT / match.group(2)
        if top_given and path == TOP:
            return "* " + match.group(0)
        if flat and path == SETTLE:
            return flat_names(SETTLE.read_text())
        if not path.is_file():
            raise CodedError(f"deck includes {match.group(2)}, which does not exist")
        return match.group(1) + str(path)

    title, _, body = text.partition("\n")
    body = INCLUDE.sub(absolute, flat_names(body) if flat else body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


# ---------------------------------------------------------------------------
# Code of the start-up bench
# ---------------------------------------------------------------------------

def unsettled_searches(folder):
    """(temperature, drift) of each clean search whose power-up did not settle.

    A search is clean when its log holds no error and it wrote every code's
    operating point.
    """
    found = []
    for temperature in SEARCH_TEMPERATURES:
        search = folder / f"search_{temperature}c"
        log = search / "run.log"
        if not log.is_file() or FAILURE.search(log.read_text(errors="replace")):
            continue
        try:
            if len(read_raw(search / "search.raw")) != len(CODES):
                continue
            drift = post_startup.unsettled_power_up(search)
        except POST_ERRORS:
            continue
        if drift is not None:
            found.append((temperature, drift))
    return found


def startup_code(folder, header, netlist):
    """Code and notes of the start-up bench.

    A trim search whose power-up has not settled leaves no trimmed code, and
    the part then starts at the untrimmed code 16, which the bench runs at
    so that the slow start still gives a figure. Any other failure of the
    search fails the bench.
    """
    try:
        result = trimmed_code(folder, header, netlist, TRIM_SUPPLY)
    except TrimError:
        unsettled = unsettled_searches(folder)
        if not unsettled:
            raise
        return DEFAULT_CODE, [
            f"note: the trim search's power-up at {temperature} C had not settled "
            f"(its last fifth drifts by {drift:.3%}), so the start-up runs at the "
            f"untrimmed code {DEFAULT_CODE}"
            for temperature, drift in unsettled]
    return result.code, result.notes()


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def coded(bench, wells=False):
    """Printed lines of a bench run at the code that the two-point trim picks."""
    if bench not in REPORTS:
        raise CodedError(f"no bench {bench!r}, expected one of {', '.join(REPORTS)}")
    folder, header, netlist = signoff_files(wells)
    if bench == "startup":
        code, notes = startup_code(folder, header, netlist)
    else:
        result = trimmed_code(folder, header, netlist, TRIM_SUPPLY)
        code, notes = result.code, result.notes()
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    run_ngspice(folder, coded_deck(deck, header, netlist, code, top_given(netlist), drawn_top(netlist)))
    return notes + REPORTS[bench](folder) + [f"code = {code}"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=REPORTS)
    parser.add_argument("--wells", action="store_true", help="with the deep n-well junctions as diodes")
    args = parser.parse_args()
    try:
        lines = coded(args.bench, args.wells)
    except (CodedError, TrimError, StabilityError, *POST_ERRORS) as error:
        sys.exit(f"{args.bench}: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
