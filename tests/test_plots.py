# ---------------------------------------------------------------------------
# test_plots.py: datasheet curves, their inputs and captions
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from hutir import plots
from hutir.plots import (PlotError, find_run, make_all, model_sweep, noise_density,
                         ripple_response, trim_points)
from hutir.trim import CODES
from rawcases import write_raw, write_run
from trimcases import current, write_search

FINAL = 5e-9


def signoff_out(runs, bench, corner, name=None):
    """The run folder that signoff sim writes, with its netlists."""
    out = runs / f"{bench}_{corner}"
    (out / "netlists").mkdir(parents=True)
    (out / "netlists" / "hutir_scm.spice").write_text("* extracted\n")
    (out / "netlists" / "hutir_vref.schematic.spice").write_text("* schematic\n")
    folder = out / "spec" / bench / (name or corner)
    folder.mkdir(parents=True)
    return folder


def write_trim(runs, corner, code=12):
    folder = signoff_out(runs, "trim", corner, f"{corner}_vdd_1.8")
    for temperature in (0, 70):
        (folder / f"search_{temperature}c").mkdir()
        write_search(folder / f"search_{temperature}c" / "search.raw", temperature)
    (folder / "trimmed").mkdir()
    write_run(folder / "trimmed", operating=current(code, 27))
    for other in (0, 16, 31):
        write_raw(folder / "trimmed" / f"report_{other}.raw", "Operating Point",
                  {"i(vmeas)": current(other, 27)})
    (folder / "command.log").write_text(f"code = {code}\ntc_ppm = 1.0\n")
    return folder


def write_ripple(runs, corner, gain=0.1):
    folder = signoff_out(runs, "ripple", corner)
    write_run(folder, operating=FINAL)
    frequency = np.logspace(0, 5, 101)
    write_raw(folder / "ripple.raw", "AC Analysis",
              {"frequency": frequency + 0j, "i(vmeas)": np.full(101, gain * FINAL + 0j),
               "v(vdd)": np.full(101, 1 + 0j)})
    return folder


def write_noise(runs, corner):
    folder = signoff_out(runs, "noise", corner)
    frequency = np.logspace(0, 5, 51)
    write_raw(folder / "noise.raw", "Noise Spectral Density Curves",
              {"frequency": frequency, "onoise_spectrum": np.full(51, 0.5e-12)})
    return folder


def write_startup(runs, corner):
    for temperature in (0, 70):
        folder = signoff_out(runs, "startup", corner, f"{corner}_temp_{temperature}") \
            if temperature == 0 else runs / f"startup_{corner}" / "spec" / "startup" / \
            f"{corner}_temp_{temperature}"
        folder.mkdir(parents=True, exist_ok=True)
        write_run(folder, operating=FINAL)


def write_model(base, corner, rows=None):
    path = base / corner / "tc_sweep.csv"
    path.parent.mkdir(parents=True)
    rows = rows or [(0, 5.0, 5.1), (35, 5.05, 5.08), (70, 5.1, 5.0)]
    path.write_text("temperature_c,i_model_na,i_transistor_na\n"
                    + "".join(f"{t},{m},{x}\n" for t, m, x in rows))
    return path


@pytest.fixture
def runs(tmp_path):
    runs = tmp_path / "runs"
    for corner in plots.CORNERS:
        write_trim(runs, corner)
        write_ripple(runs, corner)
    for corner in ("tt", "slow_cold"):
        write_startup(runs, corner)
    write_noise(runs, "tt")
    return runs


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def test_trim_points_give_tc_and_27c_currents(runs):
    codes, tc, cold, hot, code, at_27c = trim_points(
        find_run(runs, "trim", "tt").folder)
    assert list(codes) == list(CODES) and code == 12
    # The synthetic slope is 2e-5 per code per C away from code 12
    assert tc[12] == pytest.approx(0, abs=1e-9)
    assert tc[22] == pytest.approx(200, rel=0.01)
    assert tc[2] == pytest.approx(-200, rel=0.01)
    assert sorted(at_27c) == [0, 12, 16, 31]
    assert at_27c[16] == pytest.approx(current(16, 27))


@pytest.mark.parametrize("gain, expected", [(0.1, 10.0), (0.3, 30.0)])
def test_ripple_response_in_percent_per_volt(tmp_path, gain, expected):
    folder = write_ripple(tmp_path, "tt", gain)
    frequency, response = ripple_response(folder)
    assert len(frequency) == 101
    assert response == pytest.approx(np.full(101, expected))


def test_noise_density_is_read(tmp_path):
    frequency, density = noise_density(write_noise(tmp_path, "tt"))
    assert density == pytest.approx(np.full(51, 0.5e-12))


def test_model_sweep_is_read(tmp_path):
    pattern = tmp_path / "{corner}" / "tc_sweep.csv"
    write_model(tmp_path, "tt")
    temperature, model, transistors = model_sweep("tt", pattern)
    assert list(temperature) == [0, 35, 70]
    assert list(model) == [5.0, 5.05, 5.1] and list(transistors) == [5.1, 5.08, 5.0]


def test_missing_model_sweep_fails_plainly(tmp_path):
    with pytest.raises(PlotError, match="missing .*tc_sweep.csv, which the model bench writes"):
        model_sweep("tt", tmp_path / "{corner}" / "tc_sweep.csv")


@pytest.mark.parametrize("text", [
    "temperature_c,i_model_na\n0,5.0\n70,5.1\n",
    "temperature_c,i_model_na,i_transistor_na\n0,5.0,x\n70,5.1,5.0\n",
    "temperature_c,i_model_na,i_transistor_na\n70,5.0,5.0\n0,5.1,5.0\n",
    "temperature_c,i_model_na,i_transistor_na\n",
])
def test_garbled_model_sweep_fails(tmp_path, text):
    path = tmp_path / "tt" / "tc_sweep.csv"
    path.parent.mkdir()
    path.write_text(text)
    with pytest.raises(PlotError):
        model_sweep("tt", tmp_path / "{corner}" / "tc_sweep.csv")


def test_missing_run_fails(tmp_path):
    with pytest.raises(PlotError, match="run make plots"):
        find_run(tmp_path, "ripple", "tt")


def test_truncated_raw_file_fails(tmp_path):
    folder = write_ripple(tmp_path, "tt")
    text = (folder / "ripple.raw").read_text()
    (folder / "ripple.raw").write_text(text[: len(text) // 2])
    with pytest.raises(PlotError):
        ripple_response(folder)


# ---------------------------------------------------------------------------
# Figures and captions
# ---------------------------------------------------------------------------

def test_figures_and_captions(runs, tmp_path, monkeypatch):
    model = tmp_path / "model"
    for corner in plots.CORNERS:
        write_model(model, corner)
    monkeypatch.setattr(plots, "MODEL_SWEEP", model / "{corner}" / "tc_sweep.csv")
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    out = tmp_path / "out"
    captions, failures = make_all(runs, out)
    assert failures == []
    assert sorted(captions) == sorted(plots.FIGURES)
    for name in plots.FIGURES:
        png = out / name
        assert png.stat().st_size < plots.SIZE_LIMIT
        # PNG header: width and height in pixels at bytes 16 to 24
        header = png.read_bytes()[16:24]
        assert (int.from_bytes(header[:4], "big"), int.from_bytes(header[4:], "big")) == (600, 400)
    cited = captions["ripple.png"][0]
    assert "ripple bench, tt" in cited
    assert "extracted hutir_scm; schematic hutir_vref" in cited
    assert "at 0 C" in captions["startup.png"][0]


def test_missing_model_leaves_the_other_figures(runs, tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "MODEL_SWEEP", tmp_path / "none" / "{corner}" / "tc_sweep.csv")
    captions, failures = make_all(runs, tmp_path / "out")
    assert "iout_temperature.png" not in captions and len(captions) == 4
    assert len(failures) == 1 and failures[0].startswith("iout_temperature.png: missing")
