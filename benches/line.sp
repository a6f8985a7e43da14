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

* Supply of the settled state, where both sweeps start
.csparam sweep_start = {vdd}

.include benches/settle.inc

.control
* Supply sweeps from the settled state
* Both sweeps start at the settled supply and run outward, so that they stay
* on the settled branch. A single sweep from 1.62 V, with nodesets taken at
* 1.98 V, landed on a high-current state at fast_hot and 27 C.
delete all
save i(vmeas) v(xdut.vq)
dc vdd $&sweep_start 1.62 -0.02
write line_down.raw
dc vdd $&sweep_start 1.98 0.02
write line_up.raw
.endc

.end
