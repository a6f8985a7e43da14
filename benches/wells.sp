* HUTIR deep n-well junction bench
* -----------------------------------------------------------------------------
* wells.sp: junctions of the simulated 4T against the kit's well diodes
* -----------------------------------------------------------------------------
* The simulated hutir_vref carries each junction as one capacitor, written at
* tt and 27 C. The kit's diodes sit beside it at the drawn area and perimeter
* and at the same reverse bias, each alone between two voltage sources, and
* follow the corner. The kit's diodes run here because nothing else shares
* their matrix. The project's own diodes, which the benches run with --wells
* put in place of the capacitors, sit beside the kit's in the same way.

.include build/own/hutir_vref_wells.inc
.include spice/hutir_junctions.spice

* -----------------------------------------------------------------------------
* Simulated 4T, every port at 0 V
* -----------------------------------------------------------------------------

xvref  0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  hutir_vref

* -----------------------------------------------------------------------------
* Kit junctions, anode at 0 V and cathode at the reverse bias
* -----------------------------------------------------------------------------

vkw  kw  0  dc {vw_reverse}     ac 1
vky  ky  0  dc {vy_reverse}     ac 1
vkn  kn  0  dc {dnwell_reverse} ac 1

xkitw 0 kw sky130_fd_pr__model__parasitic__diode_pw2dn area={vw_area} perim={vw_perimeter}
xkity 0 ky sky130_fd_pr__model__parasitic__diode_pw2dn area={vy_area} perim={vy_perimeter}
xkitn 0 kn sky130_fd_pr__model__parasitic__diode_ps2dn area={dnwell_area} perim={dnwell_perimeter}

* -----------------------------------------------------------------------------
* Own junctions, in the same way
* -----------------------------------------------------------------------------

vow  ow  0  dc {vw_reverse}     ac 1
voy  oy  0  dc {vy_reverse}     ac 1
von  on  0  dc {dnwell_reverse} ac 1

downw 0 ow hutir_pw2dn area={vw_area}     pj={vw_perimeter}
downy 0 oy hutir_pw2dn area={vy_area}     pj={vy_perimeter}
downn 0 on hutir_ps2dn area={dnwell_area} pj={dnwell_perimeter}

.control
* Capacitance of the diodes from the sources' current at 1 kHz
ac lin 1 1k 1k
let kit_vw = 1e15*imag(-i(vkw))/(2*pi*1e3)
let kit_vy = 1e15*imag(-i(vky))/(2*pi*1e3)
let kit_dnwell = 1e15*imag(-i(vkn))/(2*pi*1e3)
let own_vw = 1e15*imag(-i(vow))/(2*pi*1e3)
let own_vy = 1e15*imag(-i(voy))/(2*pi*1e3)
let own_dnwell = 1e15*imag(-i(von))/(2*pi*1e3)
let netlist_vw = 1e15*@c.xvref.cpw_vw[capacitance]
let netlist_vy = 1e15*@c.xvref.cpw_vy[capacitance]
let netlist_dnwell = 1e15*@c.xvref.cdnw[capacitance]
echo "junction vw: kit $&kit_vw fF netlist $&netlist_vw fF own $&own_vw fF"
echo "junction vy: kit $&kit_vy fF netlist $&netlist_vy fF own $&own_vy fF"
echo "junction dnwell: kit $&kit_dnwell fF netlist $&netlist_dnwell fF own $&own_dnwell fF"

* Leakage from the diodes' own current at the reverse bias
op
let kit_vw = -1e15*@d.xkitw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let kit_vy = -1e15*@d.xkity.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
let kit_dnwell = -1e15*@d.xkitn.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
let own_vw = -1e15*@downw[id]
let own_vy = -1e15*@downy[id]
let own_dnwell = -1e15*@downn[id]
echo "leakage vw: kit $&kit_vw fA own $&own_vw fA"
echo "leakage vy: kit $&kit_vy fA own $&own_vy fA"
echo "leakage dnwell: kit $&kit_dnwell fA own $&own_dnwell fA"
.endc
.end
