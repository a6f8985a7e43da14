* HUTIR code step bench
* -----------------------------------------------------------------------------
* code_lsb.sp: settled I_OUT at codes 16 and 15
* -----------------------------------------------------------------------------

.include spice/hutir.spice
.include spice/hutir_scm.spice
.include spice/hutir_mirror.spice
.include spice/hutir_vref.spice
.include spice/hutir_trim.spice
.include spice/hutir_rail.spice
.include spice/hutir_startup.spice

* -----------------------------------------------------------------------------
* IP, supply, code drivers and next stage
* -----------------------------------------------------------------------------
* upper drives tc4 and lower the other pins, each through 10 kOhm, so that
* code 16 (upper high) becomes 15 (lower high) by two parameters.

.param upper = 1  lower = 0

vdd    vdd    0  pwl(0 {powered*vdd} {tramp} {vdd})
xdut   vdd    0  iout tc4 tc3 tc2 tc1 tc0 hutir

vupper upper  0  pwl(0 {powered*vdd*upper} {tramp} {vdd*upper})
vlower lower  0  pwl(0 {powered*vdd*lower} {tramp} {vdd*lower})
rtc4   tc4    upper  10k
rtc3   tc3    lower  10k
rtc2   tc2    lower  10k
rtc1   tc1    lower  10k
rtc0   tc0    lower  10k

vmeas  iout   load  0
xload  load   load  0  0  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
cload  load   0     100f

.include benches/settle.inc

.control
* Codes 16 and 15 as operating points from the power-up's nodesets, the way
* the trim search steps its codes. The reset brings back the device currents
* that the injector check reads.
delete all
reset
save all
set appendwrite
op
write codes.raw
alterparam upper = 0
alterparam lower = 1
reset
op
write codes.raw
unset appendwrite
.endc

.end
