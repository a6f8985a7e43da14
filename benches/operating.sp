* HUTIR operating bench
* -----------------------------------------------------------------------------
* operating.sp: settled operating point, supply power and rail offset
* -----------------------------------------------------------------------------

.include spice/hutir.spice

* -----------------------------------------------------------------------------
* IP, supply, code 16 and next stage
* -----------------------------------------------------------------------------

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

* Zero-valued probes for the driving-point impedance of vy and vw
ivy  0  xdut.vy  dc 0 ac 0
ivw  0  xdut.vw  dc 0 ac 0

.include benches/settle.inc

.control
* Driving-point impedance of vy and vw
delete all
save v(xdut.vy) v(xdut.vw)
alter ivy ac = 1
ac dec 10 0.1 10meg
write impedance_vy.raw v(xdut.vy)
alter ivy ac = 0
alter ivw ac = 1
ac dec 10 0.1 10meg
write impedance_vw.raw v(xdut.vw)
alter ivw ac = 0

* Rail offset vq - vw at 0, 27 and 70 C
* Each point is an operating point from the power-up's nodesets. A dc temp
* sweep started from them left the settled state once the deep n-well's
* junctions were in the netlist. The reset brings back the device currents
* that the injector check reads.
delete all
reset
save all
set appendwrite
foreach celsius 0 27 70
  option temp = $celsius
  op
  write temperatures.raw
end
unset appendwrite
.endc

.end
