* -----------------------------------------------------------------------------
* hutir_junctions.spice: deep n-well junction diodes without series resistance
* -----------------------------------------------------------------------------
* The kit's pw2dn and ps2dn diode models with their corner parameters and
* temperature terms, area in um^2 and perimeter in um. The series resistance
* is left out, because the kit's rs = 900e-12 is divided by the area in um^2
* and its few pOhm stall every transient and operating point of the
* picoampere nodes (design note on the deep n-well diodes). The wells bench
* compares these models with the kit's diodes.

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
