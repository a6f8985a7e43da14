* HUTIR operating bench
* -----------------------------------------------------------------------------
* operating.sp: settled operating point and supply power
* -----------------------------------------------------------------------------

.include spice/hutir.spice

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
* powered = 0 ramps the supply from 0 V, 1 holds it at vdd from t = 0. The ns_
* values are overwritten with the power-up's end before the operating point.

.param powered = 0
.param tramp   = 10u
.param ns_vp = 0  ns_vg = 0  ns_vx = 0  ns_vy = 0  ns_vw = 0
.param ns_vq = 0  ns_vb = 0  ns_seed = 0  ns_load = 0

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

.nodeset v(xdut.vp)={ns_vp} v(xdut.vg)={ns_vg} v(xdut.vx)={ns_vx} v(xdut.vy)={ns_vy}
.nodeset v(xdut.vw)={ns_vw} v(xdut.vq)={ns_vq} v(xdut.vb)={ns_vb}
.nodeset v(xdut.xstart.seed)={ns_seed} v(load)={ns_load}

* Device currents for the injector check in the operating point
.options savecurrents

* Gear integration, because trapezoidal steps rang on i(vmeas) by 0.5 %
* point to point in the power-up's tail (noise bench, tt 27 C), which failed
* the drift check
.options method=gear

.control
set filetype = binary
option reltol = 1e-3
delete all
save i(vmeas) v(xdut.vp) v(xdut.vg) v(xdut.vx) v(xdut.vy) v(xdut.vw) v(xdut.vq)
+ v(xdut.vb) v(xdut.xstart.seed) v(load)

* Power-up
* The step is capped at 10 us, because longer steps end the run with
* "timestep too small" at the corner of the supply ramp.
* The checks take the else branch when the time vector is missing too.
tran 1u 400m 0 10u
if time[length(time) - 1] ge 399.99m
else
  echo "operating: power-up stopped before 400 ms"
  quit 1
end
write powerup.raw i(vmeas)

* Nodesets from the end of the power-up
let last     = length(time) - 1
let vp_end   = v(xdut.vp)[last]
let vg_end   = v(xdut.vg)[last]
let vx_end   = v(xdut.vx)[last]
let vy_end   = v(xdut.vy)[last]
let vw_end   = v(xdut.vw)[last]
let vq_end   = v(xdut.vq)[last]
let vb_end   = v(xdut.vb)[last]
let seed_end = v(xdut.xstart.seed)[last]
let load_end = v(load)[last]
alterparam ns_vp   = $&vp_end
alterparam ns_vg   = $&vg_end
alterparam ns_vx   = $&vx_end
alterparam ns_vy   = $&vy_end
alterparam ns_vw   = $&vw_end
alterparam ns_vq   = $&vq_end
alterparam ns_vb   = $&vb_end
alterparam ns_seed = $&seed_end
alterparam ns_load = $&load_end
alterparam powered = 1
reset

* Operating point, then a transient started from it
save all
op
write settled.raw
delete all
save i(vmeas)
tran 1u 5m 0 10u
if time[length(time) - 1] ge 4.99m
else
  echo "operating: confirming transient stopped before 5 ms"
  quit 1
end
write confirm.raw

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
.endc

.end
