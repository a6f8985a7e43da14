# ---------------------------------------------------------------------------
# test_stability.py: Tian loop gain, phase margin and the probe copy
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from hutir.post_stability import (LOOPS, RAIL_LOOP, StabilityError, loop_gain, peak, phase_margin,
                                  stability)
from hutir.settled import SettleError
from rawcases import write_raw, write_run

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = np.logspace(-3, 9, 12 * 20 + 1)

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def two_pole(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(dc_gain, first, second):
    crossing = brentq(lambda f: abs(two_pole(f, dc_gain, first, second)) - 1, first, 1e9)
    margin = 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    return crossing, margin


def injection_runs(forward, driver_impedance, load_impedance):
    """Tian's two runs on a loop whose driver is -forward*v(load) behind driver_impedance.

    The true loop gain is forward * Z_load / (Z_driver + Z_load).
    """
    load_voltage = 1 / (1 + forward + driver_impedance / load_impedance)
    driver_voltage = load_voltage - 1
    node = 1 / (1 / load_impedance + (1 + forward) / driver_impedance)
    probe_current = -node / load_impedance
    return driver_voltage, load_voltage, probe_current


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def test_loop_gain_with_both_sides_loaded():
    frequency = np.logspace(0, 6, 61)
    forward = two_pole(frequency, 200, 10, 1e5)
    driver = np.full(frequency.shape, 50e3 + 0j)
    load = 1 / (1 / 20e3 + 2j * np.pi * frequency * 1e-9)
    expected = forward * load / (driver + load)

    gain = loop_gain(*injection_runs(forward, driver, load))
    assert np.allclose(gain, expected, rtol=1e-9)

    # The voltage ratio alone misses by the impedance ratio, which this case makes large
    driver_voltage, load_voltage, _ = injection_runs(forward, driver, load)
    assert abs(-driver_voltage[0] / load_voltage[0] / expected[0] - 1) > 1


def test_loop_gain_rejects_zero_response():
    with pytest.raises(StabilityError):
        loop_gain([1.0], [0.0], [0.5])
    with pytest.raises(StabilityError):
        loop_gain([1.0, 2.0], [1.0], [0.5])


# ---------------------------------------------------------------------------
# Phase margin
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("dc_gain, first, second", [(100, 10, 1e4), (1000, 1, 1e3), (30, 1e3, 1e3)])
def test_two_pole_margin(dc_gain, first, second):
    crossing, margin = two_pole_margin(dc_gain, first, second)
    found = phase_margin(FREQUENCY, two_pole(FREQUENCY, dc_gain, first, second))
    assert found[0] == pytest.approx(crossing, rel=0.01)
    assert found[1] == pytest.approx(margin, abs=0.5)


def test_three_poles_past_180_give_negative_margin():
    gain = 1e3 / (1 + 1j * FREQUENCY / 10) ** 3
    frequency, margin = phase_margin(FREQUENCY, gain)
    assert frequency == pytest.approx(10 * np.sqrt(99), rel=0.01)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(np.sqrt(99))), abs=0.5)
    assert margin < 0


@pytest.mark.parametrize("phase, margin, crossing", [
    ([-20.0, -40.0, -60.0, -150.0, -170.0], 75.0, np.sqrt(1e5)),
    ([-80.0, -150.0, -40.0, -60.0, -170.0], 65.0, np.sqrt(10.0)),
])
def test_worst_of_three_crossings(phase, margin, crossing):
    # |T| crosses 1 halfway (in log) between each pair of points below
    frequency = np.array([1.0, 10.0, 100.0, 1000.0, 1e4])
    magnitude = np.array([2.0, 0.5, 2.0, 0.5, 0.1])
    found = phase_margin(frequency, magnitude * np.exp(1j * np.radians(phase)))
    assert found[0] == pytest.approx(crossing)
    assert found[1] == pytest.approx(margin)


def test_gain_below_one_has_no_margin():
    assert phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.9, 10, 1e4)) is None
    assert phase_margin(FREQUENCY, two_pole(FREQUENCY, -0.4, 10, 1e4)) is None


@pytest.mark.parametrize("gain", [
    np.full(FREQUENCY.shape, 2.0 + 0j),
    0.5 * (1 + 1j * FREQUENCY / 1e3),
    two_pole(FREQUENCY, -5.0, 10, 1e4),
])
def test_margin_that_cannot_be_taken_fails(gain):
    with pytest.raises(StabilityError):
        phase_margin(FREQUENCY, gain)


def test_bad_sweeps_fail():
    gain = two_pole(FREQUENCY, 100, 10, 1e4)
    with pytest.raises(StabilityError):
        phase_margin(FREQUENCY[::-1], gain)
    with pytest.raises(StabilityError):
        phase_margin(FREQUENCY[:-1], gain)
    broken = gain.copy()
    broken[5] = np.nan
    with pytest.raises(StabilityError):
        phase_margin(FREQUENCY, broken)


# ---------------------------------------------------------------------------
# Peak gain
# ---------------------------------------------------------------------------

def band_pass(frequency, top, centre, phase_deg):
    """|T| peaks at top at centre, with phase_deg there."""
    ratio = 1j * frequency / centre
    return 2 * top * np.exp(1j * np.radians(phase_deg)) * ratio / (1 + ratio) ** 2


def test_peak_of_band_pass():
    frequency, top, phase = peak(FREQUENCY, band_pass(FREQUENCY, 0.8, 100, -100))
    assert frequency == pytest.approx(100, rel=1e-6)
    assert top == pytest.approx(0.8, rel=1e-3)
    assert phase == pytest.approx(-100, abs=1)


@pytest.mark.parametrize("gain", [np.full(FREQUENCY.shape, np.nan + 0j),
                                  band_pass(FREQUENCY, 0.8, 300, 0)[:-1]])
def test_peak_of_garbled_gain_fails(gain):
    with pytest.raises(StabilityError):
        peak(FREQUENCY, gain)


# ---------------------------------------------------------------------------
# Post
# ---------------------------------------------------------------------------

def write_loops(folder, gains):
    for name, probe in LOOPS.items():
        driver, load, current = injection_runs(gains[name], np.full(FREQUENCY.shape, 1e3 + 0j),
                                               np.full(FREQUENCY.shape, 1e9 + 0j))
        write_raw(folder / f"loop_{name}_v.raw", "AC Analysis",
                  {"frequency": FREQUENCY + 0j, f"v(xdut.{name})": driver,
                   f"v(xdut.{name}_r)": load})
        write_raw(folder / f"loop_{name}_i.raw", "AC Analysis",
                  {"frequency": FREQUENCY + 0j, f"i(v.xdut.{probe})": current})
    write_raw(folder / "after_ac.raw", "Operating Point", {"i(vmeas)": 5e-9})
    return folder


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("order", [1, -1])
def test_post_picks_least_margin(tmp_path, order):
    low, high = (1e4, 3e2)[::order]
    gains = {"vy": two_pole(FREQUENCY, 100, 10, low), "vp": two_pole(FREQUENCY, 0.4, 10, 1e3),
             "vq": two_pole(FREQUENCY, 0.4, 10, 1e3), "vg": two_pole(FREQUENCY, 100, 10, high)}
    output = "\n".join(stability(write_loops(write_run(tmp_path), gains)))
    printed = figures(output)

    expected = min(two_pole_margin(100, 10, 1e4)[1], two_pole_margin(100, 10, 3e2)[1])
    assert printed["phase_margin_deg"] == pytest.approx(expected, abs=0.5)
    assert printed["pm_vy_deg"] != pytest.approx(printed["pm_vg_deg"], abs=5)
    assert "pm_vp_deg" not in printed and printed["peak_gain_vp"] == pytest.approx(0.4, rel=0.01)
    assert "note: loop vq stays below unity gain" in output


def test_post_without_crossings_says_so(tmp_path):
    gains = {name: two_pole(FREQUENCY, 0.5, 10, 1e3) for name in LOOPS}
    output = "\n".join(stability(write_loops(write_run(tmp_path), gains)))
    assert figures(output)["phase_margin_deg"] == 180
    assert "no loop reaches unity gain" in output


@pytest.mark.parametrize("damage, error", [("missing loop", OSError),
                                           ("after ac moved", SettleError),
                                           ("unsettled", SettleError)])
def test_post_fails_without_figures(tmp_path, damage, error):
    gains = {name: two_pole(FREQUENCY, 100, 10, 1e4) for name in LOOPS}
    folder = write_loops(write_run(tmp_path, injector=1e-9 if damage == "unsettled" else 1e-16),
                         gains)
    if damage == "missing loop":
        (folder / "loop_vg_i.raw").unlink()
    if damage == "after ac moved":
        write_raw(folder / "after_ac.raw", "Operating Point", {"i(vmeas)": 5.2e-9})
    with pytest.raises(error):
        stability(folder)


# ---------------------------------------------------------------------------
# Probe copy of the top level
# ---------------------------------------------------------------------------

def subcircuit(path, name):
    """Element lines of a subcircuit, as token lists, without comments."""
    body, inside = [], False
    for line in path.read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt" and tokens[1] == name:
            inside = True
            body.append(tokens[2:])
        elif inside and tokens[0].lower() == ".ends":
            return body
        elif inside:
            body.append(tokens)
    raise AssertionError(f"no subcircuit {name} in {path}")


def test_probe_copy_matches_top_level():
    top = subcircuit(ROOT / "spice" / "hutir.spice", "hutir")
    copy = subcircuit(ROOT / "benches" / "stability.sp", "hutir_probe")

    currents = {"i" + probe[1:]: net for net, probe in LOOPS.items()}
    voltages = {probe: net for net, probe in LOOPS.items()}
    for tokens in copy:
        if tokens[0] in voltages:
            assert tokens[1:3] == [f"{voltages[tokens[0]]}_r", voltages[tokens[0]]]
        if tokens[0] in currents:
            assert tokens[1:3] == ["vss", currents[tokens[0]]]
    probes = voltages | currents
    assert sum(tokens[0] in probes for tokens in copy) == len(probes)

    joined = [[token.removesuffix("_r") if token.removesuffix("_r") in LOOPS else token
               for token in tokens] for tokens in copy if tokens[0] not in probes]
    assert joined == top


@pytest.mark.parametrize("order", [1, -1])
def test_post_prints_phase_of_loops_near_unity(tmp_path, order):
    rail, other = (0.9, 0.6)[::order]
    gains = {"vy": two_pole(FREQUENCY, 100, 10, 1e4), "vp": band_pass(FREQUENCY, other, 1e3, -150),
             "vq": band_pass(FREQUENCY, rail, 100, 170), "vg": band_pass(FREQUENCY, 0.3, 1e3, 0)}
    printed = figures("\n".join(stability(write_loops(write_run(tmp_path), gains))))

    assert RAIL_LOOP == "vq"
    assert printed["rail_peak_gain"] == pytest.approx(rail, rel=1e-3)
    assert printed["peak_gain_vp"] == pytest.approx(other, rel=1e-3)
    assert printed["peak_phase_vq_deg"] == pytest.approx(170, abs=1)
    assert printed["peak_phase_vp_deg"] == pytest.approx(-150, abs=1)
    assert printed["peak_vq_hz"] == pytest.approx(100, rel=1e-3)
    assert printed["peak_gain_vg"] == pytest.approx(0.3, rel=1e-3)
    assert "peak_phase_vg_deg" not in printed and "peak_phase_vy_deg" not in printed
