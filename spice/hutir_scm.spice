* -----------------------------------------------------------------------------
* hutir_scm.spice: self-cascode V-to-I converter
* -----------------------------------------------------------------------------
* The ACM sizing run (python3 -m hutir.sizing, tt) puts the optimum near
* i_f2 = 78 and alpha = 1.5, with S_IREF of 3.0 %/mV on transistors. The
* stacks were then scaled in whole-loop power-up transients at tt to 5 nA at
* code 16. Units are W = 1.2 um, L = 20 um in series, since the kit's bins
* stop at L = 20 um.

.subckt hutir_scm vg vx vss

* M2, top: 11 units, S2 = 1.2/220, carries 3 I_REF
xM2_0  vg    vg m2_1  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM2_1  m2_1  vg m2_2  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM2_2  m2_2  vg m2_3  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM2_3  m2_3  vg m2_4  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM2_4  m2_4  vg m2_5  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM2_5  m2_5  vg m2_6  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM2_6  m2_6  vg m2_7  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM2_7  m2_7  vg m2_8  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM2_8  m2_8  vg m2_9  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM2_9  m2_9  vg m2_10 vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM2_10 m2_10 vg vx    vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98

* M1, bottom: 8 units, S1/S2 = 1.375 for alpha near 2, carries 4 I_REF
xM1_0  vx    vg m1_1  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM1_1  m1_1  vg m1_2  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM1_2  m1_2  vg m1_3  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM1_3  m1_3  vg m1_4  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM1_4  m1_4  vg m1_5  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM1_5  m1_5  vg m1_6  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM1_6  m1_6  vg m1_7  vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xM1_7  m1_7  vg vss   vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Dummies at the row ends, under the shared gate, drain and source on vss
xMD_0  vss   vg vss   vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98
xMD_1  vss   vg vss   vss sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends hutir_scm
