Drawing the rail, start-up and trim
===================================

Failure
-------

The first layouts of hutir_rail, hutir_startup and hutir_trim met five
problems.

1. In the trim every guard ring cut through its device, and the devices of
   the next group overlapped it.
2. LVS of hutir_startup stopped with "the ports vdd and vss are shorted
   (that net is the substrate's)".
3. Magic and KLayout reported capm.11 and capm.2b_a at both MIMs of the
   rail and at the 8 x 8 um MIM of the start-up.
4. With the start-up extracted, the startup bench stopped with "plot
   'Operating Point' holds 0 drain currents of injector xmw".
5. The trim's own row, code_step_settling, gave 7.96 ms at slow_cold
   against 3.85 ms on the schematic (signoff run of the trim configuration,
   extracted trim, the rest schematic).

Cause
-----

1. column() sized the ring's box from the met2 tracks alone. A column whose
   strips have only rail terminals on one side has no track there, so the
   box ended at the gate track.
2. A vss stub of the lower row and a vdd stub of the upper row lay at the
   same x and overlapped in the channel.
3. A MIM needs 1.34 um to unrelated met3 and its bottom plate 1.2 um. The
   plates stood 0.5 um below the channel's first bus.
4. The settle checks named the injectors by their schematic instances.
   Magic numbers the devices of an extraction.
5. The trim's drain nodes dk are the charge that a code step moves into vw,
   and the drawing added 0.42 fF from dk to nk, 0.39 fF to vq and 0.19 fF
   to vss. Added to the schematic one at a time, 0.39 fF from each dk to vq
   took the settling at slow_cold to 5.70 ms and 0.19 fF to vss to 4.32 ms
   (trim_step bench, schematic with the capacitance added). The coupling to
   nk came from the switch's upper gate row beside the drain track, and the
   one to vq from the drain's port track, which ran over the n-well to the
   cell's edge.

Fix
---

1. The ring's box takes the track places on both sides of the gate, used
   or not. The SCM and the mirror have tracks on both sides and draw as
   before.
2. The lower row moved 1 um to the right, and the channel now stops the
   script with an error when two stubs of different nets would meet.
3. The MIMs moved down, so the plates keep 1.2 um and the MIMs 1.34 um
   from the channel.
4. The injectors are the nfets of hutir_startup with a drain or source on
   vw or vp, found in the netlist of the run (cells.spice, or the netlist
   that signoff names for a command bench). Without a netlist holding
   hutir_startup the schematic's names stand, and a plot without them
   still fails.
5. The switches are contacted below the strip only, their drain straps
   stop short of the gate, and the drain ports are labelled on the
   switches' own tracks inside the cell. The settling at slow_cold is
   4.85 ms (signoff run of the trim configuration, extracted trim), 0.15 ms
   inside the limit. Any route of dk at the top level adds to it, so the
   route from the trim to the units in hutir_vref must be short.
