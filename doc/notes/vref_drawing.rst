Drawing the 4T
==============

Failure
-------

The first drawing of hutir_vref split M6 into 20 strips of 5.225 um, and
the schematic followed it with 20 instances. The operating bench at tt then
gave an I_OUT of 5.29 nA, above the 5.25 nA of iout_typical, where M6 as one
device of 104.5 um had given 5.03 nA (signoff run of the previous revision).
The first own extraction wrote the junction capacitors as expressions of the
kit's corner parameters, and signoff's pex check stopped with "cannot read
the value".

Cause
-----

The kit's nfet_01v8_lvt is one continuous model whose threshold depends on
the width, through its BSIM4 width terms and the 0.017*7/w term of delvto.
Narrow strips raise V_X and with it I_REF. signoff reads a capacitor of an
extracted netlist only as a number, and takes one netlist for every corner.

Fix
---

M6 is drawn as ten strips of 10.45 um in five columns of two, which gives
5.15 nA at tt (operating bench, schematic 4T). The junction capacitors are
written at tt and 27 C, where they equal the kit's diodes (wells bench, tt).
At slow_cold and fast_hot they keep that value while the kit's cj moves by
21 %, which the wells bench measures as junction_model at those corners.
