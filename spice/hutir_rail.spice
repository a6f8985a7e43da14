* -----------------------------------------------------------------------------
* hutir_rail.spice: quiet rail vq for the leakers and deep n-well
* -----------------------------------------------------------------------------
* A copy of I_REF biases a diode stack, and an nfet follower from vdd drives
* vq from that stack, so vq tracks the stack rather than vdd. The follower
* sources whatever the leakers draw, from pA at ss 0 C to tens of nA at
* ff 70 C.

.subckt hutir_rail vdd vp vb vq vss

* Copy of M4 into the stack
xMR_a vb   vp mr_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xMR_b mr_1 vp vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Diode stack, long L puts vb near 1.2 V at 5 nA
xMD1 vb  vb  ds1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xMD2 ds1 ds1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Follower, wide for a small V_GS, so vq sits near 0.9 V from 0 to 70 C
xMF vdd vb vq vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Decoupling of vq, 2.9 pF, which takes the ripple figure at tt from 108
* to 25 %/V (ripple bench, schematic)
xCQ_a vq vss sky130_fd_pr__cap_mim_m3_1 w=26 l=28
xCQ_b vq vss sky130_fd_pr__cap_mim_m3_1 w=26 l=28

.ends hutir_rail
