# ---------------------------------------------------------------------------
# test_cases_raw.py: raw files written from the rc_step case deck
# ---------------------------------------------------------------------------
# The deck tests/cases/rc_step.sp is run in a scratch folder, so no waveform
# is committed. The truncated file is the first 4000 bytes of its output.

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hutir.rawfile import RawFileError, read_plot

DECK = Path(__file__).parent / "cases" / "rc_step.sp"


@pytest.fixture(scope="module")
def rc_step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(DECK, folder)
    subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, check=True,
                   capture_output=True)
    return folder / "rc_step.raw"


def test_rc_step_reads_whole(rc_step):
    plot = read_plot(rc_step)
    assert list(plot.variables) == ["time", "v(in)", "v(out)"]
    assert plot["time"][-1] == pytest.approx(5e-6)
    # 1 us ramp into tau = 1 us, then 4 us of exponential approach
    expected = 1 - (1 - np.exp(-1.0)) * np.exp(-4.0)
    assert plot["v(out)"][-1] == pytest.approx(expected, rel=1e-3)


def test_rc_step_truncated_fails(rc_step, tmp_path):
    truncated = tmp_path / "rc_step_truncated.raw"
    truncated.write_bytes(rc_step.read_bytes()[:4000])
    with pytest.raises(RawFileError):
        read_plot(truncated)
