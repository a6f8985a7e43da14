#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw.py: drawn cells of the HUTIR reference
# -----------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# -----------------------------------------------------------------------------
# SKY130 layers and sizes
# -----------------------------------------------------------------------------

NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
NSDM, PSDM = (93, 44), (94, 20)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16)}

GRID  = 0.005
SD    = 0.29    # contact 0.055 from the gate, diffusion 0.065 beyond it
PITCH = 0.5     # met2 tracks
RING  = 0.5     # guard ring tap
GAP   = 0.6     # tracks and gate rows to the ring
END   = 1.0     # poly sheet beyond the outer strips

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*layer)).insert(shape)


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """Centred array of square cuts inside a box; returns the array's extent."""
    count_x = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    count_y = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    start_x = snap((x1 + x2 - count_x * size - (count_x - 1) * space) / 2)
    start_y = snap((y1 + y2 - count_y * size - (count_y - 1) * space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)
    return (start_x, start_y, start_x + count_x * size + (count_x - 1) * space,
            start_y + count_y * size + (count_y - 1) * space)


def terminal(cell, x, y1, y2):
    """Contact column from diffusion to met1, centred on x."""
    licon = cuts(cell, LICON, x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, 0.17, 0.17)
    mcon = cuts(cell, MCON, x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, 0.17, 0.19)
    box(cell, LI, x - 0.085, min(licon[1] - 0.08, mcon[1]), x + 0.085, max(licon[3] + 0.08, mcon[3]))
    box(cell, MET1, x - 0.115, mcon[1] - 0.06, x + 0.115, mcon[3] + 0.06)
    return mcon[1] - 0.06, mcon[3] + 0.06


def gate_row(cell, x1, x2, y):
    """Poly contacts along a sheet edge, up to met1; returns the bar's ends."""
    licon = cuts(cell, LICON, x1 + 0.3, y - 0.085, x2 - 0.3, y + 0.085, 0.17, 0.33)
    box(cell, NPC, licon[0] - 0.1, y - 0.185, licon[2] + 0.1, y + 0.185)
    box(cell, LI, licon[0] - 0.08, y - 0.085, licon[2] + 0.08, y + 0.085)
    mcon = cuts(cell, MCON, licon[0], y - 0.085, licon[2], y + 0.085, 0.17, 0.33)
    return mcon[0] - 0.06, mcon[2] + 0.06


def via1(cell, x, y):
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def ring(cell, x1, y1, x2, y2, implant):
    """Tap ring just outside a box, contacted up to met1."""
    for layer in (TAP, LI, MET1):
        box(cell, layer, x1 - RING, y1 - RING, x2 + RING, y1)
        box(cell, layer, x1 - RING, y2, x2 + RING, y2 + RING)
        box(cell, layer, x1 - RING, y1, x1, y2)
        box(cell, layer, x2, y1, x2 + RING, y2)
    grow = 0.125
    box(cell, implant, x1 - RING - grow, y1 - RING - grow, x2 + RING + grow, y1 + grow)
    box(cell, implant, x1 - RING - grow, y2 - grow, x2 + RING + grow, y2 + RING + grow)
    box(cell, implant, x1 - RING - grow, y1, x1 + grow, y2)
    box(cell, implant, x2 - grow, y1, x2 + RING + grow, y2)
    half = RING / 2
    for cut, space in ((LICON, 0.33), (MCON, 0.33)):
        cuts(cell, cut, x1 - RING + 0.2, y1 - half - 0.085, x2 + RING - 0.2, y1 - half + 0.085, 0.17, space)
        cuts(cell, cut, x1 - RING + 0.2, y2 + half - 0.085, x2 + RING - 0.2, y2 + half + 0.085, 0.17, space)
        cuts(cell, cut, x1 - half - 0.085, y1 + 0.3, x1 - half + 0.085, y2 - 0.3, 0.17, space)
        cuts(cell, cut, x2 + half - 0.085, y1 + 0.3, x2 + half + 0.085, y2 - 0.3, 0.17, space)


def port(cell, layer, name, x, y):
    box(cell, PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    layout = cell.layout()
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


def column(cell, strips, width, length, pitch, gate, rail, implant, x0=0.0, y0=0.0, top_row=True,
           contact=None, gate_right=False):
    """Strips of one width under a shared poly gate, each a device whose left and
    right terminals are named in strips, bottom to top. The gate and every other
    net but the rail get a met2 track beside the column; rail terminals run out
    to the guard ring. A contact length puts the contacts at the top end of each
    strip only. Returns the tracks and the box that the ring encloses."""
    top = y0 + (len(strips) - 1) * pitch + width
    left = [net for net, _ in strips if net not in (gate, rail)]
    right = [net for _, net in strips if net not in (gate, rail)]
    left = list(dict.fromkeys(left if gate_right else [gate] + left))
    right = [net for net in dict.fromkeys([gate] + right if gate_right else right) if net not in left]
    track_x = {net: x0 - 0.9 - PITCH * k for k, net in enumerate(left)}
    track_x |= {net: x0 + length + 0.9 + PITCH * k for k, net in enumerate(right)}
    inner = (min(track_x.values()) - 0.15 - GAP, y0 - END - GAP,
             max(track_x.values()) + 0.15 + GAP, top + END + GAP)
    taps = {net: [] for net in track_x}

    # Devices
    box(cell, POLY, x0, y0 - END, x0 + length, top + (END if top_row else 0.3))
    box(cell, implant, x0 - SD - 0.125, y0 - 0.125, x0 + length + SD + 0.125, top + 0.125)
    for row, nets in enumerate(strips):
        y = y0 + row * pitch
        box(cell, DIFF, x0 - SD, y, x0 + length + SD, y + width)
        for side, net in zip((-1, 1), nets):
            x = x0 - 0.14 if side < 0 else x0 + length + 0.14
            middle = sum(terminal(cell, x, y + width - (contact or width), y + width)) / 2
            if net == rail:
                end = inner[0] - RING / 2 if side < 0 else inner[2] + RING / 2
            else:
                end = track_x[net]
                taps[net].append((end, middle))
            box(cell, MET1, min(x, end) - 0.15, middle - 0.3, max(x, end) + 0.15, middle + 0.3)

    # Gate rows below and above
    for y in (y0 - END + 0.4, top + END - 0.4)[:2 if top_row else 1]:
        bar = gate_row(cell, x0, x0 + length, y)
        box(cell, MET1, min(bar[0], track_x[gate] - 0.15), y - 0.2, max(bar[1], track_x[gate] + 0.15), y + 0.2)
        taps[gate].append((track_x[gate], y))

    # Tracks
    for net, points in taps.items():
        for x, y in points:
            via1(cell, x, y)
        ys = [y for _, y in points]
        box(cell, MET2, track_x[net] - 0.15, min(ys) - 0.2, track_x[net] + 0.15, max(ys) + 0.2)
    return {net: (track_x[net], min(y for _, y in p), max(y for _, y in p)) for net, p in taps.items()}, inner


def stack_strips(chain, positions, sides):
    """Series chain nodes onto strip positions; node k sits on side sides(k)."""
    strips = {}
    for k, position in enumerate(positions):
        drain, source = chain[k], chain[k + 1]
        strips[position] = (drain, source) if sides(k) < 0 else (source, drain)
    return strips

# -----------------------------------------------------------------------------
# hutir_scm
# -----------------------------------------------------------------------------
# M2 (B, 11 units) and M1 (A, 8 units) alternate in a palindrome about the middle
# unit, so both stacks share one centroid. Each stack is assigned from the middle
# outwards, so neighbours in the chain sit on opposite sides of the centre.
# Node k of M2 lies left for even k, node k of M1 right, so every node's two
# terminals face the same routing channel.

SCM_ORDER = "BBABABABABABABABABB"


def hutir_scm(layout):
    cell = layout.create_cell("hutir_scm")
    centre = len(SCM_ORDER) // 2

    def outwards(kind):
        return sorted((p for p, k in enumerate(SCM_ORDER) if k == kind), key=lambda p: (abs(p - centre), p))

    m2 = ["vg"] + [f"m2_{k}" for k in range(1, 11)] + ["vx"]
    m1 = ["vx"] + [f"m1_{k}" for k in range(1, 8)] + ["vss"]
    rows = stack_strips(m2, outwards("B"), lambda k: -1 if k % 2 == 0 else 1)
    rows |= stack_strips(m1, outwards("A"), lambda k: 1 if k % 2 == 0 else -1)
    strips = [("vss", "vss")] + [rows[p] for p in range(len(SCM_ORDER))] + [("vss", "vss")]

    tracks, inner = column(cell, strips, 1.2, 20.0, 1.5, "vg", "vss", NSDM)
    ring(cell, *inner, PSDM)

    # Ports
    for net in ("vg", "vx"):
        x, low, high = tracks[net]
        port(cell, MET2, net, x, (low + high) / 2)
    port(cell, MET1, "vss", inner[0] - RING / 2, (inner[1] + inner[3]) / 2)
    return cell

# -----------------------------------------------------------------------------
# hutir_mirror
# -----------------------------------------------------------------------------
# Ten pfet halves: each unit's drain half and source half sit at mirrored
# positions, so M3, M4 and M10 share the centroid of the column. The MIMs sit
# over the column on met3 and met4, bottom plate on vdd.

MIRROR_PAIRS = [("m3_0", "vg"), ("m10_1", "iout"), ("m3_1", "vg"), ("m4_1", "vp"), ("m3_2", "vg")]


def hutir_mirror(layout):
    cell = layout.create_cell("hutir_mirror")
    rows = {}
    for position, (middle, drain) in enumerate(MIRROR_PAIRS):
        rows[position] = (drain, middle)
        rows[9 - position] = ("vdd", middle)
    strips = [("vdd", "vdd")] + [rows[p] for p in range(10)] + [("vdd", "vdd")]

    tracks, inner = column(cell, strips, 4.0, 20.0, 4.5, "vp", "vdd", PSDM)
    ring(cell, *inner, NSDM)
    box(cell, NWELL, inner[0] - RING - 0.18, inner[1] - RING - 0.18, inner[2] + RING + 0.18, inner[3] + RING + 0.18)

    # M5 and its cascode M5c below the well, in one p+ ring. M5c's drain track
    # continues the mirror's vp track, and vg crosses under it on met1. M5's
    # gate track lies on the far side, its contacts below the device only, and
    # the drain has one contact at the far end, because 0.9 fF of wiring from
    # vy to vp raised the ripple figure from 25.2 to 30.4 %/V (ripple bench,
    # tt, extracted mirror). M5 stands 4 um further off M5c than its tracks
    # need, which takes vy to vg from 0.04 to 0.008 fF (extracted mirror).
    vp_x = tracks["vp"][0]
    m5_y = inner[1] - RING - 0.18 - 1.0 - RING - GAP - END - 4.0
    m5c_tracks, m5c_inner = column(cell, [("vp", "m5d")], 4.0, 1.0, 4.5, "vg", "vss", NSDM, vp_x + 1.4, m5_y)
    m5d_x = m5c_tracks["m5d"][0]
    m5_tracks, m5_inner = column(cell, [("m5d", "vx")], 4.0, 4.0, 4.5, "vy", "vss", NSDM, m5d_x + 4.9, m5_y,
                                 top_row=False, contact=0.6, gate_right=True)
    m5_inner = (m5c_inner[0],) + m5_inner[1:]
    ring(cell, *m5_inner, PSDM)
    box(cell, MET2, vp_x - 0.15, m5c_tracks["vp"][2], vp_x + 0.15, tracks["vp"][1])

    # m5d across
    link_y = m5_tracks["m5d"][2]
    box(cell, MET2, m5d_x - 0.15, m5c_tracks["m5d"][1], m5d_x + 0.15, link_y + 0.2)
    box(cell, MET2, m5d_x - 0.15, link_y - 0.2, m5_tracks["m5d"][0] + 0.15, link_y + 0.2)

    # vg down to M5c
    vg_x, m5c_vg_x = tracks["vg"][0], m5c_tracks["vg"][0]
    jog_y = (inner[1] + m5_inner[3]) / 2
    box(cell, MET2, vg_x - 0.15, jog_y - 0.2, vg_x + 0.15, tracks["vg"][1])
    box(cell, MET1, vg_x - 0.15, jog_y - 0.2, m5c_vg_x + 0.15, jog_y + 0.2)
    box(cell, MET2, m5c_vg_x - 0.15, m5c_tracks["vg"][2], m5c_vg_x + 0.15, jog_y + 0.2)
    via1(cell, vg_x, jog_y)
    via1(cell, m5c_vg_x, jog_y)

    # MIMs, 22 um square, one above the other over the column
    centre_x = 10.0
    centre_y = (inner[1] + inner[3]) / 2
    plates = [(centre_y - 22.42, centre_y - 0.42), (centre_y + 0.42, centre_y + 22.42)]
    for low, high in plates:
        box(cell, CAPM, centre_x - 11, low, centre_x + 11, high)
        cuts(cell, VIA3, centre_x - 10.5, low + 0.5, centre_x + 10.5, high - 0.5, 0.2, 1.8)
    box(cell, MET3, centre_x - 11.14, plates[0][0] - 0.14, inner[2] + RING, plates[1][1] + 0.14)
    box(cell, MET4, centre_x - 11, plates[0][0], centre_x + 11, plates[1][1])

    # Bottom plate down to the vdd ring
    ring_x = inner[2] + RING / 2
    for y in (centre_y - 10, centre_y, centre_y + 10):
        via1(cell, ring_x, y)
        box(cell, MET2, ring_x - 0.2, y - 0.2, ring_x + 0.2, y + 0.2)
        box(cell, VIA2, ring_x - 0.1, y - 0.1, ring_x + 0.1, y + 0.1)

    # Top plate to the vp track, clear of the bottom plate
    tap_y = plates[1][1] + 1.8
    box(cell, MET4, vp_x - 0.4, plates[1][1] - 1.0, vp_x + 0.4, tap_y + 0.4)
    box(cell, MET3, vp_x - 0.4, tap_y - 0.4, vp_x + 0.4, tap_y + 0.4)
    box(cell, VIA2, vp_x - 0.1, tap_y - 0.1, vp_x + 0.1, tap_y + 0.1)
    box(cell, VIA3, vp_x - 0.1, tap_y - 0.1, vp_x + 0.1, tap_y + 0.1)

    # Ports
    for net in ("vp", "vg", "iout"):
        x, low, high = tracks[net]
        port(cell, MET2, net, x, (low + high) / 2)
    for net in ("vy", "vx"):
        x, low, high = m5_tracks[net]
        port(cell, MET2, net, x, (low + high) / 2)
    port(cell, MET1, "vdd", inner[0] - RING / 2, (inner[1] + inner[3]) / 2)
    port(cell, MET1, "vss", m5_inner[0] - RING / 2, (m5_inner[1] + m5_inner[3]) / 2)
    return cell

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--png", type=Path, help="also render each cell into this folder")
    args = parser.parse_args()

    args.gds.mkdir(parents=True, exist_ok=True)
    for draw in (hutir_scm, hutir_mirror):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        path = args.gds / f"{cell.name}.gds"
        layout.write(str(path))
        box_um = cell.dbbox()
        print(f"{cell.name}: {box_um.width():.2f} x {box_um.height():.2f} um, {box_um.area():.0f} um2")
        if args.png:
            render(path, args.png / f"{cell.name}.png")


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 640, 640)


if __name__ == "__main__":
    main()
