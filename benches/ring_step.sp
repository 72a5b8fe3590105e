ring with coarse and fine dacs, one coarse code step in the running ring
.include header.spice
.include cells.spice
.include $ROOT/circuits/ring.spice

vdd vdd 0 {vdd}
* reference through the lane's own bias block, as in the frequency deck
ichip vdd chip_ref 20u
xbias vdd chip_ref vcm ictle iref iref_spare vdd 0 lane_bias

* codes, the coarse code held or stepped once
$CODES

ven en_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
ren en_source en 100
vdac_en dac_en 0 {vdd}

xcoarse iref c0 c1 c2 c3 c4 c5 c6 c7 dac_en coarse_out vdd 0 coarse_dac
xfine ictl f0 f1 f2 f3 f4 f5 f6 f7 f8 dac_en fine_out vdd 0 fine_dac
vcoarse_sense ictl coarse_out 0
vfine_sense ictl fine_out 0
xring ictl en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring

* phase loads
$LOAD

.save v(ph0) v(ph4) v(ictl)
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 1p $STOP 0 20p
wrdata $WAVE v(ph0) v(ph4) v(ictl)
.endc
.end
