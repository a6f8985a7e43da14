* -----------------------------------------------------------------------------
* hutir_rail.spice: rail vq for the leakers and deep n-well, led by vw
* -----------------------------------------------------------------------------
* vq follows vw at an offset, so the leakers' drain junctions, M7's drain and
* the deep n-well, which tie vw and vy to vq, are not recharged while the 4T
* settles. A pfet follower lifts vw to vb on a copy of I_REF, and an nfet
* follower from vdd drops vb to vq, sourcing the leakers' current on top of
* a sink that copies I_REF again. The two V_GS nearly cancel and leave vq - vw
* at 0.20 to 0.24 V, falling 0.44 to 0.64 mV/K (operating bench, code 16,
* design note on the rail led by vw).

.subckt hutir_rail vdd vp vb vq vw vss

* Copy of M4, biases the pfet follower
xMR_a vb   vp mr_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xMR_b mr_1 vp vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet follower from vw, in its own n-well on vb. Its gate is the only load
* that the rail puts on vw. Its W/L of 16, against the nfet follower's 80,
* sets the offset and its slope, and keeps vb below 1.42 V at 1.62 V. At
* W = 2 um the vy loop kept 40 deg at slow_cold with the deep n-well's
* junctions in, and I_OUT overshot for longer at start-up (design note on
* the rail loop's gain).
xMLS kd vw vb vb sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The follower's current, mirrored 1:1 into the sink on vq. A change of
* I_REF then moves both V_GS the same way.
xMKD kd kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xMK  vq kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nfet follower into vq, its width sets the trimmed codes. It and its
* cascode are drawn as 8 fingers of 20 um over one diffusion each, so the
* junctions below are those of the shared drain and source strips.
xMF mfd vb vq vss sky130_fd_pr__nfet_01v8 w=160 l=2 ad=22.4 as=28.4 pd=162.24 ps=202.84

* Cascode of the follower's drain, gate also on vb. An lvt device leaves MF
* 0.12 V of V_DS. Without it the supply reached vq through MF's drain, vw
* followed through the deep n-well's junction, and the ripple figure at
* slow_cold rose from 14 to 56 %/V with the well diodes in a private copy
* (design note on the rail led by vw).
xMC vdd vb mfd vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=28.4 as=22.4 pd=202.84 ps=162.24

* Decoupling of vq, 2.9 pF, the vq loop's dominant pole
xCQ_a vq vss sky130_fd_pr__cap_mim_m3_1 w=26 l=28
xCQ_b vq vss sky130_fd_pr__cap_mim_m3_1 w=26 l=28

.ends hutir_rail
