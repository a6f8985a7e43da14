* -----------------------------------------------------------------------------
* hutir_startup.spice: leakage-seeded start-up injectors
* -----------------------------------------------------------------------------
* Two injectors, each held on by a leaking seed and released by its own
* sense device. The 4T injector lifts vw, so vy follows through M8 and vq
* through the rail, until vy is up. The SCM injector pulls vp, so M3
* charges the SCM gate vg, until vg is up. Releasing the vp pull on vg, not
* on vy, avoids a state in which the pull holds vx high and M6 holds vy low.

.subckt hutir_startup vdd vp vw vy vg vss

* 4T seed, 8 pA of leakage at tt 27 C, held up by its MIM during the ramp
xMS seed vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xCS vdd seed sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* 4T sense on vy, long L for a threshold near 0.4 V and a small gate load
xMN seed vy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 4T injector, a follower into vw, two L = 20 um devices in series. The rail
* follows vw, so it needs no injector of its own: an earlier follower into
* the rail's bias lifted vq above its final value and vw with it, and
* dropping it took the start-up at ss, 0 C, 1.98 V from 4.3 to 2.6 ms
* (private power-ups, schematic).
xMW1 vdd seed mw1 vss sky130_fd_pr__nfet_01v8 w=0.5  l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xMW  mw1 seed vw  vss sky130_fd_pr__nfet_01v8 w=0.5  l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SCM seed
xMSG kick vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xCK vdd kick sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* SCM sense on vg, two in series so that the 0.3 V that M3's leakage puts
* on vg in the zero-current state stays below their threshold
xMG1 kick vg sg  vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xMG2 sg   vg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SCM injector, pull on vp
* Four L = 20 um devices in series keep the pull to tens of nA, so the mirror
* does not drive vx high enough for M6 to pull vy and vw back down, and the
* rail's copy does not lift vq far above its final value.
xMP  vp  kick mp1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xMP1 mp1 kick mp2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xMP2 mp2 kick mp3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xMP3 mp3 kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends hutir_startup
