Start-up that does not settle
=============================

Failure
-------

With the planted fault startup_cap_vw (10 pF of MIM on vw) the startup bench
printed no figure in 4 of its 6 runs, so signoff counted no catch. The trim
search's power-up at 0 C ended at 1.63 nA and still rising after 400 ms, and
its last fifth drifted by 60.5 % against the 0.2 % guard (startup bench at
slow_cold on a patched copy, schematic).

Cause
-----

Every bench takes its final value from the settled state, and a power-up
that has not settled fails that guard. The startup bench runs the trim
search before its own deck, so a reference too slow to settle in 400 ms
stopped the bench before any start-up time was measured, although a
reference that has not settled within the window has plainly missed the
start-up row.

Fix
---

Only a clean run whose I_OUT has not settled gets a figure. The run must
have finished without an ngspice error, with a power-up of the full 400 ms
and whole operating-point and confirming files.

1. A trim search whose power-up has not settled leaves no trimmed code, so
   the bench runs its deck at the untrimmed code 16, the code that every part
   holds before trim, with a note naming the search and its drift.
2. When the bench's own power-up has not settled, t99_ms is printed as the
   window's length, 400 ms, a lower bound, with a note. A second note gives
   the time after which no final value keeps I_OUT within 1 %, which bounds
   t99 from below whatever the final value is.

A crash, an early stop, a missing or truncated raw file, and a failure of
the search for any other reason still fail the bench.

Results
-------

The table below gives the startup bench on the patched copy at every corner
and on the committed netlist at slow_cold (signoff sim, extracted SCM and
mirror, the rest schematic). With the fault every run now gives a figure,
and the row misses at every corner.

==============================  ======================  ====================
Run                             0 C                     70 C
==============================  ======================  ====================
startup_cap_vw, tt              400 ms, lower bound,    5.56 ms, code 16
                                code 16
startup_cap_vw, slow_cold       400 ms, lower bound,    15.06 ms, code 16
                                code 16
startup_cap_vw, fast_hot        127.6 ms, code 18       1.51 ms, code 18
committed netlist, slow_cold    2.45 ms, code 18        0.60 ms, code 18
==============================  ======================  ====================
