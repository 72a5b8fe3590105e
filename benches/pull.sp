ring pair on one supply network, master and slave from ideal control currents
.include header.spice
.include $NETLIST

* package and grid
* one bond wire of about 1 mm to each of vdd and vss in a wire-bonded qfn, 1 nh and 0.1 ohm each.
* 100 pf of on-chip decoupling at the pads (mos capacitors of about 0.012 mm2), and the grid from there to each
* ring's own vdd strap and to the cell's one vss tap. the tank of the two wires and the decoupling rings near 356 mhz
* and decays in about 20 ns.
vsupply package_vdd 0 {vdd}
lbond_vdd package_vdd bond_vdd 1n
rbond_vdd bond_vdd chip_vdd 0.1
lbond_vss 0 bond_vss 1n
rbond_vss bond_vss chip_vss 0.1
cdecouple chip_vdd chip_vss 100p
rgrid_master chip_vdd vdd_m 1
rgrid_slave chip_vdd vdd_s 1
rgrid_vss chip_vss vss 0.5

* control currents
* ideal sinks stand in for the dacs, which only add drain capacitance to the control node
isink_master ictl_m vss $MASTER_CURRENT
isink_slave ictl_s vss $SLAVE_CURRENT

* enables, 50 ps edge behind 100 ohm as in the ring decks
ven_master en_m_source vss $MASTER_ENABLE
ren_master en_m_source en_m 100
ven_slave en_s_source vss $SLAVE_ENABLE
ren_slave en_s_source en_s 100

xpair ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 ictl_s en_s ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7 vdd_m vdd_s vss
+ ring_pair
$PAIR_WIRING

* phase loads
$LOAD

.save v(ps0) v(ps4) v(pm0) v(pm4) v(vdd_s) v(vss)
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 1p $STOP 0 $LARGEST
let slave = v(ps0) - v(ps4)
let master = v(pm0) - v(pm4)
let slave_supply = v(vdd_s) - v(vss)
wrdata $WAVE slave master slave_supply
.endc
.end
