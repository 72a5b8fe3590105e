* ring_pair as a made-up extraction whose two rings differ on two nets only, for the mirror comparison's tests
.subckt ring_pair ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 ictl_s en_s ps0 ps1 ps2 ps3 ps4 ps5
+ ps6 ps7 vdd_m vdd_s vss
Cm0 ictl_m vss 71.0f
Cm1 en_m vss 19.0f
Cm2 vdd_m vss 180.0f
Cm3 pm0 vss 12.5f
Cm4 pm1 vss 12.5f
Cm5 pm2 vss 12.5f
Cm6 pm3 vss 12.5f
Cm7 pm4 vss 12.5f
Cm8 pm5 vss 12.5f
Cm9 pm6 vss 12.5f
Cm10 pm7 vss 12.5f
Cm11 xmaster_xstage0_rail_p vss 20.0f
Cm12 xmaster_xstage1_rail_p vss 20.0f
Cm13 xmaster_xstage2_rail_p vss 20.4f
Cm14 xmaster_xstage3_rail_p vss 20.0f
Cm15 xmaster_xstage0_rail_n vss 15.0f
Cm16 xmaster_xstage1_rail_n vss 15.0f
Cm17 xmaster_xstage2_rail_n vss 15.0f
Cm18 xmaster_xstage3_rail_n vss 15.0f
Cm19 xmaster_en_b vss 40.0f
Cm20 ictl_s vss 71.0f
Cm21 en_s vss 19.0f
Cm22 vdd_s vss 180.0f
Cm23 ps0 vss 12.5f
Cm24 ps1 vss 12.5f
Cm25 ps2 vss 12.5f
Cm26 ps3 vss 12.5f
Cm27 ps4 vss 12.5f
Cm28 ps5 vss 12.8f
Cm29 ps6 vss 12.5f
Cm30 ps7 vss 12.5f
Cm31 xslave_xstage0_rail_p vss 20.0f
Cm32 xslave_xstage1_rail_p vss 20.0f
Cm33 xslave_xstage2_rail_p vss 20.0f
Cm34 xslave_xstage3_rail_p vss 20.0f
Cm35 xslave_xstage0_rail_n vss 15.0f
Cm36 xslave_xstage1_rail_n vss 15.0f
Cm37 xslave_xstage2_rail_n vss 15.0f
Cm38 xslave_xstage3_rail_n vss 15.0f
Cm39 xslave_en_b vss 40.0f
Cm40 ictl_m ictl_s 0.004f
.ends ring_pair
