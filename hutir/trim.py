# ---------------------------------------------------------------------------
# trim.py: TC trim search and trimmed temperature sweep
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hutir.measure import MeasureError, box_tc_ppm, pick_trim_code
from hutir.rawfile import RawFileError, read_plot, read_raw
from hutir.settled import (END_MATCH, HIGHEST, LOWEST, OUTPUT, SettleError,
                           check_operating_point, injector_currents, point_value,
                           run_folder, settled_output)

TOP = Path(__file__).resolve().parent.parent / "spice" / "hutir.spice"

SEARCH_TEMPERATURES = (0, 70)
REPORT_TEMPERATURE  = 27
SWEEP_TEMPERATURES  = np.arange(0, 71, 5)
CODES               = range(32)
DEFAULT_CODE        = 16
REPORTED_CODES      = (0, 16, 31)
CONFIRM             = 2e-3

# I_OUT approached its 0 C value with a tail near 10 ms (trim run, tt)
POWERUP = 400e-3

# Nets that seed the operating point, by parameter name
NODESETS = {
    "vp":   "xdut.vp",
    "vg":   "xdut.vg",
    "vx":   "xdut.vx",
    "vy":   "xdut.vy",
    "vw":   "xdut.vw",
    "vq":   "xdut.vq",
    "vb":   "xdut.vb",
    "seed": "xdut.xstart.seed",
    "load": "load",
}

# Lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*error\b|aborted|timestep too small|singular matrix",
                     re.IGNORECASE | re.MULTILINE)


class TrimError(RuntimeError):
    """A trim run that failed or left nothing to judge."""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def bits(code):
    """Code pins tc4..tc0 of a code."""
    if code not in CODES:
        raise TrimError(f"code {code} is outside 0 to {len(CODES) - 1}")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def circuit(header, netlist, temperature, code):
    """The IP with its supply, code drivers and next stage, powering up at code."""
    pins = "\n".join(
        f"vtc{bit} code{bit} 0 dc {{{value}*vdd}} pwl(0 {{powered*{value}*vdd}} {{tramp}} {{{value}*vdd}})\n"
        f"rtc{bit} tc{bit} code{bit} 10k"
        for bit, value in zip((4, 3, 2, 1, 0), bits(code)))
    parameters = "  ".join(f"ns_{name} = 0" for name in NODESETS)
    nodesets = " ".join(f"v({net})={{ns_{name}}}" for name, net in NODESETS.items())
    return f"""\
* HUTIR trim run at {temperature} C
.include {header}
.include {netlist}
.include {TOP}
.temp {temperature}

.param powered = 0
.param tramp   = 10u
.param {parameters}

vdd   vdd  0  pwl(0 {{powered*vdd}} {{tramp}} {{vdd}})
xdut  vdd  0  iout tc4 tc3 tc2 tc1 tc0 hutir
{pins}

vmeas  iout  load  0
xload  load  load  0  0  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload  load  0     100f

.nodeset {nodesets}
.options savecurrents
"""


def finished(window, what):
    """Control lines that quit with an error unless a transient ran its whole window."""
    return f"""\
if time[length(time) - 1] ge {(window - 10e-6) * 1e3:g}m
else
  echo "{what} stopped early"
  quit 1
end"""


def settle():
    """Control lines: power-up, operating point from its end, device currents saved.

    Gear integration, because the trapezoidal rule left 1 % step-to-step
    ringing on I_OUT (trim search power-up, tt 0 C), which the drift guard
    reads as drift.
    """
    saved = " ".join(f"v({net})" for net in NODESETS.values())
    ends = "\n".join(f"let {name}_end = v({net})[last]\nalterparam ns_{name} = $&{name}_end"
                     for name, net in NODESETS.items())
    return f"""\
set filetype = binary
option reltol = 1e-3 method = gear
delete all
save i(vmeas) {saved}
tran 20u {POWERUP * 1e3:g}m uic
{finished(POWERUP, "power-up")}
write powerup.raw i(vmeas)
let last = length(time) - 1
{ends}
alterparam powered = 1
reset
save all
op
write settled.raw
"""


def set_code(code, supply):
    """Control lines that drive the code pins' DC value, as operating points use."""
    return "\n".join(f"alter @vtc{bit}[dc] = {value * supply:g}"
                     for bit, value in zip((4, 3, 2, 1, 0), bits(code)))


def confirm(code, supply):
    """Control lines: back to the power-up's code and a transient from its operating point."""
    return f"""\
{set_code(code, supply)}
delete all
save i(vmeas)
tran 20u {CONFIRM * 1e3:g}m
{finished(CONFIRM, "confirming transient")}
write confirm.raw
"""


def search_deck(header, netlist, temperature, supply):
    """Power-up at the default code, then an operating point for every code."""
    steps = "\n".join(f"{set_code(code, supply)}\nop\nwrite search.raw" for code in CODES)
    return f"""\
{circuit(header, netlist, temperature, DEFAULT_CODE)}
.control
{settle()}
set appendwrite
{steps}
unset appendwrite
{confirm(DEFAULT_CODE, supply)}
.endc
.end
"""


def trimmed_deck(header, netlist, code, supply):
    """Power-up at the trimmed code and 27 C, then sweeps of it and the reported codes."""
    reported = "\n".join(
        f"{set_code(other, supply)}\nop\nwrite report_{other}.raw\n"
        f"dc temp {SWEEP_TEMPERATURES[0]} {SWEEP_TEMPERATURES[-1]} "
        f"{SWEEP_TEMPERATURES[1] - SWEEP_TEMPERATURES[0]}\nwrite sweep_{other}.raw"
        for other in REPORTED_CODES)
    return f"""\
{circuit(header, netlist, REPORT_TEMPERATURE, code)}
.control
{settle()}
{confirm(code, supply)}
dc temp {SWEEP_TEMPERATURES[0]} {SWEEP_TEMPERATURES[-1]} {SWEEP_TEMPERATURES[1] - SWEEP_TEMPERATURES[0]}
write sweep.raw
{reported}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_ngspice(folder, text):
    """Run a deck in its own folder, failing on any ngspice error."""
    folder.mkdir(parents=True, exist_ok=True)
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
    """Temperatures and I_OUT of a dc temp sweep, on the expected grid."""
    plot = read_plot(path)
    temperatures = np.asarray(plot.scale).real
    if not np.array_equal(temperatures, SWEEP_TEMPERATURES):
        raise TrimError(f"{path.name} covers {temperatures}, expected {SWEEP_TEMPERATURES}")
    return temperatures, np.asarray(plot[OUTPUT]).real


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
                                  injector_currents(plot))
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

def trim():
    """Figures and notes of the trim bench, as printed lines."""
    folder = run_folder()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise TrimError(f"signoff environment incomplete: {error}") from None
    for path in (header, netlist, TOP):
        if not path.is_file():
            raise TrimError(f"missing {path}")

    # Search at both ends of the range
    low, high = SEARCH_TEMPERATURES
    cold, cold_rejected = search(folder / f"search_{low}c", header, netlist, low, supply)
    hot, hot_rejected = search(folder / f"search_{high}c", header, netlist, high, supply)
    rejected = sorted(set(cold_rejected) | set(hot_rejected))
    usable = [code for code in CODES if code not in rejected]
    code = pick_trim_code(usable, cold[usable], hot[usable], LOWEST, HIGHEST)

    # Trimmed code, settled at 27 C, and its sweep
    final = folder / "trimmed"
    run_ngspice(final, trimmed_deck(header, netlist, code, supply))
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

    lines = [f"note: code {other} rejected, {(cold_rejected | hot_rejected)[other]}"
             for other in rejected]
    lines += [f"code = {code}",
              f"tc_ppm = {box_tc_ppm(temperatures, currents):.5g}",
              f"iref_27c_na = {current_27c * 1e9:.6g}"]

    # Reported codes
    for other in REPORTED_CODES:
        current = point_value(read_plot(final / f"report_{other}.raw"), OUTPUT)
        temperatures, currents = checked_sweep(final / f"sweep_{other}.raw", other, cold, hot)
        lines += [f"tc_code{other}_ppm = {box_tc_ppm(temperatures, currents):.5g}",
                  f"iref_27c_code{other}_na = {current * 1e9:.6g}"]
    return lines


def main():
    try:
        lines = trim()
    except (TrimError, SettleError, MeasureError, RawFileError, OSError, KeyError) as error:
        sys.exit(f"trim: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
