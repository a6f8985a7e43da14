* -----------------------------------------------------------------------------
* hutir.spice: HUTIR current reference, top level
* -----------------------------------------------------------------------------

.subckt hutir vdd vss iout tc4 tc3 tc2 tc1 tc0

xrail  vdd vp vb vq vw vss                  hutir_rail
xvref  vq vx vy vw d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vss hutir_vref
xtrim  vq d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 tc4 tc3 tc2 tc1 tc0 vss hutir_trim
xscm   vg vx vss                            hutir_scm
xmir   vdd vp vg vy vx iout vss             hutir_mirror
xstart vdd vp vw vy vg vss                  hutir_startup

.ends hutir
