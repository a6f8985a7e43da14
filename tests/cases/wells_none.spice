* Written for tests/test_wells.py: the 4T as Magic extracts it, with its
* well capacitance in the wiring capacitors and no junction capacitor
.subckt hutir_vref vq vx vy vw d4 d3 d2 d1 d0 vss
X0 vw vw vy vy sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
C0 vw vq 1.0063e-13
C1 vss vq 1.5532e-13
.ends hutir_vref
