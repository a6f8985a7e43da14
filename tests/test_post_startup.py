# ---------------------------------------------------------------------------
# test_post_startup.py: seed release, time constants and window
# ---------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from hutir.benchio import (POST_ERRORS, check_window_length, load, node_time_constant,
                           real_trace, tail_time_constant)
from hutir.measure import MeasureError
from hutir.post_startup import band_bound, last_fall, startup, unsettled_power_up
from hutir.settled import SettleError
from rawcases import write_raw, write_run

FINAL = 5e-9
VDD   = 1.8


def ascii_raw(path, plotname, names, rows):
    """A small ASCII raw file as ngspice writes it, real values only."""
    lines = ["Title: test", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]!r}")
        lines += [f"\t{value!r}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Seed release
# ---------------------------------------------------------------------------

def test_last_fall_is_interpolated():
    time = [0.0, 10e-6, 20e-6, 30e-6]
    seed = [0.0, 1.8, 1.2, 0.0]
    # 1.2 V at 20 us to 0 V at 30 us passes 0.9 V a quarter of the way down
    assert last_fall(time, seed, VDD / 2) == pytest.approx(22.5e-6, rel=1e-12)


def test_last_fall_skips_earlier_release_and_rises():
    time = np.arange(8) * 1e-6
    seed = [0.0, 1.8, 0.0, 1.8, 1.8, 1.8, 0.0, 0.0]
    assert last_fall(time, seed, VDD / 2) == pytest.approx(5.5e-6, rel=1e-12)


def test_seed_that_stays_high_fails():
    with pytest.raises(MeasureError, match="not below"):
        last_fall([0.0, 1e-6, 2e-6], [0.0, 1.8, 1.8], VDD / 2)


def test_seed_that_never_rises_fails():
    with pytest.raises(MeasureError, match="never falls"):
        last_fall([0.0, 1e-6, 2e-6], [0.0, 0.1, 0.0], VDD / 2)


@pytest.mark.parametrize("time, seed", [
    ([0.0, 1e-6], [1.8, math.nan]),
    ([0.0, 1e-6, 2e-6], [1.8, 0.0]),
    ([0.0, 0.0, 2e-6], [1.8, 1.8, 0.0]),
    ([0.0], [0.0]),
])
def test_bad_seed_trace_fails(time, seed):
    with pytest.raises(MeasureError):
        last_fall(time, seed, VDD / 2)


# ---------------------------------------------------------------------------
# Node time constant
# ---------------------------------------------------------------------------

def node_impedance(frequency, resistance, capacitance):
    return resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)


def test_node_time_constant_of_rc():
    frequency = np.logspace(-1, 7, 81)
    tau = node_time_constant(frequency, node_impedance(frequency, 1e9, 200e-15))
    assert tau == pytest.approx(0.2e-3, rel=1e-3)


def test_node_time_constant_tracks_resistance():
    frequency = np.logspace(-1, 7, 81)
    low = node_time_constant(frequency, node_impedance(frequency, 1e9, 200e-15))
    high = node_time_constant(frequency, node_impedance(frequency, 2e9, 200e-15))
    assert high / low == pytest.approx(2, rel=1e-3)


def test_node_that_is_not_capacitive_at_the_top_fails():
    frequency = np.logspace(-1, 3, 41)
    with pytest.raises(MeasureError, match="not capacitive"):
        node_time_constant(frequency, node_impedance(frequency, 1e9, 200e-15))


@pytest.mark.parametrize("frequency, impedance", [
    ([1.0, 10.0], [1e9, 1e8]),
    ([1.0, 10.0, 100.0], [1e9, math.nan, 1e7]),
    ([100.0, 10.0, 1.0], [1e7, 1e8, 1e9]),
    ([1.0, 10.0, 100.0], [1e9, 0.0, 1e7]),
])
def test_bad_impedance_sweep_fails(frequency, impedance):
    with pytest.raises(MeasureError):
        node_time_constant(frequency, impedance)


# ---------------------------------------------------------------------------
# Tail time constant and window
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [-1, 1])
def test_tail_of_exponential(sign):
    time = np.linspace(0, 20e-3, 20001)
    current = FINAL * (1 + sign * 0.3 * np.exp(-time / 1e-3))
    assert tail_time_constant(time, current, FINAL) == pytest.approx(1e-3, rel=1e-3)


def test_tail_of_step_is_short():
    # The step is interpolated over one 0.1 ms sample, which reaches 98 %
    # and 99.5 % of the final value 0.015 of a sample apart
    time = np.linspace(0, 10e-3, 101)
    current = np.where(time < 1e-3, 0.0, FINAL)
    expected = (0.995 - 0.98) * 0.1e-3 / math.log(4)
    assert tail_time_constant(time, current, FINAL) == pytest.approx(expected, rel=1e-6)


def test_tail_that_ends_outside_the_band_fails():
    time = np.linspace(0, 10e-3, 101)
    with pytest.raises(MeasureError):
        tail_time_constant(time, FINAL * (1 - np.exp(-time / 5e-3)), FINAL)


@pytest.mark.parametrize("constants", [[0.1e-3, 2e-3], [2e-3, 0.1e-3]])
def test_window_takes_the_slowest_constant(constants):
    time = np.linspace(0, 20e-3, 11)
    assert check_window_length("test", time, constants) == pytest.approx(15e-3)


def test_short_window_fails():
    time = np.linspace(0, 20e-3, 11)
    with pytest.raises(SettleError, match="needs 25 ms"):
        check_window_length("test", time, [4e-3, 1e-3])


def test_window_without_constants_fails():
    with pytest.raises(SettleError):
        check_window_length("test", np.linspace(0, 20e-3, 11), [])


# ---------------------------------------------------------------------------
# Raw data
# ---------------------------------------------------------------------------

def test_load_checks_the_analysis(tmp_path):
    ascii_raw(tmp_path / "powerup.raw", "Transient Analysis", ["time", "i(vmeas)"],
              [[0.0, 0.0], [1e-3, FINAL]])
    plot = load(tmp_path, "powerup", "Transient")
    assert real_trace(plot, "i(vmeas)") == pytest.approx([0.0, FINAL])
    with pytest.raises(SettleError, match="expected 'Operating Point'"):
        load(tmp_path, "powerup", "Operating Point")


def test_load_of_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        load(tmp_path, "powerup", "Transient")


def test_trace_that_is_not_finite_fails(tmp_path):
    ascii_raw(tmp_path / "powerup.raw", "Transient Analysis", ["time", "i(vmeas)"],
              [[0.0, 0.0], [1e-3, math.nan]])
    with pytest.raises(SettleError, match="not finite"):
        real_trace(load(tmp_path, "powerup", "Transient"), "i(vmeas)")


# ---------------------------------------------------------------------------
# Whole post
# ---------------------------------------------------------------------------

def write_startup(folder, first):
    """A run whose I_OUT rises as 1 - exp(-t / 1 ms) from t = 0, traced from first on."""
    time = np.unique(np.concatenate(([first], np.linspace(0.5e-3, 40e-3, 800))))
    seed = np.where(time < 0.6e-3, VDD, 0.0)
    write_run(folder, operating=FINAL)
    write_raw(folder / "powerup.raw", "Transient Analysis",
              {"time": time, "i(vmeas)": FINAL * (1 - np.exp(-time / 1e-3)),
               "v(xdut.xstart.seed)": seed})
    frequency = np.logspace(-1, 7, 81)
    for node, capacitance in (("vy", 200e-15), ("vw", 500e-15)):
        write_raw(folder / f"impedance_{node}.raw", "AC Analysis",
                  {"frequency": frequency + 0j,
                   f"v(xdut.{node})": node_impedance(frequency, 1e9, capacitance)})
    return folder


@pytest.mark.parametrize("first", [1e-7, 0.5e-3])
def test_startup_counts_from_the_ramp(tmp_path, first):
    printed = dict(line.split(" = ") for line in startup(write_startup(tmp_path, first)))
    assert float(printed["t99_ms"]) == pytest.approx(1e3 * 1e-3 * math.log(100), rel=1e-3)
    assert float(printed["tau_vy_ms"]) == pytest.approx(0.2, rel=1e-3)
    assert float(printed["tau_vw_ms"]) == pytest.approx(0.5, rel=1e-3)
    assert float(printed["tau_tail_ms"]) == pytest.approx(1.0, rel=0.01)


def test_startup_with_a_short_window_fails(tmp_path):
    folder = write_startup(tmp_path, 1e-7)
    write_raw(folder / "impedance_vw.raw", "AC Analysis",
              {"frequency": np.logspace(-1, 7, 81) + 0j,
               "v(xdut.vw)": node_impedance(np.logspace(-1, 7, 81), 1e11, 500e-15)})
    with pytest.raises(SettleError, match="window"):
        startup(folder)


# ---------------------------------------------------------------------------
# Power-up that has not settled
# ---------------------------------------------------------------------------

def slow_power_up(folder, tau=1.0, stop=400e-3):
    """A run whose power-up rises as 1 - exp(-t / tau), far from settled at stop."""
    time = np.linspace(1e-7, stop, 4001)
    write_run(folder, operating=FINAL)
    write_raw(folder / "powerup.raw", "Transient Analysis",
              {"time": time, "i(vmeas)": FINAL * (1 - np.exp(-time / tau)),
               "v(xdut.xstart.seed)": np.full_like(time, VDD)})
    return folder


def test_unsettled_power_up_gives_the_window(tmp_path):
    lines = startup(slow_power_up(tmp_path))
    printed = dict(line.split(" = ") for line in lines if not line.startswith("note:"))
    assert printed == {"t99_ms": "400"}
    notes = [line for line in lines if line.startswith("note:")]
    assert len(notes) == 2 and "lower bound" in notes[0]
    # The last fifth of 1 - exp(-t / 1 s) rises from 0.2739 to 0.3297 about
    # a mean of 0.3021
    drift = float(re.search(r"drifts by ([0-9.]+)%", notes[0]).group(1))
    assert drift == pytest.approx(18.48, abs=0.01)


def test_settled_power_up_is_measured(tmp_path):
    folder = write_startup(tmp_path, 1e-7)
    assert unsettled_power_up(folder) is None
    assert "t99_ms = 4.605" in startup(folder)


def test_unsettled_power_up_that_stops_early_fails(tmp_path):
    with pytest.raises(SettleError, match="before its 400 ms window"):
        startup(slow_power_up(tmp_path, stop=200e-3))


@pytest.mark.parametrize("name", ["settled.raw", "confirm.raw"])
def test_unsettled_run_with_a_missing_file_fails(tmp_path, name):
    folder = slow_power_up(tmp_path)
    (folder / name).unlink()
    with pytest.raises(OSError):
        startup(folder)


def test_unsettled_run_with_a_garbled_file_fails(tmp_path):
    folder = slow_power_up(tmp_path)
    text = (folder / "powerup.raw").read_text()
    (folder / "powerup.raw").write_text(text[: len(text) // 2])
    with pytest.raises(Exception) as error:
        startup(folder)
    assert isinstance(error.value, POST_ERRORS)


def test_band_bound_of_exponential():
    # A rising trace fits a 1 % band once y(t) >= y(end) * 0.99 / 1.01, which
    # 1 - exp(-t / 10 ms) reaches at 10 ms * ln(50.5) = 39.2 ms
    time = np.linspace(0, 400e-3, 40001)
    current = FINAL * (1 - np.exp(-time / 10e-3))
    assert band_bound(time, current) == pytest.approx(10e-3 * math.log(50.5), abs=20e-6)


@pytest.mark.parametrize("sign", [-1, 1])
def test_band_bound_of_a_late_step(sign):
    time = np.linspace(0, 10e-3, 1001)
    current = np.where(time < 6e-3, FINAL, FINAL * (1 + sign * 0.05))
    assert band_bound(time, current) == pytest.approx(5.99e-3, abs=1e-9)


def test_band_bound_of_a_flat_trace_is_its_start():
    time = np.linspace(1e-3, 10e-3, 11)
    assert band_bound(time, np.full(11, FINAL)) == pytest.approx(1e-3)


def test_band_bound_of_a_trace_that_ends_at_zero_fails():
    with pytest.raises(MeasureError):
        band_bound([0.0, 1e-3, 2e-3], [FINAL, FINAL, 0.0])
