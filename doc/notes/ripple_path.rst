Supply ripple path
==================

Failure
-------

After the MIM decoupling of vq and vp (see the note on supply ripple), the
ripple bench at code 16 still gave 30.5 %/V near 450 Hz at slow_cold and
25.6 %/V near 1.8 kHz at tt, against the specification's 30 %/V. At 10 Hz
the response is 6.5 %/V at slow_cold and 1.3 %/V at tt.

Path
----

One AC run of the ripple deck with every node saved (schematic, code 16)
gives the share of the supply ripple on each node. The table below lists
it at the peak of the I_OUT response, in mV per volt of ripple.

=================================  ==========  ==========
Node                               slow_cold   tt
                                   447 Hz      1.78 kHz
=================================  ==========  ==========
I_OUT (%/V)                        30.5        25.6
vp                                 983         985
vq                                 14.7        17.4
trim drain d0 (bit 0 off)          45.4        40.5
trim drain d3 (bit 3 off)          19.5        19.1
vw                                 14.3        15.2
vy                                 14.1        15.1
vx                                 6.5         6.6
vb                                 27.5        24.9
=================================  ==========  ==========

vq carries 1.5 % of the ripple from about 10 Hz up, flat in frequency, so it
is a capacitive divider. The rail's follower carries only picoamperes at ss
and 0 C and stops following within a few hertz. vy and vw follow vq almost one to one above the 4T's
own bandwidth, through M7's 46 um^2 drain junction on the vw p-well and the
trim units' drains, and vx follows vy through M5. The 6.5 mV/V on vx,
through the SCM's S_IREF of 3 to 5 %/mV, accounts for most of the response.

The capacitance into vq is that of the trim switches of the bits that are
off. Their code inverters drive the switch gates to vdd, 0.7 to 0.9 V above
the switch's source and n-well, which both sit on vq. The channel is then
accumulated, so each gate couples vdd to vq through its whole oxide
(W = 0.42 um, L = 4 um, about 14 fF). Four off bits put about 56 fF against
the 2.9 pF on vq, close to the 1.5 % seen. The drains of the off bits float
and follow the switch gates more strongly still (d0 at 45 mV/V), and reach
vw through the units' drain junctions.

Runs of the same deck with parts fed from a quiet copy of the supply
(ideal sources, for diagnosis only) confirm the path. The table gives the
worst %/V from 10 Hz to 10 kHz, and in brackets the worst up to 2 kHz where
it differs.

========================================  ==========  ==========
Part on the quiet supply                  slow_cold   tt
========================================  ==========  ==========
none                                      30.5        25.6
rail follower MF's drain                  30.5        not run
start-up block                            30.5        not run
trim code inverters                       16.9        14.1
trim code inverters and M5's drain        not run     7.4 (3.7)
========================================  ==========  ==========

With the inverters quiet, the remaining 14 to 17 %/V comes from M5's
gate-drain capacitance, which carries vp (within 2 % of vdd) onto vy. Near
10 kHz the output copy's own V_SG sets a floor of about 7 %/V.

The figure therefore depends on the code. The ripple bench at codes 0, 16
and 31 gives the figures below (schematic).

=========  =======  =======  =======
Corner     code 0   code 16  code 31
=========  =======  =======  =======
tt         29.6     25.6     13.7
slow_cold  35.0     30.5     16.4
fast_hot   13.6     12.6     9.5
=========  =======  =======  =======

Fix
---

Both parts of the path lie in hutir_trim and hutir_mirror. The two changes
below were simulated on copies of the netlists. The first is now in
hutir_trim, and the second was not needed.

1. The code inverters of hutir_trim take their pfet source and n-well from
   vq instead of vdd. An off switch then has its gate at vq, the same
   potential as its source and n-well, and no ripple reaches vq through it.
   With M5's drain also kept quiet, this gives 7.4 %/V at tt and 7.9 %/V at
   slow_cold, both at 10 kHz (4.0 and 4.9 %/V up to 2 kHz). The off
   switches then sit at V_GS = 0, and a search at fast_hot, 70 C and 1.8 V
   moves I_OUT by less than 0.01 % at every code from 0 to 31. Putting the
   switches' n-well on vdd instead gives similar figures in the band (7.2
   and 8.5 %/V), but the floating drains of the off bits then follow vdd
   through their junctions (up to 33 %), and I_OUT at slow_cold moves by
   0.9 %, so the inverters on vq are preferred.
2. M5 gets an nfet cascode between its drain and vp, its gate on vq, so
   hutir_mirror takes vq as a port. With nfet_01v8_lvt, W = 4 um, L = 4 um and the inverters on
   vq, the bench gives 8.2 %/V at tt and 12.8 %/V at slow_cold, both at
   10 kHz (4.8 and 9.0 %/V up to 2 kHz).

Neither change adds capacitance on vy or vw, whose time constants set the
start-up.

Status
------

With the code inverters on vq and the resized 4T, the ripple bench gives
12.8 %/V at tt, 17.7 %/V at slow_cold and 11.3 %/V at fast_hot, at codes
16, 17 and 17, with vq carrying 2.3 to 12 mV per volt of ripple at the peak
(signoff sim of the ripple bench, drawn SCM and mirror extracted, the rest
schematic). The bench prints the share of the ripple on vp, vg, vx, vy, vw,
vq and vb at its peak on every run, which keeps the path visible.

The rail led by vw later made the second change necessary. The cascode's
gate sits on vg rather than on vq, because vq now follows vw, and hutir_mirror
keeps its ports (design note on the rail led by vw).
