* HUTIR deep n-well junction bench
* -----------------------------------------------------------------------------
* wells.sp: own junction models against the kit's well diodes
* -----------------------------------------------------------------------------
* Each diode sits alone between two voltage sources, the kit's beside the
* project's at the vw p-well's simulated area. The kit's diodes run here
* because nothing else shares their matrix.

.include spice/hutir.spice

.param bias = 0

* -----------------------------------------------------------------------------
* Junctions, anode at 0 V and cathode at the reverse bias
* -----------------------------------------------------------------------------

vkw  kw  0  dc {bias} ac 1
vow  ow  0  dc {bias} ac 1
vkn  kn  0  dc {bias} ac 1
von  on  0  dc {bias} ac 1

xkitw 0 kw sky130_fd_pr__model__parasitic__diode_pw2dn area=658.5 perim=127.5
downw 0 ow hutir_pw2dn area=658.5 pj=127.5
xkitn 0 kn sky130_fd_pr__model__parasitic__diode_ps2dn area=1192.5 perim=178.5
downn 0 on hutir_ps2dn area=1192.5 pj=178.5

.control
* Capacitance from the sources' current at 1 kHz
foreach reverse 0 0.2 0.5
  alterparam bias = $reverse
  reset
  ac lin 1 1k 1k
  let kit_pw_ff = 1e15*imag(-i(vkw))/(2*pi*1e3)
  let own_pw_ff = 1e15*imag(-i(vow))/(2*pi*1e3)
  let kit_ps_ff = 1e15*imag(-i(vkn))/(2*pi*1e3)
  let own_ps_ff = 1e15*imag(-i(von))/(2*pi*1e3)
  echo "capacitance at $reverse V: pw2dn kit $&kit_pw_ff fF own $&own_pw_ff fF, ps2dn kit $&kit_ps_ff fF own $&own_ps_ff fF"
end

* Leakage from the devices' own current at 0.2 V reverse
alterparam bias = 0.2
reset
save @d.xkitw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id] @downw[id]
+ @d.xkitn.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] @downn[id]
foreach celsius 27 70
  set temp = $celsius
  op
  let kit_pw_fa = -1e15*@d.xkitw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
  let own_pw_fa = -1e15*@downw[id]
  let kit_ps_fa = -1e15*@d.xkitn.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
  let own_ps_fa = -1e15*@downn[id]
  echo "leakage at $celsius C: pw2dn kit $&kit_pw_fa fA own $&own_pw_fa fA, ps2dn kit $&kit_ps_fa fA own $&own_ps_fa fA"
end
.endc
.end
