# ---------------------------------------------------------------------------
# test_post_code_lsb.py: code step of the settled output
# ---------------------------------------------------------------------------

import pytest

from hutir.post_code_lsb import code_step
from hutir.settled import SettleError


def test_step_down_is_negative():
    assert code_step((5.0e-9, 4.9e-9)) == pytest.approx(-2.0)


def test_step_up_is_positive():
    assert code_step((4.9e-9, 5.0e-9)) == pytest.approx(2.0408, rel=1e-4)


def test_zero_current_fails():
    with pytest.raises(SettleError, match="positive"):
        code_step((5.0e-9, 0.0))
