# ---------------------------------------------------------------------------
# trim.py: TC trim search and trimmed temperature sweep
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from hutir.measure import MeasureError, box_tc_ppm, pick_trim_code, step_about
from hutir.rawfile import RawFileError, read_plot, read_raw
from hutir.settled import (END_MATCH, HIGHEST, LOWEST, OUTPUT, SettleError,
                           check_operating_point, flat_top, injector_currents, injectors,
                           point_value, run_folder, settled_output, subckt_devices)
from hutir.wells import WellsError, write_netlist

ROOT   = Path(__file__).resolve().parent.parent
TOP    = ROOT / "spice" / "hutir.spice"
FLAT_NAME  = re.compile(r"\bxdut\.(x\w+)\.", re.IGNORECASE)
SETTLE = ROOT / "benches" / "settle.inc"

SEARCH_TEMPERATURES = (0, 70)
REPORT_TEMPERATURE  = 27
SWEEP_TEMPERATURES  = np.arange(0, 71, 5)
CODES               = range(32)
DEFAULT_CODE        = 16
REPORTED_CODES      = (0, 16, 31)

# The part is trimmed at 1.8 V, as the trim bench's rows state
TRIM_SUPPLY = 1.8

# Start-up file of every run, with the settings of signoff's own deck runs.
# Without it, ngspice spreads one run over several threads.
SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

# Lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*error\b|aborted|timestep too small|singular matrix",
                     re.IGNORECASE | re.MULTILINE)


class TrimError(RuntimeError):
    """A trim run that failed or left nothing to judge."""


class Trim(NamedTuple):
    code:     int
    cold:     np.ndarray
    hot:      np.ndarray
    rejected: dict

    def notes(self):
        """Printed note lines, one for each code that the search rejected."""
        return [f"note: code {other} rejected, {reason}" for other, reason in self.rejected.items()]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def bits(code):
    """Code pins tc4..tc0 of a code."""
    if code not in CODES:
        raise TrimError(f"code {code} is outside 0 to {len(CODES) - 1}")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def circuit(header, netlist, temperature, code, supply):
    """The IP with its supply, code drivers and next stage, settled at code."""
    pins = "\n".join(
        f"vtc{bit} code{bit} 0 dc {{{value}*trim_vdd}} "
        f"pwl(0 {{powered*{value}*trim_vdd}} {{tramp}} {{{value}*trim_vdd}})\n"
        f"rtc{bit} tc{bit} code{bit} 10k"
        for bit, value in zip((4, 3, 2, 1, 0), bits(code)))
    return f"""\
* HUTIR trim run at {temperature} C
.include {header}
.include {netlist}
{top_level(netlist)}
.temp {temperature}
.param trim_vdd = {supply:g}

vdd   vdd  0  pwl(0 {{powered*trim_vdd}} {{tramp}} {{trim_vdd}})
xdut  vdd  0  iout tc4 tc3 tc2 tc1 tc0 hutir
{pins}

vmeas  iout  load  0
xload  load  load  0  0  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload  load  0     100f

{settle_block(netlist)}
"""


def top_given(netlist):
    """Whether signoff's netlist holds a top level, drawn or schematic."""
    return subckt_devices(Path(netlist).read_text(), "hutir") is not None


def drawn_top(netlist):
    """Whether signoff's netlist holds the drawn top level's flat extraction."""
    return flat_top(Path(netlist).read_text())


def top_level(netlist):
    """The include of the schematic top level, or nothing where signoff's
    netlist already holds a top level, drawn or schematic."""
    return "" if top_given(netlist) else f".include {TOP}"


def flat_names(text):
    """Nets inside the leaves as the top level's flat extraction names them,
    xdut.xstart_seed for xdut.xstart.seed."""
    return FLAT_NAME.sub(r"xdut.\1_", text)


def settle_block(netlist):
    """The shared settle block, with flat names under a drawn top level."""
    return flat_names(SETTLE.read_text()) if drawn_top(netlist) else f".include {SETTLE}"


def set_code(code, supply):
    """Control lines that drive the code pins' DC value, as operating points use."""
    return "\n".join(f"alter @vtc{bit}[dc] = {value * supply:g}"
                     for bit, value in zip((4, 3, 2, 1, 0), bits(code)))


def search_deck(header, netlist, temperature, supply):
    """Settled at the default code, then an operating point for every code.

    The injector check reads each point's device currents. The save list of
    the confirming transient dropped them, and only a reset brings back those
    that savecurrents adds.
    """
    steps = "\n".join(f"{set_code(code, supply)}\nop\nwrite search.raw" for code in CODES)
    return f"""\
{circuit(header, netlist, temperature, DEFAULT_CODE, supply)}
.control
delete all
reset
save all
set appendwrite
{steps}
unset appendwrite
.endc
.end
"""


def temperature_points(name):
    """Control lines of an operating point at every sweep temperature, into name.raw.

    Operating points from the settled nodesets stand in for a dc temp sweep,
    because a dc sweep ignores the nodesets: with the deep n-well's
    junctions in, its first point landed on a state of 73 nA at tt and 0 C.
    """
    points = "\n".join(f"set temp = {celsius}\nop\nwrite {name}.raw\nset appendwrite"
                       for celsius in SWEEP_TEMPERATURES)
    return f"{points}\nunset appendwrite\nset temp = {REPORT_TEMPERATURE}"


def trimmed_deck(header, netlist, code, supply, neighbours=()):
    """Settled at the trimmed code and 27 C, then sweeps of it and the reported codes.

    The neighbouring codes get an operating point at 27 C each.
    """
    reported = "\n".join(
        f"{set_code(other, supply)}\nop\nwrite report_{other}.raw\n"
        f"{temperature_points(f'sweep_{other}')}"
        for other in REPORTED_CODES)
    near = "\n".join(f"{set_code(other, supply)}\nop\nwrite near_{other}.raw"
                     for other in neighbours)
    return f"""\
{circuit(header, netlist, REPORT_TEMPERATURE, code, supply)}
.control
{temperature_points("sweep")}
{reported}
{near}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_ngspice(folder, text):
    """Run a deck in its own folder, failing on any ngspice error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise TrimError(f"ngspice exited with {result.returncode} in {folder}")
    failure = FAILURE.search(output)
    if failure:
        line = output[output.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0]
        raise TrimError(f"ngspice in {folder}: {line.strip()}")


def sweep_currents(path):
    """Temperatures and I_OUT of the operating points of a temperature sweep."""
    plots = read_raw(path)
    if len(plots) != len(SWEEP_TEMPERATURES):
        raise TrimError(f"{path.name} covers {len(plots)} temperatures, "
                        f"expected {len(SWEEP_TEMPERATURES)}")
    return SWEEP_TEMPERATURES, np.array([point_value(plot, OUTPUT) for plot in plots])


def search(folder, header, netlist, temperature, supply):
    """I_OUT of every code at one temperature, and whether each is a settled point."""
    run_ngspice(folder, search_deck(header, netlist, temperature, supply))
    try:
        settled = settled_output(folder)
    except SettleError as error:
        raise TrimError(f"{folder.name}: {error}") from None

    plots = read_raw(folder / "search.raw")
    if len(plots) != len(CODES):
        raise TrimError(f"{folder.name}: {len(plots)} operating points, expected {len(CODES)}")
    currents, rejected = [], {}
    for code, plot in zip(CODES, plots):
        current = point_value(plot, OUTPUT)
        currents.append(current)
        try:
            check_operating_point(f"code {code} at {temperature} C", current,
                                  injector_currents(plot, injectors(folder)))
        except SettleError as error:
            rejected[code] = str(error)

    if abs(currents[DEFAULT_CODE] / settled - 1) > END_MATCH:
        raise TrimError(f"{folder.name}: code {DEFAULT_CODE} gives {currents[DEFAULT_CODE]:.5g} A "
                        f"in the search and {settled:.5g} A when settled")
    return np.array(currents), rejected


def checked_sweep(path, code, cold, hot):
    """A sweep whose ends meet the search's operating points of the same code."""
    temperatures, currents = sweep_currents(path)
    ends = ((f"{temperatures[0]:g} C", currents[0], cold[code]),
            (f"{temperatures[-1]:g} C", currents[-1], hot[code]))
    for label, value, reference in ends:
        if abs(value / reference - 1) > END_MATCH:
            raise TrimError(f"{path.name}: code {code} at {label} gives {value:.5g} A, "
                            f"the search {reference:.5g} A")
    return temperatures, currents


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def signoff_files(wells=False):
    """Run folder, header and netlist that signoff names, each checked. With
    wells, the netlist is the copy with the junction diodes."""
    folder = run_folder()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise TrimError(f"signoff environment incomplete: {error}") from None
    for path in (header, netlist, TOP, SETTLE):
        if not path.is_file():
            raise TrimError(f"missing {path}")
    if wells:
        try:
            netlist = write_netlist(folder, netlist)
        except WellsError as error:
            raise TrimError(f"wells: {error}") from None
    return folder, header, netlist


def trimmed_code(folder, header, netlist, supply):
    """The two-point trim: code, currents at both temperatures and rejected codes."""
    low, high = SEARCH_TEMPERATURES
    cold, cold_rejected = search(folder / f"search_{low}c", header, netlist, low, supply)
    hot, hot_rejected = search(folder / f"search_{high}c", header, netlist, high, supply)
    rejected = cold_rejected | hot_rejected
    usable = [code for code in CODES if code not in rejected]
    code = pick_trim_code(usable, cold[usable], hot[usable], LOWEST, HIGHEST)
    return Trim(code, cold, hot, dict(sorted(rejected.items())))


def two_point_tc_ppm(cold, hot):
    """Signed TC in ppm/C from I_OUT at the two search temperatures."""
    span = SEARCH_TEMPERATURES[1] - SEARCH_TEMPERATURES[0]
    return (hot - cold) / ((hot + cold) / 2) / span * 1e6


def trim(wells=False):
    """Figures and notes of the trim bench, as printed lines."""
    folder, header, netlist = signoff_files(wells)
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise TrimError(f"signoff environment incomplete: {error}") from None

    # Search at both ends of the range
    result = trimmed_code(folder, header, netlist, supply)
    code, cold, hot = result.code, result.cold, result.hot
    neighbours = [other for other in (code - 1, code + 1)
                  if other in CODES and other not in result.rejected]

    # Trimmed code, settled at 27 C, and its sweep
    final = folder / "trimmed"
    run_ngspice(final, trimmed_deck(header, netlist, code, supply, neighbours))
    try:
        current_27c = settled_output(final)
    except SettleError as error:
        raise TrimError(f"{final.name}: {error}") from None
    temperatures, currents = checked_sweep(final / "sweep.raw", code, cold, hot)
    outside = [f"{temperature:g} C" for temperature, current in zip(temperatures, currents)
               if not LOWEST <= current <= HIGHEST]
    if outside:
        raise TrimError(f"trimmed code {code} leaves {LOWEST:g} to {HIGHEST:g} A at "
                        f"{', '.join(outside)}")

    lines = result.notes()
    lines += [f"code = {code}",
              f"tc_ppm = {box_tc_ppm(temperatures, currents):.5g}",
              f"iref_27c_na = {current_27c * 1e9:.6g}"]

    # One LSB about the trimmed code
    tc = {other: two_point_tc_ppm(cold[other], hot[other]) for other in [code, *neighbours]}
    iref = {code: current_27c}
    for other in neighbours:
        iref[other] = point_value(read_plot(final / f"near_{other}.raw"), OUTPUT)
    lines += [f"tc_lsb_ppm = {step_about(tc, code):.4g}",
              f"iref_lsb_pct = {step_about(iref, code) / current_27c * 100:.4g}"]

    # Reported codes
    for other in REPORTED_CODES:
        current = point_value(read_plot(final / f"report_{other}.raw"), OUTPUT)
        temperatures, currents = checked_sweep(final / f"sweep_{other}.raw", other, cold, hot)
        lines += [f"tc_code{other}_ppm = {box_tc_ppm(temperatures, currents):.5g}",
                  f"iref_27c_code{other}_na = {current * 1e9:.6g}"]
    return lines


def main(argv=()):
    parser = argparse.ArgumentParser()
    parser.add_argument("--wells", action="store_true", help="with the deep n-well junctions as diodes")
    args = parser.parse_args(argv)
    try:
        lines = trim(args.wells)
    except (TrimError, SettleError, MeasureError, RawFileError, OSError, KeyError) as error:
        sys.exit(f"trim: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
