# ---------------------------------------------------------------------------
# test_wells.py: junction capacitors swapped for diodes
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from hutir import trim
from hutir.trim import TrimError
from hutir.wells import MODELS, OUTPUT, WellsError, drawn_wells, write_netlist

CASES = Path(__file__).parent / "cases"
DRAWN = CASES / "wells_drawn.inc"


def lines_of(cell, text):
    """Lines of one subcircuit, .subckt to .ends."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {cell} "))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return lines[start:end + 1]


# ---------------------------------------------------------------------------
# Replacement
# ---------------------------------------------------------------------------

def test_every_junction_becomes_a_diode_at_the_drawn_size(tmp_path):
    out = write_netlist(tmp_path, CASES / "wells_cells.spice", DRAWN)
    assert out == tmp_path / OUTPUT
    text = out.read_text()
    assert f".include {MODELS}" in text.splitlines()
    for cell in ("hutir", "hutir_vref"):
        lines = lines_of(cell, text)
        assert "Dpw_vw vw vq hutir_pw2dn area=829.209 pj=125.76" in lines
        assert "Dpw_vy vy vq hutir_pw2dn area=154.304 pj=63.7" in lines
        assert "Ddnw vss vq hutir_ps2dn area=1294.35 pj=148.48" in lines
        assert not any(line.startswith(("Cpw_", "Cdnw")) for line in lines)


def test_other_lines_are_kept(tmp_path):
    source = (CASES / "wells_cells.spice").read_text().splitlines()
    text = write_netlist(tmp_path, CASES / "wells_cells.spice", DRAWN).read_text()
    kept = [line for line in source if not line.startswith(("Cpw_", "Cdnw"))]
    assert [line for line in text.splitlines() if line in kept] == kept
    assert lines_of("hutir_scm", text) == lines_of("hutir_scm", "\n".join(source))


def test_models_hold_both_diodes_without_series_resistance():
    text = MODELS.read_text()
    for model in ("hutir_pw2dn", "hutir_ps2dn"):
        assert f".model {model} d " in text
    cards = " ".join(line for line in text.splitlines() if not line.startswith("*"))
    assert not re.search(r"\brs\s*=", cards)


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_missing_capacitor_fails(tmp_path):
    with pytest.raises(WellsError, match="hutir_vref holds no Cdnw"):
        write_netlist(tmp_path, CASES / "wells_missing.spice", DRAWN)
    assert not (tmp_path / OUTPUT).exists()


def test_netlist_without_junction_capacitors_fails(tmp_path):
    with pytest.raises(WellsError, match="no junction capacitor"):
        write_netlist(tmp_path, CASES / "wells_none.spice", DRAWN)


def test_repeated_capacitor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "wells_cells.spice").read_text()
                       .replace("Cdnw vss vq 1.62013e-13\n.ends hutir_vref",
                                "Cdnw vss vq 1.62013e-13\nCdnw vss vq 1e-15\n.ends hutir_vref"))
    with pytest.raises(WellsError, match="twice"):
        write_netlist(tmp_path, netlist, DRAWN)


def test_junctions_on_two_nets_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "wells_cells.spice").read_text().replace("Cpw_vy vy vq", "Cpw_vy vq vy"))
    with pytest.raises(WellsError, match="one deep n-well"):
        write_netlist(tmp_path, netlist, DRAWN)


def test_missing_drawn_well_fails():
    text = DRAWN.read_text()
    with pytest.raises(WellsError, match="vy well"):
        drawn_wells("\n".join(line for line in text.splitlines() if "vy_area" not in line))


# ---------------------------------------------------------------------------
# Bench option
# ---------------------------------------------------------------------------

def test_option_hands_the_benches_the_changed_netlist(monkeypatch, signoff_run):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "wells_cells.spice"))
    monkeypatch.setattr("hutir.trim.write_netlist",
                        lambda folder, netlist: write_netlist(folder, netlist, DRAWN))
    _, _, netlist = trim.signoff_files(wells=True)
    assert netlist == signoff_run / OUTPUT
    _, _, plain = trim.signoff_files()
    assert plain == CASES / "wells_cells.spice"


def test_option_fails_on_a_netlist_without_junctions(signoff_run):
    with pytest.raises(TrimError, match="wells: .*no junction capacitor"):
        trim.signoff_files(wells=True)
