* Written for tests/test_wells.py: the 4T with its deep n-well junction to
* the substrate left out
.subckt hutir_vref vq vx vy vw d4 d3 d2 d1 d0 vss
X0 vw vw vy vy sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
Cpw_vw vw vq 3.2804e-13
Cpw_vy vy vq 6.99494e-14
.ends hutir_vref
