* -----------------------------------------------------------------------------
* hutir_trim.spice: switches of the 5-bit binary-weighted trim
* -----------------------------------------------------------------------------
* The code inverters and the drain switches of the trim. The 31 units sit in
* hutir_vref, in the vw p-well beside M9, and bit k's units share the drain
* dk. Every unit keeps gate, source and body on vw, so a code change moves no
* unit's gate charge onto vw. Each bit switches its units' drain to vq through
* a long-L pfet, whose n-well sits on vq with the deep n-well. The inverter
* outputs n4 to n0 also drive the drain clamps in hutir_vref.

.subckt hutir_trim vq d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 tc4 tc3 tc2 tc1 tc0 vss

* Code inverters on vq, not vdd. An off switch's gate then sits at its own
* source, because a gate at vdd carried the supply ripple into vq through
* its accumulated oxide (design note on the supply ripple path).
xI4p n4 tc4 vq  vq  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xI4n n4 tc4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xI3p n3 tc3 vq  vq  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xI3n n3 tc3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xI2p n2 tc2 vq  vq  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xI2n n2 tc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xI1p n1 tc1 vq  vq  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xI1n n1 tc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xI0p n0 tc0 vq  vq  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xI0n n0 tc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Drain switches, on for a high code bit
xS4 d4 n4 vq vq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xS3 d3 n3 vq vq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xS2 d2 n2 vq vq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xS1 d1 n1 vq vq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xS0 d0 n0 vq vq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends hutir_trim
