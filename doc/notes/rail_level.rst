Rail level
==========

Failure
-------

With a diode stack of two W = 1 um, L = 4 um nfets, vq settled at 0.73 V at
27 C and 0.63 V at 70 C, and I_OUT came out at 3.1 nA instead of 5 nA
(8 ms power-up transients at tt, schematic).

Cause
-----

The stack gave only 0.96 V at 5 nA, and the lvt follower, with its body on
vss, drops about 0.25 V. The leakers lose current at low V_DS, so V_X fell
by about 5 mV.

Fix
---

The stack uses W = 0.42 um, L = 20 um devices, and the follower is 20 um
wide, which puts vq at 0.88 to 0.94 V. The SCM was scaled to 11 and 8 units,
which gives 5.2 nA at 27 and 70 C.
