# ---------------------------------------------------------------------------
# model_bench.py: model against transistors, error budget and noise
# ---------------------------------------------------------------------------

import csv
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from hutir import acm, model
from hutir.benchio import POST_ERRORS, load, real_trace
from hutir.measure import box_tc_ppm, line_sensitivity_pct_per_v
from hutir.model import ModelError, VrefPoint, VrefTable
from hutir.post_line import HIGHEST_SUPPLY, LOWEST_SUPPLY, check_sweep
from hutir.post_noise import density_at
from hutir.rawfile import read_raw
from hutir.settled import (AC_MATCH, END_MATCH, OUTPUT, SettleError, point_value, settled_output,
                           subckt_devices)
from hutir.trim import (CODES, DEFAULT_CODE, REPORT_TEMPERATURE, SEARCH_TEMPERATURES,
                        SWEEP_TEMPERATURES, TrimError, circuit, run_ngspice, set_code,
                        signoff_files, temperature_points, top_level, trimmed_code)

ROOT = Path(__file__).resolve().parent.parent

NOMINAL         = 5e-9
PROBE_CURRENTS  = (4e-9, 5e-9, 6.25e-9)
TABLE_SPREAD    = (0.8, 1.0, 1.25)
SCM_SWEEP       = (2e-9, 12e-9, 0.1e-9)
MATCH_LIMIT_MV  = 3.0
NOISE_BAND      = (10.0, 10e3)
LINE_STEP       = 0.02
MISMATCH_SAMPLE = "2.85 % at tt, 50 seeds, code 16, in the last whole sign-off run"

# Matching constants of V_T in V um, sw_mm_vth0_* of the SKY130 combined
# ngspice models (continuous models, models_global, matching constants). Each
# device draws sigma = A / sqrt(W L), with W and L in um.
MATCHING = {
    "nfet_01v8":     3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8":     5.856e-3,
}

# Matched groups of the schematic: kind, W and L of one device, devices a group
GROUPS = {
    "M1":  ("nfet_01v8",     1.2,   20.0, 8),
    "M2":  ("nfet_01v8",     1.2,   20.0, 11),
    "M3":  ("pfet_01v8",     4.0,   20.0, 6),
    "M4":  ("pfet_01v8",     4.0,   20.0, 2),
    "M10": ("pfet_01v8",     4.0,   20.0, 2),
    "M6":  ("nfet_01v8_lvt", 104.5, 1.4,  1),
    "M7":  ("nfet_01v8_lvt", 40.0,  0.7,  1),
    "M8":  ("nfet_01v8",     1.0,   0.25, 42),
    "M9":  ("nfet_01v8_lvt", 4.0,   0.5,  40),
}

# 4T devices read for the mismatch sensitivities, found in the hutir_vref
# subcircuit of signoff's netlist by kind, size and the net on one side of
# the channel, because an extraction renumbers them and may swap drain and
# source: name, kind, W (None for any), L, net
DEVICE_KINDS = (
    ("m6", "nfet_01v8_lvt", None, 1.4,  "vy"),
    ("m7", "nfet_01v8_lvt", None, 0.7,  "vq"),
    ("m8", "nfet_01v8",     1.0,  0.25, "vw"),
    ("m9", "nfet_01v8_lvt", 4.0,  0.5,  "vq"),
)

# M6 and M7 may be drawn as several strips, whose currents and conductances
# add; the others are read on one device
SUMMED = ("m6", "m7")


class BenchError(RuntimeError):
    """A block bench whose result is missing, short or out of range."""


# ---------------------------------------------------------------------------
# SCM block bench
# ---------------------------------------------------------------------------

def scm_deck(header, netlist, temperatures):
    """The SCM alone, fed 3 I into vg and I into vx, swept in I at each temperature."""
    low, high, step = (3 * value for value in SCM_SWEEP)
    steps = "\n".join(f"set temp = {temperature:g}\ndc ig {low:.6g} {high:.6g} {step:.6g}\n"
                      f"write scm.raw v(vx) v(vg)\nset appendwrite" for temperature in temperatures)
    return f"""\
* HUTIR model: SCM block bench
.include {header}
.include {netlist}
{top_level(netlist)}

xscm    vg  vx  0  hutir_scm
ig      0   gs  dc {3 * NOMINAL:g}
vsense  gs  vg  0
fx      0   vx  vsense  {1 / model.N_MIRROR:.12g}

.control
set filetype = binary
{steps}
.endc
.end
"""


def read_scm(path, temperatures):
    """I_REF, V_X, vg and T (kelvin) of the SCM bench, one plot a temperature."""
    plots = read_raw(path)
    if len(plots) != len(temperatures):
        raise BenchError(f"{path.name} holds {len(plots)} sweeps, expected {len(temperatures)}")
    expected = np.arange(SCM_SWEEP[0], SCM_SWEEP[1] + SCM_SWEEP[2] / 2, SCM_SWEEP[2])
    table = []
    for temperature, plot in zip(temperatures, plots):
        current = real_trace(plot, plot.variables[0]) / model.N_MIRROR
        if len(current) != len(expected) or not np.allclose(current, expected, rtol=1e-6):
            raise BenchError(f"{path.name} at {temperature:g} C sweeps {len(current)} "
                             f"currents, expected {len(expected)}")
        table.append((temperature, current, real_trace(plot, "v(vx)"), real_trace(plot, "v(vg)")))
    return table


def scm_vectors(table):
    current = np.concatenate([row[1] for row in table])
    v_x = np.concatenate([row[2] for row in table])
    kelvin = np.concatenate([np.full(len(row[1]), acm.celsius_to_kelvin(row[0])) for row in table])
    return current, v_x, kelvin


def gate_voltage(table, temperature, current):
    """vg of the SCM at a current, for the 4T bench's held gate."""
    for celsius, currents, _, gate in table:
        if celsius == temperature:
            return float(np.interp(current, currents, gate))
    raise BenchError(f"SCM bench has no sweep at {temperature:g} C")


# ---------------------------------------------------------------------------
# 4T block bench
# ---------------------------------------------------------------------------

VREF_VECTORS = "v(vx) v(vy) v(vw) v(vq) v(vp) i(vvg) i(vmeas)"


def vref_devices(netlist):
    """{name: [vector prefix of each device]} of the 4T in signoff's netlist."""
    devices = subckt_devices(Path(netlist).read_text(), "hutir_vref")
    if devices is None:
        raise BenchError(f"{netlist} holds no hutir_vref subcircuit")
    found = {name: [] for name, *_ in DEVICE_KINDS}
    for fields in devices:
        if len(fields) < 6:
            continue
        kind = fields[5].removeprefix("sky130_fd_pr__")
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        for name, wanted, width, length, drain in DEVICE_KINDS:
            if (kind == wanted and drain in (fields[1], fields[3]) and math.isclose(float(sizes.get("l", "nan")), length)
                    and (width is None or math.isclose(float(sizes.get("w", "nan")), width))):
                found[name].append(f"@m.xvref.{fields[0]}.msky130_fd_pr__{kind}")
    for name, prefixes in found.items():
        if not prefixes:
            raise BenchError(f"no {name} found in hutir_vref of {netlist}")
    return {name: (prefixes if name in SUMMED else prefixes[:1]) for name, prefixes in found.items()}


def vref_deck(header, netlist, supply, points, devices=False):
    """4T, trim, rail and the mirror with vg held and I sunk from vx.

    points is a list of (temperature, code, current, vg). With devices the
    4T's device currents and conductances are saved as well.
    """
    saved = VREF_VECTORS
    if devices:
        saved += " " + " ".join(f"{prefix}[{item}]" for prefixes in vref_devices(netlist).values()
                                for prefix in prefixes for item in ("id", "gm", "gmbs"))
    steps, temperature = [], None
    for celsius, code, current, gate in points:
        if celsius != temperature:
            steps.append(f"set temp = {celsius:g}")
            temperature = celsius
        steps.append(f"{set_code(code, supply)}\nalter isink dc = {current:.6g}\n"
                     f"alter vvg dc = {gate:.6g}\nop\nwrite vref.raw {saved}\nset appendwrite")
    pins = "\n".join(f"vtc{bit} code{bit} 0 dc 0\nrtc{bit} tc{bit} code{bit} 10k"
                     for bit in (4, 3, 2, 1, 0))
    body = "\n".join(steps)
    return f"""\
* HUTIR model: 4T, trim, rail and buffer block bench
.include {header}
.include {netlist}
{top_level(netlist)}

vdd    vdd  0  {supply:g}
xrail  vdd  vp  vb  vq  vw  0                 hutir_rail
xvref  vq   vx  vy  vw  d4  d3  d2  d1  d0  n4  n3  n2  n1  n0  0  hutir_vref
xtrim  vq   d4  d3  d2  d1  d0  n4  n3  n2  n1  n0  tc4 tc3 tc2 tc1 tc0 0  hutir_trim
xmir   vdd  vp  vg  vy  vx  iout  0           hutir_mirror
{pins}

* The SCM's place: its gate held at the loop's level, I_REF sunk from vx
vvg    vg   0   0.8
isink  vx   0   {NOMINAL:g}

vmeas  iout  load  0
xload  load  load  0  0  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.nodeset v(vx)=0.06 v(vy)=0.46 v(vw)=0.65 v(vq)=0.9 v(vp)=0.83 v(vb)=1.33

.control
set filetype = binary
save {saved}
{body}
.endc
.end
"""


def read_vref(path, points):
    """VrefPoints of the 4T bench, one operating point a requested point."""
    plots = read_raw(path)
    if len(plots) != len(points):
        raise BenchError(f"{path.name} holds {len(plots)} operating points, "
                         f"expected {len(points)}")
    table = []
    for (celsius, code, current, _), plot in zip(points, plots):
        value = {name: point_value(plot, name) for name in VREF_VECTORS.split()}
        source = value["i(vvg)"]
        if not 0 < value["v(vx)"] < value["v(vy)"] < value["v(vw)"] < value["v(vq)"]:
            raise BenchError(f"4T bench at {celsius:g} C, code {code}, {current * 1e9:.3g} nA "
                             "left the order vx < vy < vw < vq")
        table.append(VrefPoint(celsius, code, current, value["v(vx)"], value["v(vy)"],
                               value["v(vq)"] - value["v(vw)"], value["v(vp)"],
                               source / current, value["i(vmeas)"] / current))
    return table, plots


def run_vref(folder, header, netlist, supply, scm, points, devices=False):
    points = [(celsius, code, current, gate_voltage(scm, celsius, current))
              for celsius, code, current in points]
    run_ngspice(folder, vref_deck(header, netlist, supply, points, devices))
    return read_vref(folder / "vref.raw", points)


# ---------------------------------------------------------------------------
# Whole reference
# ---------------------------------------------------------------------------

LOOP_VECTORS = "i(vmeas) v(xdut.vx) v(xdut.vy) v(xdut.vw) v(xdut.vq)"


def loop_deck(header, netlist, code, supply):
    """Settled at code and 27 C, then the TC points, the supply sweeps and .noise.

    The TC and supply points are operating points from the settled
    nodesets, because a dc sweep ignores them: with the deep n-well's
    junctions in, the first point of a dc temp sweep landed on a state of
    51 nA at tt and 27 C, and a dc vdd sweep left 2.5 to 10 nA. The code pins
    follow the supply, as in the line bench.
    """
    supplies = "\n".join(f"alterparam trim_vdd = {value:.4g}\nreset\nop\nwrite line.raw\n"
                         f"set appendwrite" for value in line_supplies())
    return f"""\
{circuit(header, netlist, REPORT_TEMPERATURE, code, supply)}
hsense  sense  0  vmeas  1

.control
delete all
save {LOOP_VECTORS}
{temperature_points("sweep")}
{supplies}
unset appendwrite
alterparam trim_vdd = {supply:g}
reset

* Noise from the settled point, with the Sparse solver, since KLU breaks .noise
option sparse
alter vdd acmag = 1
save i(vmeas)
op
write noise_op.raw
delete all
noise v(sense) vdd dec 10 1 100k
setplot previous
write noise.raw onoise_spectrum
.endc
.end
"""


def loop_sweep(folder, settled, cold, hot):
    """TC points of the whole reference, checked against the search's ends."""
    plots = read_raw(folder / "sweep.raw")
    if len(plots) != len(SWEEP_TEMPERATURES):
        raise BenchError(f"sweep.raw holds {len(plots)} points, "
                         f"expected {len(SWEEP_TEMPERATURES)}")
    sweep = {name: np.array([point_value(plot, name) for plot in plots])
             for name in LOOP_VECTORS.split()}
    temperatures = np.asarray(SWEEP_TEMPERATURES, dtype=float)
    at_report = np.interp(REPORT_TEMPERATURE, temperatures, sweep[OUTPUT])
    if abs(at_report / settled - 1) > AC_MATCH:
        raise SettleError(f"TC sweep gives {at_report * 1e9:.5g} nA about {REPORT_TEMPERATURE} C "
                          f"against the settled {settled * 1e9:.5g} nA")
    for label, value, reference in (("0 C", sweep[OUTPUT][0], cold),
                                    ("70 C", sweep[OUTPUT][-1], hot)):
        if abs(value / reference - 1) > END_MATCH:
            raise SettleError(f"TC sweep gives {value * 1e9:.5g} nA at {label}, the search's "
                              f"power-up {reference * 1e9:.5g} nA")
    return temperatures, sweep


def line_supplies():
    count = round((HIGHEST_SUPPLY - LOWEST_SUPPLY) / LINE_STEP)
    return [LOWEST_SUPPLY + index * LINE_STEP for index in range(count + 1)]


def line_figure(folder, supply, settled):
    plots = read_raw(folder / "line.raw")
    supplies = line_supplies()
    if len(plots) != len(supplies):
        raise BenchError(f"line.raw holds {len(plots)} points, expected {len(supplies)}")
    currents = [point_value(plot, OUTPUT) for plot in plots]
    check_sweep(supplies, currents, supply, settled)
    return line_sensitivity_pct_per_v(supplies, currents)


def noise_integral(frequency, density, band=NOISE_BAND):
    """RMS current over a band from a density, log-log interpolated."""
    low, high = band
    grid = np.logspace(math.log10(low), math.log10(high), 400)
    values = np.array([density_at(frequency, density, point) for point in grid])
    return float(math.sqrt(trapezoid(values ** 2, grid)))


def noise_figures(folder, settled):
    current = point_value(load(folder, "noise_op", "Operating Point"), OUTPUT)
    if abs(current / settled - 1) > AC_MATCH:
        raise SettleError(f"noise operating point gives {current * 1e9:.5g} nA against "
                          f"the settled {settled * 1e9:.5g} nA")
    plot = load(folder, "noise", "Noise Spectral Density")
    frequency = real_trace(plot, "frequency")
    density = real_trace(plot, "onoise_spectrum")
    return (density_at(frequency, density, 10.0), density_at(frequency, density, 1e3),
            noise_integral(frequency, density))


# ---------------------------------------------------------------------------
# Mismatch from the kit's matching constants
# ---------------------------------------------------------------------------

def device_parameters(plot, devices):
    values = {}
    for name, prefixes in devices.items():
        for item in ("id", "gm", "gmbs"):
            total = 0.0
            for prefix in prefixes:
                # ngspice writes a device current as i(@m...[id])
                vector = f"{prefix}[{item}]"
                if vector not in plot and f"i({vector})" in plot:
                    vector = f"i({vector})"
                total += abs(point_value(plot, vector))
            values[f"{name}_{item}"] = total
    return values


def mismatch_devices(table, fit, code, celsius, devices):
    """Matched groups with their sigma and d ln I_OUT / dV_T at one point.

    M5 and the rail are left out: M6's gate is on vx, so V_X does not carry
    V_GS5, and the rail moves only the leakers' drains. A stack of units is
    taken to shift by the mean of its units' V_T.
    """
    u_t = acm.thermal_voltage(acm.celsius_to_kelvin(celsius))
    base = model.solve_loop(table, fit, celsius, code)
    step, scale = 0.5e-3, 1e-3

    # Loop sensitivities to V_X at the SCM and to the mirror ratio
    up = model.solve_loop(table, fit, celsius, code, v_x_shift=step).i_out
    down = model.solve_loop(table, fit, celsius, code, v_x_shift=-step).i_out
    s_v_x = (math.log(up) - math.log(down)) / (2 * step)
    up = model.solve_loop(table, fit, celsius, code, n_scale=1 + scale).i_ref
    down = model.solve_loop(table, fit, celsius, code, n_scale=1 - scale).i_ref
    s_n = (math.log(up) - math.log(down)) / (2 * scale)

    # gm/I_D of the mirror from vp against ln I_REF, since M4 is a diode
    currents = table.currents(celsius, code)
    gates = [table.at(celsius, code, current, "v_p") for current in currents]
    g_mirror = 1 / abs(np.polyfit(np.log(currents), gates, 1)[0])

    # Slope factors and body effect of the 4T devices
    n_8 = devices["m8_id"] / (devices["m8_gm"] * u_t)
    n_9 = devices["m9_id"] / (devices["m9_gm"] * u_t)
    gamma_7 = devices["m7_gmbs"] / devices["m7_gm"]
    weights = model.vref_v_x_weights(devices["m7_id"], devices["m6_id"] - devices["m7_id"],
                                     n_8, n_9, gamma_7)

    # A shift of V_T2 - V_T1 acts on the SCM as (V_T2 - V_T1)/n on V_X,
    # with n of nfet_01v8 taken from M8 in subthreshold
    sensitivity = {name: s_v_x * weight for name, weight in weights.items()}
    sensitivity["M1"] = -s_v_x / n_8
    sensitivity["M2"] = s_v_x / n_8
    sensitivity["M3"] = -g_mirror * s_n
    sensitivity["M4"] = g_mirror * (s_n + 1)
    sensitivity["M10"] = -g_mirror

    groups = []
    for name, (kind, width, length, count) in GROUPS.items():
        if name == "M9":
            count += code
        sigma = model.threshold_sigma(MATCHING[kind], width, length)
        groups.append(model.Device(name, sigma, count, sensitivity[name]))
    return base, groups


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def budget_rows(before, after, line_span):
    """Rows of the error budget in percent of the nominal 5 nA."""
    rows = []
    for term, source in (("process", "model"), ("mismatch_3sigma", "model"),
                         ("line", "transistors"), ("temperature", "model")):
        first = before[term] if term != "line" else line_span
        second = after[term] if term != "line" else line_span
        rows.append([term, f"{first:.4g}", f"{second:.4g}", source])
    totals = [sum(abs(float(row[column])) for row in rows) for column in (1, 2)]
    rows.append(["total", f"{totals[0]:.4g}", f"{totals[1]:.4g}", "sum of magnitudes"])
    return rows


def budget_terms(points, i_27c, sigma_pct):
    tc = model.box_tc(points)
    span = SWEEP_TEMPERATURES[-1] - SWEEP_TEMPERATURES[0]
    return {"process": (i_27c / NOMINAL - 1) * 100,
            "mismatch_3sigma": 3 * sigma_pct,
            "temperature": tc * span * 1e-4,
            "tc": tc}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def bench():
    folder, header, netlist = signoff_files()
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}") from None
    sweep_points = [float(value) for value in SWEEP_TEMPERATURES]
    temperatures = sorted(set(sweep_points) | {float(REPORT_TEMPERATURE)})

    # SCM fit over most of the sweep
    run_ngspice(folder / "scm", scm_deck(header, netlist, temperatures))
    scm = read_scm(folder / "scm" / "scm.raw", temperatures)
    current, v_x, kelvin = scm_vectors(scm)
    fit = model.fit_scm(current, v_x, kelvin, window=(3e-9, 9e-9),
                        limit_mv=model.WIDE_LIMIT_MV)

    # Loop current at code 16 and 27 C, then the fit about it
    probe = [(REPORT_TEMPERATURE, DEFAULT_CODE, value) for value in PROBE_CURRENTS]
    table, _ = run_vref(folder / "probe", header, netlist, supply, scm, probe)
    centre = model.solve_loop(VrefTable(table), fit, REPORT_TEMPERATURE, DEFAULT_CODE).i_ref
    fit = model.fit_scm(current, v_x, kelvin,
                        window=tuple(centre * edge for edge in model.FIT_WINDOW))
    currents = [centre * spread for spread in TABLE_SPREAD]

    # Two-point trim of the model
    cold, hot = SEARCH_TEMPERATURES
    ends = [(celsius, code, value) for celsius in (cold, hot) for code in CODES
            for value in currents]
    table, _ = run_vref(folder / "ends", header, netlist, supply, scm, ends)
    code, _, _ = model.two_point_trim(VrefTable(table), fit, CODES, cold, hot)

    # Model's code and code 16 over the whole range, and 27 C with device currents
    codes = sorted({code, DEFAULT_CODE})
    span = [(celsius, other, value) for celsius in temperatures for other in codes
            for value in currents]
    table, _ = run_vref(folder / "span", header, netlist, supply, scm, span)
    table = VrefTable(table)
    model_points = {other: model.sweep(table, fit, other, sweep_points) for other in codes}
    devices = {}
    for other in codes:
        i_ref = model.solve_loop(table, fit, REPORT_TEMPERATURE, other).i_ref
        points = [(REPORT_TEMPERATURE, other, i_ref)]
        _, plots = run_vref(folder / f"devices_{other}", header, netlist, supply, scm,
                            points, devices=True)
        devices[other] = device_parameters(plots[0], vref_devices(netlist))

    # Transistor search and the whole reference at the model's code
    search = trimmed_code(folder, header, netlist, supply)
    whole = folder / "whole"
    run_ngspice(whole, loop_deck(header, netlist, code, supply))
    settled = settled_output(whole)
    loop_temperatures, loop = loop_sweep(whole, settled, search.cold[code], search.hot[code])
    line = line_figure(whole, supply, settled)
    noise_10hz, noise_1khz, noise_rms = noise_figures(whole, settled)

    # Model against transistors at each point of the TC sweep
    rows, errors, vy_gap, vqw_gap = [], [], [], []
    for point, transistor, index in zip(model_points[code], loop[OUTPUT],
                                        range(len(loop_temperatures))):
        celsius = point.temperature
        if celsius != loop_temperatures[index]:
            raise BenchError(f"model point at {celsius:g} C against a sweep point at "
                             f"{loop_temperatures[index]:g} C")
        i_ref_loop = transistor / table.at(celsius, code, transistor, "output_ratio")
        block = {field: table.at(celsius, code, i_ref_loop, field) for field in ("v_x", "v_y", "v_qw")}
        loop_vy = loop["v(xdut.vy)"][index]
        loop_vqw = loop["v(xdut.vq)"][index] - loop["v(xdut.vw)"][index]
        errors.append((point.i_out / transistor - 1) * 100)
        vy_gap.append(abs(block["v_y"] - loop_vy) * 1e3)
        vqw_gap.append(abs(block["v_qw"] - loop_vqw) * 1e3)
        rows.append([f"{celsius:g}", f"{point.i_out * 1e9:.6g}", f"{transistor * 1e9:.6g}",
                     f"{errors[-1]:.4g}",
                     f"{block['v_x'] * 1e3:.5g}", f"{loop['v(xdut.vx)'][index] * 1e3:.5g}",
                     f"{block['v_y'] * 1e3:.5g}", f"{loop_vy * 1e3:.5g}",
                     f"{block['v_qw'] * 1e3:.5g}", f"{loop_vqw * 1e3:.5g}"])
    if max(vy_gap + vqw_gap) > MATCH_LIMIT_MV:
        raise BenchError(f"4T bench misses the loop's vy by {max(vy_gap):.3g} mV and "
                         f"vq - vw by {max(vqw_gap):.3g} mV, limit {MATCH_LIMIT_MV} mV")
    error_pct = max(abs(error) for error in errors)
    end_error = errors[-1] - errors[0]
    tc_transistor = box_tc_ppm(loop_temperatures, loop[OUTPUT])

    # Mismatch and the error budget, before and after trim
    terms, sigma = {}, {}
    for other in codes:
        base, groups = mismatch_devices(table, fit, other, REPORT_TEMPERATURE, devices[other])
        sigma[other] = model.sigma_over_mu(groups)
        terms[other] = budget_terms(model_points[other], base.i_out, sigma[other])
    line_span = line * (HIGHEST_SUPPLY - LOWEST_SUPPLY)
    records = ROOT / "build" / "model" / corner
    write_csv(records / "tc_sweep.csv",
              ["temperature_c", "i_model_na", "i_transistor_na", "error_pct",
               "vx_block_mv", "vx_loop_mv", "vy_block_mv", "vy_loop_mv",
               "vqw_block_mv", "vqw_loop_mv"], rows)
    write_csv(records / "budget.csv",
              ["term", "before_trim_pct", "after_trim_pct", "source"],
              budget_rows(terms[DEFAULT_CODE], terms[code], line_span))

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(entry.ru_utime + entry.ru_stime for entry in usage)
    return search.notes() + [
        f"error_pct = {error_pct:.4g}",
        f"end_error_pct = {end_error:.4g}",
        f"code = {code}",
        f"search_code = {search.code}",
        f"code_offset = {code - search.code}",
        f"tc_ppm = {terms[code]['tc']:.5g}",
        f"tc_transistor_ppm = {tc_transistor:.5g}",
        f"tc_code16_ppm = {terms[DEFAULT_CODE]['tc']:.5g}",
        f"iref_27c_na = {model.solve_loop(table, fit, REPORT_TEMPERATURE, code).i_out * 1e9:.5g}",
        f"vy_match_mv = {max(vy_gap):.3g}",
        f"vqw_match_mv = {max(vqw_gap):.3g}",
        f"scm_fit_mv = {fit.residual:.3g}",
        f"scm_m = {fit.m:.4g}",
        f"scm_delta_v_x_mv = {fit.delta_v_x * 1e3:.4g}",
        f"scm_s1_over_s2 = {fit.s1_over_s2:.4g}",
        f"ls_pct_per_v = {line:.4g}",
        f"sigma_mu_pct = {sigma[DEFAULT_CODE]:.4g}",
        f"note: sigma/mu is the model's, from the kit's matching constants at code 16 and "
        f"27 C; the mismatch row's sampled figure is {MISMATCH_SAMPLE}",
        "note: output current noise is an estimate from .noise at 27 C",
        f"noise_10hz_a_rthz = {noise_10hz:.4g}",
        f"noise_1khz_a_rthz = {noise_1khz:.4g}",
        f"noise_10hz_10khz_a = {noise_rms:.4g}",
        f"cpu_s = {cpu:.4g}",
    ]


def main():
    try:
        lines = bench()
    except (BenchError, ModelError, TrimError, *POST_ERRORS) as error:
        sys.exit(f"model: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
