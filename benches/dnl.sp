fine dac output current at dc, codes in the order of a reflected gray path, into the ring's control diode
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
ichip vdd chip_ref 20u
xbias vdd chip_ref vcm ictle iref iref_spare vdd 0 lane_bias
ven en 0 {vdd}

* coarse code of the slave near 500 mhz
$COARSE

* fine code, one code a sweep point
vindex index 0 0
bcode code 0 v = pwl(v(index), $PATH)
bf0 f0 0 v = $VDD*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bf1 f1 0 v = $VDD*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bf2 f2 0 v = $VDD*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bf3 f3 0 v = $VDD*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bf4 f4 0 v = $VDD*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bf5 f5 0 v = $VDD*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bf6 f6 0 v = $VDD*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
bf7 f7 0 v = $VDD*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
bf8 f8 0 v = $VDD*(floor((v(code)+0.5)/256) - 2*floor((v(code)+0.5)/512))

* dacs into the ring's own control diode
* the held ring adds no dc load on ictl beyond this diode, and its other devices only cost time.
xcoarse iref c0 c1 c2 c3 c4 c5 c6 c7 en coarse_out vdd 0 coarse_dac
xfine ictl f0 f1 f2 f3 f4 f5 f6 f7 f8 en fine_out vdd 0 fine_dac
vcoarse_sense ictl coarse_out 0
vfine_sense ictl fine_out 0
$DIODE

* warm start
* in hs compatibility every dc point starts cold, but a sweep with an event-driven instance starts each point from the last.
.model warm_bridge adc_bridge(in_low=0.6 in_high=1.2)
awarm [en] [en_digital] warm_bridge

* no device bypass, because with it the sweep at fs, 1.89 v and -40 c settled on a false point 6e5 lsb away
* the higher iteration limits let every point at -40 c converge from the last one. with the defaults one point at ff,
* 1.89 v failed gmin and source stepping and kept an unconverged value 5.9 lsb off
* below 0 c the first point at some coarse codes (81 at ff, 1.89 v, -40 c) failed gmin and source stepping until
* every node had a 1 tohm shunt, which moves the sweep at code 78 by under 0.01 lsb
* gmin and source stepping are the simulator's own adaptive ones. the fixed fifty-step ladders of both failed at about
* ten points of the sweep at code 81 at ff, 1.89 v and -40 c, and the transient start that followed settled on false
* points up to 400 lsb away. the adaptive ones converge at every point there and at code 78, with the same figures
.option klu itl1=500 itl2=500 $SHUNT
.control
set wr_singlescale
set wr_vecnames
dc vindex 0 $LAST 1
let fine = i(vfine_sense)
let control = i(vcoarse_sense) + i(vfine_sense)
wrdata $WAVE v(code) fine control
.endc
.end
