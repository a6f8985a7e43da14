HUTIR drawn core
================

1. Design
---------

The matched core of HUTIR is drawn as two leaf cells by layout/draw.py,
a klayout.db script that writes build/gds/hutir_scm.gds and
build/gds/hutir_mirror.gds (``make layout``). Both cells use one pattern. The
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
======================  ==============================================  ================  ==========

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

3. Ports
--------

The ports are labelled on metal in the top cell of each layout, as listed
below.

============  =====================  ==========================
Cell          Port                   Layer
============  =====================  ==========================
hutir_scm     vg, vx                 met2 tracks
hutir_scm     vss                    met1 of the p+ ring
hutir_mirror  vp, vg, iout, vy, vx   met2 tracks
hutir_mirror  vdd                    met1 of the n+ ring
hutir_mirror  vss                    met1 of M5's p+ ring
============  =====================  ==========================

4. Sign-off
-----------

Each cell has a configuration of kind analog (signoff/hutir_scm.toml and
signoff/hutir_mirror.toml) with the three corners of the locked limits. They
run Magic's and KLayout's DRC, netgen LVS, the extraction and one row on the
core bench, benches/core_cells.sp. That bench settles the whole reference,
then holds vy at its settled value and runs the mirror, M5 and the SCM as a
loop of their own, with the block under test extracted and the others
schematic. The rows are given below.

=================  ==========================================  ==========
Row                Figure                                      Limit
=================  ==========================================  ==========
scm_sensitivity    S_IREF, change of I_REF per mV of V_X       5 %/mV
mirror_line        change per volt of the 1:1 and 3:1 ratios   0.5 %/V
=================  ==========================================  ==========

In signoff/hutir.toml both cells carry their layout, so the benches of the
whole reference simulate their extractions. The wire loads of
spice/hutir.spice stay, because each stands for a route between blocks that
only the top-level assembly will draw.

5. Top level
------------

The top cell hutir is assembled by the same script from the six leaves,
placed as instances. The leaves stand in three columns: the rail over the
trim, the 4T with the start-up and the mirror above it, and the SCM beside
the 4T. vy and vw run only in the channel between the 4T and the two leaves
above it, and vdd, vp and the code pins stay out of that channel. Every
route is a trunk of met3 (horizontal) and met4 (vertical). Each port reaches
its trunk by a stub that leaves the leaf by its nearest edge, on the port's
metal or one metal higher where another net of the leaf lies in the way. Port
positions are read from each leaf's labels, and the gaps between leaves
are widened wherever an n-well would come within 4.5 um of the 4T's deep
n-well (nwell.7). A vss ring on met1 and a vdd ring on met1 outside it close
the cell. The leaves join vss by met1 straps and vdd by met2 straps that
cross the vss ring.

Leaves that are not drawn yet are placed as stand-ins named NAME_standin, each
a box of the expected outline with its ports on the edges and a tied well.
A cell that contains one cannot pass LVS. The placement below is the one that
``make layout`` gives with the stand-ins (lower-left corner of each leaf's
bounding box, in um).

==================  ==============  ===============
Leaf                Position        Size
==================  ==============  ===============
hutir_trim          (0, 0)          30 x 20 (stand-in)
hutir_rail          (0, 26)         60 x 70 (stand-in)
hutir_vref          (66, 0)         60 x 60 (stand-in)
hutir_startup       (66, 68)        40 x 40 (stand-in)
hutir_mirror        (111, 68)       27.7 x 67.4
hutir_scm           (132, 0)        33.1 x 35.7
==================  ==============  ===============

The cell measures 184.6 x 151.6 um (27984 um2), rings and pins included.
The ports of the top cell are listed below.

============  ============  ======================================
Port          Layer         Place
============  ============  ======================================
vss           met1          inner ring
vdd           met1          outer ring
iout          met4          top edge, above the mirror's channel
tc4 to tc0    met2          left edge, beside the trim
============  ============  ======================================

The top level is signed off by signoff/hutir_top.toml, which runs DRC, LVS
against spice/hutir.spice with the leaves' schematics, and the operating
bench on the extraction of the whole drawn reference at the three corners
(row iout_drawn, 2.5 to 10 nA).

The pictures in doc/layout are generated files, rendered from the GDS by the
same script (``make layout-png``).
