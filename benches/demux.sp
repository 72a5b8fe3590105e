demux4to8 bench, data and edge groups on one word clock
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vss vss 0 0
.csparam supply={vdd}

* phase clocks from the buffers, 100 ohm and 50 ps edges
* each loaded by its sampler (10 fF) and 40 fF of wire
vck0 cks0 0 pulse(0 {vdd} 2.00n 50p 50p 950p 2n)
rck0 cks0 ck0 100
cck0 ck0 0 50f
vck1 cks1 0 pulse(0 {vdd} 2.25n 50p 50p 950p 2n)
rck1 cks1 ck1 100
cck1 ck1 0 50f
vck2 cks2 0 pulse(0 {vdd} 2.50n 50p 50p 950p 2n)
rck2 cks2 ck2 100
cck2 ck2 0 50f
vck3 cks3 0 pulse(0 {vdd} 2.75n 50p 50p 950p 2n)
rck3 cks3 ck3 100
cck3 ck3 0 50f
vck4 cks4 0 pulse(0 {vdd} 3.00n 50p 50p 950p 2n)
rck4 cks4 ck4 100
cck4 ck4 0 50f
vck5 cks5 0 pulse(0 {vdd} 3.25n 50p 50p 950p 2n)
rck5 cks5 ck5 100
cck5 ck5 0 50f
vck6 cks6 0 pulse(0 {vdd} 3.50n 50p 50p 950p 2n)
rck6 cks6 ck6 100
cck6 ck6 0 50f
vck7 cks7 0 pulse(0 {vdd} 3.75n 50p 50p 950p 2n)
rck7 cks7 ck7 100
cck7 ck7 0 50f

* word clock from the slave ph0 buffer
vrst rsts 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rsts rst_n 100
xdiv ck0 rst_n clk250 vdd vss div2
cwclk250 clk250 0 60f

* sampler latches, clk-to-out of the sampler at this corner, chosen by the supply
* out_p rises later than it falls, and the slow falling delay is scaled from typical
.param rise={vdd > 1.85 ? 308p : vdd < 1.75 ? 550p : 411p}
.param fall={vdd > 1.85 ? 197p : vdd < 1.75 ? 367p : 274p}
.csparam risedelay={rise}
vd0 ds0 0 pwl(0 0 {8.00e-9+rise} 0 {8.04e-9+rise} {vdd}
+ {10.00e-9+fall} {vdd} {10.04e-9+fall} 0 {12.00e-9+rise} 0 {12.04e-9+rise} {vdd}
+ {16.00e-9+fall} {vdd} {16.04e-9+fall} 0 {20.00e-9+rise} 0 {20.04e-9+rise} {vdd}
+ {26.00e-9+fall} {vdd} {26.04e-9+fall} 0 {28.00e-9+rise} 0 {28.04e-9+rise} {vdd}
+ {30.00e-9+fall} {vdd} {30.04e-9+fall} 0 {32.00e-9+rise} 0 {32.04e-9+rise} {vdd}
+ {34.00e-9+fall} {vdd} {34.04e-9+fall} 0 {38.00e-9+rise} 0 {38.04e-9+rise} {vdd})
rd0 ds0 d0 200
vd1 ds1 0 pwl(0 0 {8.50e-9+rise} 0 {8.54e-9+rise} {vdd}
+ {10.50e-9+fall} {vdd} {10.54e-9+fall} 0 {14.50e-9+rise} 0 {14.54e-9+rise} {vdd}
+ {16.50e-9+fall} {vdd} {16.54e-9+fall} 0 {20.50e-9+rise} 0 {20.54e-9+rise} {vdd}
+ {24.50e-9+fall} {vdd} {24.54e-9+fall} 0 {26.50e-9+rise} 0 {26.54e-9+rise} {vdd}
+ {30.50e-9+fall} {vdd} {30.54e-9+fall} 0 {32.50e-9+rise} 0 {32.54e-9+rise} {vdd}
+ {34.50e-9+fall} {vdd} {34.54e-9+fall} 0 {36.50e-9+rise} 0 {36.54e-9+rise} {vdd}
+ {40.50e-9+fall} {vdd} {40.54e-9+fall} 0 {42.50e-9+rise} 0 {42.54e-9+rise} {vdd})
rd1 ds1 d1 200
vd2 ds2 0 pwl(0 0 {5.00e-9+rise} 0 {5.04e-9+rise} {vdd} {7.00e-9+fall} {vdd} {7.04e-9+fall} 0
+ {11.00e-9+rise} 0 {11.04e-9+rise} {vdd} {13.00e-9+fall} {vdd} {13.04e-9+fall} 0
+ {15.00e-9+rise} 0 {15.04e-9+rise} {vdd} {21.00e-9+fall} {vdd} {21.04e-9+fall} 0
+ {23.00e-9+rise} 0 {23.04e-9+rise} {vdd} {29.00e-9+fall} {vdd} {29.04e-9+fall} 0
+ {33.00e-9+rise} 0 {33.04e-9+rise} {vdd} {37.00e-9+fall} {vdd} {37.04e-9+fall} 0
+ {41.00e-9+rise} 0 {41.04e-9+rise} {vdd} {43.00e-9+fall} {vdd} {43.04e-9+fall} 0
+ {45.00e-9+rise} 0 {45.04e-9+rise} {vdd})
rd2 ds2 d2 200
vd3 ds3 0 pwl(0 0 {15.50e-9+rise} 0 {15.54e-9+rise} {vdd}
+ {17.50e-9+fall} {vdd} {17.54e-9+fall} 0 {27.50e-9+rise} 0 {27.54e-9+rise} {vdd}
+ {31.50e-9+fall} {vdd} {31.54e-9+fall} 0 {39.50e-9+rise} 0 {39.54e-9+rise} {vdd}
+ {41.50e-9+fall} {vdd} {41.54e-9+fall} 0 {43.50e-9+rise} 0 {43.54e-9+rise} {vdd}
+ {45.50e-9+fall} {vdd} {45.54e-9+fall} 0)
rd3 ds3 d3 200
ve0 es0 0 pwl(0 0 {4.25e-9+rise} 0 {4.29e-9+rise} {vdd} {6.25e-9+fall} {vdd} {6.29e-9+fall} 0
+ {16.25e-9+rise} 0 {16.29e-9+rise} {vdd} {20.25e-9+fall} {vdd} {20.29e-9+fall} 0
+ {28.25e-9+rise} 0 {28.29e-9+rise} {vdd} {30.25e-9+fall} {vdd} {30.29e-9+fall} 0
+ {32.25e-9+rise} 0 {32.29e-9+rise} {vdd} {34.25e-9+fall} {vdd} {34.29e-9+fall} 0
+ {40.25e-9+rise} 0 {40.29e-9+rise} {vdd})
re0 es0 e0 200
ve1 es1 0 pwl(0 0 {2.75e-9+rise} 0 {2.79e-9+rise} {vdd} {4.75e-9+fall} {vdd} {4.79e-9+fall} 0
+ {8.75e-9+rise} 0 {8.79e-9+rise} {vdd} {14.75e-9+fall} {vdd} {14.79e-9+fall} 0
+ {16.75e-9+rise} 0 {16.79e-9+rise} {vdd} {18.75e-9+fall} {vdd} {18.79e-9+fall} 0
+ {20.75e-9+rise} 0 {20.79e-9+rise} {vdd} {22.75e-9+fall} {vdd} {22.79e-9+fall} 0
+ {26.75e-9+rise} 0 {26.79e-9+rise} {vdd} {36.75e-9+fall} {vdd} {36.79e-9+fall} 0
+ {38.75e-9+rise} 0 {38.79e-9+rise} {vdd} {40.75e-9+fall} {vdd} {40.79e-9+fall} 0)
re1 es1 e1 200
ve2 es2 0 pwl(0 0 {3.25e-9+rise} 0 {3.29e-9+rise} {vdd} {5.25e-9+fall} {vdd} {5.29e-9+fall} 0
+ {9.25e-9+rise} 0 {9.29e-9+rise} {vdd} {13.25e-9+fall} {vdd} {13.29e-9+fall} 0
+ {15.25e-9+rise} 0 {15.29e-9+rise} {vdd} {19.25e-9+fall} {vdd} {19.29e-9+fall} 0
+ {21.25e-9+rise} 0 {21.29e-9+rise} {vdd} {23.25e-9+fall} {vdd} {23.29e-9+fall} 0
+ {25.25e-9+rise} 0 {25.29e-9+rise} {vdd} {29.25e-9+fall} {vdd} {29.29e-9+fall} 0
+ {31.25e-9+rise} 0 {31.29e-9+rise} {vdd} {39.25e-9+fall} {vdd} {39.29e-9+fall} 0
+ {41.25e-9+rise} 0 {41.29e-9+rise} {vdd} {45.25e-9+fall} {vdd} {45.29e-9+fall} 0)
re2 es2 e2 200
ve3 es3 0 pwl(0 0 {3.75e-9+rise} 0 {3.79e-9+rise} {vdd} {9.75e-9+fall} {vdd} {9.79e-9+fall} 0
+ {11.75e-9+rise} 0 {11.79e-9+rise} {vdd} {17.75e-9+fall} {vdd} {17.79e-9+fall} 0
+ {21.75e-9+rise} 0 {21.79e-9+rise} {vdd} {25.75e-9+fall} {vdd} {25.79e-9+fall} 0
+ {29.75e-9+rise} 0 {29.79e-9+rise} {vdd} {31.75e-9+fall} {vdd} {31.79e-9+fall} 0
+ {33.75e-9+rise} 0 {33.79e-9+rise} {vdd} {35.75e-9+fall} {vdd} {35.79e-9+fall} 0
+ {37.75e-9+rise} 0 {37.79e-9+rise} {vdd} {39.75e-9+fall} {vdd} {39.79e-9+fall} 0
+ {41.75e-9+rise} 0 {41.79e-9+rise} {vdd})
re3 es3 e3 200

xdata d0 d1 d2 d3 ck0 ck2 ck4 ck6 clk250 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 vdd vss demux4to8
xedge e0 e1 e2 e3 ck1 ck3 ck5 ck7 clk250 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 vdd vss demux4to8
* logic inputs and wire
cdq0 dq0 0 20f
cdq1 dq1 0 20f
cdq2 dq2 0 20f
cdq3 dq3 0 20f
cdq4 dq4 0 20f
cdq5 dq5 0 20f
cdq6 dq6 0 20f
cdq7 dq7 0 20f
ceq0 eq0 0 20f
ceq1 eq1 0 20f
ceq2 eq2 0 20f
ceq3 eq3 0 20f
ceq4 eq4 0 20f
ceq5 eq5 0 20f
ceq6 eq6 0 20f
ceq7 eq7 0 20f

.options klu
.control
tran 20p 27n

* sent bits in time order
compose data values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1
+ 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1
+ 1 1 0
compose edge values 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1
+ 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1
+ 0 0 1

let half = supply/2
meas tran idd avg i(vdd) from=10.39n to=26.39n
let current = -idd*1e3
echo "demux_current_ma = $&current"
let words = 4
let first = 2
let bitsdata = vector(8*words)
let bitsedge = vector(8*words)
let edges = vector(words+first+1)

* word clock edges
let w = 0
while w < words+first+1
  let n = w+1
  meas tran tedge when v(clk250)=$&half rise=$&n
  let edges[$&w] = tedge
  let w = w+1
end

* outputs one nanosecond after each edge
let w = 0
while w < words
  let n = w+first
  let at = edges[$&n]+1n
  let i = 0
  while i < 8
    let k = 8*w+i
    meas tran level find v(dq$&i) at=$&at
    let bitsdata[$&k] = level gt half
    meas tran level find v(eq$&i) at=$&at
    let bitsedge[$&k] = level gt half
    let i = i+1
  end
  let w = w+1
end

* alignment with the fewest errors
let bestdata = 1e6
let bestedge = 1e6
let startdata = 0
let s = 0
while s < 8
  let errdata = 0
  let erredge = 0
  let j = 0
  while j < 8*words
    let k = 4*s+j
    let errdata = errdata + abs(bitsdata[$&j] - data[$&k])
    let erredge = erredge + abs(bitsedge[$&j] - edge[$&k])
    let j = j+1
  end
  if errdata < bestdata
    let bestdata = errdata
    let startdata = 4*s
  end
  if erredge < bestedge
    let bestedge = erredge
  end
  let s = s+1
end
let demux_errors = bestdata + bestedge
echo "demux_errors = $&demux_errors"
let bits = words*16
echo "demux_bits = $&bits"

* latency from the latest d0 change of the first checked bit to q0
let sent = 2n + risedelay + 2n*startdata/4
let loaded = edges[$&first]
let latency = (loaded - sent)*1e9
echo "demux_latency_ns = $&latency"

* latest output change after a word clock edge
let late = 0
let last = length(time)-1
let before = last-1
let n = first+1
let period = edges[$&n] - edges[$&first]
let after = time[1,$&last] - edges[0]
let phase = after - period*floor(after/period)
foreach node dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7
  let high = v($node) gt half
  let change = abs(high[1,$&last] - high[0,$&before])
  let latest = vecmax(change*phase*(after gt 0))
  if latest > late
    let late = latest
  end
end
let cycles = latency*1e-9/period
echo "demux_latency_cycles = $&cycles"
let demux_setup_ps = (period - late)*1e12
echo "demux_setup_ps = $&demux_setup_ps"

* ring-period bank against both word clock edges
meas tran tfall when v(clk250)=$&half fall=1 td=$&loaded
let fall = tfall - loaded
let gap = period
foreach node xdata.recent0_q xdata.recent1_q xdata.recent2_q xdata.recent3_q xedge.recent0_q xedge.recent1_q xedge.recent2_q xedge.recent3_q
  let high = v($node) gt half
  let change = abs(high[1,$&last] - high[0,$&before])
  let rise = phase*(phase lt period/2) + (period - phase)*(phase ge period/2)
  let drop = abs(phase - fall)
  let near = (rise + drop - abs(rise - drop))/2 + (1 - change*(after gt 0))
  let nearest = vecmin(near)
  if nearest < gap
    let gap = nearest
  end
end
let demux_transfer_ps = gap*1e12
echo "demux_transfer_ps = $&demux_transfer_ps"

.endc
.end
