* -----------------------------------------------------------------------------
* settle.inc: settled power-up, operating point and confirming transient
* -----------------------------------------------------------------------------
* Include it after the bench's circuit and ahead of the bench's own .control
* section, which ngspice runs after this one. The bench must name the IP
* xdut, its output probe vmeas and the load node load.

* -----------------------------------------------------------------------------
* Supply state and nodesets
* -----------------------------------------------------------------------------
* powered = 0 ramps the supply from 0 V, 1 holds it at vdd from t = 0. The ns_
* values are overwritten with the power-up's end before the operating point.

.param powered = 0
.param tramp   = 10u
.param ns_vp = 0  ns_vg = 0  ns_vx = 0  ns_vy = 0  ns_vw = 0
.param ns_vq = 0  ns_vb = 0  ns_seed = 0  ns_load = 0

.nodeset v(xdut.vp)={ns_vp} v(xdut.vg)={ns_vg} v(xdut.vx)={ns_vx} v(xdut.vy)={ns_vy}
.nodeset v(xdut.vw)={ns_vw} v(xdut.vq)={ns_vq} v(xdut.vb)={ns_vb}
.nodeset v(xdut.xstart.seed)={ns_seed} v(load)={ns_load}

.options savecurrents

* Gear integration, because trapezoidal steps rang on i(vmeas) by 0.5 %
* point to point in the power-up's tail (noise bench, tt 27 C), which failed
* the drift check
.options method=gear

.control
set filetype = binary
option reltol = 1e-4
delete all
save i(vmeas) v(xdut.vp) v(xdut.vg) v(xdut.vx) v(xdut.vy) v(xdut.vw) v(xdut.vq)
+ v(xdut.vb) v(xdut.xstart.seed) v(load)

* Power-up from every node at 0 V
* The trace of a uic run begins at 0.1 us, not at the ramp's start at t = 0.
* The checks take the else branch when the time vector is missing too.
* Steps are held to 10 us, because at 20 us the level where a transient
* comes to rest at slow_cold 0 C moved by 0.4 % with the step, the solver
* and the integration method, where 1 and 10 us agreed within 0.001 %
* (design note on the settled state at slow_cold).
tran 20u 400m 0 10u uic
if time[length(time) - 1] ge 399.99m
else
  echo "power-up stopped before 400 ms"
  quit 1
end
write powerup.raw i(vmeas) v(xdut.xstart.seed)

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
tran 20u 5m 0 10u
if time[length(time) - 1] ge 4.99m
else
  echo "confirming transient stopped before 5 ms"
  quit 1
end
write confirm.raw
.endc
