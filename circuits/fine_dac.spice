.subckt fine_dac iref f0 f1 f2 f3 f4 f5 f6 f7 f8 en iout vdd vss

* reference from the ring control node
* iref is the gate of the ring's own control diode, and two of its sixteen units copy an eighth of the control current
* and the fine step is a fixed fraction of the ring current at every corner and coarse code.
xref_p ref_s iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.55 m=2 mult=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two ring diode units, 1:8 against the ring diode
* en opens the reference branch, which leaves every cell and the dump node without current
* 4 um wide because a 1 um switch dropped 0.58 V at the top coarse code at slow and starved the copy
xref_enable ref_d en ref_s vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 m=4 mult=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xref_upper ref_d ref_d ref_m vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=490 mult=490 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one unit is 2.55e-4 of the control current, for 3.6 % at the slow corner with the coarse code at 255
xref_middle ref_m ref_d ref_l vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=490 mult=490 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xref_lower ref_l ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=490 mult=490 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* binary cells, 1 to 16 units
* a unit is three 1.68 by 6 um devices in series, about 280 nA, twelve times the 0.42 by 18 um unit of the x1 ring at the
* same density, so the cells keep their headroom at twelve times the control current. the kit's threshold sigma of the
* wider unit is 1.06 mv a device against 1.22 mv for the narrow one. a 0.5 by 1 um device gave 19 % of current mismatch.
xbinary_upper0 binary_d0 ref_d binary_m0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbinary_middle0 binary_m0 ref_d binary_l0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbinary_lower0 binary_l0 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbinary_upper1 binary_d1 ref_d binary_m1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=2 mult=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbinary_middle1 binary_m1 ref_d binary_l1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=2 mult=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbinary_lower1 binary_l1 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=2 mult=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbinary_upper2 binary_d2 ref_d binary_m2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=4 mult=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbinary_middle2 binary_m2 ref_d binary_l2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=4 mult=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbinary_lower2 binary_l2 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=4 mult=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbinary_upper3 binary_d3 ref_d binary_m3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=8 mult=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbinary_middle3 binary_m3 ref_d binary_l3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=8 mult=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbinary_lower3 binary_l3 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=8 mult=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbinary_upper4 binary_d4 ref_d binary_m4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=16 mult=16 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbinary_middle4 binary_m4 ref_d binary_l4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=16 mult=16 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbinary_lower4 binary_l4 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=16 mult=16 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* thermometer cells, 32 units each
xtherm_upper1 therm_d1 ref_d therm_m1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle1 therm_m1 ref_d therm_l1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower1 therm_l1 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_upper2 therm_d2 ref_d therm_m2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle2 therm_m2 ref_d therm_l2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower2 therm_l2 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_upper3 therm_d3 ref_d therm_m3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle3 therm_m3 ref_d therm_l3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower3 therm_l3 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_upper4 therm_d4 ref_d therm_m4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle4 therm_m4 ref_d therm_l4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower4 therm_l4 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_upper5 therm_d5 ref_d therm_m5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle5 therm_m5 ref_d therm_l5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower5 therm_l5 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_upper6 therm_d6 ref_d therm_m6 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle6 therm_m6 ref_d therm_l6 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower6 therm_l6 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_upper7 therm_d7 ref_d therm_m7 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle7 therm_m7 ref_d therm_l7 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower7 therm_l7 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_upper8 therm_d8 ref_d therm_m8 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle8 therm_m8 ref_d therm_l8 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower8 therm_l8 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_upper9 therm_d9 ref_d therm_m9 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle9 therm_m9 ref_d therm_l9 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower9 therm_l9 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_upper10 therm_d10 ref_d therm_m10 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle10 therm_m10 ref_d therm_l10 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower10 therm_l10 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_upper11 therm_d11 ref_d therm_m11 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle11 therm_m11 ref_d therm_l11 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower11 therm_l11 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_upper12 therm_d12 ref_d therm_m12 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle12 therm_m12 ref_d therm_l12 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower12 therm_l12 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_upper13 therm_d13 ref_d therm_m13 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle13 therm_m13 ref_d therm_l13 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower13 therm_l13 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_upper14 therm_d14 ref_d therm_m14 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle14 therm_m14 ref_d therm_l14 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower14 therm_l14 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_upper15 therm_d15 ref_d therm_m15 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_middle15 therm_m15 ref_d therm_l15 vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtherm_lower15 therm_l15 ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=32 mult=32 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* dump ballast
* about 280 units of current keep dump within 45 mV of iout from code 128 to 384. single devices carry about three units each
* and keep gate area off ref_d, since this ratio needs no precision.
xballast dump ref_d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=6 m=92 mult=92 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* steering pairs
* every cell conducts at every code and the code only moves its drain between iout and dump. cells switched off at the drain
* swung that drain between ground and iout and kicked ref_d, which held the ring off frequency.
* the pairs are weighted with their cells and 0.5 um long, so every cell drain sits within a few mV of the others on either side.
xsteer_out0 iout f0_t binary_d0 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=1 mult=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_dump0 dump f0_b binary_d0 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=1 mult=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_out1 iout f1_t binary_d1 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=2 mult=2 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_dump1 dump f1_b binary_d1 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=2 mult=2 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_out2 iout f2_t binary_d2 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=4 mult=4 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_dump2 dump f2_b binary_d2 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=4 mult=4 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_out3 iout f3_t binary_d3 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_dump3 dump f3_b binary_d3 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_out4 iout f4_t binary_d4 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_dump4 dump f4_b binary_d4 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out1 iout t1_t therm_d1 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump1 dump t1_b therm_d1 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out2 iout t2_t therm_d2 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump2 dump t2_b therm_d2 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out3 iout t3_t therm_d3 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump3 dump t3_b therm_d3 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out4 iout t4_t therm_d4 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump4 dump t4_b therm_d4 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out5 iout t5_t therm_d5 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump5 dump t5_b therm_d5 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out6 iout t6_t therm_d6 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump6 dump t6_b therm_d6 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out7 iout t7_t therm_d7 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump7 dump t7_b therm_d7 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out8 iout t8_t therm_d8 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump8 dump t8_b therm_d8 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out9 iout t9_t therm_d9 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump9 dump t9_b therm_d9 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out10 iout t10_t therm_d10 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump10 dump t10_b therm_d10 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out11 iout t11_t therm_d11 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump11 dump t11_b therm_d11 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out12 iout t12_t therm_d12 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump12 dump t12_b therm_d12 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out13 iout t13_t therm_d13 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump13 dump t13_b therm_d13 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out14 iout t14_t therm_d14 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump14 dump t14_b therm_d14 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out15 iout t15_t therm_d15 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump15 dump t15_b therm_d15 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=32 mult=32 ad=1.462 as=1.462 pd=10.66 ps=10.66

* feedthrough dummies
* a rising out gate pushes its overlap charge into iout, and the ring keeps it as phase. half-width devices on iout
* driven by the inverted select return it. bit 0 has none, because half its switch is below the minimum width.
xdummy1 iout f1_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=1 mult=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xdummy2 iout f2_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=2 mult=2 ad=1.462 as=1.462 pd=10.66 ps=10.66
xdummy3 iout f3_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=4 mult=4 ad=1.462 as=1.462 pd=10.66 ps=10.66
xdummy4 iout f4_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy1 iout t1_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy2 iout t2_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy3 iout t3_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy4 iout t4_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy5 iout t5_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy6 iout t6_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy7 iout t7_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy8 iout t8_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy9 iout t9_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy10 iout t10_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy11 iout t11_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy12 iout t12_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy13 iout t13_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy14 iout t14_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy15 iout t15_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66

* row and column predecode
* f8 f7 give the row and f6 f5 the column, both as thermometer codes and complemented.
xrow1_pa row1_x f8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrow1_pb row1_n f7 row1_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrow1_na row1_n f8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow1_nb row1_n f7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow2_p row2_n f8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow2_n row2_n f8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow3_pa row3_n f8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow3_pb row3_n f7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow3_na row3_n f8 row3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow3_nb row3_x f7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn1_pa column1_x f6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcolumn1_pb column1_n f5 column1_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcolumn1_na column1_n f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcolumn1_nb column1_n f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcolumn2_p column2_n f6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn2_n column2_n f6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcolumn3_pa column3_n f6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn3_pb column3_n f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn3_na column3_n f6 column3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn3_nb column3_x f5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* cell selects
* cell 4i + j is on when the row passes i, or reaches i with the column at j or more
xselect1_pa t1 column1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect1_pb t1 row1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect1_na t1 column1_n select1_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect1_nb select1_x row1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect2_pa t2 column2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect2_pb t2 row1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect2_na t2 column2_n select2_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect2_nb select2_x row1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect3_pa t3 column3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect3_pb t3 row1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect3_na t3 column3_n select3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect3_nb select3_x row1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect4_p t4 row1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect4_n t4 row1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect5_pa select5_x row1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect5_pb t5 column1_n select5_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect5_pc t5 row2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect5_na t5 row1_n select5_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect5_nb t5 column1_n select5_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect5_nc select5_y row2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect6_pa select6_x row1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect6_pb t6 column2_n select6_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect6_pc t6 row2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect6_na t6 row1_n select6_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect6_nb t6 column2_n select6_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect6_nc select6_y row2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect7_pa select7_x row1_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect7_pb t7 column3_n select7_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect7_pc t7 row2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect7_na t7 row1_n select7_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect7_nb t7 column3_n select7_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect7_nc select7_y row2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect8_p t8 row2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect8_n t8 row2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect9_pa select9_x row2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect9_pb t9 column1_n select9_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect9_pc t9 row3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect9_na t9 row2_n select9_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect9_nb t9 column1_n select9_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect9_nc select9_y row3_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect10_pa select10_x row2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect10_pb t10 column2_n select10_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect10_pc t10 row3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect10_na t10 row2_n select10_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect10_nb t10 column2_n select10_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect10_nc select10_y row3_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect11_pa select11_x row2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect11_pb t11 column3_n select11_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect11_pc t11 row3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect11_na t11 row2_n select11_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect11_nb t11 column3_n select11_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect11_nc select11_y row3_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect12_p t12 row3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect12_n t12 row3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect13_pa select13_x row3_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect13_pb t13 column1_n select13_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect13_na t13 row3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect13_nb t13 column1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect14_pa select14_x row3_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect14_pb t14 column2_n select14_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect14_na t14 row3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect14_nb t14 column2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect15_pa select15_x row3_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect15_pb t15 column3_n select15_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xselect15_na t15 row3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect15_nb t15 column3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate drivers
* both gates of a pair come from inverters of equal strength, so their couplings into the cell drain cancel.
* four times the x1 drivers for the twelve times wider switches, as in the coarse dac.
xdrive_b0_p f0_b f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_b0_n f0_b f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_t0_p f0_t f0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_t0_n f0_t f0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_b1_p f1_b f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_b1_n f1_b f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_t1_p f1_t f1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_t1_n f1_t f1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_b2_p f2_b f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_b2_n f2_b f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_t2_p f2_t f2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_t2_n f2_t f2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_b3_p f3_b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_b3_n f3_b f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_t3_p f3_t f3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_t3_n f3_t f3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_b4_p f4_b f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_b4_n f4_b f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive_t4_p f4_t f4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_t4_n f4_t f4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b1_p t1_b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b1_n t1_b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t1_p t1_t t1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t1_n t1_t t1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b2_p t2_b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b2_n t2_b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t2_p t2_t t2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t2_n t2_t t2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b3_p t3_b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b3_n t3_b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t3_p t3_t t3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t3_n t3_t t3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b4_p t4_b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b4_n t4_b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t4_p t4_t t4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t4_n t4_t t4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b5_p t5_b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b5_n t5_b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t5_p t5_t t5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t5_n t5_t t5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b6_p t6_b t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b6_n t6_b t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t6_p t6_t t6_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t6_n t6_t t6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b7_p t7_b t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b7_n t7_b t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t7_p t7_t t7_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t7_n t7_t t7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b8_p t8_b t8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b8_n t8_b t8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t8_p t8_t t8_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t8_n t8_t t8_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b9_p t9_b t9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b9_n t9_b t9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t9_p t9_t t9_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t9_n t9_t t9_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b10_p t10_b t10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b10_n t10_b t10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t10_p t10_t t10_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t10_n t10_t t10_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b11_p t11_b t11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b11_n t11_b t11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t11_p t11_t t11_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t11_n t11_t t11_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b12_p t12_b t12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b12_n t12_b t12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t12_p t12_t t12_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t12_n t12_t t12_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b13_p t13_b t13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b13_n t13_b t13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t13_p t13_t t13_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t13_n t13_t t13_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b14_p t14_b t14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b14_n t14_b t14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t14_p t14_t t14_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t14_n t14_t t14_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_b15_p t15_b t15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_b15_n t15_b t15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive_t15_p t15_t t15_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive_t15_n t15_t t15_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump node
xdump dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.55 m=2 mult=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two ring diode units at about the ring's current density near code 256
cwiout iout vss 30f $ wire estimate, across the cell array and on to the ring
cwdump dump vss 30f $ wire estimate, across the cell array
cwref ref_d vss 30f $ wire estimate, across the cell array
.ends fine_dac
