.subckt sampler in_p in_n clk trim0 trim1 trim2 trim3 trim4 trim5 out_p out_n en vdd vss

* input pair and clocked tail
Xin_p int_p in_p tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide for gm at low overdrive, keeps the trim step small
Xin_n int_n in_n tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xtail tail clk foot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ integration current, sets the aperture width at slow
Xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ wide so the enable costs little tail headroom

* regeneration
Xcn_p lat_p lat_n int_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcn_n lat_n lat_p int_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcp_p lat_p lat_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcp_n lat_n lat_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* precharge while clk is low
Xpl_p lat_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpl_n lat_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpi_p int_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpi_n int_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trim drivers
* every bit drives its capacitors from its own inverter, sized with the bit's weight, because the trim
* net bounces while int_p falls and a shared or weak driver costs the larger bits more capacitance
Xdn0 drive0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdp0 drive0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdn1 drive1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdp1 drive1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn2 drive2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdp2 drive2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdn3 drive3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xdp3 drive3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xdn4 drive4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xdp4 drive4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xdn5 drive5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
Xdp5 drive5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46

* trim dac, binary mos capacitors on int_p
* a capacitor is on while its inverted bit is low, so a high bit slows int_p and raises the threshold
* int_n carries an on copy of the msb and off copies of the rest, which centres the code at 32
* bits 2 to 5 are 1, 2, 4 and 8 units so that their ratios hold at every corner
* bit 1 and the unit are drawn at 0.26 and 0.47 um because the channel is about 0.04 um shorter than drawn
Xtp0 drive0 int_p drive0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp1 drive1 int_p drive1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp2 drive2 int_p drive2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp3 drive3 int_p drive3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp4 drive4 int_p drive4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtp5 drive5 int_p drive5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtn0 vdd int_n vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtn1 vdd int_n vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtn2 vdd int_n vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtn3 vdd int_n vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtn4 vdd int_n vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtn5 vss int_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch node buffers
* the sr latch must not load lat_p and lat_n directly, because its state then shifts the next decision
Xbp_p set lat_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbn_p set lat_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbp_n reset lat_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbn_n reset lat_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nor sr latch
Xsp1 set_stack set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsp2 out_n out_p set_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsn1 out_n set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn2 out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrp1 reset_stack reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrp2 out_p out_n reset_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrn1 out_p reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrn2 out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
