master and slave rings at equal codes, run one at a time
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
ichip vdd chip_ref 20u
xbias vdd chip_ref vcm ictle iref_s iref_m vdd 0 lane_bias

* equal codes on both rings
$CODES

* master runs first, then the slave, so neither can pull the other
vmaster_en master_source 0 $MASTER_ENABLE
rmaster_en master_source en_m 100
vslave_en slave_source 0 $SLAVE_ENABLE
rslave_en slave_source en_s 100

xcoarse_m iref_m c0 c1 c2 c3 c4 c5 c6 c7 vdd ictl_m vdd 0 coarse_dac
xfine_m ictl_m f0 f1 f2 f3 f4 f5 f6 f7 f8 vdd ictl_m vdd 0 fine_dac
xpair ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 ictl_s en_s ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7 vdd vdd 0 ring_pair
$PAIR_WIRING
cwictl_m ictl_m 0 20f $ wire estimate, dacs to ring
cwpm0 pm0 0 10f $ wire estimate, ring to two clock buffers
cwpm1 pm1 0 10f $ wire estimate, ring to two clock buffers
cwpm2 pm2 0 10f $ wire estimate, ring to two clock buffers
cwpm3 pm3 0 10f $ wire estimate, ring to two clock buffers
cwpm4 pm4 0 10f $ wire estimate, ring to two clock buffers
cwpm5 pm5 0 10f $ wire estimate, ring to two clock buffers
cwpm6 pm6 0 10f $ wire estimate, ring to two clock buffers
cwpm7 pm7 0 10f $ wire estimate, ring to two clock buffers

xcoarse_s iref_s c0 c1 c2 c3 c4 c5 c6 c7 vdd ictl_s vdd 0 coarse_dac
xfine_s ictl_s f0 f1 f2 f3 f4 f5 f6 f7 f8 vdd ictl_s vdd 0 fine_dac
cwictl_s ictl_s 0 20f $ wire estimate, dacs to ring
cwps0 ps0 0 10f $ wire estimate, ring to two clock buffers
cwps1 ps1 0 10f $ wire estimate, ring to two clock buffers
cwps2 ps2 0 10f $ wire estimate, ring to two clock buffers
cwps3 ps3 0 10f $ wire estimate, ring to two clock buffers
cwps4 ps4 0 10f $ wire estimate, ring to two clock buffers
cwps5 ps5 0 10f $ wire estimate, ring to two clock buffers
cwps6 ps6 0 10f $ wire estimate, ring to two clock buffers
cwps7 ps7 0 10f $ wire estimate, ring to two clock buffers

* phase loads, the equivalent of two clock buffers, which would double a sample's cpu
$LOAD

.save v(pm0) v(pm4) v(ps0) v(ps4)
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 5p $STOP 0 20p
wrdata $WAVE v(pm0) v(pm4) v(ps0) v(ps4)
.endc
.end
