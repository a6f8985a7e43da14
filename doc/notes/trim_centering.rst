Trim centring across corners
============================

Failure
-------

The first sizing of the faster 4T (M6 W = 93 um, L = 1 um, M8 one
nfet_01v8 of W = 22 um, L = 0.25 um) met 55 ppm/C on code 15 at tt, but the
trim search picked code 3 at slow_cold (91 ppm/C, I_REF 3.17 nA) and code 31
at fast_hot (59 ppm/C, 7.28 nA), so iref_spread failed at both (trim bench,
schematic).

Cause
-----

The trim adds leaker units to M9, which raises V_X by a nearly PTAT step, so
one code moves I_REF by 1.5 to 1.7 % for every 26 to 34 ppm/C. A corner whose
untrimmed TC has the wrong sign therefore pays for its correction in I_REF.
At code 16 the TC was +553 ppm/C at slow_cold and -419 ppm/C at fast_hot, so
the trim lowered I_REF where it was already low and raised it where it was
high (whole-loop sweep of every code, a private copy of the trim deck,
schematic). M8 and the leakers follow different corner shifts of the
threshold in the kit: 1.23 times 15 mV for a W = 22 um, L = 0.25 um
nfet_01v8 against 1.34 times 19 mV for the W = 4 um, L = 0.5 um lvt units,
so V_BS7 and with it the offset and slope of V_X moved with the corner.

Fix
---

M8 is built from 42 units of W = 1 um, L = 0.25 um, whose narrow-width term
raises their corner shift to 1.85 times 15 mV, close to the leakers'. V_BS7
now spans 182, 187 and 191 mV at slow_cold, tt and fast_hot at 27 C
(vref_leak bench, schematic), and every corner trims near code 16. The table
below gives the trim search at each corner (trim bench, schematic, and for
slow_cold a private copy of it with reltol 1e-4, see below).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - TC after trim
     - I_REF at 27 C
     - TC at codes 0, 16, 31
   * - tt
     - 16
     - 17 ppm/C
     - 5.02 nA
     - 814, 17, 384 ppm/C
   * - slow_cold
     - 17
     - 58 ppm/C
     - 4.41 nA
     - 1102, 77, 436 ppm/C
   * - fast_hot
     - 17
     - 24 ppm/C
     - 5.82 nA
     - 682, 18, 305 ppm/C

Two intermediate sizings were dropped. Units of W = 1 um, L = 0.15 um
overshot, sending slow_cold to code 31 (1315 ppm/C) and fast_hot to code 0
(955 ppm/C) in a whole-loop sweep of every code (private copy of the trim
deck, schematic). M7 of W = 40 um, L = 0.5 um with M6 of W = 94 um, L = 1 um
centred every corner but gave a mismatch sigma/mu of 4.01 % (mismatch bench,
tt), so M7 and M6 were lengthened to 0.7 um and 1.4 um.

Operating point of the trim search at slow_cold
-----------------------------------------------

The trim bench at slow_cold stops with "confirming transient ends at
4.2006 nA, -3.148 % from the operating point's 4.3371 nA". Its control block
sets reltol = 1e-3, which lets ngspice accept vw within about 0.7 mV of the
solution, and this 4T moves I_OUT by about 1 % per 0.5 mV of vw. The same deck
with reltol = 1e-4 confirms the operating point within 0.03 % and gives the
row above. The shared settle block now runs every bench at reltol = 1e-4,
and the trim bench at slow_cold gives code 17, 52 ppm/C and 4.41 nA.

M7's source junction
--------------------

V_BS7 is 170 to 190 mV, and M7's forward-biased source junction carries 12 %
of M7's channel current at 27 C and 66 % at 70 C at tt, 95 % at slow_cold
70 C (vref_leak bench, schematic). It is part of the design: with M7's as and
ps set to zero, the private reltol 1e-4 trim search picks code 0 at every
corner, with 636, 1600 and 75 ppm/C at tt, slow_cold and fast_hot, against
17, 58 and 24 ppm/C with the drawn values. The layout must therefore draw
M7's source as the netlist gives it, and the extracted netlist must carry
its area and perimeter.
