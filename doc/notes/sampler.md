# Sampler design notes

## Integrating nodes too small

The first cut had a 3 um input pair with nothing on the integrating nodes but junctions, about 2 to 3 fF each. The input pair emptied them within the 40 ps clock edge, before the latch pair turned on, so the decision carried almost no input information and a +10 mV input was decided either way depending on small asymmetries. A 0.5 x 1 um gate capacitor was added on each integrating node, which stretches the integration to about 100 ps and makes the threshold a smooth function of the input.

## Long-channel trim devices acted as capacitors

Binary-weighted side transistors (gate on the trim bit, long channel for the low bits, up to L = 16 um) were tried for a current-imbalance trim. On the small integrating nodes the channel capacitance of an enabled long device outweighed its current, so setting the LSB moved the threshold the wrong way and the trim was not monotonic. The trim is now a bank of binary MOS capacitors on int_n whose source and drain are driven by the trim bits, with a fixed 31-unit bank on int_p. A bit at 0 inverts its capacitor and slows int_n.

## Trim msb out of step with the lower bits

With the msb capacitor drawn at 32 times the LSB length, the 31 to 32 step was negative (about -3 mV at the typical corner) because the short lower bits carry edge capacitance that does not scale with length. At L = 5 um the step was +3.9 mV. L = 4.9 um gave +2.2 mV at typical and +1.7 mV at slow with the first input pair, found by running the sampler bench.

## Offset bench too slow

The first offset deck drove the 48 trim bits through buf_2 cells, ran the transient at a 5 ps step and used two decisions per search step. One sample took about 8 minutes of CPU. The buffers are now 700 ohm resistors (the small-signal output resistance of buf_2 at a low level), the step is 20 ps, every search step uses one decision, and the ramps were 24 and 20 clock cycles long. One sample then cost about 50 s at the typical corner.

That was still above the 0.5 minute that each mismatch sample may take. Timing the parts of the deck with `rusage` showed that the six search trials took 23.6 s of analysis time, more than the 19.7 s of an 8-cycle untrimmed ramp and the operating points before it. The clocks now start 0.1 ns into each run and every decision is read 0.9 ns after its clock edge, before the clock falls, so a trial is 2.8 ns long. The untrimmed ramp is gone, so the bench no longer prints a raw offset, and the residual is read on an 8-cycle ramp from -16 to +16 mV at the CTLE output (4 mV a cycle). The typical mismatch run (`signoff sim signoff/lane.toml offset --corner typical --samples 8 -j 1`, schematic) gave the figures below on a fully loaded machine. Every sample is within the 10 mV limit, but every sample takes more CPU than the 0.5 minute.

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| worst residual of eight samplers, mV | 3.45 | 2.99 | 2.97 | 2.59 | 4.68 | 2.39 | 2.80 | 3.37 |
| CPU, s | 44.0 | 47.7 | 43.4 | 42.7 | 53.8 | 55.8 | 61.9 | 53.6 |

No sampler ended at a rail. A 4 ns clock period during the search, which keeps the first three clocks from deciding twice in a trial, gave the same codes for samples 2 and 5 and no saving that the loaded machine could show (52.2 and 50.8 s), so the period stays at 2 ns.

## Search in one paused transient

To save the operating point of every trial, the search was run as one transient that paused (`stop when time`, then `resume`) while four of the eight clocks were low, and only those four samplers got their next trial code. Samples 2 and 6 of the typical mismatch run then put samplers 0 and 4 at code 15 with residuals near -15 mV. Their trim bits switched only 0.15 ns before their next clock edge. The likely cause is the kick of the switched trim capacitors on the integrating nodes, which the precharge devices could not undo in that time, and the next test agrees with it. With a 4 ns clock period and the pause 1.1 ns before every edge, the codes matched the search with separate runs, but the longer run cost about 70 s of CPU for each of those two samples, against 48 and 56 s with separate runs, which were kept.

## Trimmed ramp with a knee

To read the residual finely near zero on few cycles, the trimmed ramp was first made steep out to 40 mV at its ends and slow within 6 mV of zero. Sample 5 of the typical mismatch run then read -18.1 mV on sampler 0, which had been trimmed correctly. The CTLE's peaking answers a change of slope with a transient of several millivolts, so the level at the samplers jumped from -35 mV to +1.2 mV across the knee and then fell back, and the sampler saw no level between -35 and -4 mV. The threshold, taken as the middle of that gap, came out far too low. The ramp is linear again, and the same sample reads -4.7 mV (`SIGNOFF_SEED=5 SIGNOFF_CORNER=typical SIGNOFF_DIR=build/dev/off_tt5 .venv/bin/python -m benches.offset`, schematic).

## Control-language traps

In an ngspice control loop, `$ones$s` does not expand to the variable `ones0`, and `destroy` removes plots, not vectors. The search therefore updates the code vector directly from inside the transient plot, which ngspice allows for a vector of the constant plot.

## Aperture too wide

The aperture bench steps the input by 10 mV at a time t after the mid-rail crossing of the sampler clock and bisects the threshold with and without the step. The share of the step that the decision sees falls from 1 to 0 as t grows. The delay is where it passes 50 %, and the width is the time from 90 % to 10 %. The clock comes from `clk_buf` on ring-like phases, loaded with a demux clock input and 40 fF of wire, and the input comes through the 510 ohm CTLE loads with one eighth of their wire. A coarse pass at 50 ps steps finds the fall, and a fine pass of ten points measures it.

With 0.5 x 1 um gates on both integrating nodes, the 3 um input pair and the 5 um tail, the width was 135 ps at the slow corner against the 75 ps (0.15 UI) of the timing budget. Removing the fixed gates alone gave 120 ps, and raised the worst trim step at the fast corner from 4.3 to 5.6 mV, because the trim units then make up more of the node. The trim lsb is already the smallest nfet_01v8 that the kit allows (0.42 x 0.15 um) and cannot shrink. Two other routes were tried and dropped. Halving the trim bank with a difference pair on bit 0 made that bit's step range from 1.4 to 6.5 mV across the codes, and a 12 um tail pushed the code-32 threshold above the 5 mV input of the clock-to-output test and put the msb out of step.

The kept design raises the integration current and lowers the overdrive instead. The input pair is 6 um, the tail 8 um and the foot 11 um, and the fixed gates are 0.5 x 0.5 um. The wider pair lowers the threshold shift of each trim unit, which pays for the smaller fixed gates. The msb trim device moved from L = 4.9 to 5.3 um, because with the new pair the 31 to 32 step was -5.2 mV at the fast corner, and at 5.3 um it is +0.9 mV.

| figure | corner | before | after |
|---|---|---|---|
| aperture delay, ps | typical | 72.7 | 49.7 |
| | slow | 100.5 | 69.9 |
| | fast | 45.1 | 24.8 |
| aperture width, ps | typical | 105.2 | 67.9 |
| | slow | 135.0 | 85.8 |
| | fast | 80.3 | 47.4 |
| worst trim step, mV | typical | 3.7 | 3.2 |
| | slow | 3.4 | 2.9 |
| | fast | 4.3 | 3.7 |
| trim range, mV | typical | -79 to +116 | -73 to +102 |
| | slow | -75 to +110 | -66 to +92 |
| | fast | -90 to +133 | -84 to +118 |
| input capacitance while evaluating, fF | typical | 4.5 | 9.0 |

The before column comes from `SIGNOFF_CORNER=CORNER SIGNOFF_DIR=build/dev/ap_CORNER .venv/bin/python -m benches.aperture` and from the blocks runs in the README (the input capacitance from a typical run of the sampler deck), the after column from the sampler and aperture runs of `signoff sim signoff/lane.toml blocks --corner CORNER`, all on the schematic. The figures of the dropped variants came from the same two decks run on edited copies of the circuit, which were not kept. The slow width still misses the budget by about 11 ps and stands in the pending list. A 10 um tail gave 78.7 ps at slow but a 4.1 mV step at fast, with the msb step negative again.

## Aperture measured at the wrong common mode

The aperture deck held the sampler's inputs at 1.2 V, but the equaliser's output sits at 1.128 V at the slow corner and 1.323 V at the fast corner (`ctle_vcm_out` of the blocks bench). The pair's overdrive, and with it the delay, follows the common mode, so at slow the lane's sampling instants were 8.7 ps early and at fast 3.9 ps late against the sampler it ran. The deck now takes the common mode as a parameter. The blocks bench passes the front end's `ctle_vcm_out`, and the lane bench the mean of the two equaliser outputs over its latency run, which therefore runs before the aperture run. With it the delay and width read 48.4 / 66.0, 78.6 / 98.1 and 21.0 / 43.4 ps at typical, slow and fast (`signoff sim signoff/lane.toml blocks --corner CORNER -j 1`, schematic), against 49.7 / 67.9, 69.9 / 85.8 and 24.8 / 47.4 ps at 1.2 V. The slow width moves further from the project's 75 ps.

## Trim nets pulled by the integrating nodes

With a 12 um input pair and a 20 um tail the msb step of the old bank fell to -9.6 mV at the fast corner and the threshold at code 32 rose to +7.1 mV, so the sampler deck's ±5 mV clock-to-output test no longer flipped the output. Bits 2 to 5 built from one unit length made the msb step worse (-12.2 mV), although the 3 to 4 step of the same bank, which swaps the same capacitances, was +2.9 mV. The cause is the drive of the trim nets. The capacitors that are on hold their net low through the driver's output resistance (a buf_2 in the sampler deck, 700 ohm in the offset deck, and one buf_2 for every low bit of all eight samplers in the lane deck). When the integrating node falls by about 0.6 V in 70 ps, an on capacitor lifts its own net, and the larger the capacitor on one driver, the larger the share of it that is lost. The same bank driven through 1 ohm read +0.05 mV at code 32 and an msb step of +3.4 mV. The msb drawn at L = 5.3 um had made up for this loss at the fast corner, which is why the step moved with skew and temperature at the crossed conditions.

Each bit now drives its capacitors from an inverter inside the sampler whose width follows the bit's weight (0.42 um for the lsb up to 13.44 um for the msb), so the time constant of every trim net is about the same and every bit loses the same small share. The inversion moves the switched bank to int_p, where a high bit adds capacitance and raises the threshold, so the code keeps its sense. int_n carries an on copy of the msb and off copies of the other bits. Bits 2 to 5 are 1, 2, 4 and 8 units of 0.42 x 0.47 um. The effective channel is about 0.04 um shorter than drawn, found from the steps of a bank with 0.3 and 0.6 um devices (lsb 2.73 mV, bit 1 6.54 mV, unit 13.9 mV at the fast corner), so bit 1 is drawn at 0.26 um and the unit at 0.47 um to put the carries in step with the lsb. The inverters' gates are the only load on the trim inputs, so the driver outside the sampler no longer matters.

## Aperture at the equaliser's common mode

At the equaliser's output common mode the slow width was 98.1 ps against the project's 75 ps. The trim step sets the other bound. The threshold shift of one capacitor is about its share of the integrating node's capacitance times I/gm of the input pair, and most of that node is the trim bank itself, so a smaller node or a larger overdrive narrows the aperture but raises the step at the fast corner. The attempts below were run on edited copies of the circuit with the sampler deck (`benches/sampler.sp` with FULL set, the fast corner) and the aperture deck (`benches.aperture` at 1.128 V, the slow corner), schematic. The step is the largest step between adjacent codes that the deck ran: codes 0, 1, 31, 32, 33, 62 and 63 in the first eight rows, and 0 to 4, 7, 8, 15, 16, 31 to 33, 47, 48, 62 and 63 from the ninth row on.

| change against the design before | slow width, ps | fast worst step, mV | what else moved |
|---|---|---|---|
| none (6 um pair, 8 um tail, 0.5 x 0.5 um fixed gates) | 98.1 | 3.71 | |
| low-threshold latch nfets (Xcn) | 92.5 | 3.91 | |
| low-threshold input pair | 81.5 | 4.88 | |
| 12 um tail | 90.6 | 3.91 | |
| no precharge of the integrating nodes | not measured | 3.22 | a step 100 ps before the clock was seen at 0.89 of its size, so the nodes kept a memory of the input |
| 12 um pair and 12 um tail | 83.2 | 2.25 | trim range at the fast corner -52.7 to +72.9 mV |
| 12 um pair, 16 um tail, no fixed gates | 72.6 | 2.73 | msb step -7.2 mV, code 32 at +5.8 mV |
| 12 um pair, 20 um tail, no fixed gates | 65.2 | 2.93 | msb step -9.6 mV, code 32 at +7.1 mV |
| the same with bits 2 to 5 from 0.6 um units | 69.2 | 2.93 | msb step -12.2 mV |
| and local trim drivers with the bank on int_p | 70.0 | 4.59 | the 3 to 4 step, code 32 at -0.9 mV |
| the same with a 16 um tail | 74.0 | 4.39 | |
| and bit 1 at 0.26 um, unit at 0.47 um (kept) | 63.3 | 3.03 | steps 1.66 to 3.03 mV, all positive |
| the same with a 24 um tail | 61.0 | 3.22 | |

The wider pair lowers I/gm, which keeps the step down while the tail raises the current, and dropping the fixed gates takes about 2 fF off each integrating node. The kept design has a 12 um pair, a 20 um tail and a 22 um foot, no fixed gates, and the trim bank of the previous section. Its input capacitance while evaluating is 18.2 fF a side against 9.1 fF, so the eight samplers put about 145 fF on the CTLE output while evaluating, and the clock buffer drives a 20 um tail gate instead of 8 um.

| figure | corner | before | after |
|---|---|---|---|
| aperture delay, ps | typical | 48.4 | 31.4 |
| | slow | 78.6 | 52.4 |
| | fast | 21.0 | 9.8 |
| aperture width, ps | typical | 66.0 | 51.1 |
| | slow | 98.1 | 63.3 |
| | fast | 43.4 | 36.1 |
| worst trim step, mV | typical | 3.22 | 2.73 |
| | slow | 2.93 | 2.64 |
| | fast | 3.71 | 3.03 |
| smallest trim step, mV | typical | | 1.56 |
| | slow | | 1.37 |
| | fast | | 1.66 |
| trim range, mV | typical | -72.8 to +102.1 | -72.1 to +52.7 |
| | slow | -65.9 to +92.3 | -66.8 to +49.6 |
| | fast | -83.9 to +118.1 | -79.6 to +58.8 |
| input capacitance while precharged, fF | typical | 4.5 | 8.9 |
| supply current at 500 MHz, uA | typical | | 86.3 |

The after column comes from `signoff sim signoff/lane.toml blocks --corner CORNER -j 1` (schematic, typical in `build/s5/blocks_typical`, slow and fast in `build/s5/blocks_slow2` and `build/s5/blocks_fast2`), the before column from the blocks runs of the previous design. The worst step of the previous design came from codes 0, 1, 31, 32, 33, 62 and 63 alone. Both columns take the aperture at the equaliser's common mode of each corner (1.218, 1.128 and 1.323 V).

The slow lane with this sampler (`signoff sim signoff/lane.toml lane --corner slow -j 1 --out build/s5/lane_slow`, schematic) counted 0 errors in 254 bits, with an eye of 718.6 mVppd (726 before), a margin of 182 + 254 ps (214 + 216), model errors of 2.95 % on the eye and 0.92 % on the margin (1.8 and 0.5 %), 6.36 pJ a bit (6.16) and 1458 s of CPU (1512). All eight trims came out at code 32 (31 before). The loop started 0.150 UI late and ended 0.076 UI late (0.011 before), and the pre-run slave ran 53.8 ppm fast, so a frozen code would have drifted to -0.172 UI and the pull is 0.074 UI (0.056 before) against the project's 0.08.

The offset bench with this sampler (`signoff sim signoff/lane.toml offset --corner typical --samples 8 -j 1 --out build/s5/offset`, schematic) read worst residuals of 3.09, 4.81, 2.95, 4.29, 4.31, 3.19, 3.21 and 1.76 mV in the eight samples, against 2.39 to 4.68 mV before, with trim codes from 23 to 50, no sampler at a rail, and 42.7 to 54.5 s of CPU a sample.

## Open points

The bank sits on int_p alone, so int_p's capacitance grows with the code and the steps above code 32 are smaller than those below. At the slow corner the range is -66.8 to +49.6 mV, and at the cold crossed conditions the upper side falls under the 48 mV budget (crossed conditions design notes). A centre moved up by a few codes would balance the two sides, but it also moves the threshold at code 32 away from zero, and the sampler deck's clock-to-output test drives only ±5 mV at code 32. The eight samplers now load the CTLE output with about 145 fF while evaluating, which the lane bench carries and the CTLE's own AC bench does not.
