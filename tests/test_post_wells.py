# ---------------------------------------------------------------------------
# test_post_wells.py: readings of the junction bench
# ---------------------------------------------------------------------------

import pytest

from hutir.post_wells import report


def log(scale=1.0, drop=None, own=1.0, leak=1.0):
    lines = [f"junction vw: kit 328.04 fF netlist {328.04 * scale} fF own {328.04 * own} fF",
             "junction vy: kit 69.95 fF netlist 69.95 fF own 69.95 fF",
             "junction dnwell: kit 162.0 fF netlist 162.0 fF own 162.0 fF",
             "leakage vw: kit 8.6022 fA own 8.6022 fA",
             f"leakage vy: kit 2.16865 fA own {2.16865 * leak} fA",
             "leakage dnwell: kit 128.798 fA own 128.798 fA"]
    return "\n".join(line for line in lines if drop is None or drop not in line)


def figure(lines, name):
    return float(next(line for line in lines if line.startswith(name + " ")).split("=")[1])


def test_equal_junctions_give_zero_error():
    lines = report(log())
    assert "wells_error_pct = 0" in lines
    assert "vw_kit_ff = 328.04" in lines


@pytest.mark.parametrize("scale, error", [(1.2, 20.0), (0.8, 20.0), (1.02, 2.0), (0.5, 50.0)])
def test_error_is_the_worst_departure_either_way(scale, error):
    lines = report(log(scale))
    assert figure(lines, "wells_error_pct") == pytest.approx(error, rel=1e-3)
    assert figure(lines, "wells_own_error_pct") == 0


@pytest.mark.parametrize("own, leak, error", [(1.05, 1.0, 5.0), (1.0, 0.9, 10.0), (0.99, 1.2, 20.0)])
def test_own_error_is_the_worst_of_capacitance_and_leakage(own, leak, error):
    lines = report(log(own=own, leak=leak))
    assert figure(lines, "wells_own_error_pct") == pytest.approx(error, rel=1e-3)
    assert figure(lines, "wells_error_pct") == 0
    assert figure(lines, "vy_own_leak_fa") == pytest.approx(2.16865 * leak, rel=1e-4)


@pytest.mark.parametrize("drop", ["junction dnwell", "leakage dnwell"])
def test_missing_reading_fails(drop):
    with pytest.raises(ValueError, match="no reading of dnwell"):
        report(log(drop=drop))


def test_negative_reading_fails():
    with pytest.raises(ValueError, match="positive"):
        report(log(scale=-1.0))


def test_repeated_reading_fails():
    text = log()
    with pytest.raises(ValueError, match="two readings"):
        report(text + "\n" + text.splitlines()[0])
