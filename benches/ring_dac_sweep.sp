control current at every coarse code by operating points
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
* reference through the lane's own bias block, as in the frequency deck
ichip vdd chip_ref 20u
xbias vdd chip_ref vcm ictle iref iref_spare vdd 0 lane_bias
ven en 0 {vdd}
* ring held, so every point converges quickly from the last and the control diode carries the same current as in a running ring
vring_en ring_en 0 0

* coarse code from one swept source
vcode code 0 0
bc0 c0 0 v = $VDD*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bc1 c1 0 v = $VDD*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bc2 c2 0 v = $VDD*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bc3 c3 0 v = $VDD*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bc4 c4 0 v = $VDD*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bc5 c5 0 v = $VDD*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bc6 c6 0 v = $VDD*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
bc7 c7 0 v = $VDD*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
$CODES

xcoarse iref c0 c1 c2 c3 c4 c5 c6 c7 en coarse_out vdd 0 coarse_dac
xfine ictl f0 f1 f2 f3 f4 f5 f6 f7 f8 en fine_out vdd 0 fine_dac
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
* phases pinned at their held levels
* below 0 c the hold devices fighting stage 0's keepers stalled gmin stepping at a gmin near 1e-4 at scattered codes.
* no phase carries dc current into ictl, so the pins move the control current by under 1e-4 of a step at typical and slow.
vpin0 ph0 0 0
vpin1 ph1 0 0
vpin2 ph2 0 0
vpin3 ph3 0 0
vpin4 ph4 0 {vdd}
vpin5 ph5 0 {vdd}
vpin6 ph6 0 {vdd}
vpin7 ph7 0 {vdd}

* warm start
* in hs compatibility every dc point starts cold, but a sweep with an event-driven instance starts each point from the last.
.model warm_bridge adc_bridge(in_low=0.6 in_high=1.2)
awarm [en] [en_digital] warm_bridge

.option klu $SWEEP_OPTIONS
.control
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
let total = i(vcoarse_sense) + i(vfine_sense)
wrdata $WAVE total
.endc
.end
