Drawing the top level
=====================

Failure
-------

The first assembly of the top cell on the drawn leaves met four problems.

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

Cause
-----

1. Each route climbed to met3 at the rail's port labels, and the rail's
   channel buses on met3 reach within 0.3 um of its port labels.
2. The via1 arrays at a strap's ends stood half outside the strap's met2.
3. The settle checks found the start-up's injectors in a subcircuit
   hutir_startup, or else by the schematic's instance names. A flat
   extraction of the top cell holds neither, and names the start-up's inner
   nets xstart_NET.
4. Not found yet. A likely cause, which no run has confirmed, is the off
   bits' drains at code 16. They are joined to vw only through their units
   at V_GS = 0 and to vq through their off switches, which carry
   femtoamperes at 0 C, and the routes add 2 to 4 fF to each of them.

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
