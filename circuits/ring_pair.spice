.subckt ring_pair ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 ictl_s en_s ps0 ps1 ps2 ps3 ps4 ps5
+ ps6 ps7 vdd_m vdd_s vss

* master and slave rings, drawn as one common-centroid cell
* each ring has its own supply so that a bench can put grid resistance between them
xmaster ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 vdd_m vss ring
xslave ictl_s en_s ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7 vdd_s vss ring
.ends ring_pair
