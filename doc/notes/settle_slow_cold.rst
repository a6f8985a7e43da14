Settled state at slow_cold
==========================

Failure
-------

At slow_cold 0 C the power-up's end and the operating point from its
nodesets differ by more than the 0.3 % end match, so the settled benches
give no figure there. With signoff/hutir_startup.toml (drawn start-up
extracted, the rest schematic) the startup bench's own deck at code 19
ends its power-up at 4.6377 nA against an operating point of 4.6238 nA
(+0.300 %), and the confirming transient ends at 4.6415 nA (+0.384 %).
The flat top level shows the same miss with the opposite sign (design note
on drawing the top level). With every leaf extracted under the schematic
top level the same runs pass, with the trim search at 0 C 0.070 % apart
and the operating bench 0.005 % apart (signoff sim, slow_cold).

Isolation
---------

Every run below is a private copy of the startup bench's deck at slow_cold
0 C, code 19, under signoff/hutir_startup.toml, with signoff's .spiceinit.
Each takes the nodesets of every net from the bench's power-up, solves the
operating point and runs a transient of 5 ms (10 ms for the 10 and 50 us
steps) from it. The table below gives
the transient's end against the operating point.

.. list-table::
   :header-rows: 1

   * - Run
     - Operating point
     - Transient end
   * - Bench deck as run, 20 us steps
     - 4.6250 nA
     - +0.275 %
   * - Injector inner nodes mw1, mp1, mp2 and mp3 held by voltage sources
       at their operating-point levels
     - 4.6250 nA
     - +0.272 %
   * - MW and MP driving copies of vw and vp, so that no injector current
       reaches the loop
     - 4.6240 nA
     - +0.293 %
   * - Bench deck, 1 us steps
     - 4.6250 nA
     - -0.127 %
   * - Bench deck, 10 us steps
     - 4.6250 nA
     - -0.126 %
   * - Bench deck, 50 us steps
     - 4.6250 nA
     - +0.034 %
   * - Bench deck, trapezoidal integration
     - 4.6250 nA
     - -0.118 %
   * - Bench deck, KLU in place of SPARSE for both analyses
     - 4.6079 nA
     - +0.068 %
   * - Five 0 V sources in series with the groups of devices on vw
     - 4.6318 nA
     - -0.034 %

Every transient in the table is flat to 0.02 % from 3 ms on, each at its
own level. A tighter reltol (1e-5), abstol (1e-17) or vntol (1e-9) for the
transient, and option bypass = 0, leave its end within 0.001 %. With KLU
for the whole settle sequence the power-up ends at 4.6111 nA, 0.270 %
below the operating point, where SPARSE ends it 0.300 % above. The
inner nodes end at the same levels with either solver (mw1 at 52.72 mV
after the power-up and 64.37 mV at the operating point). The impedance
of vw at the operating point is 9.5 GOhm and flat from 0.1 to 10 Hz
(startup bench's impedance_vw.raw), so the loop holds no mode slow enough
to explain a transient that stops 0.3 mV from the operating point on vw.

Cause
-----

The 10 mV found on the injectors' inner nodes is real, but it does not
move I_REF. Holding those nodes, or taking the injectors off vw and vp
altogether, leaves the difference as it was. The difference is in the
simulation of the loop itself. At slow_cold 0 C the level at which a
transient of the loop comes to rest moves by 0.4 % with the time step,
the integration method and the linear solver, and the operating point
moves by 0.4 % with the linear solver and by 0.15 % when 0 V sources are
added on vw. Neither analysis defines I_OUT there to better than a few
tenths of a percent, which the shared settle block's note found earlier
for gmin. The mechanism inside the simulator was not found.

Status
------

No change was made to the start-up, because no change there can remove a
difference that stays when its injectors are taken off the loop. The end
match stays at 0.3 % and the power-up at 400 ms. The miss stays on the
pending list until the settled state at slow_cold is defined to better
than the end match, for example by a larger current into vw or by a loop
that the simulator resolves more finely.
