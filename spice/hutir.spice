* -----------------------------------------------------------------------------
* hutir.spice: HUTIR current reference, top level
* -----------------------------------------------------------------------------

.subckt hutir vdd vss iout tc4 tc3 tc2 tc1 tc0

xrail  vdd vp vb vq vw vss                  hutir_rail
xvref  vq vx vy vw d4 d3 d2 d1 d0 vss       hutir_vref
xtrim  vq d4 d3 d2 d1 d0 tc4 tc3 tc2 tc1 tc0 vss hutir_trim
xscm   vg vx vss                            hutir_scm
xmir   vdd vp vg vy vx iout vss             hutir_mirror
xstart vdd vp vw vy vg vss                  hutir_startup
xwells vq vw vy vss                         hutir_wells

.ends hutir

* -----------------------------------------------------------------------------
* Deep n-well junctions
* -----------------------------------------------------------------------------
* The junctions of the isolated p-wells (vw, vy) to the deep n-well on vq and
* of the deep n-well to the substrate. They sit at the top level beside the
* wire loads, not in hutir_vref, so that no drawn leaf holds a device that its
* layout cannot show. Areas and perimeters are 1.5 times the estimate of the
* planned layout, until the 4T is drawn. The estimate gives each device
* W*(L + 0.58) um^2 of active area, packed at an aspect ratio of 1.5 with
* 1 um to the well edge for taps, and adds a 1.5 um n-well ring and a 1.5 um
* strip between the two p-wells.
*
*   junction         estimate           simulated (x 1.5)
*   vw p-well        439 um^2, 85 um    658.5 um^2, 127.5 um
*   vy p-well         63 um^2, 32 um     94.5 um^2,  48 um
*   deep n-well      795 um^2, 119 um  1192.5 um^2, 178.5 um

.subckt hutir_wells vq vw vy vss
dwellw vw  vq hutir_pw2dn area=658.5  pj=127.5
dwelly vy  vq hutir_pw2dn area=94.5   pj=48
dwelln vss vq hutir_ps2dn area=1192.5 pj=178.5
.ends hutir_wells

* The kit's pw2dn and ps2dn diode models, area in um^2 and perimeter in um,
* with their corner parameters of cj, without the series resistance. The
* kit's rs = 900e-12 is divided by the area in um^2, and its few pOhm stall
* every transient and operating point of the picoampere nodes (design note
* on the deep n-well diodes). The wells bench compares these with the kit's
* diodes.
.model hutir_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791
+ ik={2.08e-9/1e-12} ikr=0 bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=3.0 tref=30 tcv=0 gap1=0.000473 gap2=1110

.model hutir_ps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-10*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-17 jsw=8.1115e-16 n=1.0791
+ ik={2.08e-9/1e-12} ikr=0 bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106
+ trs=0 eg=1.17 xti=1.0 tref=30 tcv=0 gap1=0.000473 gap2=1110
