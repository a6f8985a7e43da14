# ---------------------------------------------------------------------------
# test_acm.py: known answers for the ACM equations
# ---------------------------------------------------------------------------

import math

import pytest

from hutir import acm

U_T = acm.thermal_voltage(300.0)


def test_thermal_voltage_at_300_kelvin():
    assert acm.thermal_voltage(300.0) == pytest.approx(25.852e-3, rel=1e-4)
    assert acm.thermal_voltage(acm.celsius_to_kelvin(27.0)) == pytest.approx(25.865e-3, rel=1e-4)


@pytest.mark.parametrize("i_f", [1e-4, 0.3, 3.0, 50.0, 2000.0])
def test_inversion_level_round_trip(i_f):
    v = acm.pinchoff_minus_source(i_f, U_T)
    assert acm.inversion_level(v, U_T) == pytest.approx(i_f, rel=1e-9)


def test_pinchoff_equals_source_at_inversion_level_three():
    assert acm.pinchoff_minus_source(3.0, U_T) == pytest.approx(0.0, abs=1e-15)


def test_drain_current_saturated_and_not():
    assert acm.drain_current(100e-9, 0.01, 5.0) == pytest.approx(5e-9)
    assert acm.drain_current(100e-9, 0.01, 5.0, 2.0) == pytest.approx(3e-9)


def test_gm_over_id_limit_and_inverse():
    n = 1.3
    assert acm.gm_over_id(1e-9, n, U_T) == pytest.approx(1.0 / (n * U_T), rel=1e-6)
    assert acm.gm_over_id(3.0, n, U_T) == pytest.approx(2.0 / 3.0 / (n * U_T))
    gm_id = acm.gm_over_id(40.0, n, U_T)
    assert acm.inversion_from_gm_over_id(gm_id, n, U_T) == pytest.approx(40.0, rel=1e-9)


def test_scm_vx_hand_value():
    expected = U_T * (math.sqrt(101.0) - math.sqrt(51.0)
                      + math.log((math.sqrt(101.0) - 1.0) / (math.sqrt(51.0) - 1.0)))
    assert acm.scm_vx(50.0, 2.0, U_T) == pytest.approx(expected, rel=1e-12)
    assert acm.scm_vx(50.0, 2.0, U_T) == pytest.approx(85.21e-3, rel=1e-3)


@pytest.mark.parametrize("i_f2, alpha", [(30.0, 1.5), (50.0, 2.0), (100.0, 3.0), (0.01, 1.2)])
def test_scm_inversion_level_round_trip(i_f2, alpha):
    v_x = acm.scm_vx(i_f2, alpha, U_T)
    assert acm.scm_inversion_level(v_x, alpha, U_T) == pytest.approx(i_f2, rel=1e-8)


@pytest.mark.parametrize("i_f2, alpha", [(30.0, 1.5), (50.0, 2.0), (100.0, 3.0)])
def test_s_iref_against_finite_difference(i_f2, alpha):
    v_x = acm.scm_vx(i_f2, alpha, U_T)
    step = 1e-6
    upper = acm.scm_inversion_level(v_x + step, alpha, U_T)
    lower = acm.scm_inversion_level(v_x - step, alpha, U_T)
    numeric = (math.log(upper) - math.log(lower)) / (2.0 * step)
    assert acm.s_iref(i_f2, alpha, U_T) == pytest.approx(numeric, rel=1e-6)


def test_s_iref_hand_value():
    # i_f2 = 50, alpha = 2 gives about 2.66 %/mV
    assert acm.s_iref(50.0, 2.0, U_T) == pytest.approx(26.6, rel=5e-3)


def test_aspect_ratios_satisfy_kirchhoff():
    i_ref, n_mirror, i_sq = 5e-9, 3.0, 120e-9
    s1, s2 = acm.scm_aspect_ratios(i_ref, 50.0, 2.0, n_mirror, i_sq, i_sq)
    current2 = acm.drain_current(i_sq, s2, 50.0)
    current1 = acm.drain_current(i_sq, s1, 100.0, 50.0)
    assert current2 == pytest.approx(n_mirror * i_ref)
    assert current1 == pytest.approx((n_mirror + 1.0) * i_ref)
    assert acm.reference_current(i_sq, 50.0, s2, n_mirror) == pytest.approx(i_ref)


def test_specific_current_law_and_exponent():
    i_sq = acm.specific_current_at(343.15, 100e-9, 300.15, 1.8)
    assert i_sq == pytest.approx(100e-9 * (343.15 / 300.15) ** 0.2)
    assert acm.mobility_exponent(300.15, 100e-9, 343.15, i_sq) == pytest.approx(1.8)


def test_vref_ratios_round_trip():
    n, delta_vt7 = 1.3, -0.02
    s9_over_s6, s7_over_s9 = acm.vref_ratios(0.085, 0.01, delta_vt7, n, U_T)
    v_x = acm.vref_vx(s9_over_s6, s7_over_s9 * s9_over_s6, delta_vt7, n, U_T)
    assert v_x == pytest.approx(0.085, rel=1e-12)
    assert acm.vref_offset(s7_over_s9, delta_vt7, n, U_T) == pytest.approx(0.01, rel=1e-12)


def test_vref_without_m7_is_ptat():
    assert acm.vref_vx(8.0, 0.0, 0.0, 1.2, U_T) == pytest.approx(1.2 * U_T * math.log(8.0))


def test_vbs7_equal_devices():
    v_bs7 = acm.vbs7(0.4, 0.3, 1.3, 1.3, 1e-7, 1e-7, 1.0, U_T)
    assert v_bs7 == pytest.approx(0.1)
    v_bs7 = acm.vbs7(0.4, 0.3, 1.3, 1.3, 1e-7, 1e-7, math.e, U_T)
    assert v_bs7 == pytest.approx(0.1 + 1.3 * U_T)


@pytest.mark.parametrize("alpha", [1.0, 0.5, -2.0])
def test_alpha_at_or_below_one_raises(alpha):
    with pytest.raises(ValueError):
        acm.scm_vx(50.0, alpha, U_T)
    with pytest.raises(ValueError):
        acm.s_iref(50.0, alpha, U_T)
    with pytest.raises(ValueError):
        acm.scm_inversion_level(0.08, alpha, U_T)


@pytest.mark.parametrize("i_f", [-1.0, 0.0])
def test_non_positive_inversion_level_raises(i_f):
    with pytest.raises(ValueError):
        acm.pinchoff_minus_source(i_f, U_T)
    with pytest.raises(ValueError):
        acm.scm_vx(i_f, 2.0, U_T)
    with pytest.raises(ValueError):
        acm.drain_current(100e-9, 0.01, i_f)


def test_unreachable_vx_raises():
    with pytest.raises(ValueError):
        acm.scm_inversion_level(-0.01, 2.0, U_T)
    with pytest.raises(ValueError):
        acm.scm_inversion_level(0.5 * U_T * math.log(2.0), 2.0, U_T)


def test_zero_temperature_raises():
    with pytest.raises(ValueError):
        acm.thermal_voltage(0.0)
