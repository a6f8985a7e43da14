* Written for tests/test_wells.py: signoff's netlist of a command bench in
* short, the flat top level and the 4T each with the own junction capacitors
.subckt hutir vdd vss iout tc4 tc3 tc2 tc1 tc0
X0 vw vw vy vy sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
Cw0 d0 vw 4.25725e-15
Cpw_vw vw vq 3.2804e-13
Cpw_vy vy vq 6.99494e-14
Cdnw vss vq 1.62013e-13
.ends hutir

.subckt hutir_vref vq vx vy vw d4 d3 d2 d1 d0 vss
X0 vw vw vy vy sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
C0 vw vq 1.2e-15
Cpw_vw vw vq 3.2804e-13
Cpw_vy vy vq 6.99494e-14
Cdnw vss vq 1.62013e-13
.ends hutir_vref

.subckt hutir_scm vg vx vss
X0 vg vg vx vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
C0 vg vss 2e-15
.ends hutir_scm
