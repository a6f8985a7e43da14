HUTIR drawn core
================

1. Design
---------

HUTIR is drawn as leaf cells by layout/draw.py, a klayout.db script that
writes build/gds/CELL.gds for each of them (``make layout``). The matched
core, hutir_scm and hutir_mirror, uses one pattern. The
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
hutir_rail              MR_a, MR_b pfet 4/20 in an n-well on vdd; MLS   93.4 x 34.4 um    3211 um2
                        pfet 8/0.5 in an n-well on vb; MKD, MK nfet
                        1/20; MF 8 fingers of 20/2 and lvt MC 8 fingers
                        of 20/1 in one p+ ring; two MIMs 26 x 28 um
hutir_startup           MS, MSG pfet 0.42/0.15 in an n-well on vdd; MN, 39.0 x 22.9 um    891 um2
                        MG1, MG2 nfet 0.42/2; MW1, MW and MP to MP3
                        nfet 0.5/20; MIMs 4 x 4 and 8 x 8 um
hutir_trim              five code inverters (pfet and nfet 0.42/1) and  73.4 x 16.9 um    1239 um2
                        five drain switches (pfet 0.42/4), pfets in one
                        n-well on vq, nfets in one p+ ring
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
hutir_rail    vq, vdd, vp, vb, vw,   met2 tracks at the top edge
              vss
hutir_startup vg, vdd, vw            met2 tracks at the top edge
hutir_startup vss, vy, vp            met2 tracks at the bottom edge
hutir_trim    vq, tc4 to tc0         met2 tracks at the top edge
hutir_trim    vss                    met2 track at the bottom edge
hutir_trim    d4 to d0               met2 tracks above each switch
============  =====================  ==========================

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
rail_headroom       least vq - vw - 4 U_T at 0, 27 and 70 C     >= 7.5 mV
startup_time        start-up to 99 % at 0 and 70 C              5 ms
code_step_settling  time back within 1 % after a code step      5 ms
==================  ==========================================  ==========

The rail, start-up and trim rows run the operating, startup and trim_step
benches on the whole reference, with the block under test extracted and
the rest schematic through the [spice] includes of its configuration.

In signoff/hutir.toml every drawn cell carries its layout, so the benches
of the whole reference simulate their extractions. The wire loads of
spice/hutir.spice stay, because each stands for a route between blocks that
only the top-level assembly will draw.

The pictures in doc/layout are generated files, rendered from the GDS by the
same script (``make layout-png``).
