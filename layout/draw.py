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
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
DNWELL, BOUNDARY = (64, 18), (235, 4)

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
# Stand-ins for leaves not drawn yet
# -----------------------------------------------------------------------------
# A stand-in is the leaf's expected outline with its ports on the edges, named
# NAME_standin so that no GDS with one in it can pass for the reference. Ports
# are (net, side, offset along the side); vdd and vss are met1 pads.

STANDINS = {
    "hutir_vref":    (60, 60, [("vq", "left", 50)]
                              + [(f"d{k}", "left", 3 + 3 * (4 - k)) for k in range(5)]
                              + [("vw", "top", 15), ("vy", "top", 35), ("vx", "right", 50),
                                 ("vss", "bottom", 30)]),
    "hutir_rail":    (60, 70, [("vq", "right", 10), ("vw", "right", 40), ("vp", "right", 62),
                               ("vb", "right", 25), ("vdd", "top", 30), ("vss", "left", 35)]),
    "hutir_startup": (40, 40, [("vw", "bottom", 10), ("vy", "bottom", 25), ("vp", "top", 20),
                               ("vg", "right", 20), ("vdd", "top", 32), ("vss", "top", 8)]),
    "hutir_trim":    (30, 20, [("vq", "top", 25)]
                              + [(f"d{k}", "right", 3 + 3 * (4 - k)) for k in range(5)]
                              + [(f"tc{k}", "left", 3 + 3 * (4 - k)) for k in range(5)]
                              + [("vss", "bottom", 15)]),
}


def well_tap(cell, x, y):
    """n+ tap with its contacts up to met1, so that a stand-in's well is tied."""
    box(cell, TAP, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box(cell, NSDM, x - 0.43, y - 0.43, x + 0.43, y + 0.43)
    box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, LI, x - 0.17, y - 0.17, x + 0.17, y + 0.17)
    box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, MET1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def standin(layout, name):
    width, height, ports = STANDINS[name]
    cell = layout.create_cell(f"{name}_standin")
    box(cell, BOUNDARY, 0, 0, width, height)
    if name == "hutir_vref":
        inner = db.DBox(1.5, 1.5, width - 1.5, height - 1.5)
        box(cell, DNWELL, inner.left, inner.bottom, inner.right, inner.top)
        well = db.Region(inner.enlarged(0.4, 0.4).to_itype(layout.dbu)) - db.Region(inner.enlarged(-1.5, -1.5).to_itype(layout.dbu))
        cell.shapes(layout.layer(*NWELL)).insert(well)
        well_tap(cell, 2.05, height / 2)
    else:
        box(cell, NWELL, 2.25, 2.25, width - 2.25, height - 2.25)
        well_tap(cell, width / 2, height / 2)

    for net, side, offset in ports:
        x, y = {"left": (0, offset), "right": (width, offset), "bottom": (offset, 0), "top": (offset, height)}[side]
        inward = {"left": (1, 0), "right": (-1, 0), "bottom": (0, 1), "top": (0, -1)}[side]
        if net in ("vdd", "vss"):
            centre = (x + inward[0] * 0.5, y + inward[1] * 0.5)
            box(cell, MET1, centre[0] - 0.5, centre[1] - 0.5, centre[0] + 0.5, centre[1] + 0.5)
            port(cell, MET1, net, *centre)
        else:
            end = (x + inward[0], y + inward[1])
            box(cell, MET2, min(x, end[0]) - 0.15 * abs(inward[1]), min(y, end[1]) - 0.15 * abs(inward[0]),
                max(x, end[0]) + 0.15 * abs(inward[1]), max(y, end[1]) + 0.15 * abs(inward[0]))
            port(cell, MET2, net, x + inward[0] * 0.5, y + inward[1] * 0.5)
    return cell

# -----------------------------------------------------------------------------
# hutir
# -----------------------------------------------------------------------------
# The leaves are placed in three columns: the rail over the trim, the 4T with
# the start-up and the mirror above it, and the SCM. vy and vw run only in the
# channel between the 4T and the start-up and mirror above it, where vdd, vp
# and the code pins never go. Every route is a trunk of met3 (horizontal) and
# met4 (vertical), reached from each port by a stub on the port's own metal
# that leaves the leaf by its nearest edge.

WIRE    = 0.5    # met3 and met4 routes
CHANNEL = 6.0    # between columns
SPLIT   = 8.0    # between the 4T and the leaves above it, for vg, vw and vy
MARGIN  = 1.0    # stub beyond a leaf's edge
RAIL    = 2.0    # width of the vss and vdd rings
DNW_NW  = 4.5    # nwell.7, n-well to a deep n-well it does not belong to


def layer_box(cell, layer, trans=db.DTrans()):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index))
    return None if region.is_empty() else region.bbox().to_dtype(cell.layout().dbu).transformed(trans)


def apart(near, far, vertical, least):
    """Gap from the near leaf (left or below) to the far one: least, or more
    where an n-well of one would come within 4.5 um of the other's deep n-well."""
    gap = least
    for first, second, sign in ((near, far, 1), (far, near, -1)):
        deep, well = layer_box(first, DNWELL), layer_box(second, NWELL)
        if deep is None or well is None:
            continue
        outline_first, outline_second = first.dbbox(), second.dbbox()
        if vertical:
            inset_first = outline_first.top - deep.top if sign > 0 else deep.bottom - outline_first.bottom
            inset_second = well.bottom - outline_second.bottom if sign > 0 else outline_second.top - well.top
        else:
            inset_first = outline_first.right - deep.right if sign > 0 else deep.left - outline_first.left
            inset_second = well.left - outline_second.left if sign > 0 else outline_second.right - well.right
        gap = max(gap, DNW_NW + 0.5 - inset_first - inset_second)
    return snap(gap)


class Leaf:
    """A placed leaf: its outline and port labels in the top cell's um."""

    def __init__(self, top, cell, x, y):
        outline = cell.dbbox()
        self.trans = db.DTrans(db.DVector(snap(x - outline.left), snap(y - outline.bottom)))
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.cell = cell
        self.box = outline.transformed(self.trans)
        self.ports = {}
        for metal, text in TEXT.items():
            index = cell.layout().find_layer(*text)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    point = self.trans * db.DPoint(shape.dtext.x, shape.dtext.y)
                    self.ports[shape.dtext.string] = (metal, point)

    def metal(self, net):
        """Box of the leaf's metal under a port label, such as its guard ring."""
        metal, point = self.ports[net]
        layout = self.cell.layout()
        region = db.Region(self.cell.begin_shapes_rec(layout.layer(*metal))).merged()
        probe = db.Region(db.DBox(self.trans.inverted() * point, self.trans.inverted() * point)
                          .enlarged(0.01, 0.01).to_itype(layout.dbu))
        return region.interacting(probe).bbox().to_dtype(layout.dbu).transformed(self.trans)

    def clear(self, metal, start, end, own):
        """True where a stub on metal from start to end meets none of the
        leaf's shapes on that metal, except the port's own shape."""
        layout = self.cell.layout()
        index = layout.find_layer(*metal)
        if index is None:
            return True
        local = self.trans.inverted()
        path = db.DBox(local * start, local * end).enlarged(0.25, 0.25).to_itype(layout.dbu)
        shapes = db.Region(self.cell.begin_shapes_rec(index)).merged()
        if metal == own:
            probe = db.DBox(local * start, local * start).enlarged(0.01, 0.01).to_itype(layout.dbu)
            shapes -= shapes.interacting(db.Region(probe))
        return shapes.interacting(db.Region(path)).is_empty()

    def side(self, net):
        _, point = self.ports[net]
        distances = {"left": point.x - self.box.left, "right": self.box.right - point.x,
                     "bottom": point.y - self.box.bottom, "top": self.box.top - point.y}
        return min(distances, key=distances.get)


def segment(cell, x1, y1, x2, y2):
    """Route piece: met3 along x, met4 along y."""
    half = WIRE / 2
    box(cell, MET3 if y1 == y2 else MET4, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def stack(cell, x, y, low, high):
    """Vias from metal low up to metal high at one point, with their pads."""
    order = [MET1, MET2, MET3, MET4]
    for metal in order[order.index(low):order.index(high) + 1]:
        width, height = (0.3, 0.4) if metal == MET2 else (WIRE, WIRE)
        box(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for cut, size in ((VIA1, 0.15), (VIA2, 0.2), (VIA3, 0.2))[order.index(low):order.index(high)]:
        box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def reach(cell, leaf, net, line, side=None):
    """Stub from a port to a trunk line ("x", X) or ("y", Y); returns the
    point where it meets the line, on met4 for x and met3 for y. The stub
    leaves the leaf by its nearest edge on the port's metal, or one metal
    higher where other nets of the leaf lie in its way."""
    metal, point = leaf.ports[net]
    side = side or leaf.side(net)
    along_x = side in ("left", "right")
    axis, value = line
    outside = {"left": leaf.box.left - MARGIN, "right": leaf.box.right + MARGIN,
               "bottom": leaf.box.bottom - MARGIN, "top": leaf.box.top + MARGIN}[side]
    if along_x == (axis == "x"):
        outside = value
    end = db.DPoint(outside, point.y) if along_x else db.DPoint(point.x, outside)

    order = [MET1, MET2, MET3, MET4]
    stub = next(m for m in order[order.index(metal):] if leaf.clear(m, point, end, metal))
    if stub != metal:
        stack(cell, point.x, point.y, metal, stub)
    half = 0.15 if stub in (MET1, MET2) else WIRE / 2
    box(cell, stub, min(point.x, end.x) - half, min(point.y, end.y) - half, max(point.x, end.x) + half, max(point.y, end.y) + half)

    if axis == "x":
        target = db.DPoint(value, end.y)
        if end == target:
            stack(cell, end.x, end.y, stub, MET4)
            return target
        stack(cell, end.x, end.y, stub, MET3)
        segment(cell, end.x, end.y, target.x, target.y)
        stack(cell, target.x, target.y, MET3, MET4)
        return target
    target = db.DPoint(end.x, value)
    if end == target:
        stack(cell, end.x, end.y, stub, MET3)
        return target
    stack(cell, end.x, end.y, stub, MET4)
    segment(cell, end.x, end.y, target.x, target.y)
    stack(cell, target.x, target.y, MET3, MET4)
    return target


def trunk(cell, points):
    """Spine of a net through the given corners, with vias at its bends."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        segment(cell, x1, y1, x2, y2)
    for x, y in points[1:-1]:
        stack(cell, x, y, MET3, MET4)


def strap(cell, leaf, net, side, ring, metal):
    """Supply strap from a leaf's supply metal straight out to a ring side."""
    source = leaf.metal(net)
    half = 0.5
    if side in ("left", "right"):
        y = snap(source.center().y)
        start = source.left + 0.25 if side == "left" else source.right - 0.25
        end = ring.left + RAIL / 2 if side == "left" else ring.right - RAIL / 2
        points = [(start, y), (end, y)]
    else:
        x = snap(source.center().x)
        start = source.bottom + 0.25 if side == "bottom" else source.top - 0.25
        end = ring.bottom + RAIL / 2 if side == "bottom" else ring.top - RAIL / 2
        points = [(x, start), (x, end)]
    (x1, y1), (x2, y2) = points
    box(cell, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
    if metal != MET1:
        for x, y in points:
            box(cell, MET1, x - half, y - half, x + half, y + half)
            cuts(cell, VIA1, x - 0.35, y - 0.35, x + 0.35, y + 0.35, 0.15, 0.17)


def rail_ring(cell, inner):
    outer = inner.enlarged(RAIL, RAIL)
    layout = cell.layout()
    shape = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    cell.shapes(layout.layer(*MET1)).insert(shape)
    return outer


DRAWN = {"hutir_scm": hutir_scm, "hutir_mirror": hutir_mirror}


def hutir(layout):
    cells = {name: DRAWN[name](layout) if name in DRAWN else standin(layout, name)
             for name in ("hutir_vref", "hutir_rail", "hutir_startup", "hutir_trim", "hutir_scm", "hutir_mirror")}
    top = layout.create_cell("hutir")
    vref, rail, start, trim, scm, mirror = cells.values()

    # Placement
    size = {name: cell.dbbox() for name, cell in cells.items()}
    rail_y = size["hutir_trim"].height() + apart(trim, rail, True, CHANNEL)
    middle_x = max(size["hutir_rail"].width(), size["hutir_trim"].width()) \
        + max(apart(rail, vref, False, CHANNEL), apart(trim, vref, False, CHANNEL))
    upper_y = size["hutir_vref"].height() + max(apart(vref, start, True, SPLIT), apart(vref, mirror, True, SPLIT))
    mirror_x = middle_x + size["hutir_startup"].width() + apart(start, mirror, False, 5.0)
    scm_x = middle_x + size["hutir_vref"].width() + apart(vref, scm, False, CHANNEL)
    T = Leaf(top, trim, 0, 0)
    R = Leaf(top, rail, 0, rail_y)
    V = Leaf(top, vref, middle_x, 0)
    S = Leaf(top, start, middle_x, upper_y)
    M = Leaf(top, mirror, mirror_x, upper_y)
    C = Leaf(top, scm, scm_x, 0)

    # Channels and their tracks
    west = (max(R.box.right, T.box.right) + V.box.left) / 2       # rail to 4T
    east = (V.box.right + C.box.left) / 2                          # 4T to SCM
    gap = (S.box.right + M.box.left) / 2                           # start-up to mirror
    outer = max(C.box.right, M.box.right) + 3.0                    # beyond SCM and mirror
    split = V.box.top
    low = (T.box.top + R.box.bottom) / 2                           # trim to rail
    above = S.box.top + 2.0                                        # over the start-up

    # Picoampere nets between the 4T and the leaves above it
    vy = [reach(top, leaf, "vy", ("y", split + 6.0)) for leaf in (V, S, M)]
    trunk(top, [(min(p.x for p in vy), split + 6.0), (max(p.x for p in vy), split + 6.0)])
    vw = [reach(top, leaf, "vw", ("y", split + 4.0)) for leaf in (V, S)]
    rail_vw = reach(top, R, "vw", ("x", west + 1.5))
    trunk(top, [(rail_vw.x, rail_vw.y), (rail_vw.x, split + 4.0), (max(p.x for p in vw), split + 4.0)])

    # vg from the SCM up between the start-up and the mirror
    scm_vg = reach(top, C, "vg", ("x", east))
    upper_vg = [reach(top, leaf, "vg", ("x", gap)) for leaf in (S, M)]
    trunk(top, [(east, scm_vg.y), (east, split + 2.0), (gap, split + 2.0), (gap, max(p.y for p in upper_vg))])

    # vp over the start-up
    rail_vp = reach(top, R, "vp", ("x", west))
    start_vp = reach(top, S, "vp", ("y", above))
    mirror_vp = reach(top, M, "vp", ("x", gap - 1.5))
    trunk(top, [(rail_vp.x, rail_vp.y), (west, above), (gap - 1.5, above), (gap - 1.5, mirror_vp.y)])

    # vq from the rail down to the trim and the 4T
    rail_vq = reach(top, R, "vq", ("x", west - 1.5))
    vref_vq = reach(top, V, "vq", ("x", west - 1.5))
    trim_vq = reach(top, T, "vq", ("y", low))
    trunk(top, [(trim_vq.x, low), (west - 1.5, low), (west - 1.5, max(rail_vq.y, vref_vq.y))])

    # vx down the east side
    vx = [reach(top, V, "vx", ("x", outer)), reach(top, C, "vx", ("x", outer)),
          reach(top, M, "vx", ("x", outer), side="right")]
    trunk(top, [(outer, min(p.y for p in vx)), (outer, max(p.y for p in vx))])

    # Trim code to the 4T
    for k in range(5):
        x = T.box.right + 2.0 + 1.0 * k
        ends = [reach(top, T, f"d{k}", ("x", x)), reach(top, V, f"d{k}", ("x", x))]
        trunk(top, [(x, ends[0].y), (x, ends[1].y)])

    # Rings, vss inside vdd
    core = top.dbbox()
    vss_ring = rail_ring(top, core.enlarged(2.0, 2.0))
    vdd_ring = rail_ring(top, vss_ring.enlarged(1.5, 1.5))

    # Supply straps, vss on met1 and vdd on met2 across the vss ring
    for leaf, side in ((T, "bottom"), (V, "bottom"), (C, "bottom"), (R, "left"), (S, "top"), (M, "right")):
        strap(top, leaf, "vss", side, vss_ring, MET1)
    for leaf in (R, S, M):
        strap(top, leaf, "vdd", "top", vdd_ring, MET2)

    # Ports
    edge = vdd_ring.enlarged(1.0, 1.0)
    for k in range(5):
        end = reach(top, T, f"tc{k}", ("x", edge.left))
        port(top, MET2, f"tc{k}", end.x + 0.25, end.y)
    iout = reach(top, M, "iout", ("x", gap + 1.5))
    trunk(top, [(iout.x, iout.y), (iout.x, edge.top)])
    port(top, MET4, "iout", iout.x, edge.top - 0.25)
    port(top, MET1, "vss", vss_ring.left + RAIL / 2, vss_ring.center().y)
    port(top, MET1, "vdd", vdd_ring.left + RAIL / 2, vdd_ring.center().y)
    return top

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--png", type=Path, help="also render each cell into this folder")
    args = parser.parse_args()

    args.gds.mkdir(parents=True, exist_ok=True)
    for draw in (hutir_scm, hutir_mirror, hutir):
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
