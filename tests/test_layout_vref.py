# ---------------------------------------------------------------------------
# test_layout_vref.py: drawn diffusion and junctions of the deep n-well
# ---------------------------------------------------------------------------
# Reads what make layout leaves in build/, so it runs after make layout and
# fails when those files are missing.

import re
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "hutir_vref.spice"
BUILD     = ROOT / "build"
EXTRACTED = BUILD / "extracted" / "hutir_vref.spice"

LVT     = "sky130_fd_pr__nfet_01v8_lvt"
TERMS   = ("ad", "as", "pd", "ps")
LEAKERS = {"vq", "d4", "d3", "d2", "d1", "d0"}

# Kit pw2dn at tt and 27 C: cj in F/um^2, cjsw in F/um
PW2DN_TT = {"cj": 3.824e-16, "mj": 0.33982, "pb": 0.58758, "cjsw": 3.743e-16, "mjsw": 0.23357, "php": 0.5348}
VW_REVERSE = 0.22


def devices(path):
    """(nets, model, {parameter: value}) of every subcircuit call."""
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run make layout")
    found = []
    for line in path.read_text().splitlines():
        if not line[:1] in "xX":
            continue
        fields = line.split()
        values = dict(field.split("=") for field in fields if "=" in field)
        plain = [field for field in fields[1:] if "=" not in field]
        found.append((plain[:-1], plain[-1], {key: float(value) for key, value in values.items()}))
    return found


def capacitance(path, first, second):
    """Sum of the capacitors between two nets, and the junction's alone."""
    total, junctions = 0.0, 0.0
    for line in path.read_text().splitlines():
        match = re.match(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$", line)
        if match and {match.group(2), match.group(3)} == {first, second}:
            total += float(match.group(4))
            if match.group(1).startswith("Cpw_"):
                junctions += float(match.group(4))
    return total, junctions


def schematic_values(name):
    line = next(line for line in SCHEMATIC.read_text().splitlines() if line.startswith(name + " "))
    return {key: float(value) for key, value in (field.split("=") for field in line.split() if "=" in field)}


def schematic_devices(prefixes):
    found = []
    for line in SCHEMATIC.read_text().splitlines():
        if line.startswith(prefixes):
            found.append({key: float(value) for key, value in (field.split("=") for field in line.split() if "=" in field)})
    return found


def by_net(nets, values, net):
    """Area and perimeter of the terminal on net, wherever Magic put it."""
    if nets[0] == net:
        return values["ad"], values["pd"]
    if nets[2] == net:
        return values["as"], values["ps"]
    raise AssertionError(f"no terminal on {net} in {nets}")


def test_m7_diffusion_as_drawn():
    fingers = [(nets, values) for nets, model, values in devices(EXTRACTED)
               if model == LVT and values["w"] == 20 and values["l"] == 0.7]
    wanted = schematic_devices(("xM7_",))
    assert len(fingers) == len(wanted) == 2
    for (nets, values), schematic in zip(fingers, wanted):
        assert by_net(nets, values, "vq") == pytest.approx((schematic["ad"], schematic["pd"]), rel=1e-3)
        assert by_net(nets, values, "vy") == pytest.approx((schematic["as"], schematic["ps"]), rel=1e-3)


def test_leaker_units_as_drawn():
    """Every unit's drain is a single unit's, and the sources shared in pairs
    appear in the schematic as often as in the drawing."""
    wanted = schematic_devices(("xM9_", "xU"))
    units = [(nets, values) for nets, model, values in devices(EXTRACTED)
             if model == LVT and values["w"] == 4 and LEAKERS & set(nets)]
    assert len(units) == len(wanted) == 71
    drawn_sources = []
    for nets, values in units:
        drain = next(net for net in (nets[0], nets[2]) if net in LEAKERS)
        assert by_net(nets, values, drain) == pytest.approx((wanted[0]["ad"], wanted[0]["pd"]), rel=1e-3)
        drawn_sources.append(by_net(nets, values, "vw"))
    schematic_sources = sorted((values["as"], values["ps"]) for values in wanted)
    for drawn, schematic in zip(sorted(drawn_sources), schematic_sources):
        assert drawn == pytest.approx(schematic, rel=1e-3)


@pytest.mark.parametrize("cell", ["hutir_vref", "hutir"])
def test_vw_junction_is_the_kit_diode_counted_once(cell):
    from hutir.junctions import MAGIC_AREA_CAP, measure

    extracted, own_path = BUILD / "extracted" / f"{cell}.spice", BUILD / "own" / f"{cell}.spice"
    for path in (extracted, own_path):
        if not path.exists():
            pytest.fail(f"{path.relative_to(ROOT)} is missing; run make layout")
    area, perimeter = measure(BUILD / "gds" / f"{cell}.gds")["vw"]
    kit = PW2DN_TT
    expected = (area * kit["cj"] / (1 + VW_REVERSE / kit["pb"]) ** kit["mj"]
                + perimeter * kit["cjsw"] / (1 + VW_REVERSE / kit["php"]) ** kit["mjsw"])
    magic, _ = capacitance(extracted, "vw", "vq")
    own, junction = capacitance(own_path, "vw", "vq")
    assert junction == pytest.approx(expected, rel=0.05)
    assert own - junction == pytest.approx(magic - MAGIC_AREA_CAP * area, rel=1e-4)
