* -----------------------------------------------------------------------------
* hutir_vref.spice: four-transistor reference with forward body bias
* -----------------------------------------------------------------------------
* M7 and M9 sit in one isolated p-well at vw, and M8 in a second isolated
* p-well tied to its source vy, both in the deep n-well on vq. M7's source
* junction to vw is forward-biased by V_BS7 and carries part of the hot-end
* current, so its as and ps must stay equal to the drawn values.
* The sizing run (python3 -m hutir.sizing) gives S9/S6 = 5.4 and
* S9/S8 = 2.5 for V_BS7 = 0.1 V from channel currents alone. The sizes below
* were then set by whole-loop sweeps at tt, which include the junctions.
* Leaker lengths of 1 um keep the vy and vw time constants short. The deep
* n-well's diodes are not instantiated yet, because the kit's pw2dn and ps2dn
* models stall the start-up transient (see the note on well diodes).

.subckt hutir_vref vq vx vy vw vss

* M6: W*L = 120 um^2 for V_X matching, lvt to track M7 and M9
xM6 vy vx vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6

* M7: zero-VGS leaker under forward body bias, sets the offset of V_X
xM7 vq vy vy vw sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.6 ps=320.6

* M9: zero-VGS leaker, the trim adds 8 um beside it at code 16
xM9 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* M8: 2T partner of M9, W/L sets V_BS7 near 45 mV with a flat TC
xM8 vw vw vy vy sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58


.ends hutir_vref
