M8 body connection
==================

Failure
-------

With M8 in the substrate (body on vss) the 2T pair gave a V_BS7 of 180 to
310 mV that rose with temperature, and with M8's body on vw it gave a V_BS7
of 50 to 90 mV that was almost PTAT. In both cases the CWT offset of V_X came
out near zero, and I_OUT rose by 2000 to 7000 ppm/C over 0 to 70 C
(whole-loop sweeps at tt with an ideal 1.1 V on vq, schematic).

Cause
-----

The offset of V_X is gamma* times the CWT part of V_BS7. A body on vss raises
M8's threshold with a strong temperature slope, and a body on vw lowers it by
V_BS7 itself, so V_BS7 follows U_T.

Fix
---

M8 sits in its own isolated p-well tied to its source vy. With W = 30 um and
L = 1 um, V_BS7 is 69 to 58 mV from 0 to 70 C and the loop reached 219 ppm/C
at the same conditions. M7's forward-biased source junction takes part of the
hot-end current in that result, so its as and ps must equal the drawn values.
