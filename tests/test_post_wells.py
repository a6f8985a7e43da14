# ---------------------------------------------------------------------------
# test_post_wells.py: readings of the junction bench
# ---------------------------------------------------------------------------

import pytest

from hutir.post_wells import report


def log(scale=1.0, drop=None):
    lines = [f"junction vw: kit 328.04 fF netlist {328.04 * scale} fF",
             "junction vy: kit 69.95 fF netlist 69.95 fF",
             "junction dnwell: kit 162.0 fF netlist 162.0 fF"]
    return "\n".join(line for line in lines if drop is None or drop not in line)


def test_equal_junctions_give_zero_error():
    lines = report(log())
    assert "wells_error_pct = 0" in lines
    assert "vw_kit_ff = 328.04" in lines


@pytest.mark.parametrize("scale, error", [(1.2, 20.0), (0.8, 20.0), (1.02, 2.0), (0.5, 50.0)])
def test_error_is_the_worst_departure_either_way(scale, error):
    lines = report(log(scale))
    worst = float(next(line for line in lines if line.startswith("wells_error_pct")).split("=")[1])
    assert worst == pytest.approx(error, rel=1e-3)


def test_missing_junction_fails():
    with pytest.raises(ValueError, match="no reading of dnwell"):
        report(log(drop="dnwell"))


def test_negative_reading_fails():
    with pytest.raises(ValueError, match="positive"):
        report(log(scale=-1.0))


def test_repeated_reading_fails():
    text = log()
    with pytest.raises(ValueError, match="two readings"):
        report(text + "\n" + text.splitlines()[0])
