slave ring at its control current with seeded noise currents sized from its noise run
.include header.spice
.include cells.spice
.include $ROOT/circuits/ring.spice

vdd vdd 0 {vdd}
ven en_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
ren en_source en 100

* an ideal sink carries the dacs' current, since their noise is in the control node's source and their
* devices would take four fifths of the run
isink ictl 0 $SINK
xring ictl en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring

* phase loads
$LOAD

* noise currents
$SOURCES

.save v(ph0) v(ph4)
.options klu
.control
set wr_singlescale
set wr_vecnames
setseed $SEED
tran 1p $STOP 0 $LARGEST
wrdata $WAVE v(ph0) v(ph4)
.endc
.end
