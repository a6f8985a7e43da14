Rail led by vw
==============

Failure
-------

With vq taken from a diode stack on a copy of I_REF, the start-up to 99 %
took 9.8 ms at slow_cold 0 C and 20.1 ms at ss, 0 C, 1.98 V (startup bench
and make crossings, schematic). Holding vq at its settled value with an
ideal source still left 13 ms (design note on the time constants of vw and
vy, bound with an ideal rail).

Cause
-----

Most of the capacitance on vw and vy ties them to vq, not to vss: the drain
junctions of M9 and of the trim units, M7's drain junction and the deep
n-well around both p-wells. While vq stands still, every millivolt that the
common level of vw and vy still has to travel recharges those junctions
through picoamperes, and that common level settles with a time constant near
2.8 ms at slow_cold 0 C.

Fix
---

The rail now follows vw. A pfet follower (W = 8 um, L = 0.5 um, first
drawn at W = 2 um) lifts vw to vb on a copy of I_REF, and an nfet follower
(W = 160 um, L = 2 um) drops vb to vq and sources the leakers' current on
top of a sink that mirrors the pfet follower's current. The two V_GS nearly
cancel. The junctions between vw, vy and vq then carry almost no charge
while the 4T settles. The pfet follower was widened when the deep n-well's
junctions came into the netlist (design note on the rail loop gain).

The table below gives vq - vw at code 16 (operating bench at each corner,
with the deep n-well's junctions, drawn SCM and mirror extracted, the rest
schematic). It falls 0.44 to 0.64 mV/K. Over 50 mismatch samples at tt its
mean is 230.2 mV and its sigma 2.48 mV (mismatch bench).

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 27 C
     - 70 C
   * - tt
     - 243.0 mV
     - 230.0 mV
     - 205.7 mV
   * - slow_cold
     - 242.5 mV
     - 230.7 mV
     - 211.5 mV
   * - fast_hot
     - 243.3 mV
     - 229.2 mV
     - 198.6 mV

The leakers' drains must keep at least 4 U_T, 118.3 mV at 70 C. The least
point, 198.6 mV at fast_hot 70 C, less 3 sigma of the mismatch spread is
191.2 mV, so 73 mV of margin remain. With the follower at W = 2 um and
without the junctions, vq - vw was 0.22 to 0.26 V (private operating
points, schematic).

Three further changes came with it.

- M5 got a cascode (M5c, gate on vg). With vy and vw no longer held by the
  junctions to a quiet vq, the charge that M5's gate-drain capacitance takes
  from vp, which rides vdd above the mirror's pole, moves vy further, and
  the ripple figure rose to 47 %/V at slow_cold. The cascode brings it to
  21 %/V (private AC runs of the whole reference with the 40 um follower,
  code 16, schematic).
- The start-up injector into the rail's bias vb was dropped. vq follows the
  vw injector anyway, and the extra lift overshot vq and vw, so at ss, 0 C,
  1.98 V the start-up fell from 4.3 to 2.6 ms without it (private power-ups,
  an earlier follower width of 40 um, schematic).

- The nfet follower got a cascode (lvt, W = 160 um, L = 1 um, gate also on
  vb). The deep n-well's diodes, which the product netlist left out at the
  time (design note on deep n-well diodes), tie vw to vq with about 190 fF. In a
  private copy of the netlist with the kit's diodes at rs = 0, the supply
  that reached vq through the follower's drain followed into vw, and the
  ripple figure at slow_cold 0 C rose from 21 to 56 %/V. With the cascode it
  is 14 %/V there, and 11 to 13 %/V at tt 0 C and fast_hot 0 and 70 C
  (private AC runs, code 16, schematic).

The width of the nfet follower sets where the trim lands. At 40 um the trim
search picked codes 19, 19 and 21 at tt, slow_cold and fast_hot, and I_REF
at 27 C reached 6.22 nA at fast_hot, 0.5 % inside the specification's
6.25 nA. At 80, 160 and 320 um fast_hot picked codes 19, 17 and 16 with
6.12, 6.02 and 6.00 nA (trim bench at fast_hot, private copies of the
project, schematic). 160 um was kept.

Results
-------

The table below gives the benches at each corner's trimmed code, with the
deep n-well's junctions at 1.5 times their estimated area (signoff sim of
each bench at each corner on the revision that carries this note, drawn
SCM and mirror extracted, the rest schematic). Start-up takes 2.57 ms at
ss, 0 C, 1.98 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Trimmed code
     - 15
     - 16
     - 16
   * - TC after trim
     - 62.9 ppm/C
     - 70.8 ppm/C
     - 48.1 ppm/C
   * - I_REF at 27 C after trim
     - 4.95 nA
     - 4.28 nA
     - 5.84 nA
   * - Start-up to 99 %, 0 C
     - 1.72 ms
     - 3.72 ms
     - 1.72 ms
   * - Start-up to 99 %, 70 C
     - 0.61 ms
     - 1.04 ms
     - 0.34 ms
   * - Supply ripple
     - 12.9 %/V
     - 12.1 %/V
     - 13.8 %/V
   * - Line sensitivity
     - 0.21 %/V
     - 0.17 %/V
     - 0.17 %/V
   * - Least phase margin
     - 56.7 deg
     - 67.4 deg
     - 54.4 deg

Before the junctions, line sensitivity fell from 1.25 to 0.22 %/V with this
rail, and the slope of vq from about 9 to at most 0.16 mV/V (line bench at
every corner). Power at tt rose from 54.6 to 64.9 nW with the sink's extra
I_REF, and is 64.1 nW now. The code step of the trim_step bench moved I_OUT
by 92 % at tt and 241 % at slow_cold within the first microsecond, against
33 % and 60 % before, because the switches' charge lands on lighter nodes,
and I_OUT was back within 1 % after 0.72 and 2.5 ms instead of 0.7 and
15.7 ms (trim_step bench, extracted SCM and mirror, without the junctions).

Attempts
--------

Each attempt below was a private power-up of the whole reference at
slow_cold 0 C and code 16, followed by an AC run of the supply ripple at
the settled point (schematic).

.. list-table::
   :header-rows: 1

   * - Rail
     - Start-up
     - Ripple
     - Outcome
   * - vq an ideal source at vw + 0.26 V, with the injectors of the time
     - 8.5 ms
     - 22.7 %/V
     - the 4T fell to vy near 0 after the injectors let go and climbed for
       5 ms, but the last per cent settled with tau near 0.6 ms instead of
       2.8 ms
   * - pfet follower W = 1 um, L = 4 um, lvt nfet follower W = 20 um,
       L = 1 um, sink of four nfet on vg
     - 3.2 ms
     - 493 %/V
     - the sink took 78 nA, and vb at 1.58 V put the pfet copy in triode at
       1.62 V
   * - lvt pfet follower, sink mirrored from it
     - 5.4 ms
     - 75 %/V
     - vq - vw only 87 mV; a longer lvt pfet raised it at slow_cold, but it
       fell by about 70 mV at each step towards fast, and the reference
       stayed near zero current at tt 0 C and fast_hot 0 C with vq below vw
   * - pfet W = 20 um, L = 0.5 um, lvt nfet follower W = 20 um, L = 1 um
     - 4.4 ms
     - 50 %/V
     - the follower's drain carried the supply into vq
   * - the same with the follower at L = 10 um
     - 2.7 ms
     - 37 %/V
     - a quiet drain supply took the ripple to 23 %/V and a steady bias of
       the pfet to 28 %/V, which pointed at vy itself
   * - the same with M5's cascode
     - 2.7 ms
     - 14.4 %/V
     - vq fell 2.5 mV/K against the stack rail's 1.7 mV/K, and I_OUT fell
       3.9 % from 0 to 70 C at slow_cold, about 500 ppm/C off the trim's
       centre
   * - pfet W = 2 um, L = 0.5 um, nfet follower W = 40 um, L = 2 um
     - 2.2 ms
     - 20.7 %/V
     - the slope of the stack rail within 0.1 mV/K; kept, then widened for
       the trim

The pairing that was kept uses two regular-threshold devices, because their
threshold shifts from corner to corner nearly cancel, while an lvt device
against a regular one moved the offset by tens of millivolts between
corners.
