# ---------------------------------------------------------------------------
# test_post_ripple.py: worst ripple over 10 Hz to 10 kHz and inner nets
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hutir.measure import MeasureError
from hutir.post_ripple import NETS, ripple, transfer, worst_ripple
from rawcases import write_raw, write_run

FINAL     = 5e-9
FREQUENCY = np.logspace(0, 5, 101)


def response(peaks):
    """0.1 %/V everywhere plus a given |dI/dV| in %/V at chosen points."""
    values = np.full(len(FREQUENCY), 1e-3 * FINAL, dtype=complex)
    for frequency, percent in peaks.items():
        index = int(np.argmin(np.abs(FREQUENCY - frequency)))
        values[index] = -1j * percent / 100 * FINAL
    return values


def test_peak_inside_band():
    assert worst_ripple(FREQUENCY, response({1e3: 12.0}), FINAL) == pytest.approx((1e3, 12.0))


def test_peaks_outside_band_are_ignored():
    values = response({1.0: 90.0, 5.0: 80.0, 20e3: 70.0, 1e5: 60.0, 1e3: 12.0})
    assert worst_ripple(FREQUENCY, values, FINAL) == pytest.approx((1e3, 12.0))


@pytest.mark.parametrize("edge", [10.0, 10e3])
def test_band_edges_count(edge):
    assert worst_ripple(FREQUENCY, response({edge: 40.0}), FINAL) == pytest.approx((edge, 40.0))


@pytest.mark.parametrize("peaks, where", [({100.0: 30.0, 3e3: 20.0}, 100.0),
                                          ({100.0: 20.0, 3e3: 30.0}, 3e3)])
def test_larger_of_two_peaks(peaks, where):
    nearest = FREQUENCY[np.argmin(np.abs(FREQUENCY - where))]
    assert worst_ripple(FREQUENCY, response(peaks), FINAL) == pytest.approx((nearest, 30.0))


def test_scales_with_settled_current():
    values = response({1e3: 12.0})
    assert worst_ripple(FREQUENCY, values, 2 * FINAL)[1] == pytest.approx(6.0)


@pytest.mark.parametrize("frequency, values, current", [
    (FREQUENCY[:60], response({})[:60], FINAL),
    (FREQUENCY[30:], response({})[30:], FINAL),
    (FREQUENCY, np.where(FREQUENCY > 100, math.nan, 1e-12), FINAL),
    (FREQUENCY, response({}), 0.0),
    (FREQUENCY, response({})[:-1], FINAL),
])
def test_bad_input_fails(frequency, values, current):
    with pytest.raises(MeasureError):
        worst_ripple(frequency, values, current)


# ---------------------------------------------------------------------------
# Inner nets
# ---------------------------------------------------------------------------

def test_transfer_divides_by_the_supply():
    supply = np.full(len(FREQUENCY), 0.5 + 0j)
    node = np.full(len(FREQUENCY), 2e-3 + 0j)
    node[40] = -6e-3j
    assert transfer(FREQUENCY, supply, node, FREQUENCY[40]) == pytest.approx(0.012)
    assert transfer(FREQUENCY, supply, node, FREQUENCY[41]) == pytest.approx(0.004)


@pytest.mark.parametrize("at, supply, node", [
    (123.0, np.ones(len(FREQUENCY)), np.ones(len(FREQUENCY))),
    (FREQUENCY[10], np.ones(len(FREQUENCY)), np.ones(len(FREQUENCY) - 1)),
    (FREQUENCY[10], np.zeros(len(FREQUENCY)), np.ones(len(FREQUENCY))),
    (FREQUENCY[10], np.ones(len(FREQUENCY)), np.full(len(FREQUENCY), math.nan)),
])
def test_bad_transfer_fails(at, supply, node):
    with pytest.raises(MeasureError):
        with np.errstate(divide="ignore", invalid="ignore"):
            transfer(FREQUENCY, supply, node, at)


def write_sweep(folder, peaks, shares, drop=None):
    """ripple.raw with I_OUT and every net at share (in V/V) of a 1 V supply."""
    vectors = {"frequency": FREQUENCY + 0j, "i(vmeas)": response(peaks),
               "v(vdd)": np.ones(len(FREQUENCY), dtype=complex)}
    for net in NETS:
        if net != drop:
            vectors[f"v(xdut.{net})"] = np.full(len(FREQUENCY), shares.get(net, 1e-4) + 0j)
    write_raw(folder / "ripple.raw", "AC Analysis", vectors)
    return folder


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_ripple_reports_nets_at_the_peak(tmp_path):
    folder = write_sweep(write_run(tmp_path), {2e3: 25.0, 20.0: 10.0}, {"vq": 0.015, "vy": 0.004})
    printed = figures(ripple(folder))
    assert printed["ripple_pct_per_v"] == pytest.approx(25.0)
    nearest = FREQUENCY[np.argmin(np.abs(FREQUENCY - 2e3))]
    assert printed["ripple_peak_hz"] == pytest.approx(nearest, rel=1e-3)
    assert printed["ripple_vq_mv_per_v"] == pytest.approx(15.0)
    assert printed["ripple_vy_mv_per_v"] == pytest.approx(4.0)
    assert printed["ripple_vp_mv_per_v"] == pytest.approx(0.1)


def test_ripple_without_a_net_fails(tmp_path):
    folder = write_sweep(write_run(tmp_path), {2e3: 25.0}, {}, drop="vw")
    with pytest.raises(KeyError):
        ripple(folder)
