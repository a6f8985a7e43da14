Rail loop gain with the deep n-well junctions
=============================================

Failure
-------

With the deep n-well's junctions in the netlist at 1.5 times their estimated
area, the vy loop kept 40.0 deg of phase margin at slow_cold and 44.6 deg at
tt, against the specification's 45 deg, and the start-up to 99 % took
5.08 ms at slow_cold 0 C and 5.73 ms at ss, 0 C, 1.98 V (stability and
startup benches, and the crossing run of the startup bench, drawn SCM and
mirror extracted, the rest schematic). The rail's loop through vq peaked at
a gain of 0.93 near 320 Hz with a phase of -179 deg, that is positive
feedback.

Cause
-----

Most of the capacitance on vw ties it to vq: the vw p-well's junction to the
deep n-well, the leakers' drain junctions and M7's drain. The rail follows vw
with a gain near 1, because the pfet follower's bias is a copy of I_REF,
which rises with vw. An AC current into vw at slow_cold gave vb/vw = 1.50 and
vq/vb = 0.67 up to 300 Hz (private copy of the stability bench). The rail
loop's gain is that gain times the share of vw's capacitance that ties it to
vq, so it comes close to 1 above vw's own pole. Two things follow.

- A change of vw in that band is amplified about 1/(1 - 0.93) times, which
  raises the vy loop's gain between 300 Hz and 3 kHz and takes its phase
  past -140 deg at the crossover.
- At start-up the SCM injector lifts I_REF and with it vb, vq drags vw up
  through the junctions, and vb rides up to vdd. I_OUT overshot by a factor
  of 10 at 0.4 ms at slow_cold 0 C and took 4 ms to come back, because vw
  can only fall through M8 into vy.

Fix
---

The pfet follower MLS was widened from W = 2 um to 8 um (L = 0.5 um), which
keeps it in weak inversion at the rail's current. The table below gives the
benches at each corner's trimmed code before and after (drawn SCM and mirror
extracted, the rest schematic, junctions at 1.5 times the estimated area).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Least phase margin, W = 2 um
     - 44.6 deg
     - 40.0 deg
     - 55.2 deg
   * - Least phase margin, W = 8 um
     - 56.7 deg
     - 67.4 deg
     - 54.4 deg
   * - Rail loop peak gain, W = 2 um
     - 0.84
     - 0.93
     - 0.56
   * - Rail loop peak gain, W = 8 um
     - 0.79
     - 0.84
     - 0.57
   * - Start-up to 99 % at 0 C, W = 2 um
     - 3.86 ms
     - 5.08 ms
     - 2.83 ms
   * - Start-up to 99 % at 0 C, W = 8 um
     - 1.72 ms
     - 3.72 ms
     - 1.72 ms

At ss, 0 C, 1.98 V the start-up now takes 2.57 ms. The least margin is the
vy loop's at every corner. vq - vw fell by about 20 mV (design note on the
rail led by vw gives the offsets), and the trim search now picks codes 15,
16 and 16 at tt, slow_cold and fast_hot.

Attempts
--------

The attempts below aimed the rail loop's peak gain at 0.5 and the least
phase margin at 60 deg. The figures are from the stability bench at
slow_cold, the worst corner before the fix, and from private power-ups of
the startup bench's circuit at ss, 0 C and code 17 (schematic, drawn SCM and
mirror extracted).

.. list-table::
   :header-rows: 1

   * - Change
     - Rail peak gain
     - Phase margin
     - Start-up, 1.62 V / 1.98 V
   * - MIM of 98 fF from vw to vss
     - 0.78
     - 71.2 deg
     - 7.5 ms / 6.2 ms (startup bench)
   * - MIM of 200 fF from vw to vss
     - 0.68
     - 84.5 deg
     - not run / 11.3 ms (startup bench)
   * - vq's MIM halved to 1.45 pF
     - 0.93
     - 40.9 deg
     - 3.7 ms / 4.7 ms
   * - vq's MIM doubled to 5.8 pF
     - not run
     - not run
     - 7.4 ms / 9.1 ms
   * - MIM of 1 pF from vb to vss
     - not run
     - not run
     - 7.6 ms / 6.8 ms
   * - cascode MC at W = 40 um, L = 0.5 um, a lighter vb
     - not run
     - not run
     - 5.0 ms / 5.6 ms
   * - MLS at W = 8 um (kept)
     - 0.84
     - 67.4 deg
     - 3.8 ms / 2.6 ms
   * - MLS at W = 8 um, vq's MIM halved
     - 0.85
     - 68.3 deg (52.3 deg at fast_hot)
     - 4.0 ms / 3.0 ms
   * - MLS at W = 16 um and 32 um
     - not run
     - not run
     - 4.2 ms / 2.6 ms and 4.6 ms / 3.2 ms
   * - MLS at W = 8 um, MIM of 50 fF from vw to vss
     - not run
     - not run
     - 6.8 ms / 6.0 ms
   * - MLS at W = 8 um, MIM of 50 fF from vy to vw
     - 0.56 at fast_hot
     - 54.7 deg at fast_hot
     - 4.3 ms / 3.2 ms

Status
------

The rail loop's peak gain stays at 0.84 at slow_cold, above the aim of 0.5,
and the least phase margin is 54.4 deg at fast_hot, below the architecture's
60 deg budget and above the specification's 45 deg. The loop's gain is the
rail's gain times the share of vw's capacitance that ties it to vq. A peak
of 0.5 needs either as much capacitance from vw to a quiet node as from vw
to vq, about 350 fF more, or a rail whose gain is near 0.5. Either leaves vw
with at least half of its capacitance to recharge, and the start-up at
slow_cold 0 C then took 7.5 ms with only 98 fF added. The same coupling is
what lets the start-up meet 5 ms. At fast_hot the vy loop crosses unity near
9 kHz, beside the rail's peak at 10 kHz, and no attempt above moved its
margin by more than 1 deg there.
