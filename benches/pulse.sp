pulse response of driver, channel, termination and ctle, two copies differing in one bit
.include header.spice
.include cells.spice
.include $ROOT/circuits/ctle.spice
.include $ROOT/benches/channel.spice
.include $ROOT/benches/driver.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}

* both copies step to a zero, copy b sends one bit of one in the middle
$SOURCES

.subckt front drive_p drive_n out_p out_n en vdd vss
iref vdd iref 20u
xdrv drive_p drive_n far_p far_n vss driver
xchp far_p pad_p vss channel
xchn far_n pad_n vss channel
xbias en iref vcm ictle icoarse_s icoarse_m vdd vss lane_bias
xterm pad_p pad_n vcm vdd vss rx_term
xctle pad_p pad_n out_p out_n en ictle vdd vss ctle
* coarse dac inputs stand in as diodes
xmcs icoarse_s icoarse_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcm icoarse_m icoarse_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* eight sampler inputs from the sampler bench, and 60 ff of wire a side
csamp_p out_p vss $SAMPLER_LOAD
csamp_n out_n vss $SAMPLER_LOAD
cwire_p out_p vss 60f
cwire_n out_n vss 60f
.ends front

xa a_p a_n outa_p outa_n en vdd 0 front
xb b_p b_n outb_p outb_n en vdd 0 front

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outa_p) v(outa_n) v(outb_p) v(outb_n)
tran 1p $STOP 0 $TMAX
wrdata $WAVE v(outa_p) v(outa_n) v(outb_p) v(outb_n)
.endc
.end
