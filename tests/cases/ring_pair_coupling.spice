* ring_pair as a made-up extraction with round numbers, for the coupling reader's tests
.subckt ring_pair ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 ictl_s en_s ps0 ps1 ps2 ps3 ps4 ps5
+ ps6 ps7 vdd_m vdd_s vss
X0 ictl_m ictl_m vdd_m vdd_m sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
Cw0 ictl_m vss 9e-14
Cw1 ictl_m vdd_m 10f
Cw2 ictl_s vss 5e-14
Cw3 en_s ictl_s 1e-14
Cw4 xmaster_xstage1_vbn vss 1.4e-14
Cw5 ps3 ictl_m 3e-18
Cw6 xmaster_xstage1_vbn ictl_s 6e-18
Cw7 pm0 vss 2e-14
Cw8 pm1 vss 2e-14
Cw9 pm2 vss 2e-14
Cw10 pm3 vss 2e-14
Cw11 pm4 vss 2e-14
Cw12 pm5 vss 2e-14
Cw13 pm6 vss 2e-14
Cw14 pm7 vss 2e-14
Cw15 ps0 vss 3e-14
Cw16 ps1 vss 3e-14
Cw17 ps2 vss 3e-14
Cw18 ps3 vss 3e-14
Cw19 ps4 vss 3e-14
Cw20 ps5 vss 3e-14
Cw21 ps6 vss 3e-14
Cw22 ps7 vss 3e-14
Cw23 vdd_m vdd_s 1e-18
Cw24 vdd_m vss 2e-13
Cw25 vdd_s vss 2e-13
Cw26 en_m vss 1e-14
Cw27 xslave_xstage1_vbn vss 1.4e-14
.ends ring_pair
