# ---------------------------------------------------------------------------
# test_trim.py: trim search decks, checks and code pick
# ---------------------------------------------------------------------------

import re
import shutil

import numpy as np
import pytest

from hutir import trim
from hutir.trim import (CODES, REPORTED_CODES, SETTLE, SWEEP_TEMPERATURES, TrimError, bits,
                        checked_sweep, search_deck, trimmed_deck, two_point_tc_ppm)
from rawcases import write_raw
from trimcases import BEST_CODE, current, fake_ngspice, write_points

def figures(lines):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines if not line.startswith("note:"))}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_bits_are_tc4_first():
    assert bits(16) == [1, 0, 0, 0, 0]
    assert bits(5) == [0, 0, 1, 0, 1]
    assert bits(31) == [1, 1, 1, 1, 1]
    for code in (-1, 32):
        with pytest.raises(TrimError):
            bits(code)


def netlist_file(folder, top=False):
    """A stand-in for signoff's netlist, with or without a drawn top level."""
    path = folder / "cells.spice"
    path.write_text(".subckt hutir vdd vss iout tc4 tc3 tc2 tc1 tc0\nX0 xstart_mw1 xstart_seed vw vss "
                    "sky130_fd_pr__nfet_01v8 w=0.5 l=20\n.ends\n" if top else "* leaves\n")
    return path


def test_search_deck_steps_every_code(tmp_path):
    deck = search_deck("h.spice", netlist_file(tmp_path), 70, 1.8)
    assert re.search(r"^\.temp 70$", deck, re.M)
    assert re.search(r"^\.param trim_vdd = 1\.8$", deck, re.M)
    assert deck.count("write search.raw") == len(CODES)
    assert re.search(r"^vtc4 code4 0 dc \{1\*trim_vdd\}", deck, re.M)
    assert re.search(r"^vtc0 code0 0 dc \{0\*trim_vdd\}", deck, re.M)
    # Settled by the shared block, and reset so that the points carry device currents
    assert deck.count(f".include {SETTLE}") == 1
    assert re.search(r"^\.control\ndelete all\nreset\nsave all\n", deck, re.M)
    steps = re.findall(r"((?:alter @vtc\d\[dc\] = \S+\n){5})op\nwrite search.raw", deck)
    for code, step in zip(CODES, steps):
        driven = [float(value) for value in re.findall(r"= (\S+)", step)]
        assert driven == [1.8 * bit for bit in bits(code)]
    assert len(steps) == len(CODES)


def test_drawn_top_deck_inlines_flat_names(tmp_path):
    deck = search_deck("h.spice", netlist_file(tmp_path, top=True), 70, 1.8)
    assert f".include {SETTLE}" not in deck
    assert "hutir.spice" not in deck
    assert "v(xdut.xstart_seed)" in deck and "xdut.xstart.seed" not in deck


def test_schematic_top_keeps_hierarchical_names(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt hutir vdd vss iout tc4 tc3 tc2 tc1 tc0\n"
                    "xstart vdd vp vw vy vg vss hutir_startup\n.ends\n")
    deck = search_deck("h.spice", path, 70, 1.8)
    assert f".include {SETTLE}" in deck
    assert "hutir.spice" not in deck


def test_trimmed_deck_powers_up_at_its_code(tmp_path):
    deck = trimmed_deck("h.spice", netlist_file(tmp_path), 5, 1.62, neighbours=(4, 6))
    assert re.search(r"^\.temp 27$", deck, re.M)
    pins = re.findall(r"^vtc(\d) code\d 0 dc \{(\d)\*trim_vdd\}", deck, re.M)
    assert pins == [("4", "0"), ("3", "0"), ("2", "1"), ("1", "0"), ("0", "1")]
    assert deck.count("write sweep") == len(SWEEP_TEMPERATURES) * (1 + len(REPORTED_CODES))
    assert deck.count("set temp = 70\nop\nwrite sweep_31.raw") == 1
    assert "dc temp" not in deck
    assert re.findall(r"^write near_(\d+)\.raw$", deck, re.M) == ["4", "6"]
    # Code 6 is 00110
    assert "alter @vtc2[dc] = 1.62\nalter @vtc1[dc] = 1.62\nalter @vtc0[dc] = 0\nop\nwrite near_6.raw" in deck


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_errors_fail_the_run(tmp_path):
    good = "trim run test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    trim.run_ngspice(tmp_path / "good", good)
    assert "set num_threads=1" in (tmp_path / "good" / ".spiceinit").read_text()
    with pytest.raises(TrimError):
        trim.run_ngspice(tmp_path / "bad", good.replace("op\n", "op\nlet x = nosuchvector\n"))
    with pytest.raises(TrimError):
        trim.run_ngspice(tmp_path / "quit", good.replace("op\n", "op\nquit 1\n"))


def test_ngspice_must_exist(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        trim.run_ngspice(tmp_path / "run", "title\n.end\n")


# ---------------------------------------------------------------------------
# Sweep checks
# ---------------------------------------------------------------------------

def test_sweep_must_meet_the_search(tmp_path):
    cold = np.array([current(code, 0) for code in CODES])
    hot = np.array([current(code, 70) for code in CODES])
    values = [current(7, temperature) for temperature in SWEEP_TEMPERATURES]
    path = tmp_path / "sweep.raw"
    write_points(path, values)
    temperatures, currents = checked_sweep(path, 7, cold, hot)
    assert np.array_equal(temperatures, SWEEP_TEMPERATURES)

    with pytest.raises(TrimError, match="70 C"):
        checked_sweep(path, 7, cold, hot * 1.01)
    write_points(path, values[:-1])
    with pytest.raises(TrimError, match="covers"):
        checked_sweep(path, 7, cold, hot)


# ---------------------------------------------------------------------------
# Whole bench
# ---------------------------------------------------------------------------

def iref_step(low, high, code):
    """I_REF change at 27 C per code, in % of code's."""
    return (current(high, 27) - current(low, 27)) / (high - low) / current(code, 27) * 100


def test_two_point_tc_is_signed():
    # The synthetic slope is 2e-5 per code per C about a mean of I at 35 C
    for code in (BEST_CODE - 3, BEST_CODE + 2):
        tc = two_point_tc_ppm(current(code, 0), current(code, 70))
        assert tc == pytest.approx(20 * (code - BEST_CODE), rel=1e-9)


def test_trim_picks_flattest_code(monkeypatch, signoff_run):
    monkeypatch.setattr(trim, "run_ngspice", fake_ngspice())
    printed = figures(trim.trim())
    assert printed["code"] == BEST_CODE
    assert printed["tc_ppm"] == pytest.approx(0, abs=1e-6)
    assert printed["iref_27c_na"] == pytest.approx(current(BEST_CODE, 27) * 1e9, rel=1e-5)
    # One LSB about code 12 moves TC by 20 ppm/C and I_REF by about 1.026 %
    assert printed["tc_lsb_ppm"] == pytest.approx(20, rel=1e-3)
    expected = iref_step(BEST_CODE - 1, BEST_CODE + 1, BEST_CODE)
    assert expected == pytest.approx(1.026, abs=0.001)
    assert printed["iref_lsb_pct"] == pytest.approx(expected, rel=1e-3)
    # A straight line about 35 C has a box TC equal to its relative slope
    for other, tc in zip(REPORTED_CODES, (240, 80, 380)):
        assert printed[f"tc_code{other}_ppm"] == pytest.approx(tc, rel=1e-4)
        assert printed[f"iref_27c_code{other}_na"] == pytest.approx(current(other, 27) * 1e9,
                                                                    rel=1e-5)


def test_codes_off_the_settled_state_are_left_out(monkeypatch, signoff_run):
    # The best code leaves the range at 0 C, its neighbour keeps an injector on
    override = {0: {BEST_CODE: (2e-9, 1e-16), BEST_CODE + 1: (current(BEST_CODE + 1, 0), 1e-9)}}
    monkeypatch.setattr(trim, "run_ngspice", fake_ngspice(override))
    lines = trim.trim()
    printed = figures(lines)
    assert printed["code"] == BEST_CODE - 1
    assert sum(line.startswith("note: code") for line in lines) == 2
    # Code 12 is rejected, so the step is taken towards code 10 alone
    assert not (signoff_run / "trimmed" / f"near_{BEST_CODE}.raw").exists()
    assert printed["tc_lsb_ppm"] == pytest.approx(20, rel=1e-3)
    assert printed["iref_lsb_pct"] == pytest.approx(
        iref_step(BEST_CODE - 2, BEST_CODE - 1, BEST_CODE - 1), rel=1e-3)


def test_sweep_off_the_search_fails(monkeypatch, signoff_run):
    monkeypatch.setattr(trim, "run_ngspice", fake_ngspice(sweep_error=1.01))
    with pytest.raises(TrimError):
        trim.trim()


def test_search_that_disagrees_with_its_power_up_fails(monkeypatch, signoff_run):
    override = {70: {16: (current(16, 70) * 1.01, 1e-16)}}
    monkeypatch.setattr(trim, "run_ngspice", fake_ngspice(override))
    with pytest.raises(TrimError, match="code 16"):
        trim.trim()


def test_main_prints_nothing_on_failure(monkeypatch, capsys, signoff_run):
    monkeypatch.setattr(trim, "run_ngspice", fake_ngspice(sweep_error=1.01))
    with pytest.raises(SystemExit) as exit_info:
        trim.main()
    assert exit_info.value.code not in (0, None)
    assert capsys.readouterr().out == ""
