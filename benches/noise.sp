front end output noise, driver and channel at rest
.include header.spice
.include cells.spice
.include $ROOT/circuits/ctle.spice
.include $ROOT/benches/channel.spice
.include $ROOT/benches/driver.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 20u

vdrive_p drive_p 0 dc 0 ac 1
vdrive_n drive_n 0 dc 0
xdrv drive_p drive_n far_p far_n 0 driver
xchp far_p pad_p 0 channel
xchn far_n pad_n 0 channel
xbias en iref vcm ictle icoarse_s icoarse_m vdd 0 lane_bias
xterm pad_p pad_n vcm vdd 0 rx_term
xctle pad_p pad_n out_p out_n en ictle vdd 0 ctle
xmcs icoarse_s icoarse_s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcm icoarse_m icoarse_m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
csamp_p out_p 0 $SAMPLER_LOAD
csamp_n out_n 0 $SAMPLER_LOAD
cwire_p out_p 0 60f
cwire_n out_n 0 60f

* klu gives wrong noise in ngspice 45, so this deck keeps the sparse solver
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out_p, out_n) vdrive_p dec 40 1e6 4e10
setplot noise1
wrdata $WAVE onoise_spectrum
.endc
.end
