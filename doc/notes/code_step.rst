Code step
=========

Failure
-------

A code step from 16 to 15 and back while the reference runs moves I_OUT by
92 % at tt and 241 % at slow_cold. The peak was first read as a spike within
the first microsecond, but it comes 73 to 79 us after each edge, and I_OUT
is then back within 1 % after 0.72 and 2.5 ms (trim_step bench, extracted
SCM and mirror, the rest schematic).

Path
----

An AC run from the driver of tc0 to every inner node at code 16 gives at most
3.7 pA of I_OUT per volt on the pin, near 1 kHz, and at most 0.7 mV/V on vq
and vw. The small-signal path through the code inverters is therefore
negligible, and the step is a large-signal effect of the switched drains.

A transient of the trim_step deck with the inner nodes saved and 20 ns steps
(private copy of the bench at tt, code 16 to 15 at 20 us and back at
1.02 ms) shows the sequence. The table gives each node's move 1 us after
the edge, and the I_OUT peak.

==========================================  ============  ============
Node                                        16 to 15      15 to 16
==========================================  ============  ============
drains of the bits that turn on             +245 mV       +221 mV
drains of the bits that turn off            +69 mV        +92 to +278 mV
vq                                          -3.5 mV       -6.7 mV
vw                                          +47.8 mV      +52.9 mV
vy                                          +24.7 mV      +26.9 mV
vx                                          +3.2 mV       +3.1 mV
I_OUT peak                                  +74 % at      +92 % at
                                            79 us         73 us
==========================================  ============  ============

An off bit's drain floats at vw, because its units conduct at V_GS = 0 and
the off switch does not. When the bit turns on, the drain rises by
vq - vw, about 0.25 V, within a few hundred nanoseconds, and the units'
drain junctions to the vw p-well and their gate-drain overlap, whose gate is
also vw, push that swing onto vw. The fifteen units of bits 3 to 0 lift vw
by 48 mV, about 10 fC on its 220 fF. A bit that turns off gets the channel
charge of its switch on its drain (bit 4's drain rises by 69 mV, bit 0's
single unit by 278 mV), and that charge later drains into vw through the
units. Both directions of the step
therefore lift vw. The loop follows vw through M8, vy, M5 and vx, and I_OUT
peaks about 75 us later, before the leakers and the rail pull vw back.

Attempts
--------

The cuts below were tried on private copies of the same deck at tt. The
peak is that of the step 16 to 15, 74 % in the unchanged copy.

==============================================  ========  =========================
Change                                          Peak      Outcome
==============================================  ========  =========================
pin edges of 10 us instead of 1 ns              61 %      the inverters still
                                                          switch within a few ns
pin edges of 100 us                             78 %      worse, the bits switch
                                                          at different times
units' drain area and perimeter halved, as a    56 %      a quarter off, not cut
shared drain between unit pairs would give
units' drain junction removed (bound only)      41 %      the overlap is the rest
==============================================  ========  =========================

The charge is C * (vq - vw) for every unit whose drain switches, so it falls
only with a smaller drain capacitance or a smaller rail offset. A smaller
offset costs the leakers their drain voltage (4 U_T at least), more
capacitance on vw slows the start-up, and spreading the charge over a time
longer than the vw loop's, 0.5 ms at tt and 2.2 ms at slow_cold, would push
the settling past the 5 ms limit. A current-steering trim, with each unit's
source switched between vw and a node held at vw's level, would leave the
drains still, but it needs a follower of vw at picoamperes and was not
tried.

A thermometer-decoded trim was built and run as well. Each of the 31 units
had its own drain switch, driven by a static CMOS decoder on vq from the
buffered code pins, so a step switched one unit's drain. It cut the peak of
the step 15 to 16 from 91.9 to 9.99 % at tt, from 241.2 to 10.5 % at
slow_cold and from 8.94 to 5.41 % at fast_hot, and the time back within
1 % from 2.52 to 1.88 ms at slow_cold, with every row re-run at tt still met
(trim_step, trim, operating, ripple, line and stability benches, the
rail's pfet follower still at W = 2 um). It was not taken. The trim of the
specification is binary-weighted, with one switch a bit, and the decoder
adds 268 logic devices and 26 switches on vq, which is logic that the
specification does not provide for. No cut was made, and hutir_trim is
unchanged.

Status
------

The code step settles within the start-up limit at every corner and leaves
the loop at its level before the step. The table below gives the trim_step
bench at each corner with the rail's pfet follower at 8 um and the deep
n-well junctions in (signoff run, extracted SCM and mirror, the rest
schematic, code 16 to 15 at 1 ms and back at 61 ms). The charge is that of
the lobe that holds the peak, and the last line is I_OUT at the end against
its level before the step.

==================================  ==========  ==========  ==========
Figure                              tt          slow_cold   fast_hot
==================================  ==========  ==========  ==========
peak, 16 to 15 (%)                  56.2        165.5       8.36
peak, 15 to 16 (%)                  68.6        192.9       8.08
charge of the peak, worst (fC)      537         5503        25.6
back within 1 %, worst (ms)         0.95        3.85        0.12
I_OUT at the end (%)                -0.0005     -0.025      -0.00002
==================================  ==========  ==========  ==========

With every leaf drawn and extracted, the step missed the row at slow_cold
(12.32 ms), because an open bit's drain floats and empties into vw through
its own units. A clamp from each dk to vw, gated by the bit's code inverter
output, brings it to 4.80 ms (trim_step bench, slow_cold, every leaf
extracted under the schematic top level, design note on the code step
clamps).
