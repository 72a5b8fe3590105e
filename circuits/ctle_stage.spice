.subckt ctle_stage in_p in_n out_p out_n en ibias vdd vss

* enable inverter
xmpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail reference
* a current through a load-type resistor is added to ibias, so the tail current tracks 1/r and vdd
* and the output common mode stays in 1.0 to 1.35 v where a fixed current would leave it
xmpr vref enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref vref ibias vss sky130_fd_pr__res_high_po w=0.5 l=70
xmnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnp ibias en ntail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmno ntail enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails
xmtp sp ntail vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=15 mult=15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.25 ma a side at typical
xmtn sn ntail vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=15 mult=15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair
* low threshold because the sources sit near 0.25 v at the slow corner and the tails need that headroom
xmip out_n in_p sp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ narrow, a wider pair overshoots the peaking
xmin out_p in_n sn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* degeneration
xrs sp sn vss sky130_fd_pr__res_high_po w=2 l=2.8 $ 655 ohm, dc gain near 0 db
xcs sp sn sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.9 pf, zero near 270 mhz

* loads
xrlp vdd out_p vss sky130_fd_pr__res_high_po w=10 l=14.5 $ 510 ohm, output pole sets the peak near 1.5 ghz
xrln vdd out_n vss sky130_fd_pr__res_high_po w=10 l=14.5
.ends ctle_stage
