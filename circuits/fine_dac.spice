.subckt fine_dac iref f0 f1 f2 f3 f4 f5 f6 f7 f8 en iout vdd vss

* reference from the ring control node
* iref is the gate of the ring's own control diode, so this branch copies an eighth of the total control current.
* the fine step is then a fixed fraction of the ring current at every corner and coarse code.
xref_p ref_s iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:8 against the ring diode
* en opens the reference branch, which leaves every cell and the dump node without current in idle.
* the ring diode is idle too then, so ref_d resettles on wake whatever en does here.
xref_enable ref_d en ref_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n ref_d ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=640 mult=640 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one unit is 1.95e-4 of the control current, for 3.6 % at the slow corner's top coarse code
* small units hold this node to about 15 ns, so the fine loop settles within the restart time. their mismatch is large.

* dump ballast
* a fixed 256 units keep the dump current within 1.7:1 from code 128 to 384, so dump stays within about 30 mV of iout.
xballast dump ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=256 mult=256 ad=0.15 as=0.15 pd=1.58 ps=1.58

* binary cells
xcell0 cell_d0 ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=1 mult=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcell1 cell_d1 ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=2 mult=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcell2 cell_d2 ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=4 mult=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcell3 cell_d3 ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=8 mult=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcell4 cell_d4 ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=16 mult=16 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcell5 cell_d5 ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=32 mult=32 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcell6 cell_d6 ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=64 mult=64 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcell7 cell_d7 ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=128 mult=128 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcell8 cell_d8 ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=256 mult=256 ad=0.15 as=0.15 pd=1.58 ps=1.58

* steering pairs
* every cell conducts at every code, and the code only moves its drain between iout and dump.
* cells switched off at the drain swung that drain between ground and iout and kicked ref_d by up to 15 mV, which held the ring off frequency for 15 ns.
* the pairs are weighted with their cells, so every cell drain sits at the same voltage.
* l = 0.5 keeps drain-induced barrier lowering small, so a cell drain moves by under 3 mV between the two sides and draws little charge from iout when it changes side.
xsteer_out0 iout f0_t cell_d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_dump0 dump f0_b cell_d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_out1 iout f1_t cell_d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_dump1 dump f1_b cell_d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_out2 iout f2_t cell_d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_dump2 dump f2_b cell_d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_out3 iout f3_t cell_d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_dump3 dump f3_b cell_d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_out4 iout f4_t cell_d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_dump4 dump f4_b cell_d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_out5 iout f5_t cell_d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_dump5 dump f5_b cell_d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_out6 iout f6_t cell_d6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_dump6 dump f6_b cell_d6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_out7 iout f7_t cell_d7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=128 mult=128 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_dump7 dump f7_b cell_d7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=128 mult=128 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_out8 iout f8_t cell_d8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=256 mult=256 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsteer_dump8 dump f8_b cell_d8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=256 mult=256 ad=0.122 as=0.122 pd=1.42 ps=1.42

* feedthrough dummies
* a rising out gate pushes its overlap charge into iout, and the ring keeps it as phase. half-width devices on iout driven by the inverted bit return it.
* bit 0 has none, because half its switch is below the minimum width.
xdummy1 iout f1_b iout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy2 iout f2_b iout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy3 iout f3_b iout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy4 iout f4_b iout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy5 iout f5_b iout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy6 iout f6_b iout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy7 iout f7_b iout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdummy8 iout f8_b iout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate drivers
* both gates of a pair come from inverters of equal strength, so their couplings into the cell drain cancel and the code pins see one small input each.
xdrive_bp0 f0_b f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrive_bn0 f0_b f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrive_tp0 f0_t f0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrive_tn0 f0_t f0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrive_bp1 f1_b f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrive_bn1 f1_b f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrive_tp1 f1_t f1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrive_tn1 f1_t f1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrive_bp2 f2_b f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrive_bn2 f2_b f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrive_tp2 f2_t f2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrive_tn2 f2_t f2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrive_bp3 f3_b f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrive_bn3 f3_b f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrive_tp3 f3_t f3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrive_tn3 f3_t f3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrive_bp4 f4_b f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrive_bn4 f4_b f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrive_tp4 f4_t f4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrive_tn4 f4_t f4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrive_bp5 f5_b f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrive_bn5 f5_b f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrive_tp5 f5_t f5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdrive_tn5 f5_t f5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrive_bp6 f6_b f6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_bn6 f6_b f6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_tp6 f6_t f6_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_tn6 f6_t f6_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_bp7 f7_b f7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_bn7 f7_b f7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_tp7 f7_t f7_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_tn7 f7_t f7_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_bp8 f8_b f8 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdrive_bn8 f8_b f8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_tp8 f8_t f8_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdrive_tn8 f8_t f8_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dump node
xdump dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one ring diode unit at about the ring's current density near code 256
cwiout iout vss 10f $ wire estimate, dac to ring
.ends fine_dac
