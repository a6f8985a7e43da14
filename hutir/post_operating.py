# ---------------------------------------------------------------------------
# post_operating.py: settled I_OUT, supply power and rail offset
# ---------------------------------------------------------------------------

import sys

from hutir.benchio import POST_ERRORS, load, power_up_time_constants
from hutir.rawfile import read_raw
from hutir.settled import (SettleError, check_operating_point, injector_currents, injectors,
                           point_value, run_folder, settled_output)

# Temperatures of the deck's rail-offset points, in its order
OFFSET_TEMPERATURES = (0, 27, 70)

# The leakers' drain-source voltage must stay above this many U_T
LEAKER_UT = 4

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def rail_offset(plot):
    """vq - vw of an operating-point plot."""
    return point_value(plot, "v(xdut.vq)") - point_value(plot, "v(xdut.vw)")


def rail_offsets(folder):
    """vq - vw in V at each of OFFSET_TEMPERATURES, each a checked operating point."""
    plots = read_raw(folder / "temperatures.raw")
    if len(plots) != len(OFFSET_TEMPERATURES):
        raise SettleError(f"temperatures.raw holds {len(plots)} operating points, "
                          f"expected {len(OFFSET_TEMPERATURES)}")
    offsets = {}
    for celsius, plot in zip(OFFSET_TEMPERATURES, plots):
        check_operating_point(f"operating point at {celsius} C", point_value(plot, "i(vmeas)"),
                              injector_currents(plot, injectors(folder)))
        offsets[celsius] = rail_offset(plot)
    return offsets


def headroom(offsets):
    """Least of vq - vw - 4 U_T over the temperature points, in V."""
    return min(offset - LEAKER_UT * thermal_voltage(celsius) for celsius, offset in offsets.items())


def operating(folder):
    """Printed lines of the bench."""
    current = settled_output(folder)
    power_up_time_constants(folder, current)
    settled = load(folder, "settled", "Operating Point")
    supply = point_value(settled, "v(vdd)")
    drawn = -point_value(settled, "i(vdd)")
    if drawn <= current:
        raise SettleError(f"supply current {drawn * 1e9:.4g} nA does not cover "
                          f"I_OUT of {current * 1e9:.4g} nA")
    offsets = rail_offsets(folder)

    lines = [f"iout_na = {current * 1e9:.6g}",
             f"power_nw = {supply * drawn * 1e9:.6g}",
             f"vq_vw_mv = {rail_offset(settled) * 1e3:.5g}"]
    lines += [f"vq_vw_{celsius}c_mv = {offset * 1e3:.5g}" for celsius, offset in offsets.items()]
    lines.append(f"vds_headroom_mv = {headroom(offsets) * 1e3:.4g}")
    return lines


def main():
    try:
        lines = operating(run_folder())
    except POST_ERRORS as error:
        sys.exit(f"operating: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
