Design review
=============

The plan was reviewed before design work, and a second reading of the plan
and the specification added four cases later (S1 to S4). The corner work
added six more (C1 to C6), and the rail that follows vw was reviewed
again as C7 and later. A review of the plan for the model, the deep n-well
junctions and the layout added R1 to R5, and drawing the whole reference met
D1 to D5. This table keeps every finding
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
     - startup bench at every corner, 0 and 70 C, with the deep n-well
       junctions in, printing tau of vy and vw: 4.98 ms at slow_cold 0 C,
       1.10 and 1.60 ms at tt and fast_hot 0 C (signoff run, this revision,
       whole reference extracted), and 3.68 ms at ss, 0 C, 1.98 V (make
       crossings, extracted reference).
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
     - line bench at every corner, operating points from 1.62 to 1.98 V
       (see C13): 0.17 to 0.18 %/V (signoff run, this revision, whole
       reference extracted).
   * - 5
     - Deep n-well leakage on vw appears in no netlist.
     - moderate
     - The deep n-well sits on vq. The signed-off netlist holds the three
       junctions of the drawn 4T as capacitors at tt and 27 C, with no
       leakage. The trim and start-up benches run a second time with
       --wells, on a copy of that netlist with the project's own diodes (the
       kit's pw2dn and ps2dn models without rs) at the drawn area and
       perimeter in place of the capacitors.
     - trim_wells bench at every corner (row tc_trimmed_wells): 65.41, 58.89
       and 46.42 ppm/C at tt, slow_cold and fast_hot, against 73.55 ppm/C,
       no value and 55.70 ppm/C from the trim bench without the leakage
       (signoff sim, this revision, whole reference extracted); wells bench
       at every corner, own diodes against the kit's diodes alone at the
       drawn size, capacitance and leakage agree exactly (row
       junction_diodes); vref_leak bench for the leakage against the current
       charging vw.
   * - 6
     - A trim-code change while running drains vw and halves I_OUT for up to
       190 ms.
     - serious
     - Units keep gate and source on vw, and each bit switches the units'
       drains to vq through a long-L pfet. The peak comes 73 to 79 us after
       the edge: each unit whose drain is switched from vw to vq pushes its
       drain junction and overlap charge onto vw (design note on the code
       step). A thermometer-decoded trim cut the peak to 10 % but was not
       taken, because the trim is binary-weighted and the decoder is 268 logic
       devices. The binary trim is kept.
     - trim_step bench at every corner, rows code_step_settling (at most
       5 ms) and code_step_return (within 0.3 %): peak 68.6, 192.9 and 8.4 %,
       back within 1 % after 0.95, 3.85 and 0.12 ms at tt, slow_cold and
       fast_hot, and I_OUT returns within 0.03 % of its level (signoff run before the 4T was drawn, SCM and mirror extracted, the rest schematic).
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
       injector guards in every bench. A start-up whose power-up ran its whole
       400 ms window cleanly but has not settled prints the window as t99, a
       lower bound, with a note (design note on the start-up bench's lower
       bound).
     - pytest cases for settle_time and the lower bound, and the planted
       fault tests/faults/startup_cap_vw_drawn.patch (a 16 x 16 um MIM on vw,
       drawn and in the schematic), caught on startup_time in the signoff
       run; D4 for the slow_cold settled state.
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
     - The model takes V_X(T, code, I) from a block bench of the 4T, trim,
       rail, junctions and mirror at the same corner, and fits the SCM's
       I_REF(V_X, T) with the ACM equations in two windows (design note on the
       model's SCM fit).
     - model bench at every corner (row model_agreement): 0.28, 0.36 and
       0.29 % at tt, slow_cold and fast_hot (signoff run before the 4T was drawn, SCM and mirror extracted, the rest schematic).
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
     - The project's own diode models hutir_pw2dn and hutir_ps2dn take the
       kit's parameters, the corner parameter of cj included, without rs, and
       sit in every netlist at the top level (design note on deep n-well
       diodes).
     - wells bench at every corner (row junction_model), and every row's
       bench runs with the junctions in.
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
     - ripple bench at every corner with the deep n-well junctions in:
       12.1 to 13.8 %/V (signoff run before the 4T was drawn, SCM and mirror extracted, the rest schematic).
   * - C10
     - The rail's positive loop from vw through vq back into vw peaks at a
       loop gain of 0.93 at slow_cold with the deep n-well junctions in, which
       left the vy loop 40.0 deg there and 44.6 deg at tt, against the
       specification's 45 deg.
     - serious
     - The rail's pfet follower MLS widened from 2 to 8 um, in weak inversion
       at the rail's current (design note on the rail loop gain).
     - stability bench at every corner, printing each loop's peak gain and,
       near unity, its phase: least margin 56.7, 67.4 and 54.4 deg at tt,
       slow_cold and fast_hot (signoff run before the 4T was drawn, SCM and mirror extracted, the rest schematic). The rail loop stays above 0.5
       and is C14.
   * - C11
     - At ss, 0 C, 1.98 V the start-up took 5.73 ms, and 5.08 ms at slow_cold
       0 C, with the deep n-well junctions at 1.5 times the estimated area.
     - moderate
     - The rail's pfet follower at 8 um (C10).
     - startup bench at every corner: 3.72 ms at slow_cold 0 C (signoff run before the 4T was drawn, SCM and mirror extracted, the rest schematic),
       and make crossings: 2.57 ms at ss, 0 C, 1.98 V, 1.56 ms at ff, 70 C,
       1.62 V and 2.02 ms at tt, 0 C, 1.62 V.
   * - C12
     - The rail's offset vq - vw falls to about 0.2 V at fast_hot 70 C, close
       to the drain voltage that the leakers need.
     - minor
     - None needed. The leakers need 4 U_T, 118 mV at 70 C, and the least
       corner less 3 sigma keeps 191 mV.
     - operating bench at every corner, printing vq - vw at 0, 27 and 70 C
       (least 198.6 mV at fast_hot 70 C) and the headroom over 4 U_T, and the
       mismatch bench, which prints vq - vw for every sample (mean 230.2 mV,
       sigma 2.48 mV over 50 samples at tt, signoff run before the 4T was drawn, SCM and mirror extracted, the rest schematic).
   * - C13
     - With the deep n-well junctions in, the first point of a dc temp or
       dc vdd sweep lands on another state than the settled one (73 nA at tt,
       0 C), so the trim and line benches gave no figure.
     - serious
     - Every bench that swept in DC takes operating points from the
       power-up's nodesets (design note on DC sweeps with the well
       junctions).
     - trim, line and model benches at every corner; the trim bench checks
       its sweep's ends against its own power-ups at 0 and 70 C.
   * - C14
     - The rail's positive loop peaks at 0.84 at slow_cold, 0.79 at tt and
       0.57 at fast_hot, above the 0.5 that the architecture allows, and the
       least phase margin of 54.4 deg is below the 60 deg of the budget.
     - moderate
     - Not fixed. Four recorded attempts (98 and 200 fF from vw to vss, vq's
       MIM halved and doubled, the follower at 8 um) left 0.78 at best, and
       the capacitance that lowers the peak slows the start-up past 5 ms
       (design note on the rail loop gain).
     - stability bench at every corner (rail_peak_gain). On the pending
       list.
   * - C15
     - At slow_cold the vg loop peaks at a gain of 0.95, within 0.4 dB of
       unity, and the stability bench printed no phase there.
     - minor
     - The stability bench prints the peak gain of every loop, and the phase
       at the peak of every loop that comes within 6 dB of unity.
     - stability bench at every corner: the vg loop peaks at 0.91 at
       slow_cold at 1 mHz with 0 deg of phase, 0.99 at tt at 631 Hz with
       -32 deg, and crosses unity at fast_hot with 167.5 deg of margin.
   * - C16
     - iref_spread kept 2.6 % of margin at fast_hot (6.09 nA) and 19.5 % at
       slow_cold (4.48 nA), with the trimmed I_REF at 5.18 nA at tt.
     - minor
     - The wider pfet follower moved the codes to 15, 16 and 16, and the
       trimmed I_REF to 4.95 nA at tt.
     - trim bench at every corner: 4.95, 4.28 and 5.84 nA at tt, slow_cold
       and fast_hot, that is 14.0 % and 6.5 % of margin inside 3.75 to
       6.25 nA (signoff run before the 4T was drawn, SCM and mirror extracted, the rest schematic).
   * - R1
     - The 4T's block bench cannot give V_X from temperature and code alone,
       because vq - vw and vy depend on I_REF.
     - serious
     - The block bench holds the 4T, trim, rail, junctions and the whole
       mirror, sinks a bench current at vx, and tabulates V_X(T, code, I) at
       three currents; the model solves the loop.
     - model bench at every corner: vy within 0.08 mV and vq - vw within
       0.89 mV of the whole loop at every point (signoff run before the 4T was drawn, SCM and mirror extracted, the rest schematic).
   * - R2
     - The 3 % agreement limit does not protect the model's trim: a tilt of
       1.8 % over 70 K is 257 ppm/C.
     - serious
     - The model bench prints e(70) - e(0), the transistors' TC at the
       model's code and the two codes' difference.
     - model bench at every corner: e(70) - e(0) of -0.08, -0.04 and
       -0.05 %, the same code as the search at every corner, transistors' TC
       at that code 64.2, 70.7 and 49.0 ppm/C.
   * - R3
     - The model bench cannot draw mismatch, since the kit's mismatch
       models load only in a sampled run.
     - moderate
     - The model's sigma/mu comes from the kit's matching constants and the
       model's own sensitivities to each device's threshold.
     - model bench at tt: 3.18 % against 2.85 % from the mismatch row's 50
       samples (signoff run before the 4T was drawn, SCM and mirror extracted, the rest schematic).
   * - R4
     - The junctions are lost, or counted 1.3 times, once the 4T is drawn,
       because Magic extracts the p-well over the deep n-well as an overlap
       capacitance.
     - serious
     - hutir/junctions.py takes Magic's netlists of hutir_vref and of the
       top level, removes exactly its 120 aF/um^2 of well capacitance and
       puts in one capacitor a junction, the kit's pw2dn or ps2dn
       capacitance at the operating reverse bias and the drawn area and
       perimeter (``extracted`` in the configurations). signoff takes only
       numbers there, so the capacitors hold their tt, 27 C value and leak
       nothing; the trim_wells and startup_wells benches put the junctions
       back as diodes that follow the corner and leak (finding 5).
     - tests/test_layout_vref.py: C(vw, vq) of both own netlists within 5 %
       of the kit's diode at the drawn size and bias, Magic's overlap
       counted once; wells bench at every corner (rows junction_model, on
       the pending list as a tool row, and junction_diodes).
   * - R5
     - The planted circuit faults stop being caught once the 4T is drawn,
       because they patch its schematic.
     - serious
     - The faults are drawn by the layout script: a 16 x 16 um MIM from vw
       to vss over M6, in the script and the schematic
       (startup_cap_vw_drawn), and M7's sources drawn 2 um deep where the
       schematic gives 0.29 um (m7_source_drawn), which LVS passes. A trim
       unit drawn on the wrong bit (trim_unit_wrong_bit) must fail LVS.
     - signoff run of signoff/hutir.toml (faults on startup_time and
       tc_trimmed) and of signoff/hutir_vref.toml (lvs);
       tests/test_layout_vref.py compares M7's and every unit's extracted
       diffusion with the schematic's. A private trim run with
       m7_source_drawn gave 469 ppm/C at tt.
   * - D1
     - The drawn vw p-well (829 um^2) is nearly twice the estimate, and the
       start-up at slow_cold 0 C takes 7.8 ms.
     - serious
     - Leakers drawn in pairs sharing their source, fewer filler dummies,
       drains on li up to their own track and spread buses: 682 um^2 with
       the clamps (design note on the start-up with the drawn 4T).
     - startup bench at every corner, 0 and 70 C, on the whole reference
       extracted (signoff run of signoff/hutir.toml).
   * - D2
     - A drawn trim drain couples to vq, vss and the other drains, and an
       open bit's charge bleeds into vw for milliseconds: the code step
       took 19 ms at slow_cold.
     - serious
     - One clamp a bit, an lvt nfet in the vw p-well from dk to vw gated by
       the bit's inverter, and the drain routes kept short and nested
       (design notes on the code step clamp and on drawing the top level).
     - trim_step bench at every corner on the whole reference extracted
       (row code_step_settling, on the pending list while it misses 5 ms
       by 13 us at slow_cold); signoff run of signoff/hutir_trim.toml.
   * - D3
     - M6 drawn as 20 strips of 5.225 um raised I_OUT at tt to 5.29 nA,
       because the lvt model has a width term.
     - moderate
     - Ten strips of 10.45 um, the schematic following the drawing (design
       note on drawing the 4T).
     - operating bench at every corner (rows iout_typical, iout_corners).
   * - D4
     - At slow_cold 0 C the power-up and the operating point from its
       nodesets can differ by more than the 0.3 % end match, and the
       difference moves with the time step and the linear solver.
     - serious
     - Settle block transients held to 10 us steps; the operating point's
       own spread with the solver is not removed (design note on the
       settled state at slow_cold).
     - Not covered yet: the rows that miss their value at slow_cold stand
       on the pending list with this cause.
   * - D5
     - Top-level routes that climb at a leaf's port label short to the
       leaf's own met3, and the leaves' outlines move as they are redrawn.
     - moderate
     - Ports continue on their own metal out of the leaf before they climb;
       routes are typed from the leaves' label positions (design note on
       drawing the top level).
     - signoff run of signoff/hutir_top.toml (DRC, LVS) and make layout,
       which stops when the top level's extraction does not match.
