# ---------------------------------------------------------------------------
# test_model.py: ACM fit, closed loop, two-point trim and block-bench reads
# ---------------------------------------------------------------------------

import csv
import math
from pathlib import Path

import numpy as np
import pytest

from hutir import acm, model, model_bench
from hutir.model import ModelError, ScmFit, VrefPoint, VrefTable
from hutir.model_bench import BenchError
from hutir.rawfile import RawFileError
from rawcases import write_raw

CASES = Path(__file__).resolve().parent / "cases"

TEMPERATURES = [0.0, 10.0, 20.0, 27.0, 35.0, 50.0, 70.0]


def read_cases(name):
    with open(CASES / name, newline="") as stream:
        return {row.pop("name"): {key: float(value) for key, value in row.items()}
                for row in csv.DictReader(stream)}


def known_fit(name):
    """Known SCM parameters, S1/S2 from alpha by the paper's Kirchhoff relation."""
    values = read_cases("model_acm_known.csv")[name]
    ratio = acm.scm_aspect_ratio_ratio(values["alpha"], model.N_MIRROR)
    return ScmFit(values["i_sq2_s2"], values["m"], ratio, values["delta_v_x"], 0.0)


def synthetic_scm(name):
    """I_REF, V_X and T (kelvin) of an SCM that follows the ACM equations exactly.

    V_X comes from hutir.acm, not from the model under test.
    """
    values = read_cases("model_acm_known.csv")[name]
    current, v_x, kelvin = [], [], []
    for celsius in TEMPERATURES:
        temperature = acm.celsius_to_kelvin(celsius)
        i_sq2_s2 = acm.specific_current_at(temperature, values["i_sq2_s2"], model.T0,
                                           values["m"])
        for i_ref in np.linspace(3e-9, 8e-9, 21):
            i_f2 = model.N_MIRROR * i_ref / i_sq2_s2
            current.append(i_ref)
            v_x.append(acm.scm_vx(i_f2, values["alpha"], acm.thermal_voltage(temperature))
                       + values["delta_v_x"])
            kelvin.append(temperature)
    return np.array(current), np.array(v_x), np.array(kelvin)


# ---------------------------------------------------------------------------
# SCM fit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["drawn", "doubled", "hot_mobility", "shifted"])
def test_fit_recovers_known_parameters(name):
    known = known_fit(name)
    fit = model.fit_scm(*synthetic_scm(name))
    assert fit.i_sq2_s2 == pytest.approx(known.i_sq2_s2, rel=2e-3)
    assert fit.m == pytest.approx(known.m, abs=5e-3)
    assert fit.s1_over_s2 == pytest.approx(known.s1_over_s2, rel=5e-3)
    assert fit.delta_v_x == pytest.approx(known.delta_v_x, abs=2e-5)
    assert fit.residual < 1e-3


def test_fit_tells_a_doubled_specific_current_apart():
    drawn = model.fit_scm(*synthetic_scm("drawn"))
    doubled = model.fit_scm(*synthetic_scm("doubled"))
    assert doubled.i_sq2_s2 / drawn.i_sq2_s2 == pytest.approx(2.0, rel=5e-3)


def test_current_from_v_x_inverts_the_fit():
    fit = known_fit("shifted")
    for celsius in (0.0, 70.0):
        kelvin = acm.celsius_to_kelvin(celsius)
        v_x = float(model.scm_v_x(5e-9, kelvin, fit))
        assert model.scm_current(v_x, kelvin, fit) == pytest.approx(5e-9, rel=1e-9)


def test_current_rises_with_v_x_and_with_mirror_ratio_alpha():
    fit = known_fit("drawn")
    kelvin = acm.celsius_to_kelvin(27.0)
    low, high = (model.scm_current(v_x, kelvin, fit) for v_x in (0.055, 0.060))
    assert high > low
    # 3 to 5 %/mV at this inversion level, the sensitivity of Section II-A
    assert math.log(high / low) / 5 * 100 == pytest.approx(
        model.scm_sensitivity(0.0575, kelvin, fit) * 1e-3 * 100, rel=0.05)


def test_alpha_follows_kirchhoff():
    # S1/S2 = ((1 + N)/N) / (alpha - 1)
    assert model.alpha_of(4 / 3) == pytest.approx(2.0)
    assert model.alpha_of(known_fit("shifted").s1_over_s2) == pytest.approx(1.80)
    assert model.alpha_of(1.375, 3.0) == pytest.approx(1 + (4 / 3) / 1.375)
    with pytest.raises(ModelError):
        model.alpha_of(-1.0)


def test_fit_refuses_too_few_points_and_bad_values():
    current, v_x, kelvin = synthetic_scm("drawn")
    with pytest.raises(ModelError):
        model.fit_scm(current[:5], v_x[:5], kelvin[:5])
    with pytest.raises(ModelError):
        model.fit_scm(current, v_x, kelvin, window=(20e-9, 30e-9))
    bad = v_x.copy()
    bad[3] = float("nan")
    with pytest.raises(ModelError):
        model.fit_scm(current, bad, kelvin)


def test_fit_refuses_a_shape_that_is_not_the_acm():
    current, v_x, kelvin = synthetic_scm("drawn")
    bent = v_x + 0.02 * (current / 5e-9 - 1) ** 2
    with pytest.raises(ModelError):
        model.fit_scm(current, bent, kelvin)


# ---------------------------------------------------------------------------
# Closed loop and two-point trim
# ---------------------------------------------------------------------------

def table_for(currents_of, fit, codes, temperatures, slope=0.0):
    """A 4T table whose loop solution is currents_of(code, T).

    V_X falls by slope (V) per e-fold of I_REF about the target, as the
    rail and buffer make it do.
    """
    points = []
    for celsius in temperatures:
        kelvin = acm.celsius_to_kelvin(celsius)
        for code in codes:
            target = currents_of(code, celsius)
            v_x = float(model.scm_v_x(target, kelvin, fit))
            for spread in (0.8, 1.0, 1.25):
                current = target * spread
                points.append(VrefPoint(celsius, code, current,
                                        v_x - slope * math.log(spread), 0.46, 0.25, 0.83,
                                        3.0, 1.0))
    return VrefTable(points)


def test_loop_solves_back_to_the_target():
    fit = known_fit("drawn")
    table = table_for(lambda code, celsius: 5e-9 * (1 + 0.001 * celsius), fit, [16],
                      [0.0, 70.0], slope=0.2e-3)
    for celsius in (0.0, 70.0):
        point = model.solve_loop(table, fit, celsius, 16)
        assert point.i_ref == pytest.approx(5e-9 * (1 + 0.001 * celsius), rel=1e-6)
        assert point.i_out == pytest.approx(point.i_ref)


def test_loop_moves_with_a_v_x_shift_by_the_sensitivity():
    fit = known_fit("drawn")
    table = table_for(lambda code, celsius: 5e-9, fit, [16], [27.0])
    base = model.solve_loop(table, fit, 27.0, 16)
    shifted = model.solve_loop(table, fit, 27.0, 16, v_x_shift=0.1e-3)
    expected = model.scm_sensitivity(base.v_x, acm.celsius_to_kelvin(27.0), fit) * 0.1e-3
    assert math.log(shifted.i_ref / base.i_ref) == pytest.approx(expected, rel=0.02)


def trim_curve(name):
    case = read_cases("model_trim_curves.csv")[name]

    def current(code, celsius):
        level = case["current_at_16"] * (1 + 0.015 * (code - 16))
        return level * (1 + case["slope_per_code"] * (code - case["zero_code"]) * (celsius - 35))
    return int(case["best_code"]), current


@pytest.mark.parametrize("name", ["low", "high"])
@pytest.mark.parametrize("order", [1, -1])
def test_two_point_trim_picks_the_flat_code_in_either_order(name, order):
    best, current = trim_curve(name)
    fit = known_fit("drawn")
    codes = list(range(32))[::order]
    table = table_for(current, fit, codes, [0.0, 70.0])
    code, cold, hot = model.two_point_trim(table, fit, codes, 0.0, 70.0)
    assert code == best
    index = codes.index(best)
    assert cold[index] == pytest.approx(current(best, 0.0), rel=1e-6)
    assert hot[index] == pytest.approx(current(best, 70.0), rel=1e-6)


def test_two_point_trim_skips_codes_out_of_range():
    best, current = trim_curve("low")
    fit = known_fit("drawn")
    codes = list(range(32))
    table = table_for(lambda code, celsius: current(code, celsius) * (3 if code == best else 1),
                      fit, codes, [0.0, 70.0])
    code, _, _ = model.two_point_trim(table, fit, codes, 0.0, 70.0)
    assert code != best
    assert abs(code - best) == 1


def test_table_needs_three_currents():
    points = [VrefPoint(27.0, 16, current, 0.06, 0.46, 0.25, 0.83, 3.0, 1.0)
              for current in (4e-9, 5e-9)]
    with pytest.raises(ModelError):
        VrefTable(points)
    with pytest.raises(ModelError):
        VrefTable([])


# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------

def test_v_x_weights_of_the_4t():
    weights = model.vref_v_x_weights(1e-12, 1e-12, 1.3, 1.3, 0.3)
    assert weights == pytest.approx({"M6": 1.0, "M7": -0.5, "M8": 0.15, "M9": -0.65})
    # M9 alone leaves V_X = V_T6 + n U_T ln(I9), so it takes the whole share
    weights = model.vref_v_x_weights(1e-18, 1e-12, 1.3, 1.3, 0.3)
    assert weights["M9"] == pytest.approx(-1.0, abs=1e-5)


def test_sigma_over_mu_adds_in_quadrature():
    sigma = model.threshold_sigma(5e-3, 4.0, 1.0)
    assert sigma == pytest.approx(2.5e-3)
    devices = [model.Device("a", 3e-3, 1, 10.0), model.Device("b", 8e-3, 4, -10.0)]
    assert model.sigma_over_mu(devices) == pytest.approx(5.0)


# ---------------------------------------------------------------------------
# Block-bench results
# ---------------------------------------------------------------------------

def vref_point(current):
    return {"v(vx)": 0.059, "v(vy)": 0.46, "v(vw)": 0.65, "v(vq)": 0.9, "v(vp)": 0.83,
            "i(vvg)": 3 * current, "i(vmeas)": current}


def write_points(path, currents):
    text = ""
    for current in currents:
        write_raw(path, "Operating Point", vref_point(current))
        text += path.read_text()
    path.write_text(text)


POINTS = [(27.0, 16, current, 0.8) for current in (4e-9, 5e-9, 6.25e-9)]


def test_vref_result_is_read(tmp_path):
    path = tmp_path / "vref.raw"
    write_points(path, [point[2] for point in POINTS])
    table, _ = model_bench.read_vref(path, POINTS)
    assert [point.n_mirror for point in table] == pytest.approx([3.0] * 3)
    assert table[1].v_qw == pytest.approx(0.25)


def test_missing_vref_result_fails(tmp_path):
    with pytest.raises(OSError):
        model_bench.read_vref(tmp_path / "vref.raw", POINTS)


def test_short_vref_result_fails(tmp_path):
    path = tmp_path / "vref.raw"
    write_points(path, [point[2] for point in POINTS[:2]])
    with pytest.raises(BenchError):
        model_bench.read_vref(path, POINTS)


def test_truncated_vref_result_fails(tmp_path):
    path = tmp_path / "vref.raw"
    write_points(path, [point[2] for point in POINTS])
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(RawFileError):
        model_bench.read_vref(path, POINTS)


def test_vref_result_out_of_order_fails(tmp_path):
    path = tmp_path / "vref.raw"
    write_points(path, [point[2] for point in POINTS])
    text = path.read_text().replace("5.900000000000000e-02", "7.000000000000000e-01", 1)
    path.write_text(text)
    with pytest.raises(BenchError):
        model_bench.read_vref(path, POINTS)


def write_scm(path, temperatures, count=None):
    low, high, step = model_bench.SCM_SWEEP
    current = np.arange(low, high + step / 2, step)[:count]
    text = ""
    for _ in temperatures:
        write_raw(path, "DC transfer characteristic",
                  {"i(i-sweep)": 3 * current, "v(vx)": 0.04 + 4e-3 * current / 1e-9,
                   "v(vg)": 0.8 + 0 * current})
        text += path.read_text()
    path.write_text(text)


def test_scm_result_is_read(tmp_path):
    path = tmp_path / "scm.raw"
    write_scm(path, [0.0, 70.0])
    table = model_bench.read_scm(path, [0.0, 70.0])
    assert [row[0] for row in table] == [0.0, 70.0]
    assert table[0][1][0] == pytest.approx(model_bench.SCM_SWEEP[0])


def test_scm_result_missing_a_temperature_fails(tmp_path):
    path = tmp_path / "scm.raw"
    write_scm(path, [0.0])
    with pytest.raises(BenchError):
        model_bench.read_scm(path, [0.0, 70.0])


def test_scm_result_cut_short_fails(tmp_path):
    path = tmp_path / "scm.raw"
    write_scm(path, [0.0, 70.0], count=40)
    with pytest.raises(BenchError):
        model_bench.read_scm(path, [0.0, 70.0])
    write_scm(path, [0.0, 70.0])
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(RawFileError):
        model_bench.read_scm(path, [0.0, 70.0])


# ---------------------------------------------------------------------------
# Records and noise
# ---------------------------------------------------------------------------

def test_noise_integral_of_a_flat_density():
    frequency = np.logspace(0, 5, 51)
    density = np.full_like(frequency, 1e-12)
    expected = 1e-12 * math.sqrt(10e3 - 10)
    assert model_bench.noise_integral(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_budget_rows_sum_magnitudes():
    before = {"process": -10.0, "mismatch_3sigma": 9.0, "temperature": 2.0}
    after = {"process": -8.0, "mismatch_3sigma": 9.0, "temperature": 0.5}
    rows = model_bench.budget_rows(before, after, 0.1)
    assert [row[0] for row in rows] == ["process", "mismatch_3sigma", "line", "temperature",
                                        "total"]
    assert float(rows[-1][1]) == pytest.approx(21.1)
    assert float(rows[-1][2]) == pytest.approx(17.6)


def test_scm_deck_feeds_three_to_one(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* leaves\n")
    deck = model_bench.scm_deck("h.spice", netlist, [0.0, 70.0])
    assert "fx      0   vx  vsense  0.333333333333" in deck
    assert deck.count("set temp = ") == 2
    assert deck.count("write scm.raw") == 2


def test_vref_deck_holds_the_blocks_and_every_point(tmp_path):
    points = [(0.0, 5, 5e-9, 0.8), (0.0, 6, 5e-9, 0.8), (70.0, 5, 4e-9, 0.81)]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* leaves\n")
    deck = model_bench.vref_deck("h.spice", netlist, 1.8, points)
    assert "hutir_vref" in deck and "hutir_rail" in deck
    assert deck.count("write vref.raw") == 3
    assert deck.count("set temp = ") == 2
    assert "alter isink dc = 4e-09" in deck


# ---------------------------------------------------------------------------
# 4T devices in signoff's netlist
# ---------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"


def test_vref_devices_in_an_extraction():
    devices = model_bench.vref_devices(CASES / "vref_extracted.spice")
    assert devices == {
        "m6": ["@m.xvref.x1.msky130_fd_pr__nfet_01v8_lvt", "@m.xvref.x5.msky130_fd_pr__nfet_01v8_lvt"],
        "m7": ["@m.xvref.x2.msky130_fd_pr__nfet_01v8_lvt"],
        "m8": ["@m.xvref.x0.msky130_fd_pr__nfet_01v8"],
        "m9": ["@m.xvref.x4.msky130_fd_pr__nfet_01v8_lvt"],
    }


def test_vref_devices_in_the_schematic():
    devices = model_bench.vref_devices(Path(__file__).parent.parent / "spice" / "hutir_vref.spice")
    assert devices["m7"] == ["@m.xvref.xm7_0.msky130_fd_pr__nfet_01v8_lvt",
                             "@m.xvref.xm7_1.msky130_fd_pr__nfet_01v8_lvt"]
    assert len(devices["m6"]) >= 1


def test_vref_devices_missing(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "vref_extracted.spice").read_text().replace("w=40 l=0.7", "w=40 l=0.8"))
    with pytest.raises(BenchError, match="no m7"):
        model_bench.vref_devices(netlist)
    netlist.write_text(".subckt hutir_scm vg vx vss\n.ends\n")
    with pytest.raises(BenchError, match="no hutir_vref"):
        model_bench.vref_devices(netlist)
