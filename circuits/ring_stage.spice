.subckt ring_stage in_p in_n out_p out_n ictl en_b vdd vss

* nmos bias from the control mirror
xbias_p bias_d ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the ring diode
xbias_switch vbn en_b bias_d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* idle
* en_b high opens the bias branch and grounds vbn, which cuts the nmos tail. the pmos tail stays on ictl.
* a switch in either tail's path took the tail's drain capacitance off its rail and moved the frequency by tens of percent.
xbias_off vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* starving sources
* wide tails keep both rails within a few hundred mV of the supply at 200 uA, so frequency stays close to linear in ictl
xtail_p rail_p ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n rail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inverters
xinv_pa out_n in_p rail_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_na out_n in_p rail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_pb out_p in_n rail_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_nb out_p in_n rail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled keepers
xkeep_pa out_n out_p rail_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ a fifth of the inverter, enough to hold the pair complementary
xkeep_na out_n out_p rail_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeep_pb out_p out_n rail_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xkeep_nb out_p out_n rail_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ring_stage
