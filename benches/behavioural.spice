* behavioural stand-ins for the lane's blocks, same subcircuit names and ports
* the comparator carries 0.5 mV of offset so that an idle input does not chatter
* current sources name their supply port vpwr, because ngspice turns a node called vdd on an
* i or b line of a nested subcircuit into the parameter vdd
* used only by the behavioural lane run, never by a sign-off bench

.model bhv_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model bhv_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p)
.model bhv_dff d_dff(clk_delay=10p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model bhv_decide d_dff(clk_delay=150p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model bhv_inv d_inverter(rise_delay=1p fall_delay=1p)

.subckt rx_term pad_p pad_n vcm vdd vss
rp pad_p vcm 50
rn pad_n vcm 50
cp pad_p vss 200f
cn pad_n vss 200f
.ends rx_term

.subckt lane_bias en iref vcm ictle icoarse_s icoarse_m vpwr vss
rref iref vss 10k
vcm vcm vss 1.0
ic vpwr ictle 20u
is vpwr icoarse_s 20u
im vpwr icoarse_m 20u
.ends lane_bias

* two stages of zero at 330 MHz and pole at 800 MHz, then a 2.5 GHz pole
.subckt ctle in_p in_n out_p out_n en ibias vdd vss
rb ibias vss 10k
ein a vss in_p in_n 1
r1 a b 1.2k
c1 a b 400f
r2 b vss 1k
eb c vss b vss 1
r3 c d 1.2k
c3 c d 400f
r4 d vss 1k
ed e vss d vss 3
rp e f 1k
cp f vss 64f
bop out_p vss v = 1.2 + 0.5*v(f)
bon out_n vss v = 1.2 - 0.5*v(f)
.ends ctle

.subckt sampler in_p in_n clk trim0 trim1 trim2 trim3 trim4 trim5 out_p out_n en vdd vss
bcmp c vss v = 1.8*u(v(in_p) - v(in_n) - 0.5m)
acmp [c clk] [cd clkd] bhv_adc
aff cd clkd NULL NULL q qb bhv_decide
aout [q qb] [out_p out_n] bhv_dac
.ends sampler

* 1 kohm per 0.5 V of 500 MHz; 85 % at code 0 and 100 % at code 128
.subckt coarse_dac iref c0 c1 c2 c3 c4 c5 c6 c7 en iout vpwr vss
rb iref vss 10k
bcode code vss v = u(v(c0)-0.9) + 2*u(v(c1)-0.9) + 4*u(v(c2)-0.9) + 8*u(v(c3)-0.9)
+ + 16*u(v(c4)-0.9) + 32*u(v(c5)-0.9) + 64*u(v(c6)-0.9) + 128*u(v(c7)-0.9)
bout vpwr iout i = 0.5m*(0.85 + 0.15*v(code)/128)
.ends coarse_dac

* 0.018 % per step around code 256
.subckt fine_dac iref f0 f1 f2 f3 f4 f5 f6 f7 f8 en iout vpwr vss
bcode code vss v = u(v(f0)-0.9) + 2*u(v(f1)-0.9) + 4*u(v(f2)-0.9) + 8*u(v(f3)-0.9)
+ + 16*u(v(f4)-0.9) + 32*u(v(f5)-0.9) + 64*u(v(f6)-0.9) + 128*u(v(f7)-0.9) + 256*u(v(f8)-0.9)
bout vpwr iout i = 0.5m*0.00018*(v(code) - 256)
.ends fine_dac

* phase integrated in cycles on a 1 nF node
.subckt ring ictl en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
rictl ictl vss 1k
bphi vss phi i = u(v(en)-0.9)*1e-9*500e6*v(ictl)/0.5
cphi phi vss 1n
rphi phi vss 1t
b0 ph0 vss v = 0.9 + 0.8*tanh(3*sin(6.283185307*(v(phi) - 0/8)))
b1 ph1 vss v = 0.9 + 0.8*tanh(3*sin(6.283185307*(v(phi) - 1/8)))
b2 ph2 vss v = 0.9 + 0.8*tanh(3*sin(6.283185307*(v(phi) - 2/8)))
b3 ph3 vss v = 0.9 + 0.8*tanh(3*sin(6.283185307*(v(phi) - 3/8)))
b4 ph4 vss v = 0.9 + 0.8*tanh(3*sin(6.283185307*(v(phi) - 4/8)))
b5 ph5 vss v = 0.9 + 0.8*tanh(3*sin(6.283185307*(v(phi) - 5/8)))
b6 ph6 vss v = 0.9 + 0.8*tanh(3*sin(6.283185307*(v(phi) - 6/8)))
b7 ph7 vss v = 0.9 + 0.8*tanh(3*sin(6.283185307*(v(phi) - 7/8)))
.ends ring

.subckt ring_pair ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 ictl_s en_s ps0 ps1 ps2 ps3 ps4 ps5
+ ps6 ps7 vdd_m vdd_s vss
xmaster ictl_m en_m pm0 pm1 pm2 pm3 pm4 pm5 pm6 pm7 vdd_m vss ring
xslave ictl_s en_s ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7 vdd_s vss ring
.ends ring_pair

.subckt clk_buf in_p in_n en out vdd vss
bo o vss v = u(v(en)-0.9)*(0.9 + 0.9*tanh(30*(v(in_p) - v(in_n))))
ro o out 100
co out vss 20f
.ends clk_buf

.subckt div2 in rst_n out vdd vss
ain [in rst_n] [ind rstd] bhv_adc
arst rstd rst bhv_inv
aff qb ind NULL rst q qb bhv_dff
aout [q] [out] bhv_dac
.ends div2

.subckt div8 in rst_n out vdd vss
ain [in rst_n] [ind rstd] bhv_adc
arst rstd rst bhv_inv
a1 q1b ind NULL rst q1 q1b bhv_dff
a2 q2b q1b NULL rst q2 q2b bhv_dff
a3 q3b q2b NULL rst q3 q3b bhv_dff
aout [q3] [out] bhv_dac
.ends div8

* all four bits of a ring period are taken on the next ck0, which comes before d0 moves
.subckt demux4to8 d0 d1 d2 d3 ck0 ck1 ck2 ck3 clk250 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
ain [d0 d1 d2 d3 ck0 clk250] [a0 a1 a2 a3 k0 k250] bhv_adc
as0 a0 k0 NULL NULL s0 nul0 bhv_dff
as1 a1 k0 NULL NULL s1 nul1 bhv_dff
as2 a2 k0 NULL NULL s2 nul2 bhv_dff
as3 a3 k0 NULL NULL s3 nul3 bhv_dff
ar0 s0 k0 NULL NULL r0 nul4 bhv_dff
ar1 s1 k0 NULL NULL r1 nul5 bhv_dff
ar2 s2 k0 NULL NULL r2 nul6 bhv_dff
ar3 s3 k0 NULL NULL r3 nul7 bhv_dff
aq0 r0 k250 NULL NULL x0 nul8 bhv_dff
aq1 r1 k250 NULL NULL x1 nul9 bhv_dff
aq2 r2 k250 NULL NULL x2 nul10 bhv_dff
aq3 r3 k250 NULL NULL x3 nul11 bhv_dff
aq4 s0 k250 NULL NULL x4 nul12 bhv_dff
aq5 s1 k250 NULL NULL x5 nul13 bhv_dff
aq6 s2 k250 NULL NULL x6 nul14 bhv_dff
aq7 s3 k250 NULL NULL x7 nul15 bhv_dff
aout [x0 x1 x2 x3 x4 x5 x6 x7] [q0 q1 q2 q3 q4 q5 q6 q7] bhv_dac
.ends demux4to8
