Start-up with the drawn 4T
==========================

Failure
-------

With every leaf drawn and hutir_vref simulated from its own extraction, the
start-up to 99 % at slow_cold took 7.82 ms at 0 C (1.17 ms at 70 C) against
5 ms, at code 18, with tau_vw = 5.96 ms and a tail of 1.78 ms (signoff sim
of the startup bench, slow_cold, every leaf extracted). The vw p-well was
829 um^2, and the drawn routing added 69 fF from vw to vq and 59 fF from
vw to the trim drains d4 to d0.

Cause
-----

At power-up the SCM injector lifts I_REF, the rail drives vq up, and vw
rides up with vq through its junctions, so I_OUT overshoots by six to nine
times near 0.5 ms whatever the 4T injector does. The common mode of vw, vy
and vq then falls back with a time constant near 1 ms. Private power-ups of
the bench's circuit at slow_cold 0 C (the bench's netlists, 15 ms window,
start-up schematic, extracted 4T) showed two things.

1. The start-up depends little on the capacitance of vw alone. Halving the
   leakers' drains, taking a fifth off the vw junction and halving vw's
   wiring moved it by 0.3 ms.
2. It depends strongly on the coupling of the trim drains to vq and to
   each other. With those capacitors of the 4T's extraction set to zero,
   the start-up fell from 5.4 to 3.9 ms. A drain of an open bit floats. Its
   coupling to vq and to the closed drains drags it 50 mV above vw during
   the overshoot, and it then bleeds into vw through its own units for
   milliseconds. Its coupling to vw alone moves it with vw and costs
   nothing.

Attempts
--------

Each attempt was run with the startup bench at slow_cold and then the trim,
trim_step and stability benches at slow_cold, the operating bench at tt and
signoff/hutir_vref.toml (signoff sim and signoff run, every leaf extracted
in the benches of the whole reference). The table gives the start-up.

.. list-table::
   :header-rows: 1

   * - Change
     - 0 C
     - 70 C
     - Code
   * - None (drawn 4T as merged)
     - 7.82 ms
     - 1.17 ms
     - 18
   * - 1. Leakers in pairs sharing their source, 10 dummies in place of 16,
       M7 as two fingers of 20 um sharing the drain
     - 6.24 ms
     - 1.09 ms
     - 19
   * - 2. As 1, with the 4T injector MW1 and MW at W = 2 um in place of
       0.5 um
     - 5.32 ms
     - 1.10 ms
     - 19
   * - 3. As 2, with the drains on li up to their own track, the tracks up
       to 0.9 um apart and the met3 buses 1.5 um apart
     - 4.31 ms
     - 1.08 ms
     - 19
   * - Kept: as 3, with MW1 and MW back at 0.5 um
     - 4.85 ms
     - 1.07 ms
     - 19

Attempt 1 made the vw p-well 645.5 um^2 and 104.8 um (from 829.2 um^2 and
125.8 um) and the deep n-well 1007.8 um^2 (from 1294.4 um^2). The vw
junction fell from 328 to 258 fF, vw's wiring to vq from 69 to 43 fF and
to the trim drains from 59 to 31 fF. Attempt 3 halved the coupling of the
trim drains to vq (d4 from 15.1 to 7.9 fF, d3 from 5.9 to 2.7 fF) and to
each other (d3 to d4 from 6.2 to 3.6 fF).

Attempt 2 was withdrawn. The wider injector loads the 4T seed with four
times the gate, and in signoff/hutir_startup.toml (drawn start-up, the rest
schematic) the seed peaked at 0.343 V at tt 0 C and 0.353 V at fast_hot
0 C, below the fifth of the supply that the startup bench takes as proof
that the injector fired. A hold on vw while the SCM seed is up gave a
further 0.3 ms in the private power-ups, but the settle checks take one
nfet of hutir_startup on vw as the 4T injector, so it was not drawn.

Results
-------

The table below gives the benches of the kept design against the design
before the attempts (slow_cold unless named, every leaf extracted).

=====================  ================  ================
Figure                 Before            Kept
=====================  ================  ================
t99 at 0 C             7.82 ms           4.85 ms
t99 at 70 C            1.17 ms           1.07 ms
tau_vw at 0 C          5.96 ms           4.97 ms
tau_tail at 0 C        1.78 ms           0.90 ms
Trimmed code           18                19
tc_trimmed             74.7 ppm/C        82.1 ppm/C
Phase margin           67.7 deg          68.0 deg
Rail loop peak gain    0.847             0.830
code_step_settling     18.97 ms          12.3 ms
I_OUT at tt            5.152 nA          5.136 nA
=====================  ================  ================

M7's two fingers of 20 um sit at a different point of the kit's width
terms than one strip of 40 um, so the untrimmed TC at code 16 moved from
118 to 162 ppm/C and the trim search picks code 19 instead of 18. Every
leaker unit keeps its drain of 1.16 um^2 and 8.58 um. Only the shared
sources changed, and they are on vw with the gate and the body.

Status
------

startup_time is met at every corner of signoff/hutir.toml: 4.85 and
1.07 ms at slow_cold, 1.64 and 0.58 ms at tt, 1.62 and 0.39 ms at fast_hot,
at 0 and 70 C (startup bench, every leaf extracted). The margin at
slow_cold 0 C is 0.15 ms. The code-step settling at slow_cold was missed
before these attempts and still is, because an open drain's charge bleeds
into vw in the same way after a code step. In signoff/hutir_startup.toml, with the rest of the reference
schematic, the confirming transient at slow_cold 0 C ends 0.36 % from the
operating point against the 0.3 % guard (-0.31 % before these attempts),
and the other five runs meet the row. Both are on the pending list.
