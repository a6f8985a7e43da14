DC sweeps with the deep n-well junctions
========================================

Design
------

The trim bench and the model bench take I_OUT over 0 to 70 C in 5 C steps
at one code, and the model bench also takes it over 1.62 to 1.98 V in
20 mV steps at 27 C. Each point is now an operating point solved from the
nodesets of the settled power-up at 27 C (``set temp`` and ``op`` for the
temperature points, ``alterparam trim_vdd`` and ``reset`` for the supply
points). The trim bench still checks the sweep's ends against the search's
own power-ups at 0 and 70 C within 0.3 %, and the model bench checks them
in the same way, so a point on another state fails the bench.

Failure
-------

Once the deep n-well junctions joined the top level, the trim bench at tt
failed before it printed a figure: ``dc temp 0 70 5`` after the settled
power-up gave 73.4 nA at 0 C for code 16, against 5.08 nA in the search's
power-up (trim bench, tt, schematic with the extracted SCM and mirror). The
same sweep started at 25 C gave 52.5 nA there, and ``dc temp 27 27 1``
gave 50.9 nA right after an ``op`` had given 5.10 nA from the same
nodesets. A ``dc vdd`` sweep from the settled supply left 2.5 to 10 nA as
well.

Cause
-----

ngspice solves the first point of a dc sweep without the nodesets that the
settled power-up loads, and the loop has more than one DC solution. Before
the junctions were added the sweep found the settled state by chance.

Fix
---

Operating points at each temperature and supply, from the nodesets, give
5.083 to 5.098 nA over 0 to 70 C at tt and code 16, within 0.02 % of the
search's power-ups at both ends (model bench, tt, schematic with the
extracted SCM and mirror). The trim bench at tt then gave code 16 and
42.8 ppm/C. The line bench still sweeps with ``dc vdd``, and at tt it gives
no value, since I_OUT leaves 2.5 to 10 nA at 1.62 V (line bench, tt, same
netlist); it is not changed here.
