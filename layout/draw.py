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

NWELL, DNWELL, DIFF, TAP = (64, 20), (64, 18), (65, 20), (65, 44)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
BOUNDARY = (235, 4)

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
           contact=None, gate_right=False, strap=0.15):
    """Strips of one width under a shared poly gate, each a device whose left and
    right terminals are named in strips, bottom to top. The gate and every other
    net but the rail get a met2 track beside the column; rail terminals run out
    to the guard ring. A contact length puts the contacts at the top end of each
    strip only. A strap that overhangs its contact by less than the default
    clears the opposite strap of a short gate. Returns the tracks and the box
    that the ring encloses."""
    top = y0 + (len(strips) - 1) * pitch + width
    left = [net for net, _ in strips if net not in (gate, rail)]
    right = [net for _, net in strips if net not in (gate, rail)]
    left = list(dict.fromkeys(left if gate_right else [gate] + left))
    right = [net for net in dict.fromkeys([gate] + right if gate_right else right) if net not in left]
    track_x = {net: x0 - 0.9 - PITCH * k for k, net in enumerate(left)}
    track_x |= {net: x0 + length + 0.9 + PITCH * k for k, net in enumerate(right)}
    inner = (min(list(track_x.values()) + [x0 - 0.9]) - 0.15 - GAP, y0 - END - GAP,
             max(list(track_x.values()) + [x0 + length + 0.9]) + 0.15 + GAP, top + END + GAP)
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
            reach = (x - strap, end + 0.15) if end > x else (end - 0.15, x + strap)
            box(cell, MET1, reach[0], middle - 0.3, reach[1], middle + 0.3)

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
# hutir_vref
# -----------------------------------------------------------------------------
# The leakers (M9 and the trim units) and M7 share the vw p-well, M8 has the vy
# p-well, and both wells sit in one deep n-well on vq. The leakers are rows of
# pairs that share their source on vw, so every unit keeps its own drain as
# in the schematic, and the drains reach met2 tracks laid over the row, which
# saves the routing channel of a column. The p-wells' junctions are capacitance on
# vw and vy, so the rows are packed as tightly as the rules allow. The drains
# stay on li up to their own track, and the tracks and buses are spread,
# because a trim drain coupled to vq or to another drain is dragged up with
# vq at power-up and then bleeds into vw through its open units.

UNIT_W, UNIT_L, UNIT_PITCH = 4.0, 0.5, 1.35
SHARED                     = 0.28                  # source between the gates of a pair
PAIR_PITCH                 = 2 * SD + 2 * UNIT_L + SHARED + 0.27
UNIT_ROWS, ROW_PAIRS       = 3, 12                 # core grid, centre unit and end dummies beside
ROW_PITCH                  = 4.9
TRACK_PITCH                = 0.9                   # widest, tracks spread over the row
BUS_PITCH                  = 1.5
M8_W, M8_L, M8_PITCH       = 1.0, 0.25, 1.1
M8_UNITS                   = 21                    # per row, two rows
M7_W, M7_L                 = 20.0, 0.7             # per finger, two fingers
M6_W, M6_L, M6_STRIPS      = 10.45, 1.4, 2         # per column
M6_COLUMNS                 = 5
DRAINS                     = ("vq", "d4", "d3", "d2", "d1", "d0")
HOLE_TAP                   = 0.13                  # p+ tap to the n-well edge
ROW_MARGIN                 = 1.0                   # row end to the vw ring
DNW_INSIDE, DNW_OUTSIDE    = 1.1, 0.45             # n-well ring about the deep n-well edge
CLAMP_W, CLAMP_L           = 0.42, 0.5
CLAMP_GAP                  = 0.6                   # last row's bar to the clamps
GATE_LINE                  = 0.75                  # nk line right of the dk bus


def leaker_grid():
    """Slots of each row, left to right, as (units, kind): an end dummy, half
    the row's pairs, the centre unit, the other pairs and an end dummy. Pair
    kinds are spread over the first half of the grid and mirrored through its
    centre, and the centre column holds b1, b0, b1, so every bit has the
    array's centroid."""
    pairs = {"b2": 1, "b3": 2, "b4": 4, "dummy": 1, "m9": 10}
    half = UNIT_ROWS * ROW_PAIRS // 2
    assert sum(pairs.values()) == half
    placed = dict.fromkeys(pairs, 0)
    kinds = []
    for position in range(half):
        kind = max(pairs, key=lambda k: ((position + 1) * pairs[k] / half - placed[k], pairs[k] == 1))
        placed[kind] += 1
        kinds.append(kind)
    kinds = kinds + kinds[::-1]
    centre = ("b1", "b0", "b1")
    rows = []
    for row in range(UNIT_ROWS):
        own = [(2, kind) for kind in kinds[row * ROW_PAIRS:(row + 1) * ROW_PAIRS]]
        middle = ROW_PAIRS // 2
        rows.append([(1, "dummy")] + own[:middle] + [(1, centre[row])] + own[middle:] + [(1, "dummy")])
    return rows


def row_width(slots):
    return sum(PAIR_PITCH if units == 2 else UNIT_PITCH for units, _ in slots) - 0.27


def via2(cell, x, y):
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET2, x - 0.2, y - 0.15, x + 0.2, y + 0.15)
    box(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via_pad(cell, x, y):
    """via1 on a met1 terminal column, with the enclosures widened."""
    box(cell, MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, MET2, x - 0.16, y - 0.15, x + 0.16, y + 0.15)
    via1(cell, x, y)


def poly_contact(cell, x, y):
    """licon on poly up to li, with its npc."""
    box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def li_terminal(cell, x, y1, y2):
    """Contact column up to li only, for a drain that meets met1 at its track."""
    licon = cuts(cell, LICON, x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, 0.17, 0.17)
    box(cell, LI, x - 0.085, licon[1] - 0.08, x + 0.085, licon[3] + 0.08)


def leaker_row(cell, slots, x0, y0):
    """One row of single units (source left, drain right) and pairs that share
    their source between two gates, with a drain at either side. The gates meet
    a poly bar above the row, which li joins to each source. Returns the x of
    each drain by net, and the y of the vw met1 bar above the row."""
    top = y0 + UNIT_W
    drains = {}
    x = x0
    for units, kind in slots:
        net = DRAINS[1 + 4 - int(kind[1])] if kind[0] == "b" else "vq" if kind == "m9" else "vw"
        gates = [x + SD] if units == 1 else [x + SD, x + SD + UNIT_L + SHARED]
        width = SD + UNIT_L + SD if units == 1 else 2 * SD + 2 * UNIT_L + SHARED
        box(cell, DIFF, x, y0, x + width, top)
        for gate in gates:
            box(cell, POLY, gate, y0 - 0.13, gate + UNIT_L, top + 0.13)
        source = gates[0] - 0.14 if units == 1 else gates[0] + UNIT_L + 0.14
        ends = [gates[0] + UNIT_L + 0.14] if units == 1 else [gates[0] - 0.14, gates[1] + UNIT_L + 0.14]
        terminal(cell, source, y0, top)
        for drain in ends:
            if net == "vw":
                terminal(cell, drain, y0, top)
            else:
                li_terminal(cell, drain, y0, top)
        box(cell, MET1, source - 0.115, y0 + 1.0, source + 0.115, top + 0.4)
        box(cell, LI, source - 0.085, top - 0.3, source + 0.085, top + 0.5)
        poly_contact(cell, source, top + 0.33)
        for drain in ends:
            if net == "vw":
                box(cell, MET1, drain - 0.115, y0 + 1.0, drain + 0.115, top + 0.4)
            else:
                drains.setdefault(net, []).append(drain)
        x += width + 0.27
    right = x0 + row_width(slots)
    box(cell, POLY, x0 - 0.15, top + 0.13, right + 0.15, top + 0.53)
    box(cell, NPC, x0 - 0.2, top + 0.145, right + 0.2, top + 0.515)
    box(cell, NSDM, x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
    return drains, top + 0.33


def m7(cell, x0, y0):
    """M7 as two fingers of 20 um sharing their drain, sources below and above,
    gates joined to both sources at either end. The sources keep the area of
    one 40 um strip. Returns the y of the drain and of the two sources, and
    the height."""
    height = 2 * SD + 2 * M7_L + SHARED
    low, drain, high = y0 + 0.145, y0 + SD + M7_L + 0.14, y0 + height - 0.145
    gates = (y0 + SD, y0 + SD + M7_L + SHARED)
    box(cell, DIFF, x0, y0, x0 + M7_W, y0 + height)
    for gate in gates:
        box(cell, POLY, x0 - 0.9, gate, x0 + M7_W + 0.9, gate + M7_L)
    for y in (low, drain, high):
        cuts(cell, LICON, x0 + 0.1, y - 0.085, x0 + M7_W - 0.1, y + 0.085, 0.17, 0.17)
        cuts(cell, MCON, x0 + 0.1, y - 0.085, x0 + M7_W - 0.1, y + 0.085, 0.17, 0.19)
        box(cell, LI, x0 + 0.05, y - 0.085, x0 + M7_W - 0.05, y + 0.085)
    box(cell, MET1, x0 + 0.04, drain - 0.115, x0 + M7_W - 0.04, drain + 0.115)
    box(cell, MET1, x0 - 0.8, low - 0.45, x0 + M7_W + 0.8, low + 0.115)
    box(cell, MET1, x0 - 0.8, high - 0.115, x0 + M7_W + 0.8, high + 0.45)
    for x, left, right in ((x0 - 0.5, 0.4, 0.3), (x0 + M7_W + 0.5, 0.3, 0.4)):
        box(cell, POLY, x - left, gates[0], x + right, gates[1] + M7_L)
        poly_contact(cell, x, drain)
        box(cell, MCON, x - 0.085, drain - 0.085, x + 0.085, drain + 0.085)
        box(cell, MET1, x - 0.3, low - 0.45, x + 0.3, high + 0.45)
    box(cell, NSDM, x0 - 0.125, y0 - 0.125, x0 + M7_W + 0.125, y0 + height + 0.125)
    return drain, low, high, height


def m8_rows(cell, x0, y0):
    """M8 in two rows mirrored about a shared gate bar, drains (vw) meeting in
    the middle, sources (vy) out to bars below and above. Returns the y of the
    vw bar and of the two vy bars."""
    low, high = y0, y0 + M8_W + 0.9
    middle = (low + M8_W + high) / 2
    for index in range(M8_UNITS):
        x = x0 + index * M8_PITCH
        gate = x + SD
        source, drain = gate - 0.14, gate + M8_L + 0.14
        for y in (low, high):
            box(cell, DIFF, x, y, x + M8_L + 2 * SD, y + M8_W)
            terminal(cell, source, y, y + M8_W)
            terminal(cell, drain, y, y + M8_W)
        box(cell, POLY, gate, low - 0.13, gate + M8_L, high + M8_W + 0.13)
        box(cell, MET1, drain - 0.115, low + 0.5, drain + 0.115, high + 0.5)
        box(cell, MET1, source - 0.115, low - 0.5, source + 0.115, low + 0.5)
        box(cell, MET1, source - 0.115, high + 0.5, source + 0.115, high + M8_W + 0.5)
        poly_contact(cell, drain, middle)
        box(cell, MCON, drain - 0.085, middle - 0.085, drain + 0.085, middle + 0.085)
    right = x0 + M8_UNITS * M8_PITCH - 0.27
    box(cell, POLY, x0 - 0.15, low + M8_W + 0.13, right + 0.15, high - 0.13)
    box(cell, NPC, x0 - 0.2, middle - 0.185, right + 0.2, middle + 0.185)
    box(cell, NSDM, x0 - 0.125, low - 0.125, right + 0.125, high + M8_W + 0.125)
    return middle, low - 0.55, high + M8_W + 0.55


def small_via2(cell, x, y):
    """via2 with its met3 pad narrowed to pass between two buses."""
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    box(cell, MET3, x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def clamp(cell, drain, y0, bar):
    """Drain clamp under its bus at x = drain: drain, gate and source left to
    right, the source down on met1 to the row's vw bar at y = bar. Returns the
    gate contact's y."""
    gate = drain + 0.14
    source = gate + CLAMP_L + 0.14
    top = y0 + CLAMP_W
    box(cell, DIFF, drain - 0.15, y0, source + 0.15, top)
    box(cell, POLY, gate, y0 - 0.13, gate + CLAMP_L, top + 0.53)
    for x in (drain, source):
        licon = cuts(cell, LICON, x - 0.085, y0, x + 0.085, top, 0.17, 0.17)
        box(cell, LI, x - 0.085, licon[1] - 0.08, x + 0.085, licon[3] + 0.08)
        box(cell, MCON, x - 0.085, licon[1], x + 0.085, licon[3])
    box(cell, MET1, source - 0.115, bar, source + 0.115, top - 0.005)
    via_pad(cell, drain, y0 + CLAMP_W / 2)
    via2(cell, drain, y0 + CLAMP_W / 2)
    contact = top + 0.33
    poly_contact(cell, gate + CLAMP_L / 2, contact)
    box(cell, MCON, gate + CLAMP_L / 2 - 0.085, contact - 0.085, gate + CLAMP_L / 2 + 0.085, contact + 0.085)
    return contact


def tap_bar(cell, x1, y1, x2, y2, implant):
    """Vertical tap bar between two columns, joining their ring."""
    for layer in (TAP, LI, MET1):
        box(cell, layer, x1, y1, x2, y2)
    box(cell, implant, x1 - 0.125, y1, x2 + 0.125, y2)
    for cut in (LICON, MCON):
        cuts(cell, cut, x1 + 0.165, y1 + 0.3, x2 - 0.165, y2 - 0.3, 0.17, 0.33)


def hutir_vref(layout):
    cell = layout.create_cell("hutir_vref")
    grid = leaker_grid()

    # vw p-well: M7 below three leaker rows
    width = row_width(grid[0])
    array_x = 0.0
    m7_x = array_x + (width - M7_W) / 2
    m7_drain, m7_low, m7_source, m7_height = m7(cell, m7_x, 0.0)
    first_row = m7_height + 0.75
    bus_x = {net: array_x + width - BUS_PITCH * (len(DRAINS) - k) for k, net in enumerate(DRAINS)}
    tracks = {net: [] for net in DRAINS}
    bars = []
    for row, slots in enumerate(grid):
        y = first_row + row * ROW_PITCH
        drains, bar = leaker_row(cell, slots, array_x, y)
        bars.append(bar)
        nets = [net for net in DRAINS if net in drains]
        pitch = min(TRACK_PITCH, (UNIT_W - 0.8) / max(1, len(nets) - 1))
        for k, net in enumerate(nets):
            track_y = y + 0.45 + pitch * k
            tracks[net].append(track_y)
            for x in drains[net]:
                box(cell, MCON, x - 0.085, track_y - 0.085, x + 0.085, track_y + 0.085)
                via_pad(cell, x, track_y)
            box(cell, MET2, min(drains[net]) - 0.16, track_y - 0.15, max(drains[net] + [bus_x[net]]) + 0.2,
                track_y + 0.15)

    # Drain clamps above the last row, each under its bus
    clamp_y = bars[-1] + CLAMP_GAP
    gate_y = {}
    for k in range(5):
        x = bus_x[f"d{k}"]
        gate_y[k] = clamp(cell, x, clamp_y, bars[-1])
        box(cell, MET1, x + 0.14 + CLAMP_L / 2 - 0.16, gate_y[k] - 0.16, x + GATE_LINE + 0.16, gate_y[k] + 0.16)
        via1(cell, x + GATE_LINE, gate_y[k])
    clamps_x = (bus_x["d4"] - 0.15, bus_x["d0"] + 0.93)
    box(cell, NSDM, clamps_x[0] - 0.125, clamp_y - 0.125, clamps_x[1] + 0.125, clamp_y + CLAMP_W + 0.125)

    vw_inner = (array_x - ROW_MARGIN, -0.6, array_x + width + ROW_MARGIN, clamp_y + CLAMP_W + 0.9)
    box(cell, LVTN, array_x - 0.3, -0.2, array_x + width + 0.3, bars[-1] - 0.1)
    box(cell, LVTN, clamps_x[0] - 0.3, bars[-1] - 0.2, clamps_x[1] + 0.3, clamp_y + CLAMP_W + 0.3)

    # Taps that fill the row ends, so that the drawn hole is all p-well
    fill_low, fill_high = first_row - 0.3, vw_inner[3]
    for x1, x2 in ((vw_inner[0], array_x - 0.5), (array_x + width + 0.5, vw_inner[2])):
        box(cell, TAP, x1, fill_low, x2, fill_high)
        box(cell, PSDM, x1 - 0.125 if x1 > vw_inner[0] else x1, fill_low - 0.125,
            x2 + 0.125 if x2 < vw_inner[2] else x2, fill_high)
    for bar in bars:
        box(cell, MET1, vw_inner[0], bar - 0.2, vw_inner[2], bar + 0.2)
    ring(cell, *vw_inner, PSDM)

    # vy p-well below, across an n-well bar
    m8_width = M8_UNITS * M8_PITCH - 0.27
    vw_hole_low = vw_inner[1] - RING - HOLE_TAP
    m8_y = vw_hole_low - 1.0 - (RING + HOLE_TAP) - 0.35 - 0.55 - (2 * M8_W + 0.9)
    m8_x = vw_inner[0] + 0.9
    middle, vy_low, vy_high = m8_rows(cell, m8_x, m8_y)
    vy_inner = (m8_x - 0.9, vy_low - 0.35, m8_x + m8_width + 0.9, vy_high + 0.35)
    for y in (vy_low, vy_high):
        box(cell, MET1, vy_inner[0], y - 0.2, vy_inner[2], y + 0.2)
    box(cell, MET1, m8_x - 0.6, middle - 0.35, m8_x + m8_width, middle + 0.35)
    ring(cell, *vy_inner, PSDM)

    # Deep n-well and its n-well ring on vq
    holes = [tuple(v + s * (RING + HOLE_TAP) for v, s in zip(inner, (-1, -1, 1, 1)))
             for inner in (vw_inner, vy_inner)]
    deep = (min(h[0] for h in holes) - DNW_INSIDE, min(h[1] for h in holes) - DNW_INSIDE,
            max(h[2] for h in holes) + DNW_INSIDE, max(h[3] for h in holes) + DNW_INSIDE)
    box(cell, DNWELL, *deep)
    well = db.Region(db.Box(*(round(v * 1000) for v in (deep[0] - DNW_OUTSIDE, deep[1] - DNW_OUTSIDE,
                                                          deep[2] + DNW_OUTSIDE, deep[3] + DNW_OUTSIDE))))
    for hole in holes:
        well -= db.Region(db.Box(*(round(v * 1000) for v in hole)))
    cell.shapes(layout.layer(*NWELL)).insert(well)
    n_ring = (deep[0] - 0.2 + RING, deep[1] - 0.2 + RING, deep[2] + 0.2 - RING, deep[3] + 0.2 - RING)
    ring(cell, *n_ring, NSDM)

    # M6 in the substrate, five columns in one p+ ring on vss
    m6_x = deep[2] + DNW_OUTSIDE + 1.5 + RING + 1.65
    m6_y = deep[1] + 1.6 + 0.5
    m6_tracks = []
    for column_index in range(M6_COLUMNS):
        x0 = m6_x + column_index * 5.2
        found, inner = column(cell, [("vy", "vss")] * M6_STRIPS, M6_W, M6_L, M6_W + 0.5, "vx", "vss", NSDM,
                              x0, m6_y, gate_right=True)
        box(cell, LVTN, x0 - 0.3, m6_y - 0.3, x0 + M6_L + 0.3, inner[3] - 1.0)
        m6_tracks.append((found, inner))
    m6_inner = (m6_tracks[0][1][0], m6_tracks[0][1][1], m6_tracks[-1][1][2], m6_tracks[0][1][3])
    ring(cell, *m6_inner, PSDM)
    for _, inner in m6_tracks[:-1]:
        tap_bar(cell, inner[2], inner[1], inner[2] + RING, inner[3], PSDM)
    m6_low = m6_inner[1] - RING
    m6_high = m6_inner[3] + RING
    m6_right = m6_inner[2] + RING

    # Cell edges
    top = max(deep[3] + DNW_OUTSIDE, m6_high) + 1.6
    bottom = min(deep[1] - DNW_OUTSIDE, m6_low) - 1.6

    # Drains up on met3 to the top edge, vq also to M7 and the n-well ring
    for net, x in bus_x.items():
        low = min(tracks[net]) if net != "vq" else m7_drain
        box(cell, MET3, x - 0.25, low - 0.25, x + 0.25, top)
        for y in tracks[net]:
            via2(cell, x, y)
        via2(cell, x, top - 0.3)
        port(cell, MET2, net, x, top - 0.3)
    for k, y in gate_y.items():
        x = bus_x[f"d{k}"] + GATE_LINE
        box(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        small_via2(cell, x, y)
        box(cell, MET3, x - 0.17, y - 0.17, x + 0.17, top)
        small_via2(cell, x, top - 0.3)
        port(cell, MET2, f"n{k}", x, top - 0.3)
    vq_x = bus_x["vq"]
    via_pad(cell, vq_x, m7_drain)
    via2(cell, vq_x, m7_drain)
    via1(cell, vq_x, n_ring[3] + RING / 2)
    via2(cell, vq_x, n_ring[3] + RING / 2)

    # vw from the vw ring to the top edge and down to M8's gates and drains
    vw_x = array_x + 1.0
    via1(cell, vw_x, vw_inner[3] + RING / 2)
    box(cell, MET2, vw_x - 0.15, vw_inner[3] + RING / 2 - 0.2, vw_x + 0.15, top)
    port(cell, MET2, "vw", vw_x, top - 0.3)
    link_x = m8_x - 0.4
    via1(cell, link_x, middle)
    via1(cell, link_x, vw_inner[1] - RING / 2)
    box(cell, MET2, link_x - 0.15, middle - 0.2, link_x + 0.15, vw_inner[1] - RING / 2 + 0.2)

    # vy from M7's source to the vy ring and on to M6's drains
    vy_x = m8_x + m8_width - 1.0
    via1(cell, vy_x, m7_source + 0.2)
    via1(cell, vy_x, vy_inner[3] + RING / 2)
    via1(cell, vy_x, vy_inner[1] - RING / 2)
    trunk = bottom + 0.6
    box(cell, MET2, vy_x - 0.15, trunk - 0.2, vy_x + 0.15, m7_source + 0.4)
    m6_vy = [found["vy"] for found, _ in m6_tracks]
    for x, low, _ in m6_vy:
        box(cell, MET2, x - 0.15, trunk - 0.2, x + 0.15, low + 0.2)
    box(cell, MET2, vy_x - 0.15, trunk - 0.2, m6_vy[-1][0] + 0.15, trunk + 0.2)
    port(cell, MET2, "vy", vy_x, trunk)

    # vx, M6's gate tracks joined above the ring
    link = top - 0.6
    m6_vx = [found["vx"] for found, _ in m6_tracks]
    for x, _, high in m6_vx:
        box(cell, MET2, x - 0.15, high - 0.2, x + 0.15, link + 0.2)
    box(cell, MET2, m6_vx[0][0] - 0.15, link - 0.2, m6_vx[-1][0] + 0.15, link + 0.2)
    port(cell, MET2, "vx", m6_vx[-1][0], link)
    port(cell, MET1, "vss", m6_right - RING / 2, (m6_low + m6_high) / 2)
    return cell

# -----------------------------------------------------------------------------
# Leaf assembly
# -----------------------------------------------------------------------------
# The rail, start-up and trim cells place their devices as groups, each in
# its own guard ring, in one or two rows. A group's nets leave it on vertical
# met2 tracks. Nets shared between groups meet on met3 buses in a channel
# beside the row (below the upper row, above the lower one), and each port
# continues on its met2 track to the cell's edge.

BUS = 0.9       # met3 bus pitch in the channel


def group(layout, name, draw, *args, **kwargs):
    """Draw a group into a cell of its own; returns the cell, its segments
    (net, x, low, high) of met2 and its ring's outer box."""
    cell = layout.create_cell(name)
    segments, outer = draw(cell, *args, **kwargs)
    return cell, segments, outer


def ring_stub(cell, net, inner):
    """met2 along the ring's left side, joined to the ring at both ends."""
    x = inner[0] - RING / 2
    low, high = inner[1] - RING / 2, inner[3] + RING / 2
    for y in (low, high):
        via1(cell, x, y)
    box(cell, MET2, x - 0.15, low - 0.2, x + 0.15, high + 0.2)
    return (net, x, low, high)


def devices(cell, strips, width, length, pitch, gate, rail, kind, strap=0.15, stub=True, top_row=True):
    """A column in its ring, nfets in a p+ ring or pfets in an n+ ring and
    n-well, the poly padded where the gate is too short for a contact. A
    ring that abuts one of its own net needs no stub."""
    tracks, inner = column(cell, strips, width, length, pitch, gate, rail, NSDM if kind == "n" else PSDM,
                           strap=strap, top_row=top_row)
    ring(cell, *inner, PSDM if kind == "n" else NSDM)
    if kind == "p":
        box(cell, NWELL, inner[0] - RING - 0.18, inner[1] - RING - 0.18, inner[2] + RING + 0.18,
            inner[3] + RING + 0.18)
    if length < 0.33:
        top = (len(strips) - 1) * pitch + width
        for y in (-END + 0.4, top + END - 0.4)[:2 if top_row else 1]:
            box(cell, POLY, length / 2 - 0.165, y - 0.165, length / 2 + 0.165, y + 0.165)
    segments = [(net, x, low, high) for net, (x, low, high) in tracks.items()]
    if stub:
        segments.append(ring_stub(cell, rail, inner))
    return segments, (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)


def fingers(cell, rows, width, length_gap=1.5):
    """nfet rows side by side on one gate net, each count fingers of one width
    over one diffusion. Outer contacts join a met1 bus below the row, which
    leaves at the row's far side, and inner contacts join one met2 bus across
    every row. rows holds (count, length, outer, lvt) from left to right."""
    bar_y = width + 0.7
    bus_y = -0.75
    middle_y = width / 2
    left = []
    inner_x = []
    gate_x = []
    x0 = 0.0
    for index, (count, length, outer, lvt) in enumerate(rows):
        pitch = length + 0.28
        end = x0 + 2 * SD + count * length + (count - 1) * 0.28
        box(cell, DIFF, x0, 0, end, width)
        box(cell, NSDM, x0 - 0.125, -0.125, end + 0.125, width + 0.125)
        if lvt:
            box(cell, LVTN, x0 - 0.36, -0.36, end + 0.36, width + 1.1)
        gates = [x0 + SD + k * pitch for k in range(count)]
        for g in gates:
            box(cell, POLY, g, -0.2, g + length, width + 0.9)
        box(cell, POLY, gates[0], width + 0.5, gates[-1] + length, width + 0.9)
        gate_row(cell, gates[0], gates[-1] + length, bar_y)
        gate_x.append((gates[0], gates[-1] + length))

        # Contacts
        contacts = [gates[0] - 0.14] + [g + length + 0.14 for g in gates]
        for k, x in enumerate(contacts):
            terminal(cell, x, 0, width)
            if k % 2 == 0:
                box(cell, MET1, x - 0.115, bus_y, x + 0.115, 0.2)
            else:
                box(cell, MET1, x - 0.145, middle_y - 0.175, x + 0.145, middle_y + 0.175)
                via1(cell, x, middle_y)
                inner_x.append(x)

        # Outer bus, out at the far side
        exit_x = x0 - 1.0 if index == 0 else end + 1.0
        low, high = min(contacts[0], exit_x), max(contacts[-1], exit_x)
        box(cell, MET1, low - 0.15, bus_y - 0.25, high + 0.15, bus_y + 0.25)
        via1(cell, exit_x, bus_y)
        box(cell, MET2, exit_x - 0.15, bus_y - 0.2, exit_x + 0.15, bus_y + 0.2)
        left.append((outer, exit_x, bus_y, bus_y))
        x0 = end + length_gap

    # Inner bus and gate bar
    box(cell, MET2, min(inner_x) - 0.15, middle_y - 0.4, max(inner_x) + 0.15, middle_y + 0.4)
    box(cell, MET1, gate_x[0][0], bar_y - 0.2, gate_x[-1][1], bar_y + 0.2)
    return left, gate_x, bar_y


def place(parent, groups, x, y, gaps, top=True):
    """Row of groups from x, ring tops (or bottoms) at y; returns the moved
    segments and the row's ring box. A parent of None places nothing."""
    segments = []
    extent = [x, y, x, y]
    for (cell, own, outer), gap in zip(groups, gaps):
        dx = snap(x + gap - outer[0])
        dy = snap(y - outer[3] if top else y - outer[1])
        if parent is not None:
            parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(dx, dy))))
        segments += [(net, sx + dx, low + dy, high + dy) for net, sx, low, high in own]
        x = outer[2] + dx
        extent = [min(extent[0], outer[0] + dx), min(extent[1], outer[1] + dy), x, max(extent[3], outer[3] + dy)]
    return segments, extent


def channel_height(below, above, extra=()):
    """Height of the channel that channel() would draw."""
    scratch = db.Layout()
    _, top = channel(scratch.create_cell("scratch"), below, above, 0.0, extra)
    return top


def channel(cell, below, above, y0, extra=()):
    """met3 buses from y0 upwards for every net with more than one segment.
    Segments below reach up to their bus, segments above reach down to it.
    extra holds (net, x) that a bus must also span. Returns each bus's y and
    the channel's top."""
    spans = {}
    for net, x, _, _ in below + above:
        spans.setdefault(net, []).append(x)
    for net, x in extra:
        spans[net].append(x)
    shared = [net for net, xs in spans.items() if len(xs) > 1]
    rows = []
    level = {}
    for net in sorted(shared, key=lambda n: min(spans[n])):
        low, high = min(spans[net]) - 0.25, max(spans[net]) + 0.25
        for index, end in enumerate(rows):
            if end + 0.3 <= low:
                rows[index] = high
                level[net] = index
                break
        else:
            level[net] = len(rows)
            rows.append(high)
    bus_y = {net: y0 + 0.6 + level[net] * BUS for net in shared}
    for net in shared:
        box(cell, MET3, min(spans[net]) - 0.25, bus_y[net] - 0.25, max(spans[net]) + 0.25, bus_y[net] + 0.25)
    drawn = []
    for segments, upwards in ((below, True), (above, False)):
        for net, x, low, high in segments:
            if net not in bus_y:
                continue
            y = bus_y[net]
            start = high if upwards else low
            span = (min(start, y) - 0.2, max(start, y) + 0.2)
            for other, other_x, other_span in drawn:
                if other != net and abs(other_x - x) < 0.45 and other_span[0] < span[1] + 0.14 \
                        and span[0] < other_span[1] + 0.14:
                    raise ValueError(f"met2 of {net} and {other} meet at x = {x:.2f}")
            drawn.append((net, x, span))
            box(cell, MET2, x - 0.15, span[0], x + 0.15, span[1])
            box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top = y0 + 0.6 + max(len(rows) - 1, 0) * BUS + 0.55
    return bus_y, top


def port_track(cell, segment, edge):
    """A port's met2 track continued to the cell's edge at edge, labelled there."""
    net, x, low, high = segment
    if edge > high:
        box(cell, MET2, x - 0.15, high - 0.2, x + 0.15, edge)
        port(cell, MET2, net, x, edge - 0.3)
    else:
        box(cell, MET2, x - 0.15, edge, x + 0.15, low + 0.2)
        port(cell, MET2, net, x, edge + 0.3)


def mim(cell, x, y, width, length):
    """cap_mim_m3_1 with its lower left corner at x, y; top plate on met4."""
    box(cell, CAPM, x, y, x + width, y + length)
    cuts(cell, VIA3, x + 0.5, y + 0.5, x + width - 0.5, y + length - 0.5, 0.2, 1.8)
    box(cell, MET4, x, y, x + width, y + length)


def plate_down(cell, x, y):
    """Bottom plate on met3 down to a met2 track at x, y."""
    box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def top_to_bus(cell, x, y_from, y_bus):
    """Top plate's met4 tongue to a met3 bus."""
    box(cell, MET4, x - 0.4, min(y_from, y_bus - 0.4), x + 0.4, max(y_from, y_bus + 0.4))
    box(cell, VIA3, x - 0.1, y_bus - 0.1, x + 0.1, y_bus + 0.1)

# -----------------------------------------------------------------------------
# hutir_rail
# -----------------------------------------------------------------------------
# The sink, the copy of M4 and the pfet follower stand in one row beside the
# nfet follower and its lvt cascode, which are fingered over one diffusion
# each and share the met2 bus of their middle node. The two MIMs lie over
# the left of the row, bottom plate on the sink's ring.

def follower(cell):
    outs, gates, bar_y = fingers(cell, [(8, 2.0, "vq", False), (8, 1.0, "vdd", True)], 20.0)
    gate_x = (gates[0][1] + gates[1][0]) / 2
    via1(cell, gate_x, bar_y)
    box(cell, MET2, gate_x - 0.15, bar_y - 0.2, gate_x + 0.15, bar_y + 0.2)
    inner = (outs[0][1] - 0.15 - GAP, -1.0 - GAP, outs[1][1] + 0.15 + GAP, bar_y + 0.2 + GAP)
    ring(cell, *inner, PSDM)
    segments = outs + [("vb", gate_x, bar_y, bar_y), ring_stub(cell, "vss", inner)]
    return segments, (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)


def hutir_rail(layout):
    cell = layout.create_cell("hutir_rail")
    sink = group(layout, "rail_sink", devices, [("kd", "vss"), ("vq", "vss")], 1.0, 20.0, 1.5, "kd", "vss", "n")
    copy = group(layout, "rail_copy", devices, [("vb", "mr_1"), ("vdd", "mr_1")], 4.0, 20.0, 4.5, "vp", "vdd", "p")
    shifter = group(layout, "rail_shifter", devices, [("kd", "vb")], 8.0, 0.5, 8.5, "vw", "vb", "p")
    drive = group(layout, "rail_follower", follower)

    # n-wells of different nets keep 1.27 um apart
    segments, extent = place(cell, [sink, copy, shifter, drive], 0.0, 0.0, [0.0, 0.6, 2.0, 0.6])

    # MIMs
    plate = (extent[0] - 0.1, -29.62, extent[0] + 54.3, -1.2)
    stub = next(s for s in segments if s[0] == "vss" and s[1] < plate[0] + 0.5)
    box(cell, MET3, *plate)
    for y in (stub[2] + 0.5, min(stub[3], plate[3]) - 0.5):
        plate_down(cell, stub[1], y)
    mim(cell, plate[0] + 1.2, plate[1] + 0.14, 26.0, 28.0)
    mim(cell, plate[0] + 28.04, plate[1] + 0.14, 26.0, 28.0)
    tongues = [plate[0] + 14.2, plate[0] + 41.04]

    bus_y, top = channel(cell, segments, [], 0.0, [("vq", x) for x in tongues])
    for x in tongues:
        top_to_bus(cell, x, plate[3] - 0.5, bus_y["vq"])

    # Ports
    top = max(top, 2.5)
    for net in ("vp", "vw", "vb", "vq", "vdd", "vss"):
        candidates = [s for s in segments if s[0] == net]
        port_track(cell, max(candidates, key=lambda s: s[3]), top)
    cell.flatten(-1, True)
    return cell

# -----------------------------------------------------------------------------
# hutir_startup
# -----------------------------------------------------------------------------
# The vg sense pair, the seeds and the vw injector stand above the channel,
# the vy sense and the vp injector below it. The seeds' n-well sits between
# two p+ rings, clear of the cell's edges. Each MIM lies over the injector
# that its seed drives, bottom plate down onto the injector's gate track.

def hutir_startup(layout):
    cell = layout.create_cell("hutir_startup")
    seeds = group(layout, "start_seeds", devices, [("seed", "vdd"), ("kick", "vdd")], 0.42, 0.15, 1.0,
                  "vdd", "vdd", "p", strap=0.115)
    sense_vg = group(layout, "start_sense_vg", devices, [("kick", "sg"), ("vss", "sg")], 0.42, 2.0, 1.0,
                     "vg", "vss", "n")
    inject_vw = group(layout, "start_inject_vw", devices, [("vdd", "mw1"), ("vw", "mw1")], 0.5, 20.0, 1.0,
                      "seed", "vss", "n")
    sense_vy = group(layout, "start_sense_vy", devices, [("seed", "vss")], 0.42, 2.0, 1.0, "vy", "vss", "n")
    inject_vp = group(layout, "start_inject_vp", devices,
                      [("vp", "mp1"), ("mp2", "mp1"), ("mp2", "mp3"), ("vss", "mp3")], 0.5, 20.0, 1.0,
                      "kick", "vss", "n", stub=False)

    upper = [sense_vg, seeds, inject_vw]
    upper_gaps = [0.0, 0.6, 0.6]
    below, low_extent = place(cell, [sense_vy, inject_vp], 3.0, 0.0, [0.0, 0.0])
    above, high_extent = place(None, upper, 0.0, 0.0, upper_gaps, top=False)

    # MIM places, from the injectors' gate tracks
    seed = max((s for s in above if s[0] == "seed"), key=lambda s: s[1])
    kick = next(s for s in below if s[0] == "kick")
    tongue_seed, tongue_kick = seed[1] + 1.0, kick[1] + 8.0
    extra = [("vdd", tongue_seed), ("vdd", tongue_kick)]

    # Channel, then the upper row on top of it
    lift = channel_height(below, above, extra) + 0.3
    above, high_extent = place(cell, upper, 0.0, lift, upper_gaps, top=False)
    seed = next(s for s in above if s[0] == "seed" and abs(s[1] - seed[1]) < 1e-6)
    bus_y, channel_top = channel(cell, below, above, 0.0, extra)

    # Seed MIMs
    centre = (seed[2] + seed[3]) / 2
    box(cell, MET3, seed[1] - 0.3, centre - 2.14, seed[1] + 4.74, centre + 2.14)
    plate_down(cell, seed[1], centre)
    mim(cell, seed[1] + 0.6, centre - 2.0, 4.0, 4.0)
    top_to_bus(cell, tongue_seed, centre, bus_y["vdd"])

    centre = (kick[2] + kick[3]) / 2
    low = min(centre - 4.14, -9.5)
    box(cell, MET3, kick[1] - 0.3, low, kick[1] + 8.74, low + 8.28)
    plate_down(cell, kick[1], centre)
    mim(cell, kick[1] + 0.6, low + 0.14, 8.0, 8.0)
    top_to_bus(cell, tongue_kick, low + 4.14, bus_y["vdd"])

    # Ports
    bottom, top = min(low_extent[1], low) - 1.0, high_extent[3] + 2.5
    for net, segments, edge in (("vy", below, bottom), ("vp", below, bottom), ("vss", below, bottom),
                                ("vg", above, top), ("vw", above, top), ("vdd", above, top)):
        port_track(cell, next(s for s in segments if s[0] == net), edge)
    cell.flatten(-1, True)
    return cell

# -----------------------------------------------------------------------------
# hutir_trim
# -----------------------------------------------------------------------------
# Each bit's code inverter pfet and drain switch abut in one n-well on vq
# above the channel, and the inverter nfets abut in one p+ ring below it.
# The switches' gates are contacted below the strip only, and their drain
# straps stop short of the gate, because the upper gate row beside the drain
# track put 0.4 fF from dk to nk.

def hutir_trim(layout):
    cell = layout.create_cell("hutir_trim")
    upper, lower = [], []
    for k in (4, 3, 2, 1, 0):
        first = k == 4
        upper.append(group(layout, f"trim_inverter_p{k}", devices, [(f"n{k}", "vq")], 0.42, 1.0, 1.0,
                           f"tc{k}", "vq", "p", stub=first))
        upper.append(group(layout, f"trim_switch{k}", devices, [(f"d{k}", "vq")], 0.42, 4.0, 1.0,
                           f"n{k}", "vq", "p", stub=False, top_row=False, strap=0.115))
        lower.append(group(layout, f"trim_inverter_n{k}", devices, [(f"n{k}", "vss")], 0.42, 1.0, 1.0,
                           f"tc{k}", "vss", "n", stub=first))

    above, high_extent = place(None, upper, 0.0, 0.0, [0.0] * 10, top=False)
    below, low_extent = place(None, lower, 0.0, 0.0, [0.0] * 5)
    shift = (high_extent[2] - low_extent[2]) / 2
    below, low_extent = place(cell, lower, shift, 0.0, [0.0] * 5)
    lift = channel_height(below, above) + 0.3
    above, high_extent = place(cell, upper, 0.0, lift, [0.0] * 10, top=False)
    channel(cell, below, above, 0.0)

    # Ports
    bottom, top = low_extent[1] - 1.0, high_extent[3] + 2.5
    port_track(cell, next(s for s in below if s[0] == "vss"), bottom)
    for net in ["vq"] + [f"tc{k}" for k in range(5)]:
        port_track(cell, next(s for s in above if s[0] == net), top)

    # The drains stay as short as the switch allows, because 0.39 fF from
    # each dk to vq took the code step's settling at slow_cold from 3.85 to
    # 5.70 ms (trim_step bench, schematic with that capacitance added). The
    # top level meets the drain ports on their own tracks from met3 above.
    for k in range(5):
        _, x, low, high = next(s for s in above if s[0] == f"d{k}")
        port(cell, MET2, f"d{k}", x, high)
        _, x, low, high = min((s for s in above if s[0] == f"n{k}"), key=lambda s: abs(s[1] - x))
        port(cell, MET2, f"n{k}", x, high)
    cell.flatten(-1, True)
    return cell

# -----------------------------------------------------------------------------
# hutir
# -----------------------------------------------------------------------------
# The 4T sits in the bottom row with the start-up and the rail on its left and
# the mirror and the SCM on its right. The trim is placed over the 4T, so that
# its drain ports stand in the order of the 4T's drain buses, with d2 straight
# over its bus, and the code pins face the top edge. The drains fan out in a
# staircase in the gap between the two, on met3 up from the 4T and met4 across
# and up. vw runs along the foot of the gap to the start-up and the rail, vy
# along the bottom, and every other net in the channels between the leaves or
# over the top. Routes are typed below as met3 (along x) and met4 (along y)
# point lists between the leaves' port positions.

CHANNEL = 6.0    # start-up and 4T
SIDE    = 8.0    # rail to start-up, 4T to mirror, mirror to SCM
SPLIT   = 6.0    # 4T to trim
RAIL    = 2.0    # width of the vss and vdd rings
PAD     = 0.5    # met3 and met4 via pads (m3.6, m4.4a)

# Levels above the 4T. The two drains that turn the same way run 2.4 um
# apart, because at 0.8 um their legs put 1.2 fF between d4 and d3 (and d1
# and d0). The clamp gates cross above the drains' legs, over the trim's
# lower row, and drop onto their own buses in the trim's channel, each with
# its level and its landing x from the trim's d2 port. The gate lines climb
# between the drains, which keeps d4 and d3 (and d1 and d0) 0.43 fF apart
# where the drains alone on met4 put 0.57 fF between them.
VW_LEVEL    = 0.4
CROSS_LEVEL = 5.2     # the trim's vss
VQ_LEVEL    = 10.8    # vq turns to met4 above the gate lines
CODE_LEVELS = {"d2": 1.0, "d4": 2.0, "d0": 2.0, "d3": 4.4, "d1": 4.4}
GATE_LEVELS = {"n4": (7.6, -13.0), "n0": (7.6, 12.0), "n3": (9.2, -9.5), "n1": (9.2, 7.0)}
GATE_WIDTH  = 0.34    # as the nk lines in the 4T

ORIENT = {"r0": db.DTrans.R0, "m90": db.DTrans.M90, "r270": db.DTrans.R270}


class Leaf:
    """A placed leaf: its outline and port labels in the top cell's um."""

    def __init__(self, top, cell, orient, x, y):
        turn = db.DTrans(ORIENT[orient])
        outline = cell.dbbox().transformed(turn)
        self.trans = db.DTrans(db.DVector(snap(x - outline.left), snap(y - outline.bottom))) * turn
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.cell = cell
        self.box = cell.dbbox().transformed(self.trans)
        self.ports = {}
        for metal, text in TEXT.items():
            index = cell.layout().find_layer(*text)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    point = self.trans * db.DPoint(shape.dtext.x, shape.dtext.y)
                    self.ports[shape.dtext.string] = (metal, db.DPoint(snap(point.x), snap(point.y)))

    def __getitem__(self, net):
        return self.ports[net][1]

    def out(self, cell, net, length=1.0):
        """A port's met2 track continued straight out of the leaf's outline,
        clear of the leaf's own met3; returns its end."""
        point = self[net]
        sides = {(point.x - self.box.left, -1, 0), (self.box.right - point.x, 1, 0),
                 (point.y - self.box.bottom, 0, -1), (self.box.top - point.y, 0, 1)}
        _, dx, dy = min(sides)
        x = self.box.left - length if dx < 0 else self.box.right + length if dx > 0 else point.x
        y = self.box.bottom - length if dy < 0 else self.box.top + length if dy > 0 else point.y
        wire(cell, MET2, [(point.x, point.y), (x, y)], 0.3)
        return db.DPoint(x, y)

    def metal(self, net):
        """Box of the leaf's metal under a port label, such as its guard ring."""
        metal, point = self.ports[net]
        return self.shape_at(metal, point)

    def bus(self, net):
        """Box of the leaf's met3 bus under the foot of a port's met2 track."""
        track = self.metal(net)
        return self.shape_at(MET3, db.DPoint(track.center().x, track.bottom + 0.2))

    def shape_at(self, metal, point):
        layout = self.cell.layout()
        region = db.Region(self.cell.begin_shapes_rec(layout.layer(*metal))).merged()
        probe = db.Region(db.DBox(self.trans.inverted() * point, self.trans.inverted() * point)
                          .enlarged(0.01, 0.01).to_itype(layout.dbu))
        return region.interacting(probe).bbox().to_dtype(layout.dbu).transformed(self.trans)


def offset(cell, orient, net):
    """A port's place from the lower left corner of the turned leaf."""
    turn = db.DTrans(ORIENT[orient])
    outline = cell.dbbox().transformed(turn)
    for metal, text in TEXT.items():
        index = cell.layout().find_layer(*text)
        for shape in cell.shapes(index).each() if index is not None else ():
            if shape.is_text() and shape.dtext.string == net:
                point = turn * db.DPoint(shape.dtext.x, shape.dtext.y)
                return db.DPoint(point.x - outline.left, point.y - outline.bottom)
    raise KeyError(f"{cell.name} has no port {net}")


def wire(cell, layer, points, width=0.4):
    """Path of boxes through the points on one metal."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def stack(cell, x, y, low, high):
    """Vias from metal low up to metal high at one point, with their pads."""
    order = [MET1, MET2, MET3, MET4]
    for metal in order[order.index(low):order.index(high) + 1]:
        width, height = {MET1: (0.4, 0.4), MET2: (0.3, 0.4)}.get(metal, (PAD, PAD))
        box(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for cut, size in ((VIA1, 0.15), (VIA2, 0.2), (VIA3, 0.2))[order.index(low):order.index(high)]:
        box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def route(cell, start, legs, end=None, width=0.4):
    """A net from a met2 port through alternating met3 (x) and met4 (y) legs.
    legs holds the x or y of each turn; the first leg runs along x. A met2
    port at the end is reached by a stack, a met4 end is left open."""
    points = [(start.x, start.y)]
    for index, value in enumerate(legs):
        x, y = points[-1]
        points.append((value, y) if index % 2 == 0 else (x, value))
    stack(cell, start.x, start.y, MET2, MET3)
    for index, pair in enumerate(zip(points, points[1:])):
        wire(cell, MET3 if index % 2 == 0 else MET4, pair, width)
    for x, y in points[1:-1]:
        stack(cell, x, y, MET3, MET4)
    if end == MET2:
        x, y = points[-1]
        stack(cell, x, y, MET2, MET4 if len(legs) % 2 == 0 else MET3)
    return points[-1]


def rail_ring(cell, inner):
    outer = inner.enlarged(RAIL, RAIL)
    layout = cell.layout()
    shape = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    cell.shapes(layout.layer(*MET1)).insert(shape)
    return outer


def strap(cell, x, y_from, y_to, metal, vias=()):
    """Straight supply strap along y, with via1 arrays where it meets met1."""
    box(cell, metal, x - 0.5, min(y_from, y_to), x + 0.5, max(y_from, y_to))
    for y in vias:
        box(cell, MET1, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        box(cell, metal, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        cuts(cell, VIA1, x - 0.35, y - 0.35, x + 0.35, y + 0.35, 0.15, 0.17)


def hutir(layout):
    vref, trim, rail, start, mirror, scm = (draw(layout) for draw in (
        hutir_vref, hutir_trim, hutir_rail, hutir_startup, hutir_mirror, hutir_scm))
    top = layout.create_cell("hutir")

    # Placement, from the 4T's lower left corner
    V = Leaf(top, vref, "r0", 0, 0)
    vw_y = V.box.top + VW_LEVEL
    T = Leaf(top, trim, "r0", V["d2"].x - offset(trim, "r0", "d2").x, V.box.top + SPLIT)
    S = Leaf(top, start, "r0", V.box.left - CHANNEL - start.dbbox().width(), 0)
    R = Leaf(top, rail, "r270", S.box.left - SIDE - rail.dbbox().height(), vw_y - offset(rail, "r270", "vw").y)
    M = Leaf(top, mirror, "m90", V.box.right + SIDE, 0)
    C = Leaf(top, scm, "m90", M.box.right + SIDE, 0)

    # Levels and channel tracks
    vy_y, vp_y, vg_y = -2.5, -5.5, -8.5
    vq_y = T.box.top + 2.0
    over_y = max(M.box.top, T.box.top) + 4.0
    left = (R.box.right + S.box.left) / 2
    ch1 = (V.box.right + M.box.left) / 2
    ch2 = (M.box.right + C.box.left) / 2
    rail_vss, rail_vdd, rail_vq, rail_vp, start_vg = left - 2.0, left - 2.0, left - 0.8, left + 0.4, left + 1.6
    iout_x, vp_x, vg_x, vx_x = ch2 - 2.4, ch2 - 1.2, ch2, ch2 + 1.2

    # Trim drains: up from the 4T's buses on met3, across and up on met4.
    # Routes that turn the same way are nested, the outer one lowest, so
    # none crosses another.
    for net, level in CODE_LEVELS.items():
        low, high = V[net], T[net]
        y = V.box.top + level
        wire(top, MET3, [(low.x, V.box.top - 0.25), (low.x, y)], 0.5)
        stack(top, low.x, y, MET3, MET4)
        wire(top, MET4, [(low.x, y), (high.x, y), (high.x, high.y)], 0.3)
        stack(top, high.x, high.y, MET2, MET4)

    # Clamp gates: up from the 4T's lines on met3, across over the trim's
    # lower row and down onto the trim's buses on met4. n2 climbs on met3
    # into the end of its bus.
    for net, (level, across) in GATE_LEVELS.items():
        low, bus = V[net], T.bus(net)
        x, y = T["d2"].x + across, V.box.top + level
        if not bus.left + PAD / 2 <= x <= bus.right - PAD / 2:
            raise ValueError(f"{net} lands off its bus in {T.cell.name}")
        wire(top, MET3, [(low.x, V.box.top - 0.25), (low.x, y)], GATE_WIDTH)
        stack(top, low.x, y, MET3, MET4)
        wire(top, MET4, [(low.x, y), (x, y), (x, bus.center().y)], 0.3)
        stack(top, x, bus.center().y, MET3, MET4)
    low, bus = V["n2"], T.bus("n2")
    if not bus.left < low.x <= bus.right + GATE_WIDTH / 2:
        raise ValueError(f"n2 misses its bus in {T.cell.name}")
    wire(top, MET3, [(low.x, V.box.top - 0.25), (low.x, bus.center().y)], GATE_WIDTH)

    # vq: up its bus on met3 across the drains and gate lines, over the trim
    # on met4, to the trim's port and the rail
    vq = V["vq"]
    cross_y, climb_y = V.box.top + CROSS_LEVEL, V.box.top + VQ_LEVEL
    wire(top, MET3, [(vq.x, V.box.top - 0.25), (vq.x, climb_y)], 0.5)
    stack(top, vq.x, climb_y, MET3, MET4)
    wire(top, MET4, [(vq.x, climb_y), (vq.x, vq_y)])
    stack(top, vq.x, vq_y, MET3, MET4)
    wire(top, MET2, [(T["vq"].x, T["vq"].y), (T["vq"].x, vq_y)], 0.3)
    stack(top, T["vq"].x, vq_y, MET2, MET3)
    wire(top, MET3, [(vq.x, vq_y), (rail_vq, vq_y)])
    stack(top, rail_vq, vq_y, MET3, MET4)
    route(top, R.out(top, "vq"), [rail_vq, vq_y])

    # vw along the foot of the gap
    for leaf in (V, S):
        wire(top, MET2, [(leaf["vw"].x, leaf["vw"].y), (leaf["vw"].x, vw_y)], 0.3)
        stack(top, leaf["vw"].x, vw_y, MET2, MET3)
    route(top, R.out(top, "vw"), [V["vw"].x])

    # vy along the bottom
    for leaf in (S, V, M):
        wire(top, MET2, [(leaf["vy"].x, leaf["vy"].y), (leaf["vy"].x, vy_y)], 0.3)
        stack(top, leaf["vy"].x, vy_y, MET2, MET3)
    wire(top, MET3, [(S["vy"].x, vy_y), (M["vy"].x, vy_y)])

    # vp: start-up below, rail and mirror over the top
    wire(top, MET2, [(S["vp"].x, S["vp"].y), (S["vp"].x, vp_y)], 0.3)
    route(top, db.DPoint(S["vp"].x, vp_y), [rail_vp, over_y, vp_x, M["vp"].y])
    route(top, R.out(top, "vp"), [rail_vp])
    stack(top, rail_vp, R["vp"].y, MET3, MET4)
    wire(top, MET2, [(M["vp"].x, M["vp"].y), (vp_x, M["vp"].y)], 0.3)
    stack(top, vp_x, M["vp"].y, MET2, MET4)

    # vg: start-up down the left channel and along the bottom to the mirror
    # and the SCM
    route(top, S["vg"], [start_vg, vg_y, vg_x, M["vg"].y])
    wire(top, MET2, [(M["vg"].x, M["vg"].y), (vg_x, M["vg"].y)], 0.3)
    stack(top, vg_x, M["vg"].y, MET2, MET4)
    stack(top, vg_x, C["vg"].y, MET3, MET4)
    wire(top, MET3, [(vg_x, C["vg"].y), (C["vg"].x, C["vg"].y)])
    stack(top, C["vg"].x, C["vg"].y, MET2, MET3)

    # vx: the 4T to the mirror's M5 down the first channel, on to the SCM
    route(top, V["vx"], [ch1, M["vx"].y, M["vx"].x], MET2)
    route(top, M["vx"], [vx_x, C["vx"].y, C["vx"].x], MET2)

    # Rings, vss inside vdd
    core = top.dbbox()
    vss_ring = rail_ring(top, core.enlarged(1.5, 1.5))
    vdd_ring = rail_ring(top, vss_ring.enlarged(1.0, 1.0))
    vss_low, vdd_low = vss_ring.bottom + RAIL / 2, vdd_ring.bottom + RAIL / 2
    vss_high, vdd_high = vss_ring.top - RAIL / 2, vdd_ring.top - RAIL / 2

    # vss, straps down to the inner ring
    for leaf in (V, M, C):
        ring_box = leaf.metal("vss")
        x = snap(ring_box.center().x)
        box(top, MET1, x - 0.5, vss_low, x + 0.5, ring_box.bottom + 0.25)
    strap(top, S["vss"].x, S["vss"].y, vss_low, MET2, [vss_low])
    wire(top, MET2, [(T["vss"].x, T["vss"].y), (T["vss"].x, cross_y), (ch1 - 1.5, cross_y)], 0.4)
    strap(top, ch1 - 1.5, cross_y + 0.2, vss_low, MET2, [vss_low])
    wire(top, MET2, [(R["vss"].x, R["vss"].y), (rail_vss, R["vss"].y)], 0.4)
    strap(top, rail_vss, R["vss"].y, vss_low, MET2, [vss_low])

    # vdd, straps up across the vss ring to the outer one
    strap(top, S["vdd"].x, S["vdd"].y, vdd_high, MET2, [vdd_high])
    wire(top, MET2, [(R["vdd"].x, R["vdd"].y), (rail_vdd, R["vdd"].y)], 0.4)
    strap(top, rail_vdd, R["vdd"].y, vdd_high, MET2, [vdd_high])
    ring_box = M.metal("vdd")
    x = snap(ring_box.center().x)
    strap(top, x, ring_box.top - 0.5, vdd_high, MET2, [vdd_high])
    box(top, VIA1, x - 0.075, ring_box.top - 0.325, x + 0.075, ring_box.top - 0.175)

    # Ports at the outline
    for k in range(5):
        pin = T[f"tc{k}"]
        wire(top, MET2, [(pin.x, pin.y), (pin.x, vdd_ring.top)], 0.3)
        port(top, MET2, f"tc{k}", pin.x, vdd_ring.top - 0.3)
    wire(top, MET2, [(M["iout"].x, M["iout"].y), (iout_x, M["iout"].y)], 0.3)
    stack(top, iout_x, M["iout"].y, MET2, MET4)
    wire(top, MET4, [(iout_x, M["iout"].y), (iout_x, vdd_ring.bottom + 0.2)])
    port(top, MET4, "iout", iout_x, vdd_ring.bottom + 0.3)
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
    for draw in (hutir_scm, hutir_mirror, hutir_vref, hutir_rail, hutir_startup, hutir_trim, hutir):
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
