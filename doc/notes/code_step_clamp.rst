Code step clamps
================

Failure
-------

With every leaf drawn and simulated extracted, I_OUT took 12.32 ms at
slow_cold to return within 1 % after a code step, against 5 ms (row
code_step_settling). The step from 15 to 16 peaked at 191.6 % and the step
from 16 to 15 at 191.4 % (trim_step bench, slow_cold, every leaf extracted
under the schematic top level).

Cause
-----

The drain dk of an open bit floats. Its units conduct at V_GS = 0 and its
switch is off, so after a step its charge, with that of the d routes and of
the units' drain junctions, bleeds into vw through the bit's own units. At
slow_cold 0 C a unit carries 0.168 pA with its drain 0.25 V above vw, so
the 16 units of bit 4 need milliseconds to empty their drain, and the loop
follows that tail (design note on the code step).

Fix
---

Each bit has a clamp, an nfet_01v8_lvt from dk to vw in the vw p-well, with
its body and source on vw and its gate on the bit's code inverter output
nk. An open bit has nk at vq, so the clamp conducts at V_GS = vq - vw
(about 0.22 V) and holds dk at vw. A closed bit has nk at vss, so the clamp
is off under the closed switch. The clamp takes the unit's length, so its
threshold moves with the units over the corners.

The width follows from weak inversion, where the current grows as
S exp(V_GS / n U_T). The table below gives single-device operating points
at ss and 0 C with the drain 0.25 V above the source (private deck, kit
models).

==========================================  ================  ============
Device                                      V_GS              Current
==========================================  ================  ============
Trim unit, W = 4 um, L = 0.5 um             0 V               0.168 pA
Clamp, W = 0.42 um, L = 0.5 um              0.22 V            11.9 pA
Clamp, W = 0.42 um, L = 0.5 um              -0.65 V           0.010 pA
==========================================  ================  ============

The narrowest clamp carries 71 units' worth, 4.4 times all of bit 4, so
bit 4's drain empties within about a millisecond. A closed bit's clamp
leaks 6 % of one unit from vq into vw, which is negligible against the
9 pA of M9 and the closed units. A wider clamp would empty the drain
sooner but puts more gate charge on vw when nk moves. The gate of the
narrowest clamp is about 1.7 fF of oxide, of which the depleted channel
couples roughly a quarter to vw in weak inversion and all of it in
accumulation, so a swing of nk by vq moves at most 1.5 fC. That is small
against the 10 fC that the drains of bits 3 to 0 put on vw when they turn
on, and since each step turns one clamp on and four off, or the reverse,
the gate terms of a step partly cancel.

The clamps are drawn in a row above the last leaker row, each with its
drain under its own dk bus and its source on met1 down to the row's vw bar.
The gate line nk runs on met3 between the dk bus and the next bus up to
the top edge. The vw p-well grew from 645.5 to 682.0 um^2 and the cell
from 63.83 x 32.66 to 63.83 x 33.78 um. hutir_trim labels its nk ports on
the switches' gate tracks, beside the dk ports, and keeps its outline.

Attempts
--------

Each attempt was run with the trim_step bench at slow_cold, then the trim,
startup and ripple benches at slow_cold and the operating bench at tt
(signoff sim with every leaf extracted under the schematic top level).
The table gives the code step.

=====================================  =========  =========  ==========  ==========
Change                                 Peak       Peak       Back in     Back in
                                       16 to 15   15 to 16   16 to 15    15 to 16
=====================================  =========  =========  ==========  ==========
None (drawn 4T as merged)              191.4 %    191.6 %    11.04 ms    12.32 ms
1. Clamps W = 0.42 um, L = 0.5 um      176.6 %    254.0 %    4.80 ms     4.56 ms
=====================================  =========  =========  ==========  ==========

Attempt 1 meets the row, so no further attempt was made. The step back to
16 peaks higher than before, because the drain charge now reaches vw
within about a millisecond instead of over the loop's own time constant,
and the clamps of bits 3 to 0 turn on at the same edge. The charge of the
peak's lobe is 9594 fC against 7948 fC before. I_OUT ends 0.133 % from its
level before the step (-0.019 % before), within the 0.3 % of row
code_step_return.

Results
-------

The table below gives the other benches of attempt 1 against the design
before it (slow_cold unless named, every leaf extracted).

=====================  ================  ================
Figure                 Before            Attempt 1
=====================  ================  ================
code_step_settling     12.32 ms          4.80 ms
t99 at 0 C             4.85 ms           4.85 ms
t99 at 70 C            1.07 ms           1.10 ms
tau_vw at 0 C          4.97 ms           5.22 ms
Trimmed code           19                18
tc_trimmed             82.1 ppm/C        91.9 ppm/C
I_REF at 27 C                            4.577 nA
Supply ripple                            9.76 %/V
I_OUT at tt            5.136 nA          5.136 nA
Power at tt                              65.3 nW
=====================  ================  ================

The figures before are those of the design note on the start-up with the
drawn 4T, and the blank ones were not run again. The start-up keeps its
0.15 ms of margin although the vw p-well grew by 5.7 %, and the trim search
moves from code 19 to 18, still within row tc_trimmed. Ripple at slow_cold
is 9.76 %/V against 30 %/V, so the nk lines beside the dk buses add no
coupling onto vw that the supply reaches.

Both leaf configurations pass with the clamps. signoff/hutir_vref.toml
gives a trim LSB of 1.606, 1.596 and 1.633 % at tt, slow_cold and fast_hot
(code_lsb bench, extracted 4T), and signoff/hutir_trim.toml gives the code
step back within 1 % after 0.637, 3.28 and 0.070 ms (trim_step bench,
extracted trim, the rest schematic).

Status
------

The row is met at slow_cold with 0.20 ms to spare, with the 4T extracted
under the schematic top level. The peak is the lever left if that margin
is lost.

Top level
---------

With the gate routes drawn in the top level (layout document, section 5)
and the whole reference simulated flat from its extraction, I_OUT is back
within 1 % after 5.013 ms going down and 4.990 ms going up, 13 us over
the row (trim_step bench, slow_cold, peak 262.3 %, charge 11000 fC, final
-0.006 %). The routes add 2.4 to 4.2 fF to each dk. A second drawing, with
the drains climbing out of the 4T on met4, took 0.1 to 0.4 fF off each
drain but raised the coupling between the drains that turn the same way
from 0.43 to 0.57 fF, and gave 5.032 and 4.912 ms, so the first drawing
was kept. The row stays open at the top level.

A third attempt widened each clamp from 0.42 to 1.0 um, so that its gate
overlap takes back more of the charge that a rising drain puts on vw. The
step down then peaked at 155.5 % instead of 262.3 %, but the step up peaked
at 299.5 %, and I_OUT came back within 1 % after 5.149 and 5.094 ms
(trim_step bench, slow_cold, whole reference extracted flat, private copy).
The tail after the peak, not the peak, sets the figure, so the 0.42 um
clamps were kept. After three recorded attempts at the top level (the
clamps, the drains on met4 and the wider clamps) the row stands on the
pending list with its best figure, 5.013 ms.
