Design review
=============

The plan was reviewed before design work, and a second reading of the plan
and the specification added four cases later (S1 to S4). The corner work
added six more (C1 to C6), and the rail that follows vw was reviewed
again as C7 and later. This table keeps every finding
with its failing case, its severity, the fix or the reason for none, and the
test or run that covers it now. "Not covered yet" means that no committed
bench or recorded run shows the case, and the item stands on the pending
list.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At ss and 0 C the 4T nodes vy and vw settle with time constants of
       milliseconds, so start-up misses 5 ms.
     - serious
     - Leakers at L = 0.5 um, M9 as 40 units so that it carries about half
       of the 4T current, no MIM on vy or vw, an injector that lifts vw
       during the ramp (see C1), and a rail vq that follows vw (see C7).
     - startup bench at every corner, 0 and 70 C, printing tau of vy and vw:
       2.45 ms at slow_cold 0 C, 1.58 ms at tt 0 C, 0.91 ms at fast_hot
       0 C.
   * - 2
     - M9 and the trim units in the substrate lose their current and turn
       the trim backwards at 70 C.
     - serious
     - M9 and every trim unit sit in M7's isolated p-well with their body on
       vw.
     - vref_leak bench at every corner: drain and bulk currents of an M9
       unit, of an on unit and of an off unit at 27 and 70 C (bulk 1.8 % of
       drain for an on unit at tt 70 C), and a code sweep at 70 C in which
       V_X rises at every code.
   * - 3
     - M7's forward-biased source junction rivals its channel and bends
       I_REF at the hot end.
     - serious
     - Not fixed as planned. The faster 4T runs at a V_BS7 of 170 to
       190 mV, so M7's source junction is a large, modelled term, carried by
       M7's as and ps, which the layout must draw exactly.
     - vref_leak bench prints the junction's share of M7's channel current
       (12 % at 27 C and 66 % at 70 C at tt) and V_BS7. A private copy of
       the trim search with M7's as and ps zeroed picked code 0 at every
       corner (636, 1600 and 75 ppm/C against 17, 58 and 24 with them).
   * - 4
     - Leakers' drain dependence gives 11 to 38 %/V of line sensitivity.
     - serious
     - Leakers, trim switches and deep n-well run from the rail vq, which
       follows vw through a pfet follower and a cascoded nfet follower
       (see C7).
     - line bench at every corner, which prints the slope of vq (0.09 to
       0.16 mV/V) and gives 0.16 to 0.22 %/V.
   * - 5
     - Deep n-well leakage on vw appears in no netlist.
     - moderate
     - The deep n-well and its ring are to sit on vq. The kit's pw2dn and
       ps2dn models stall every transient (see C6), so the diodes stay out of
       hutir_vref.
     - vref_leak bench, a DC check of the diodes' leakage at 27 and 70 C:
       1.31 pA against 2.62 nA charging vw at fast_hot 70 C. Their
       capacitance is not simulated; on the pending list.
   * - 6
     - A trim-code change while running drains vw and halves I_OUT for up to
       190 ms.
     - serious
     - Units keep gate and source on vw, and each bit switches the units'
       drains to vq through a long-L pfet. Benches drive the code from
       {vdd} through 10 kOhm.
     - trim_step bench at every corner: 33 % peak excursion and 0.7 ms back
       within 1 % at tt, 60 % and 15.7 ms at slow_cold. Not closed; on the
       pending list.
   * - 7
     - The trim beside M9 moves I_REF by several percent per step.
     - serious
     - The trim stays beside M9. Its unit is M9's unit, 1/40 of M9, and M8
       is built of narrow units so that every corner trims near code 16
       (see C2). One step moves TC by 26 to 43 ppm/C and I_REF by 1.5 to
       1.6 %, just over the 40 ppm/C allocation at slow_cold.
     - trim bench at every corner, printing TC and I_REF at 27 C for codes
       0, 16 and 31 and the change of both for one LSB around the best
       code, and vref_leak the V_X step of every code.
   * - 8
     - Start-up and operating benches read a wrong final value.
     - serious
     - Final values from the settled state, with end-drift, range and
       injector guards in every bench.
     - pytest cases for settle_time (flat zero trace, 3 % tail of 40 ms,
       1 ms exponential, overshoot), and the planted fault
       tests/faults/startup_cap_vw.patch (10 pF of MIM on vw) on
       startup_time. With the fault the trim search's power-up at 0 C does
       not settle in its window, so the bench gives no value instead of a
       failing one, and signoff does not count the catch; the fault stands
       on the pending list as a miss.
   * - 9
     - AC benches linearise around an unchecked operating point.
     - moderate
     - AC decks check their operating point against the settled transient.
     - ripple and stability benches, both through the shared settle block.
       The runs with the injector removed are not written yet.
   * - 10
     - The leakage seed fires too late at 0 C.
     - moderate
     - The seed is held up by a MIM capacitor to vdd during the ramp and by
       a pfet's leakage afterwards.
     - startup bench prints when the seed falls. The 10 ms and 1 s ramps
       are not run yet.
   * - 11
     - The trim search and the settled power-ups need too much CPU time.
     - moderate
     - One power-up per corner and temperature, then operating points.
     - The trim bench at slow_cold took 35 s of CPU (signoff sim, one
       thread). The stability bench at tt took 271 s, most of it in its
       power-up at reltol 1e-4. The whole sign-off run is timed in the
       README.
   * - 12
     - A model that computes V_X from fitted parameters misses by more than
       3 %.
     - serious
     - The model will take V_X from a block bench. The model is not built
       yet.
     - Not covered yet.
   * - S1
     - The rail's 5 to 10 nA cannot feed the leakers at ff and 70 C.
     - serious
     - The rail's nfet follower runs from vdd, so it sources whatever the
       leakers draw on top of its own sink of one I_REF.
     - operating and line benches at fast_hot.
   * - S2
     - Trimming M9's width scales I_REF but hardly changes its TC.
     - serious
     - With M9 carrying half of the 4T current, the trim now spans 841 to
       63 to 376 ppm/C over codes 0, 16 and 31 at tt, and each corner trims
       on code 17 or 18.
     - trim bench at every corner: 54.8, 52.9 and 44.3 ppm/C after trim at
       tt, slow_cold and fast_hot.
   * - S3
     - Start-up time taken at the kick's overshoot instead of at settling.
     - serious
     - settle_time takes the last time outside the band.
     - pytest case with an overshooting waveform.
   * - S4
     - Corner rows are judged at code 16, not at each corner's chosen code.
     - moderate
     - Fixed as C4.
     - startup, line, ripple and stability benches print the code they ran
       at (17 at tt, 18 at slow_cold and fast_hot).
   * - C1
     - At slow_cold 0 C vw was charged by 0.38 pA through 197 fF, tau_vw was
       22.9 ms and start-up 131 ms.
     - serious
     - 4T resized so that M9 and the trim carry half of its current (design
       note on the time constants of vw and vy). tau_vw fell to 2.2 ms. The
       common mode of vy and vw, vq's slow follower and the injectors still
       left 9.8 ms; eleven injector and five rail attempts are recorded
       there, and a bound with an ideal fixed vq still gave 13 ms, since
       that common mode settled with tau near 2.8 ms. Closed by C7.
     - startup bench at every corner, 0 and 70 C: 2.45 ms at slow_cold
       0 C.
   * - C2
     - The best codes spanned 5 to beyond 31 (slow_cold 661 ppm/C on
       code 31), and a first resize put them at 3 and 31 with iref_spread
       failing.
     - serious
     - M8 as narrow units whose corner shift of V_T matches the leakers'
       (design note on trim centring).
     - trim bench at every corner: codes 17, 18 and 18, I_REF at 27 C of
       5.18, 4.48 and 6.09 nA.
   * - C3
     - Supply ripple reached vq through the gates of the off trim switches,
       driven to vdd, and then vy and vw: 30.5 %/V at slow_cold.
     - moderate
     - The code inverters run from vq (design note on the supply ripple
       path).
     - ripple bench at every corner, printing the ripple on each inner node
       at the peak: 13.1, 12.4 and 11.9 %/V.
   * - C4
     - Rows after trim were judged at code 16 instead of each corner's code.
     - moderate
     - The startup, line, ripple and stability benches run the two-point
       trim search first and then their deck at the picked code (design
       note on corner codes).
     - pytest cases of hutir/coded.py, and every run of those benches.
   * - C5
     - A block could stop working at the crossings of the specified ranges
       (ss 0 C 1.98 V, ff 70 C 1.62 V, tt 0 C 1.62 V).
     - moderate
     - Recorded in the crossing record; cases that fail are listed on the
       pending list.
     - make crossings (operating, vref_leak and startup benches), outside
       CI.
   * - C6
     - The kit's deep n-well diodes stall ngspice, so their leakage and
       capacitance on vw are in no simulation.
     - moderate
     - Not fixed. The series resistance of the kit's model, a few pOhm after
       division by the area, defeats the solver (design note on deep n-well
       diodes). A DC check of their leakage stands in.
     - vref_leak bench. The capacitance, which a private copy without the
       series resistance showed to slow start-up to 36 ms at slow_cold 0 C
       with the earlier rail and to 3.8 ms with the rail led by vw, is not
       covered by a committed run; on the pending list.
   * - C7
     - With vq fixed, the junctions that tie vw and vy to vq (the leakers'
       drains, M7's drain and the deep n-well) are recharged through
       picoamperes, and the common mode of vy and vw settles with tau near
       2.8 ms: 9.8 ms at slow_cold 0 C, and 13 ms even with an ideal vq.
     - serious
     - vq follows vw through a pfet follower and a cascoded nfet follower
       with a sink of one I_REF; the rail's injector was dropped (design
       note on the rail led by vw).
     - startup bench at every corner, 0 and 70 C, and make crossings. A
       private copy with the deep n-well's diodes at rs = 0 gave 3.8 ms at
       slow_cold 0 C (design note on deep n-well diodes).
   * - C8
     - Once vy and vw no longer lean on the junctions to a quiet vq, M5's
       gate-drain capacitance to vp, which rides vdd, carries the supply
       ripple into vy: 47 %/V at slow_cold.
     - serious
     - M5's cascode M5c, gate on vg, drawn in hutir_mirror.
     - ripple bench at every corner, and hutir_mirror's own sign-off for
       the drawn cascode.
   * - C9
     - The nfet follower's drain carries the supply into vq, and the deep
       n-well's junction passes it on to vw: 56 %/V at slow_cold in a
       private copy with the diodes at rs = 0.
     - serious
     - A cascode on the follower's drain, gate on vb.
     - ripple bench at every corner without the diodes; the private copy
       with them gave 11 to 14 %/V. A committed run with the diodes waits
       for them to run in ngspice (C6).
   * - C10
     - The rail's positive loop from vw through vq back into vw peaks at a
       loop gain of -0.77 near 450 Hz, and with the deep n-well's junctions
       at their estimated area (private copy, rs = 0) at -0.90, which leaves
       the vy loop 46.5 deg at slow_cold 0 C and 43.1 deg with 1.5 times the
       area, against the specification's 45 deg.
     - serious
     - Not fixed. Doubling and halving vq's MIM gave 41.6 and 43.9 deg at
       1.5 times the area (private stability runs, code 17, schematic). The
       margin depends on a capacitance that no committed run holds, so the
       item stays on the pending list with the deep n-well diodes.
     - stability bench at every corner on the committed netlist (56.9 to
       62.6 deg, schematic). The cases with the diodes are private runs.
   * - C11
     - At ss, 0 C, 1.98 V the start-up takes 1.6 ms without the deep n-well's
       junctions, 4.5 ms with them at the estimated area and 5.3 ms at 1.5
       times it (private power-ups, code 18, schematic).
     - moderate
     - Not fixed. The drawn p-well area decides it, and the 4T is not drawn
       yet.
     - make crossings on the committed netlist. With the diodes, private
       runs only; on the pending list with the deep n-well diodes.
   * - C12
     - The rail's offset vq - vw falls to 0.215 V at fast_hot 70 C, close
       to the 0.2 V that the leakers' drains were planned to keep.
     - minor
     - Figures corrected in the rail's comments and the design note. No
       mismatch run of the two followers' offset yet.
     - Private operating points at every corner. No committed bench prints
       vq - vw, and its mismatch is not covered yet; on the pending list.
