Buffer gate coupling in the drawn mirror
========================================

Failure
-------

With the first drawing of hutir_mirror, the ripple bench at tt gave
30.4 %/V against 25.2 %/V on the schematic, over the 30 %/V limit. The
extraction held 0.86 fF of wiring capacitance from vy to vp (ripple bench
at tt, extracted SCM and mirror, the other blocks schematic).

Cause
-----

vy is a picoampere node and vp follows vdd through the MIMs, so every
femtofarad between them carries ripple into V_X. M5's gate track ran beside
its drain track at 0.2 um, the gate was contacted above and below the
device, and the drain contacts ran along the whole gate edge. Removing that
one capacitor from the extracted netlist brought the figure back to
25.6 %/V, and removing every wiring capacitor of the mirror to 25.2 %/V.

Fix
---

The gate's track of M5 lies on the far side from its drain track, the gate
is contacted below the device only, and the drain has a single contact at
the end of the strip away from the gate contacts. The extraction then holds
0.07 fF from vy to vp, about as much as from vy to the source vx (0.06 fF),
so what is left is the fringe of the device's own diffusion to its gate.
Drawing the drain contact 0.3 um farther from the gate removed only
0.01 fF, so the contact stays at the usual place.

The ripple bench then gives 26.0 %/V at tt against 25.2 %/V on the
schematic, and 30.9 %/V at slow_cold against 30.5 %/V, where the row is
still open. vy is sensitive enough that the last 0.07 fF alone is worth
0.5 %/V at slow_cold (30.3 %/V without it), so the remedy for that corner
belongs to the ripple path of M5 itself rather than to its wiring.
