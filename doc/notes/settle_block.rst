Shared settle block
===================

Design
------

Every settled bench (operating, startup, line, ripple, stability, mismatch,
noise, trim_step) and every deck of the trim search includes
``benches/settle.inc`` after its circuit. The file holds the supply-state and
nodeset parameters, the nodesets, the options and a ``.control`` section
that powers up, writes ``powerup.raw``, loads the power-up's end as
nodesets, solves the operating point (``settled.raw``, with device currents)
and confirms it with a 5 ms transient (``confirm.raw``). ngspice runs the
control sections of a deck in the order they appear, so the bench's own
section, placed after the include, starts from the settled state. signoff
copies the included text into the deck it runs, and the command benches
include the file by its absolute path. The guards on these files are those
of ``hutir/settled.py`` and are unchanged.

The control language's ``source`` command cannot take this role, because it
reads the file as a new circuit (ngspice 45 prints the file's title as the
circuit and drops the bench's vectors).

Power-up form
-------------

The block powers up with ``tran 20u 400m uic``, the form that the stability,
mismatch and trim decks used. The other six decks used ``tran 1u 400m 0
10u``, which takes about twice the CPU time (12 s against 6 s for one
power-up at slow_cold, one thread). The uic trace begins at 0.1 us, so the
start-up time is counted from the ramp's start at t = 0. On the same deck at
tt 27 C the two forms give t99 of 3.530 and 3.498 ms. The mismatch bench's
power-up grows from 20 to 400 ms and its confirming transient from 2 to
5 ms, the same as every other bench.

Failure
-------

With the ``tran 1u 400m 0 10u`` form, the trim search at slow_cold, 0 C and
1.8 V ended its power-up at 4.3027 nA against an operating point of
4.2897 nA, 0.303 % apart, and failed the 0.3 % end match (search_0c of the
ripple bench, schematic). The uic form gives 0.288 % on the same search, a
pass with little margin.

Cause
-----

At ss and 0 C the currents into vw and the trim drains are so small that
the simulator's gmin of 1e-15 S sets part of their balance. With gmin
lowered to 1e-17 S the operating point moves to 4.2928 nA, while the
power-up ends at 4.2666 nA (0.61 % below) and still falls by 0.02 % in its
last 100 ms. A tighter reltol (1e-4) or abstol (1e-17 A) moves neither
figure by more than 0.001 %. The settled state at slow_cold 0 C is
therefore defined only to a few tenths of a percent until the vw time
constant comes down.

Status
------

No guard was eased. The 0.3 % end match at slow_cold 0 C stays marginal and
the figure above must be read again once the 4T is redesigned for the vw
time constant.
