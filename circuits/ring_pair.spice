.subckt ring_stage in_p in_n out_p out_n ictl vbn vdd vss

* starving sources
* both tails are units of the control diode's and the bias diode's own geometry, 1:1, so every tail copies the
* control current through matched devices. the unit area is set by the mismatch budget, not by the current.
xtail_p rail_p ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.2 m=16 mult=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtail_n rail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 m=8 mult=8 ad=4.06 as=4.06 pd=28.58 ps=28.58

* inverters
* twelve times the x1 inverters, so the devices' own load keeps the ring near 500 mhz at twelve times the current
xinv_pa out_n in_p rail_p vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=7 mult=7 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinv_na out_n in_p rail_n vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 m=3 mult=3 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinv_pb out_p in_n rail_p vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=7 mult=7 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinv_nb out_p in_n rail_n vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 m=3 mult=3 ad=4.06 as=4.06 pd=28.58 ps=28.58

* cross-coupled keepers
xkeep_pa out_n out_p rail_p vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 m=2 mult=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a fifth of the inverter, enough to hold the pair complementary
xkeep_na out_n out_p rail_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xkeep_pb out_p out_n rail_p vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 m=2 mult=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
xkeep_nb out_p out_n rail_n vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
.ends ring_stage

.subckt ring_bias ictl en_b vbn vdd vss

* one copy of the control current into the shared nmos bias diode
* the copy and the diode are units of the tails, so every nmos tail carries the control current.
* vbn carries only the gates of the diode and four tails (about 5 pf) and recharges in a few ns at restart.
xcopy copy_d ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.2 m=32 mult=32 ad=3.48 as=3.48 pd=24.58 ps=24.58
xswitch vbn en_b copy_d vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=8 mult=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 m=16 mult=16 ad=4.06 as=4.06 pd=28.58 ps=28.58

* idle
* en_b high opens the copy and grounds vbn, which cuts every nmos tail. the pmos tails stay on ictl.
* a switch in either tail's path took the tail's drain capacitance off its rail and moved the frequency by tens of percent.
xoff vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ring_bias

.subckt ring ictl en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* control diode
* 16 units of 26.4 um2 (422 um2) at a gm/id near 6 hold the diode's share of the ring mismatch near 0.3 %.
* lvt keeps the control node high enough for the dac cells to stay in saturation at twelve times the x1 current.
xdiode ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.2 m=16 mult=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1 with each stage tail

* start charge cancel
* the tails draw charge from ictl as their rails leave vdd at the start, and the fine dac reference then kept
* the ring fast for several ns. the rising en returns about the same charge through this cap.
xkick ictl en sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* enable inverter
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

xbias ictl en_b vbn vdd vss ring_bias

* stages, crossed at the wrap
xstage0 ph7 ph3 ph0 ph4 ictl vbn vdd vss ring_stage
xstage1 ph0 ph4 ph1 ph5 ictl vbn vdd vss ring_stage
xstage2 ph1 ph5 ph2 ph6 ictl vbn vdd vss ring_stage
xstage3 ph2 ph6 ph3 ph7 ictl vbn vdd vss ring_stage

* defined start
* en low cuts every stage's nmos tail and holds each stage at out_p low and out_n high.
* only stage 0 then disagrees with its input, so it moves first when en rises.
* its pmos tail still pulls ph0 against hold0 in idle, about one tail current, because leaving ph0 free let both outputs of stage 0
* sit high and some mismatch samples then stopped at a common-mode state after enable.
* the control diode and the dacs keep conducting while held, so ictl keeps its voltage through idle.
xhold0 ph0 en_b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ overpowers stage 0 at the top coarse code
xhold1 ph1 en_b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhold2 ph2 en_b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhold3 ph3 en_b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhold4 ph4 en vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=5 mult=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xhold5 ph5 en vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=5 mult=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xhold6 ph6 en vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=5 mult=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xhold7 ph7 en vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=5 mult=5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* matching dummies, held off, so every phase carries one pmos and one nmos drain
xdummy0 ph0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=5 mult=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdummy1 ph1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=5 mult=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdummy2 ph2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=5 mult=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdummy3 ph3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=5 mult=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdummy4 ph4 vss vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdummy5 ph5 vss vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdummy6 ph6 vss vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdummy7 ph7 vss vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends ring

.subckt ring_pair ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 ictl_s en_s ps0 ps1 ps2 ps3 ps4 ps5
+ ps6 ps7 vdd_m vdd_s vss

* master and slave rings, drawn as one common-centroid cell
* each ring has its own supply so that a bench can put grid resistance between them
xmaster ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 vdd_m vss ring
xslave ictl_s en_s ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7 vdd_s vss ring
.ends ring_pair
