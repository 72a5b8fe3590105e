.subckt lane pad_p pad_n iref en_bias en_ctle en_samplers en_slave en_master en_clkbuf rst_n cs0
+ cs1 cs2 cs3 cs4 cs5 cs6 cs7 fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 cm0 cm1 cm2 cm3 cm4 cm5 cm6
+ cm7 fm0 fm1 fm2 fm3 fm4 fm5 fm6 fm7 fm8 td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 td1_0 td1_1 td1_2
+ td1_3 td1_4 td1_5 td2_0 td2_1 td2_2 td2_3 td2_4 td2_5 td3_0 td3_1 td3_2 td3_3 td3_4 td3_5
+ te0_0 te0_1 te0_2 te0_3 te0_4 te0_5 te1_0 te1_1 te1_2 te1_3 te1_4 te1_5 te2_0 te2_1 te2_2
+ te2_3 te2_4 te2_5 te3_0 te3_1 te3_2 te3_3 te3_4 te3_5 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1
+ eq2 eq3 eq4 eq5 eq6 eq7 clk250 mdiv8 vdd vss

* pads, termination, bias
xterm pad_p pad_n vcm vdd vss rx_term
xbias en_bias iref vcm ictle icoarse_s icoarse_m vdd vss lane_bias

* equaliser
xctle pad_p pad_n eq_p eq_n en_ctle ictle vdd vss ctle
cweqp eq_p vss 60f $ wire estimate, ctle to eight samplers
cweqn eq_n vss 60f $ wire estimate, ctle to eight samplers

* ring pair, both rings on the lane supply
xpair ictl_m en_master pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 ictl_s en_slave ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7
+ vdd vdd vss ring_pair
$PAIR_WIRING

* slave tuning path
* both dacs stay enabled through idle, when the ring's own en stops only its stages.
* the control current then keeps every gate node of the tuning path at its voltage, so wake needs no resettling.
xcds icoarse_s cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 vdd ictl_s vdd vss coarse_dac
xfds ictl_s fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 vdd ictl_s vdd vss fine_dac
cwsctl ictl_s vss 20f $ wire estimate, dacs to ring
cwsph0 ps0 vss 10f $ wire estimate, ring to two clock buffers
cwsph1 ps1 vss 10f $ wire estimate, ring to two clock buffers
cwsph2 ps2 vss 10f $ wire estimate, ring to two clock buffers
cwsph3 ps3 vss 10f $ wire estimate, ring to two clock buffers
cwsph4 ps4 vss 10f $ wire estimate, ring to two clock buffers
cwsph5 ps5 vss 10f $ wire estimate, ring to two clock buffers
cwsph6 ps6 vss 10f $ wire estimate, ring to two clock buffers
cwsph7 ps7 vss 10f $ wire estimate, ring to two clock buffers

* slave clock buffers
xbufs0 ps0 ps4 en_clkbuf ck0 vdd vss clk_buf
xbufs1 ps1 ps5 en_clkbuf ck1 vdd vss clk_buf
xbufs2 ps2 ps6 en_clkbuf ck2 vdd vss clk_buf
xbufs3 ps3 ps7 en_clkbuf ck3 vdd vss clk_buf
xbufs4 ps4 ps0 en_clkbuf ck4 vdd vss clk_buf
xbufs5 ps5 ps1 en_clkbuf ck5 vdd vss clk_buf
xbufs6 ps6 ps2 en_clkbuf ck6 vdd vss clk_buf
xbufs7 ps7 ps3 en_clkbuf ck7 vdd vss clk_buf
cwck0 ck0 vss 40f $ wire estimate, buffer to sampler and demux
cwck1 ck1 vss 40f $ wire estimate, buffer to sampler and demux
cwck2 ck2 vss 40f $ wire estimate, buffer to sampler and demux
cwck3 ck3 vss 40f $ wire estimate, buffer to sampler and demux
cwck4 ck4 vss 40f $ wire estimate, buffer to sampler and demux
cwck5 ck5 vss 40f $ wire estimate, buffer to sampler and demux
cwck6 ck6 vss 40f $ wire estimate, buffer to sampler and demux
cwck7 ck7 vss 40f $ wire estimate, buffer to sampler and demux

* data samplers on even phases, edge samplers on odd
xsd0 eq_p eq_n ck0 td0_0 td0_1 td0_2 td0_3 td0_4 td0_5 d0 db0 en_samplers vdd vss sampler
xsd1 eq_p eq_n ck2 td1_0 td1_1 td1_2 td1_3 td1_4 td1_5 d1 db1 en_samplers vdd vss sampler
xsd2 eq_p eq_n ck4 td2_0 td2_1 td2_2 td2_3 td2_4 td2_5 d2 db2 en_samplers vdd vss sampler
xsd3 eq_p eq_n ck6 td3_0 td3_1 td3_2 td3_3 td3_4 td3_5 d3 db3 en_samplers vdd vss sampler
xse0 eq_p eq_n ck1 te0_0 te0_1 te0_2 te0_3 te0_4 te0_5 e0 eb0 en_samplers vdd vss sampler
xse1 eq_p eq_n ck3 te1_0 te1_1 te1_2 te1_3 te1_4 te1_5 e1 eb1 en_samplers vdd vss sampler
xse2 eq_p eq_n ck5 te2_0 te2_1 te2_2 te2_3 te2_4 te2_5 e2 eb2 en_samplers vdd vss sampler
xse3 eq_p eq_n ck7 te3_0 te3_1 te3_2 te3_3 te3_4 te3_5 e3 eb3 en_samplers vdd vss sampler

* demuxes and word-side clock
xdiv2 ck0 rst_n clk250 vdd vss div2
cwclk250 clk250 vss 60f $ wire estimate, to both demuxes and the logic
xdmd d0 d1 d2 d3 ck0 ck2 ck4 ck6 clk250 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 vdd vss demux4to8
xdme e0 e1 e2 e3 ck1 ck3 ck5 ck7 clk250 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 vdd vss demux4to8

* master tuning path with replica buffer load
xcdm icoarse_m cm0 cm1 cm2 cm3 cm4 cm5 cm6 cm7 vdd ictl_m vdd vss coarse_dac
xfdm ictl_m fm0 fm1 fm2 fm3 fm4 fm5 fm6 fm7 fm8 vdd ictl_m vdd vss fine_dac
cwmctl ictl_m vss 20f $ wire estimate, dacs to ring
cwmph0 pm0 vss 10f $ wire estimate, ring to two clock buffers
cwmph1 pm1 vss 10f $ wire estimate, ring to two clock buffers
cwmph2 pm2 vss 10f $ wire estimate, ring to two clock buffers
cwmph3 pm3 vss 10f $ wire estimate, ring to two clock buffers
cwmph4 pm4 vss 10f $ wire estimate, ring to two clock buffers
cwmph5 pm5 vss 10f $ wire estimate, ring to two clock buffers
cwmph6 pm6 vss 10f $ wire estimate, ring to two clock buffers
cwmph7 pm7 vss 10f $ wire estimate, ring to two clock buffers
xbufm0 pm0 pm4 en_clkbuf mck0 vdd vss clk_buf
xbufm1 pm1 pm5 en_clkbuf mck1 vdd vss clk_buf
xbufm2 pm2 pm6 en_clkbuf mck2 vdd vss clk_buf
xbufm3 pm3 pm7 en_clkbuf mck3 vdd vss clk_buf
xbufm4 pm4 pm0 en_clkbuf mck4 vdd vss clk_buf
xbufm5 pm5 pm1 en_clkbuf mck5 vdd vss clk_buf
xbufm6 pm6 pm2 en_clkbuf mck6 vdd vss clk_buf
xbufm7 pm7 pm3 en_clkbuf mck7 vdd vss clk_buf
cwmck0 mck0 vss 40f $ wire estimate, as on the slave side
xrepm0 mck0 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ replica of a sampler clk and a demux ck input
cwmck1 mck1 vss 40f $ wire estimate, as on the slave side
xrepm1 mck1 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ replica of a sampler clk and a demux ck input
cwmck2 mck2 vss 40f $ wire estimate, as on the slave side
xrepm2 mck2 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ replica of a sampler clk and a demux ck input
cwmck3 mck3 vss 40f $ wire estimate, as on the slave side
xrepm3 mck3 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ replica of a sampler clk and a demux ck input
cwmck4 mck4 vss 40f $ wire estimate, as on the slave side
xrepm4 mck4 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ replica of a sampler clk and a demux ck input
cwmck5 mck5 vss 40f $ wire estimate, as on the slave side
xrepm5 mck5 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ replica of a sampler clk and a demux ck input
cwmck6 mck6 vss 40f $ wire estimate, as on the slave side
xrepm6 mck6 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ replica of a sampler clk and a demux ck input
cwmck7 mck7 vss 40f $ wire estimate, as on the slave side
xrepm7 mck7 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ replica of a sampler clk and a demux ck input
xdiv8 mck0 rst_n mdiv8 vdd vss div8
.ends lane
