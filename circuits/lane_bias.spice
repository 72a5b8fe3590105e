.subckt lane_bias en iref vcm ictle icoarse_s icoarse_m vdd vss

* enable inverter
xmpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode and nmos mirror
* long channels keep the 20 ua copies within a few percent across the output voltages. at 128 um2 their flicker no longer
* leads the control node's noise, as the 8 um2 pair did once the coarse references carried twelve times the current.
* the mirrors conduct whatever en does, so the coarse references hold their gate nodes through idle.
* the ctle copy stays on as well, because a switch at its drain took pgate out of balance and left the coarse references 1 % high 0.4 us after wake.
xmnd iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnm pgate iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pmos mirror outputs
* 64 um2 units at the density of the x1 mirror. each coarse reference is 24 units (1536 um2, twelve times the 20 ua),
* which matches the two references to about 0.1 % and leaves the coarse dac's reference diode its headroom.
xmpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp1 ictle pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp2 icoarse_s pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=24 mult=24 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp3 icoarse_m pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 m=24 mult=24 ad=4.64 as=4.64 pd=32.58 ps=32.58

* termination tap, two thirds of vdd
* the switched divider (40 ua) is stiff while running, and the 4 ua divider stays on in idle
* so that the board coupling capacitors keep their charge and wake needs no common-mode settling
xmps vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrs1 vtop vcm vss sky130_fd_pr__res_xhigh_po w=1 l=7.06
xrs2 vcm vmid vss sky130_fd_pr__res_xhigh_po w=1 l=7.06
xrs3 vmid vbot vss sky130_fd_pr__res_xhigh_po w=1 l=7.06
xmns vbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrw1 vdd vcm vss sky130_fd_pr__res_xhigh_po w=1 l=70.8
xrw2 vcm vweak vss sky130_fd_pr__res_xhigh_po w=1 l=70.8
xrw3 vweak vss vss sky130_fd_pr__res_xhigh_po w=1 l=70.8

* tap decoupling
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lane_bias
