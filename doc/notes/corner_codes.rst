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

The runs below are ``signoff sim`` of each bench on the schematic. The
picked codes are those of the trim bench (25, 31 and 5).

===============================  ============  ============  ============
Figure                           tt            slow_cold     fast_hot
===============================  ============  ============  ============
code                             25            31            5
t99 at 0 C (ms)                  26.7          100.8         30.3
t99 at 70 C (ms)                 1.09          1.68          0.80
line sensitivity (%/V)           1.04          1.08          1.11
supply ripple (%/V)              19.5          16.4          12.0
least phase margin (deg)         94.1          98.8          85.1
===============================  ============  ============  ============

At code 16 the same benches gave 46, 131 and 14 ms at 0 C, and 25.6, 30.5
and 12.6 %/V of ripple. The start-up at fast_hot and 0 C is slower at
code 5 than at code 16, because fewer trim units charge vw.

CPU time
--------

Each run carries two trim searches, each a 400 ms power-up and 32
operating points. The table below gives the CPU time of one run at
slow_cold, one ngspice thread, measured around the command.

=========  ==============  ==================
Bench      runs a corner   CPU time a run (s)
=========  ==============  ==================
startup    2 (0, 70 C)     19.2
line       1               20.4
ripple     1               19.5
stability  1               19.7
=========  ==============  ==================

The two searches take about 14 s of each run (7.2 and 7.4 s at 0 and 70 C).
