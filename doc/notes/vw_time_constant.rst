Time constants of vw and vy
===========================

Failure
-------

With M7 carrying 95 % of the 4T current (W = 160 um, L = 1 um) and M9 a
single W = 8 um, L = 1 um leaker, vw was charged by 0.38 pA at slow_cold 0 C.
The startup bench gave tau_vw = 22.9 ms, tau_vy = 2.4 ms and a start-up of
131 ms there (startup bench, settled operating point and impedance sweeps,
schematic).

Cause
-----

A zero-VGS lvt leaker delivers about 0.04 pA per um of width at slow_cold
0 C at any length from 0.15 to 1 um, while its drain edge and its share of
the p-well add about 0.8 fF per um, so every leaker brings roughly 20 fF per
pA (single-device operating points at slow_cold 0 C, with the p-well's share
taken from the kit's pw2dn model). Current through M7 does not charge vw at all, but M7's gate and both its
junctions load it.

Fix
---

M9 and the trim share one unit (lvt, W = 4 um, L = 0.5 um), and M9 is 40 of
them, so vw is charged by about half of the 4T current. M7 shrank to
W = 40 um, L = 0.7 um, which kept C_vw near 200 fF while the charging
current grew 23 times. The table below gives the startup bench at slow_cold
0 C before and after (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - C_vw, from the top of the impedance sweep
     - 197 fF
     - 222 fF
   * - C_vy, from the top of the impedance sweep
     - 213 fF
     - 216 fF
   * - Current charging vw
     - 0.38 pA
     - 8.8 pA
   * - tau_vw
     - 22.9 ms
     - 2.2 ms
   * - tau_vy
     - 2.4 ms
     - 1.1 ms

Remaining gap at slow_cold 0 C
------------------------------

The start-up still takes 9.7 ms at slow_cold 0 C and 20.1 ms at ss, 0 C,
1.98 V, against 4.2 ms at tt 0 C and 2.4 ms at fast_hot 0 C (startup bench,
schematic). Two effects set it.

vy and vw settle together, and their common level is restored only through
M6, whose gate sees 0.33 of a change of vy at low frequency (impedance sweep
of vy in the startup bench, slow_cold 0 C). The time constant of that mode
is about (C_vw + C_vy) n U_T / (0.33 I_6). Since every leaker that raises I_6
brings its own 20 fF per pA, it stays near 2 ms at slow_cold 0 C whatever the
sizes, so the injectors would have to leave vy within about 7 mV of its final
value, which they do not.

The rail comes up after the 4T has been injected and lifts vw by about 0.7 of
the step of vq through the leakers' drain junctions. vq itself is driven by
a follower that can only source, and the 4T's 16 pA discharge its 2.9 pF, so
any overshoot of vq also lasts milliseconds and moves I_OUT by about 1 % per
14 mV.

Attempts
--------

Each attempt below changed hutir_startup or added a device, and was run in a
private copy of the startup bench with a 60 ms window (schematic). Most used
an earlier 4T sizing with M8 as one W = 22 um device. The figures are the
start-up to 99 % at slow_cold, tt and fast_hot, all at 0 C. Every case met
5 ms at 70 C.

.. list-table::
   :header-rows: 1

   * - Change
     - slow_cold
     - tt
     - fast_hot
   * - Earlier injectors with the new 4T
     - 25.4 ms
     - 13.6 ms
     - 6.4 ms
   * - vp pull as two devices in series, kick MIM 6 x 6 um
     - 20.8 ms
     - 9.5 ms
     - 4.8 ms
   * - vp pull as four devices in series, kick MIM 8 x 8 um
     - 21.5 ms
     - 4.0 ms
     - 2.2 ms
   * - as above, 4T sense moved from vy to vw
     - 18.3 ms
     - 4.7 ms
     - 2.4 ms
   * - as above, with a vq sink copying M6 twice
     - 13.9 ms
     - 4.6 ms
     - 1.7 ms
   * - four-device vp pull, no vw follower
     - 14.8 ms
     - 7.6 ms
     - 3.9 ms
   * - four-device vp pull, vw follower of three devices
     - 12.0 ms
     - 6.7 ms
     - 3.4 ms
   * - four-device vp pull, vw follower of two devices (kept)
     - 9.6 ms
     - 5.0 ms
     - 2.3 ms
   * - the same with the final 4T
     - 10.0 ms
     - 4.3 ms
     - 2.4 ms
   * - vw follower fed from vb instead of vdd
     - 21.4 ms
     - 3.8 ms
     - 2.3 ms
   * - seed MIM 8 x 8 um
     - 18.3 ms
     - 6.7 ms
     - 4.3 ms

Injecting the SCM gate vg directly instead of pulling vp left the reference
at zero current at tt 0 C and slow_cold 0 C, because vq then rose only to
0.4 V. A vq sink gated by vy (nfet_01v8, W = 1 um, L = 20 um) lowered vq by
110 mV and let I_OUT dip to 0.9 nA for several milliseconds at slow_cold
0 C.

Rail attempts
-------------

A power-up at slow_cold 0 C with more nodes saved (private deck of the
startup bench's circuit, 60 ms window, code 17, extracted SCM and mirror,
the rest schematic) showed vq creeping from 0.90 to 0.95 V over about 5 ms
and back by 8 mV over the next 15 ms, because the rail's follower carries
only the leakers' 25 pA and drives the 2.9 pF of vq with a time constant
near 3.5 ms. vw started more than 30 mV above its final value and fell with
it, and the start-up took 9.9 ms. The changes below were tried on hutir_rail
in the same deck.

.. list-table::
   :header-rows: 1

   * - Change
     - Start-up, slow_cold 0 C
     - Effect
   * - sink of a fifth of the stack current on vq (five nfet_01v8, W = 1 um,
       L = 20 um, gates on the lower diode)
     - 5.4 ms
     - vq 110 mV lower, I_OUT 4.06 nA instead of 4.39 nA
   * - the same with the upper diode doubled in length
     - 5.6 ms
     - vq only 26 mV higher again
   * - the same in the startup bench (three corners)
     - 6.2 ms
     - the trim search picked code 0 at every corner
   * - vq MIM cut from 2.9 pF to 0.8 pF, no sink
     - 12.8 ms
     - vq overshoots by 20 mV and returns through the leakers
   * - zero-VGS lvt sink of 160 um on vq
     - 16.8 ms
     - vq lower, no faster

A sink of nanoamperes makes vq fast, but its follower then runs at a fixed
current instead of the leakers' current, so vq gains a temperature slope of
about 0.7 mV/K. I_OUT moves about 0.07 % per mV of vq through the leakers'
drain dependence, so the untrimmed TC moved by some 500 ppm/C and every best
code fell off the range. The sink was therefore not kept.

Status
------

startup_time is met at tt and fast_hot at 0 and 70 C and at slow_cold 70 C,
and missed at slow_cold 0 C (9.8 ms, startup bench, 400 ms power-up). The
attempts above are the recorded ones. Closing it needs a rail that drives
vq both ways without a temperature slope of its own, a larger share of a
change of vy reaching M6's gate, or injectors that place vy and vw within a
few millivolts. The deep n-well's junctions, which are not simulated (the
note on deep n-well diodes), make it slower still.

Bound with an ideal rail
------------------------

A later round asked whether any change of the rail or of the injectors alone
can close the gap. Each case below is a private power-up deck (not in the
repository) with the circuit of this revision at slow_cold, 0 C and code 16,
a 100 ms window and the rest as in the startup bench (schematic). The
reference case of the same deck gives 9.8 ms, and its AC run gives 16.5 %/V
of supply ripple.

.. list-table::
   :header-rows: 1

   * - Change
     - Start-up, slow_cold 0 C
     - Note
   * - drains of M9 and of the trim units shared in pairs (ad halved)
     - 11.1 ms
     - vw no longer lifted early; vq's slow rise then lifts I_OUT by 14 %
   * - M7 at L = 0.35 um
     - 9.6 ms
     - I_OUT moves to 4.66 nA, untrimmed
   * - M7 with no junction area, as a bound
     - 10.0 ms
     -
   * - vq's MIM moved to vb
     - 9.3 ms
     - ripple 38.5 %/V
   * - vq's MIM halved
     - 15.6 ms
     - vq overshoots by 15 mV; ripple 17.1 %/V
   * - vq an ideal source at its settled value
     - 13.1 ms
     - I_OUT comes up 80 % low and rises with tau = 2.7 to 3.0 ms
   * - the same, vw follower of one, four or no devices
     - 16.8, 13.0, 13.0 ms
     -
   * - ideal vq, drains of M6, M7, M9 and the trim units halved
     - 12.1 ms
     - tau = 2.2 to 2.6 ms

Analysis. With vq held ideal, the last per cent of I_OUT settles with the
common mode of vy and vw, whose time constant at slow_cold 0 C is 2.7 to
3.0 ms (fitted to I_OUT from 3 to 10 ms). I_OUT moves by about 1.5 % per mV
of vy there (the traces at 10 ms). To be within 1 % at 5 ms, the error when
the injectors let go must then stay under about 6 %, that is vy within some
4 mV of a final value that itself moves by tens of millivolts over the
corners. The injectors let go at about 0.2 ms with errors of +85 % to -80 %
in these runs. Halving every drain junction of the 4T shortens the time
constant by only a fifth, because M7's gate and body and M8 load the same
nodes, and every leaker added for current brings its own capacitance (the
cause above). A fixed rail therefore cannot close the row: an ideal one
leaves 13 ms. Meeting 5 ms at slow_cold 0 C needs the common mode's time
constant below about 1.3 ms, which the zero-VGS leakers of this kit do not
give at this current, or injectors that land within a few millivolts at
every corner. The row stays unmet at 9.8 ms.

Closure
-------

The bound above held vq fixed, and the junctions to vq were most of what
the common mode of vy and vw had to recharge. A rail that follows vw removes
that charge, and the start-up at slow_cold 0 C fell to 2.45 ms without the
deep n-well's junctions (design note on the rail led by vw). With the
junctions in at 1.5 times their estimated area, C_vw is 509 fF and C_vy
303 fF from the top of the impedance sweeps, tau_vw is 5.1 ms and tau_vy
1.6 ms, and the start-up takes 3.72 ms at slow_cold 0 C (startup bench,
drawn SCM and mirror extracted, the rest schematic). tau_vw is taken with
vw's whole capacitance, while the rail follows vw and carries most of it
(design note on the rail loop gain).
