sampler aperture bench, threshold shift of a small input step against its time
.include header.spice
.include cells.spice

.csparam amplitude=$AMPLITUDE

vdd vdd 0 {vdd}

* ring phases as in the clkbuf bench, through the output resistance of a ring stage
vphase_p source_p 0 pulse(0.3 1.4 0.2n 250p 250p 750p 2n)
vphase_n source_n 0 pulse(1.4 0.3 0.2n 250p 250p 750p 2n)
rphase_p source_p phase_p 1k
rphase_n source_n phase_n 1k
xbuffer phase_p phase_n vdd clk vdd 0 clk_buf

* buffer load, a demux clock input and the lane's wire estimate
xdemux_n demux_ck clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdemux_p demux_ck clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_clk clk 0 40f

* dc level plus the step, from 510 ohm ctle loads around the equaliser's output common mode
vlevel base 0 dc 0
vstep level base pwl(0 0 1 0)
vcommon common 0 $COMMON
einput_p drive_p common level 0 0.5
einput_n drive_n common level 0 -0.5
rctle_p drive_p in_p 510
rctle_n drive_n in_n 510
cwire_p in_p 0 7.5f $ one eighth of the ctle output wire
cwire_n in_n 0 7.5f

* trim code 32 through the low-level output of a buf_2
rtrim0 trim0 0 700
rtrim1 trim1 0 700
rtrim2 trim2 0 700
rtrim3 trim3 0 700
rtrim4 trim4 0 700
rtrim5 trim5 vdd 700

xsampler in_p in_n clk trim0 trim1 trim2 trim3 trim4 trim5 out_p out_n vdd vdd 0 sampler

* demux data input on out_p, out_n open as in the lane
xdata_n data_b out_p 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdata_p data_b out_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_out out_p 0 2f

.save v(clk) v(out_p)

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply/2
let offsets = vector($COUNT)
$OFFSETS

* sampler clock crossing
tran 5p 1.2n
meas tran crossing when v(clk)=$&half rise=1
if crossing < 0.3n
  echo "error: no sampler clock edge"
end
set crossing = "$&crossing"
setplot const
destroy all
let crossing = $crossing
let finish = crossing + $FINISH

* case 0 finds the threshold without the step, every other case the threshold with it
let reference = $REFERENCE
foreach k $CASES
  let low = reference - $SPAN
  let high = reference + $SPAN
  let trials = $TRIALS_REFERENCE
  let offset = 0
  if $k > 0
    let index = $k - 1
    let offset = offsets[$&index]
    let start = crossing + offset
    let top = start + $EDGE
    alter vstep pwl = [ 0 0 $&start 0 $&top $&amplitude 4n $&amplitude ]
    let low = reference - 1.25*amplitude
    let high = reference + 0.25*amplitude
    let trials = $TRIALS
  end

  let trial = 0
  while trial < trials
    let middle = (low + high)/2
    alter vlevel dc = $&middle
    tran 5p $&finish
    let final = v(out_p)[length(time) - 1]
    set final = "$&final"
    setplot const
    destroy all
    echo "$k $&offset $&middle $final" >> $RECORD
    if $final > half
      let high = middle
    else
      let low = middle
    end
    let trial = trial + 1
  end

  if $k eq 0
    let reference = (low + high)/2
  end
end

let crossing_ns = crossing*1e9
echo "aperture_crossing_ns = $&crossing_ns"
.endc
.end
