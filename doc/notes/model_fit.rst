ACM fit of the SCM
==================

Design
------

The model bench sweeps the SCM alone with 3 I into vg and I into vx, from
2 to 12 nA of I_REF at 0 to 70 C, and fits the ACM equations of the
reference paper (Section II-A) to V_X. The parameters are I_SQ2(T0) S2, the
mobility exponent m, the ratio (I_SQ1 S1)/(I_SQ2 S2), from which alpha
follows for the mirror ratio N that the 4T bench measures, and a constant
shift of V_X. A first fit over 3 to 9 nA finds the loop's current at code
16 and 27 C, and the second fit, over 0.7 to 1.4 times that current, is the
one with which the model solves the loop and trims.

Failure
-------

A fit of I_SQ2(T0) S2, m and alpha alone over 1 to 15 nA missed the
transistors by up to 2.2 mV of V_X, which is 22.9 % of I_REF at 1 nA and
0 C and 1.6 to 3.7 % between 2 and 15 nA. Over 3 to 9 nA the miss was
0.48 mV, 2.7 % of I_REF, against the 3 % of the model_agreement row
(private fits to the SCM bench at tt, extracted SCM).

With the narrow window and the ratio held at the drawn 1.375, the model met the
transistors within 0.29, 0.33 and 0.28 % at tt, slow_cold and fast_hot,
with m = 1.30 at every corner, but its end-to-end error reached -0.17 %
and its code was one above the transistors' at tt and fast_hot (a private
copy of the model bench, schematic with the extracted SCM and mirror).

Cause
-----

The ACM expression of V_X holds n constant along the channel, while the
kit's model bends the SCM's V_X against ln I_REF differently at i_f2 near
80. A fit at one temperature alone still missed by 0.25 to 0.4 mV over 3
to 9 nA, so the shape in current, not the temperature law, sets the miss.

Fix
---

With the ratio free in both fits, the second fit leaves 0.15 to 0.18 mV of
V_X, and the model's code equals the transistors' at all three corners. A
variant that held the ratio in the first fit only moved the slow_cold code
from 17 to 16, one below the transistors', because codes 16 and 17 nearly
tie there. The bench's own figures stand in the next section. The fitted
ratio is an effective value, because the ratio and the shift of V_X trade
against each other over a narrow window, and it must not be read as the
drawn S1/S2. The bench fails when the narrow fit misses by more than
0.5 mV or the first by more than 2 mV.

Results
-------

The table gives the model bench's figures at each corner (signoff sim,
one corner a run, vdd = 1.8 V, schematic of the 4T, trim, rail and start-up
with the extracted SCM and mirror, deep n-well junctions in).


.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - error_pct (model against transistors)
     - 0.29 %
     - 0.34 %
     - 0.28 %
   * - e(70 C) - e(0 C)
     - -0.06 %
     - -0.05 %
     - -0.06 %
   * - Model's code, transistors' code
     - 16, 16
     - 17, 17
     - 17, 17
   * - TC of the model, of the transistors at its code
     - 38.5, 42.8 ppm/C
     - 43.8, 51.1 ppm/C
     - 45.6, 33.0 ppm/C
   * - Worst fit of V_X, fitted m
     - 0.16 mV, 1.49
     - 0.15 mV, 1.45
     - 0.18 mV, 1.54
   * - 4T bench against the loop, vy and vq - vw
     - 0.08, 0.81 mV
     - 0.13, 0.71 mV
     - 0.27, 0.17 mV
   * - CPU time of the bench
     - 57 s
     - 58 s
     - 58 s
