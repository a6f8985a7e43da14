DC sweeps with the well junctions
=================================

Failure
-------

Once the deep n-well's junctions were in the netlist, the trim bench failed
at tt and fast_hot: its dc temp sweep, started after the settled power-up at
27 C, gave 66 nA at 0 C at fast_hot and slid to 1.2 nA at 70 C, against
5.8 to 6.0 nA from the search's power-ups. The line bench failed at every
corner in the same way, with I_OUT outside 2.5 to 10 nA at 1.62 V (trim and
line benches, drawn SCM and mirror extracted, the rest schematic).

Cause
-----

The first point of an ngspice dc sweep does not land on the state that an
operating point from the same nodesets finds. In a private copy of the trim
bench's deck at fast_hot, an operating point at 27, 25 and 0 C from the
power-up's nodesets gave 6.00, 6.00 and 5.99 nA, while dc temp 27 27 1 in
the same run gave 41.8 nA. Removing the two p-well junctions (pw2dn on vw
and on vy) brought the sweep back to 5.99 to 6.00 nA over 0 to 70 C, while
the junction from the deep n-well to the substrate alone did not disturb it.
The instances with the off flag gave the same wrong sweep. The junctions
themselves were not changed.

Fix
---

Every bench that swept in DC now takes one operating point a step from the
power-up's nodesets: the trim bench at each temperature of its sweep, the
line bench at each supply from 1.62 to 1.98 V in 20 mV steps, and the
operating bench at 0, 27 and 70 C for vq - vw. The trim bench still checks
the end points against the search's power-ups at 0 and 70 C, and the line
bench the point at the settled supply against the settled current. The
model bench takes its temperature and supply points in the same way, and
at tt and code 16 they gave 5.083 to 5.098 nA over 0 to 70 C, within
0.02 % of the search's power-ups at both ends (model bench, tt, schematic
with the extracted SCM and mirror). At
fast_hot the operating bench's point at 70 C gives vq - vw of 198.64 mV,
the same as its settled state there.
