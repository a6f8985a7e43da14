HUTIR layout
============

1. Design
---------

HUTIR is drawn as leaf cells by layout/draw.py, a klayout.db script that
writes build/gds/CELL.gds for each of them (``make layout``). The SCM and
the mirror are described first, and hutir_vref, which departs from their
pattern, in its own paragraphs below. The matched core, hutir_scm and
hutir_mirror, uses one pattern. The
units of a matched group are diffusion strips of one width under a single
poly sheet that forms every gate, so the gate length and its edges are common
to all units. Each strip has its contacts at both ends, and met1 straps run
from them to met2 tracks beside the column, one track a net. The strips at
the two ends of each column are dummies, with drain and source on the rail
and the gate on the shared sheet, and a tap ring closes each column.

The cells are listed below with their devices and sizes, as built by the
script (bounding box, with the guard rings).

======================  ==============================================  ================  ==========
Cell                    Devices                                         Size              Area
======================  ==============================================  ================  ==========
hutir_scm               M2 (11 units), M1 (8 units), 2 dummies, nfet    33.1 x 35.7 um    1178 um2
                        W = 1.2 um, L = 20 um, p+ ring on vss
hutir_mirror            M3 (3 units), M4, M10, 2 dummies, pfet          27.7 x 67.4 um    1864 um2
                        W = 4 um, L = 20 um, two in series a unit,
                        n+ ring on vdd; M5 nfet W = 4 um, L = 4 um and
                        its cascode M5c, W = 4 um, L = 1 um, in one p+
                        ring; two MIMs 22 x 22 um
hutir_vref              M7 lvt 20/0.7 (2 fingers), M9 (40 units)        63.8 x 33.8 um    2156 um2
                        and the trim (31 units) lvt 4/0.5 with 10
                        dummies, five drain clamps lvt 0.42/0.5, in
                        the vw p-well; M8 (42 units) nfet
                        1/0.25 in the vy p-well; one deep n-well on
                        vq; M6 lvt 10.45/1.4 (10 strips) in a p+ ring
                        on vss
hutir_rail              MR_a, MR_b pfet 4/20 in an n-well on vdd; MLS   93.4 x 34.4 um    3211 um2
                        pfet 8/0.5 in an n-well on vb; MKD, MK nfet
                        1/20; MF 8 fingers of 20/2 and lvt MC 8
                        fingers of 20/1 in one p+ ring; two MIMs
                        26 x 28 um
hutir_startup           MS, MSG pfet 0.42/0.15 in an n-well on vdd;     39.0 x 22.9 um    891 um2
                        MN, MG1, MG2 nfet 0.42/2; MW1, MW and MP to
                        MP3 nfet 0.5/20; MIMs 4 x 4 and 8 x 8 um
hutir_trim              five code inverters (pfet and nfet 0.42/1) and  73.4 x 16.9 um    1239 um2
                        five drain switches (pfet 0.42/4), pfets in
                        one n-well on vq, nfets in one p+ ring
======================  ==============================================  ================  ==========

The rail, the start-up and the trim are assembled from groups. A group is
a column of the pattern above in its own guard ring, or in hutir_rail the
two fingered followers. The groups stand in one or two rows, with rings of
the same net abutted. Nets shared between groups leave each group on met2
tracks and meet on met3 buses in a channel beside the row (above a single
row, between two rows). The script stops with an error when two tracks of
different nets would meet in the channel. Each MIM lies over a group, its
bottom plate dropped by via2 onto a track or ring of its net and its top
plate taken to a bus by a met4 strap. The MIMs keep 1.34 um from the
channel's met3 (capm.11).

The output copy M10 moved from its own block into hutir_mirror, so that it
shares the column with M4. The rail's copy of M4 stays in hutir_rail.

2. Matching
-----------

In hutir_scm the 19 units lie in the order B B A B A B A B A B A B A B A B A
B B from bottom to top, where B is a unit of M2 and A a unit of M1. The
sequence is a palindrome about the middle unit, so both stacks have their
centroid there. Each stack is assigned from the middle outwards, so units
next to each other in the series chain sit on opposite sides of the centre.

In hutir_mirror each pfet unit is split into its drain half and its source
half, which sit at mirrored places in the column of ten. The pairs of places
are M3, M10, M3, M4 and M3 from the outside in, so M3, M4 and M10 share the
centroid of the column.

M5 and its cascode M5c sit below the mirror's n-well in one p+ ring. The
drain track of M5c continues the mirror's vp track, and vg crosses under it
on met1 to the gate of M5c. M5 is placed 4 um further from M5c than its
tracks need, with its gate track on the far side. Its gate is contacted
below the device only and its drain has a single contact at the far end,
as in the design note "Buffer gate coupling in the drawn mirror". Magic's
extraction in the sign-off of hutir_mirror holds 0.016 fF from vy to vp and
0.008 fF from vy to vg. The MIMs lie over the column, bottom plate on vdd
on met3 and top plate on vp on met4.

In hutir_vref most leaker units are drawn in pairs that share their source
between two gates, with a drain on either side, so each unit keeps the
schematic's drain of 1.16 um^2 and 8.58 um and half a source (0.56 um^2,
4.28 um). The source is on vw with the gate and the body, so its junction
carries no current and the shared units behave as the single ones. Each
row holds an end dummy, six pairs, one single unit in the centre, six
pairs and an end dummy. The centre column holds the units of bit 1, bit 0
and bit 1, so bit 0 sits at the centre of the array. The 36 pairs of M9,
bits 4 to 2 and two dummy pairs are spread over the first half of the grid
and mirrored through its centre, so each bit has the array's centroid.

The drains stay on li up to their own met2 track over the row, where one
contact and via take them up. The tracks are spread over the row, up to
0.9 um apart, and end at their net's met3 bus, and the buses stand 1.5 um
apart and leave the cell at its top edge. A trim drain of an open bit
floats, so any capacitance that couples it to vq or to a closed drain drags
it up with vq at power-up, and it then bleeds into vw through its units
(design note on the start-up with the drawn 4T). A poly bar above each row
joins the gates, and li joins each gate to its unit's source. M7 is drawn
as two fingers of 20 um below the rows that share their drain on vq, so its
two sources keep the 11.6 um^2 of one 40 um strip. M8's 42 units lie in two
rows mirrored about their gate bar, with their drains joined in the middle.
The drain clamps stand in a row above the last leaker row, each with its
drain under its own dk bus. The gate line nk climbs on met3 between that
bus and the next one to the top edge (design note on the code step clamps).
Taps fill the ends of the leaker rows, so that Magic's p-well, which it
derives from the diffusions and taps, equals the drawn hole of the n-well.

The two p-wells are holes in the n-well over one deep n-well, 1.1 um inside
its edge, with an n-well bar of 1.0 um between them. The n-well reaches
0.45 um outside the deep n-well, and its n+ ring on vq straddles the edge.
Each p-well has a p+ ring on its own net, 0.13 um inside the hole. M6 lies
beside the deep n-well in the substrate, as five columns of two strips in
one p+ ring on vss. Its strips are 10.45 um wide, because the kit's lvt
model has a width term that strips of 5.225 um turned into an I_OUT above
the typical row's limit (design note on drawing the 4T).

The drawn wells are listed below (``make layout``, measured from the GDS).
The estimate is the one that the schematics were simulated with before the
4T was drawn, at 1.5 times the planned area.

================  ==================  ===================  ==================
Junction          Drawn area          Drawn perimeter      Estimate x 1.5
================  ==================  ===================  ==================
vw p-well         682.0 um^2          107.0 um             658.5 um^2, 127.5 um
vy p-well         154.3 um^2          63.7 um              94.5 um^2, 48 um
deep n-well       1046.8 um^2         129.8 um             1192.5 um^2, 178.5 um
================  ==================  ===================  ==================

3. Ports
--------

The ports are labelled on metal in the top cell of each layout, as listed
below.

=============  =====================  ===========================
Cell           Port                   Layer
=============  =====================  ===========================
hutir_scm      vg, vx                 met2 tracks
hutir_scm      vss                    met1 of the p+ ring
hutir_mirror   vp, vg, iout, vy, vx   met2 tracks
hutir_mirror   vdd                    met1 of the n+ ring
hutir_mirror   vss                    met1 of M5's p+ ring
hutir_vref     vq, d4 to d0, vw       met2 at the top edge
hutir_vref     n4 to n0               met2 at the top edge, each
                                      right of its dk
hutir_vref     vx                     met2 above M6, top edge
hutir_vref     vy                     met2 at the bottom edge
hutir_vref     vss                    met1 of M6's p+ ring
hutir_rail     vq, vdd, vp, vb, vw,   met2 tracks at the top edge
               vss
hutir_startup  vg, vdd, vw            met2 tracks at the top edge
hutir_startup  vss, vy, vp            met2 tracks at the bottom edge
hutir_trim     vq, tc4 to tc0         met2 tracks at the top edge
hutir_trim     vss                    met2 track at the bottom edge
hutir_trim     d4 to d0               met2 tracks above each switch
hutir_trim     n4 to n0               met2 gate tracks of each switch,
                                      beside dk
=============  =====================  ===========================

The trim's drain ports stay on the short tracks of their switches, inside
the cell, to keep the capacitance of dk low (design note on drawing the
rail, start-up and trim). The top level reaches them from met3. Every
n-well keeps at least 2.25 um from the cell's outline in hutir_rail and
hutir_startup, half of the 4.5 um that nwell.7 asks of a deep n-well. In hutir_trim the
n-well reaches the left and right edges.

4. Sign-off
-----------

Each cell has a configuration of kind analog (signoff/CELL.toml) with the
three corners of the locked limits. They run Magic's and KLayout's DRC,
netgen LVS, the extraction and one row. The SCM and the mirror take theirs
from the core bench, benches/core_cells.sp. That bench settles the whole reference,
then holds vy at its settled value and runs the mirror, M5 and the SCM as a
loop of their own, with the block under test extracted and the others
schematic. The rows are given below.

==================  ==========================================  ==========
Row                 Figure                                      Limit
==================  ==========================================  ==========
scm_sensitivity     S_IREF, change of I_REF per mV of V_X       5 %/mV
mirror_line         change per volt of the 1:1 and 3:1 ratios   0.5 %/V
trim_lsb            change of the settled I_REF, code 16 to 15  2 %
rail_headroom       least vq - vw - 4 U_T at 0, 27 and 70 C     >= 7.5 mV
startup_time        start-up to 99 % at 0 and 70 C              5 ms
code_step_settling  time back within 1 % after a code step      5 ms
iout_drawn          I_OUT of the drawn reference, code 16       2.5 to 10 nA
==================  ==========================================  ==========

The rail, start-up and trim rows run the operating, startup and trim_step
benches on the whole reference, with the block under test extracted and
the rest schematic through the [spice] includes of its configuration.

The row of hutir_vref (signoff/hutir_vref.toml) comes from
benches/code_lsb.sp, which settles the whole reference at code 16 and takes
codes 16 and 15 as operating points from the power-up's nodesets.

hutir_vref is simulated from its own extraction, build/own/hutir_vref.spice,
which hutir/junctions.py writes during ``make layout``. Magic gives each
isolated p-well over the deep n-well, and the deep n-well over the
substrate, 120 aF/um^2 with no perimeter term and no bias, a third of the
kit's junction. The script measures the drawn wells, takes exactly that
term out of Magic's capacitors from vw and vy to vq and from vq to vss, and
adds one capacitor a junction with the kit's pw2dn or ps2dn capacitance at
the drawn area and perimeter and the operating reverse bias (0.22 V for vw,
0.42 V for vy and 0.88 V for the deep n-well, operating bench, tt 27 C).
signoff's pex check reads a capacitor's value only as a number and takes no
expression of the kit's corner parameters, and it takes no per-corner
netlist, so the capacitors hold their value at tt and 27 C at every corner.
The junctions' leakage is not in the signed-off netlist, because the kit's
diodes stall ngspice and signoff's pex check takes no device that the
schematic lacks. The wells bench compares the three capacitors with the
kit's diodes at the run's corner. The trim_wells and startup_wells benches
run the trim and start-up benches on a copy of signoff's netlist in which
hutir/wells.py has put diodes on the project's own junction models
(spice/hutir_junctions.spice, the kit's pw2dn and ps2dn without series
resistance) in place of the three capacitors, at the drawn area and
perimeter, so that the junctions follow the corner and leak. Magic's netlist before the change stays in
build/extracted, where tests/test_layout_vref.py compares M7's and the
units' diffusion with the schematic's.

hutir_vref and the top level hutir hold the deep n-well, and both are
simulated from their own extraction (build/own/CELL.spice). In
signoff/hutir.toml every drawn cell carries its layout, so the benches of
the whole reference simulate their extractions. The top level is listed
there too, so a deck bench that instantiates hutir (operating, trim_step)
simulates the whole drawn reference flat, routes included. The command
benches (startup, line, ripple, trim, model) list the top level too and
leave out their own include of spice/hutir.spice when signoff's netlist
holds it, so they simulate the same flat extraction. The stability bench's
probe copy of the top level is built from the leaves' extractions, without
the routes.

5. Top level
------------

The top cell hutir places the six leaves as instances and joins them with
routes typed in the script, met3 along x and met4 along y, each from a
leaf's port position. The 4T stands in the bottom row, with the start-up
and the rail on its left and the mirror and the SCM on its right. The trim
is placed unturned 6 um over the 4T, so that its drain ports stand in the
order of the 4T's drain buses (d4 on the left, d0 on the right) and its
code pins face the top edge. The trim's d2 port lies straight over the
4T's d2 bus. The other drains fan out in a staircase in the gap between
the two cells, on met3 up from the 4T's buses and on met4 across the gap
and up over the trim to its ports. The two drains that turn the same way
are nested with the outer one lowest, so no drain route crosses another,
and their legs run 2.4 um apart.

The clamp gates n4 to n0 leave the 4T on met3 between the drains' buses,
0.75 um right of each dk, and climb past the drains' legs. n4 and n0 turn
7.6 um above the 4T, and n3 and n1 9.2 um above it, so that their met4
legs cross over the trim's lower row, 3.2 um or more from the drains' legs,
and drop onto each bit's own nk bus in the trim's channel, 46.0 to 47.8 um
above the 4T's lower edge. n2 climbs on met3 into the end of its bus. Each
met4 landing stands at least 1.6 um from a drain's climb over the trim, where
the trim's nk port, 0.5 um from its dk port, would have put the two on
met4 side by side. No gate route runs beside vw or vy. vq continues its
bus on met3 up across the drains and the gate lines and turns to met4 10.8
um above the 4T, 4.5 um left of d2, to a met3 line above the trim that
reaches the trim's vq port and the rail. The trim's vss leaves on met2 5.2
um above the 4T.

vw runs on met3 at one level, 0.4 um above the 4T, from the 4T's port to
the start-up's and the rail's. vy runs along the bottom, below the
start-up, the 4T and the mirror's M5. The rail is turned by 270 degrees,
so its ports face the left channel at the height of vw. vp, vg and vx run
in the channels beside the leaves, and vp reaches the mirror over the top
of the trim. No route of vw or vy runs beside one of vdd, vp or the code
pins. Two single crossings remain, vw over the start-up's vdd strap and
the vp track of the left channel. Every n-well keeps 4.5 um from the 4T's
deep n-well (nwell.7), which Magic's and KLayout's DRC confirm. The
nearest one stands 17.6 um away (measured on the GDS).

The leaves are placed as listed below, with the lower left corner of each
leaf's outline in the top cell's frame (``make layout``).

==================  ===========  ==================  =================
Leaf                Orientation  Position (um)       Outline (um)
==================  ===========  ==================  =================
hutir_rail          R270         (6.50, 10.07)       34.37 x 93.43
hutir_startup       R0           (48.87, 15.25)      39.00 x 22.85
hutir_vref          R0           (93.87, 15.25)      63.83 x 33.78
hutir_trim          R0           (85.46, 55.03)      73.36 x 16.89
hutir_mirror        mirrored     (165.70, 15.25)     27.66 x 67.39
hutir_scm           mirrored     (201.36, 15.25)     33.05 x 35.65
==================  ===========  ==================  =================

A vss ring on met1 encloses the leaves and routes, and a vdd ring on met1
surrounds it. The 4T, the mirror and the SCM join vss by met1 straps down
from their guard rings, and the rail, the start-up and the trim by met2
straps from their vss ports. vdd straps are met2 and cross the vss ring.
The cell measures 240.91 x 110.16 um (26537 um2), rings and pins included.
The ports of the top cell are listed below, with their label positions from
the outline's lower left corner.

============  ======  =================================================
Port          Layer   Label position (um)
============  ======  =================================================
vdd           met1    outer ring, left side (1.00, 55.00)
vss           met1    inner ring, left side (4.00, 55.00)
iout          met4    bottom edge (194.96, 0.30)
tc4 to tc0    met2    top edge at y = 109.70, x = 87.39, 101.99,
                      116.59, 131.19 and 145.79
============  ======  =================================================

The routes add the capacitance below to each net, taken as the total of the
net's capacitors in Magic's extraction of the top cell less the same total
in the leaves' own extractions (``signoff extract``, extracted layout). For
vw the top cell holds 1.1 fF less than the leaves' own extractions
together, so its route adds nothing that this comparison resolves.

=======  ==========  =======  ==========  =======  ==========  =======  ==========
Net      Routes fF   Net      Routes fF   Net      Routes fF   Net      Routes fF
=======  ==========  =======  ==========  =======  ==========  =======  ==========
vq       14.3        d4       4.18        n4       3.40        tc4      4.03
vw       -1.1        d3       4.04        n3       3.40        tc3      4.00
vy       11.6        d2       2.41        n2       2.37        tc2      4.17
vx       9.81        d1       3.90        n1       2.70        tc1      3.77
vg       24.7        d0       4.23        n0       2.85        tc0      3.84
vp       26.7                                                  iout     3.94
=======  ==========  =======  ==========  =======  ==========  =======  ==========

The drains' figures include the crossings of their climbs over the trim's
nk buses, which the trim's ports did not name before the clamps. The parts
of each drain's route capacitance are listed below (same extractions).

=======  ==========  ==========  ==============  ==========================
Drain    To vss fF   To vq fF    To drains fF    To gate lines fF
=======  ==========  ==========  ==============  ==========================
d4       2.53        0.52        0.43 (d3)       0.40 (n4)
d3       1.22        0.28        0.43 (d4)       1.19 (n4), 0.67 (n3)
d2       0.89        0.31        0.05 (d1)       0.52 (n2), 0.34 (n3)
d1       1.34        0.17        0.43 (d0)       0.71 (n1), 0.59 (n0),
                                                 0.48 (n2)
d0       2.80        0.20        0.43 (d1)       0.46 (n0), 0.24 (n1)
=======  ==========  ==========  ==============  ==========================

Most of a drain's coupling to the gate lines comes from the climb out of
the 4T, where each gate line runs beside two drains at 0.33 um. The gate
lines also stand between the drains there, so the drains that turn the
same way couple by 0.43 fF instead of the 0.55 fF of the top level without
the clamps. A drawing with the drains climbing on met4 from the 4T's edge
took each drain's route to 2.48 to 4.07 fF, with 0.57 fF between d4 and d3,
and gave a code step back within 1 % after 5.032 ms going down and 4.912 ms
going up, against 5.013 and 4.990 ms for the drawing kept (trim_step
bench, slow_cold, top level extracted flat). The kept drawing leaves every
drain route as it was.

The trim's drain ports stand 14.6 um apart and the 4T's drain buses 1.5 um,
so the staircase's legs are 26.2 um long for d0 and d4 and 13.1 um for d1
and d3. No placement of the two leaves as drawn shortens their sum, and
each route also climbs 12.1 um over the trim to its port in the trim's
upper row.

The top level is signed off by signoff/hutir_top.toml, which runs DRC, LVS
against spice/hutir.spice with the leaves' schematics, and the operating
bench on the own extraction of the whole drawn reference at the three
corners (row iout_drawn, 2.5 to 10 nA).

The pictures in doc/layout are generated files, rendered from the GDS by the
same script (``make layout-png``).
