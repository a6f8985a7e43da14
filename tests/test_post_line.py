# ---------------------------------------------------------------------------
# test_post_line.py: supply sweep checks of the line bench
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from hutir.measure import MeasureError, line_sensitivity_pct_per_v
from hutir.post_line import check_sweep, read_points
from hutir.rawfile import RawFileError
from hutir.settled import SettleError
from rawcases import write_raw

FINAL    = 5e-9
SUPPLIES = np.round(np.arange(1.62, 1.9801, 0.04), 6)


def currents(slope=0.01):
    return FINAL * (1 + slope * (SUPPLIES - 1.8))


def test_settled_sweep_passes():
    check_sweep(SUPPLIES, currents(), 1.8, FINAL)
    assert line_sensitivity_pct_per_v(SUPPLIES, currents()) == pytest.approx(1, rel=1e-9)


@pytest.mark.parametrize("settled", [FINAL * 1.02, FINAL * 0.98])
def test_sweep_off_the_settled_branch_fails(settled):
    with pytest.raises(SettleError, match="against the settled"):
        check_sweep(SUPPLIES, currents(), 1.8, settled)


def test_current_outside_range_fails():
    dead = currents()
    dead[0] = 1e-12
    with pytest.raises(SettleError, match="at 1.62 V"):
        check_sweep(SUPPLIES, dead, 1.8, FINAL)


@pytest.mark.parametrize("supplies, values, message", [
    (SUPPLIES[:6], currents()[:6], "needs 7"),
    (SUPPLIES[1:], currents()[1:], "not 1.62 to 1.98"),
    (SUPPLIES[:-1], currents()[:-1], "not 1.62 to 1.98"),
    (SUPPLIES[::-1], currents()[::-1], "not increasing"),
])
def test_incomplete_sweep_fails(supplies, values, message):
    with pytest.raises(MeasureError, match=message):
        check_sweep(supplies, values, 1.8, FINAL)


def test_settled_supply_outside_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        check_sweep(SUPPLIES, currents(), 2.0, FINAL)


def test_settled_supply_at_sweep_end_passes():
    supplies = np.array(SUPPLIES, dtype=float)
    supplies[-1] -= 1e-9
    check_sweep(supplies, currents(), 1.98, FINAL)


def test_garbled_current_fails():
    garbled = currents()
    garbled[3] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        check_sweep(SUPPLIES, garbled, 1.8, FINAL)


# ---------------------------------------------------------------------------
# Supply points
# ---------------------------------------------------------------------------

def write_points(folder, supplies):
    """line.raw with one operating point for each supply, in the given order."""
    path = folder / "line.raw"
    text = ""
    for supply in supplies:
        write_raw(path, "Operating Point", {"i(vmeas)": FINAL * supply / 1.8, "v(vdd)": supply,
                                            "v(xdut.vq)": 0.9 + 0.002 * (supply - 1.8)})
        text += path.read_text()
    path.write_text(text)
    return folder


@pytest.mark.parametrize("supplies", [[1.62, 1.8, 1.98], [1.98, 1.62, 1.8]])
def test_points_read_in_supply_order(tmp_path, supplies):
    points = read_points(write_points(tmp_path, supplies))
    assert points["supply"] == pytest.approx([1.62, 1.8, 1.98])
    assert points["current"] == pytest.approx(FINAL * points["supply"] / 1.8)
    assert np.polyfit(points["supply"], points["vq"], 1)[0] == pytest.approx(0.002)


def test_missing_or_garbled_points_fail(tmp_path):
    with pytest.raises(OSError):
        read_points(tmp_path)
    write_raw(tmp_path / "line.raw", "Operating Point", {"i(vmeas)": FINAL, "v(vdd)": 1.8})
    with pytest.raises(KeyError):
        read_points(tmp_path)
    (tmp_path / "line.raw").write_text("")
    with pytest.raises(RawFileError):
        read_points(tmp_path)
