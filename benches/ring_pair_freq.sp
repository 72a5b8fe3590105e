slave ring of the drawn pair free-running at the coarse dac's top control current, master held

.param ictl_top=2.4585m

vdd_m vdd_m 0 {vdd}
vdd_s vdd_s 0 {vdd}

* control current drawn by an ideal sink in place of the dacs
im ictl_m 0 {ictl_top}
is ictl_s 0 {ictl_top}

* master held, slave enabled at 1 ns
vm_en en_m 0 0
vs_en en_s 0 pulse(0 {vdd} 1n 50p 50p 1 2)

xpair ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 ictl_s en_s ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7
+ vdd_m vdd_s 0 ring_pair
$PAIR_WIRING

* lane wiring and two clock buffer inputs on each slave phase
cw0 ps0 0 10f
cw1 ps1 0 10f
cw2 ps2 0 10f
cw3 ps3 0 10f
cw4 ps4 0 10f
cw5 ps5 0 10f
cw6 ps6 0 10f
cw7 ps7 0 10f
cb0 ps0 0 4.5f
cb1 ps1 0 4.5f
cb2 ps2 0 4.5f
cb3 ps3 0 4.5f
cb4 ps4 0 4.5f
cb5 ps5 0 4.5f
cb6 ps6 0 4.5f
cb7 ps7 0 4.5f

.save v(ps0)
.options klu
.tran 5p 50n 0 20p

* five periods after the start has settled
.meas tran t_first when v(ps0)={vdd/2} rise=3
.meas tran t_last when v(ps0)={vdd/2} rise=8
.meas tran slave_freq_mhz param='5/(t_last-t_first)/1e6'
.end
