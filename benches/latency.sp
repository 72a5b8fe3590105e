channel and equaliser latency, far-end driver to ctle output with eight samplers as load
.include header.spice
.include $CELLS
$PARENTS
.include $ROOT/benches/channel.spice
.include $ROOT/benches/driver.spice

* supplies and reference
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 20u

* far-end driver and channel
$DRIVER
xchp far_p pad_p 0 channel
xchn far_n pad_n 0 channel

* front end
xterm pad_p pad_n vcm vdd 0 rx_term
xbias en iref vcm ictle icoarse_s icoarse_m vdd 0 lane_bias
xctle pad_p pad_n eq_p eq_n en ictle vdd 0 ctle
cweqp eq_p 0 60f $ wire estimate, as in the lane
cweqn eq_n 0 60f $ wire estimate, as in the lane

* coarse dac inputs stand in as diodes
xmcs icoarse_s icoarse_s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcm icoarse_m icoarse_m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampler load, clocks held low and trims at mid code
vclock clock 0 0
vtrim_low low 0 0
vtrim_high high 0 {vdd}
xs0 eq_p eq_n clock low low low low low high out_p0 out_n0 en vdd 0 sampler
xs1 eq_p eq_n clock low low low low low high out_p1 out_n1 en vdd 0 sampler
xs2 eq_p eq_n clock low low low low low high out_p2 out_n2 en vdd 0 sampler
xs3 eq_p eq_n clock low low low low low high out_p3 out_n3 en vdd 0 sampler
xs4 eq_p eq_n clock low low low low low high out_p4 out_n4 en vdd 0 sampler
xs5 eq_p eq_n clock low low low low low high out_p5 out_n5 en vdd 0 sampler
xs6 eq_p eq_n clock low low low low low high out_p6 out_n6 en vdd 0 sampler
xs7 eq_p eq_n clock low low low low low high out_p7 out_n7 en vdd 0 sampler

.options klu
.tran 1p $TSTOP 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(eq_p) v(eq_n)
run
wrdata latency.txt v(eq_p) v(eq_n)
.endc
.end
