Start-up lockout
================

Failure
-------

Four injector arrangements left the reference in a wrong state at tt
(operating points and 1 to 3 ms power-up transients, schematic):

1. Sense on the SCM gate vg. In the zero-current state M3's leakage holds vg
   at 0.24 V, enough for the sense device to out-pull the seed leaker, so the
   injector never fired.
2. Sense on a copy of I_REF with injection into vp. The copy also carried the
   injector's own current and settled the seed halfway, a stable state with
   the injector partly on and the loop dead.
3. Injection into vp alone. M3 drove the SCM hard, vx rose to 0.25 V and M6
   held vy at ground.
4. Injection into vy with the rail still down. The p-well junctions of M8
   clamped vy near 0.3 V, below what M5 needs.

A fifth run with vq held up showed that the leakers alone take tens of ms
to charge vy and vw.

Fix
---

The sense device looks at vy, which is high only when the 4T reference
works. The injectors lift the rail's bias node vb, so vq comes up first,
lift vw, so vy follows through M8 with V_BS7 of the right sign, and pull
vp weakly, so the SCM gate rises and M1 holds vx down. The seed node is held
up by a MIM capacitor to vdd during the ramp and by a short pfet's leakage
afterwards.
