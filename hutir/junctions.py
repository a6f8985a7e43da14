# ---------------------------------------------------------------------------
# junctions.py: own extraction of the deep n-well cells with kit junctions
# ---------------------------------------------------------------------------
# hutir_vref and the top level hutir hold the one deep n-well. Magic extracts each isolated p-well over the deep n-well, and the deep n-well
# over the substrate, as 120 aF/um^2 with no perimeter term and no bias. This
# script takes those two terms out of Magic's netlist and puts in one capacitor
# a junction, sized from the drawn wells with the kit's pw2dn and ps2dn
# capacitance at the operating reverse bias.
#
# The junctions' leakage is not in the netlist. The kit's diodes stall the
# simulator (their rs is a few pOhm), Magic extracts no well diode, and
# signoff's pex check takes only kit devices, resistors and capacitors that
# match the schematic. With the leakage taken out of the earlier schematic's
# junction models (js = jsw = 0, trim runs, schematic), the trimmed TC moved
# from 65.96 to 75.16 ppm/C at tt and from 49.74 to 51.29 ppm/C at fast_hot.

import argparse
import re
import sys
from pathlib import Path

CELLS = ("hutir_vref", "hutir")
WELLS = Path("build/own/hutir_vref_wells.inc")

DNWELL, NWELL, LVTN = (64, 18), (64, 20), (125, 44)

# Magic's defaultoverlap pwell dnwell and defaultareacap dnwell, F/um^2
MAGIC_AREA_CAP = 120e-18

# ---------------------------------------------------------------------------
# Kit junctions
# ---------------------------------------------------------------------------
# Parameters of sky130_fd_pr__model__parasitic__diode_pw2dn and _ps2dn at tt,
# area in um^2 and perimeter in um. ngspice takes the diodes' nominal
# temperature as 27 C, which the kit's own diodes reproduce to the last digit.
# signoff's pex check reads a capacitor's value only as a number, so the
# junctions are written at tt and 27 C, and their corner parameter (cj of
# pw2dn is 21 % higher at ss and 21 % lower at ff) and temperature terms
# (+5 % at 70 C) do not follow the corner.

PW2DN = {"cj": 3.824e-16, "mj": 0.33982, "pb": 0.58758, "cjsw": 3.743e-16, "mjsw": 0.23357, "php": 0.5348}
PS2DN = {"cj": 7.743e-17, "mj": 0.49,    "pb": 0.5348,  "cjsw": 8.1664e-16, "mjsw": 0.20024, "php": 0.5348}

# Reverse bias in V, from the settled operating point at tt and 27 C
# (operating bench, schematic): vq - vw spans 0.206 to 0.243 V over 0 to 70 C
REVERSE = {"vw": 0.22, "vy": 0.42, "dnwell": 0.88}

# name, anode, cathode, kit junction, well
JUNCTIONS = (("Cpw_vw", "vw", "vq", PW2DN, "vw"),
             ("Cpw_vy", "vy", "vq", PW2DN, "vy"),
             ("Cdnw", "vss", "vq", PS2DN, "dnwell"))


def junction_capacitance(kit, area, perimeter, reverse):
    """Depletion capacitance in F of a kit junction at a reverse bias."""
    return (area * kit["cj"] / (1 + reverse / kit["pb"]) ** kit["mj"]
            + perimeter * kit["cjsw"] / (1 + reverse / kit["php"]) ** kit["mjsw"])

# ---------------------------------------------------------------------------
# Drawn wells
# ---------------------------------------------------------------------------


def measure(gds):
    """{well: (area um^2, perimeter um)} of the vw and vy p-wells and the deep
    n-well. A p-well is a hole of the n-well in the deep n-well, and the vw
    p-well is the one holding the lvt leakers."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    deep, nwell, lvtn = region(DNWELL), region(NWELL), region(LVTN)
    holes = list((deep - nwell).each())
    wells = list(deep.each())
    if len(wells) != 1 or len(holes) != 2:
        raise ValueError(f"expected one deep n-well with two p-wells, found {len(wells)} and {len(holes)}")
    lvt = [not (db.Region(hole) & lvtn).is_empty() for hole in holes]
    if sum(lvt) != 1:
        raise ValueError("exactly one p-well must hold the lvt leakers")
    vw, vy = (holes[0], holes[1]) if lvt[0] else (holes[1], holes[0])
    scale = layout.dbu
    return {name: (polygon.area() * scale ** 2, polygon.perimeter() * scale)
            for name, polygon in (("vw", vw), ("vy", vy), ("dnwell", wells[0]))}

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")


def rewrite(text, wells, netlist, gds):
    """Magic's netlist with its well capacitance replaced by the junctions."""
    if "hutir/junctions.py" in text or any(line.startswith(("Cpw_", "Cdnw")) for line in text.splitlines()):
        raise ValueError("the netlist already holds the junctions; run Magic's extraction again")
    lines = text.splitlines()
    found = {}
    for index, line in enumerate(lines):
        match = CAPACITOR.match(line)
        if match:
            name, first, second, value = match.groups()
            found[frozenset((first, second))] = (index, name, first, second, float(value))

    for name, anode, cathode, kit, well in JUNCTIONS:
        area, perimeter = wells[well]
        key = frozenset((anode, cathode))
        if key not in found:
            raise ValueError(f"no capacitor between {anode} and {cathode} in Magic's netlist")
        index, old, first, second, value = found[key]
        rest = value - MAGIC_AREA_CAP * area
        if rest < 0:
            raise ValueError(f"{old} of {value:.4g} F is less than Magic's {MAGIC_AREA_CAP * area:.4g} F "
                             f"of the {well} well")
        lines[index] = f"{old} {first} {second} {rest:.6g}"

    ends = next((i for i, line in enumerate(lines) if line.strip().lower().startswith(".ends")), None)
    if ends is None:
        raise ValueError("Magic's netlist has no .ends")
    added = ["* Well junctions at the operating reverse bias, from the drawn wells"]
    for name, anode, cathode, kit, well in JUNCTIONS:
        area, perimeter = wells[well]
        added.append(f"* {well}: {area:.2f} um^2, {perimeter:.2f} um, {REVERSE[well]} V reverse")
        added.append(f"{name} {anode} {cathode} {junction_capacitance(kit, area, perimeter, REVERSE[well]):.6g}")
    head = [f"* generated by hutir/junctions.py from {netlist} and {gds}"]
    return "\n".join(head + lines[:ends] + added + lines[ends:]) + "\n"


def wells_include(wells, gds):
    """Parameters of the drawn junctions for the wells bench."""
    lines = [f"* generated by hutir/junctions.py from {gds}"]
    for well, (area, perimeter) in wells.items():
        lines.append(f".param {well}_area = {area:.6g} {well}_perimeter = {perimeter:.6g} "
                     f"{well}_reverse = {REVERSE[well]}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", help=f"any of {', '.join(CELLS)} (default: all)")
    args = parser.parse_args()
    unknown = set(args.cells) - set(CELLS)
    if unknown:
        parser.error(f"no deep n-well in {', '.join(sorted(unknown))}")
    for cell in args.cells or CELLS:
        netlist, gds = Path(f"build/extracted/{cell}.spice"), Path(f"build/gds/{cell}.gds")
        out = Path(f"build/own/{cell}.spice")
        try:
            wells = measure(gds)
            text = rewrite(netlist.read_text(), wells, netlist, gds)
        except (OSError, ValueError) as error:
            sys.exit(f"junctions: {cell}: {error}")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        if cell == "hutir_vref":
            WELLS.write_text(wells_include(wells, gds))
        for well, (area, perimeter) in wells.items():
            print(f"{cell} {well}: {area:.2f} um^2, {perimeter:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
