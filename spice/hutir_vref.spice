* -----------------------------------------------------------------------------
* hutir_vref.spice: four-transistor reference with forward body bias
* -----------------------------------------------------------------------------
* M7, M9 and the trim units sit in one isolated p-well at vw, and M8 in a
* second isolated p-well tied to its source vy, both in the deep n-well on vq.
* The leakers are short (L = 0.5 um) and M9 carries about half of the 4T
* current, because vw is charged only by M9 and the trim, and a short leaker
* gives the most current per farad on vw. The sizes were tuned in whole-loop
* power-ups for 5 nA and a flat I_OUT at tt with code 16, then checked at
* slow_cold and fast_hot, whose best codes are 16 to 17 (trim runs,
* schematic).
*
* Time constants at slow_cold 0 C (startup bench, impedance sweeps, code 16,
* schematic, deep n-well junctions at 1.5 times their estimated area). The
* currents are from the settled operating point without the junctions.
*   node  C       charged by                     tau
*   vw    509 fF  M9 and 16 trim units, 8.8 pA   5.1 ms
*   vy    303 fF  M7 and M8, 16.1 pA             1.6 ms

.subckt hutir_vref vq vx vy vw d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 vss

* M6: W*L = 146 um^2 for V_X matching, drawn as 10 strips of its own
* diffusion, typed out by trim_units.sh m6
xM6_0  vy vx vss vss sky130_fd_pr__nfet_01v8_lvt w=10.45 l=1.4 ad=3.0305 as=3.0305 pd=21.48 ps=21.48
xM6_1  vy vx vss vss sky130_fd_pr__nfet_01v8_lvt w=10.45 l=1.4 ad=3.0305 as=3.0305 pd=21.48 ps=21.48
xM6_2  vy vx vss vss sky130_fd_pr__nfet_01v8_lvt w=10.45 l=1.4 ad=3.0305 as=3.0305 pd=21.48 ps=21.48
xM6_3  vy vx vss vss sky130_fd_pr__nfet_01v8_lvt w=10.45 l=1.4 ad=3.0305 as=3.0305 pd=21.48 ps=21.48
xM6_4  vy vx vss vss sky130_fd_pr__nfet_01v8_lvt w=10.45 l=1.4 ad=3.0305 as=3.0305 pd=21.48 ps=21.48
xM6_5  vy vx vss vss sky130_fd_pr__nfet_01v8_lvt w=10.45 l=1.4 ad=3.0305 as=3.0305 pd=21.48 ps=21.48
xM6_6  vy vx vss vss sky130_fd_pr__nfet_01v8_lvt w=10.45 l=1.4 ad=3.0305 as=3.0305 pd=21.48 ps=21.48
xM6_7  vy vx vss vss sky130_fd_pr__nfet_01v8_lvt w=10.45 l=1.4 ad=3.0305 as=3.0305 pd=21.48 ps=21.48
xM6_8  vy vx vss vss sky130_fd_pr__nfet_01v8_lvt w=10.45 l=1.4 ad=3.0305 as=3.0305 pd=21.48 ps=21.48
xM6_9  vy vx vss vss sky130_fd_pr__nfet_01v8_lvt w=10.45 l=1.4 ad=3.0305 as=3.0305 pd=21.48 ps=21.48

* M7: zero-VGS leaker under forward body bias, V_BS7 of 170 to 190 mV. Its
* source junction carries 12 % of its channel current at 27 C and 66 % at
* 70 C (tt, vref_leak bench), so its as and ps must stay equal to the drawn
* values. Drawn as two fingers of 20 um that share the drain, whose sources
* together keep the area of one 40 um strip.
xM7_0 vq vy vy vw sky130_fd_pr__nfet_01v8_lvt w=20 l=0.7 ad=2.8 as=5.8 pd=20.28 ps=40.58
xM7_1 vq vy vy vw sky130_fd_pr__nfet_01v8_lvt w=20 l=0.7 ad=2.8 as=5.8 pd=20.28 ps=40.58

* M9: 40 leaker units, the trim's unit, typed out by trim_units.sh m9
xM9_0  vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_1  vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_2  vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_3  vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_4  vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_5  vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_6  vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_7  vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_8  vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_9  vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_10 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_11 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_12 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_13 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_14 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_15 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_16 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_17 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_18 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_19 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_20 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_21 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_22 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_23 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_24 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_25 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_26 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_27 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_28 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_29 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_30 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_31 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_32 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_33 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_34 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_35 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_36 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_37 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_38 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xM9_39 vq vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28

* Trim units, M9's unit, typed out by trim_units.sh trim. Bit k has 2^k
* units on drain dk, which the trim's switch joins to vq.
xU4_0  d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_1  d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_2  d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_3  d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_4  d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_5  d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_6  d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_7  d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_8  d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_9  d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_10 d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_11 d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_12 d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_13 d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_14 d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU4_15 d4 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU3_0  d3 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU3_1  d3 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU3_2  d3 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU3_3  d3 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU3_4  d3 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU3_5  d3 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU3_6  d3 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU3_7  d3 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU2_0  d2 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU2_1  d2 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU2_2  d2 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU2_3  d2 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xU1_0  d1 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xU1_1  d1 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xU0_0  d0 vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drain clamps, one a bit, gate on the bit's code inverter output. An open
* bit's drain would float and bleed the charge of a code step into vw for
* milliseconds. With nk at vq the clamp holds dk at vw at V_GS = vq - vw,
* and with nk at vss it is off under the closed switch (design note on the
* code step clamps).
xC4    d4 n4 vw vw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xC3    d3 n3 vw vw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xC2    d2 n2 vw vw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xC1    d1 n1 vw vw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xC0    d0 n0 vw vw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Dummies of the leaker array, six at the row ends and two pairs that fill
* the core grid, typed out by trim_units.sh dummy
xMD_0  vw vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xMD_1  vw vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xMD_2  vw vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xMD_3  vw vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xMD_4  vw vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xMD_5  vw vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xMD_6  vw vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xMD_7  vw vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xMD_8  vw vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28
xMD_9  vw vw vw vw sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=0.56 pd=8.58 ps=4.28

* M8: 42 narrow units in its own p-well at vy, typed out by trim_units.sh m8.
* The 1 um width raises M8's corner shift of V_T to that of the lvt leakers,
* which keeps V_BS7 and the trimmed code near 16 at every corner.
xM8_0  vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_1  vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_2  vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_3  vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_4  vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_5  vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_6  vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_7  vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_8  vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_9  vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_10 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_11 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_12 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_13 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_14 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_15 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_16 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_17 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_18 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_19 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_20 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_21 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_22 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_23 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_24 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_25 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_26 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_27 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_28 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_29 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_30 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_31 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_32 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_33 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_34 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_35 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_36 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_37 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_38 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_39 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_40 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xM8_41 vw vw vy vy sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hutir_vref
