.subckt ring_stage in_p in_n out_p out_n ictl vbn vdd vss

* starving sources
* units of the ring's control diode and of its nmos bias diode, at the same current density
xtail_p rail_p ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=4.2 m=32 mult=32 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ half the control diode
xtail_n rail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=3.4 m=8 mult=8 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ half the nmos bias diode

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
