* HUTIR drawn core bench
* -----------------------------------------------------------------------------
* core_cells.sp: SCM and mirror in their own loop at the settled V_X
* -----------------------------------------------------------------------------
* signoff drops the copy of whichever block its configuration supplies
* extracted, so the same deck serves the SCM and the mirror.

.include spice/hutir.spice
.include spice/hutir_scm.spice
.include spice/hutir_mirror.spice
.include spice/hutir_vref.spice
.include spice/hutir_trim.spice
.include spice/hutir_rail.spice
.include spice/hutir_startup.spice

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
* The core_ values are overwritten with the settled operating point of the
* whole reference.

.param core_vy = 0  core_vp = 0  core_vg = 0  core_vx = 0  core_load = 0
.param step = 0
.param core_supply = {vdd}

* -----------------------------------------------------------------------------
* Whole reference, code 16, next stage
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

* -----------------------------------------------------------------------------
* Core loop alone: mirror, buffer and SCM with vy held at its settled value
* -----------------------------------------------------------------------------
* The zero-volt sources split vg and vx between the two cells, so they read
* M3's current and M4's (through M5).

vcore  core_vdd  0  {core_supply}
vyhold core_vy   0  {core_vy + step}
xcmir  core_vdd  core_vp  core_vgm  core_vy  core_vxm  core_iout  0  hutir_mirror
vm3    core_vgm  core_vg   0
vm4    core_vxm  core_vx   0
xcscm  core_vg   core_vx   0  hutir_scm
vout   core_iout core_load 0
xcload core_load core_load 0  0  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.nodeset v(core_vp)={core_vp} v(core_vg)={core_vg} v(core_vgm)={core_vg}
.nodeset v(core_vx)={core_vx} v(core_vxm)={core_vx} v(core_load)={core_load}

.include benches/settle.inc

.control
* Settled whole reference, again as the current plot, with every node saved
delete all
save all
op
* Each analysis makes a new plot, so values that later plots need are kept
* in variables
let iref = i(vmeas)
if iref gt 2.5n and iref lt 10n
else
  echo "core_cells: the whole reference settled outside 2.5 to 10 nA"
  quit 1
end
set iref = $&iref
let value = v(xdut.vy)
alterparam core_vy = $&value
let value = v(xdut.vp)
alterparam core_vp = $&value
let value = v(xdut.vg)
alterparam core_vg = $&value
let value = v(xdut.vx)
alterparam core_vx = $&value
let value = v(load)
alterparam core_load = $&value

* Core loop at the settled vy, which must carry the whole reference's current
reset
op
let iref = $iref
if abs(i(vm4) / iref - 1) lt 0.01
else
  echo "core_cells: the core loop settled away from the whole reference"
  quit 1
end
let output_ratio = i(vout) / i(vm4)
let mirror_ratio = i(vm3) / i(vm4)
set output_ratio = $&output_ratio
set mirror_ratio = $&mirror_ratio

* vy 1 mV either side for the SCM's sensitivity to V_X
alterparam step = 1m
reset
op
let i_up = i(vm4)
let vx_up = v(core_vx)
set i_up = $&i_up
set vx_up = $&vx_up
alterparam step = -1m
reset
op
let s_iref_pct_per_mv = 0.1 * ln($i_up / i(vm4)) / ($vx_up - v(core_vx))
set s_iref_pct_per_mv = $&s_iref_pct_per_mv

* Ratios at the ends of the supply range, vy still held
alterparam step = 0
alterparam core_supply = 1.62
reset
op
let output_low = i(vout) / i(vm4)
let mirror_low = i(vm3) / i(vm4)
set output_low = $&output_low
set mirror_low = $&mirror_low
alterparam core_supply = 1.98
reset
op
let output_high = i(vout) / i(vm4)
let mirror_high = i(vm3) / i(vm4)

* Figures
let iref_na = $iref * 1e9
let s_iref_pct_per_mv = $s_iref_pct_per_mv
let output_ratio = $output_ratio
let mirror_ratio = $mirror_ratio
let output_line_pct_per_v = 100 * abs(output_high - $output_low) / (0.18 * (output_high + $output_low))
let mirror_line_pct_per_v = 100 * abs(mirror_high - $mirror_low) / (0.18 * (mirror_high + $mirror_low))
let ratio_line_pct_per_v = output_line_pct_per_v
if mirror_line_pct_per_v gt output_line_pct_per_v
  let ratio_line_pct_per_v = mirror_line_pct_per_v
end
print iref_na s_iref_pct_per_mv output_ratio mirror_ratio
print output_line_pct_per_v mirror_line_pct_per_v ratio_line_pct_per_v
.endc

.end
