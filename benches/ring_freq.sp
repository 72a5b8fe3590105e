ring with coarse and fine dacs, frequency and phases at one code pair
.include header.spice
.include cells.spice
.include $ROOT/circuits/ring.spice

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
xring ictl en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring

* phase loads
$LOAD

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vdd) v(ictl)
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 1p $STOP 0 20p
wrdata $WAVE v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) i(vdd) v(ictl)
.endc
.end
