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
from ``signoff run signoff/hutir.toml`` on this revision, with the whole
reference simulated flat from the own extraction of its drawn top level
(marked E), or from the model bench of the same run (marked M). The deep
n-well junctions are capacitors at the drawn area and perimeter, at their
tt, 27 C value; the rows marked E+D come from the --wells benches of the
same run, which put them back as diodes that follow the corner and leak.
The stability bench's probe copy of the top level is built from the
leaves' extractions, without the top level's routes. The bench load is a
diode-connected nfet_01v8 (W = 2 um, L = 8 um) with 100 fF.

======================================  ===========  ============  ============  ============  ================  ======
Parameter                               Condition    tt            slow_cold     fast_hot      Limit             Source
======================================  ===========  ============  ============  ============  ================  ======
I_OUT at code 16                        corner       5.14 nA       4.41 nA       5.86 nA       2.5 to 10 nA      E
I_OUT at code 16, typical               tt           5.14 nA                                   4.75 to 5.25 nA   E
Trimmed code                            1.8 V        17            19            17                              E
TC after trim, box, 0 to 70 C           1.8 V        84.5          96.2          56.8          300 ppm/C         E
I_REF at 27 C after trim                1.8 V        5.22 nA       4.65 nA       5.97 nA       3.75 to 6.25 nA   E
TC after trim, junctions as diodes      1.8 V        71.2          79.7          56.3          300 ppm/C         E+D
Line sensitivity, box, 1.62 to 1.98 V   27 C         0.18 %/V      0.18 %/V      0.17 %/V      3 %/V             E
Supply ripple, 10 Hz to 10 kHz          corner       16.8 %/V      16.1 %/V      20.7 %/V      30 %/V            E
Start-up to 99 %, 10 us ramp            0 C          1.10 ms       4.98 ms       1.60 ms       5 ms              E
Start-up to 99 %, 10 us ramp            70 C         0.57 ms       0.93 ms       0.37 ms       5 ms              E
Start-up to 99 %, junctions as diodes   0 C          1.24 ms       5.16 ms       1.43 ms       5 ms              E+D
Least loop phase margin                 corner       58.3 deg      68.7 deg      53.7 deg      45 deg            E
Rail loop peak gain                     corner       0.78          0.83          0.59                            E
Supply power                            corner       65.3 nW       50.2 nW       96.9 nW       130 nW at tt      E
Mismatch sigma/mu of I_REF, 50 samples  tt, code 16  3.34 %                                    4 %               E
Model against transistors               1.8 V        0.31 %        0.34 %        0.29 %        3 %               M
Model code, its TC                      1.8 V        17, 66.7      18, 78.9      17, 55.0                        M
Model e(70 C) - e(0 C)                  1.8 V        -0.05 %       0.12 %        -0.03 %                         M
Model sigma/mu of I_REF                 27 C         3.14 %        3.36 %        2.97 %                          M
vq - vw, 0 / 27 / 70 C, mV              corner       243/230/206   242/230/211   243/229/199                     E
======================================  ===========  ============  ============  ============  ================  ======

The stretch rows give 84.5 ppm/C after trim at tt (stretch limit
150 ppm/C) and a start-up of 1.50 ms at tt, 27 C, which misses the stretch
limit of 1 ms. Over the 50 mismatch samples at tt, vq - vw has a mean of
230.1 mV and a sigma of 2.69 mV, so the leakers keep 191 mV at fast_hot
70 C less 3 sigma, against the 118 mV of 4 U_T they need. The start-up at
slow_cold 0 C with the junctions as diodes, 5.16 ms, misses the 5 ms and
stands on the pending list.

4. Typical curves
-----------------

The curves are made by ``make plots`` (hutir/plots.py) from the runs named
in doc/plots/captions.txt, which use the same netlists as Section 3.

.. figure:: plots/iout_temperature.png

   I_OUT after trim against temperature at 1.8 V, transistors (E) and
   model (M), at each corner's trimmed code.

.. figure:: plots/trim_codes.png

   I_OUT at 0 and 70 C against the code, from the trim search (E).

.. figure:: plots/startup.png

   Start-up from a 10 us supply ramp at tt 0 and 70 C and at slow_cold 0 C
   (E).

.. figure:: plots/ripple.png

   Output-current change per volt of supply ripple against frequency
   (E).

.. figure:: plots/noise.png

   Output current noise density at tt, 27 C, an estimate from .noise (E).

5. Error budget
---------------

The model bench splits the error of I_OUT at each corner into the terms
below, in percent of the nominal 5 nA. Process is I_REF at 27 C against
5 nA, mismatch is 3 sigma from the model's sensitivities to each device's
threshold and the kit's matching constants, line is the box line
sensitivity over 0.36 V, and temperature is the box TC over 70 K. Before
trim means the default code 16, after trim the model's code (17, 18 and
17). The total adds the magnitudes. Files build/model/CORNER/budget.csv
hold the same table (model bench of the signoff run, 1.8 V).

==================  =============  =============  =============
Term, before/after  tt             slow_cold      fast_hot
==================  =============  =============  =============
process             +2.44 / +4.07  -11.7 / -8.74  +17.4 / +19.1
mismatch, 3 sigma   9.43 / 9.33    10.1 / 9.85    8.92 / 8.83
line                0.06 / 0.06    0.07 / 0.07    0.06 / 0.06
temperature         0.59 / 0.47    1.00 / 0.55    0.48 / 0.38
total               12.5 / 13.9    22.9 / 19.2    26.8 / 28.4
==================  =============  =============  =============

6. Trim and code steps
----------------------

The trim adds k of 31 unit leakers, each one unit of M9, to M9, where k is
the code. Every unit keeps gate, source and body on vw, and each bit
switches its units' drains to vq through a long-L pfet. An open bit's
drain is held at vw by a clamp, an lvt nfet in the vw p-well gated by the
bit's inverter. One step of the code moves the TC by 27 to 41 ppm/C and
I_REF at 27 C by 1.5 to 1.6 % about the trimmed code (trim bench,
tc_lsb_ppm and iref_lsb_pct).

The part is trimmed at 1.8 V. I_OUT is measured at 0 and 70 C for every
code, and the code with the least magnitude of I(70 C) - I(0 C) is
written to tc4 to tc0. The model's own two-point trim picks the same code
as the transistor search at tt and fast_hot, and one code lower at
slow_cold (model bench).

A code step while running moves I_OUT through the drain charge of the
units that switch, which lifts vw, and the loop returns to its level
(design notes on the code step and its clamps). The table gives the step
from 16 to 15 and back, each code held for 60 ms (trim_step bench, E). The
charge is that of the lobe that holds the peak.

==================================  ==========  ==========  ==========
Figure                              tt          slow_cold   fast_hot
==================================  ==========  ==========  ==========
Peak, 16 to 15                      77.8 %      173.1 %     12.1 %
Peak, 15 to 16                      142 %       262.3 %     18.3 %
Charge of the peak, worst           1018 fC     11000 fC    59.4 fC
Back within 1 %, worst              1.07 ms     5.008 ms    0.17 ms
I_OUT after the step back           0.0006 %    -0.006 %    0.00002 %
==================================  ==========  ==========  ==========

The step back within 1 % misses the 5 ms of row code_step_settling by 8 us
at slow_cold, and stands on the pending list after three recorded
attempts. Every step leaves the loop at its level before the step (row
code_step_return).

7. Noise
--------

The output current noise is an estimate from .noise at 27 C and 1.8 V at
each corner's trimmed code (model bench). ngspice's devices are silent in
transient, so no transient figure exists.

==============================  ===========  ===========  ===========
Figure                          tt           slow_cold    fast_hot
==============================  ===========  ===========  ===========
Density at 10 Hz                0.38 pA/rHz  0.37 pA/rHz  0.35 pA/rHz
Density at 1 kHz                0.42 pA/rHz  0.26 pA/rHz  0.37 pA/rHz
Integral, 10 Hz to 10 kHz       17.5 pA      12.6 pA      21.1 pA
==============================  ===========  ===========  ===========

8. Area
-------

Area is reported, not bound. The table gives each drawn cell's outline
(``make layout``). The top level holds the six leaves, the routes between
them and a vss and a vdd ring.

==============  ==================  ==========
Cell            Outline             Area
==============  ==================  ==========
hutir_scm       33.05 x 35.65 um    1178 um2
hutir_mirror    27.66 x 67.39 um    1864 um2
hutir_vref      63.83 x 33.78 um    2156 um2
hutir_trim      73.36 x 16.89 um    1239 um2
hutir_rail      93.43 x 34.37 um    3211 um2
hutir_startup   39.00 x 22.85 um     891 um2
hutir           240.91 x 110.16 um  0.0265 mm2
==============  ==================  ==========

9. Layout
---------

Every block is drawn by layout/draw.py, a klayout.db script, as a leaf
cell in its guard ring, and the top cell hutir places the leaves and joins
them by typed routes (doc/layout.rst). The 4T, M9 and the 31 trim units
share one isolated p-well at vw, M8 has its own at vy, and both sit in one
deep n-well ringed by n-well on vq. Each cell passes Magic's and KLayout's
DRC, netgen LVS and its own row in ``signoff run signoff/CELL.toml``, and
the top level in ``signoff run signoff/hutir_top.toml``. The drawn wells
are 682 um2 (vw), 154 um2 (vy) and 1047 um2 (deep n-well).

.. figure:: layout/hutir.png

   hutir, 240.9 x 110.2 um.

.. figure:: layout/hutir_vref.png

   hutir_vref, 63.8 x 33.8 um.

.. figure:: layout/hutir_scm.png

   hutir_scm, 33.1 x 35.7 um.

.. figure:: layout/hutir_mirror.png

   hutir_mirror, 27.7 x 67.4 um.

.. figure:: layout/hutir_rail.png

   hutir_rail, 93.4 x 34.4 um.

.. figure:: layout/hutir_startup.png

   hutir_startup, 39.0 x 22.9 um.

.. figure:: layout/hutir_trim.png

   hutir_trim, 73.4 x 16.9 um.
