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

The stack uses long devices (L = 20 um), and the follower is 20 um wide,
which puts vq at 0.88 to 0.94 V. The SCM was scaled to 11 and 8 units at
that point. W = 0.42 um in the stack later stopped the first time point at
ss 0 C (a model bin fault at that size), so the stack now uses W = 1 um.
