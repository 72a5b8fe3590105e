control current at one coarse code and every so many fine codes
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
* reference through the lane's own bias block, as in the frequency deck
ichip vdd chip_ref 20u
xbias vdd chip_ref vcm ictle iref iref_spare vdd 0 lane_bias
ven en 0 {vdd}
* ring held, as in the coarse sweep, so both sweeps read the same control diode
vring_en ring_en 0 0

* fine code from one swept source, the sweep's last point held at the top code
vcode code 0 0
bf0 f0 0 v = $VDD*(floor((min(v(code), 511)+0.5)/1) - 2*floor((min(v(code), 511)+0.5)/2))
bf1 f1 0 v = $VDD*(floor((min(v(code), 511)+0.5)/2) - 2*floor((min(v(code), 511)+0.5)/4))
bf2 f2 0 v = $VDD*(floor((min(v(code), 511)+0.5)/4) - 2*floor((min(v(code), 511)+0.5)/8))
bf3 f3 0 v = $VDD*(floor((min(v(code), 511)+0.5)/8) - 2*floor((min(v(code), 511)+0.5)/16))
bf4 f4 0 v = $VDD*(floor((min(v(code), 511)+0.5)/16) - 2*floor((min(v(code), 511)+0.5)/32))
bf5 f5 0 v = $VDD*(floor((min(v(code), 511)+0.5)/32) - 2*floor((min(v(code), 511)+0.5)/64))
bf6 f6 0 v = $VDD*(floor((min(v(code), 511)+0.5)/64) - 2*floor((min(v(code), 511)+0.5)/128))
bf7 f7 0 v = $VDD*(floor((min(v(code), 511)+0.5)/128) - 2*floor((min(v(code), 511)+0.5)/256))
bf8 f8 0 v = $VDD*(floor((min(v(code), 511)+0.5)/256) - 2*floor((min(v(code), 511)+0.5)/512))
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
* phases pinned at their held levels, as in the coarse sweep
vpin0 ph0 0 0
vpin1 ph1 0 0
vpin2 ph2 0 0
vpin3 ph3 0 0
vpin4 ph4 0 {vdd}
vpin5 ph5 0 {vdd}
vpin6 ph6 0 {vdd}
vpin7 ph7 0 {vdd}
cwictl ictl 0 20f $ wire estimate, dacs to ring
cwph0 ph0 0 10f $ wire estimate, ring to two clock buffers
cwph1 ph1 0 10f $ wire estimate, ring to two clock buffers
cwph2 ph2 0 10f $ wire estimate, ring to two clock buffers
cwph3 ph3 0 10f $ wire estimate, ring to two clock buffers
cwph4 ph4 0 10f $ wire estimate, ring to two clock buffers
cwph5 ph5 0 10f $ wire estimate, ring to two clock buffers
cwph6 ph6 0 10f $ wire estimate, ring to two clock buffers
cwph7 ph7 0 10f $ wire estimate, ring to two clock buffers

* warm start
* in hs compatibility every dc point starts cold, but a sweep with an event-driven instance starts each point from the last.
.model warm_bridge adc_bridge(in_low=0.6 in_high=1.2)
awarm [en] [en_digital] warm_bridge

.option klu $SWEEP_OPTIONS
.control
set wr_singlescale
set wr_vecnames
dc vcode 0 $TOP $STEP
let total = i(vcoarse_sense) + i(vfine_sense)
wrdata $WAVE total
.endc
.end
