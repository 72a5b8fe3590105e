.subckt coarse_dac iref c0 c1 c2 c3 c4 c5 c6 c7 en iout vdd vss

* reference diode, 60 units at 0.33 uA
* the diode stays biased whenever iref flows, so en switches only the output and wake needs no resettling of the 70 pF gate node
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=60 mult=60 ad=0.23 as=0.23 pd=2.18 ps=2.18

* offset, 170 units, so a code step stays under 1 % at code 0
xoffset_cell sum iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=170 mult=170 ad=0.23 as=0.23 pd=2.18 ps=2.18

* binary lower bits, 1 2 4 8 units
* 16 um2 units give about 140 ppm of frequency step mismatch between two rings at the 15 to 16 unit carry, one sigma, from the kit threshold mismatch alone
xbin_cell0 bin_d0 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=1 mult=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xbin_cell1 bin_d1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=2 mult=2 ad=0.23 as=0.23 pd=2.18 ps=2.18
xbin_cell2 bin_d2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=4 mult=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
xbin_cell3 bin_d3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=8 mult=8 ad=0.23 as=0.23 pd=2.18 ps=2.18
xbin_switch0 sum c0 bin_d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbin_switch1 sum c1 bin_d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbin_switch2 sum c2 bin_d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbin_switch3 sum c3 bin_d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* thermometer upper bits, 16 units each
xtherm_cell1 therm_d1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xtherm_cell2 therm_d2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xtherm_cell3 therm_d3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xtherm_cell4 therm_d4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xtherm_cell5 therm_d5 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xtherm_cell6 therm_d6 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xtherm_cell7 therm_d7 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xtherm_cell8 therm_d8 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xtherm_cell9 therm_d9 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xtherm_cell10 therm_d10 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xtherm_cell11 therm_d11 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xtherm_cell12 therm_d12 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xtherm_cell13 therm_d13 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xtherm_cell14 therm_d14 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18
xtherm_cell15 therm_d15 iref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 m=16 mult=16 ad=0.23 as=0.23 pd=2.18 ps=2.18

* thermometer decode in the switches
* each cell reaches sum through a series and parallel network of c7..c4 that conducts when the upper code is k or more.
* it carries at most 8 uA, so the drop is a few mV, and it replaces fifteen logic gates.
xtherm_switch1_a sum c7 therm_d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch1_b sum c6 therm_d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch1_c sum c5 therm_d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch1_d sum c4 therm_d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch2_a sum c7 therm_d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch2_b sum c6 therm_d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch2_c sum c5 therm_d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch3_a sum c7 therm_d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch3_b sum c6 therm_d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch3_c sum c5 therm_s3_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch3_d therm_s3_a c4 therm_d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch4_a sum c7 therm_d4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch4_b sum c6 therm_d4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch5_a sum c7 therm_d5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch5_b sum c6 therm_s5_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch5_c therm_s5_a c5 therm_d5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch5_d therm_s5_a c4 therm_d5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch6_a sum c7 therm_d6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch6_b sum c6 therm_s6_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch6_c therm_s6_a c5 therm_d6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch7_a sum c7 therm_d7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch7_b sum c6 therm_s7_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch7_c therm_s7_a c5 therm_s7_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch7_d therm_s7_b c4 therm_d7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch8_a sum c7 therm_d8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch9_a sum c7 therm_s9_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch9_b therm_s9_a c6 therm_d9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch9_c therm_s9_a c5 therm_d9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch9_d therm_s9_a c4 therm_d9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch10_a sum c7 therm_s10_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch10_b therm_s10_a c6 therm_d10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch10_c therm_s10_a c5 therm_d10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch11_a sum c7 therm_s11_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch11_b therm_s11_a c6 therm_d11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch11_c therm_s11_a c5 therm_s11_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch11_d therm_s11_b c4 therm_d11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch12_a sum c7 therm_s12_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch12_b therm_s12_a c6 therm_d12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch13_a sum c7 therm_s13_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch13_b therm_s13_a c6 therm_s13_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch13_c therm_s13_b c5 therm_d13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch13_d therm_s13_b c4 therm_d13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch14_a sum c7 therm_s14_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch14_b therm_s14_a c6 therm_s14_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch14_c therm_s14_b c5 therm_d14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch15_a sum c7 therm_s15_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch15_b therm_s15_a c6 therm_s15_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch15_c therm_s15_b c5 therm_s15_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtherm_switch15_d therm_s15_c c4 therm_d15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output enable
xenable iout en sum vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwiout iout vss 20f $ wire estimate, dac to ring
.ends coarse_dac
