.subckt ring ictl en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* control diode
* lvt keeps the control node near 1 V, which leaves the dac cells in saturation.
* the diode moves every tail of the ring at once, so it is large, long and at a gm/id near 5.5 for its matching,
* and it carries twice a tail's current to reach that area without wider tails, whose drain capacitance speeds the ring.
xdiode ictl ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=4.2 m=64 mult=64 ad=0.609 as=0.609 pd=4.78 ps=4.78
cwictl ictl vss 20f $ wire estimate, dacs to ring

* nmos tail bias, shared by the stages
* the copy and the diode move every nmos tail at once, so they are built from the tail units at the tails' density
xbias_p bias_d ictl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.1 l=4.2 m=64 mult=64 ad=0.609 as=0.609 pd=4.78 ps=4.78
xbias_switch vbn en_b bias_d vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the copy keeps conducting into ground while the ring is held. opened instead, it went from triode to saturation at
* each start and its channel charge pulled ictl, which left the periods 5 % short for about 25 ns.
xbias_dump bias_d en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=3.4 m=16 mult=16 ad=0.493 as=0.493 pd=3.98 ps=3.98

* idle
* en_b high steers the bias copy to ground and grounds vbn, which cuts every nmos tail. the pmos tails stay on ictl.
* a switch in either tail's path took the tail's drain capacitance off its rail and moved the frequency by tens of percent.
xbias_off vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the copy alone took about 8 ns to charge the tails' gates from ground, so the rising en returns about that charge
xkick_bias vbn en sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* start charge cancel
* the pmos tails draw gate charge from ictl as their rails leave vdd at the start, and the slow control node then kept
* the ring fast for tens of ns. the rising en returns about the same charge through this cap.
xkick ictl en sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* enable inverter
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stages, crossed at the wrap
xstage0 ph7 ph3 ph0 ph4 ictl vbn vdd vss ring_stage
xstage1 ph0 ph4 ph1 ph5 ictl vbn vdd vss ring_stage
xstage2 ph1 ph5 ph2 ph6 ictl vbn vdd vss ring_stage
xstage3 ph2 ph6 ph3 ph7 ictl vbn vdd vss ring_stage

* defined start
* en low cuts the nmos tails and their bias branch and holds each stage at out_p low and out_n high.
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

* phase wires
cwph0 ph0 vss 10f $ wire estimate, ring to two clock buffers
cwph1 ph1 vss 10f $ wire estimate, ring to two clock buffers
cwph2 ph2 vss 10f $ wire estimate, ring to two clock buffers
cwph3 ph3 vss 10f $ wire estimate, ring to two clock buffers
cwph4 ph4 vss 10f $ wire estimate, ring to two clock buffers
cwph5 ph5 vss 10f $ wire estimate, ring to two clock buffers
cwph6 ph6 vss 10f $ wire estimate, ring to two clock buffers
cwph7 ph7 vss 10f $ wire estimate, ring to two clock buffers
.ends ring
