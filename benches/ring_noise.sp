ring noise sources, ring held, with a replica stage for the noise that stays inside each stage
.include header.spice
.include cells.spice
.include replica.spice

vdd vdd 0 {vdd}
ichip vdd chip_ref 20u
xbias vdd chip_ref vcm ictle iref iref_spare vdd 0 lane_bias

* codes
$CODES

* held ring with both dacs
* en low stops the stages while the control diode and the dacs carry their running currents
vring_en ring_en 0 0
vdac_en dac_en 0 {vdd}
xcoarse iref c0 c1 c2 c3 c4 c5 c6 c7 dac_en coarse_out vdd 0 coarse_dac
xfine ictl f0 f1 f2 f3 f4 f5 f6 f7 f8 dac_en fine_out vdd 0 fine_dac
vcoarse_sense ictl coarse_out 0
vfine_sense ictl fine_out 0
* slave half under test
* the master half is held with its supply, enable and control node on ground, because a held half
* on vdd still draws about 160 uA from its hold devices through stage 0.
xpair 0 0 held0 held1 held2 held3 held4 held5 held6 held7 ictl ring_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 vdd 0 ring_pair
$PAIR_WIRING
cwictl ictl 0 20f $ wire estimate, dacs to ring
cwph0 ph0 0 10f $ wire estimate, ring to two clock buffers
cwph1 ph1 0 10f $ wire estimate, ring to two clock buffers
cwph2 ph2 0 10f $ wire estimate, ring to two clock buffers
cwph3 ph3 0 10f $ wire estimate, ring to two clock buffers
cwph4 ph4 0 10f $ wire estimate, ring to two clock buffers
cwph5 ph5 0 10f $ wire estimate, ring to two clock buffers
cwph6 ph6 0 10f $ wire estimate, ring to two clock buffers
cwph7 ph7 0 10f $ wire estimate, ring to two clock buffers
iinject 0 ictl dc 0 ac 1

* replica stage, the schematic's ring_stage under its own name
* its control gate follows ictl through a noiseless copy, so the replica adds only its own devices' noise.
* the copy is filtered by 1 ohm and 1 f behind a first controlled source, because a plain controlled source
* carried the control node's own noise into every replica path, which the sources on ictl already count once.
* both outputs are held at mid-rail, where the pull-up path feeds out_n and the pull-down path out_p.
esense ictl_sensed 0 ictl 0 1
rcopy_filter ictl_sensed ictl_filtered 1
ccopy_filter ictl_filtered 0 1
ecopy replica_ctl 0 ictl_filtered 0 1
vreplica_in_p replica_in_p 0 0
vreplica_in_n replica_in_n 0 {vdd}
* the replica stage's nmos tail takes its gate from a noiseless copy of a free replica bias branch, and a second
* replica branch, held at that voltage, gives the noise current of the shared bias node
vreplica_en_b replica_en_b 0 0
xbias_free replica_ctl replica_en_b replica_vbn_free vdd 0 ring_bias_replica
rbias_filter replica_vbn_free replica_vbn_filtered 1
cbias_filter replica_vbn_filtered 0 1
ebias_copy replica_vbn 0 replica_vbn_filtered 0 1
vbias_noise replica_vbn replica_vbn_held 0
xbias_held replica_ctl replica_en_b replica_vbn_held vdd 0 ring_bias_replica
hpull_bias pull_bias 0 vbias_noise 1
vpull_up replica_out_n_hold replica_out_n 0
vpull_down replica_out_p_hold replica_out_p 0
vhold_n replica_out_n_hold 0 {vdd/2}
vhold_p replica_out_p_hold 0 {vdd/2}
xreplica replica_in_p replica_in_n replica_out_p replica_out_n replica_ctl replica_vbn vdd 0 ring_stage_replica
hpull_up pull_up 0 vpull_up 1
hpull_down pull_down 0 vpull_down 1

* the sparse solver, because klu gives wrong noise in ngspice 45
.options sparse
.control
set wr_singlescale
set wr_vecnames
op
let control_current = i(vcoarse_sense) + i(vfine_sense)
print control_current
noise v(ictl) iinject dec 10 $FIRST $LAST
setplot noise1
wrdata control.txt inoise_spectrum onoise_spectrum
noise v(pull_up) iinject dec 10 $FIRST $LAST
setplot noise3
wrdata pull_up.txt onoise_spectrum
noise v(pull_down) iinject dec 10 $FIRST $LAST
setplot noise5
wrdata pull_down.txt onoise_spectrum
noise v(pull_bias) iinject dec 10 $FIRST $LAST
setplot noise7
wrdata bias.txt onoise_spectrum
.endc
.end
