Start-up lockout
================

Failure
-------

Six injector arrangements left the reference in a wrong state (operating
points and power-up transients of 1 to 20 ms, schematic):

1. Sense on the SCM gate vg with one seed. In the zero-current state M3's
   leakage holds vg at 0.24 V, enough for the sense device to out-pull the
   seed leaker, so the injector never fired (tt).
2. Sense on a copy of I_REF with injection into vp. The copy also carried
   the injector's own current and settled the seed halfway, a stable state
   with the injector partly on and the loop dead (tt).
3. Injection into vp alone. M3 drove the SCM hard, vx rose to 0.25 V and M6
   held vy at ground (tt).
4. Injection into vy with the rail still down. The p-well junctions of M8
   clamped vy near 0.3 V, below what M5 needs (tt).
5. Injection into vb and vw with a vp pull, all released by the sense on vy.
   At fast_hot 70 C the vp pull held vx at 0.30 V, M6 held vy at 0.22 V,
   below the sense threshold, and the loop sat at 1.5 to 1.9 uA.
6. The same with a one-shot vp pull decaying through its own leaker. The
   pull ended before the SCM gate was up, and the loop stayed at 0.3 pA at
   tt 70 C and at fast_hot.

Cause
-----

The vp pull raises vx through the SCM, which starves vy through M6, so a
pull released on vy can hold itself on. Without a vp pull the SCM gate
charges too slowly, and vx follows vy up through M5.

Fix
---

Two injectors, each with its own seed and sense. The 4T injector lifts the
rail's bias vb and the node vw, and is released once vy is up. The SCM
injector pulls vp, and is released once vg is up, whatever vy does. The
sense on vg is two devices in series, so the 0.3 V that M3's leakage puts
on vg in the zero-current state stays below its threshold. The reference now
starts at tt 0, 27 and 70 C, slow_cold and fast_hot (startup and operating
benches, schematic). Start-up stays slow at 0 C, where the current first
collapses after the injectors let go and then recovers through the 4T
leakers; that is recorded on the pending list.
