# ---------------------------------------------------------------------------
# test_post_operating.py: rail offset and leaker headroom
# ---------------------------------------------------------------------------

import pytest

from hutir.post_operating import (OFFSET_TEMPERATURES, headroom, rail_offsets,
                                  thermal_voltage)
from hutir.settled import INJECTORS, SettleError
from rawcases import FINAL, injector_name, write_raw


def write_points(folder, offsets, currents=None, injector=1e-16):
    """temperatures.raw with one operating point for each offset, vw at 0.65 V."""
    currents = currents or [FINAL] * len(offsets)
    parts = []
    for index, (offset, current) in enumerate(zip(offsets, currents)):
        path = folder / f"point_{index}.raw"
        point = {"i(vmeas)": current, "v(xdut.vq)": 0.65 + offset, "v(xdut.vw)": 0.65}
        point.update({injector_name(device): injector for device in INJECTORS})
        write_raw(path, "Operating Point", point)
        parts.append(path.read_text())
    (folder / "temperatures.raw").write_text("".join(parts))
    return folder


def test_thermal_voltage():
    assert thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    assert thermal_voltage(70) == pytest.approx(29.571e-3, rel=1e-4)


def test_offsets_read_in_temperature_order(tmp_path):
    offsets = rail_offsets(write_points(tmp_path, [0.25, 0.23, 0.20]))
    assert list(offsets) == list(OFFSET_TEMPERATURES)
    assert offsets[0] == pytest.approx(0.25) and offsets[70] == pytest.approx(0.20)


@pytest.mark.parametrize("cold, hot, worst", [(0.25, 0.20, 0.20 - 4 * 29.571e-3),
                                              (0.20, 0.25, 0.20 - 4 * 23.537e-3)])
def test_headroom_takes_the_least_point(cold, hot, worst):
    assert headroom({0: cold, 27: 0.3, 70: hot}) == pytest.approx(worst, abs=1e-5)


@pytest.mark.parametrize("damage", ["two points", "runaway", "injector on"])
def test_bad_points_fail(tmp_path, damage):
    offsets, currents, injector = [0.25, 0.23, 0.20], None, 1e-16
    if damage == "two points":
        offsets = offsets[:2]
    if damage == "runaway":
        currents = [FINAL, 60e-9, FINAL]
    if damage == "injector on":
        injector = 1e-9
    with pytest.raises(SettleError):
        rail_offsets(write_points(tmp_path, offsets, currents, injector))


def test_missing_points_fail(tmp_path):
    with pytest.raises(OSError):
        rail_offsets(tmp_path)
