* -----------------------------------------------------------------------------
* hutir_mirror.spice: 1:3 pMOS mirror, output copy and source-follower buffer
* -----------------------------------------------------------------------------
* Every pfet unit is two W = 4 um, L = 20 um devices in series, so the unit
* runs near i_f = 1 with 160 um^2 of gate for matching. M3 is three units.
* M3, M4 and the output copy M10 share one column under one gate, with each
* unit's halves at mirrored places, so the three keep a common centroid.

.subckt hutir_mirror vdd vp vg vy vx iout vss

* M4, diode, carries I_REF through M5
xM4_a  vp    vp m4_1  vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xM4_b  m4_1  vp vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* M3, three units into the SCM gate
xM3_0a vg    vp m3_0  vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xM3_0b m3_0  vp vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xM3_1a vg    vp m3_1  vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xM3_1b m3_1  vp vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xM3_2a vg    vp m3_2  vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xM3_2b m3_2  vp vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* M10, 1:1 output copy of M4; L = 40 um in all keeps the output conductance
* low enough for the 0 to vdd - 0.6 V compliance
xM10_a iout  vp m10_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xM10_b m10_1 vp vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Dummies at the column ends, under the shared gate, drain and source on vdd
xMD_0  vdd   vp vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xMD_1  vdd   vp vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Ties vp to vdd above the mirror's pole, so the output copy's V_SG
* carries less of the supply ripple
xCP_a vp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xCP_b vp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* M5, buffer: V_GS near 0.45 V at 5 nA keeps vy above 0.5 V
xM5    m5d   vy vx    vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* M5's cascode, gate on the SCM gate vg. With M5's drain on vp, which rides
* vdd above the mirror's pole, its gate-drain capacitance carried the supply
* ripple into vy. With the rail's follower at 40 um and not yet cascoded,
* the cascode took the ripple figure from 47 to 21 %/V at slow_cold and from
* 26 to 12 %/V at tt (private AC runs, code 16, schematic). At slow_cold it
* keeps V_DS = 0.30 V and leaves M5 0.25 V.
xM5c   vp    vg m5d   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends hutir_mirror
