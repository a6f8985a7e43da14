Corner codes
============

Design
------

A part is trimmed once, at 1.8 V, from its currents at 0 and 70 C, so every
row that the specification states after trim must see the code that this
two-point trim picks at the same corner. A plain deck cannot know its
corner, and benches share no results. The startup, line, ripple and
stability benches are therefore commands (``python3 -m hutir.coded BENCH``)
that first run the trim search of ``hutir/trim.py`` at 0 and 70 C and 1.8 V
on signoff's header and cells, pick the code with the same rule, and then
run the bench's deck with its code pins moved to that code. The deck's own
pins stay at code 16, and signoff's header sets the run's own supply and
temperature (0 and 70 C for start-up, 27 C for line). Each bench prints its
figures and ``code``. The operating, mismatch, noise and trim_step benches
stay at code 16, as their rows state.

Results
-------

The runs below are ``signoff sim`` of each bench after the 4T was resized
(design note on the time constants of vw and vy) and the trim inverters
moved to vq, with the drawn SCM and mirror extracted and the other blocks
schematic.

===============================  ============  ============  ============
Figure                           tt            slow_cold     fast_hot
===============================  ============  ============  ============
code                             16            17            17
t99 at 0 C (ms)                  3.07          9.84          2.53
t99 at 70 C (ms)                 0.49          0.98          0.31
line sensitivity (%/V)           1.25          1.25          1.24
supply ripple (%/V)              12.8          17.7          11.3
least phase margin (deg)         97.7          101.2         87.3
===============================  ============  ============  ============

Before the resize the codes were 25, 31 and 5, and start-up at 0 C took
26.7, 100.8 and 30.3 ms at them, against 46, 131 and 14 ms at code 16.

CPU time
--------

Each run carries two trim searches, each a 400 ms power-up and 32
operating points. The table below gives the CPU time of one run, one
ngspice thread, measured around ``signoff sim`` with the settle block at
reltol 1e-4.

=========  ==============  ====================================
Bench      runs a corner   CPU time a run, tt / slow_cold (s)
=========  ==============  ====================================
startup    2 (0, 70 C)     68 / 71, half of each pair's total
line       1               50 / 45
ripple     1               34 / 45
stability  1               271 / 209
=========  ==============  ====================================

The stability bench's power-up takes about four minutes of it at tt, in
the deck that carries the probed copy of the top level, while the other
decks power up in about 10 s at the same reltol.
