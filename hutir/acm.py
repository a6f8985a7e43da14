# ---------------------------------------------------------------------------
# acm.py: ACM equations of the SCM and the 4T reference
# ---------------------------------------------------------------------------
"""Equations of Lefebvre and Bol, "A 2.5-nA Area-Efficient Temperature-Independent
176-/82-ppm/C CMOS-Only Current Reference in 0.11-um Bulk and 22-nm FD-SOI",
Sections II-A and II-B.

Voltages are in volts, currents in amperes and temperatures in kelvin.
Only celsius_to_kelvin and kelvin_to_celsius deal in degrees Celsius.
"""

import math

from scipy.optimize import brentq

# ---------------------------------------------------------------------------
# Constants and temperature
# ---------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def celsius_to_kelvin(celsius):
    return celsius + ZERO_CELSIUS


def kelvin_to_celsius(kelvin):
    return kelvin - ZERO_CELSIUS


def thermal_voltage(temperature):
    if temperature <= 0.0:
        raise ValueError(f"temperature must be above 0 K, got {temperature}")
    return BOLTZMANN * temperature / ELECTRON_CHARGE


def specific_current_at(temperature, i_sq0, temperature0, m):
    """I_SQ(T) = I_SQ(T0) (T/T0)^(2-m)."""
    if temperature <= 0.0 or temperature0 <= 0.0:
        raise ValueError("temperatures must be above 0 K")
    if i_sq0 <= 0.0:
        raise ValueError(f"I_SQ must be positive, got {i_sq0}")
    return i_sq0 * (temperature / temperature0) ** (2.0 - m)


def mobility_exponent(temperature_a, i_sq_a, temperature_b, i_sq_b):
    """m from two points of I_SQ(T)."""
    slope = math.log(i_sq_b / i_sq_a) / math.log(temperature_b / temperature_a)
    return 2.0 - slope


# ---------------------------------------------------------------------------
# ACM transistor
# ---------------------------------------------------------------------------

def _root_minus_one(i_f):
    # sqrt(1+i_f) - 1 without cancellation at low inversion
    return i_f / (math.sqrt(1.0 + i_f) + 1.0)


def _check_inversion(i_f):
    if not i_f > 0.0:
        raise ValueError(f"inversion level must be positive, got {i_f}")


def drain_current(i_sq, aspect_ratio, i_f, i_r=0.0):
    """I_D = I_SQ S (i_f - i_r)."""
    _check_inversion(i_f)
    if i_r < 0.0:
        raise ValueError(f"reverse inversion level must not be negative, got {i_r}")
    return i_sq * aspect_ratio * (i_f - i_r)


def pinchoff_voltage(v_g, v_t0, n):
    """V_P = (V_G - V_T0) / n, referred to the body."""
    return (v_g - v_t0) / n


def pinchoff_minus_source(i_f, u_t):
    """V_P - V_S = U_T [sqrt(1+i_f) - 2 + ln(sqrt(1+i_f) - 1)]."""
    _check_inversion(i_f)
    return u_t * (_root_minus_one(i_f) - 1.0 + math.log(_root_minus_one(i_f)))


def inversion_level(v_p_minus_v_s, u_t):
    """Inverse of pinchoff_minus_source, solved for i_f."""
    x = v_p_minus_v_s / u_t

    # Solve in q = sqrt(1+i_f) - 1, where x = q - 1 + ln(q) rises monotonically
    def residual(log_q):
        q = math.exp(log_q)
        return q - 1.0 + log_q - x

    low, high = -60.0, 1.0
    while residual(low) > 0.0:
        low *= 2.0
    while residual(high) < 0.0:
        high *= 2.0
    q = math.exp(brentq(residual, low, high, xtol=1e-14, rtol=1e-14))
    return q * q + 2.0 * q


def gm_over_id(i_f, n, u_t):
    """g_m/I_D = 2 / (n U_T (1 + sqrt(1+i_f))) in saturation."""
    _check_inversion(i_f)
    return 2.0 / (n * u_t * (1.0 + math.sqrt(1.0 + i_f)))


def inversion_from_gm_over_id(gm_id, n, u_t):
    """Inverse of gm_over_id."""
    ratio = 2.0 / (n * u_t * gm_id) - 1.0
    if ratio <= 1.0:
        raise ValueError("g_m/I_D at or above 1/(n U_T) has no inversion level")
    return ratio * ratio - 1.0


def saturation_current(v_g, i_sq, aspect_ratio, v_t0, n, u_t, v_s=0.0):
    """I_D of a saturated transistor from its gate and source voltages."""
    v_p = pinchoff_voltage(v_g, v_t0, n)
    return i_sq * aspect_ratio * inversion_level(v_p - v_s, u_t)


# ---------------------------------------------------------------------------
# Self-cascode MOSFET
# ---------------------------------------------------------------------------

def _check_alpha(alpha):
    if not alpha > 1.0:
        raise ValueError(f"alpha must exceed 1, got {alpha}")


def scm_vx(i_f2, alpha, u_t):
    """V_X = U_T [(sqrt(1+alpha i_f2) - sqrt(1+i_f2)) + ln((sqrt(1+alpha i_f2)-1)/(sqrt(1+i_f2)-1))]."""
    _check_alpha(alpha)
    _check_inversion(i_f2)
    q1 = _root_minus_one(alpha * i_f2)
    q2 = _root_minus_one(i_f2)
    return u_t * ((q1 - q2) + math.log(q1 / q2))


def scm_inversion_level(v_x, alpha, u_t):
    """i_f2 that gives V_X at this alpha, the inverse of scm_vx."""
    _check_alpha(alpha)
    if not v_x > 0.0:
        raise ValueError(f"V_X must be positive, got {v_x}")

    # V_X falls from U_T ln(alpha) at i_f2 -> 0 towards its strong-inversion
    # limit U_T (sqrt(alpha) - 1) sqrt(i_f2), so bracket in ln(i_f2)
    floor = u_t * math.log(alpha)
    if v_x <= floor:
        raise ValueError(f"V_X of {v_x:.4g} V is below U_T ln(alpha) = {floor:.4g} V")

    def residual(log_i_f2):
        return scm_vx(math.exp(log_i_f2), alpha, u_t) - v_x

    low, high = -30.0, 5.0
    while residual(high) < 0.0:
        high += 5.0
        if high > 60.0:
            raise ValueError(f"no inversion level gives V_X = {v_x} V")
    return math.exp(brentq(residual, low, high, xtol=1e-13, rtol=1e-13))


def scm_aspect_ratio_ratio(alpha, n_mirror, i_sq1=1.0, i_sq2=1.0):
    """S1/S2 = (I_SQ2/I_SQ1) ((1+N)/N) / (alpha - 1)."""
    _check_alpha(alpha)
    if not n_mirror > 0.0:
        raise ValueError(f"mirror ratio must be positive, got {n_mirror}")
    return (i_sq2 / i_sq1) * ((1.0 + n_mirror) / n_mirror) / (alpha - 1.0)


def scm_aspect_ratios(i_ref, i_f2, alpha, n_mirror, i_sq1, i_sq2):
    """S1 and S2 that carry I_REF at i_f2 and alpha."""
    _check_inversion(i_f2)
    s2 = n_mirror * i_ref / (i_sq2 * i_f2)
    s1 = s2 * scm_aspect_ratio_ratio(alpha, n_mirror, i_sq1, i_sq2)
    return s1, s2


def reference_current(i_sq2, i_f2, s2, n_mirror):
    """I_REF = I_SQ2 i_f2 S2 / N."""
    _check_inversion(i_f2)
    return i_sq2 * i_f2 * s2 / n_mirror


def s_iref(i_f2, alpha, u_t):
    """Sensitivity (1/I_REF) dI_REF/dV_X in 1/V."""
    _check_alpha(alpha)
    _check_inversion(i_f2)
    bracket = alpha / _root_minus_one(alpha * i_f2) - 1.0 / _root_minus_one(i_f2)
    return 2.0 / (i_f2 * u_t) / bracket


def vx_offset_ptat(temperature, v_off, v_x0, temperature0):
    """V_X of the 4T as a constant offset plus a PTAT part through V_X(T0)."""
    return v_off + (v_x0 - v_off) * temperature / temperature0


# ---------------------------------------------------------------------------
# 4T voltage reference
# ---------------------------------------------------------------------------

def delta_vt_body(gamma_star, v_bs):
    """Delta V_T = -gamma* V_BS, linearised body effect."""
    return -gamma_star * v_bs


def vref_vx(s9_over_s6, s7_over_s6, delta_vt7, n, u_t):
    """V_X = n U_T ln(S9/S6 + (S7/S6) exp(-Delta V_T7 / (n U_T)))."""
    if s9_over_s6 <= 0.0 or s7_over_s6 < 0.0:
        raise ValueError("aspect ratios must be positive")
    return n * u_t * math.log(s9_over_s6 + s7_over_s6 * math.exp(-delta_vt7 / (n * u_t)))


def vref_offset(s7_over_s9, delta_vt7, n, u_t0):
    """V_off = n U_T0 ln(1 + (S7/S9) exp(-Delta V_T7 / (n U_T0)))."""
    if s7_over_s9 < 0.0:
        raise ValueError("aspect ratios must be positive")
    return n * u_t0 * math.log(1.0 + s7_over_s9 * math.exp(-delta_vt7 / (n * u_t0)))


def vref_ratios(v_x0, v_off, delta_vt7, n, u_t0):
    """S9/S6 and S7/S9 that give V_X(T0) = v_x0 with offset v_off."""
    if not 0.0 < v_off < v_x0:
        raise ValueError("V_off must lie between 0 and V_X")
    s9_over_s6 = math.exp((v_x0 - v_off) / (n * u_t0))
    s7_over_s9 = (math.exp(v_off / (n * u_t0)) - 1.0) * math.exp(delta_vt7 / (n * u_t0))
    return s9_over_s6, s7_over_s9


def vbs7(v_t08, v_t09, n8, n9, i_sq8, i_sq9, s9_over_s8, u_t):
    """V_BS7 = V_GS8 of the 2T pair, from I_DS8 = I_DS9 in subthreshold.

    Equating the two subthreshold currents puts n8/n9 on V_T09, so the
    threshold term is V_T08 - (n8/n9) V_T09 rather than the printed
    (n8/n9) V_T08 - V_T09. The two agree when n8 = n9.
    """
    if s9_over_s8 <= 0.0 or i_sq8 <= 0.0 or i_sq9 <= 0.0:
        raise ValueError("aspect ratios and specific currents must be positive")
    return (v_t08 - n8 / n9 * v_t09) + n8 * u_t * math.log(i_sq9 / i_sq8 * s9_over_s8)
