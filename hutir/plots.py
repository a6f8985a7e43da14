# ---------------------------------------------------------------------------
# plots.py: datasheet curves from named bench runs
# ---------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path
from typing import NamedTuple

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hutir.rawfile import RawFileError, read_plot, read_raw
from hutir.settled import OUTPUT
from hutir.trim import CODES, SEARCH_TEMPERATURES, REPORT_TEMPERATURE, two_point_tc_ppm

ROOT    = Path(__file__).resolve().parent.parent
RUNS    = ROOT / "build" / "plots"
OUT     = ROOT / "doc" / "plots"
CORNERS = ("tt", "slow_cold", "fast_hot")

# Temperature sweep after trim that the model bench writes, one file a corner
MODEL_SWEEP   = ROOT / "build" / "model" / "{corner}" / "tc_sweep.csv"
MODEL_COLUMNS = ("temperature_c", "i_model_na", "i_transistor_na")

# 600 x 400 px, and a file size that the datasheet's repository can carry
FIGURE_SIZE = (6, 4)
DPI         = 100
SIZE_LIMIT  = 100_000

STARTUP_POINTS = (("tt", 0), ("tt", 70), ("slow_cold", 0))
STARTUP_SPAN   = 6e-3
STARTUP_LIMIT  = 5e-3
RIPPLE_BAND    = (10.0, 10e3)
RIPPLE_LIMIT   = 30.0
NOISE_CORNER   = "tt"

COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


class PlotError(RuntimeError):
    """A run or file that a figure needs is missing or unreadable."""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Run(NamedTuple):
    bench:   str
    corner:  str
    temp:    object
    folder:  Path
    netlist: str

    def cite(self):
        at = "" if self.temp is None else f" at {self.temp} C"
        return f"{self.bench} bench, {self.corner}{at}, run {relative(self.folder)}, {self.netlist}"


def relative(path):
    """A path from the project's root where it lies inside it."""
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def netlist_source(out):
    """Which cells a signoff sim output simulated extracted and which from schematic."""
    folder = out / "netlists"
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise PlotError(f"{folder} holds no netlists, so the run cannot be cited")
    schematic = [path.name.removesuffix(".schematic.spice") for path in files
                 if path.name.endswith(".schematic.spice")]
    extracted = [path.stem for path in files if not path.name.endswith(".schematic.spice")]
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return "; ".join(parts)


def find_run(runs, bench, corner, temp=None):
    """The run folder of `signoff sim ... BENCH --corner CORNER --out runs/BENCH_CORNER`."""
    out = runs / f"{bench}_{corner}"
    wanted = corner if temp is None else f"{corner}_temp_{temp}"
    spec = out / "spec" / bench
    # A row with at = {vdd = ...} adds the supply to the folder's name
    found = sorted(folder for folder in spec.glob(f"{wanted}*") if folder.is_dir()
                   and (folder.name == wanted or folder.name.startswith(f"{wanted}_vdd_")))
    if len(found) != 1:
        raise PlotError(f"{spec} holds {len(found)} run folders for {wanted}, expected 1; "
                        "run make plots")
    return Run(bench, corner, temp, found[0], netlist_source(out))


def plot_of(folder, name, kind):
    """The plot of folder/name.raw, which must be of the given analysis."""
    path = folder / name
    try:
        plot = read_plot(path)
    except (RawFileError, OSError) as error:
        raise PlotError(f"{path}: {error}") from None
    if not plot.name.lower().startswith(kind.lower()):
        raise PlotError(f"{path} holds {plot.name!r}, expected {kind!r}")
    return plot


def trace(plot, name):
    """A finite real vector of a plot."""
    if name not in plot:
        raise PlotError(f"plot {plot.name!r} has no vector {name}")
    values = np.asarray(plot[name])
    if np.iscomplexobj(values):
        values = values.real
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise PlotError(f"{name} in plot {plot.name!r} holds a value that is not finite")
    return values


def single(plot, name):
    """The one value of an operating-point vector."""
    values = trace(plot, name)
    if len(values) != 1:
        raise PlotError(f"{name} in plot {plot.name!r} has {len(values)} points, expected 1")
    return float(values[0])


# ---------------------------------------------------------------------------
# Data of each figure
# ---------------------------------------------------------------------------

def model_path(corner, pattern=None):
    return Path(str(pattern or MODEL_SWEEP).format(corner=corner))


def model_sweep(corner, pattern=None):
    """Temperatures, model and transistor currents (nA) of the model bench's CSV."""
    path = model_path(corner, pattern)
    if not path.is_file():
        raise PlotError(f"missing {path}, which the model bench writes at {corner}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(column not in rows[0] for column in MODEL_COLUMNS):
        raise PlotError(f"{path} must hold the columns {', '.join(MODEL_COLUMNS)}")
    try:
        table = np.array([[float(row[column]) for column in MODEL_COLUMNS] for row in rows])
    except (TypeError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if len(table) < 2 or not np.all(np.isfinite(table)) or not np.all(np.diff(table[:, 0]) > 0):
        raise PlotError(f"{path} must hold two or more finite rows in rising temperature")
    return table[:, 0], table[:, 1], table[:, 2]


def search_currents(folder, temperature):
    """I_OUT of every code at one search temperature, from the trim search."""
    path = folder / f"search_{temperature}c" / "search.raw"
    try:
        plots = read_raw(path)
    except (RawFileError, OSError) as error:
        raise PlotError(f"{path}: {error}") from None
    if len(plots) != len(CODES):
        raise PlotError(f"{path} holds {len(plots)} operating points, expected {len(CODES)}")
    return np.array([single(plot, OUTPUT) for plot in plots])


def printed_code(folder):
    """The code that a command bench printed into its log."""
    path = folder / "command.log"
    if not path.is_file():
        raise PlotError(f"missing {path}")
    found = re.findall(r"^code = (\d+)$", path.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{path} prints {len(found)} codes, expected 1")
    return int(found[0])


def trim_points(folder):
    """Codes, TC from the two-point search, and the codes with I_OUT at 27 C."""
    cold, hot = (search_currents(folder, temperature) for temperature in SEARCH_TEMPERATURES)
    tc = two_point_tc_ppm(cold, hot)
    trimmed = folder / "trimmed"
    code = printed_code(folder)
    at_27c = {code: single(plot_of(trimmed, "settled.raw", "Operating Point"), OUTPUT)}
    for path in sorted(trimmed.glob("report_*.raw")) + sorted(trimmed.glob("near_*.raw")):
        other = int(path.stem.split("_")[1])
        at_27c[other] = single(plot_of(trimmed, path.name, "Operating Point"), OUTPUT)
    return np.array(CODES), tc, cold, hot, code, dict(sorted(at_27c.items()))


def ripple_response(folder):
    """Frequencies and |dI_OUT/dV_DD| / I_OUT in %/V of a ripple run."""
    current = single(plot_of(folder, "settled.raw", "Operating Point"), OUTPUT)
    if not current > 0:
        raise PlotError(f"settled I_OUT in {folder} is {current}")
    sweep = plot_of(folder, "ripple.raw", "AC")
    frequency = np.asarray(sweep.scale).real
    response = np.asarray(sweep[OUTPUT]) / np.asarray(sweep["v(vdd)"])
    if not np.all(np.isfinite(response)):
        raise PlotError(f"ripple response in {folder} holds a value that is not finite")
    return frequency, np.abs(response) / current * 100


def noise_density(folder):
    """Frequencies and output current noise density in A/sqrt(Hz)."""
    sweep = plot_of(folder, "noise.raw", "Noise Spectral Density")
    frequency = trace(sweep, "frequency")
    density = trace(sweep, "onoise_spectrum")
    if np.any(density <= 0) or np.any(frequency <= 0):
        raise PlotError(f"noise sweep in {folder} is not positive everywhere")
    return frequency, density


def startup_trace(folder):
    """Time and I_OUT of the bench's power-up, with its settled value."""
    powerup = plot_of(folder, "powerup.raw", "Transient")
    final = single(plot_of(folder, "settled.raw", "Operating Point"), OUTPUT)
    return trace(powerup, "time"), trace(powerup, OUTPUT), final


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True,
                                squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    """A PNG of 600 x 400 px, checked against the size limit."""
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "hutir/plots.py (make plots)"})
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise PlotError(f"{path} is {size} bytes, over {SIZE_LIMIT}")


def iout_temperature(runs, out):
    figure, (axis,) = new_figure()
    cited = []
    for corner in CORNERS:
        temperature, model, transistors = model_sweep(corner)
        axis.plot(temperature, transistors, color=COLOURS[corner], label=f"{corner}, transistors")
        axis.plot(temperature, model, color=COLOURS[corner], linestyle="--",
                  label=f"{corner}, model")
        cited.append(f"model bench, {corner}, {relative(model_path(corner))}")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("I_OUT after trim (nA)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    save(figure, out / "iout_temperature.png")
    return cited


def trim_codes(runs, out):
    figure, (top, bottom) = new_figure(rows=2)
    cited = []
    for corner in CORNERS:
        run = find_run(runs, "trim", corner)
        codes, tc, cold, hot, code, at_27c = trim_points(run.folder)
        colour = COLOURS[corner]
        top.plot(codes, tc, color=colour, marker=".", label=f"{corner} (trimmed {code})")
        top.plot([code], [tc[code]], color=colour, marker="o", fillstyle="none")
        bottom.plot(codes, cold * 1e9, color=colour, linestyle=":", linewidth=1)
        bottom.plot(codes, hot * 1e9, color=colour, linestyle="--", linewidth=1)
        bottom.plot(list(at_27c), np.array(list(at_27c.values())) * 1e9, color=colour,
                    marker="o", linestyle="none")
        cited.append(run.cite())
    top.axhline(0, color="black", linewidth=0.5)
    top.set_ylabel("TC, 0 to 70 C (ppm/C)")
    top.legend(fontsize=7)
    top.grid(True, alpha=0.3)
    bottom.set_xlabel("code")
    bottom.set_ylabel("I_OUT (nA)")
    bottom.set_title(f"dotted {SEARCH_TEMPERATURES[0]} C, dashed {SEARCH_TEMPERATURES[1]} C, "
                     f"circles {REPORT_TEMPERATURE} C", fontsize=8)
    bottom.grid(True, alpha=0.3)
    save(figure, out / "trim_codes.png")
    return cited


def startup(runs, out):
    figure, (axis,) = new_figure()
    cited = []
    for corner, temperature in STARTUP_POINTS:
        run = find_run(runs, "startup", corner, temperature)
        time, current, final = startup_trace(run.folder)
        shown = time <= STARTUP_SPAN
        axis.plot(time[shown] * 1e3, current[shown] / final * 100,
                  color=COLOURS[corner], linestyle="-" if temperature == 0 else "--",
                  label=f"{corner}, {temperature} C")
        cited.append(run.cite())
    axis.axvline(STARTUP_LIMIT * 1e3, color="black", linewidth=0.8)
    axis.axhspan(99, 101, color="grey", alpha=0.3)
    axis.set_xlabel("time from the supply ramp (ms)")
    axis.set_ylabel("I_OUT / settled I_OUT (%)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "startup.png")
    return cited


def ripple(runs, out):
    figure, (axis,) = new_figure()
    cited = []
    for corner in CORNERS:
        run = find_run(runs, "ripple", corner)
        frequency, response = ripple_response(run.folder)
        axis.loglog(frequency, response, color=COLOURS[corner], label=corner)
        cited.append(run.cite())
    axis.axhline(RIPPLE_LIMIT, color="black", linewidth=0.8)
    axis.axvspan(*RIPPLE_BAND, color="grey", alpha=0.15)
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("|dI_OUT / dV_DD| / I_OUT (%/V)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "ripple.png")
    return cited


def noise(runs, out):
    figure, (axis,) = new_figure()
    run = find_run(runs, "noise", NOISE_CORNER)
    frequency, density = noise_density(run.folder)
    axis.loglog(frequency, density * 1e12, color=COLOURS[NOISE_CORNER],
                label=f"{NOISE_CORNER}, estimate from .noise")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("I_OUT noise (pA/sqrt(Hz))")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "noise.png")
    return [run.cite()]


FIGURES = {
    "iout_temperature.png": iout_temperature,
    "trim_codes.png":       trim_codes,
    "startup.png":          startup,
    "ripple.png":           ripple,
    "noise.png":            noise,
}


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def make_all(runs=RUNS, out=OUT):
    """Every figure that its runs allow, its captions, and the failures."""
    captions, failures = {}, []
    for name, make in FIGURES.items():
        try:
            captions[name] = make(runs, out)
        except PlotError as error:
            failures.append(f"{name}: {error}")
    return captions, failures


def caption_text(captions):
    lines = ["Generated by hutir/plots.py (make plots) from the runs named below."]
    for name, cited in captions.items():
        lines.append(f"{name}:")
        lines += [f"  {entry}" for entry in cited]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from named bench runs")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args()

    captions, failures = make_all(arguments.runs, arguments.out)
    text = caption_text(captions)
    if captions:
        (arguments.out / "captions.txt").write_text(text)
    print(text, end="")
    if failures:
        sys.exit("plots not made:\n" + "\n".join(failures))


if __name__ == "__main__":
    main()
