.subckt ring_stage in_p in_n out_p out_n ictl vbn vdd vss

* starving sources
* both tails are units of the control diode's and the bias diode's own geometry, 1:1, so every tail copies the
* control current through matched devices at the same density.
* the pmos unit is 0.55 um long because the gates on ictl set its settling after a coarse step. at l = 1.1 and 2.2 the
* coarse step kick read 0.064 and 0.107 ui against the project's 0.05. it is 24 um wide so that the tails keep the rails
* near the supply at the top of the coarse range, where the 12 um unit left the fine range at code 255 at 2.7 % at slow.
xtail_p rail_p ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.55 m=16 mult=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xtail_n rail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 m=8 mult=8 ad=8.12 as=8.12 pd=56.58 ps=56.58

* inverters
* about 28 times the x1 inverters. with the drawn wiring the ring needs about 1.6 ma of control current for 500 mhz,
* which holds its walk over one word near 1.3 ps at typical.
xinv_pa out_n in_p rail_p vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinv_na out_n in_p rail_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=3 mult=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinv_pb out_p in_n rail_p vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=10 mult=10 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinv_nb out_p in_n rail_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=3 mult=3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cross-coupled keepers
xkeep_pa out_n out_p rail_p vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 m=2 mult=2 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ a fifth of the inverter, enough to hold the pair complementary
xkeep_na out_n out_p rail_n vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
xkeep_pb out_p out_n rail_p vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 m=2 mult=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
xkeep_nb out_p out_n rail_n vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
.ends ring_stage

.subckt ring_bias ictl en_b vbn vdd vss

* one copy of the control current into the shared nmos bias diode
* the copy and the diode are units of the tails at 2:1, so every nmos tail carries the control current. at 1:1 the
* shared node's own noise, common to the four tails, walked 1.0 ps over one word alone, and twice the branch current halves its power.
* vbn carries only the gates of the diode and four tails (about 12 pf) and recharges in a few ns at restart.
xcopy copy_d ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.55 m=32 mult=32 ad=6.96 as=6.96 pd=48.58 ps=48.58
xswitch vbn en_b copy_d vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=8 mult=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdiode_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 m=16 mult=16 ad=8.12 as=8.12 pd=56.58 ps=56.58

* idle
* en_b high opens the copy and grounds vbn, which cuts every nmos tail. the pmos tails stay on ictl.
* a switch in either tail's path took the tail's drain capacitance off its rail and moved the frequency by tens of percent.
xoff vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ring_bias

.subckt ring ictl en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* control diode
* 16 units of 13.2 um2 (211 um2). the diode's share of the ring mismatch is the largest of the path, and a longer unit
* would lower it only at the cost of the coarse step kick (see the stage tails).
* lvt keeps the control node high enough for the dac cells to stay in saturation at the top of the coarse range.
xdiode ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.55 m=16 mult=16 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1:1 with each stage tail

* start charge cancel
* the tails draw charge from ictl as their rails leave vdd at the start, and the fine dac reference then kept
* the ring fast for several ns. the rising en returns about the same charge through this cap, twelve times the x1 area.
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
