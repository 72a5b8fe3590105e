ring with coarse and fine dacs, frequency and phases at one code pair
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
* reference through the lane's own bias block, whose mirror sets the coarse current in the lane
ichip vdd chip_ref 20u
xbias vdd chip_ref vcm ictle iref iref_spare vdd 0 lane_bias

* codes
$CODES

* ring enable, 50 ps edge behind 100 ohm
ven en_source 0 $ENABLE
ren en_source en 100
* the dacs stay enabled while the ring is held, so it starts on a settled control node
vdac_en dac_en 0 {vdd}

xcoarse iref c0 c1 c2 c3 c4 c5 c6 c7 dac_en coarse_out vdd 0 coarse_dac
xfine ictl f0 f1 f2 f3 f4 f5 f6 f7 f8 dac_en fine_out vdd 0 fine_dac
vcoarse_sense ictl coarse_out 0
vfine_sense ictl fine_out 0
* slave half under test
* the master half is held with its supply, enable and control node on ground, because a held half
* on vdd still draws about 160 uA from its hold devices through stage 0.
xpair 0 0 held0 held1 held2 held3 held4 held5 held6 held7 ictl en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 vdd 0 ring_pair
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

* phase loads
$LOAD

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vdd) v(ictl)
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 1p $STOP 0 $LARGEST
wrdata $WAVE v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vdd) v(ictl)
.endc
.end
