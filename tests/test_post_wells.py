# ---------------------------------------------------------------------------
# test_post_wells.py: readings of the junction model bench
# ---------------------------------------------------------------------------

import pytest

from hutir.post_wells import report


def log(own_scale=1.0, drop=None):
    lines = []
    for bias, kit in (("0", 300.0), ("0.2", 272.0), ("0.5", 245.0)):
        lines.append(f"capacitance at {bias} V: pw2dn kit {kit} fF own {kit * own_scale} fF, "
                     f"ps2dn kit {kit * 0.8} fF own {kit * 0.8} fF")
    for celsius, kit in (("27", 7.0), ("70", 1967.0)):
        lines.append(f"leakage at {celsius} C: pw2dn kit {kit} fA own {kit} fA, "
                     f"ps2dn kit {kit * 20} fA own {kit * 20} fA")
    return "\n".join(line for line in lines if drop is None or drop not in line)


def test_equal_models_give_zero_error():
    lines = report(log())
    assert "wells_error_pct = 0" in lines
    assert "pw2dn_cap_0p2_kit_ff = 272" in lines


@pytest.mark.parametrize("scale", [0.5, 2.0, 1.02, 0.98])
def test_own_model_off_by_more_than_a_percent_fails(scale):
    with pytest.raises(ValueError, match="differ"):
        report(log(own_scale=scale))


def test_missing_bias_fails():
    with pytest.raises(ValueError, match="no reading at 0.5"):
        report(log(drop="at 0.5 V"))


def test_negative_reading_fails():
    with pytest.raises(ValueError, match="positive"):
        report(log(own_scale=-1.0))


def test_repeated_reading_fails():
    text = log()
    with pytest.raises(ValueError, match="two readings"):
        report(text + "\n" + text.splitlines()[0])
