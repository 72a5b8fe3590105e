logic cosim smoke test
.include header.spice
.include $STDCELLS
.include $ROOT/benches/logic_cosim.spice

vsupply vdd 0 {vdd}

* clock and reset
vclock clock_source 0 PULSE(0 {vdd} 1n 40p 40p 1.96n 4n)
rclock clock_source clk250 100
vreset reset_source 0 PULSE(0 {vdd} 10n 40p 40p 1 2)
rreset reset_source rst_n 100

* Two transitions a byte, each edge sample equal to the later bit. A reversed
* bit order or swapped d and e buses would vote early instead.
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
rd4 d4 vdd 1k
rd5 d5 vdd 1k
rd6 d6 vdd 1k
rd7 d7 vdd 1k
re0 e0 0 1k
re1 e1 0 1k
re2 e2 0 1k
re3 e3 vdd 1k
re4 e4 vdd 1k
re5 e5 vdd 1k
re6 e6 vdd 1k
re7 e7 0 1k

* preset 301
rp0 p0 vdd 1k
rp1 p1 0 1k
rp2 p2 vdd 1k
rp3 p3 vdd 1k
rp4 p4 0 1k
rp5 p5 vdd 1k
rp6 p6 0 1k
rp7 p7 0 1k
rp8 p8 vdd 1k

xlogic clk250 rst_n d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 f0 f1 f2 f3 f4 f5 f6 f7 f8 clk_word tracking vdd 0 logic_cosim

* fine dac input load
cf0 f0 0 5f
cf1 f1 0 5f
cf2 f2 0 5f
cf3 f3 0 5f
cf4 f4 0 5f
cf5 f5 0 5f
cf6 f6 0 5f
cf7 f7 0 5f
cf8 f8 0 5f

.control
set xtrtol=7
save vdd f0 f1 f2 f3 f4 f5 f6 f7 f8
tran 5p 200n 0 20p
let half = vdd/2
let code = (v(f0) gt half) + 2*(v(f1) gt half) + 4*(v(f2) gt half)
let code = code + 8*(v(f3) gt half) + 16*(v(f4) gt half) + 32*(v(f5) gt half)
let code = code + 64*(v(f6) gt half) + 128*(v(f7) gt half) + 256*(v(f8) gt half)
meas tran code_reset find code at=8n
meas tran code_loaded find code at=38n
meas tran code_first find code at=52n
meas tran code_end find code at=198n
meas tran first_move when code=302.5 cross=1
echo "code_reset = $&code_reset"
echo "code_loaded = $&code_loaded"
echo "code_first = $&code_first"
echo "code_end = $&code_end"
echo "first_move = $&first_move"
echo "stop_ns = 200"
rusage trantime
.endc
.end
