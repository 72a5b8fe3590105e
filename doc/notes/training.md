# Training on the model

The static codes of the transistor lane are the codes that the lane logic settles on when it trains on the word-level plant of `model/plant.py`. `benches/training.py` builds the plant's parameter set from block runs at the bench's corner, runs `lane_logic` on it under cocotb in Icarus from reset through the FLL, the coarse feed-forward, the calibration and the fine preset, and reads the master and slave coarse codes, the eight trims and the fine preset as acquisition begins.

| parameter | block run |
|---|---|
| slave coarse curve, fine code 256 | DC sweep of the control current at every coarse code, read on a ring curve of four transient runs at set currents |
| master coarse curve, fine code 153 | the same sweep with the current scaled by the share that fine code 153 takes at the slave's code |
| fine curve | DC sweep of the control current at every 32nd fine code at the slave's code, on the same ring curve |
| scale of both curves | one ring run of each ring with eight `clk_buf` loads, the slave at the code nearest 500 MHz and the master at the code nearest 487.5 MHz, read over six periods from about 12 ns after enable |
| sampler offsets | half a trim step above the code that the offset deck's search finds for each sampler, mismatch off |
| trim range | the sampler bench's thresholds at codes 0 and 63 |

The preset windows of 8192 reference cycles (131 µs) cannot run on the transistor lane, so the lane bench counts the slave in the lane deck at the codes of the first training and scales the plant's slave by the ratio of that count to the model's figure at the same codes. A second run repeats the first training, which must end on the same codes, then scales the slave and reruns the preset alone through a relock that times out, as the sequencer does after a change in idle. The slave's frequency in the clock-only pre-run at the final codes is then compared with the model's.

## Ring curve under the wrong load

The first plant took its coarse curves from the ring bench's interpolated curve, whose phases carry 4.5 fF in place of the two clock-buffer inputs. Ring runs with the real buffers at the code nearest the aim put the curve 0.07 % (slave) and 0.05 % (master) low at the typical corner, 0.37 % and 0.36 % low at the slow corner, and 0.65 % and 0.68 % high at the fast corner (`SIGNOFF_CORNER=CORNER .venv/bin/python -m benches.training`, schematic, on the circuits before the thermometer fine DAC and the ring's idle change). At the fast corner that moved the master code that the FLL finds by two codes. Each curve is now scaled to one ring run with eight `clk_buf` loads. On those circuits the master's buffered run and the lane bench's master deck differed by 8 ppm at the typical corner and 11 ppm at the fast corner at the same code (codes 121 and 110, schematic). On the present circuits the master deck reads 285, 303 and 140 ppm under the model's master at the trained codes at the typical, slow and fast corners (`signoff sim signoff/lane.toml lane --corner CORNER`).

## Fine curve by operating points

The fine curve was first read from an operating point at each of 17 fine codes, solved from scratch in a control loop. That took about 25 s of CPU at the typical corner, against 3 s for one DC sweep over the same codes, which now replaces it. The sweep's source runs from 0 to 512 in steps of 32, and the deck holds its last point at code 511.

## Coarse sweeps at the fast corner

The DC sweep of the control current at every coarse code costs 23 to 36 s of CPU at the typical corner but 126 to 169 s at the fast corner, and the first parameter set, with a sweep for each ring, took 504 s at the fast corner. The master's curve now comes from the slave's sweep. The fine DAC takes its reference from the control node, so fine code 146 draws nearly the same share of the control current at every coarse code: the share runs from 0.9675 at code 0 to 0.9714 at code 255 at the typical corner. Scaling the slave's currents by the share at the slave's code leaves the master's curve up to 0.2 % off at the ends of the coarse range and exact near its operating code, where the buffered run sets its scale anyway.

## Short count read a creeping slave

The first count ran the lane deck to 22 ns, 20 ns after enable, against 32 ns for the pre-run, and read the slave over its last six periods as the pre-run does. At the typical corner it read 499.4305 MHz at fine code 270, 1166 ppm under the model. The retrained preset of 275 then gave 500.3608 MHz in the pre-run, 789 ppm above the model's figure (`SIGNOFF_CORNER=typical .venv/bin/python -m benches.lane` with that count, schematic). A count of the full length at the same code read 499.8468 MHz, so the slave in the lane deck still runs 834 ppm slower 8 to 20 ns after enable than 18 to 30 ns after it, far more than the ring bench shows after its own enable. The count is now the pre-run deck itself, with the same stop time and the same periods. At the typical corner the preset then moved from 270 to 272, and the pre-run read 17 ppm under the model's figure.

## Second training moved the FLL

The retraining first ran the whole training again from reset on the scaled plant. At the typical and slow corners the FLL then ended one code lower than in the first training (138 against 139 at the typical corner, 143 against 144 at the slow corner), and the lane bench stopped, because the count had been made at the first code (`signoff sim signoff/lane.toml lane --corner typical`, and `slow`). The FLL's counts of master/8 in a window move by one with the phase of the window against the master clock, and the window restart comes from the word domain, whose clock is the slave's. With both codes inside the FLL's band of 389 to 391 counts, a slave scaled by 0.3 % was enough to end the search on the other one. The second run now repeats the first training unchanged, checks that it ends on the same codes, and only then scales the slave and requests a relock with the idle line at the samplers. The relock times out, the sequencer takes the FLL's code again and reruns the preset, and the coarse codes and trims stay as they were.

## Lane slave slower than the buffered ring runs

In the same runs the slave in the lane deck, counted at the first trained codes, ran 3920 ppm (typical) and 2951 ppm (slow) under the model's figure at those codes, which comes from ring runs with eight clock buffers on every phase. The runs with the relock gave the same counts, and 3909 ppm at the fast corner. Before the thermometer fine DAC and the ring's idle change the same comparison gave 333 ppm at the typical corner. The master path, which runs in its own deck at the same corner and codes, reads within 0.03 % of the model, so the difference lies on the slave's side of the lane deck, which the ring run with buffers does not reproduce. The cause was found later (sections Fine code at the operating point and Buffered ring runs read during the start). The count takes it out of the model before the preset reruns, so the lane runs on the corrected preset, but the model's fine curve then has to carry the preset across 15 to 17 fine steps, and any error in its slope reaches the pre-run comparison.

## Model's fine gain above the lane's

With the retraining on the scaled plant, the pre-run slave read 456, 201 and 445 ppm under the model's figure at the typical, slow and fast corners, against the 100 ppm of the project row (`signoff sim signoff/lane.toml lane --corner CORNER`, schematic against the model). The count had put the lane's slave 3920, 2951 and 3909 ppm under the model's at the first codes, so the preset moved from 249 to 266, from 268 to 284 and from 234 to 249. Over those steps the lane's slave rose by 211, 175 and 241 ppm a code, while the model's fine curve, read from DC control currents on the ring curve, gives 239, 187 and 271 ppm a code, 13 %, 7 % and 12 % more. The row stays in the pending list. The slope error came from the lane decks, not from the model's fine curve (section Fine code at the operating point).

## Fine code at the operating point

The lane decks drive the fine pins from the co-simulated slave-loop logic through XSPICE bridges, whose outputs are still low at the operating point. Every lane deck therefore solved its operating point at fine code 0 and saw the preset about 100 ps later (`fs0` to `fs8` at 0 V at time zero in a 1 ns start of the count deck at the typical corner). The fine DAC copies an eighth of the ring's control current into its reference stack, and the gate node of that stack settles in about 0.6 us. Through the 32 ns of a count or a pre-run, and through the data deck as well, the fed-back part of the fine current stayed at its value for code 0, and only the steered part followed the code. Against a settled DAC this leaves the ring short by about (n/3840)² of its control current at code n, 0.42 % at code 249, and it shrinks a code step to (1 - n/3840)² of its settled size, 0.87 at code 249. The model's curves are DC sweeps, so they are settled. These two effects are the 3920 ppm and the 13 % of the two sections above.

At the typical corner, with the codes of the first training (coarse 139, fine 249, trims 30), the count deck read 498.0060 MHz with the logic driving the fine pins and 499.7980 MHz with the fine code on tied standard-cell outputs, which the operating point sees (count deck of the lane bench run alone, schematic).

While the logic is held in reset, a standard-cell mux on each fine bit now puts the preset, which is also the logic's reset value, on the fine pins, and it hands the pins to the logic on release. The count deck then read 499.7971 MHz at fine code 249 and 501.8446 MHz at fine code 266, which is 240.5 ppm a code against the model's 239.

## Buffered ring runs read during the start

With the fine code settled, the count still read 339 ppm under the model at the typical corner. The lane reads its slave over the last six periods of its 32 ns deck, 24 to 30 ns after enable. The buffered ring runs that scale the model's curves read eight periods from the second rising edge, about 4 to 20 ns after enable, while the ring is still settling from its start. A buffered ring run at coarse code 139 and fine code 249 read 499.9497 MHz over that window and 499.7937 MHz over six periods after the seventh edge, against 499.7971 MHz in the lane deck. The early window read 520 ppm above the settled one at the slow corner (codes 144 and 284) and 163 ppm above it at the fast corner (codes 131 and 249). With five edges skipped the slow run still read 30 ppm high, and with six 5 ppm. The buffered runs now skip six edges, about 12 ns, and read six periods, which lengthens each run from about 29 ns to 34 ns. The master's buffered run had the same error, which is why the master deck read 285, 303 and 140 ppm under the model's master.

| lane bench, both changes | typical | slow | fast |
|---|---|---|---|
| count at the first codes against the model, ppm | -24.6 | +23.4 | -5.2 |
| fine preset, first and retrained | 250, 250 | 271, 271 | 245, 245 |
| pre-run against the model, ppm | 0.0 | 0.0 | 0.0 |
| pre-run against 500 MHz, ppm | -166.9 | +47.6 | +19.5 |
| master deck against the model's master, ppm | -1 | +151 | -43 |
| master and slave coarse codes | 139, 139 | 144, 144 | 130, 130 |

Where the preset stays at the counted code, the count is the pre-run, so the pre-run error is zero by construction, and the count against the unscaled model is the figure that shows the agreement. A run with the mux alone at the slow corner, before the window change, counted 499 ppm under the model, moved the preset from 268 to 271 and read the pre-run 21.3 ppm above the model (`signoff sim signoff/lane.toml lane --corner C`, schematic against the model).

## Phase pull at the slow corner

At the slow corner the data starts 0.15 UI late against the edge samplers' instants (clock crossing plus the aperture delay of 69.9 ps). Before the two changes above, the pre-run slave ran 204 ppm under 500 MHz, a frozen code would have drifted from the start phase of -0.123 UI to -0.039 UI, and the loop ended at -0.068 UI, so the pull beyond the drift was -0.029 UI. With the fine code settled, the pre-run slave runs 47.6 ppm above 500 MHz at the slow corner and a frozen code drifts 0.020 UI away from lock. The loop then starts at -0.133 UI and ends at -0.0725 UI, a pull of 0.060 UI against the 0.08 UI of the project row, so the frequency error was not what held the end phase off centre.

The phase and the fine code of that run, over 32-bit windows, show the loop at work. The acquisition gain held the code 3 steps under the preset from bit 80 to bit 290, and the phase moved from -0.140 to -0.047 UI at 0.016 UI a word, so the slow loop's gain reached lock well inside the 256 acquisition bits. Once the tracking gains took over, the code rose 1 step above the integral while the phase lay between -0.046 and -0.059 UI and fell 1 step below it from -0.067 UI on, allowing for the loop's latency of about two words. The edge votes therefore balance near -0.06 UI on the bench's scale, and the late start lies only about 0.07 UI from that balance. A comparator at the bench's instants would have read the old bit at every one of the last 64 transitions. The effective sampling instant of the edge samplers on the slow corner's data is about 30 ps later than the aperture delay, while at the typical corner the loop ends at +0.0015 UI.

Two contributions were found by aperture runs at the slow corner (`benches/aperture.py` with its deck altered, schematic). The aperture deck holds the sampler inputs at a common mode of 1.2 V, but the equaliser output of the slow lane sits at 1.134 V, and at 1.134 V the aperture delay is 77.7 ps and the width 96.9 ps. The share curve also falls with a long late tail, so its centroid, which is where a sampler weighs a data ramp, lies about 9 ps after its 50 % point. Together these account for about 17 ps of the 30 ps. The row stays in the pending list for the slow corner. Moving the aperture deck's input common mode to the equaliser output of each corner would change the sampler's aperture figures of the blocks bench as well, and has not been done.

At the fast corner the same change moved the row the other way. The earlier fast run had a pre-run slave 419 ppm under 500 MHz, which slowed the acquisition, and the loop pulled from +0.160 to -0.009 UI. With the slave now 19.5 ppm above 500 MHz, the acquisition gain of 3 steps (873 ppm, 0.028 UI a word) held the code at 248 from bit 80 to bit 290, and the votes stayed late while the phase fell from +0.127 through zero to -0.051 UI. The loop then ended at -0.071 UI with the code 1 step under the preset, a pull of 0.063 UI from a start of +0.143 UI. As at the slow corner, the votes turn about 0.05 to 0.07 UI before the bench's zero, and at the typical corner the loop ended at +0.0015 UI.

The slave in the data deck also runs faster than the pre-run at the same code, by 60 to 110 ppm in the first words at the typical and fast corners and by about 200 ppm after 250 bits (typical code 251 read +170 to +230 ppm against 500 MHz, fast code 244 read -17 to -61 ppm, where the pre-run and a step of the direct fine gain give about +57 and -237 ppm; clock period of `ck0` over eight-period windows of the data decks above). At the fast corner the phase stayed flat at -0.07 UI over the last 190 bits with the code at 244, which agrees with the faster slave. The frozen-code drift of the phase row is taken at the pre-run frequency and does not include this creep, which comes from the data deck's shorter time steps (section Slave creep from the simulator's step).

## Phase pull on the final codes

With the aperture taken at the equaliser's common mode, the lane on commit f05b9f2 (`signoff sim signoff/lane.toml lane --corner CORNER -j 1`, schematic) pulls 0.162, 0.056 and 0.053 UI at typical, slow and fast. At slow the loop ends 0.011 UI from the edge samplers' instants, but the preset left the slave 143 ppm slow, and a frozen code would have drifted from the late start to -0.067 UI by itself, so the row judges the pull against that drift. At fast the phase, read in 64-bit windows, passes the instants near bit 200 and stays 0.064 to 0.078 UI beyond them to the end of the run, so the edge votes balance there and not at the bench's instants. Two causes fit and neither is shown yet: the sampler's aperture has a long late tail, so the instant at which it weighs a ramp is its centroid and not its 50 % point, and the detector balances early and late votes at the median data crossing while the bench's phase is the mean crossing, which the channel's ISI pulls apart.

## Phase pull at the fast corner

The fast lane on commit f05b9f2 was analysed from its saved data deck, without a new simulation. Neither candidate of the section above holds.

| f05b9f2 lane | typical | slow | fast |
|---|---|---|---|
| aperture delay at 50 % share, ps | 48.26 | 78.59 | 20.99 |
| centroid of the share's fall, ps | 48.36 | 77.92 | 20.23 |
| phase of the last 128 bits, mean of crossings, UI | +0.0018 | -0.0028 | -0.0839 |
| the same, median of crossings, UI | +0.0010 | -0.0013 | -0.0831 |

The centroid and the 50 % point come from the lane's own fine aperture pass at the equaliser's common mode, and the late tail found at 1.2 V is gone there. The phases were read with the bench's crossing rule but one hysteresis band for the whole run (the bench reads -0.0789 at fast). In 32-bit windows the mean and the median differ by at most 0.003 UI at the fast corner.

The loop had not balanced. Every one of the 100 data crossings after bit 320 lies 0.057 to 0.112 UI after the edge samplers' instants, and the fine code stayed at 244 for the last 6.5 words. That is one step under an integral of about 245, so the votes were early in every one of those words. The slave's frequency in the data deck, from the edge clocks over 32-bit windows, gives the reason.

| fast lane, f05b9f2 | code | expected from the pre-run, ppm | data deck, ppm |
|---|---|---|---|
| acquisition, bits 88 to 280 | 248 | +899 | +854 to +966 |
| tracking, bits 344 to 536 | 244 | -265 | -8 to -167 |

The expected figure is the pre-run's +25.8 ppm at code 245 plus a fine step of 291 ppm a code. At code 244 the slave ran only 8 to 167 ppm slower than the data, so the proportional step moved the phase by about 0.002 UI a word, and the integral, at 1/16 step a word, had not reached 244.5 when the run ended. The typical and slow lanes show the same creep (typical code 251 read +163 to +264 ppm against +83, slow code 271 +149 to +208 ppm against +45), but there the code that the proportional step chose lay about 150 ppm or more from the data, and the loops ended 0.002 and 0.011 UI off.

The phase also overshot in acquisition. At +3 steps it moved 0.03 UI a word, passed the instants near bit 215, and the code held +3 until bit 287, when the lock count switched to the tracking gains with the votes still late. The first early word reached the filter at bit 326. With a latency of one word, the votes of bits 230 to 262 (phase -0.02 to -0.04 UI on the bench's scale) were late and those of bits 262 to 294 (-0.054 UI) early, and with two words the late votes came from phase +0.01 UI and the early ones from -0.02 to -0.04 UI. The votes therefore balance between +0.01 and -0.054 UI at the fast corner, not near -0.07 UI.

The creep is not a ring settling after enable. The fast lane's count deck, run alone to 300 ns with the fine code held at 245 (ngspice on a copy of that deck with its stop time and saved nodes changed, schematic, about 18 minutes on the shared machine, CPU not recorded), read the slave at +31 to +67 ppm in every 20 ns window from 10 to 290 ns, against +25.8 ppm from the pre-run's last six periods. The control node and the fine DAC's reference node stayed within 10 µV. The data deck at the same code read +45 ppm before the data arrived, so the extra 100 to 200 ppm comes with the data or with the loop's code steps.

A second copy of the count deck stepped the fine pins as the fast lane's loop did (245, then 248 at 58.1 ns, 246 at 169.6 ns and 244 at 185.6 ns, through the preset side of the pin muxes), still without data (schematic, about 17 minutes, CPU not recorded). Both copies are read on ck0 and ck1 over the data deck's 32-bit windows.

| fast corner, ppm against 500 MHz | code 245, bits -8 to 56 | code 248, bits 88 to 280 | code 244, bits 344 to 536 |
|---|---|---|---|
| clock-only deck, code held at 245 | +29 to +39 | +42 to +60 | +38 to +53 |
| clock-only deck, code stepped | +52 to +61 | +816 to +819 | -196 to -213 |
| data deck of the f05b9f2 lane | +52 to +105 | +854 to +966 | -8 to -167 |

Without data the steps are steady and about 15 % short of the static steps (about 250 ppm a step against 291 ppm between static codes), as the section Fine code at the operating point expects while the fine DAC's reference node, steady here to 10 µV, has not followed the step. That accounts for about 60 ppm at code 244. The data adds a further 40 to 200 ppm, which grows through the run. It comes from the shorter time steps of the data deck, not from the front end (section Slave creep from the simulator's step).

## Preset a step from the nearest code

In the slow lane on commit f05b9f2 the count at the first codes read the slave at fine code 271 at +45.4 ppm against 500 MHz, yet the preset on the scaled plant chose code 270, which the pre-run read at -142.9 ppm. The two codes lie 188 ppm apart, and a window of 8192 reference cycles resolves 122 ppm, so both counts could miss the target by one whole count, and the search then kept the code it had measured first.

A final walk was tried and then removed. After the binary search the preset walked from the highest code that read slow, counting each code over four windows of 8192 reference cycles that followed one another without a restart, so that their sum carried one count of quantisation over 32768 cycles (30.5 ppm). It stepped one code towards the target until the summed count crossed it and kept the nearer of the last two codes. That took 17 to 21 windows in place of 10, so the sequencer's preset time-out had to rise from 98304 to 196608 words, with its word counter one bit wider. A testbench that fed the preset with counts of back-to-back windows at four window phases found the nearest code in every case, while the former preset chose 270 for the slow lane's figures at one of those phases. The logic bench passed all 17 cases with its training cases held to 30.5 ppm plus half a step (preset residuals +104, +54 and +75 ppm on the typical, slow and fast plants), and its reset test found no unknown bit (`signoff sim signoff/lane.toml logic --corner typical`, 77 s of CPU).

On the lane the walk chose the nearer code at every corner, and the phase pull fell at the typical corner. It was therefore removed.

| lane with the walk | typical | slow | fast |
|---|---|---|---|
| fine preset, and the pre-run against 500 MHz, ppm | 251, +83.1 | 271, +45.4 | 245, +25.8 |
| phase at start and end, UI | +0.155, -0.081 | -0.133, -0.056 | +0.143, -0.079 |
| phase that a frozen fine code would reach, UI | +0.120 | -0.151 | +0.132 |
| phase pulled in, UI (f05b9f2) | 0.039 (0.162) | 0.076 (0.056) | 0.053 (0.053) |
| PRBS errors, eye height, margin | 0 in 254, 547 mV, 430 ps | 0 in 254, 727 mV, 438 ps | 0 in 254, 417 mV, 450 ps |
| CPU of the lane bench, s (data deck) | 1484 (1049) | 1280 (939) | 1565 (1128) |

Each figure is from `signoff sim signoff/lane.toml lane --corner CORNER -j 1 --out build/p5/lane_CORNER` on this tree with the walk, schematic. The fast lane trained and ran exactly as on f05b9f2. At the typical and slow corners the end phase moved from 0.002 and 0.011 UI to 0.081 and 0.056 UI. In both, tracking settled on the code one step under the integral (typical 250, slow 270) for the last six words. In the data deck those codes ran -119 to +73 ppm and -26 to -129 ppm against 500 MHz, where the pre-run gives -165 and -143 ppm, so the loop stalled as it does at the fast corner.

## Residual that the slow row needs

The row takes the smaller of the start error s and the frozen-code end s + d, less the end error e, where d = -N ε for a slave ε above 500 MHz and N is the number of bits between the mean crossings of the start and end windows (414 in the f05b9f2 runs). At the slow corner the data starts late (s = -0.126 UI), so a fast slave drifts away from lock and the start error counts, whatever the residual. A slow slave drifts towards lock, and with e = -0.011 UI the row needs |s + d| of at least 0.091 UI, so the slave may run at most 85 ppm slow. The fine step at the slow corner is 188 ppm between codes 270 and 271 of the lane deck, so the nearest code lies up to 94 ppm away, or 125 ppm with a count of 30.5 ppm. The nearest code does not ensure the slow row by itself, because a slave between 85 and 125 ppm slow would still miss. At the typical and fast corners the data starts early, so there a fast slave drifts towards lock, and with e = 0.002 UI the typical row allows up to (0.164 - 0.08 - 0.002)/414 = 198 ppm fast. The residual is not what limits the row, though. The walk's run shows that a residual within half a step leaves the end error to the creep, which moves it by more than the residual gains.

## Attempts on the phase pull

| attempt | run | typical | slow | fast |
|---|---|---|---|---|
| fine code held on the pins from the operating point, buffered ring runs read after settling | section Phase pull at the slow corner | | 0.060 | 0.063 |
| sampler aperture taken at the equaliser's output common mode | f05b9f2 | 0.162 | 0.056 | 0.053 |
| preset's final walk over 32768 reference cycles, removed | section Preset a step from the nearest code | 0.039 | 0.076 | 0.053 |
| largest step of 10 ps in every ring deck, not kept | section Slave creep from the simulator's step | 0.104 | 0.120 | 0.064 |
| the ring sized by its walk, extracted pair, 10 ps in every ring deck and the lane, settled runs at 5 ps | section Slave creep from the simulator's step | 0.117 | 0.120 | 0.088 |

Every run is `signoff sim signoff/lane.toml lane --corner CORNER -j 1`, schematic, with the project row at 0.08 UI.

## Why the row stays out of reach

At the slow corner the row needs an end error of 0.053 UI or less when the preset leaves the slave fast (start error 0.133 UI), and no end error can meet it with the f05b9f2 preset, whose frozen code ends 0.067 UI off. At the fast corner it needs 0.052 UI or less against the frozen-code end of 0.132 UI, and at the typical corner with the walk 0.040 UI against 0.120 UI. Whenever the slave at the code one step under the integral runs within about 170 ppm of the data, the loop stalls there, because that code moves the phase by at most 0.005 UI a word. The integral, at 1/16 step a word, needs 8 words of one-sided votes to move the rounded code, and tracking starts near bit 290, which leaves 7 words. The acquisition overshoot (0.05 to 0.09 UI past the instants) is then still in the end window. Because the slave runs 100 to 200 ppm faster in the data deck than in the pre-run at the same code, which code stalls depends on that creep, and the preset, trained on the count of a clock-only deck, cannot allow for it. Of the creep at the fast corner, about 60 ppm at one step below the preset is the short dynamic step of the fine DAC, and the rest comes from the shorter time steps of the data deck (section Slave creep from the simulator's step).

## Phase pull with the wider coarse range

With the wider coarse range (ring design notes, section Coarse range at ss, 1.71 V and -40 °C) the row is met at every corner in the sign-off run of `.ci/run` on commit f829939 (schematic).

| figure | typical | slow | fast |
|---|---|---|---|
| trained codes: coarse, fine preset | 84, 262 | 88, 277 | 77, 248 |
| slave in the pre-run against 500 MHz, ppm | -34 | +3 | -176 |
| phase at start, frozen-code end and end, UI | +0.148, +0.163, -0.034 | -0.148, -0.150, -0.054 | +0.140, +0.213, -0.016 |
| phase pulled in, UI | 0.115 | 0.094 | 0.124 |

At slow the end error fell from 0.073 to 0.054 UI, and the row is met there with the loop ending on its own integral. At fast the result hangs on the preset. On commit 90d687d (`signoff sim signoff/lane.toml lane --corner fast -j 1`), before the six-unit dump diode and the blocks bench's CPU cuts, the preset stayed at the counted code 249, the slave ran about 100 ppm fast, a frozen code would have drifted from +0.129 to +0.088 UI by itself, and the loop pulled in 0.002 UI beyond that. In the sign-off run the preset on the scaled model moved one code down to 248, the pre-run at the final codes read the slave 176 ppm slow, and the pull was judged against the start error. Which of the two runs differs first in the plant's figures was not traced. The stall of the last section is still there whenever the preset leaves the slave fast, so the fast figure is not a margin that the loop itself provides.

## Slave creep from the simulator's step

The slave does not run faster with the data through a circuit path. It runs faster because the data deck integrates the ring on shorter time steps. In the clock-only decks almost every time point is set by the 20 ps largest step (2500 points in 50 ns), while in the data deck the data's transitions bring the mean step down to 15.8 ps (3172 points). The ring's simulated frequency rises steeply as the step falls: the clock-only deck read the slave at -32 ppm against 500 MHz with a 20 ps largest step, +520 ppm with 10 ps and +654 ppm with 5 ps, which converges as the square of the step. The count, the pre-run and the model's ring runs are all held to the same 20 ps, so they agree with one another, and only the data deck reads a faster ring.

The runs were short copies of the lane bench's data deck at the typical corner (schematic, commit e38bb4d), written by the bench's own functions into folders under `build/` that are not kept. Each holds the codes of the sign-off run on commit f829939 (coarse 84, trims 33, fine preset 262), keeps the slave-loop logic in reset so that the preset stays on the fine pins for the whole run, and sends the first bits of the bench's PRBS7 through its driver and channel from 19 ns, so that the data reaches the samplers near 24.2 ns. Its twin has the idle driver and is otherwise the same deck. The slave is read from the rising edges of `ck0` to `ck7` over 32-bit windows after the arrival, and the advance is how much earlier the rising edges of `ps0` come in the data deck than in its twin. Every run is one ngspice thread.

| change to both decks | bits | clock only, ppm | with data, ppm | advance near 67 ns, ps | CPU, clock and data, s |
|---|---|---|---|---|---|
| none (the lane deck with its logic held) | 256 | -34.0 to -30.2 | +42.9 to +131.4 | 5.71 | 230, 277 |
| code ties and `en` on ideal sources | 128 | -38.8 to -36.5 | +14.3 to +41.5 | 2.79 | 150, 192 |
| sampler enables and trims on ties of their own | 128 | -33.6 to -31.4 | +44.4 to +106.1 | 5.69 | 159, 198 |
| ideal ties and `en`, sampler clocks from ideal copies of `ck0` to `ck7` | 128 | -39.6 to -38.5 | +3.0 to +26.8 | 2.43 | 173, 173 |
| largest step 10 ps | 128 | +517.3 to +526.8 | +528.3 to +541.2 | 0.84 | 304, 273 |
| largest step 5 ps | 96 | +653.7 to +655.1 | +648.8 to +652.0 | -0.11 | 657, 470 |

The frequencies are the spread over the 32-bit windows from the arrival to the end of each run, and 67 ns lies about 86 bits after the arrival. The mean step from 30 to 80 ns was 20.0 ps in the clock-only decks and 15.8 ps in the data decks of the first four rows, 9.83 and 9.28 ps with the 10 ps step, and 4.78 and 4.86 ps (30 to 70 ns) with the 5 ps step.

The candidate paths were ruled out on the first pair. Over the data, the shared gate `pgate` of `lane_bias` and the slave's coarse reference `icoarse_s` moved by less than 0.1 µV, the fine DAC's reference node by less than 0.1 µV and the termination tap by 0.4 µV at most. The CTLE's bias node `ictle` moved by 4 to 6 µV, and the fine pins stayed within 8 µV of their rails. With the ties and `en` on ideal sources the advance halved at the same number of time points (3171 against 3172). The buffered `en` carries about ±3.2 mV of the ring's own ripple with or without data, into the control node through the start charge cancel and into the phases through the hold devices, so it changes how far a given step moves the ring. It does not carry the data, because at a 5 ps step, with `en` and the ties buffered as in the lane, the data deck ran 1.7 to 5 ppm slower than its twin and its edges stayed within 0.11 ps of the twin's.

At the fast corner the same pair of decks (coarse 77, trims 33, fine preset 248, 96 bits) read the slave at -173 to -157 ppm without data and -141 to -131 ppm with it at the 20 ps step, a lead of 1.40 ps at 67.2 ns (CPU 157 and 176 s). At the 5 ps step it read +451.7 to +451.8 ppm without data and +446.0 to +450.2 ppm with it, a lag of 0.19 ps (CPU 612 and 471 s). The step moves the fast slave by about 615 ppm, and the data moves it by less than 6 ppm once the step is fine.

No circuit file changes, because no circuit path was found. The decks whose ring frequencies feed one another take their largest step from `LARGEST_STEP` in `benches/rings.py`, which is also the lane bench's `TMAX`, and `benches/ring_freq.sp` and `benches/ring_step.sp` have the 20 ps written in them. A copy of commit e38bb4d outside git, with 10 ps in those three places, ran the lane bench at every corner (`signoff sim signoff/lane.toml lane --corner CORNER -j 1` in the copy, schematic), and the same command on commits 8867c51 and 68fe3f0, at 20 ps, ran at the typical and fast corners beside it. The slow lane at 10 ps trained its slave to coarse code 87, one under the 20 ps lane's 88. The copy's stop times lie a quarter step off the grid of largest steps in place of a half (`stop_time` in `benches/rings.py`). With a half step, the first ring curve of the training stopped at 51.955 ns, on the grid that the enable's breakpoint at 0.55 ns gives the time points, and ngspice wrote its last point twice (`curve0.txt`: time does not increase).

| lane bench | typical, 20 ps | typical, 10 ps | fast, 20 ps | fast, 10 ps | slow, 10 ps |
|---|---|---|---|---|---|
| fine preset, and the pre-run against 500 MHz, ppm | 262, -34.0 | 260, +35.1 | 248, -165.4 | 247, +44.6 | 286, -31.8 |
| count against the model, ppm | +6.1 | -2.2 | +45.8 | +14.4 | +57.0 |
| data deck at the preset's code in the first 64 bits, above the pre-run, ppm | +37.0 to +40.7 | +7.5 to +7.8 | -36.1 to -16.2 | +9.4 to +15.6 | -20.7 to -19.1 |
| code over the last words, the data deck on it and its static figure, ppm | 261, -215 to -134, -286 | 259, -174 to -165, -217 | 249, +135 to +192, +122 | 246, -181 to -171, -242 | 286 and 287, -46 to +142, -32 and +178 |
| mean step of the data deck, ps | 15.4 to 17.2 | 9.2 to 9.5 | 14.9 to 16.6 | 9.2 to 9.5 | 9.2 to 9.5 |
| phase at start, frozen-code end and end, UI | +0.1485, +0.1626, -0.0340 | +0.1489, +0.1343, -0.0300 | +0.1393, +0.2079, -0.0170 | +0.1323, +0.1138, -0.0502 | -0.1419, -0.1287, -0.0086 |
| phase pulled in, UI | 0.1145 | 0.1043 | 0.1223 | 0.0636 | 0.1201 |
| PRBS errors, eye height, margin | 0 in 254, 546 mV, 435 ps | 0 in 254, 545 mV, 437 ps | 0 in 254, 417 mV, 443.5 ps | 0 in 254, 418 mV, 453.5 ps | 0 in 254, 716 mV, 434 ps |
| CPU of the lane bench, s (data deck) | 893 (691) | 1228 (895) | 1057 (738) | 1457 (1040) | 1157 (884) |

The data deck's figures are read from the edge clocks over 32-bit windows, as in section Phase pull at the fast corner, and the static figure is the pre-run plus the code's distance from the preset in fine steps of the blocks bench (252, 287 and 210 ppm at typical, fast and slow). At the 10 ps step the data deck runs within 21 ppm of the pre-run at the preset's code at every corner, against 16 to 41 ppm at 20 ps, and what is left one code under the preset is mostly the short dynamic step of the fine DAC (section Phase pull at the fast corner). The slow row is met at 10 ps (0.120 UI, against 0.094 UI at 20 ps on commit f829939), with the loop ending between codes 286 and 287. The fast row is missed. The preset left the slave 44.6 ppm fast, the code one step under ran 171 to 181 ppm slow, and the loop stayed on that code for the last five words and ended at -0.050 UI, the stall of section Why the row stays out of reach. At 20 ps the same tree met the fast row with 0.122 UI, because its preset left the slave 165 ppm slow and the start error counted. With the creep gone the data deck agrees with the count, but the fast row still hangs on which side of the data the preset leaves the slave. The step was not changed in the project, because at 10 ps the fast row is lost and the typical lane bench took 1228 s of CPU against 893 s, where its CPU row (at most 900 s) was met at 20 ps in the same hour.

With the ring sized by its walk the 10 ps step is kept. At 20 ps that ring's lane on the extracted pair pulled in 0.038 UI at typical, with the loop stalled one code under its integral, and at 10 ps it pulled in 0.117, 0.120 and 0.088 UI at typical, slow and fast (`signoff sim signoff/lane.toml lane --corner C -j 1` on commits a325e47 and 340c51f, ring design notes, section Lane on the extracted pair). The lane's CPU at 10 ps, 1695 to 2033 s on a shared machine, is within about 5 % of the first ring's at 20 ps on a shared machine (1630 to 2139 s, commit af60492).
