sampler offset bench, eight samplers behind the ctle
.include header.spice
.include cells.spice
.include $ROOT/circuits/ctle.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias and termination
iref vdd iref 20u
xbias en iref vcm ictle icoarse_s icoarse_m vdd 0 lane_bias
xterm pad_p pad_n vcm vdd 0 rx_term

* pad drive around the termination tap through 50 ohm, zero differential while trimming
vd diff 0 dc 0 pwl(0 0 1 0)
edrive_p drive_p vcm diff 0 0.5
edrive_n drive_n vcm diff 0 -0.5
rdrive_p drive_p pad_p 50
rdrive_n drive_n pad_n 50

xctle pad_p pad_n ctle_p ctle_n en ictle vdd 0 ctle
cwctle_p ctle_p 0 20f $ wire estimate
cwctle_n ctle_n 0 20f $ wire estimate

* eight phases 250 ps apart, each through 100 ohm with 40 ps edges
vclk0 clk_source0 0 pulse(0 {vdd} 0.1n 40p 40p 0.96n 2n)
rclk0 clk_source0 clk0 100
vclk1 clk_source1 0 pulse(0 {vdd} 0.35n 40p 40p 0.96n 2n)
rclk1 clk_source1 clk1 100
vclk2 clk_source2 0 pulse(0 {vdd} 0.6n 40p 40p 0.96n 2n)
rclk2 clk_source2 clk2 100
vclk3 clk_source3 0 pulse(0 {vdd} 0.85n 40p 40p 0.96n 2n)
rclk3 clk_source3 clk3 100
vclk4 clk_source4 0 pulse(0 {vdd} 1.1n 40p 40p 0.96n 2n)
rclk4 clk_source4 clk4 100
vclk5 clk_source5 0 pulse(0 {vdd} 1.35n 40p 40p 0.96n 2n)
rclk5 clk_source5 clk5 100
vclk6 clk_source6 0 pulse(0 {vdd} 1.6n 40p 40p 0.96n 2n)
rclk6 clk_source6 clk6 100
vclk7 clk_source7 0 pulse(0 {vdd} 1.85n 40p 40p 0.96n 2n)
rclk7 clk_source7 clk7 100

* trim bits, all at code 32
* 700 ohm stands for the low-level output of a buf_2, because 48 buffers doubled the run time
vt00 bit00 0 0
rbt00 bit00 trim00 700
vt01 bit01 0 0
rbt01 bit01 trim01 700
vt02 bit02 0 0
rbt02 bit02 trim02 700
vt03 bit03 0 0
rbt03 bit03 trim03 700
vt04 bit04 0 0
rbt04 bit04 trim04 700
vt05 bit05 0 {vdd}
rbt05 bit05 trim05 700
vt10 bit10 0 0
rbt10 bit10 trim10 700
vt11 bit11 0 0
rbt11 bit11 trim11 700
vt12 bit12 0 0
rbt12 bit12 trim12 700
vt13 bit13 0 0
rbt13 bit13 trim13 700
vt14 bit14 0 0
rbt14 bit14 trim14 700
vt15 bit15 0 {vdd}
rbt15 bit15 trim15 700
vt20 bit20 0 0
rbt20 bit20 trim20 700
vt21 bit21 0 0
rbt21 bit21 trim21 700
vt22 bit22 0 0
rbt22 bit22 trim22 700
vt23 bit23 0 0
rbt23 bit23 trim23 700
vt24 bit24 0 0
rbt24 bit24 trim24 700
vt25 bit25 0 {vdd}
rbt25 bit25 trim25 700
vt30 bit30 0 0
rbt30 bit30 trim30 700
vt31 bit31 0 0
rbt31 bit31 trim31 700
vt32 bit32 0 0
rbt32 bit32 trim32 700
vt33 bit33 0 0
rbt33 bit33 trim33 700
vt34 bit34 0 0
rbt34 bit34 trim34 700
vt35 bit35 0 {vdd}
rbt35 bit35 trim35 700
vt40 bit40 0 0
rbt40 bit40 trim40 700
vt41 bit41 0 0
rbt41 bit41 trim41 700
vt42 bit42 0 0
rbt42 bit42 trim42 700
vt43 bit43 0 0
rbt43 bit43 trim43 700
vt44 bit44 0 0
rbt44 bit44 trim44 700
vt45 bit45 0 {vdd}
rbt45 bit45 trim45 700
vt50 bit50 0 0
rbt50 bit50 trim50 700
vt51 bit51 0 0
rbt51 bit51 trim51 700
vt52 bit52 0 0
rbt52 bit52 trim52 700
vt53 bit53 0 0
rbt53 bit53 trim53 700
vt54 bit54 0 0
rbt54 bit54 trim54 700
vt55 bit55 0 {vdd}
rbt55 bit55 trim55 700
vt60 bit60 0 0
rbt60 bit60 trim60 700
vt61 bit61 0 0
rbt61 bit61 trim61 700
vt62 bit62 0 0
rbt62 bit62 trim62 700
vt63 bit63 0 0
rbt63 bit63 trim63 700
vt64 bit64 0 0
rbt64 bit64 trim64 700
vt65 bit65 0 {vdd}
rbt65 bit65 trim65 700
vt70 bit70 0 0
rbt70 bit70 trim70 700
vt71 bit71 0 0
rbt71 bit71 trim71 700
vt72 bit72 0 0
rbt72 bit72 trim72 700
vt73 bit73 0 0
rbt73 bit73 trim73 700
vt74 bit74 0 0
rbt74 bit74 trim74 700
vt75 bit75 0 {vdd}
rbt75 bit75 trim75 700

* samplers, out_p loaded by a demux input and wire
xs0 ctle_p ctle_n clk0 trim00 trim01 trim02 trim03 trim04 trim05 out0 outn0 en vdd 0 sampler
cload0 out0 0 4f
cloadn0 outn0 0 4f
xs1 ctle_p ctle_n clk1 trim10 trim11 trim12 trim13 trim14 trim15 out1 outn1 en vdd 0 sampler
cload1 out1 0 4f
cloadn1 outn1 0 4f
xs2 ctle_p ctle_n clk2 trim20 trim21 trim22 trim23 trim24 trim25 out2 outn2 en vdd 0 sampler
cload2 out2 0 4f
cloadn2 outn2 0 4f
xs3 ctle_p ctle_n clk3 trim30 trim31 trim32 trim33 trim34 trim35 out3 outn3 en vdd 0 sampler
cload3 out3 0 4f
cloadn3 outn3 0 4f
xs4 ctle_p ctle_n clk4 trim40 trim41 trim42 trim43 trim44 trim45 out4 outn4 en vdd 0 sampler
cload4 out4 0 4f
cloadn4 outn4 0 4f
xs5 ctle_p ctle_n clk5 trim50 trim51 trim52 trim53 trim54 trim55 out5 outn5 en vdd 0 sampler
cload5 out5 0 4f
cloadn5 outn5 0 4f
xs6 ctle_p ctle_n clk6 trim60 trim61 trim62 trim63 trim64 trim65 out6 outn6 en vdd 0 sampler
cload6 out6 0 4f
cloadn6 outn6 0 4f
xs7 ctle_p ctle_n clk7 trim70 trim71 trim72 trim73 trim74 trim75 out7 outn7 en vdd 0 sampler
cload7 out7 0 4f
cloadn7 outn7 0 4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

* ctle output at zero pad input and its gain
op
let level = (v(ctle_p) - v(ctle_n))*1000
set ctle_zero = "$&level"
setplot const
destroy all
alter vd dc = 0.01
op
let level = (v(ctle_p) - v(ctle_n))*1000
set ctle_plus = "$&level"
setplot const
destroy all
let ctle_zero = $ctle_zero
let ctle_gain = ($ctle_plus - ctle_zero)/10
echo "ctle_zero_mv = $&ctle_zero"
echo "ctle_gain = $&ctle_gain"
alter vd dc = 0

* binary search at zero pad input, all samplers at once, one clock cycle a trial
* with no noise every decision at one code is the same, so one decision per trial gives the ones density
let code = 0*vector(8)
let weight = 32
while weight >= 1
  foreach s 0 1 2 3 4 5 6 7
    let trial = code[$s] + weight
    foreach b 0 1 2 3 4 5
      let bit = supply*(floor(trial/2^$b) - 2*floor(trial/2^($b + 1)))
      alter vt$s$b dc = $&bit
    end
  end
  tran 20p 2.8n
  foreach s 0 1 2 3 4 5 6 7
    let instant = 1e-9 + 0.25e-9*$s
    meas tran decision find v(out$s) at=$&instant
    if decision > supply/2
      let code[$s] = code[$s] + weight
    end
  end
  setplot const
  destroy all
  let weight = weight/2
end

* final codes
foreach s 0 1 2 3 4 5 6 7
  let final = code[$s]
  foreach b 0 1 2 3 4 5
    let bit = supply*(floor(final/2^$b) - 2*floor(final/2^($b + 1)))
    alter vt$s$b dc = $&bit
  end
  echo "trim_code_$s = $&final"
end

* trimmed ramp, -16 to +16 mV at the ctle output over 8 cycles
* a steeper start with a slower middle was tried, and the ctle peaking turned the knee into a dip
* that left the samplers no levels between -35 and -4 mV
let span = 0.016/ctle_gain
let finish = 16.8e-9
alter vd dc = -$&span
alter vd pwl = [ 0 -$&span $&finish $&span ]
tran 20p $&finish
let ctle_diff = v(ctle_p) - v(ctle_n)
wrdata ramp_trimmed.txt ctle_diff v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7)
.endc
.end
