* HUTIR trim step bench
* -----------------------------------------------------------------------------
* trim_step.sp: code 16 to 15 and back while running
* -----------------------------------------------------------------------------

.include spice/hutir.spice

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
* The code steps sit at 1 and 2 s, past every window, until the step run.

.param tdown   = 1
.param tup     = 2
.param tedge   = 1n

* -----------------------------------------------------------------------------
* IP, supply, code drivers and next stage
* -----------------------------------------------------------------------------

vdd   vdd  0  pwl(0 {powered*vdd} {tramp} {vdd})
xdut  vdd  0  iout tc4 tc3 tc2 tc1 tc0 hutir

* Code 16, then 15 from tdown and 16 again from tup
vhigh  high  0  pwl(0 {powered*vdd} {tramp} {vdd} {tdown} {vdd} {tdown+tedge} 0 {tup} 0 {tup+tedge} {vdd})
vlow   low   0  pwl(0 0 {tdown} 0 {tdown+tedge} {vdd} {tup} {vdd} {tup+tedge} 0)

rtc4  tc4  high  10k
rtc3  tc3  low   10k
rtc2  tc2  low   10k
rtc1  tc1  low   10k
rtc0  tc0  low   10k

vmeas  iout  load  0
xload  load  load  0  0  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload  load  0     100f

.include benches/settle.inc

.control
* Code step while running, from the settled operating point. Each code
* holds for 60 ms, because vw took more than 20 ms to return after the step
* back at slow_cold 0 C.
alterparam tdown = 1e-3
alterparam tup   = 61e-3
reset
delete all
save i(vmeas) v(tc4)
tran 1u 121m 0 10u
if time[length(time) - 1] ge 120.99m
else
  echo "trim_step: step run stopped before 121 ms"
  quit 1
end
write step.raw
.endc

.end
