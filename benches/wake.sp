both rings' tuning paths through a long idle and a wake
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
ichip vdd chip_ref 20u

* bias enable falls for idle and returns at wake, 100 ps edges behind 100 ohm
vbias_en bias_source 0 $BIAS_ENABLE
rbias_en bias_source en_bias 100
xbias en_bias chip_ref vcm ictle iref_s iref_m vdd 0 lane_bias
* the two ctle stages' bias diodes
xctle_bias ictle ictle 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rings held through idle and restarted after the bias time
vring_en ring_source 0 $RING_ENABLE
rring_en ring_source en_ring 100

* codes
$CODES

* ring pair, both halves on the dacs
xpair ictl_m en_ring pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 ictl_s en_ring ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7 vdd vdd 0 ring_pair
$PAIR_WIRING

* dacs enabled throughout, as wired in the lane
xcoarse_s iref_s cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 vdd coarse_s vdd 0 coarse_dac
xfine_s ictl_s fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 vdd fine_s vdd 0 fine_dac
vcoarse_sense_s ictl_s coarse_s 0
vfine_sense_s ictl_s fine_s 0
cwictl_s ictl_s 0 20f $ wire estimate, dacs to ring
cwps0 ps0 0 10f $ wire estimate, ring to two clock buffers
cwps1 ps1 0 10f $ wire estimate, ring to two clock buffers
cwps2 ps2 0 10f $ wire estimate, ring to two clock buffers
cwps3 ps3 0 10f $ wire estimate, ring to two clock buffers
cwps4 ps4 0 10f $ wire estimate, ring to two clock buffers
cwps5 ps5 0 10f $ wire estimate, ring to two clock buffers
cwps6 ps6 0 10f $ wire estimate, ring to two clock buffers
cwps7 ps7 0 10f $ wire estimate, ring to two clock buffers

xcoarse_m iref_m cm0 cm1 cm2 cm3 cm4 cm5 cm6 cm7 vdd coarse_m vdd 0 coarse_dac
xfine_m ictl_m fm0 fm1 fm2 fm3 fm4 fm5 fm6 fm7 fm8 vdd fine_m vdd 0 fine_dac
vcoarse_sense_m ictl_m coarse_m 0
vfine_sense_m ictl_m fine_m 0
cwictl_m ictl_m 0 20f $ wire estimate, dacs to ring
cwpm0 pm0 0 10f $ wire estimate, ring to two clock buffers
cwpm1 pm1 0 10f $ wire estimate, ring to two clock buffers
cwpm2 pm2 0 10f $ wire estimate, ring to two clock buffers
cwpm3 pm3 0 10f $ wire estimate, ring to two clock buffers
cwpm4 pm4 0 10f $ wire estimate, ring to two clock buffers
cwpm5 pm5 0 10f $ wire estimate, ring to two clock buffers
cwpm6 pm6 0 10f $ wire estimate, ring to two clock buffers
cwpm7 pm7 0 10f $ wire estimate, ring to two clock buffers

* clock buffer loads
$LOAD

.save i(vcoarse_sense_s) i(vfine_sense_s) i(vcoarse_sense_m) i(vfine_sense_m) v(ps0) v(ps4) v(pm0) v(pm4)
.options klu
.control
set wr_singlescale
set wr_vecnames
tran $STEP $STOP 0 $MAX_STEP
let control_s = i(vcoarse_sense_s) + i(vfine_sense_s)
let control_m = i(vcoarse_sense_m) + i(vfine_sense_m)
wrdata $WAVE control_s control_m v(ps0) v(ps4) v(pm0) v(pm4)
.endc
.end
