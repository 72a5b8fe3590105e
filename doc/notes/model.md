# Lane model

The model is run by the `blocks` bench at each corner, after the block runs, and takes its parameters from them.

The pulse response comes from a transistor run of the bench driver, the channel, `rx_term`, `lane_bias` and the CTLE, loaded with eight sampler inputs (the sampler bench's input capacitance) and 60 fF of wire a side (`benches/pulse.sp`). Two copies of the front end run in one deck. Both send a stream of zeros, and one of them sends a single one in the middle, so half the difference of their outputs is the response to one bit around the lane's own operating point. The response is then convolved with a gaussian aperture whose 10-90 % width is the one that the aperture bench measured at the same corner. The aperture delay is left out, because the loop takes it up, and every caller that names a sampling instant adds it.

The noise at the sampler input is the differential output noise of the same front end from a `.noise` run with the sparse solver (`benches/noise.sp`), weighted by the aperture's gaussian, plus a stated input noise of the sampler. The ring's random jitter is stated. Both are printed beside the eye.

The word-level loop (`model/cdr.py`) samples PRBS7 through the pulse response at the phase of every bit, with the noise and jitter added, and gives 32 data and 32 edge decisions a word. Alexander votes go into the bit-exact twin of the RTL filter (`model/cdr_filter.py`), and the fine code reaches the ring 3 words after the middle of the word that voted. The ring's rate follows the fine code through the measured fine step and a drawn DNL. The master FLL, the coarse low-pass with hysteresis and the handover are modelled in the same loop for the temperature-ramp cases.

The linear figures of both loops (`model/loops.py`) are printed beside the word-level results.

## Parameters

| parameter | value | source |
|---|---|---|
| pulse response | per corner | transistor run of driver, channel, termination and CTLE |
| aperture width | per corner | `sampler_aperture_width_ps` of the aperture bench |
| front-end noise | per corner | `.noise` run, weighted by the aperture |
| sampler input noise | 1.5 mV rms | stated |
| ring random jitter | 1.5 ps rms | stated, from a ring figure of merit of -160 dBc/Hz at about 7 mW and a 1 MHz tracking bandwidth |
| fine step | per corner | `fine_step_pct` of the ring bench |
| fine DNL | 0.17 LSB rms a code, seed 7, and -0.5 LSB at the 255 to 256 carry | stated until the fine DAC's DNL bench is in the blocks bench |
| coarse step | per corner | `coarse_step_pct` of the ring bench, the largest step of the master |
| coarse step mismatch between the rings | 100 ppm rms a boundary, seed 5, the largest of 255 draws taken as the handover boundary | architecture |
| fine gain error of the handover logic | 1 % | stated |
| loop latency | 3 words from the middle of the voting word | the architecture's budget |
| preset residual | 122 ppm plus half a fine step, against the data offset | the architecture's budget |
| lock count | 32 words | the filter's default |

The phase spacing of the eight phases comes from one run of the slave ring with its eight clock buffers at the lane deck's largest time step. The same run gives the slave's frequency with its real load, which is printed against the blocks' run with the equivalent capacitance (`model_load_error_ppm`).

## Cases

Tracking runs 15625 words (500000 bits) at +300 ppm and again at -300 ppm. Each starts 0.15 UI from the lock point on the side to which the offset drifts it, with the preset residual adding to the offset. The handover cases add a temperature ramp that moves the master's ideal code from 2.5 codes below the worst boundary to 3.5 above it and back, twice, at one code per 1600 words, which is far faster than a real temperature change. The FLL counts master/8 over 400-cycle windows and moves one code a window. The low-pass averages the master's code over 4 windows and moves the slave's coarse code when the average is more than 2.5 codes away, as the RTL does. Each move shifts the integrator by the step counted on the master over 16384 reference cycles, scaled by the slave's fine offset.

A slip is counted each time the phase reaches a whole UI from its lock point, and the lock point then moves on by one UI. The lock point is found on the noise-free samples as the phase at which the edge votes balance on PRBS7.

The statistical eye is the error probability at each phase and threshold with the ISI of every cursor, gaussian noise and gaussian jitter. The tracking runs' phase after 256 words, taken from the nearest lock point, and the phase spacing on both sides are further equally likely shifts of the sampling instant. Width and height are read at 1e-12. The pattern eye is PRBS7 through the same pulse response with the noise off, and `model.eye.lane_figures` gives the eye height and margin on a transistor run's bits, window and sampling instants. The lane bench runs the pulse deck at its own corner, with the sampler load of its training's sampler run, weights the response by the aperture width that it measured, and gives `lane_figures` the data run's sent bits, start, data instants of the counted window and expected bits. The two eyes are compared against the eye that the lane reads on the voltage at the sampler input (`eye_height_error_pct`, `margin_error_pct`).

## Results

The figures below are model figures on parameters from schematic block runs. Each column was made by one run of the blocks bench, `SIGNOFF_CORNER=CORNER SIGNOFF_DIR=FOLDER .venv/bin/python -m benches.blocks`. The same bench under `signoff sim signoff/lane.toml blocks --corner CORNER` was stopped by its 10-minute time-out at typical and slow before the model ran, with the machine shared by other runs, so no figure here comes from the sign-off tool.

| figure | typical | slow | fast |
|---|---|---|---|
| sampler aperture width (aperture bench), ps | 105 | 135 | 80 |
| pulse response peak after the aperture, mV | 408 | 530 | 303 |
| noise at the sampler, front end and in all, mV rms | 1.21, 1.93 | 1.37, 2.03 | 1.05, 1.83 |
| slave at mid fine code with its clock buffers, MHz | 499.79 | 501.20 | 496.71 |
| equivalent-capacitance ring against it, ppm | -510 | -3407 | +6715 |
| fine step, ppm a code | 227 | 189 | 262 |
| slips while tracking +300 and -300 ppm | 0 in 1000000 bits | 0 in 1000000 bits | 0 in 1000000 bits |
| largest phase from lock after 64 words, UI | 0.055 | 0.263 | 0.081 |
| tracking phase after 256 words, UI peak to peak | 0.105 | 0.095 | 0.121 |
| linear dither at tracking gain, UI peak to peak | 0.051 | 0.042 | 0.059 |
| phase after 16 words from a 0.15 UI start, data on the reference, UI | 0.050 | 0.077 | 0.069 |
| handovers at the worst boundary, up and down | 4 + 4 | 4 + 4 | 4 + 4 |
| slips over the handover ramps | 0 | 0 | 0 |
| largest handover residual, ppm | 331 | 342 | 335 |
| statistical eye at 1e-12, width UI and height mV | 0.763, 486 | 0.727, 639 | 0.762, 359 |
| PRBS7 pattern eye with the noise off, width UI and height mV | 0.922, 565 | 0.891, 740 | 0.945, 431 |
| CPU of the model and of the whole blocks bench, s | 72, 828 | 71, 822 | 75, 937 |

The tracking and handover rows of the specification hold at all three corners. The tracking phase spans more than 0.1 UI peak to peak at typical and fast, with the loop latency at its budget of 3 words, and the project's row on it stands in the pending list. The whole blocks bench takes 14 to 16 minutes of CPU a corner on this machine, against 4 in the architecture's table, and the model's share is about 70 to 90 s.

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

The first handover cases, with a low-pass that handed over 0.75 code from the slave's, gave a largest residual of 570 ppm at typical and 637 ppm at slow, above the architecture's 400 ppm. The coarse step of 0.44 to 0.50 % is worth 21 to 23 fine steps, and with a DNL of 0.17 LSB a code the fine codes that a handover spans carry about 0.8 LSB (150 to 210 ppm) of random error, on top of the 277 ppm step mismatch of the draw, the count's 61 ppm and the 1 % gain error. With the RTL's low-pass the handovers happen at other fine codes and leave 331 to 342 ppm. The residual therefore depends on where the fine code stands when the slave's coarse code moves, and the project's row holds it to 400 ppm. None of the handover cases slips. The DNL is a stated figure until the fine DAC's own bench feeds the model.

### Loop model too slow

The first word-level loop built a three-dimensional array of symbols and cursors for every word and took 21 s of CPU for four runs of about 18000 words. The pattern is periodic, so the noise-free waveform of one PRBS7 period is now tabulated at 1024 phases a UI, and each sample is one table lookup. The four runs take about 7 s.

### Ring runs with buffers too costly

Three ring runs with the eight clock buffers at the lane's step cost 70 s of CPU at the typical corner, which the blocks bench's 4 minutes cannot carry. One run at the slave's codes now gives the loaded frequency and the phase spacing, and the fine and coarse steps come from the ring bench's runs, whose equivalent load changes ratios far less than it changes the frequency.

### Equivalent load of the ring off at the corners

The ring bench loads each phase with 4.5 fF in place of two clock-buffer inputs, a figure set at the typical corner. Against the slave run with its eight clock buffers at the lane deck's 20 ps step, the ring bench's slave (5 ps step, same codes) reads 510 ppm low at typical, 3407 ppm low at slow and 6715 ppm high at fast (`model_load_error_ppm`, which holds both the load and the step). The model takes its slave frequency from the run with the buffers. Any use of the ring bench's frequencies for the lane's preset carries these errors, which are far above the 100 ppm that the lane's pre-run is held to.
