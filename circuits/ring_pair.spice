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

.subckt ring ictl en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* control diode
* lvt keeps the control node near 1.1 V, which leaves the dac cells in saturation
xdiode ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with each stage tail

* start charge cancel
* the tails draw a few fc from ictl as their rails leave vdd at the start, and the fine dac reference then kept
* the ring 200 ppm fast for 15 ns. the rising en returns about the same charge through this cap.
xkick ictl en sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3

* enable inverter
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stages, crossed at the wrap
xstage0 ph7 ph3 ph0 ph4 ictl en_b vdd vss ring_stage
xstage1 ph0 ph4 ph1 ph5 ictl en_b vdd vss ring_stage
xstage2 ph1 ph5 ph2 ph6 ictl en_b vdd vss ring_stage
xstage3 ph2 ph6 ph3 ph7 ictl en_b vdd vss ring_stage

* defined start
* en low cuts every stage's nmos tail and bias branch and holds each stage at out_p low and out_n high.
* only stage 0 then disagrees with its input, so it moves first when en rises.
* its pmos tail still pulls ph0 against hold0 in idle, about one tail current, because leaving ph0 free let both outputs of stage 0
* sit high and some mismatch samples then stopped at a common-mode state after enable.
* the control diode and the dacs keep conducting while held, so ictl keeps its voltage through idle.
xhold0 ph0 en_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ overpowers stage 0 at 200 uA of control current
xhold1 ph1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xhold2 ph2 en_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xhold3 ph3 en_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xhold4 ph4 en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhold5 ph5 en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhold6 ph6 en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhold7 ph7 en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* matching dummies, held off, so every phase carries one pmos and one nmos drain
xdummy0 ph0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy1 ph1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy2 ph2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy3 ph3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy4 ph4 vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdummy5 ph5 vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdummy6 ph6 vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdummy7 ph7 vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends ring

.subckt ring_pair ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 ictl_s en_s ps0 ps1 ps2 ps3 ps4 ps5
+ ps6 ps7 vdd_m vdd_s vss

* master and slave rings, drawn as one common-centroid cell
* each ring has its own supply so that a bench can put grid resistance between them
xmaster ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 vdd_m vss ring
xslave ictl_s en_s ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7 vdd_s vss ring
.ends ring_pair
