# ---------------------------------------------------------------------------
# sizing.py: device characterisation and sizing of SCM and 4T
# ---------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, fsolve, least_squares, minimize_scalar

from hutir import acm

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

LIBRARY         = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
BUILD           = Path("build/sizing")
NGSPICE_TIMEOUT = 900

NFET     = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET     = "sky130_fd_pr__pfet_01v8"

CORNER_RUNS  = (("tt", (0, 27, 70)), ("ss", (0,)), ("ff", (70,)))
TYPICAL      = ("tt", 27)
SLOW_COLD    = ("ss", 0)
FAST_HOT     = ("ff", 70)
TEMPERATURES = (0, 27, 70)

LONG_WIDTH     = 1.0
LONG_LENGTH    = 20.0
LONG_DRAIN     = 1.0
LONG_GATE_STOP = 1.5
LONG_GATE_STEP = 0.002

SHORT_WIDTH      = 10.0
SHORT_LENGTHS    = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0)
SHORT_DRAIN      = 0.4
SHORT_GATE_START = -0.1
SHORT_GATE_STOP  = 0.3
SHORT_GATE_STEP  = 0.005
DRAIN_START      = 0.3
DRAIN_STOP       = 0.9
DRAIN_STEP       = 0.01
BODY_BIASES      = (0.05, 0.1, 0.15)

# The fitted m moves with the window (near 1.0 for i_f of 1 to 100 and 1.5 for
# 10 to 300 in the sizing run, tt), so the window covers the inversion levels
# that M1 and M2 run at.
FIT_WINDOW = (10.0, 300.0)
FIT_FLOOR  = 1e-13

I_REF        = 5e-9
N_MIRROR     = 3.0
ALPHAS       = np.round(np.arange(1.2, 4.0001, 0.1), 4)
I_F2S        = np.arange(30.0, 100.001, 2.0)
S_IREF_LIMIT = 50.0

# With V_off free, the least TC is curvature only and moved by 0.3 ppm/C over
# the grid in the sizing run (tt, m = 1.49). TCs within TC_TOLERANCE therefore count as equal and
# the lowest S_IREF wins. The 4T cannot offset V_X by more than about
# gamma* V_BS7, and the trim beside M9 loses its leverage as M7 takes over,
# so V_off is held to OFFSET_SHARE of gamma* V_BS7.
TC_TOLERANCE    = 0.5
OFFSET_SHARE    = 0.5
TC_TEMPERATURES = np.arange(0.0, 70.001, 5.0)

SCM_TEMPERATURES = (0, 10, 20, 27, 30, 40, 50, 60, 70)
SCM_SWEEP        = (0.5e-9, 20e-9, 0.05e-9)

STACK_UNIT_LENGTH  = 20.0
STACK_TARGET_WIDTH = 1.0
STACK_WIDTH_RANGE  = (0.5, 2.0)

LEAKER_LENGTHS      = (0.5, 0.75, 1.0)
M6_LENGTHS          = (1.0, 1.5, 2.0, 4.0)
M6_MIN_AREA         = 120.0
VREF_CURRENT_TARGET = 200e-12
VREF_CURRENT_RANGE  = (100e-12, 300e-12)
V_BS7_TARGET        = 0.1

GRID = 0.01


def length_tag(length):
    return f"{length:g}".replace(".", "p")


def snap(width):
    return round(width / GRID) * GRID


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def deck_text(corner, temperatures):
    lines = [
        f"* sizing characterisation, {corner}",
        f".lib {LIBRARY} {corner}",
        ".option num_threads=1 gmin=1e-15 abstol=1e-16 reltol=1e-5",
        "",
        "* long nfet and pfet",
        "vgn gn 0 0",
        f"vdn dn 0 {LONG_DRAIN}",
        "vmn dn dnx 0",
        f"xnlong dnx gn 0 0 {NFET} w={LONG_WIDTH} l={LONG_LENGTH}",
        "vgp gp 0 0",
        f"vdp dp 0 {-LONG_DRAIN}",
        "vmp dpx dp 0",
        f"xplong dpx gp 0 0 {PFET} w={LONG_WIDTH} l={LONG_LENGTH}",
        "",
        "* short lvt and nfet at one gate, drain and lvt body",
        "* Junction areas stay at zero so that the drain current is channel current only.",
        "vgs gs 0 0",
        f"vds ds 0 {SHORT_DRAIN}",
        "vbs bs 0 0",
    ]
    for length in SHORT_LENGTHS:
        tag = length_tag(length)
        lines += [
            f"vml{tag} ds dl{tag} 0",
            f"xl{tag} dl{tag} gs 0 bs {NFET_LVT} w={SHORT_WIDTH} l={length}",
            f"vmn{tag} ds dn{tag} 0",
            f"xn{tag} dn{tag} gs 0 0 {NFET} w={SHORT_WIDTH} l={length}",
        ]
    short_vectors = " ".join(
        f"i(vml{length_tag(length)}) i(vmn{length_tag(length)})" for length in SHORT_LENGTHS)

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=9"]
    for temperature in temperatures:
        stem = BUILD.resolve() / f"{corner}_{temperature}"
        lines += [
            "",
            f"option temp={temperature}",
            f"dc vgn 0 {LONG_GATE_STOP} {LONG_GATE_STEP}",
            f"wrdata {stem}_nlong.txt i(vmn)",
            f"dc vgp 0 {-LONG_GATE_STOP} {-LONG_GATE_STEP}",
            f"wrdata {stem}_plong.txt i(vmp)",
            f"dc vgs {SHORT_GATE_START} {SHORT_GATE_STOP} {SHORT_GATE_STEP}",
            f"wrdata {stem}_gate.txt {short_vectors}",
            f"dc vds {DRAIN_START} {DRAIN_STOP} {DRAIN_STEP}",
            f"wrdata {stem}_drain.txt {short_vectors}",
        ]
        for body in BODY_BIASES:
            lines += [
                f"alter vbs dc={body}",
                f"dc vgs {SHORT_GATE_START} {SHORT_GATE_STOP} {SHORT_GATE_STEP}",
                f"wrdata {stem}_body{length_tag(body)}.txt {short_vectors}",
            ]
        lines.append("alter vbs dc=0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_names():
    return ["nlong", "plong", "gate", "drain"] + [f"body{length_tag(body)}" for body in BODY_BIASES]


def read_wrdata(path, columns, rows):
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path}")
    text = path.read_text().split("\n")
    body = [line for line in text[1:] if line.strip()]
    try:
        table = np.array([[float(field) for field in line.split()] for line in body])
    except ValueError as error:
        raise RuntimeError(f"unparsed line in {path}: {error}") from None
    if table.shape != (rows, columns) or not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path} holds {table.shape}, expected ({rows}, {columns})")
    return table


def sweep_points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def run_ngspice(name, text, outputs):
    BUILD.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        output.unlink(missing_ok=True)
    deck = BUILD / f"{name}.sp"
    deck.write_text(text)
    try:
        # run inside build/ so that the model-check file bsim4v5.out lands there
        result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True,
                                cwd=BUILD, timeout=NGSPICE_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"ngspice on {deck} did not finish: {error}") from None
    log = result.stdout + result.stderr
    (BUILD / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice on {deck} returned {result.returncode}")

    # ngspice reports some control-section errors with a zero exit code
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise RuntimeError(f"ngspice on {deck}: {errors[0]}")


def run_corner(corner, temperatures):
    outputs = [BUILD / f"{corner}_{temperature}_{name}.txt"
               for temperature in temperatures for name in sweep_names()]
    run_ngspice(corner, deck_text(corner, temperatures), outputs)

    long_rows = sweep_points(0.0, LONG_GATE_STOP, LONG_GATE_STEP)
    gate_rows = sweep_points(SHORT_GATE_START, SHORT_GATE_STOP, SHORT_GATE_STEP)
    drain_rows = sweep_points(DRAIN_START, DRAIN_STOP, DRAIN_STEP)
    short_columns = 2 * len(SHORT_LENGTHS)
    data = {}
    for temperature in temperatures:
        stem = f"{corner}_{temperature}"
        sweeps = {
            "nlong": read_wrdata(BUILD / f"{stem}_nlong.txt", 2, long_rows),
            "plong": read_wrdata(BUILD / f"{stem}_plong.txt", 2, long_rows),
            "gate": read_wrdata(BUILD / f"{stem}_gate.txt", 1 + short_columns, gate_rows),
            "drain": read_wrdata(BUILD / f"{stem}_drain.txt", 1 + short_columns, drain_rows),
        }
        for body in BODY_BIASES:
            name = f"body{length_tag(body)}"
            sweeps[name] = read_wrdata(BUILD / f"{stem}_{name}.txt", 1 + short_columns, gate_rows)
        data[(corner, temperature)] = Characterisation(sweeps, temperature)
    return data


# ---------------------------------------------------------------------------
# Device curves
# ---------------------------------------------------------------------------

class Characterisation:
    """Sweeps of one corner and temperature, per square."""

    def __init__(self, sweeps, temperature):
        self.temperature = acm.celsius_to_kelvin(temperature)
        self.u_t = acm.thermal_voltage(self.temperature)
        self.long_gate = sweeps["nlong"][:, 0]
        self.nfet_long = sweeps["nlong"][:, 1]
        self.pfet_gate = -sweeps["plong"][:, 0]
        self.pfet_long = sweeps["plong"][:, 1]
        self.gate = sweeps["gate"][:, 0]
        self.drain = sweeps["drain"][:, 0]
        self.lvt = {}
        self.nfet = {}
        self.lvt_drain = {}
        self.lvt_body = {}
        for index, length in enumerate(SHORT_LENGTHS):
            squares = SHORT_WIDTH / length
            self.lvt[length] = sweeps["gate"][:, 1 + 2 * index] / squares
            self.nfet[length] = sweeps["gate"][:, 2 + 2 * index] / squares
            self.lvt_drain[length] = sweeps["drain"][:, 1 + 2 * index] / squares
            body_curves = [self.lvt[length]]
            for body in BODY_BIASES:
                body_curves.append(sweeps[f"body{length_tag(body)}"][:, 1 + 2 * index] / squares)
            self.lvt_body[length] = np.array(body_curves)
        for curve in list(self.lvt.values()) + list(self.nfet.values()):
            if np.any(curve <= 0.0):
                raise RuntimeError("a subthreshold current is not positive")

    def lvt_current(self, length, v_gs, v_bs=0.0):
        """lvt current per square at V_DS = 0.4 V, interpolated in ln I."""
        biases = np.array((0.0,) + BODY_BIASES)
        log_at_gate = [np.interp(v_gs, self.gate, np.log(curve)) for curve in self.lvt_body[length]]
        if not biases[0] - 1e-9 <= v_bs <= biases[-1] + 1e-9:
            raise ValueError(f"V_BS of {v_bs:.3f} V is outside the characterised range")
        return math.exp(np.interp(v_bs, biases, log_at_gate))

    def nfet_current(self, length, v_gs):
        return math.exp(np.interp(v_gs, self.gate, np.log(self.nfet[length])))

    def lvt_gate_for(self, length, current, v_bs=0.0):
        """V_GS at which the lvt carries this current per square."""
        return brentq(lambda v: math.log(self.lvt_current(length, v, v_bs) / current),
                      SHORT_GATE_START, SHORT_GATE_STOP, xtol=1e-9)

    def nfet_gate_for(self, length, current):
        return brentq(lambda v: math.log(self.nfet_current(length, v) / current),
                      SHORT_GATE_START, SHORT_GATE_STOP, xtol=1e-9)

    def slope_factor(self, curve, v_gs):
        """n from the weak-inversion slope of ln I at V_GS."""
        slope = np.interp(v_gs, self.gate, np.gradient(np.log(curve), self.gate))
        return 1.0 / (self.u_t * slope)

    def leakage(self, length):
        return self.lvt_current(length, 0.0)

    def drain_dependence(self, length):
        """Percent per volt of V_DS between 0.3 and 0.9 V, relative to 0.3 V."""
        curve = self.lvt_drain[length]
        return (curve[-1] / curve[0] - 1.0) / (DRAIN_STOP - DRAIN_START) * 100.0

    def gamma_star(self, length, v_bs=V_BS7_TARGET, step=0.05):
        """-dV_T/dV_BS at constant current around V_BS, zero V_GS."""
        current = self.lvt_current(length, 0.0, v_bs)
        upper = self.lvt_gate_for(length, current, v_bs + step)
        lower = self.lvt_gate_for(length, current, v_bs - step)
        return -(upper - lower) / (2.0 * step)


# ---------------------------------------------------------------------------
# ACM fit of the long devices
# ---------------------------------------------------------------------------

class AcmFit:
    def __init__(self, gate, current, aspect_ratio, u_t):
        self.u_t = u_t
        valid = current > FIT_FLOOR
        gate, current = gate[valid], current[valid]
        gm_id = np.gradient(np.log(current), gate)
        self.n = 1.0 / (u_t * np.max(gm_id))

        # start from the g_m/I_D method, i_f = 3 at V_G = V_T0
        peak = int(np.argmax(gm_id))
        ratio = gm_id[peak:] * self.n * u_t
        above = peak + int(np.argmax(ratio < 2.0 / 3.0))
        v_t0 = gate[above]
        i_sq = current[above] / (3.0 * aspect_ratio)

        # fit I_SQ and V_T0 over the window of i_f taken from g_m/I_D
        i_f = np.full_like(gm_id, np.nan)
        usable = gm_id * self.n * u_t < 0.999
        i_f[usable] = (2.0 / (self.n * u_t * gm_id[usable]) - 1.0) ** 2 - 1.0
        window = usable & (i_f >= FIT_WINDOW[0]) & (i_f <= FIT_WINDOW[1])
        window[:peak] = False
        if np.count_nonzero(window) < 10:
            raise RuntimeError("too few points of moderate inversion to fit")
        self.gate, self.current = gate[window], current[window]

        def model(parameters, gates):
            log_i_sq, threshold = parameters
            return np.array([math.log(acm.saturation_current(
                v, math.exp(log_i_sq), aspect_ratio, threshold, self.n, u_t)) for v in gates])

        fit = least_squares(lambda p: model(p, self.gate) - np.log(self.current),
                            [math.log(i_sq), v_t0], xtol=1e-12, ftol=1e-12)
        if not fit.success:
            raise RuntimeError(f"ACM fit failed: {fit.message}")
        self.i_sq = math.exp(fit.x[0])
        self.v_t0 = fit.x[1]
        self.error = float(np.max(np.abs(np.expm1(fit.fun)))) * 100.0


def fit_long_devices(data):
    squares = LONG_WIDTH / LONG_LENGTH
    fits = {}
    for key, curves in data.items():
        fits[key] = (AcmFit(curves.long_gate, curves.nfet_long, squares, curves.u_t),
                     AcmFit(curves.pfet_gate, curves.pfet_long, squares, curves.u_t))
    return fits


def fit_mobility_exponent(fits):
    temperatures = np.array([acm.celsius_to_kelvin(t) for t in TEMPERATURES])
    currents = np.array([fits[("tt", t)][0].i_sq for t in TEMPERATURES])
    slope = np.polyfit(np.log(temperatures), np.log(currents), 1)[0]
    return 2.0 - slope


# ---------------------------------------------------------------------------
# SCM design point
# ---------------------------------------------------------------------------

def box_tc(currents, temperatures):
    currents = np.asarray(currents)
    span = temperatures[-1] - temperatures[0]
    return (currents.max() - currents.min()) / (currents.mean() * span) * 1e6


def scm_currents(v_x, alpha, i_sq0, m, temperatures):
    """I_REF(T) per unit S2/N for a V_X(T) sequence."""
    result = []
    for celsius, voltage in zip(temperatures, v_x):
        kelvin = acm.celsius_to_kelvin(celsius)
        i_sq = acm.specific_current_at(kelvin, i_sq0, acm.celsius_to_kelvin(27.0), m)
        i_f2 = acm.scm_inversion_level(voltage, alpha, acm.thermal_voltage(kelvin))
        result.append(i_sq * i_f2)
    return np.array(result)


def target_vx(v_off, v_x0, temperatures):
    reference = acm.celsius_to_kelvin(27.0)
    return np.array([acm.vx_offset_ptat(acm.celsius_to_kelvin(t), v_off, v_x0, reference)
                     for t in temperatures])


def best_offset(i_f2, alpha, m):
    """V_off with the least box TC, and that TC."""
    u_t0 = acm.thermal_voltage(acm.celsius_to_kelvin(27.0))
    v_x0 = acm.scm_vx(i_f2, alpha, u_t0)

    def tc(v_off):
        v_x = target_vx(v_off, v_x0, TC_TEMPERATURES)
        return box_tc(scm_currents(v_x, alpha, 1.0, m, TC_TEMPERATURES), TC_TEMPERATURES)

    result = minimize_scalar(tc, bounds=(0.0, 0.5 * v_x0), method="bounded",
                             options={"xatol": 1e-7})
    return result.x, result.fun, v_x0


def design_scm(m, offset_limit):
    """Chosen grid point, and the least-TC alpha of every i_f2."""
    u_t0 = acm.thermal_voltage(acm.celsius_to_kelvin(27.0))
    points = []
    for i_f2 in I_F2S:
        for alpha in ALPHAS:
            sensitivity = acm.s_iref(i_f2, alpha, u_t0)
            if sensitivity > S_IREF_LIMIT:
                continue
            v_off, tc, v_x0 = best_offset(i_f2, alpha, m)
            if v_off > offset_limit:
                continue
            points.append(dict(alpha=float(alpha), i_f2=float(i_f2), v_off=v_off, tc=tc, v_x0=v_x0,
                               s_iref=sensitivity))
    if not points:
        raise RuntimeError("no alpha and i_f2 meet the S_IREF and V_off limits")
    least = min(point["tc"] for point in points)
    equal = [point for point in points if point["tc"] <= least + TC_TOLERANCE]
    best = min(equal, key=lambda point: (point["s_iref"], point["i_f2"], point["alpha"]))
    per_i_f2 = {}
    for point in equal:
        current = per_i_f2.get(point["i_f2"])
        if current is None or point["s_iref"] < current["s_iref"]:
            per_i_f2[point["i_f2"]] = point
    return best, least, [per_i_f2[key] for key in sorted(per_i_f2)]


def stack(aspect_ratio_1, aspect_ratio_2):
    """Common stack of unit devices, W of M2 as near the target width as fits."""
    low, high = STACK_WIDTH_RANGE
    options = []
    for units in range(1, 201):
        length = units * STACK_UNIT_LENGTH
        widths = [snap(ratio * length) for ratio in (aspect_ratio_1, aspect_ratio_2)]
        if all(low <= width <= high for width in widths):
            options.append((abs(widths[1] - STACK_TARGET_WIDTH), units, widths[0], widths[1]))
    if not options:
        raise RuntimeError(f"no stack of {STACK_UNIT_LENGTH:g} um units keeps W1 and W2 within "
                           f"{low:g} to {high:g} um")
    _, units, width_1, width_2 = min(options)
    return units, width_1, width_2


# ---------------------------------------------------------------------------
# SCM on transistors
# ---------------------------------------------------------------------------

def scm_deck_text(corner, temperatures, units, width1, width2):
    lines = [
        f"* SCM check, {corner}",
        f".lib {LIBRARY} {corner}",
        ".option num_threads=1 gmin=1e-15 abstol=1e-16 reltol=1e-5",
        "",
        "* I_REF into x, N I_REF into the M2 diode",
        f"iref 0 xa dc {SCM_SWEEP[0]}",
        "vsense xa x 0",
        f"fmirror 0 g vsense {N_MIRROR:g}",
        "",
        "* M2 stack from x to g, M1 stack from ground to x",
    ]
    for index in range(units):
        source = "x" if index == 0 else f"m2s{index}"
        drain = "g" if index == units - 1 else f"m2s{index + 1}"
        lines.append(f"xm2u{index} {drain} g {source} 0 {NFET} w={width2:.2f} l={STACK_UNIT_LENGTH:g}")
    for index in range(units):
        source = "0" if index == 0 else f"m1s{index}"
        drain = "x" if index == units - 1 else f"m1s{index + 1}"
        lines.append(f"xm1u{index} {drain} g {source} 0 {NFET} w={width1:.2f} l={STACK_UNIT_LENGTH:g}")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=9"]
    for temperature in temperatures:
        lines += [
            "",
            f"option temp={temperature}",
            f"dc iref {SCM_SWEEP[0]} {SCM_SWEEP[1]} {SCM_SWEEP[2]}",
            f"wrdata {BUILD.resolve() / f'{corner}_{temperature}_scm.txt'} v(x) v(g)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class ScmCurve:
    """I_REF against V_X of the SCM on transistors at one corner and temperature."""

    def __init__(self, table):
        self.current = table[:, 0]
        self.v_x = table[:, 1]
        self.v_g = table[:, 2]
        if np.any(np.diff(self.v_x) <= 0.0):
            raise RuntimeError("V_X of the SCM does not rise with I_REF")

    def current_at(self, v_x):
        if not self.v_x[0] <= v_x <= self.v_x[-1]:
            raise ValueError(f"V_X of {v_x * 1e3:.2f} mV is outside the SCM sweep")
        return math.exp(np.interp(v_x, self.v_x, np.log(self.current)))

    def vx_at(self, current):
        return float(np.interp(math.log(current), np.log(self.current), self.v_x))

    def gate_at(self, current):
        return float(np.interp(math.log(current), np.log(self.current), self.v_g))

    def sensitivity(self, v_x, step=0.5e-3):
        return math.log(self.current_at(v_x + step) / self.current_at(v_x - step)) / (2.0 * step)


def run_scm(corner, temperatures, units, width1, width2):
    outputs = [BUILD / f"{corner}_{temperature}_scm.txt" for temperature in temperatures]
    run_ngspice(f"{corner}_scm", scm_deck_text(corner, temperatures, units, width1, width2), outputs)
    rows = sweep_points(*SCM_SWEEP)
    return {(corner, temperature): ScmCurve(read_wrdata(output, 3, rows))
            for temperature, output in zip(temperatures, outputs)}


def simulated_offset(curves, v_x0):
    """V_off with the least box TC of the SCM on transistors, tt."""
    temperatures = np.array(SCM_TEMPERATURES, dtype=float)

    def tc(v_off):
        v_x = target_vx(v_off, v_x0, temperatures)
        currents = [curves[("tt", t)].current_at(v) for t, v in zip(SCM_TEMPERATURES, v_x)]
        return box_tc(currents, temperatures)

    result = minimize_scalar(tc, bounds=(0.0, 0.5 * v_x0), method="bounded",
                             options={"xatol": 1e-7})
    return result.x, result.fun


# ---------------------------------------------------------------------------
# 4T reference
# ---------------------------------------------------------------------------

class Vref:
    def __init__(self, leaker_length, m6_length, width6, width7, width8, width9):
        self.leaker_length = leaker_length
        self.m6_length = m6_length
        self.width6, self.width7, self.width8, self.width9 = width6, width7, width8, width9

    def solve(self, curves):
        """V_X, V_BS7 and the 4T current from the characterised curves."""
        length = self.leaker_length
        current9 = self.width9 / length * curves.leakage(length)
        v_bs7 = curves.nfet_gate_for(length, current9 / (self.width8 / length))
        current7 = self.width7 / length * curves.lvt_current(length, 0.0, v_bs7)
        current6 = current7 + current9
        v_x = curves.lvt_gate_for(self.m6_length, current6 / (self.width6 / self.m6_length))
        return v_x, v_bs7, current6


def choose_leaker_length(curves):
    return min(LEAKER_LENGTHS, key=lambda length: (round(curves.drain_dependence(length), 6), -length))


def choose_m6(curves, v_x0):
    """Shortest listed L at which an M6 of the least area draws no more than 300 pA."""
    options = []
    for length in M6_LENGTHS:
        width = M6_MIN_AREA / length
        current = width / length * curves.lvt_current(length, v_x0)
        options.append((length, width, current))
    for length, width, current in options:
        if current <= VREF_CURRENT_RANGE[1]:
            if current < VREF_CURRENT_RANGE[0]:
                # widen M6 back up to the target current
                width = VREF_CURRENT_TARGET / (current / width)
            return length, snap(width)
    length, width, current = options[-1]
    raise RuntimeError(f"an M6 of {M6_MIN_AREA:g} um^2 draws {current * 1e12:.0f} pA "
                       f"even at L = {length:g} um")


def design_vref(data, v_x0, v_off, m6_length, width6, leaker_length):
    typical = data[TYPICAL]
    u_t0 = typical.u_t
    n = typical.slope_factor(typical.lvt[leaker_length], 0.0)
    gamma = typical.gamma_star(leaker_length)
    delta_vt7 = acm.delta_vt_body(gamma, V_BS7_TARGET)

    # equation sizing, S9/S6 corrected for the per-square current at each L
    s9_over_s6, s7_over_s9 = acm.vref_ratios(v_x0, v_off, delta_vt7, n, u_t0)
    weight = typical.leakage(m6_length) / typical.leakage(leaker_length)
    width9 = snap(width6 / m6_length * s9_over_s6 * weight * leaker_length)
    width7 = snap(width9 * s7_over_s9)
    s9_over_s8 = typical.nfet_current(leaker_length, V_BS7_TARGET) / typical.leakage(leaker_length)
    width8 = snap(width9 / s9_over_s8)
    equation = Vref(leaker_length, m6_length, width6, width7, width8, width9)

    # refine W7 and W9 on the curves to hit the target V_X at 0 and 70 C
    targets = target_vx(v_off, v_x0, (0.0, 70.0))

    def residual(log_widths):
        width7, width9 = np.exp(log_widths)
        trial = Vref(leaker_length, m6_length, width6, width7, width9 / s9_over_s8, width9)
        return [(trial.solve(data[("tt", 0)])[0] - targets[0]) * 1e3,
                (trial.solve(data[("tt", 70)])[0] - targets[1]) * 1e3]

    solution, _, status, message = fsolve(residual, np.log([width7, width9]), full_output=True,
                                          xtol=1e-10)
    if status != 1:
        raise RuntimeError(f"4T refinement did not converge: {message}")
    width7, width9 = (snap(w) for w in np.exp(solution))
    refined = Vref(leaker_length, m6_length, width6, width7, snap(width9 / s9_over_s8), width9)
    return dict(n=n, gamma=gamma, delta_vt7=delta_vt7, s9_over_s6=s9_over_s6, s7_over_s9=s7_over_s9,
                s9_over_s8=s9_over_s8, equation=equation, refined=refined)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

REPORT_KEYS = (("tt", 0), ("tt", 27), ("tt", 70), SLOW_COLD, FAST_HOT)


def rule(title):
    print()
    print(title)
    print("-" * 86)


def report_devices(data, fits, m):
    typical = data[TYPICAL]
    rule(f"ACM fit of the long devices (W = {LONG_WIDTH:g} um, L = {LONG_LENGTH:g} um, "
         f"|V_DS| = {LONG_DRAIN:g} V, i_f of {FIT_WINDOW[0]:g} to {FIT_WINDOW[1]:g})")
    print(f"{'device':<11}{'corner':>7}{'T (C)':>7}{'n':>8}{'V_T0 (V)':>10}{'I_SQ (nA)':>11}"
          f"{'fit error (%)':>15}")
    for name, index in (("nfet_01v8", 0), ("pfet_01v8", 1)):
        for key in REPORT_KEYS:
            fit = fits[key][index]
            print(f"{name:<11}{key[0]:>7}{key[1]:>7}{fit.n:>8.3f}{fit.v_t0:>10.4f}"
                  f"{fit.i_sq * 1e9:>11.2f}{fit.error:>15.2f}")
    print(f"mobility exponent m of nfet_01v8, tt 0 to 70 C: {m:.3f}")

    rule(f"nfet_01v8_lvt at zero V_GS (W = {SHORT_WIDTH:g} um, V_DS = {SHORT_DRAIN:g} V), "
         "leakage per square (pA)")
    header = "".join(f"{key[0] + ' ' + str(key[1]) + ' C':>10}" for key in REPORT_KEYS)
    print(f"{'L (um)':<8}{header}{'n':>8}{'gamma*':>8}{'%/V':>7}")
    for length in SHORT_LENGTHS:
        leaks = "".join(f"{data[key].leakage(length) * 1e12:>10.4f}" for key in REPORT_KEYS)
        n = typical.slope_factor(typical.lvt[length], 0.0)
        print(f"{length:<8g}{leaks}{n:>8.3f}{typical.gamma_star(length):>8.3f}"
              f"{typical.drain_dependence(length):>7.1f}")
    print("n, gamma* (-dV_T/dV_BS at V_BS = 0.1 V) and %/V (V_DS of 0.3 to 0.9 V, relative to 0.3 V)")
    print("are at tt 27 C")

    rule(f"nfet_01v8 against nfet_01v8_lvt in subthreshold (W = {SHORT_WIDTH:g} um, "
         f"V_DS = {SHORT_DRAIN:g} V, tt 27 C)")
    print(f"{'L (um)':<8}{'I at V_GS = 0.1 V (pA/sq)':>27}{'n at 0.1 V':>12}{'V_GS at lvt leakage (mV)':>26}")
    for length in SHORT_LENGTHS:
        current = typical.nfet_current(length, 0.1)
        n = typical.slope_factor(typical.nfet[length], 0.1)
        offset = typical.nfet_gate_for(length, typical.leakage(length))
        print(f"{length:<8g}{current * 1e12:>27.3f}{n:>12.3f}{offset * 1e3:>26.1f}")
    print("the last column is the threshold offset of nfet_01v8 against the zero-V_GS lvt")


def main():
    data = {}
    for corner, temperatures in CORNER_RUNS:
        data.update(run_corner(corner, temperatures))
    fits = fit_long_devices(data)
    m = fit_mobility_exponent(fits)
    typical = data[TYPICAL]
    report_devices(data, fits, m)

    # SCM from the ACM equations
    leaker_length = choose_leaker_length(typical)
    offset_limit = OFFSET_SHARE * typical.gamma_star(leaker_length) * V_BS7_TARGET
    scm, least_tc, tradeoff = design_scm(m, offset_limit)
    nfet = fits[TYPICAL][0]
    s1, s2 = acm.scm_aspect_ratios(I_REF, scm["i_f2"], scm["alpha"], N_MIRROR, nfet.i_sq, nfet.i_sq)
    units, width1, width2 = stack(s1, s2)
    length = units * STACK_UNIT_LENGTH
    drawn_alpha = 1.0 + (1.0 + N_MIRROR) / N_MIRROR * width2 / width1

    # SCM on transistors
    curves = {}
    curves.update(run_scm("tt", SCM_TEMPERATURES, units, width1, width2))
    curves.update(run_scm("ss", (0,), units, width1, width2))
    curves.update(run_scm("ff", (70,), units, width1, width2))
    typical_scm = curves[TYPICAL]
    v_x0 = typical_scm.vx_at(I_REF)
    v_off, tc_simulated = simulated_offset(curves, v_x0)

    # 4T
    m6_length, width6 = choose_m6(typical, v_x0)
    vref = design_vref(data, v_x0, v_off, m6_length, width6, leaker_length)

    rule(f"SCM design space (ACM, m = {m:.3f}, S_IREF at most {S_IREF_LIMIT / 10.0:g} %/mV, "
         f"V_off at most {offset_limit * 1e3:.2f} mV)")
    print(f"{'i_f2':>6}{'alpha':>8}{'V_X (mV)':>10}{'V_off (mV)':>12}{'S_IREF (%/mV)':>15}{'TC (ppm/C)':>12}")
    for point in tradeoff:
        if point["i_f2"] % 10 == 0 or point is scm:
            print(f"{point['i_f2']:>6.0f}{point['alpha']:>8.2f}{point['v_x0'] * 1e3:>10.2f}"
                  f"{point['v_off'] * 1e3:>12.2f}{point['s_iref'] / 10.0:>15.3f}{point['tc']:>12.2f}")
    print(f"each row is the lowest-S_IREF alpha within {TC_TOLERANCE:g} ppm/C of the least TC "
          f"({least_tc:.2f} ppm/C)")
    print(f"chosen: i_f2 = {scm['i_f2']:g}, alpha = {scm['alpha']:g}, the lowest S_IREF of all rows")

    rule(f"SCM sizing (I_REF = {I_REF * 1e9:g} nA, N = {N_MIRROR:g}, tt 27 C)")
    print(f"{'':<38}{'ACM':>12}{'transistors':>14}")
    print(f"{'alpha':<38}{scm['alpha']:>12.3f}")
    print(f"{'alpha of the drawn S1/S2':<38}{drawn_alpha:>12.3f}")
    print(f"{'i_f2':<38}{scm['i_f2']:>12.1f}")
    print(f"{'i_f1':<38}{scm['alpha'] * scm['i_f2']:>12.1f}")
    print(f"{'V_X at 27 C (mV)':<38}{scm['v_x0'] * 1e3:>12.2f}{v_x0 * 1e3:>14.2f}")
    print(f"{'V_off (mV)':<38}{scm['v_off'] * 1e3:>12.2f}{v_off * 1e3:>14.2f}")
    slope_acm = (scm["v_x0"] - scm["v_off"]) / acm.celsius_to_kelvin(27.0)
    slope_sim = (v_x0 - v_off) / acm.celsius_to_kelvin(27.0)
    print(f"{'PTAT slope of V_X (uV/C)':<38}{slope_acm * 1e6:>12.2f}{slope_sim * 1e6:>14.2f}")
    print(f"{'S_IREF (%/mV)':<38}{scm['s_iref'] / 10.0:>12.3f}{typical_scm.sensitivity(v_x0) / 10.0:>14.3f}")
    print(f"{'TC with ideal V_X, 0 to 70 C (ppm/C)':<38}{scm['tc']:>12.2f}{tc_simulated:>14.2f}")
    print(f"{'V_G at 27 C (mV)':<38}{'':>12}{typical_scm.gate_at(I_REF) * 1e3:>14.1f}")
    print(f"{'S1':<38}{s1:>12.5f}")
    print(f"{'S2':<38}{s2:>12.5f}")
    print()
    print(f"{'device':<8}{'type':<12}{'W (um)':>8}{'units':>7}{'unit L (um)':>13}{'L (um)':>8}"
          f"{'W*L (um2)':>11}")
    for name, width in (("M1", width1), ("M2", width2)):
        print(f"{name:<8}{'nfet_01v8':<12}{width:>8.2f}{units:>7}{STACK_UNIT_LENGTH:>13g}{length:>8g}"
              f"{width * length:>11.0f}")
    print(f"transistor column: stacks simulated with I_REF forced, tt, V_off refitted at "
          f"{len(SCM_TEMPERATURES)} temperatures")

    rule("4T sizing (equation, then W7 and W9 refined on the tt curves at 0 and 70 C)")
    print(f"{'lvt n at zero V_GS, L = ' + format(leaker_length, 'g') + ' um':<40}{vref['n']:>10.3f}")
    print(f"{'gamma* at V_BS = 0.1 V':<40}{vref['gamma']:>10.3f}")
    print(f"{'Delta V_T7 at V_BS7 = 0.1 V (mV)':<40}{vref['delta_vt7'] * 1e3:>10.2f}")
    print(f"{'S9/S6 (equal devices)':<40}{vref['s9_over_s6']:>10.3f}")
    print(f"{'S7/S9':<40}{vref['s7_over_s9']:>10.4f}")
    print(f"{'S9/S8 for V_BS7 = 0.1 V':<40}{vref['s9_over_s8']:>10.4f}")
    print()
    print(f"{'device':<8}{'type':<16}{'L (um)':>8}{'W eq (um)':>11}{'W (um)':>10}{'S':>10}"
          f"{'W*L (um2)':>11}")
    equation, refined = vref["equation"], vref["refined"]
    rows = (("M6", NFET_LVT, "width6", "m6_length"), ("M7", NFET_LVT, "width7", "leaker_length"),
            ("M8", NFET, "width8", "leaker_length"), ("M9", NFET_LVT, "width9", "leaker_length"))
    for name, kind, width_key, length_key in rows:
        device_length = getattr(refined, length_key)
        width = getattr(refined, width_key)
        print(f"{name:<8}{kind.split('__')[1]:<16}{device_length:>8g}{getattr(equation, width_key):>11.2f}"
              f"{width:>10.2f}{width / device_length:>10.3f}{width * device_length:>11.1f}")

    rule("4T and SCM at the corners (refined 4T sizes, SCM on transistors)")
    print(f"{'corner':<8}{'T (C)':>6}{'V_X eq (mV)':>13}{'V_X (mV)':>10}{'target':>9}"
          f"{'V_BS7 (mV)':>12}{'I_4T (pA)':>11}{'V_G (mV)':>10}{'I_REF (nA)':>12}")
    references = {}
    for key in REPORT_KEYS:
        corner_curves = data[key]
        equation_vx = equation.solve(corner_curves)[0]
        v_x, v_bs7, current = refined.solve(corner_curves)
        target = target_vx(v_off, v_x0, (key[1],))[0]
        references[key] = curves[key].current_at(v_x)
        gate = curves[key].gate_at(references[key])
        print(f"{key[0]:<8}{key[1]:>6}{equation_vx * 1e3:>13.2f}{v_x * 1e3:>10.2f}{target * 1e3:>9.2f}"
              f"{v_bs7 * 1e3:>12.2f}{current * 1e12:>11.1f}{gate * 1e3:>10.1f}{references[key] * 1e9:>12.3f}")
    tc = box_tc([references[("tt", t)] for t in TEMPERATURES], np.array(TEMPERATURES, dtype=float))
    print(f"box TC of I_REF at tt from 0, 27 and 70 C (ppm/C): {tc:.1f}")
    print("V_X eq uses the equation widths, V_X the refined ones, both on the characterised curves.")
    print("I_4T and V_BS7 count channel current only, at V_DS = 0.4 V, with M8's body at its source.")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        sys.exit(1)
