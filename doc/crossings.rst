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

==========================  ===========  ==========  =================  =======================
Crossing                    I_OUT (nA)   Power (nW)  V_X at 27 C (mV)   Start-up, 0 / 70 C (ms)
==========================  ===========  ==========  =================  =======================
ss, 0 C, 1.98 V             4.33         60.3        56.5               3.00 / 0.43
ff, 70 C, 1.62 V            5.89         77.9        61.5               1.36 / 0.23
tt, 0 C, 1.62 V             5.08         57.9        59.0               1.85 / not run
==========================  ===========  ==========  =================  =======================

Every block worked at every crossing: the reference settled at 4.3 to
5.9 nA, the injectors let go (seed released within 0.14 to 0.40 ms), and the
4T and trim kept a V_X step of the same sign at every code. Every start-up
meets the specification's 5 ms. The earlier rail, which did not follow vw,
took 20.1 ms at ss, 0 C, 1.98 V and 5.88 ms at tt, 0 C, 1.62 V (design note
on the rail led by vw).

3. Start-up with the deep n-well junctions
-------------------------------------------

The start-up bench was run again at the three crossings once the deep
n-well's junctions were in the netlist and the rail's pfet follower was
widened to 8 um, with ``signoff sim`` of the startup bench at each crossing
(drawn SCM and mirror extracted, the rest schematic). The other columns
above were not run again.

==========================  =====================
Crossing                    Start-up, 0 / 70 C (ms)
==========================  =====================
ss, 0 C, 1.98 V             2.57 / 0.87
ff, 70 C, 1.62 V            1.56 / 0.34
tt, 0 C, 1.62 V             2.02 / not run
==========================  =====================

With the junctions and the follower at 2 um, ss, 0 C, 1.98 V took 5.73 ms
(design note on the rail loop gain).

4. Extracted reference
----------------------

With the whole reference drawn, the crossings were run again with
``make crossings`` on the revision that carries this record, the operating
and startup benches on the flat extraction of the top level, and the
vref_leak bench, which reads devices by their schematic names, on the
schematics of hutir_vref and hutir_trim (``--schematic``).

==========================  ===========  ==========  =================  =======================
Crossing                    I_OUT (nA)   Power (nW)  V_X at 27 C (mV)   Start-up, 0 / 70 C (ms)
==========================  ===========  ==========  =================  =======================
ss, 0 C, 1.98 V             4.41         61.5        57.3               3.68 / 0.70
ff, 70 C, 1.62 V            5.86         77.4        61.7               1.56 / 0.39
tt, 0 C, 1.62 V             5.11         58.2        59.5               1.98 / not run
==========================  ===========  ==========  =================  =======================

The reference settled at every crossing, and every start-up meets 5 ms,
at the code that the two-point trim picks there (19, 17 and 17). The seed
was released within 0.15 to 0.47 ms. The operating bench's command exited
non-zero at ss and ff only because the typical row, 4.75 to 5.25 nA, is
printed against those corners too; the crossing does not bind it.
