HUTIR 5 nA current reference
============================

1. Description
--------------

HUTIR is a 5 nA current reference for the always-on domain of a SKY130
microcontroller, with a 5-bit trim of its temperature coefficient. It runs
from the 1.8 V rail (1.62 to 1.98 V) over 0 to 70 C and biases the RTC
oscillator and the brown-out monitor.

A self-cascode MOSFET (SCM, M1 and M2) converts the voltage V_X into the
current. V_X comes from a four-transistor ultra-low-power reference (4T),
whose M7 is forward body-biased in an isolated p-well by the pair M8 and M9.
The source follower M5, with its cascode M5c, forces V_X onto the SCM, and
the 1:3 pMOS mirror M4/M3 closes the loop. M10 copies M4 one to one into
the output. The picoampere leakers M7 and M9 and the trim units draw their
current from a rail vq that follows vw at an offset of 0.20 to 0.24 V, and
a leakage-seeded injector pulls the loop out of its zero-current state and
lets go once it runs. The design follows M. Lefebvre and D. Bol, "A 2.5-nA
Area-Efficient Temperature-Independent 176-/82-ppm/C CMOS-Only Current
Reference in 0.11-um Bulk and 22-nm FD-SOI", IEEE Journal of Solid-State
Circuits, 2024, Section II.

The block diagram shows the six blocks and the nets between them.

::

  vdd ──┬──────────────────────┬───────────────────────────────────────────
        │                      │
  ┌─────┴──────┐        ┌──────┴──────────────┐
  │ hutir_rail │        │    hutir_mirror     │
  │ followers  ├─vq─┐   │ M4 (1)  M3 (3)      │
  │ from vw,   │    │   │ M10 output copy (1) ├──► iout
  │ sink, MIM  │    │   │ M5 buffer, M5c      │
  └─────┬──────┘    │   └──┬───┬──────┬───────┘
        vw          │      │vp │vy    │vg
  ┌─────┴──────┐  ┌─┴──────┴───┴─┐    │    ┌───────────┐
  │ hutir_     │  │  hutir_vref  │    │    │ hutir_scm │
  │ startup    ├vw┤ M6 M7 M8 M9  ├────┴────┤ M2 top    │
  └────────────┘  │ 31 trim units│   vx    │ M1 bottom │
                  └──────┬───────┘         └───────────┘
                         │d4 … d0, n4 … n0
                  ┌──────┴───────┐
                  │  hutir_trim  │◄── tc4 … tc0
                  │ switches     │
                  └──────────────┘
  vss ────────────────────────────────────────────────────────────────────

2. Ports
--------

The IP has the ports below. The code is a static CMOS bus from the
always-on domain and may change while the reference runs (Section 6).

=============  =========  ==========================================================
Port           Direction  Description
=============  =========  ==========================================================
vdd            supply     1.62 to 1.98 V, shared with switching logic
vss            ground     substrate and return
iout           output     sources I_REF into the next stage, 0 to vdd - 0.6 V
tc4 to tc0     input      TC trim code, binary, bit k adds 2^k units, default 16
=============  =========  ==========================================================

3. Electrical characteristics
-----------------------------

The table gives every row of the specification at the three corners: tt
(1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high)
and fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low). Rows at
1.8 V or 27 C are taken there at each corner's process. The figures come
from ``signoff run signoff/hutir.toml`` on this revision, with the SCM and
the mirror simulated from the extraction of their layout and the 4T, trim,
rail and start-up from their schematics (marked S+E), or from the model
bench of the same run (marked M). The deep n-well junctions are in every
netlist at 1.5 times their estimated area. The bench load is a
diode-connected nfet_01v8 (W = 2 um, L = 8 um) with 100 fF.

======================================  ===========  ============  ============  ============  ================  ======
Parameter                               Condition    tt            slow_cold     fast_hot      Limit             Source
======================================  ===========  ============  ============  ============  ================  ======
I_OUT at code 16                        corner       5.03 nA       4.26 nA       5.83 nA       2.5 to 10 nA      S+E
I_OUT at code 16, typical               tt           5.03 nA                                   4.75 to 5.25 nA   S+E
Trimmed code                            1.8 V        15            16            16                              S+E
TC after trim, box, 0 to 70 C           1.8 V        62.9          70.8          48.1          300 ppm/C         S+E
I_REF at 27 C after trim                1.8 V        4.95 nA       4.28 nA       5.84 nA       3.75 to 6.25 nA   S+E
Line sensitivity, box, 1.62 to 1.98 V   27 C         0.21 %/V      0.17 %/V      0.17 %/V      3 %/V             S+E
Supply ripple, 10 Hz to 10 kHz          corner       12.9 %/V      12.1 %/V      13.8 %/V      30 %/V            S+E
Start-up to 99 %, 10 us ramp            0 C          1.72 ms       3.72 ms       1.72 ms       5 ms              S+E
Start-up to 99 %, 10 us ramp            70 C         0.61 ms       1.04 ms       0.34 ms       5 ms              S+E
Least loop phase margin                 corner       56.7 deg      67.4 deg      54.4 deg      45 deg            S+E
Rail loop peak gain                     corner       0.79          0.84          0.57                            S+E
Supply power                            corner       64.1 nW       48.5 nW       96.7 nW       130 nW at tt      S+E
Mismatch sigma/mu of I_REF, 50 samples  tt, code 16  2.85 %                                    4 %               S+E
Model against transistors               1.8 V        0.28 %        0.36 %        0.29 %        3 %               M
Model code, its TC                      1.8 V        15, 54.3      16, 51.8      16, 45.1                        M
Model e(70 C) - e(0 C)                  1.8 V        -0.08 %       -0.04 %       -0.05 %                         M
Model sigma/mu of I_REF                 27 C         3.18 %        3.43 %        2.98 %                          M
vq - vw, 0 / 27 / 70 C, mV              corner       243/230/206   242/231/212   243/229/199                     S+E
======================================  ===========  ============  ============  ============  ================  ======

The stretch rows give 62.9 ppm/C after trim at tt (stretch limit
150 ppm/C) and a start-up of 1.50 ms at tt, 27 C, which misses the stretch
limit of 1 ms. Over the 50 mismatch samples at tt, vq - vw has a mean of
230.2 mV and a sigma of 2.48 mV, so the leakers keep 191 mV at fast_hot
70 C less 3 sigma, against the 118 mV of 4 U_T they need.

4. Typical curves
-----------------

The curves are made by ``make plots`` (hutir/plots.py) from the runs named
in doc/plots/captions.txt, which use the same netlists as Section 3.

.. figure:: plots/iout_temperature.png

   I_OUT after trim against temperature at 1.8 V, transistors (S+E) and
   model (M), at each corner's trimmed code.

.. figure:: plots/trim_codes.png

   I_OUT at 0 and 70 C against the code, from the trim search (S+E).

.. figure:: plots/startup.png

   Start-up from a 10 us supply ramp at tt 0 and 70 C and at slow_cold 0 C
   (S+E).

.. figure:: plots/ripple.png

   Output-current change per volt of supply ripple against frequency
   (S+E).

.. figure:: plots/noise.png

   Output current noise density at tt, 27 C, an estimate from .noise (S+E).

5. Error budget
---------------

The model bench splits the error of I_OUT at each corner into the terms
below, in percent of the nominal 5 nA. Process is I_REF at 27 C against
5 nA, mismatch is 3 sigma from the model's sensitivities to each device's
threshold and the kit's matching constants, line is the box line
sensitivity over 0.36 V, and temperature is the box TC over 70 K. Before
trim means the default code 16. The total adds the magnitudes. At
slow_cold and fast_hot the trimmed code is 16, so both columns agree.
Files build/model/CORNER/budget.csv hold the same table (model bench,
1.8 V).

==================  =============  =============  =============
Term, before/after  tt             slow_cold      fast_hot
==================  =============  =============  =============
process             +0.41 / -1.24  -14.8 / -14.8  +16.6 / +16.6
mismatch, 3 sigma   9.54 / 9.64    10.3 / 10.3    8.95 / 8.95
line                0.06 / 0.06    0.06 / 0.06    0.06 / 0.06
temperature         0.50 / 0.38    0.36 / 0.36    0.32 / 0.32
total               10.5 / 11.3    25.5 / 25.5    25.9 / 25.9
==================  =============  =============  =============

6. Trim and code steps
----------------------

The trim adds k of 31 unit leakers, each one unit of M9, to M9, where k is
the code. Every unit keeps gate, source and body on vw, and each bit
switches its units' drains to vq through a long-L pfet. One step of the
code moves the TC by 26 to 51 ppm/C and I_REF at 27 C by 1.5 to 1.7 %
about the trimmed code (trim bench, tc_lsb_ppm and iref_lsb_pct).

The part is trimmed at 1.8 V. I_OUT is measured at 0 and 70 C for every
code, and the code with the least magnitude of I(70 C) - I(0 C) is
written to tc4 to tc0. The model's own two-point trim picks the same code
as the transistor search at every corner (model bench).

A code step while running moves I_OUT through the drain charge of the
units that switch, which lifts vw, and the loop returns to its level
(design note on the code step). The table gives the step from 16 to 15 and
back, each code held for 60 ms (trim_step bench, S+E). The charge is that
of the lobe that holds the peak.

==================================  ==========  ==========  ==========
Figure                              tt          slow_cold   fast_hot
==================================  ==========  ==========  ==========
Peak, 16 to 15                      56.2 %      165.5 %     8.4 %
Peak, 15 to 16                      68.6 %      192.9 %     8.1 %
Charge of the peak, worst           537 fC      5503 fC     25.6 fC
Back within 1 %, worst              0.95 ms     3.85 ms     0.12 ms
I_OUT after the step back           -0.0005 %   -0.025 %    -0.00002 %
==================================  ==========  ==========  ==========

Every step settles within the 5 ms of the start-up limit and leaves the
loop at its level before the step (rows code_step_settling and
code_step_return).

7. Noise
--------

The output current noise is an estimate from .noise at 27 C and 1.8 V at
each corner's trimmed code (model bench). ngspice's devices are silent in
transient, so no transient figure exists.

==============================  ===========  ===========  ===========
Figure                          tt           slow_cold    fast_hot
==============================  ===========  ===========  ===========
Density at 10 Hz                0.45 pA/rHz  0.58 pA/rHz  0.35 pA/rHz
Density at 1 kHz                0.51 pA/rHz  0.45 pA/rHz  0.36 pA/rHz
Integral, 10 Hz to 10 kHz       21.9 pA      20.5 pA      22.9 pA
==============================  ===========  ===========  ===========

8. Area
-------

Area is reported, not bound. The SCM and the mirror are drawn, and the
other blocks are estimates of the planned layout.

==============  ==========  ====================
Block           Area        Source
==============  ==========  ====================
hutir_scm       1178 um2    drawn
hutir_mirror    1864 um2    drawn
hutir_vref      3000 um2    estimate
hutir_trim      1500 um2    estimate
hutir_rail      2500 um2    estimate
hutir_startup    300 um2    estimate
total           0.010 mm2   drawn and estimates
==============  ==========  ====================

9. Layout
---------

The SCM and the mirror are drawn by layout/draw.py as matched leaf
cells, each in its guard ring with dummies at the ends of its column, and
pass DRC, LVS and their own row in ``signoff run signoff/hutir_scm.toml``
and ``signoff run signoff/hutir_mirror.toml`` (doc/layout.rst). The 4T and
trim in the deep n-well, the rail, the start-up and the top level are not
drawn yet, and the deep n-well junctions stand in the top level at
1.5 times their estimated area until they are.

.. figure:: layout/hutir_scm.png

   hutir_scm, 33.1 x 35.7 um.

.. figure:: layout/hutir_mirror.png

   hutir_mirror, 27.7 x 67.4 um.
