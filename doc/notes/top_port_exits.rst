Port stubs of the top level
===========================

Failure
-------

The first assembly of the top cell passed DRC, but its extraction against a
schematic of the routes alone (the SCM and the mirror, with the stand-ins
left out) did not match. One layout net held 12 nfet gates and 10 nfet
sources and drains, and the schematic's vg, vx and the SCM's inner chain
nodes stayed unmatched.

Cause
-----

Each port left its leaf by the nearest edge on its own metal. The SCM's vg
label sits on the gate track, and the tracks of the M2 chain nodes lie
between it and the cell's left edge on the same met2, so the stub shorted vg
to them. The first fix put a 0.5 um met2 pad under the via at the label,
which came 0.1 um from the next track (Magic met2.2).

Fix
---

A stub now checks the leaf's own shapes along its path, with 0.25 um on
either side, and climbs one metal at the label wherever another net lies in
its way. The SCM's vg leaves on met3, and the mirror's vp, vg and iout stay
on met2, because their tracks are the outermost ones at the labels' height.
The met2 pad of a via2 is 0.3 um wide and 0.4 um long, so it fits a track.
The routes-only extraction then matched (signoff extract of a scratch
configuration, stand-ins in place) and DRC of the top cell passed.
