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

The rail now follows vw. A pfet follower (W = 2 um, L = 0.5 um) lifts vw to
vb on a copy of I_REF, and an nfet follower (W = 160 um, L = 2 um) drops vb
to vq and sources the leakers' current on top of a sink that mirrors the
pfet follower's current. The two V_GS nearly cancel. vq - vw is 0.22 to
0.26 V and falls 0.5 to 0.7 mV/K, close to the stack rail's 0.18 to 0.26 V
and 0.44 to 0.7 mV/K (settled operating points of the whole reference at
code 16, slow_cold and fast_hot at 0 and 70 C, tt at 0 and 27 C, private
runs, schematic). The junctions between vw, vy and vq then carry almost no
charge while the 4T settles.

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
  vb). The deep n-well's diodes, which the product netlist leaves out
  (design note on deep n-well diodes), tie vw to vq with about 190 fF. In a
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

The table below gives the benches at each corner's trimmed code (signoff
run, drawn SCM and mirror extracted, the rest schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Trimmed code
     - 17
     - 18
     - 18
   * - TC after trim
     - 54.8 ppm/C
     - 52.9 ppm/C
     - 44.3 ppm/C
   * - I_REF at 27 C after trim
     - 5.18 nA
     - 4.48 nA
     - 6.09 nA
   * - Start-up to 99 %, 0 C
     - 1.58 ms
     - 2.45 ms
     - 0.91 ms
   * - Start-up to 99 %, 70 C
     - 0.34 ms
     - 0.60 ms
     - 0.22 ms
   * - Supply ripple
     - 13.1 %/V
     - 12.4 %/V
     - 11.9 %/V
   * - Least phase margin
     - 56.8 deg
     - 62.8 deg
     - 59.6 deg

Line sensitivity fell from 1.25 to 0.22 %/V, and the slope of vq from
about 9 to at most 0.16 mV/V (line bench at every corner). Power at tt rose from 54.6 to
64.9 nW with the sink's extra I_REF. The code step of the trim_step bench
now moves I_OUT by 92 % at tt and 241 % at slow_cold within the first
microsecond, against 33 % and 60 % before, because the switches' charge
lands on lighter nodes, and I_OUT is back within 1 % after 0.72 and 2.5 ms
instead of 0.7 and 15.7 ms (trim_step bench, extracted SCM and mirror).

The deep n-well's diodes are not in the netlist. A private copy with them
at rs = 0 and their estimated area gave 3.8 ms at slow_cold 0 C, and 4.5 ms
at ss, 0 C, 1.98 V, and it left the vy loop 46.5 deg of phase margin at
slow_cold 0 C, because the rail's positive loop through vq then peaks at a
gain of -0.90 (design review, findings C10 and C11).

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
