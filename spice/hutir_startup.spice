* -----------------------------------------------------------------------------
* hutir_startup.spice: leakage-seeded start-up injector
* -----------------------------------------------------------------------------
* In the zero-current state the rail has no bias, vq sits low and the 4T
* reference is dead. The seed leaker then holds seed high, and the
* injectors lift the rail's bias node vb and the 4T node vw, so vq comes up
* and vy follows vw through M8, which turns on M5 and the loop. The leakers
* alone would take tens of ms to charge vy and vw. Once vy is up, the sense
* device pulls seed to vss and the injectors are left at a negative V_GS.

.subckt hutir_startup vdd vp vb vw vy vss

* Seed leaker, 8 pA at tt 27 C
xMS seed vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Holds seed up against coupling while vdd ramps
xCS vdd seed sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Sense on vy, long L for a threshold near 0.4 V and a small gate load
xMN seed vy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Injectors, followers into the rail bias and into vw, which lifts vy
* through M8 with V_BS7 of the right sign
xMI vdd seed vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xMW vdd seed vw vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Pull on vp, so M3 lifts the SCM gate and M1 holds vx down
xMP vp seed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends hutir_startup
