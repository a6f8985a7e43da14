Operating points of the whole reference
=======================================

Failure
-------

ngspice's operating point of the whole reference returned states that break
Kirchhoff's current law by tens of pA at vy (75 pA from M7 with no sink) and
once a vq of 3.2 V, above the supply. Each run printed no error.

Cause
-----

Newton and gmin stepping fail on the pA nodes, and ngspice then falls back
to a pseudo-transient whose last state it reports as the operating point.

Fix
---

Settled values come from power-up transients, and every DC or AC figure is
checked against the transient's end before it is used.
