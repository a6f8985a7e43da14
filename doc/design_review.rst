Design review
=============

The plan was reviewed before design work, and a second reading of the plan
and the specification added four cases later. This table keeps every finding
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
     - Leakers at L = 1 um, no MIM on vy or vw, and injectors that lift vw
       and the rail during the ramp. Start-up at 0 C is still slow (the
       start-up note): 46 ms at tt and 131 ms at slow_cold.
     - startup bench at every corner, 0 and 70 C. Not met at 0 C; the row
       stands on the pending list.
   * - 2
     - M9 and the trim units in the substrate lose their current and turn
       the trim backwards at 70 C.
     - serious
     - M9 and every trim unit sit in M7's isolated p-well with their body on
       vw.
     - vref_leak bench at tt: drain and bulk currents of M9, of an on unit
       and of an off unit at 27 and 70 C (bulk at most 4.3 % of drain, an
       on unit at 70 C), and a
       code sweep at 70 C in which V_X rises at every code. Run at tt only.
   * - 3
     - M7's forward-biased source junction rivals its channel and bends
       I_REF at the hot end.
     - serious
     - V_BS7 of 40 to 70 mV, L = 1 um, and M7's as and ps carried in the
       netlist as a modelled term.
     - vref_leak bench prints the junction's share of M7's current (0.5 %
       at 27 C, 3.5 % at 70 C, tt) and V_BS7. The design sweep with and
       without the junction is in the M8 body note. The trim search with
       as and ps zeroed is not run yet.
   * - 4
     - Leakers' drain dependence gives 11 to 38 %/V of line sensitivity.
     - serious
     - Leakers, trim switches and deep n-well run from the quiet rail vq,
       driven by an lvt follower from a diode stack.
     - line bench, which prints the slope of vq, at every corner.
   * - 5
     - Deep n-well leakage on vw appears in no netlist.
     - moderate
     - The deep n-well and its ring are to sit on vq in the layout, which
       does not exist yet. The kit's diodes stall the
       start-up transient and are not instantiated yet (the well diode
       note).
     - Not covered yet.
   * - 6
     - A trim-code change while running drains vw and halves I_OUT for up to
       190 ms.
     - serious
     - Units keep gate and source on vw, and each bit switches the units'
       drains to vq through a long-L pfet. Benches drive the code from
       {vdd} through 10 kOhm.
     - trim_step bench at tt: 24 % peak excursion and 5.2 ms back within
       1 %. Not closed; on the pending list.
   * - 7
     - The trim beside M9 moves I_REF by several percent per step.
     - serious
     - The trim stays beside M9. The unit is half of M9's (W = 0.5 um,
       L = 1 um), which moves V_X by 0.17 to 0.26 mV a step at 70 C (about
       0.6 % of I_REF). The size is not yet derived from the simulated TC
       step.
     - trim bench prints TC and I_REF at 27 C for codes 0, 16 and 31 at each
       corner, and vref_leak the V_X step of every code at tt.
   * - 8
     - Start-up and operating benches read a wrong final value.
     - serious
     - Final values from the settled state, with end-drift, range and
       injector guards in every bench.
     - pytest cases for settle_time (flat zero trace, 3 % tail of 40 ms,
       1 ms exponential, overshoot). The planted fault of 10 pF on vw is not
       written yet.
   * - 9
     - AC benches linearise around an unchecked operating point.
     - moderate
     - AC decks check their operating point against the settled transient.
     - ripple and stability benches. The runs with the injector removed are
       not written yet.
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
     - The whole sign-off run took about 90 s on 8 cores, recorded in the
       README. The trim bench at slow_cold alone is not timed.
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
     - The rail is an lvt follower from vdd whose gate sits on a diode
       stack, so it sources whatever the leakers draw.
     - operating and line benches at fast_hot.
   * - S2
     - Trimming M9's width scales I_REF but hardly changes its TC.
     - serious
     - Confirmed in a design sweep at tt with M8 at 40 um and an ideal vq:
       changing M9 from 20 to 80 um moved I_REF by 64 %. The trim still
       reaches 76 ppm/C at tt and 44 ppm/C at fast_hot, but slow_cold ends
       on code 31 at 661 ppm/C. Still open, on the pending list.
     - trim bench, codes 0, 16 and 31 at each corner.
   * - S3
     - Start-up time taken at the kick's overshoot instead of at settling.
     - serious
     - settle_time takes the last time outside the band.
     - pytest case with an overshooting waveform.
   * - S4
     - Corner rows are judged at code 16, not at each corner's chosen code.
     - moderate
     - Not fixed. A deck cannot see which corner it runs at, so the
       per-corner code waits for the trim to close the corners.
     - Not covered yet.
