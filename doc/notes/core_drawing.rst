Drawing the SCM and the mirror
==============================

Failure
-------

The first signoff runs of the drawn cells met three problems. Magic's full
DRC gave ten met1.3a errors in hutir_mirror, where the met1 straps from
the vdd terminals ran the whole height of each 4 um strip into the guard
ring. LVS of hutir_scm counted 20 devices in the layout against 19 in the
schematic. The first version of the core bench stopped with "the whole
reference settled outside 2.5 to 10 nA", and once that passed it took
140 s at fast_hot against 3 s at tt.

Cause
-----

A strap joined to the ring makes met1 wider than 3 um, which needs 0.28 um
to the neighbouring straps under met1.3a. The end dummies have their drain
and source on the rail but their gate on the shared poly, so netgen does
not drop them as shorted devices. It merges the two as parallel devices and
compares them like any other. In the bench, the operating point after the
power-up saw the supply's value at t = 0, which was 0 V, and the values
kept with let were lost at the next analysis, because each analysis opens
a new plot. The tolerance of 1e-4 made the 20 ms power-up at fast_hot take
23,194 time points with the extracted mirror.

Fix
---

Every strap is 0.6 um high, whatever the strip width. The dummies are in
both schematics (drain and source on the rail, gate on vg or vp), so LVS
matches with them and the simulations carry their gate capacitance. The
bench holds the supply at vdd for the operating points and keeps values in
variables. The power-up first ran at a tolerance of 1e-3 and only the
operating points at 1e-4; the bench now settles through the shared settle
block at 1e-4, which took 18 to 20 s of CPU a corner (signoff sim of the
core bench, extracted SCM). Lowering gmin and abstol from 1e-15 to 1e-17
moved I_REF by 0.3 %, S_IREF by 0.2 % and the ratio line figure by 0.1 %
at slow_cold (core bench, extracted mirror).
