* HUTIR line sensitivity bench
* -----------------------------------------------------------------------------
* line.sp: I_OUT and vq against supply, 1.62 to 1.98 V
* -----------------------------------------------------------------------------

.include spice/hutir.spice

* -----------------------------------------------------------------------------
* IP, supply, code pins and next stage
* -----------------------------------------------------------------------------
* The deck ties the pins to code 16, and hutir/coded.py moves them to the code
* that the two-point trim picks at the run's corner.

vdd   vdd  0  pwl(0 {powered*vdd} {tramp} {vdd})
xdut  vdd  0  iout tc4 tc3 tc2 tc1 tc0 hutir

rtc4  tc4  vdd  10k
rtc3  tc3  0    10k
rtc2  tc2  0    10k
rtc1  tc1  0    10k
rtc0  tc0  0    10k

vmeas  iout  load  0
xload  load  load  0  0  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload  load  0     100f

.include benches/settle.inc

.control
* Supply points from the settled state
* Each supply is an operating point from the power-up's nodesets. Two dc
* sweeps outward from the settled supply left the settled state at their
* first point once the deep n-well's junctions were in the netlist (design
* note on DC sweeps with the well junctions).
set appendwrite
foreach supply 1.62 1.64 1.66 1.68 1.70 1.72 1.74 1.76 1.78 1.80 1.82 1.84 1.86 1.88 1.90 1.92 1.94 1.96 1.98
  alterparam vdd = $supply
  reset
  delete all
  save i(vmeas) v(vdd) v(xdut.vq)
  op
  write line.raw
end
unset appendwrite
.endc

.end
