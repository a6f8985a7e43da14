# ---------------------------------------------------------------------------
# test_settled.py: settled-state guards and the mismatch post
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from hutir import post_mismatch
from hutir.settled import AC_MATCH, INJECTORS, SettleError, injectors, run_folder, settled_output
from rawcases import FINAL, injector_name, write_raw, write_run

# ---------------------------------------------------------------------------
# Guards
# ---------------------------------------------------------------------------

def test_settled_run_passes(tmp_path):
    assert settled_output(write_run(tmp_path)) == pytest.approx(FINAL)


def test_power_up_ending_off_the_operating_point_fails(tmp_path):
    write_run(tmp_path, operating=FINAL * 1.005)
    with pytest.raises(SettleError, match="power-up"):
        settled_output(tmp_path)


def test_ac_benches_allow_one_percent(tmp_path):
    write_run(tmp_path, operating=FINAL * 1.005)
    assert settled_output(tmp_path, match=AC_MATCH) == pytest.approx(FINAL * 1.005)
    write_run(tmp_path, operating=FINAL * 1.015)
    with pytest.raises(SettleError, match="power-up"):
        settled_output(tmp_path, match=AC_MATCH)


def test_slow_tail_fails_on_drift(tmp_path):
    # Ends 0.18 % short, within the end match, but moves 0.22 % in the last fifth
    time = np.linspace(0, 20e-3, 401)
    write_run(tmp_path, powerup=FINAL * (1 - 0.1 * np.exp(-time / 5e-3)))
    with pytest.raises(SettleError, match="drifts"):
        settled_output(tmp_path)


@pytest.mark.parametrize("current", [2e-9, 11e-9, 0.0, -FINAL])
def test_current_outside_range_fails(tmp_path, current):
    time = np.linspace(0, 20e-3, 401)
    write_run(tmp_path, powerup=np.full_like(time, current), operating=current)
    with pytest.raises(SettleError, match="outside"):
        settled_output(tmp_path)


@pytest.mark.parametrize("current", [2e-12, -2e-12])
def test_injector_still_on_fails(tmp_path, current):
    write_run(tmp_path, injector=current)
    with pytest.raises(SettleError, match="injector"):
        settled_output(tmp_path)


def test_missing_injector_fails(tmp_path):
    write_run(tmp_path, skip=(INJECTORS[-1],))
    with pytest.raises(SettleError, match=INJECTORS[-1]):
        settled_output(tmp_path)


def test_confirming_transient_that_walks_away_fails(tmp_path):
    short = np.linspace(0, 2e-3, 41)
    write_run(tmp_path, confirm=FINAL * (1 + 0.02 * short / short[-1]))
    with pytest.raises(SettleError, match="confirming"):
        settled_output(tmp_path)


def test_missing_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "confirm.raw").unlink()
    with pytest.raises(OSError):
        settled_output(tmp_path)


def test_truncated_file_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "powerup.raw"
    path.write_text(path.read_text()[:-200])
    with pytest.raises(ValueError):
        settled_output(tmp_path)


def test_run_folder_needs_signoff_dir(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SettleError):
        run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(SettleError):
        run_folder()


# ---------------------------------------------------------------------------
# Mismatch post
# ---------------------------------------------------------------------------

def with_rail(folder, vq=0.9, vw=0.68):
    """The run's settled.raw again, with the rail and vw added."""
    point = {"v(vdd)": 1.8, "i(vmeas)": 5e-9, "v(xdut.vq)": vq, "v(xdut.vw)": vw}
    point.update({injector_name(device): 1e-16 for device in INJECTORS})
    write_raw(folder / "settled.raw", "Operating Point", point)
    return folder


@pytest.mark.parametrize("vq, vw, offset", [(0.9, 0.68, "220"), (0.68, 0.9, "-220")])
def test_mismatch_post_prints_settled_current(monkeypatch, capsys, tmp_path, vq, vw, offset):
    monkeypatch.setenv("SIGNOFF_DIR", str(with_rail(write_run(tmp_path), vq, vw)))
    post_mismatch.main()
    assert capsys.readouterr().out.split("\n")[:2] == ["iref_na = 5", f"vq_vw_mv = {offset}"]


def test_mismatch_post_fails_without_rail(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path)))
    with pytest.raises(SystemExit) as exit_info:
        post_mismatch.main()
    assert exit_info.value.code not in (0, None)
    assert capsys.readouterr().out == ""


def test_mismatch_post_fails_without_figure(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path, injector=1e-9)))
    with pytest.raises(SystemExit) as exit_info:
        post_mismatch.main()
    assert exit_info.value.code not in (0, None)
    assert capsys.readouterr().out == ""

# ---------------------------------------------------------------------------
# Injectors of an extracted start-up
# ---------------------------------------------------------------------------

EXTRACTED = """\
.subckt hutir_rail vdd vp vb vq vw vss
X0 vw vb kd vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt hutir_startup vdd vp vw vy vg vss
X1 mp1 kick vp vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58
+ w=0.5 l=20
X4 mw1 seed vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=20
X9 mw1 seed vw vss sky130_fd_pr__nfet_01v8 w=0.5 l=20
X10 vdd seed sky130_fd_pr__cap_mim_m3_1 l=4 w=4
.ends
"""


def test_extracted_injectors_found_by_their_nets(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert injectors(tmp_path) == ("xstart.x9", "xstart.x1")


FLAT = """\
.subckt hutir vdd vss iout tc4 tc3 tc2 tc1 tc0
X0 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25
X1 xstart_mw1 xstart_seed vw vss sky130_fd_pr__nfet_01v8 w=0.5 l=20
X2 vp vg xmir_m5d vss sky130_fd_pr__nfet_01v8 w=4 l=1
X3 vp xstart_kick xstart_mp1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20
.ends
"""


def test_flat_top_level_injectors_found_by_their_gates(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    (tmp_path / "cells.spice").write_text(FLAT)
    assert injectors(tmp_path) == ("x1", "x3")


def test_flat_top_level_before_the_extracted_startup(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    (tmp_path / "cells.spice").write_text(EXTRACTED + FLAT)
    assert injectors(tmp_path) == ("x1", "x3")


def test_schematic_names_without_a_startup_netlist(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert injectors(tmp_path) == INJECTORS
    (tmp_path / "cells.spice").write_text(EXTRACTED.split(".subckt hutir_startup")[0])
    assert injectors(tmp_path) == INJECTORS


def test_two_devices_on_an_injected_net_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    (tmp_path / "cells.spice").write_text(EXTRACTED.replace("mw1 seed vdd", "mw1 seed vw"))
    with pytest.raises(SettleError, match="2 nfets of hutir_startup on vw"):
        injectors(tmp_path)


def test_probe_copy_takes_the_extracted_startup(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    (tmp_path / "cells.spice").write_text(EXTRACTED + FLAT)
    (tmp_path / "run.sp").write_text("* stability\nxdut vdd 0 iout tc4 tc3 tc2 tc1 tc0 hutir_probe\n.end\n")
    assert injectors(tmp_path) == ("xstart.x9", "xstart.x1")
