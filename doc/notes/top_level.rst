Drawing the top level
=====================

Failure
-------

The first assembly of the top cell on the drawn leaves met four problems,
and the redrawn 4T a fifth and a sixth.

1. signoff extract of the top cell did not match: one layout net held vw,
   vp and vb of the rail, with the schematic's three nets unmatched.
2. Magic (met2.5 - met2.4) and KLayout (m2.4_a) reported 24 and 12 via1
   cuts at the ends of the supply straps.
3. With the top level in signoff/hutir.toml, the operating bench stopped
   with "plot 'Operating Point' holds 0 drain currents of injector xmw".
4. At slow_cold the operating bench's power-up ends at 4.4296 nA, 0.446 %
   below the operating point's 4.4495 nA, against a limit of 0.3 %
   (signoff run of the top configuration, own extraction of the top cell).
   The power-up itself is flat from 100 to 400 ms within 0.002 %. With the
   leaves extracted one by one and no routes, the same bench settles at
   4.444 nA (signoff sim, slow_cold).
5. After hutir_vref was redrawn (outline 63.83 x 32.66 um, drain buses in
   the order vq, d4 to d0 from the left, 1.5 um apart), signoff extract of
   the top cell no longer matched. The layout held 5 lvt nfets against the
   schematic's 9 and 54 nets against 58, with vw and the drains among the
   schematic's unmatched nets.
6. With the drains' legs nested at 0.8 um, Magic's extraction of the top
   cell held 1.19 fF from d4 to d3 and from d1 to d0 in the routes alone.

Cause
-----

1. Each route climbed to met3 at the rail's port labels, and the rail's
   channel buses on met3 reach within 0.3 um of its port labels.
2. The via1 arrays at a strap's ends stood half outside the strap's met2.
3. The settle checks found the start-up's injectors in a subcircuit
   hutir_startup, or else by the schematic's instance names. A flat
   extraction of the top cell holds neither, and names the start-up's inner
   nets xstart_NET.
4. Traced to the simulation of the loop, not to the start-up. The power-up
   of the flat top level at slow_cold is flat from 100 ms to 1 s within
   0.001 % at 4.4282 nA, and the operating point from its nodesets lands
   0.5 % higher. The injectors' inner nodes differ by 5 to 10 mV between
   the two, but in private copies of the startup bench's deck under
   signoff/hutir_startup.toml (slow_cold 0 C, signoff's .spiceinit)
   holding those nodes, or taking the injectors off vw and vp, leaves the
   difference unchanged. There the transient's resting level moves by
   0.4 % with the time step and the integration method, and power-ups that
   differ only in the linear solver end 0.300 % above (SPARSE) and 0.270 %
   below (KLU) the same operating point. The design note on the settled
   state at slow_cold gives the runs. A private copy of the flat top
   level's trim_step deck without signoff's ngbehavior=hsa ends at
   4.4547 nA. Pulling each off bit's drain to vw
   through an lvt nfet in the vw p-well, gated by the bit's inverter, left
   the power-up at 4.4282 nA, so the floating trim drains are not the
   cause either.
5. The routes were typed against the old port positions, and the trim was
   mirrored to match the old order of the buses.
6. Two legs that run side by side on met4 over 11.6 um couple about
   0.1 fF/um at 0.5 um spacing.

Fix
---

1. A port of the rail continues on its own met2 track 1 um out of the
   leaf's outline before it climbs.
2. Each via array of a strap has its own met2 pad.
3. The injectors are named by their path below the reference. In a flat top
   cell they are the nfets whose gate is an inner net of the start-up and
   whose drain or source is on vw or vp. The start-up bench reads the seed
   node under either name.
4. Open, in signoff/pending.
5. The trim stands unturned over the 4T, d2 straight over its bus, and
   the code routes are a table of levels in the gap.
6. The legs of two drains that turn the same way run 2.4 um apart, which
   leaves 0.55 fF. At 3.4 um it was 0.38 fF, but d4's lower leg then ran
   over vw and put 0.37 fF on it (signoff extract of the top cell).
