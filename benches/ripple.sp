* HUTIR supply ripple bench
* -----------------------------------------------------------------------------
* ripple.sp: I_OUT response to supply ripple
* -----------------------------------------------------------------------------

.include spice/hutir.spice

* -----------------------------------------------------------------------------
* IP, supply, code pins and next stage
* -----------------------------------------------------------------------------
* The deck ties the pins to code 16, and hutir/coded.py moves them to the code
* that the two-point trim picks at the run's corner.

vdd   vdd  0  pwl(0 {powered*vdd} {tramp} {vdd}) ac 1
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
* Ripple from the settled state, on I_OUT and on the top-level nets
delete all
save i(vmeas) v(vdd) v(xdut.vp) v(xdut.vg) v(xdut.vx) v(xdut.vy) v(xdut.vw) v(xdut.vq)
+ v(xdut.vb)
ac dec 20 1 100k
write ripple.raw
.endc

.end
