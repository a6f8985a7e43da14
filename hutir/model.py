# ---------------------------------------------------------------------------
# model.py: ACM model of the loop, its trim and its errors
# ---------------------------------------------------------------------------
"""I_REF of the reference from the ACM equations of Lefebvre and Bol, "A
2.5-nA Area-Efficient Temperature-Independent 176-/82-ppm/C CMOS-Only Current
Reference in 0.11-um Bulk and 22-nm FD-SOI", Section II.

The SCM follows Section II-A with its parameters fitted to a block bench. V_X
of the 4T with the trim, the rail and the buffer comes from a second block
bench as a table over T, code and I_REF, because the rail sets the leakers'
V_DS from I_REF and vy = V_X + V_GS5. The loop is closed by solving
I_REF = I_SCM(V_X(T, code, I_REF), T).
"""

import math
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq, least_squares

from hutir import acm
from hutir.measure import MeasureError, box_tc_ppm, pick_trim_code

T0           = acm.celsius_to_kelvin(27.0)
N_MIRROR     = 3.0
FIT_WINDOW   = (0.7, 1.4)
FIT_LIMIT_MV = 0.5
WIDE_LIMIT_MV = 2.0
LEAST_POINTS = 12


class ModelError(ValueError):
    """Block-bench data that the model cannot be fitted to or solved on."""


# ---------------------------------------------------------------------------
# Self-cascode MOSFET
# ---------------------------------------------------------------------------

class ScmFit(NamedTuple):
    """ACM parameters of the SCM.

    i_sq2_s2 is I_SQ2(T0) S2, m the mobility exponent and s1_over_s2 the
    ratio (I_SQ1 S1) / (I_SQ2 S2). delta_v_x is a constant shift of V_X,
    which takes up the part of M2's body effect that a constant n leaves out.
    """
    i_sq2_s2:   float
    m:          float
    s1_over_s2: float
    delta_v_x:  float
    residual:   float


def _vs_term(i_f):
    # sqrt(1+i_f) - 2 + ln(sqrt(1+i_f) - 1) without the constant, vectorised
    q = i_f / (np.sqrt(1.0 + i_f) + 1.0)
    return q + np.log(q)


def alpha_of(s1_over_s2, n_mirror=N_MIRROR):
    """alpha = i_f1/i_f2 from S1/S2 = ((1+N)/N) / (alpha - 1)."""
    if not s1_over_s2 > 0 or not n_mirror > 0:
        raise ModelError(f"S1/S2 of {s1_over_s2} or N of {n_mirror} is not positive")
    return 1.0 + (1.0 + n_mirror) / n_mirror / s1_over_s2


def specific_current(temperature, fit):
    """I_SQ2(T) S2 = I_SQ2(T0) S2 (T/T0)^(2-m)."""
    return fit.i_sq2_s2 * (np.asarray(temperature, dtype=float) / T0) ** (2.0 - fit.m)


def scm_v_x(i_ref, temperature, fit, n_mirror=N_MIRROR):
    """V_X that carries I_REF, from i_f2 = N I_REF / (I_SQ2 S2)."""
    temperature = np.asarray(temperature, dtype=float)
    i_f2 = n_mirror * np.asarray(i_ref, dtype=float) / specific_current(temperature, fit)
    alpha = alpha_of(fit.s1_over_s2, n_mirror)
    u_t = acm.BOLTZMANN * temperature / acm.ELECTRON_CHARGE
    return u_t * (_vs_term(alpha * i_f2) - _vs_term(i_f2)) + fit.delta_v_x


def scm_current(v_x, temperature, fit, n_mirror=N_MIRROR):
    """I_REF = I_SQ2(T) i_f2 S2 / N of the SCM biased at V_X."""
    u_t = acm.thermal_voltage(temperature)
    alpha = alpha_of(fit.s1_over_s2, n_mirror)
    try:
        i_f2 = acm.scm_inversion_level(v_x - fit.delta_v_x, alpha, u_t)
    except ValueError as error:
        raise ModelError(f"SCM at {temperature:.2f} K: {error}") from None
    return float(specific_current(temperature, fit)) * i_f2 / n_mirror


def scm_sensitivity(v_x, temperature, fit, n_mirror=N_MIRROR):
    """S_IREF = (1/I_REF) dI_REF/dV_X in 1/V."""
    u_t = acm.thermal_voltage(temperature)
    alpha = alpha_of(fit.s1_over_s2, n_mirror)
    i_f2 = acm.scm_inversion_level(v_x - fit.delta_v_x, alpha, u_t)
    return acm.s_iref(i_f2, alpha, u_t)


def fit_scm(i_ref, v_x, temperature, window=None, limit_mv=FIT_LIMIT_MV):
    """ScmFit to a block bench's I_REF, V_X and T (kelvin), in a window of I_REF.

    The ACM shape follows the transistors to about 0.2 mV over -30 % to
    +40 % of I_REF, and bends away by up to 2 mV from 1 to 15 nA, so the
    bench fits again about the loop's current.
    """
    i_ref = np.asarray(i_ref, dtype=float)
    v_x = np.asarray(v_x, dtype=float)
    temperature = np.asarray(temperature, dtype=float)
    if not i_ref.shape == v_x.shape == temperature.shape or i_ref.ndim != 1:
        raise ModelError("I_REF, V_X and T must be equal one-dimensional vectors")
    if not (np.all(np.isfinite(i_ref)) and np.all(np.isfinite(v_x))
            and np.all(np.isfinite(temperature))):
        raise ModelError("SCM data hold a value that is not finite")
    if np.any(i_ref <= 0) or np.any(v_x <= 0) or np.any(temperature <= 0):
        raise ModelError("SCM data must be positive")
    if window is not None:
        low, high = window
        inside = (i_ref >= low) & (i_ref <= high)
        i_ref, v_x, temperature = i_ref[inside], v_x[inside], temperature[inside]
    if len(i_ref) < LEAST_POINTS or len(np.unique(temperature)) < 2:
        raise ModelError(f"{len(i_ref)} SCM points over {len(np.unique(temperature))} "
                         f"temperatures, needs {LEAST_POINTS} over 2")

    def parameters(values):
        return ScmFit(math.exp(values[0]), values[1], math.exp(values[3]), values[2], 0.0)

    def residual(values):
        return (scm_v_x(i_ref, temperature, parameters(values)) - v_x) * 1e3

    start = [math.log(np.median(i_ref) * N_MIRROR / 80.0), 1.5, 0.0, math.log(1.4)]
    result = least_squares(residual, start, x_scale=[1.0, 0.1, 1e-3, 0.1])
    worst = float(np.max(np.abs(result.fun)))
    fit = parameters(result.x)._replace(residual=worst)
    if not result.success or worst > limit_mv:
        raise ModelError(f"ACM fit of the SCM misses V_X by {worst:.3g} mV, "
                         f"limit {limit_mv} mV")
    return fit


# ---------------------------------------------------------------------------
# 4T reference, trim, rail and buffer
# ---------------------------------------------------------------------------

class VrefPoint(NamedTuple):
    """One block-bench point of the 4T with the trim, rail and mirror.

    n_mirror is I_M3/I_M4 and output_ratio I_M10/I_M4 at that point.
    """
    temperature:  float
    code:         int
    i_ref:        float
    v_x:          float
    v_y:          float
    v_qw:         float
    v_p:          float
    n_mirror:     float
    output_ratio: float


class VrefTable:
    """V_X and its companions over T, code and I_REF, interpolated in ln I_REF."""

    FIELDS = ("v_x", "v_y", "v_qw", "v_p", "n_mirror", "output_ratio")

    def __init__(self, points):
        self.groups = {}
        for point in points:
            values = np.array(point, dtype=float)
            if not np.all(np.isfinite(values)):
                raise ModelError(f"block-bench point {point} is not finite")
            if point.i_ref <= 0:
                raise ModelError(f"block-bench current {point.i_ref} is not positive")
            key = (round(float(point.temperature), 6), int(point.code))
            self.groups.setdefault(key, []).append(point)
        if not self.groups:
            raise ModelError("no block-bench points")
        for key, group in self.groups.items():
            group.sort(key=lambda point: point.i_ref)
            currents = [point.i_ref for point in group]
            if len(group) < 3 or len(set(currents)) != len(currents):
                raise ModelError(f"{len(group)} distinct currents at {key[0]:g} C, "
                                 f"code {key[1]}, needs 3")

    def temperatures(self, code):
        return sorted(key[0] for key in self.groups if key[1] == code)

    def currents(self, temperature, code):
        return [point.i_ref for point in self._group(temperature, code)]

    def _group(self, temperature, code):
        key = (round(float(temperature), 6), int(code))
        if key not in self.groups:
            raise ModelError(f"no block-bench points at {temperature:g} C, code {code}")
        return self.groups[key]

    def at(self, temperature, code, i_ref, field):
        """A field at I_REF, quadratic in ln I_REF through the table's currents."""
        group = self._group(temperature, code)
        log_current = np.log([point.i_ref for point in group])
        values = [getattr(point, field) for point in group]
        degree = min(2, len(group) - 1)
        return float(np.polyval(np.polyfit(log_current, values, degree), math.log(i_ref)))


# ---------------------------------------------------------------------------
# Closed loop
# ---------------------------------------------------------------------------

class LoopPoint(NamedTuple):
    temperature: float
    code:        int
    i_ref:       float
    i_out:       float
    v_x:         float
    v_y:         float
    v_qw:        float


def solve_loop(table, fit, temperature, code, v_x_shift=0.0, n_scale=1.0):
    """I_REF = I_SCM(V_X(T, code, I_REF), T) at one point, with the output copy.

    v_x_shift and n_scale move V_X and the mirror ratio for sensitivities.
    """
    kelvin = acm.celsius_to_kelvin(temperature)
    currents = table.currents(temperature, code)

    def mismatch(log_current):
        current = math.exp(log_current)
        v_x = table.at(temperature, code, current, "v_x") + v_x_shift
        n_mirror = table.at(temperature, code, current, "n_mirror") * n_scale
        return math.log(scm_current(v_x, kelvin, fit, n_mirror)) - log_current

    low, high = math.log(currents[0] / 2), math.log(currents[-1] * 2)
    try:
        log_current = brentq(mismatch, low, high, xtol=1e-12)
    except ValueError:
        raise ModelError(f"no loop solution within {currents[0] / 2 * 1e9:.3g} to "
                         f"{currents[-1] * 2e9:.3g} nA at {temperature:g} C, "
                         f"code {code}") from None
    i_ref = math.exp(log_current)
    return LoopPoint(temperature, code, i_ref,
                     i_ref * table.at(temperature, code, i_ref, "output_ratio"),
                     table.at(temperature, code, i_ref, "v_x") + v_x_shift,
                     table.at(temperature, code, i_ref, "v_y"),
                     table.at(temperature, code, i_ref, "v_qw"))


def sweep(table, fit, code, temperatures=None):
    """Loop points over the given temperatures, or every one that the table holds."""
    if temperatures is None:
        temperatures = table.temperatures(code)
    return [solve_loop(table, fit, temperature, code) for temperature in temperatures]


def box_tc(points):
    return box_tc_ppm([point.temperature for point in points], [point.i_out for point in points])


def two_point_trim(table, fit, codes, cold, hot, lowest=2.5e-9, highest=10e-9):
    """The model's own two-point trim: code and I_OUT of every code at both ends."""
    cold_out = [solve_loop(table, fit, cold, code).i_out for code in codes]
    hot_out = [solve_loop(table, fit, hot, code).i_out for code in codes]
    try:
        code = pick_trim_code(list(codes), cold_out, hot_out, lowest, highest)
    except MeasureError as error:
        raise ModelError(f"two-point trim: {error}") from None
    return code, np.array(cold_out), np.array(hot_out)


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

class Device(NamedTuple):
    """A matched group: per-unit sigma of V_T (V), units in it and d ln I_OUT / dV_T."""
    name:        str
    sigma_unit:  float
    units:       int
    sensitivity: float

    @property
    def sigma_pct(self):
        return 100 * abs(self.sensitivity) * self.sigma_unit / math.sqrt(self.units)


def threshold_sigma(coefficient, width, length):
    """sigma(V_T) = A / sqrt(W L) of one device, W and L in um."""
    return coefficient / math.sqrt(width * length)


def vref_v_x_weights(i_7, i_9, n_8, n_9, gamma_7):
    """dV_X/dV_T of M6, M7, M8 and M9 from Section II-B in subthreshold.

    KCL at vy gives I_DS6 = I_DS7 + I_DS9, with I_DS9 the current of M9 and
    the trim that M8 passes on. V_BS7 = V_GS8 moves with V_T8 and with
    -(n8/n9) V_T9, and M7's threshold with -gamma* V_BS7.
    """
    if i_7 <= 0 or i_9 <= 0:
        raise ModelError("4T currents must be positive")
    w_7 = i_7 / (i_7 + i_9)
    w_9 = 1.0 - w_7
    return {"M6": 1.0,
            "M7": -w_7,
            "M8": w_7 * gamma_7,
            "M9": -w_9 - w_7 * gamma_7 * n_8 / n_9}


def sigma_over_mu(devices):
    """RSS of every group's share, in percent."""
    return math.sqrt(sum(device.sigma_pct ** 2 for device in devices))
