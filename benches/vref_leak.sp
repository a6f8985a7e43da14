* vref_leak: 4T reference and trim currents in the vw p-well
* -----------------------------------------------------------------------------
* vref_leak.sp: 4T reference and trim currents in the vw p-well
* -----------------------------------------------------------------------------
* Block bench of hutir_vref and hutir_trim on a fixed vq. The ideal amplifier
* eamp stands in for M5 and the SCM here only, and holds vy at its settled
* level while V_X is read from its output. It reads devices by their
* schematic names, so it runs with --schematic (M7's ratio on one of its
* two fingers).

.include spice/hutir.spice

vsup  vdd 0 {vdd}
vrail vq  0 0.9
vyset vyref 0 0.47
eamp  vx 0 vy vyref 1000

* Code 16 through 10 kOhm
vbit4 b4 0 {vdd}
vbit3 b3 0 0
vbit2 b2 0 0
vbit1 b1 0 0
vbit0 b0 0 0
rbit4 b4 tc4 10k
rbit3 b3 tc3 10k
rbit2 b2 tc2 10k
rbit1 b1 tc1 10k
rbit0 b0 tc0 10k

xvref vq vx vy vw d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 0 hutir_vref
xtrim vq d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 tc4 tc3 tc2 tc1 tc0 0 hutir_trim

* -----------------------------------------------------------------------------
* Deep n-well junctions, DC check
* -----------------------------------------------------------------------------
* The kit's well diodes stall every transient of the reference (the well
* diode note), so they sit here alone, between ideal copies of vw and vy and
* the fixed vq, and only their leakage is read, at the drawn areas and
* perimeters that make layout measures.

ecopyw vwcopy 0 vw 0 1
ecopyy vycopy 0 vy 0 1
.include build/own/hutir_vref_wells.inc
xwellw vwcopy vq sky130_fd_pr__model__parasitic__diode_pw2dn area={vw_area} perim={vw_perimeter}
xwelly vycopy vq sky130_fd_pr__model__parasitic__diode_pw2dn area={vy_area} perim={vy_perimeter}
xwelln 0      vq sky130_fd_pr__model__parasitic__diode_ps2dn area={dnwell_area} perim={dnwell_perimeter}

.nodeset v(vw)=0.64 v(vx)=0.06

.control
save v(vdd) v(vx) v(vy) v(vw)
+ @m.xvref.xm9_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xvref.xm9_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ @m.xvref.xm7_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xvref.xm7_0.msky130_fd_pr__nfet_01v8_lvt[ibs]
+ @m.xvref.xu4_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xvref.xu4_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ @m.xvref.xu3_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xvref.xu3_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
+ @d.xwellw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xwelly.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
+ @d.xwelln.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]

* Currents at 27 and 70 C
* M9 is 40 units and code 16 turns on 16 trim units, all of them the same
* device, so the current that charges vw is 40 M9 units and 16 on units.
foreach celsius 27 70
  set temp = $celsius
  op
  let vbs7_mv   = 1000*(v(vw) - v(vy))
  let i9_pa     = 1e12*@m.xvref.xm9_0.msky130_fd_pr__nfet_01v8_lvt[id]
  let ib9_pa    = 1e12*@m.xvref.xm9_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
  let ion_pa    = 1e12*@m.xvref.xu4_0.msky130_fd_pr__nfet_01v8_lvt[id]
  let ibon_pa   = 1e12*@m.xvref.xu4_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
  let ioff_pa   = 1e12*@m.xvref.xu3_0.msky130_fd_pr__nfet_01v8_lvt[id]
  let iboff_pa  = 1e12*@m.xvref.xu3_0.msky130_fd_pr__nfet_01v8_lvt[ibd]
  let j7_share  = @m.xvref.xm7_0.msky130_fd_pr__nfet_01v8_lvt[ibs]/@m.xvref.xm7_0.msky130_fd_pr__nfet_01v8_lvt[id]
  let charge_pa = 40*i9_pa + 16*ion_pa
  let wellw_pa  = -1e12*@d.xwellw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
  let welly_pa  = -1e12*@d.xwelly.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
  let welln_pa  = -1e12*@d.xwelln.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
  let well_share = wellw_pa/charge_pa
  let vx_mv     = 1000*v(vx)
  echo "vbs7_mv_$celsius = $&vbs7_mv"
  echo "vx_mv_$celsius = $&vx_mv"
  echo "m9_unit_id_pa_$celsius = $&i9_pa"
  echo "m9_unit_ibd_pa_$celsius = $&ib9_pa"
  echo "unit_on_id_pa_$celsius = $&ion_pa"
  echo "unit_on_ibd_pa_$celsius = $&ibon_pa"
  echo "unit_off_id_pa_$celsius = $&ioff_pa"
  echo "unit_off_ibd_pa_$celsius = $&iboff_pa"
  echo "m7_junction_share_$celsius = $&j7_share"
  echo "vw_charge_pa_$celsius = $&charge_pa"
  echo "well_vw_pa_$celsius = $&wellw_pa"
  echo "well_vy_pa_$celsius = $&welly_pa"
  echo "well_dnw_pa_$celsius = $&welln_pa"
  echo "well_vw_share_$celsius = $&well_share"
end

* Code sweep at 70 C, counted by the post script
set temp = 70
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level4 = v(vdd)*(floor($code/16))
  let level3 = v(vdd)*(floor($code/8) - 2*floor($code/16))
  let level2 = v(vdd)*(floor($code/4) - 2*floor($code/8))
  let level1 = v(vdd)*(floor($code/2) - 2*floor($code/4))
  let level0 = v(vdd)*($code - 2*floor($code/2))
  alter vbit4 dc = $&level4
  alter vbit3 dc = $&level3
  alter vbit2 dc = $&level2
  alter vbit1 dc = $&level1
  alter vbit0 dc = $&level0
  op
  let vx_mv = 1000*v(vx)
  echo "code $code: V_X $&vx_mv mV"
end
.endc
.end
