* -----------------------------------------------------------------------------
* hutir.spice: HUTIR current reference, top level
* -----------------------------------------------------------------------------

.subckt hutir vdd vss iout tc4 tc3 tc2 tc1 tc0

xrail  vdd vp vb vq vss                     hutir_rail
xvref  vq vx vy vw vss                      hutir_vref
xtrim  vdd vq vw tc4 tc3 tc2 tc1 tc0 vss    hutir_trim
xscm   vg vx vss                            hutir_scm
xmir   vdd vp vg vy vx vss                  hutir_mirror
xout   vdd vp iout                          hutir_output
xstart vdd vp vb vw vy vg vss               hutir_startup

* Wire loads, estimated until the layout is extracted
cwp vp  vss 20f
cwg vg  vss 20f
cwq vq  vss 20f
cwx vx  vss 10f
cwo iout vss 10f

.ends hutir
