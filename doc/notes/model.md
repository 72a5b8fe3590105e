# Lane model

The model is run by the `blocks` bench at each corner, after the block runs, and takes its parameters from them.

The pulse response comes from a transistor run of the bench driver, the channel, `rx_term`, `lane_bias` and the CTLE, loaded with eight sampler inputs (the sampler bench's input capacitance) and 60 fF of wire a side (`benches/pulse.sp`). Two copies of the front end run in one deck. Both send a stream of zeros, and one of them sends a single one in the middle, so half the difference of their outputs is the response to one bit around the lane's own operating point. The response is then convolved with a gaussian aperture whose 10-90 % width is the one that the aperture bench measured at the same corner. The aperture delay is left out, because the loop takes it up, and every caller that names a sampling instant adds it.

The noise at the sampler input is the differential output noise of the same front end from a `.noise` run with the sparse solver (`benches/noise.sp`), weighted by the aperture's gaussian, plus a stated input noise of the sampler. The ring's period jitter and its random walk over one word come from the ring noise run of the same corner (ring design notes, section Noise of the running ring). Both are printed beside the eye.

The word-level loop (`model/cdr.py`) samples PRBS7 through the pulse response at the phase of every bit, with the noise and jitter added, and gives 32 data and 32 edge decisions a word. The ring's phase takes a gaussian step at every bit on top of the fine code's rate, sized so that the walk over 32 bits is the measured walk over one word, and every figure of the phase path is read at every bit. Alexander votes, with the word's strays and the balance flag of `model/data_balance.py`, go into the bit-exact twin of the RTL filter (`model/cdr_filter.py`), and the fine code reaches the ring 3 words after the middle of the word that voted. The ring's rate follows the fine code through the measured fine step and the fine DAC's own steps, which come from a DC sweep of the fine DAC at the slave's coarse code with cell mismatch drawn on top. The master FLL, the coarse low-pass with hysteresis and the handover are modelled in the same loop for the temperature-ramp cases.

The linear figures of both loops (`model/loops.py`) are printed beside the word-level results.

## Parameters

| parameter | value | source |
|---|---|---|
| pulse response | per corner | transistor run of driver, channel, termination and CTLE |
| aperture width | per corner | `sampler_aperture_width_ps` of the aperture bench |
| front-end noise | per corner | `.noise` run, weighted by the aperture |
| sampler input noise | 1.5 mV rms | stated |
| ring period jitter | per corner | `ring_period_jitter_ps` of the ring noise run, on every sample of the loop and as the eye's gaussian jitter |
| ring walk over one word | per corner | `ring_walk_word_ps` of the ring noise run, as a random walk at every bit of the loop, seed 13 |
| fine step | per corner | `fine_step_pct` of the ring bench |
| fine DAC steps | per corner, codes 127 to 384, mean steps beyond | DC sweep of the fine DAC into the ring's control diode at the slave's coarse code (the DNL bench's deck), in steps of the log of the control current |
| fine DAC cell mismatch | 1.7 % of a unit (one sigma), times the root of the cell's units, seed 7 | stated, the unit mismatch measured inside the DAC (fine DAC design notes) |
| mismatch of the 255 to 256 carry | -0.5 LSB, added to the swept step | the floor of the project's DNL row, where the slave dithers |
| coarse step | per corner | `coarse_step_pct` of the ring bench, the largest step of the master |
| coarse step mismatch between the rings | 100 ppm rms a boundary, seed 5, the largest of 255 draws taken as the handover boundary | architecture |
| fine gain error of the handover logic | 1 % | stated |
| loop latency | 3 words from the middle of the voting word | the architecture's budget |
| preset residual | 122 ppm plus half a fine step, against the data offset | the architecture's budget |
| lock count | 32 words | the filter's default |

The phase spacing of the eight phases comes from one run of the slave ring with its eight clock buffers at the lane deck's largest time step. The same run gives the slave's frequency with its real load, which is printed against the blocks' run with the equivalent capacitance (`model_load_error_ppm`).

## Cases

Tracking runs 15625 words (500000 bits) at +300 ppm and again at -300 ppm. Each starts 0.15 UI from the lock point on the side to which the offset drifts it, with the preset residual adding to the offset. The handover cases add a temperature ramp that moves the master's ideal code from 2.5 codes below the worst boundary to 3.5 above it and back, twice, at one code per 1600 words, which is far faster than a real temperature change. The FLL counts master/8 over 400-cycle windows and moves one code a window. The low-pass averages the master's code over 4 windows and moves the slave's coarse code when the average is more than 1.5 codes away, as the RTL does. Each move shifts the integrator by the step counted on the master over 32768 reference cycles, scaled by the slave's fine offset. The residual of a handover is the slave's frequency step with the integrator's value before and after the move, its fraction kept, read between the positions of the fine codes on either side, because the proportional term dithers the code about the integrator.

A slip is counted each time the phase reaches a whole UI from its lock point, and the lock point then moves on by one UI. The lock point is found on the noise-free samples as the phase at which the edge votes balance on PRBS7.

The statistical eye is the error probability at each phase and threshold with the ISI of every cursor, gaussian noise and gaussian jitter. The tracking runs' phase at every bit after 256 words, taken from the nearest lock point, and the phase spacing on both sides are further equally likely shifts of the sampling instant. Width and height are read at 1e-12. The pattern eye is PRBS7 through the same pulse response with the noise off, and `model.eye.lane_figures` gives the eye height and margin on a transistor run's bits, window and sampling instants. The lane bench runs the pulse deck at its own corner, with the sampler load of its training's sampler run, weights the response by the aperture width that it measured, and gives `lane_figures` the data run's sent bits, start, data instants of the counted window and expected bits. The two eyes are compared against the eye that the lane reads on the voltage at the sampler input (`eye_height_error_pct`, `margin_error_pct`). Both margins are searched in 0.5 ps steps, and the margin is judged on the worse of its early and late sides, because a model eye that leads the transistor eye gains on one side what it loses on the other.

## Results

The figures below are model figures on parameters from schematic block runs. Each column was made by one run of the blocks bench, `signoff sim signoff/lane.toml blocks --corner CORNER -j 1`, on commit 246675b. Runs at typical and slow on commit b0b596b gave the same figures apart from the CPU. At fast the ring noise run on commit 61541e8, whose transient still carried an unconnected bias block, read 1.71811 ps of period jitter against 1.71838 ps, and that difference alone sent the loop along another path, which read 0.371 UI of tracking phase, 19.6 ps rms and an eye width of 0.521 UI.

| figure | typical | slow | fast |
|---|---|---|---|
| sampler aperture width (aperture bench), ps | 51.1 | 63.3 | 36.1 |
| pulse response peak after the aperture, mV | 401 | 522 | 297 |
| noise at the sampler, front end and in all, mV rms | 1.26, 1.96 | 1.45, 2.09 | 1.08, 1.85 |
| ring period jitter and walk over one word (ring noise run), ps rms | 1.75, 5.45 | 1.57, 5.27 | 1.72, 5.89 |
| slave at mid fine code with its clock buffers, MHz | 500.99 | 501.99 | 496.24 |
| equivalent-capacitance ring against it, ppm | -942 | -3957 | +6196 |
| fine step, ppm a code | 235 | 196 | 267 |
| DNL of the fine DAC's sweep at the slave's coarse code, no mismatch, LSB | -0.064 to +0.068 | -0.062 to +0.066 | -0.067 to +0.071 |
| slips while tracking +300 and -300 ppm | 0 in 1000000 bits | 0 in 1000000 bits | 0 in 1000000 bits |
| largest phase from lock after 64 words, every bit, UI | 0.165 | 0.215 | 0.158 |
| tracking phase after 256 words, every bit, UI peak to peak | 0.321 | 0.354 | 0.305 |
| tracking phase after 256 words, ps rms | 18.2 | 19.5 | 19.1 |
| linear dither at the whole tracking step, UI peak to peak | 0.053 | 0.044 | 0.060 |
| phase after 16 words from a 0.15 UI start, data on the reference, UI | 0.018 | 0.034 | 0.049 |
| handovers at the worst boundary, up and down | 4 + 4 | 4 + 4 | 4 + 4 |
| slips over the handover ramps | 0 | 0 | 0 |
| largest handover residual, ppm | 367 | 381 | 369 |
| fine codes that the loop used | 199 to 309 | 192 to 315 | 204 to 304 |
| statistical eye at 1e-12, width UI and height mV | 0.548, 485 | 0.469, 591 | 0.583, 360 |
| PRBS7 pattern eye with the noise off, width UI and height mV | 0.918, 564 | 0.895, 741 | 0.945, 432 |
| CPU of the ring noise run, the model and the whole blocks bench, s | 73, 83, 708 | 77, 87, 712 | 82, 97, 838 |

The tracking and handover rows of the specification hold at all three corners, and so do the project's rows on the handover residual (at most 400 ppm) and the phase 16 words after a 0.15 UI start (at most 0.1 UI). The tracking phase misses the project's 0.1 UI peak to peak at every corner, once the ring's own walk is in the loop and the phase is read at every bit (section Tracking dither with the ring's own noise). Its peak to peak is an extreme over 1e6 bits and moved by about 20 % between the two draws at fast, while its rms moved by 3 %. The eye width follows it, because every offset in the histogram is far more likely than 1e-12. The statistical eye, which now takes the tracked phase of every bit and the ring's period jitter, still meets the stretch row of 0.3 UI. The CPU figures were taken with the machine loaded by other runs, and the whole blocks bench takes 10 to 14 minutes of CPU a corner against 4 in the architecture's table.

### Agreement with the transistor lane

Made by `signoff sim signoff/lane.toml lane --corner CORNER -j 1 --out build/signoff/lane_CORNER` on commit db403d9. The transistor figures are schematic, and the model's come from the pulse deck of the same run.

| figure | typical | slow | fast |
|---|---|---|---|
| eye height, transistor and model, mV | 547.6, 564.1 | 728.3, 739.3 | 415.3, 425.8 |
| eye height error, % | 3.01 | 1.51 | 2.54 |
| margin early + late, transistor, ps | 248 + 170 | 184 + 240 | 212 + 190 |
| margin early + late, model, ps | 256 + 162 | 194 + 232 | 220 + 184 |
| margin error, % | 0.00 | 0.47 | 0.50 |
| CPU of the pulse run, s | 5.7 | 6.1 | 4.3 |

## Design notes

### Model eye above the transistor eye

The model's eye is 1.5 to 3 % higher than the transistor's at every corner. The difference is not an offset: over the counted window at typical the transistor's waveform less the model's has a mean of 0.19 mV and an rms of 16.1 mV, most of it on the edges (9.5 mV rms where the slope is under 0.5 mV/ps, 23.9 mV elsewhere). Delaying the model by 10 ps brings the rms down to 7.5 mV. For the response before the weighting, the residual changes little with the time since the last clock edge of any phase (17 to 21 mV rms), so the samplers' kickback is not its main part. The pulse deck loads the CTLE with the samplers' input capacitance in the precharge phase (4.5 fF each), while in evaluation it is twice that. A pulse run with the evaluation capacitance brings the rms to 11.5 mV and the model's margin to 244 + 172 ps, nearer the transistor's 248 + 170 ps, but leaves its eye height at 563.7 mV, so the load does not explain the height difference, whose cause was not found. The bench keeps the precharge capacitance, as the blocks bench's model does. These figures were read outside the bench from the typical lane run above.

On the same three runs, read outside the bench, the aperture weighting lowers the model's eye height by 0.16, 0.46 and 0.03 mV at typical, slow and fast and leaves the margin unchanged. On the whole window it brings the model closer to the transistor waveform (16.1 against 17.1 mV rms at typical).

### Eye closed by a slip in the dither histogram

The first statistical eye at the typical corner was 0.07 UI wide, against 0.85 UI without the tracking dither. The dither histogram was the tracking phase after 64 words less its mean, and one tracking run had slipped, so the histogram spanned more than a UI. The histogram now holds the phase from the nearest lock point after 256 words, which leaves a slip to the slip count.

### No handover at first

A ramp of the master's ideal code from 0.2 to 1.3 codes forced one handover in 18000 words. One count of a 400-cycle window is 2564 ppm, so the FLL holds its code while the count matches and lags the ideal code by up to 0.7 code. With the RTL's low-pass, which averages 4 windows and hands over beyond 2.5 codes, a sweep from -2.2 to 3.2 codes at one code per 1200 words gave none, because the average lagged the master by about a code. The ramp now sweeps from -2.5 to 3.5 codes at one code per 1600 words, which gives two handovers up and two down across the worst boundary in each run at every corner's step.

### Preset residual not at its budget

Choosing the preset as the fine code nearest the reference, with the drawn DNL, left residuals anywhere between 0 and 300 ppm, so the tracking cases were not run at the budget. The ring's own offset is now trimmed so that the slave at the preset code sits exactly 122 ppm plus half a fine step from the reference, against the data offset.

### Slips with the first acquisition hold

With the filter's first acquisition hold, which kept the integral until the votes first reversed or 48 words had passed, the tracking cases slipped once at the slow corner (-300 ppm) and once at the fast corner (+300 ppm), with the preset residual at its budget (found by the blocks bench's model). At slow, three fine steps below code 256 span only 2.5 mean steps, because of the -0.5 LSB carry, which is 473 ppm against 517 ppm of offset, so the phase kept drifting through the hold and ran away at the switch to tracking gain. At fast the votes reversed near word 28, and the lock count of 32 words switched to tracking gain four words later, before the integral had taken up the offset. A latency of 1.5 words in place of 3 gave the same slips. The filter now ends the hold after 8 words, and the model's tracking cases no longer slip at any corner.

### Handover residual near its budget

The first handover cases, with a low-pass that handed over 0.75 code from the slave's, gave a largest residual of 570 ppm at typical and 637 ppm at slow, above the architecture's 400 ppm. The coarse step of 0.44 to 0.50 % is worth 21 to 23 fine steps, and with a DNL of 0.17 LSB a code the fine codes that a handover spans carry about 0.8 LSB (150 to 210 ppm) of random error, on top of the 277 ppm step mismatch of the draw, the count's 61 ppm and the 1 % gain error. With the RTL's low-pass the handovers happen at other fine codes and leave 331 to 342 ppm. The residual therefore depends on where the fine code stands when the slave's coarse code moves, and the project's row holds it to 400 ppm. None of the handover cases slips. The DNL was then a stated figure.

### Loop model too slow

The first word-level loop built a three-dimensional array of symbols and cursors for every word and took 21 s of CPU for four runs of about 18000 words. The pattern is periodic, so the noise-free waveform of one PRBS7 period is now tabulated at 1024 phases a UI, and each sample is one table lookup. The four runs take about 7 s.

### Ring runs with buffers too costly

Three ring runs with the eight clock buffers at the lane's step cost 70 s of CPU at the typical corner, which the blocks bench's 4 minutes cannot carry. One run at the slave's codes now gives the loaded frequency and the phase spacing, and the fine and coarse steps come from the ring bench's runs, whose equivalent load changes ratios far less than it changes the frequency.

### Equivalent load of the ring off at the corners

The ring bench loads each phase with 4.5 fF in place of two clock-buffer inputs, a figure set at the typical corner. Against the slave run with its eight clock buffers at the lane deck's 20 ps step, the ring bench's slave (5 ps step, same codes) reads 510 ppm low at typical, 3407 ppm low at slow and 6715 ppm high at fast (`model_load_error_ppm`, which holds both the load and the step). The model takes its slave frequency from the run with the buffers. Any use of the ring bench's frequencies for the lane's preset carries these errors, which are far above the 100 ppm that the lane's pre-run is held to.

### Stated DNL overstated the handover residual

The first loop model drew the fine DAC's DNL as 0.17 LSB rms at every code, independent from code to code, with the 255 to 256 carry held at -0.5 LSB. That sigma was chosen to put the worst step of codes 128 to 384 near the -0.5 LSB floor, not from the DAC. The DNL bench later gave a worst step of -0.10 to -0.26 LSB over 8 mismatch samples at typical. In a segmented DAC most steps move only the smallest binary cells, and the large errors sit at the binary and thermometer carries, so the error over the 20 or so codes that a handover spans is far smaller than a sum of 20 independent draws (about 0.8 LSB, 200 ppm). The model now takes the steps from a DC sweep of the transistor fine DAC at the slave's coarse code in the blocks bench, and draws a mismatch for each cell (1.7 % of a unit, times the root of its units) on top, with the mismatch of the 255 to 256 carry set to -0.5 LSB. The sweep's own steps enter the model, so a wiring fault of the DAC moves the loop's rows.

### Fine steps taken in the fine current

The first model built on the sweep took the steps of the fine current itself. These grow by about 14 % from code 127 to 384 at typical (swept DNL -0.068 to +0.072 LSB), since the DAC's reference copies the whole control current, and the handover residual rose to 497 ppm at typical. The ring follows a power of its whole control current, whose log grows by about 6 % a step over the same codes, so the steps are now taken in the log of the control current. The residual then read 411 ppm at typical. Both figures come from the model's loop rerun on the pulse, noise and ring outputs of the earlier blocks runs, with the fine sweep of the typical corner at coarse code 139.

### Handover residual read at the rounded code

The residual of a handover was read between the fine codes nearest the integrator before and after the move. Each rounding is worth up to half a step (127 ppm at typical), which is not a frequency step that the loop sees, because the proportional term dithers the code about the integrator and the ring follows the mean. Reading the positions at the integrator's value, fraction kept, moved the typical residual from 502 to 368 ppm with a flat swept DAC and left slow and fast within 3 ppm (model loop on the earlier block outputs).

### Residual made up mostly of the step mismatch

Every handover of the model leaves a residual of the sign of the worst boundary's step mismatch, 277 ppm (the largest of 255 draws at 100 ppm rms), so 123 ppm remain for the count (up to 61 ppm), the 1 % gain error (about 49 ppm), the integrator's sixteenth of a step and the cell mismatch of the codes that the move spans. Which of the eight handovers is largest depends on where the fine code stands. The handover logic scales the counted step by 1 + g (f - 256), with g the fine gain and f the fine code, as a fine DAC whose unit follows the coarse current would need. The fine DAC as drawn copies the whole control current, so a step of the coarse code moves the log of the control current equally at every fine code, and the number of fine steps a coarse step is worth falls as about 1 - (f - 256)/3584. With that scale in the model the typical residual read 469 ppm, not less, because the RTL's scale had partly offset the mismatch at those fine codes.

The model's ring rate is linear in the fine positions, so its relative step shrinks by about 1.7 % at code 190 and grows by 1.6 % at code 320, which is what the RTL's scale undoes. A rate exponential in the positions, which the ring's frequency as a power of the control current suggests, was tried with the swept DAC of the blocks runs named under Results:

| handover scale | typical | slow | fast |
|---|---|---|---|
| the RTL's, 1 + g (f - 256) | 478 | 375 | 504 |
| 1 - (f - 256)/3584 | 405 | 473 | 412 |
| none | 399 | 388 | 413 |

No scale brings all three corners under 400 ppm. The count over 16384 reference cycles (up to 61 ppm) and the stated 1 % gain error (about 49 ppm) are the terms that a change to the handover logic could shrink, for example a longer count. Neither the RTL nor the model's rate was changed then. The count and the hysteresis were changed later (section Handover residual with a longer count and a narrower hysteresis).

### Tracking dither with a proportional gain of one step

The dither exceeds 0.1 UI at typical and fast because the measured fine step (254 and 291 ppm) is 40 to 60 % above the architecture's 0.018 %, and the integrator and the rounding of its value to a code add about as much as the proportional term. The blocks bench with the swept DAC gives 0.117, 0.092 and 0.124 UI at typical, slow and fast. The attempts below were run on the model's loop with the pulse, noise and ring outputs of the earlier blocks runs:

| change | fine DAC in the model | typical | slow | fast | result |
|---|---|---|---|---|---|
| tracking integral 1/32 step, proportional 1 step | stated DNL | 0.122 | | | no change |
| proportional of half a step added before rounding, so the code steps between the two codes either side of the integrator | cell mismatch on a flat sweep | 0.096 | 0.090 | 0.093 | the RTL bench's 300 ppm step while tracking peaks at 0.126 UI against its 0.1 |
| a quarter step added before rounding, integral 1/32 step | stated DNL | 0.105 | slips | 0.070 | slips at slow |
| half a step, integral 1/8 step | cell mismatch on a flat sweep | 0.227 | 0.155 | 0.180 | worse |
| half a step, one step after 8, 12 or 16 one-sided words | cell mismatch on a flat sweep | 0.102 to 0.114 | 0.093 | 0.092 to 0.132 | one-sided runs of that length occur in the dither too |

None met both the dither row and the RTL bench's step case, so the filter kept one step until the change in section Weak words stepping beside the integrator.

### Handover residual with a longer count and a narrower hysteresis

With the count made exact and the gain error set to zero, neither of which a design can do, the typical residual still read -352 ppm on the down moves and +197 ppm on the up moves, against the 277 ppm mismatch. The up moves took the fine code from about 320 to 300 and the down moves from about 192 to 211. Over those spans the swept positions were 1.5 % wider and 1.5 % narrower than the mean step that the handover assumes (5001 against 4925 ppm and 4712 against 4782 ppm), so about 75 ppm came from the fine DAC's own curvature. That term grows with the fine code's distance from code 256, which the low-pass's 2.5 codes of hysteresis set. The low-pass now hands over beyond 1.5 codes, and the handovers at typical then span codes 295 to 276 and 214 to 237. The count runs over 32768 reference cycles (up to 31 ppm) and an upward move divides by the higher count, as the model always did (RTL design notes, section Handover count, direction and hysteresis). The gain error stays at its stated 1 %.

The model's loop was rerun on the pulse, noise, ring and fine sweep outputs of the blocks runs that gave 411, 380 and 434 ppm, with nothing else changed. The rows marked as not a design change only show the size of a term.

| change | typical | slow | fast |
|---|---|---|---|
| none (16384 cycles, 2.5 codes) | 411 | 380 | 434 |
| count over 32768 cycles | 384 | 345 | 434 |
| count over 65536 cycles | 384 | 332 | 415 |
| no gain error, not a design change | 363 | 332 | 379 |
| exact count and no gain error, not a design change | 352 | 271 | 343 |
| 2.0 codes, count over 65536 cycles | 395 | 341 | 416 |
| 1.5 codes, count over 16384 cycles | 399 | 392 | 391 |
| 1.5 codes, count over 32768 cycles (kept) | 367 | 330 | 355 |
| 1.5 codes, count over 65536 cycles | 362 | 355 | 355 |

The longer count alone leaves fast above 400 ppm, because its worst handover is set by the curvature and the gain error, not the count. The narrower hysteresis gives 22 handovers in the ramp cases in place of 8, still 4 up and 4 down at the worst boundary, and none of them slips. A count over 65536 cycles would need a 16-bit count and gains little once the hysteresis is narrower, so 32768 was kept. The blocks bench with the change read 368, 330 and 355 ppm at typical, slow and fast on commit 03827a9.

### Weak words stepping beside the integrator

The dither attempts below were run on the model's loop with the same block outputs as the handover table above, and with the handover changes in place, which leave the dither as it was. The first row is the filter before the change. The margin is the difference between the early and late votes of a word, and the testbench's 300 ppm step while tracking was run only on the kept change.

| change | typical | slow | fast | result |
|---|---|---|---|---|
| none | 0.116 | 0.094 | 0.125 | |
| no vote below a margin of 2 | 0.108 | 0.088 | 0.120 | fast missed |
| no vote below a margin of 3 | 0.101 | 0.090 | 0.121 | fast missed |
| no vote below a margin of 4 | 0.095 | 0.090 | 0.119 | 67011 slips over the slow handover ramps |
| integrator rounded to a code with a hysteresis of 0.25 step | 0.114 | | 0.125 | no change |
| the same with 0.5 step | 0.108 | | 0.123 | fast missed |
| latency of 2 words in place of 3, not a design change | 0.095 | | 0.097 | |
| half a step before rounding below a margin of 3, one step above | 0.093 | | 0.122 | fast missed |
| the same below a margin of 5 | 0.081 | | 0.118 | fast missed |
| the same below a margin of 8 | 0.079 | | 0.113 | fast missed |
| the same below a margin of 12 | | 0.093 | 0.100 | fast at the limit |
| the same below a margin of 14 | 0.084 | 0.094 | 0.091 | met |
| the same below a margin of 15 (kept) | 0.084 | 0.094 | 0.088 | met |
| the same below a margin of 16 | 0.085 | 0.095 | 0.088 | met |
| the same below a margin of 17 | 0.085 | 0.094 | 0.092 | met |
| the same below a margin of 18 | 0.088 | 0.095 | 0.089 | met, track peak 0.102 UI at slow |
| the same below a margin of 20 | 0.097 | 0.095 | 0.099 | track peak 0.121 UI at slow |
| half a step below a margin of half the word's votes | 0.079 | 0.088 | 0.108 | fast missed |
| half a step below a margin of 3/4 of the word's votes | 0.078 | 0.094 | 0.101 | fast missed |
| a quarter step below a margin of 8 | 0.080 | | 0.114 | fast missed |
| a quarter step below a margin of 12 | 0.085 | | 0.105 | fast missed |
| half a step on every word | | 0.092 | 0.091 | track peak 0.127 UI at slow |

At fast the phase moves 0.0093 UI a word for each fine step, and with 3 words of latency the limit cycle of a whole step alone is 0.065 UI. Vote noise and the rounding of the integrator add about as much again, which neither a dead zone nor a rounding hysteresis removed. A half step halves the limit cycle, but on every word it also halves what the proportional path can hold against a frequency step. With the half step only on words whose margin is under 15, a phase near the crossings dithers at the half step, and a phase far enough off to turn nearly every vote gets the whole step. On these outputs margins of 14 to 18 all met the row at the three corners, so the kept value of 15 is not at an edge of that range. The RTL's testbench step case peaks at 0.067 UI with the change (RTL design notes, section Weak words step beside the integrator). The linear figure `model_dither_ui_pp` is still that of the whole step. The blocks bench with the change read 0.084, 0.094 and 0.0994 UI at typical, slow and fast on commit 03827a9, at word ends and without the ring's walk, where fast is near the limit because the figure is an extreme of the dither.

### Tracking dither with the ring's own noise

With the ring's period jitter and walk from its noise run in the loop, the tracking phase over every bit reads 0.321, 0.354 and 0.305 UI peak to peak at typical, slow and fast, against the project's 0.1 UI, with 18.2, 19.5 and 19.1 ps rms (Results). None of those runs slips, and the handover residual, the phase 16 words after a start and the eye width still meet their rows. The blocks runs on commit 99c98aa, with a stated jitter of 1.5 ps and no walk, read 0.084, 0.094 and 0.090 UI at word ends.

With the steered coarse DAC the ring's walk grew to 7.01, 7.16 and 5.89 ps a word, and the sign-off run of `.ci/run` on commit 7864a18 read 0.462, 0.463 and 0.312 UI (23.9, 27.2 and 19.2 ps rms) with no slip at any corner.

Changes to the loop were tried on the model's loop outside the bench, with the typical corner's pulse response, front-end noise and fine sweep from transistor runs, a fine step of 235 ppm, a phase spacing of 2 ps and the gains of the filter's twin overridden. The RTL was not changed. On those inputs the present filter reads 0.295 UI where the bench reads 0.321.

| ring walk over one word and period jitter, ps | filter | tracking phase, UI peak to peak | ps rms |
|---|---|---|---|
| 5.45, 1.75 | present | 0.295 | 18.1 |
| 5.45, 1.75 | weak words take the whole step | 0.289 | 18.1 |
| 5.45, 1.75 | strong step of 2 | 0.248 | 16.2 |
| 5.45, 1.75 | strong step of 2 from a margin of 8 | 0.265 | 17.9 |
| 5.45, 1.75 | strong step of 2, integral 2/16, weak words the whole step | 0.288 | 19.3 |
| 5.45, 1.75 | strong step of 3 from a margin of 4 | 0.315 | 25.7 |
| 5.45, 1.75 | present, latency of 1 word, not a design change | 0.257 | 13.1 |
| 2.7, 1.75 | present | 0.156 | 11.0 |
| 2.7, 1.75 | strong step of 2 | 0.151 | 11.1 |
| 1.9, 1.0 | present | 0.122 | 9.6 |
| 1.3, 0.6 | present | 0.109 | 9.3 |
| none, 1.5 | present | 0.083 | 8.3 |

No change of the gains comes near the row. Even a loop that removed the whole phase error at once would leave the walk over the 3.5 words from the start of a voting word to its code reaching the ring, 5.45 ps times the root of 3.5, or 10.2 ps rms at typical, and a gaussian of that spread reaches about 85 ps (0.17 UI) peak to peak over 1e6 bits. The runs above put the walk that the present loop can carry below about 1 ps a word, where the ring gives 5.3 to 5.9 ps. The control node and the stages' own pull-down paths each give about half of the ring's jitter (ring design notes, section Noise of the running ring), so halving the walk needs both quieter. The filter was left as it was, and the row stands in the pending list. Quieter rings were then tried on the circuits (ring design notes, section Attempts at a quieter ring). With the ring and its tuning path scaled by 4, 8 and 10, which gave walks of 2.60, 1.96 and 1.70 ps over 900 periods, the model reads 0.157, 0.131 and 0.118 UI at typical.

### Circuit fault in the fine DAC

The planted fault `tests/faults/fine_dac_cell_on_wrong_select.patch` gates thermometer cell 8 with the select of cell 9. Codes 256 to 287 then carry 32 units too few, and the step into code 256, where the slave dithers, is reversed. It is judged on the specification's row on tracking slips, which the blocks bench reads from the model's loop on the fine DAC's own sweep. The patch was applied to a copy of the tree and the blocks bench run there by `signoff sim signoff/lane.toml blocks --corner CORNER -j 1`:

| figure, fault applied | typical | slow | fast |
|---|---|---|---|
| DNL of the fine sweep at code 256, LSB | -31.7 | -31.9 | -31.7 |
| slips while tracking +300 and -300 ppm | 6276 | 3126 | 2582 |
| slips over the handover ramps | 16933 | 15577 | 18169 |
| CPU of the blocks bench, s | 752 | 759 | 1061 |

The same bench without the fault counts no slip at any corner.

With the ring's walk in the loop, the same check at typical on commit 61541e8 with the patch applied, whose model is that of 246675b, read 3756 slips while tracking and 19973 over the handover ramps, in 757 s of CPU. The three patches under `tests/faults/` still apply to the tree.

### Fault check longer than the blocks reruns

`signoff run signoff/lane.toml --only faults -j 2` runs a clean copy of the specification rows (`--only =spec` with an empty item list) beside the faults, and that run began with the lane bench, about 30 minutes of CPU a corner. It was stopped after 8 minutes of wall time, before any fault of the blocks bench had run, so the sign-off's fault check of this fault has not been seen to pass. The fault's own cost is three reruns of the blocks bench, 11 to 19 minutes of CPU each.

## Fine sweep at the fast corner under the planted fault

In the sign-off run of `.ci/run` on commit 20f64e2 the fine DAC fault's rerun of the blocks bench stopped at the fast corner in the model's fine sweep, whose first point failed gmin and source stepping ("trouble with node chip_ref"). The fault moved the blocks bench's slave to coarse code 81, and the same deck without the fault fails there as well, so the sweep's operating point was fragile at -40 °C and the fault only found it.

First fix, which did not hold (commit a191a0a): below 0 °C the sweep (`benches/dnl.sp`, shared by the DNL bench and the model) put a 1 TΩ shunt on every node (`rshunt=1e12`). The first point then converged, but about ten later points of the faulty deck at code 81 (codes 158, 196 to 199, 211, 212, 239, 256, 286 and 287) still failed the fixed fifty-step gmin and source ladders, and the transient start that ngspice falls back to settled on false points up to 400 LSB away, which the bench rejects. With the ladders kept, higher iteration limits, `gmin=1e-10` and `gmin=1e-15`, `noopiter`, device bypass off, a tighter `abstol`, Sparse in place of KLU and shunts of 1 GΩ and 10 GΩ did not converge either, and a sweep of eight steps a code, with the code bits ramped between codes, had failed at 12 points when it was stopped halfway. A transient sweep that held each code for 0.2, 1 or 10 µs read the fault (-31.7 and +32.3 LSB at codes 256 and 288) but read up to 6 LSB off the DC sweep at the large carries of the good netlist at every hold, and cost 50 to 70 s a sweep.

Fix (commit 18be8a6): the sweep keeps the shunt below 0 °C and the higher iteration limits, and drops the fixed ladders (`gminsteps=50 srcsteps=50`) for ngspice's adaptive gmin and source stepping. On copies of the run's decks (ngspice, fast corner, one thread) every point converged: the faulty deck at code 81 read -31.69 and +32.25 LSB, the good deck at code 81 read -0.0685 and +0.0731 LSB, and the good deck at code 78 read the same -0.0685 and +0.0732 LSB as with the ladders. The DNL bench's deck at typical read the same currents at every code with either option set, in 7.6 s against 9.2 s of CPU. `signoff sim signoff/lane.toml dnl` with eight samples on commit 18be8a6 read fine DNL from -0.1576 to -0.0762 LSB at typical (as before the change), -0.1400 to -0.0726 LSB at slow and -0.1792 to -0.0832 LSB at fast; its CPU readings there (10 to 55 s) were taken with four sign-off runs sharing the machine.
