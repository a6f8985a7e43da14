# ---------------------------------------------------------------------------
# test_post_vref_leak.py: code sweep parsing of the vref_leak bench
# ---------------------------------------------------------------------------

import pytest

from hutir.post_vref_leak import CODES, code_sweep


def sweep_log(values):
    return "\n".join(f"code {code}: V_X {value} mV" for code, value in enumerate(values))


def test_sweep_in_code_order():
    values = [66.0 + 0.3 * code for code in range(CODES)]
    lines = sweep_log(values).splitlines()
    text = "\n".join(reversed(lines)) + "\nnoise line\n"
    assert code_sweep(text) == pytest.approx(values)


def test_missing_code_fails():
    values = [66.0 + 0.3 * code for code in range(CODES)]
    lines = sweep_log(values).splitlines()
    del lines[7]
    with pytest.raises(ValueError, match=r"\[7\]"):
        code_sweep("\n".join(lines))


def test_garbled_value_is_not_read():
    values = [66.0 + 0.3 * code for code in range(CODES)]
    text = sweep_log(values).replace("code 3: V_X 66.9 mV", "code 3: V_X nan-ish mV")
    with pytest.raises(ValueError):
        code_sweep(text)
