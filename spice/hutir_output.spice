* -----------------------------------------------------------------------------
* hutir_output.spice: 1:1 pfet output copy of M4
* -----------------------------------------------------------------------------
* Same unit as M4 and drawn beside it. L = 40 um in all keeps the output
* conductance low enough for the 0 to vdd - 0.6 V compliance.

.subckt hutir_output vdd vp iout

xM10_a iout  vp m10_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xM10_b m10_1 vp vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends hutir_output
