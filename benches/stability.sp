* HUTIR loop stability bench
* -----------------------------------------------------------------------------
* stability.sp: Tian loop gain of the reference's loops
* -----------------------------------------------------------------------------

.include spice/hutir.spice

* -----------------------------------------------------------------------------
* Top level with probes
* -----------------------------------------------------------------------------
* Tian's probes must split nets inside the IP, so the deck carries this copy of
* the hutir subcircuit. It must match spice/hutir.spice line for line apart
* from the _r nets and the probes, which tests/test_stability.py checks.
* Each split net keeps its driver on the plain name and the next block of the
* loop on the _r name. vg carries the mirror's own loop, which cannot be cut
* at vp because M4, M3 and M5 share the mirror cell. The deep n-well's
* junctions are in hutir_vref on vq_r beside the leakers' drains, so the
* rail's whole return path into vw crosses the vq probe.

.subckt hutir_probe vdd vss iout tc4 tc3 tc2 tc1 tc0

xrail  vdd vp_r vb vq vw vss                hutir_rail
xvref  vq_r vx vy vw d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vss hutir_vref
xtrim  vq_r d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 tc4 tc3 tc2 tc1 tc0 vss hutir_trim
xscm   vg_r vx vss                          hutir_scm
xmir   vdd vp vg vy_r vx iout vss           hutir_mirror
xstart vdd vp vw vy vg vss                  hutir_startup

* Probes, each a series source and a current into the driver's side
vpy  vy_r  vy  dc 0 ac 0
ipy  vss   vy  dc 0 ac 0
vpp  vp_r  vp  dc 0 ac 0
ipp  vss   vp  dc 0 ac 0
vpq  vq_r  vq  dc 0 ac 0
ipq  vss   vq  dc 0 ac 0
vpg  vg_r  vg  dc 0 ac 0
ipg  vss   vg  dc 0 ac 0

.ends hutir_probe

* -----------------------------------------------------------------------------
* IP, supply, code pins and next stage
* -----------------------------------------------------------------------------
* The deck ties the pins to code 16, and hutir/coded.py moves them to the code
* that the two-point trim picks at the run's corner.

vdd   vdd  0  pwl(0 {powered*vdd} {tramp} {vdd})
xdut  vdd  0  iout tc4 tc3 tc2 tc1 tc0 hutir_probe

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
* Loop gains, one voltage and one current injection per split net
delete all
save v(xdut.vy) v(xdut.vy_r) i(v.xdut.vpy) v(xdut.vp) v(xdut.vp_r) i(v.xdut.vpp)
+ v(xdut.vq) v(xdut.vq_r) i(v.xdut.vpq) v(xdut.vg) v(xdut.vg_r) i(v.xdut.vpg)

alter @v.xdut.vpy[acmag] = 1
ac dec 20 1m 1g
write loop_vy_v.raw v(xdut.vy) v(xdut.vy_r)
alter @v.xdut.vpy[acmag] = 0
alter @i.xdut.ipy[acmag] = 1
ac dec 20 1m 1g
write loop_vy_i.raw i(v.xdut.vpy)
alter @i.xdut.ipy[acmag] = 0

alter @v.xdut.vpp[acmag] = 1
ac dec 20 1m 1g
write loop_vp_v.raw v(xdut.vp) v(xdut.vp_r)
alter @v.xdut.vpp[acmag] = 0
alter @i.xdut.ipp[acmag] = 1
ac dec 20 1m 1g
write loop_vp_i.raw i(v.xdut.vpp)
alter @i.xdut.ipp[acmag] = 0

alter @v.xdut.vpq[acmag] = 1
ac dec 20 1m 1g
write loop_vq_v.raw v(xdut.vq) v(xdut.vq_r)
alter @v.xdut.vpq[acmag] = 0
alter @i.xdut.ipq[acmag] = 1
ac dec 20 1m 1g
write loop_vq_i.raw i(v.xdut.vpq)
alter @i.xdut.ipq[acmag] = 0

alter @v.xdut.vpg[acmag] = 1
ac dec 20 1m 1g
write loop_vg_v.raw v(xdut.vg) v(xdut.vg_r)
alter @v.xdut.vpg[acmag] = 0
alter @i.xdut.ipg[acmag] = 1
ac dec 20 1m 1g
write loop_vg_i.raw i(v.xdut.vpg)
alter @i.xdut.ipg[acmag] = 0

* Operating point again, from the same nodesets as the AC runs
delete all
save i(vmeas)
op
write after_ac.raw
.endc

.end
