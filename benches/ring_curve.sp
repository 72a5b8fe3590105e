ring frequency against control current
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
ren en_source en 100

* an ideal sink stands in for the dacs, which only add drain capacitance to the control node
isink ictl 0 100u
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

.control
set wr_singlescale
set wr_vecnames
$SWEEP
.endc
.end
