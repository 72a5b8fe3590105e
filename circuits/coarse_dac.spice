.subckt coarse_dac iref c0 c1 c2 c3 c4 c5 c6 c7 en iout vdd vss

* reference diode, 48 units at about 6 uA
* the diode stays biased whenever iref flows, so en switches only the output and wake needs no resettling of the gate node
* 48 units, so the master reaches 510 mhz at code 255 at ss, 1.71 v and -40 c. the top stays as low as that allows,
* because the ring flattens at high current at the slow corner and takes the fine range at code 255 with it.
* a unit is 3.2 by 15 um, twelve times the x1 unit's w/l at three times its area. the longer unit runs at a lower gm/id
* than a 4.8 by 10 um one, which cut the cells' share of the control node's noise.
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=48 mult=48 ad=0.928 as=0.928 pd=6.98 ps=6.98

* reference filter
* the cells' gates sit behind 100 kohm, so the noise of the reference diode and of the lane bias chain that feeds it
* reaches the control current only below about 10 khz. the code never moves the gate node, so the filter adds no lag to a step.
xfilter iref gate vss sky130_fd_pr__res_xhigh_po w=1 l=50

* offset, 186 units, so a code step stays under 1 % at code 0
* the offset grew with the smaller reference to lift the top further without a larger step in percent at code 0,
* and stops where the bottom at ff, 1.71 v and 110 c is still well under 490 mhz.
xoffset_cell offset_d gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=225 mult=225 ad=0.928 as=0.928 pd=6.98 ps=6.98

* binary lower bits, 1 2 4 8 units
xbin_cell0 bin_d0 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=1 mult=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xbin_cell1 bin_d1 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=2 mult=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xbin_cell2 bin_d2 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=4 mult=4 ad=0.928 as=0.928 pd=6.98 ps=6.98
xbin_cell3 bin_d3 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=8 mult=8 ad=0.928 as=0.928 pd=6.98 ps=6.98

* thermometer upper bits, 16 units each
xtherm_cell1 therm_d1 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtherm_cell2 therm_d2 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtherm_cell3 therm_d3 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtherm_cell4 therm_d4 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtherm_cell5 therm_d5 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtherm_cell6 therm_d6 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtherm_cell7 therm_d7 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtherm_cell8 therm_d8 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtherm_cell9 therm_d9 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtherm_cell10 therm_d10 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtherm_cell11 therm_d11 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtherm_cell12 therm_d12 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtherm_cell13 therm_d13 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtherm_cell14 therm_d14 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
xtherm_cell15 therm_d15 gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=16 mult=16 ad=0.928 as=0.928 pd=6.98 ps=6.98

* dump ballast
* 12 units keep the dump diode in strong inversion up to code 255, so dump stays near iout around the slave's codes
xballast dump gate vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=15 m=12 mult=12 ad=0.928 as=0.928 pd=6.98 ps=6.98

* steering pairs
* every cell conducts at every code, and the code only moves its drain between iout and dump. a cell switched off at its drain
* held that drain at ground and drew charge from the control node when it turned on, which kicked the running ring by several ui.
* the pairs are weighted with their cells and 0.5 um long, like the fine dac's, so every cell drain sits at the same voltage on either side.
* every pair is twelve times the x1 pair for twelve times the cell current. the offset pair is 19.2 um wide, twelve times
* the 1.6 um pair that kept the offset's drain low enough for the control current to match the unsteered dac's.
xoffset_out iout offset_t offset_d vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 m=2 mult=2 ad=2.784 as=2.784 pd=19.78 ps=19.78
xoffset_dump dump offset_b offset_d vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 m=2 mult=2 ad=2.784 as=2.784 pd=19.78 ps=19.78
xsteer_out0 iout c0_t bin_d0 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=1 mult=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_dump0 dump c0_b bin_d0 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=1 mult=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_out1 iout c1_t bin_d1 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=2 mult=2 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_dump1 dump c1_b bin_d1 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=2 mult=2 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_out2 iout c2_t bin_d2 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=4 mult=4 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_dump2 dump c2_b bin_d2 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=4 mult=4 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_out3 iout c3_t bin_d3 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xsteer_dump3 dump c3_b bin_d3 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out1 iout t1_t therm_d1 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump1 dump t1_b therm_d1 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out2 iout t2_t therm_d2 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump2 dump t2_b therm_d2 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out3 iout t3_t therm_d3 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump3 dump t3_b therm_d3 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out4 iout t4_t therm_d4 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump4 dump t4_b therm_d4 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out5 iout t5_t therm_d5 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump5 dump t5_b therm_d5 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out6 iout t6_t therm_d6 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump6 dump t6_b therm_d6 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out7 iout t7_t therm_d7 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump7 dump t7_b therm_d7 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out8 iout t8_t therm_d8 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump8 dump t8_b therm_d8 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out9 iout t9_t therm_d9 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump9 dump t9_b therm_d9 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out10 iout t10_t therm_d10 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump10 dump t10_b therm_d10 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out11 iout t11_t therm_d11 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump11 dump t11_b therm_d11 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out12 iout t12_t therm_d12 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump12 dump t12_b therm_d12 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out13 iout t13_t therm_d13 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump13 dump t13_b therm_d13 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out14 iout t14_t therm_d14 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump14 dump t14_b therm_d14 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_out15 iout t15_t therm_d15 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dump15 dump t15_b therm_d15 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.5 m=16 mult=16 ad=1.462 as=1.462 pd=10.66 ps=10.66

* feedthrough dummies
* half-width devices on iout, driven by the inverted bit, return the overlap charge of a rising out gate. bit 0 has none.
xdummy1 iout c1_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=1 mult=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xdummy2 iout c2_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=2 mult=2 ad=1.462 as=1.462 pd=10.66 ps=10.66
xdummy3 iout c3_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=4 mult=4 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy1 iout t1_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy2 iout t2_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy3 iout t3_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy4 iout t4_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy5 iout t5_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy6 iout t6_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy7 iout t7_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy8 iout t8_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy9 iout t9_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy10 iout t10_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy11 iout t11_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy12 iout t12_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy13 iout t13_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy14 iout t14_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtherm_dummy15 iout t15_b iout vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 m=8 mult=8 ad=1.462 as=1.462 pd=10.66 ps=10.66

* row and column predecode
* c7 c6 give the row and c5 c4 the column, both as thermometer codes and complemented.
xrow1_pa row1_x c7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrow1_pb row1_n c6 row1_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrow1_na row1_n c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow1_nb row1_n c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow2_p row2_n c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow2_n row2_n c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow3_pa row3_n c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow3_pb row3_n c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow3_na row3_n c7 row3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow3_nb row3_x c6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn1_pa column1_x c5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcolumn1_pb column1_n c4 column1_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcolumn1_na column1_n c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcolumn1_nb column1_n c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcolumn2_p column2_n c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn2_n column2_n c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcolumn3_pa column3_n c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn3_pb column3_n c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn3_na column3_n c5 column3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcolumn3_nb column3_x c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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
* both gates of a pair come from stages of equal strength, so their couplings into the cell drain cancel.
* the thermometer drivers are four times the x1 drivers, for the twelve times wider switches, and the binary and offset
* drivers keep the x1 size. the binary cells then move no earlier than a thermometer cell behind its select, and the
* carry step down at the slow corner kicked 0.046 ui in place of 0.050 ui with every driver four times the x1.
* en enters the first stage, so a disabled dac steers every cell, the offset included, to dump and its gate node stays biased.
xdrive_offset_b_pa offset_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_offset_b_pb offset_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_offset_b_na offset_b vdd xdrive_offset_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_offset_b_nb xdrive_offset_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_offset_t_p offset_t offset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_offset_t_n offset_t offset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive0_b_pa c0_b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive0_b_pb c0_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive0_b_na c0_b c0 xdrive0_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive0_b_nb xdrive0_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive0_t_p c0_t c0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive0_t_n c0_t c0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive1_b_pa c1_b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive1_b_pb c1_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive1_b_na c1_b c1 xdrive1_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive1_b_nb xdrive1_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive1_t_p c1_t c1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive1_t_n c1_t c1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive2_b_pa c2_b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive2_b_pb c2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive2_b_na c2_b c2 xdrive2_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive2_b_nb xdrive2_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive2_t_p c2_t c2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive2_t_n c2_t c2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive3_b_pa c3_b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive3_b_pb c3_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive3_b_na c3_b c3 xdrive3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive3_b_nb xdrive3_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive3_t_p c3_t c3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive3_t_n c3_t c3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive1_b_pa t1_b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive1_b_pb t1_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive1_b_na t1_b t1 xtherm_drive1_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive1_b_nb xtherm_drive1_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive1_t_p t1_t t1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive1_t_n t1_t t1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive2_b_pa t2_b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive2_b_pb t2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive2_b_na t2_b t2 xtherm_drive2_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive2_b_nb xtherm_drive2_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive2_t_p t2_t t2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive2_t_n t2_t t2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive3_b_pa t3_b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive3_b_pb t3_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive3_b_na t3_b t3 xtherm_drive3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive3_b_nb xtherm_drive3_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive3_t_p t3_t t3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive3_t_n t3_t t3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive4_b_pa t4_b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive4_b_pb t4_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive4_b_na t4_b t4 xtherm_drive4_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive4_b_nb xtherm_drive4_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive4_t_p t4_t t4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive4_t_n t4_t t4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive5_b_pa t5_b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive5_b_pb t5_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive5_b_na t5_b t5 xtherm_drive5_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive5_b_nb xtherm_drive5_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive5_t_p t5_t t5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive5_t_n t5_t t5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive6_b_pa t6_b t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive6_b_pb t6_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive6_b_na t6_b t6 xtherm_drive6_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive6_b_nb xtherm_drive6_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive6_t_p t6_t t6_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive6_t_n t6_t t6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive7_b_pa t7_b t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive7_b_pb t7_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive7_b_na t7_b t7 xtherm_drive7_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive7_b_nb xtherm_drive7_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive7_t_p t7_t t7_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive7_t_n t7_t t7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive8_b_pa t8_b t8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive8_b_pb t8_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive8_b_na t8_b t8 xtherm_drive8_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive8_b_nb xtherm_drive8_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive8_t_p t8_t t8_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive8_t_n t8_t t8_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive9_b_pa t9_b t9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive9_b_pb t9_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive9_b_na t9_b t9 xtherm_drive9_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive9_b_nb xtherm_drive9_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive9_t_p t9_t t9_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive9_t_n t9_t t9_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive10_b_pa t10_b t10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive10_b_pb t10_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive10_b_na t10_b t10 xtherm_drive10_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive10_b_nb xtherm_drive10_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive10_t_p t10_t t10_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive10_t_n t10_t t10_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive11_b_pa t11_b t11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive11_b_pb t11_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive11_b_na t11_b t11 xtherm_drive11_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive11_b_nb xtherm_drive11_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive11_t_p t11_t t11_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive11_t_n t11_t t11_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive12_b_pa t12_b t12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive12_b_pb t12_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive12_b_na t12_b t12 xtherm_drive12_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive12_b_nb xtherm_drive12_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive12_t_p t12_t t12_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive12_t_n t12_t t12_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive13_b_pa t13_b t13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive13_b_pb t13_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive13_b_na t13_b t13 xtherm_drive13_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive13_b_nb xtherm_drive13_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive13_t_p t13_t t13_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive13_t_n t13_t t13_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive14_b_pa t14_b t14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive14_b_pb t14_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive14_b_na t14_b t14 xtherm_drive14_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive14_b_nb xtherm_drive14_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive14_t_p t14_t t14_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive14_t_n t14_t t14_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtherm_drive15_b_pa t15_b t15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive15_b_pb t15_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive15_b_na t15_b t15 xtherm_drive15_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive15_b_nb xtherm_drive15_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive15_t_p t15_t t15_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtherm_drive15_t_n t15_t t15_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump node
* twelve ring diode units, three quarters of the control diode as in the x1 dac: about 180 units are dumped at the slave's codes, and with
* half of that dump sat below iout and a carry down kicked the running ring by 0.051 ui at sf, 1.71 v, 110 c
xdump dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.55 m=12 mult=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ at about the ring diode's density
cwiout iout vss 20f $ wire estimate, dac to ring
cwdump dump vss 20f $ wire estimate, across the cell array
.ends coarse_dac
