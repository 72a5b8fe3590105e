sampler block bench
.include header.spice
.include cells.spice
.include $STDCELLS

vdd vdd 0 {vdd}
vsup vdd_sampler 0 {vdd}
ven en 0 {vdd}

* clock through 100 ohm with 40 ps edges, rising at 0.5 ns and every 2 ns after
vclk clk_source 0 dc 0 pulse(0 {vdd} 0.5n 40p 40p 0.96n 2n)
rclk clk_source clk 100

* differential input around 1.2 V, alternating -5 mV and +5 mV per decision
vcm cm 0 1.2
vd diff 0 dc 0 ac 1 pwl(0 -5m 1.4n -5m 1.6n 5m 3.4n 5m 3.6n -5m 5.4n -5m 5.6n 5m)
einp drive_p cm diff 0 0.5
einn in_n cm diff 0 -0.5
vsense drive_p in_p 0

* trim bits from standard-cell buffers, code 32
vb0 bit0 0 0
vb1 bit1 0 0
vb2 bit2 0 0
vb3 bit3 0 0
vb4 bit4 0 0
vb5 bit5 0 {vdd}
xb0 bit0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xb1 bit1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb2 bit2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb3 bit3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb4 bit4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xb5 bit5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2

xdut in_p in_n clk trim0 trim1 trim2 trim3 trim4 trim5 out_p out_n en vdd_sampler 0 sampler

* demux flop input and wire on out_p, matching wire on out_n
cload_p out_p 0 4f
cload_n out_n 0 4f

.save v(clk) v(out_p) v(vdd) i(vsup) i(vsense)
.control
set num_threads=1
let supply = @vdd[dc]

* input capacitance per side, precharged, which the lane's pulse run also loads its equaliser with
ac lin 1 1g 1g
let cin = abs(imag(i(vsense)))/(2*pi*1e9*0.5)*1e15
echo "sampler_cin_ff = $&cin"
setplot const
destroy all

* the plant needs the trim range alone, from the end and middle codes
set trim_codes = ( 0 32 63 )
if $FULL
  set trim_codes = ( 0 1 2 3 4 7 8 15 16 31 32 33 62 63 )

  * and with the tail on
  alter vclk dc = $&supply
  ac lin 1 1g 1g
  let cin = abs(imag(i(vsense)))/(2*pi*1e9*0.5)*1e15
  echo "sampler_cin_evaluate_ff = $&cin"
  setplot const
  destroy all
  alter vclk dc = 0

  * clk to out and supply current
  tran 2p 8.5n
  meas tran t_clk2 when v(clk)='vdd/2' rise=2
  meas tran t_rise when v(out_p)='vdd/2' rise=1 from=2.4n
  meas tran t_clk3 when v(clk)='vdd/2' rise=3
  meas tran t_fall when v(out_p)='vdd/2' fall=1 from=4.4n
  meas tran i_sup avg i(vsup) from=0.4n to=8.4n
  let rise_ps = (t_rise - t_clk2)*1e12
  let fall_ps = (t_fall - t_clk3)*1e12
  let worst_ps = rise_ps
  if fall_ps > rise_ps
    let worst_ps = fall_ps
  end
  let ua = -i_sup*1e6
  echo "sampler_clk_to_q_rise_ps = $&rise_ps"
  echo "sampler_clk_to_q_fall_ps = $&fall_ps"
  echo "sampler_clk_to_q_ps = $&worst_ps"
  echo "sampler_ua = $&ua"
  setplot const
  destroy all
end

* threshold at each trim code by bisection on a dc input, one decision per run
* each code after the first starts from a bracket above the previous threshold, 4.5 mV a code wide,
* and a result at either end of that bracket is searched again over the whole input range
* the run stops just before the clock falls, because the sr latch holds the decision from there on
alter vd pwl = [ 0 0 1 0 ]
let previous_code = -1
let previous = 0
foreach code $trim_codes
  let c = $code
  let level0 = supply*(floor(c/1) - 2*floor(c/2))
  let level1 = supply*(floor(c/2) - 2*floor(c/4))
  let level2 = supply*(floor(c/4) - 2*floor(c/8))
  let level3 = supply*(floor(c/8) - 2*floor(c/16))
  let level4 = supply*(floor(c/16) - 2*floor(c/32))
  let level5 = supply*(floor(c/32) - 2*floor(c/64))
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  alter vb4 dc = $&level4
  alter vb5 dc = $&level5
  let low = -0.2
  let high = 0.2
  if previous_code >= 0
    let low = previous - 0.002
    let high = previous + (c - previous_code)*0.0045 + 0.002
  end
  let bracket_low = low
  let bracket_high = high
  let searches = 0
  while searches < 2
    while high - low > 1e-4
      let middle = (low + high)/2
      alter vd pwl = [ 0 $&middle 1 $&middle ]
      tran 5p 1.45n
      let decision = v(out_p)[length(v(out_p)) - 1]
      set decision = "$&decision"
      setplot const
      destroy all
      if $decision > supply/2
        let high = middle
      else
        let low = middle
      end
    end
    let found = (low + high)/2
    let searches = searches + 1
    let edge = 0
    if low - bracket_low < 2e-4
      let edge = 1
    end
    if bracket_high - high < 2e-4
      let edge = 1
    end
    if edge < 0.5
      let searches = 2
    end
    let low = -0.2
    let high = 0.2
    let bracket_low = -0.2
    let bracket_high = 0.2
  end
  let previous_code = c
  let previous = found
  let threshold$code = found*1000
  let value = threshold$code
  echo "code $code threshold $&value mV"
end

let range_low = threshold0 - threshold32
let range_high = threshold63 - threshold32
echo "sampler_trim_range_low_mv = $&range_low"
echo "sampler_trim_range_high_mv = $&range_high"

* steps at the ends and at the carries of the lower half, where int_p carries the least capacitance
if $FULL
  let steps = vector(8)
  let steps[0] = threshold1 - threshold0
  let steps[1] = threshold2 - threshold1
  let steps[2] = threshold4 - threshold3
  let steps[3] = threshold8 - threshold7
  let steps[4] = threshold16 - threshold15
  let steps[5] = threshold32 - threshold31
  let steps[6] = threshold33 - threshold32
  let steps[7] = threshold63 - threshold62
  let step_mean = (threshold63 - threshold0)/63
  let step_worst = step_mean
  let step_least = step_mean
  foreach k 0 1 2 3 4 5 6 7
    if steps[$k] > step_worst
      let step_worst = steps[$k]
    end
    if steps[$k] < step_least
      let step_least = steps[$k]
    end
  end
  let range_worst = -range_low
  if range_high < range_worst
    let range_worst = range_high
  end
  echo "sampler_trim_step_mv = $&step_worst"
  echo "sampler_trim_step_mean_mv = $&step_mean"
  echo "sampler_trim_step_least_mv = $&step_least"
  echo "sampler_trim_range_mv = $&range_worst"
end
.endc
.end
