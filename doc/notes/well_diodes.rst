Deep n-well diodes
==================

Failure
-------

With the kit's pw2dn diodes (vw and vy to vq) and ps2dn diode (vss to vq)
instantiated in hutir_vref, the power-up transient at tt stopped with
"timestep too small" in the first microseconds of the supply ramp, and a
variant with gear integration crawled at steps near 1e-16 s. With the
diodes inside the present hutir_vref, an operating point of the 4T and trim
on a fixed vq (a private block deck like vref_leak, tt 27 C) returns
vw = 0.6 mV instead of 0.65 V, with 27 nA flowing into vw through M8's
junction and no path out, and ngspice reports no error.

Cause
-----

The kit's diode models give the series resistance as rs = 900e-12, while
area is given in um^2, so ngspice divides it by an area of a few hundred and
the series resistance comes out near 2 pOhm. Its conductance of about 5e11 S
sits in the same matrix as the 1e-15 S of gmin on the picoampere nodes, and
the round-off of the solution appears as current noise in steps of 15 to
30 uA. A dc sweep of one pw2dn diode (area 430 um^2) alone between two
voltage sources returns such steps for the sources' current at every bias. Newton
iteration at abstol = 1e-15 cannot converge on a node with that noise.
A private copy of the two models with rs = 0 gives smooth currents of a few
fA, and every transient of the reference runs with it.

Check that stands in
--------------------

The diodes are left out of the simulated netlist. The vref_leak bench places
them alone between ideal copies of vw and vy and the fixed vq, with the area
and perimeter estimated there, and prints their leakage at 27 and 70 C
against the current of M9 and the 16 trim units that charges vw. The table
below gives fast_hot 70 C (vref_leak bench, schematic).

.. list-table::
   :header-rows: 1

   * - Junction
     - Area, perimeter
     - Leakage
     - Share of the 2.62 nA charging vw
   * - vw p-well to deep n-well (pw2dn)
     - 439 um^2, 85 um
     - 1.31 pA
     - 0.05 %
   * - vy p-well to deep n-well (pw2dn)
     - 63 um^2, 32 um
     - 0.23 pA
     - into vy
   * - deep n-well to substrate (ps2dn)
     - 795 um^2, 119 um
     - 27.1 pA
     - drawn from vq

The leakage is negligible. The capacitance is not: with the private rs = 0
copy in the netlist, the start-up to 99 % at 0 C grows from 10.0 to 36.1 ms
at slow_cold, from 4.3 to 13.1 ms at tt and from 2.4 to 3.5 ms at fast_hot,
and at 70 C it stays within 1.3 ms (private start-up deck, 60 ms window,
schematic). The vw p-well's junction adds about 190 fF between vw and vq, so
the rail's late rise lifts vw further. A deep n-well tied to vw instead
removes that coupling and was tried once in the same deck, but vw then
approached from below and the start-up took 27.2 ms at slow_cold 0 C.

With the rail led by vw (design note on the rail led by vw) the same
private copy gives a start-up of 3.8 ms at slow_cold 0 C, 3.0 ms at tt 0 C,
2.1 ms at fast_hot 0 C and 0.3 ms at fast_hot 70 C, against 2.5, 1.6, 0.9
and 0.2 ms without the diodes, and a ripple figure of 14, 11, 13 and
11 %/V (private power-ups with a 60 ms window and AC runs, code 16,
schematic). The junction from vw to the deep n-well now moves with vq, so
it slows the start-up far less than before. It does cost phase margin: the
same copy leaves the vy loop 46.5 deg at slow_cold 0 C (design review,
finding C10).

Status
------

The kit's diodes still cannot run in the reference. The top level now
carries the three junctions on models of the project's own (hutir_pw2dn and
hutir_ps2dn in spice/hutir.spice), which take the kit's junction parameters,
the corner parameter of cj included, without the series resistance, at 1.5
times the estimated area and perimeter. The wells bench compares them with
the kit's diodes alone. The figures above are from the private rs = 0 copy
and the earlier rail.

With the junctions in, the vy loop kept only 40.0 deg at slow_cold and the
start-up took 5.08 ms at slow_cold 0 C, until the rail's pfet follower was
widened (design note on the rail loop gain), and the dc sweeps of the trim
and line benches left the settled state (design note on DC sweeps with the
well junctions). The table below gives the rows with the junctions in
(signoff sim of each bench at each corner, drawn SCM and mirror extracted,
the rest schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Start-up to 99 %, 0 / 70 C
     - 1.72 / 0.61 ms
     - 3.72 / 1.04 ms
     - 1.72 / 0.34 ms
   * - Least phase margin
     - 56.7 deg
     - 67.4 deg
     - 54.4 deg
   * - Rail loop peak gain
     - 0.79
     - 0.84
     - 0.57
   * - Supply ripple
     - 12.9 %/V
     - 12.1 %/V
     - 13.8 %/V
   * - Line sensitivity
     - 0.21 %/V
     - 0.17 %/V
     - 0.17 %/V

At ss, 0 C, 1.98 V the start-up takes 2.57 ms. The junctions' drawn areas
replace the estimates once the 4T is drawn, and these rows must then be run
again.

Drawn wells
-----------

With the 4T drawn, the signed-off netlist holds the junctions as capacitors
at tt and 27 C, with no leakage (layout document, own extraction). The
trim_wells and startup_wells benches run the trim and start-up benches on a
copy of that netlist in which the three capacitors are diodes on
hutir_pw2dn and hutir_ps2dn (spice/hutir_junctions.spice) at the drawn area
and perimeter. The wells bench finds these diodes equal to the kit's at
every corner in capacitance and leakage. The table below sets both runs
side by side (signoff sim of each bench at each corner, whole reference
extracted, flat top level).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Trimmed TC, capacitors
     - 73.55 ppm/C, code 16
     - no value
     - 55.70 ppm/C, code 17
   * - Trimmed TC, diodes
     - 65.41 ppm/C, code 16
     - 58.89 ppm/C, code 17
     - 46.42 ppm/C, code 16
   * - Start-up to 99 %, 0 / 70 C, capacitors
     - 2.73 / 0.72 ms
     - no value
     - 1.77 / 0.44 ms
   * - Start-up to 99 %, 0 / 70 C, diodes
     - 2.73 / 0.73 ms
     - 7.03 / 1.23 ms
     - 1.64 / 0.42 ms

The leakage lowers the trimmed TC by 8.1 ppm/C at tt and by 9.3 ppm/C at
fast_hot, where the search also moves from code 17 to 16. At slow_cold the trim search's power-up at 0 C on the
capacitors ends 0.320 % from its operating point, above the 0.3 % of the
settle check, so neither the trim nor the start-up bench gives a value
there. On the diodes the same search settles, and the start-up at 0 C
misses 5 ms with a vw time constant of 6.54 ms.
