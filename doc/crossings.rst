Crossings of the specified ranges
=================================

1. Runs
-------

The shortest bench of each block was run once at three crossings of the
specified supply, temperature and process ranges, outside CI, with
``make crossings`` on the revision that carries this record. The drawn SCM
and mirror were simulated from their extraction, the other blocks from
their schematics. The vref_leak bench holds vq at 0.9 V and reads the 4T and
trim at 27 and 70 C, so the crossing changes only its process there. The
start-up runs at the code that the two-point trim picks at each crossing's
process, and at 0 and 70 C unless the crossing sets the temperature. The
crossing of the passives against the transistors was not run, because
signoff sim sets the kit's resistor and capacitor corners only through the
locked corners.

2. Results
----------

The figures of each crossing are listed below. A start-up over 5 ms misses
the specification's start-up row.

==========================  ===========  ==========  ===============  =====================
Crossing                    I_OUT (nA)   Power (nW)  V_X at 27 C (mV)  Start-up, 0 / 70 C (ms)
==========================  ===========  ==========  ===============  =====================
ss, 0 C, 1.98 V             4.35         51.6        56.5             **20.1** / 0.74
ff, 70 C, 1.62 V            5.72         66.3        61.5             3.40 / 0.34
tt, 0 C, 1.62 V             5.00         48.6        59.0             **5.88** / not run
==========================  ===========  ==========  ===============  =====================

Every block worked at every crossing: the reference settled at 4.3 to
5.7 nA, the injectors let go (seed released within 0.08 to 0.20 ms), and the
4T and trim kept a V_X step of the same sign at every code. The start-up row
is missed at ss, 0 C, 1.98 V and at tt, 0 C, 1.62 V, for the same reason as
at slow_cold 0 C (design note on the time constants of vw and vy). Both
cases stand on the pending list.
