* Written for tests/test_model.py: lines in the form of Magic's extraction of
* hutir_vref, renumbered, with M6 in two strips and drain and source swapped
.subckt hutir_vref vq vx vy vw d4 d3 d2 d1 d0 vss
X0 vw vw vy vy sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
X1 vss vx vy vss sky130_fd_pr__nfet_01v8_lvt ad=3.0305 pd=21.48 as=3.0305 ps=21.48 w=10.45 l=1.4
X2 vy vy vq vw sky130_fd_pr__nfet_01v8_lvt ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=0.7
X3 d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X4 vw vw vq vw sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X5 vy vx vss vss sky130_fd_pr__nfet_01v8_lvt ad=3.0305 pd=21.48 as=3.0305 ps=21.48 w=10.45 l=1.4
C0 vw vq 1e-15
.ends
