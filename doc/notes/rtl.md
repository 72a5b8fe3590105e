# Lane logic

## Tracking dither above 0.1 UI

The first closed-loop run of the testbench gave 0.10 to 0.11 UI peak to peak in tracking, at a proportional gain of 1 step and an integral gain of 1/8. The vote counts were registered in `bbpd` on the word clock, so the fine code moved about 2.5 word clocks after the middle of the word that voted, and the integral wandered by a whole step during one swing of the proportional limit cycle. The vote counts now go straight into the filter register, which saves one word clock, and the tracking integral gain is 1/16. The dither is now 0.06 to 0.085 UI peak to peak over all cases. The path from the word register in `deser8to32` through the vote count into `cdr_filter` is launched on clk250 and captured on the word clock two clk250 cycles later, so the flow must constrain it as a two-cycle path.

## Tracking gains one word late

With a lock count of 1, the first decision still used the acquisition gains, because the word counter only started once the preset had been loaded. The counter now counts every word clock from reset, so the lock count is the number of word clocks spent at acquisition gain, counting the one that loads the preset.

## Nested parameter override ignored

`iverilog -P` accepts only parameters of a root module. An override of `tb_cdr.dut.filter.TRACK_INTEGRAL` was accepted without a message and changed nothing, so two gain settings gave identical results. Gain variants are compared by editing a copy of `cdr_filter.sv`.

## Upper fine bits missing in the smoke deck

The fine code read 13 instead of 301 at reset, because a `let` continued with `+` lines inside `.control` kept only its first line. The sum is now built over three `let` lines.

## Smoke pattern blind to bit order

The first data and edge pattern alternated on every bit, which votes late whatever the bit order, so it could not catch a reversed bus. The pattern is now four zeros and four ones with edge samples equal to the later bit, which votes early if the d or e pins are reversed or swapped (checked by reversing them in a copy of the deck).

## Detector too slow for the logic bench

The Alexander detector first counted its votes in a procedural loop that added to `early` and `late` one transition at a time. Icarus took 2.9 s for 200 µs of word clocks with the detector alone (found by timing it with random words), and the whole lane logic took 7.3 s, which put the logic bench far beyond its 2 minutes. The counts are now population counts of two 32-bit masks, which take 0.21 s. The PRBS checker and the calibration's ones counts were rewritten the same way. The Gray-to-binary conversion of the window counters, a procedural loop evaluated at every reference edge, cost as much again in a run with the logic idle (2.15 s against 0.82 s for 200 µs), and is now one continuous assignment a bit. The logic bench went from 96 to 72 s of CPU.

## Combinational loop through the relock preset

A relock loads the filter with its own code, and the first top level fed `fine` straight back into the filter's preset port. Because `fine` passes the preset port through a mux until the first word clock after reset, this closed a combinational loop, which Yosys reported on `synth -top lane_logic`. The relock now loads a register that holds the code of the word before.

## Stale done flags skipped the preset

On a relock time-out the sequencer reran the preset, but the preset's `done` from the first training was still set when the state was entered, so the sequencer left the state in the next word with the preset code at 256. The slave ran 22436 ppm slow and slipped 708 UI in 1000 words (found by the relock time-out case of the logic bench). The sequencer now reads a block's done or lock flag only from the third word of a state, once the start pulse has reached the block.

## Feed-forward lost during a handover measurement

The coarse feed-forward of a relock recovery only took effect while the coarse low-pass was idle. A handover measurement still in progress (two windows of 16384 reference cycles) would then finish after the preset and move the slave's coarse code under it. A feed-forward now abandons any handover in progress and releases the master code.

## Plant ramp in steps slipped the loop

The first handover case slowed both rings by 0.1 % every 400 words, as a warm-up does. Each change is a 1000 ppm frequency step, far beyond the 400 ppm that a handover may leave, and the loop slipped 61 UI before the handover came. The plant now drifts the rings by 4 ppm every word, well within the 13.6 ppm a word that the tracking integral can follow, and the master clock follows every 64 words.

## Handover residual near its budget

The logic bench's handover case crosses a boundary widened to the largest coarse step (1 %), with the slave's step 100 ppm wider than the master's, after a warm-up of about 2 %. It leaves a residual of -332 ppm, against 400 ppm. Besides the 100 ppm of ring mismatch, most of it comes from the fine gain. That gain is the secant that the preset measures between codes 256 and 384, and the handover scales it up with the slave's offset from code 256, as a fine DAC whose unit follows the coarse current would need. The ring runs of `tests/cases/plant_typical.json` instead rise about 4 % faster per code near code 356 than that secant. The residual at other fine offsets and corners has not been run.

## Acquisition hold outlasted the lock count

The acquisition hold first ended after 48 words at the latest, but the lock count of 32 words switches to tracking gains before that. With the slave 488 ppm fast and the data 300 ppm slow, and the clock starting 0.15 UI early, the votes never reversed, so the integral got no acquisition gain at all. The proportional term of 3 steps could not hold the 788 ppm, the phase ran past half a UI by word 40, and the loop slipped continuously at tracking gain (found by relocking the typical plant from both sides of the eye in the logic bench). The hold now ends after 8 words at the latest, which is where a start 0.15 UI off reaches lock anyway, so the integral gets at least 24 words at 1/4 step before the lock count.

## Handover count, direction and hysteresis

The handover divided the master's count difference by the lower of its two counts in both directions. For an upward move the fine code must take out the step over 1 + step, so every upward handover was left with the square of the coarse step (24 ppm at 0.49 %, 100 ppm at 1 %). An upward move now divides by the higher count, as the model always did. The step is counted over 32768 reference cycles in place of 16384, which halves the count's quantisation to about 31 ppm. The count of master/8 at the target is then about 31950, inside the 15-bit counter with 2.5 % to spare, and a handover overrides the master to codes within about 1.6 codes of its locked code. The low-pass hands over beyond 1.5 codes in place of 2.5, so the fine code at a handover sits nearer code 256, where the fine gain that the handover assumes is closest to the local step (model design notes, section Handover residual with a longer count and a narrower hysteresis). With these changes the logic bench's handover case left -88 ppm in place of -332 ppm, and with the tracking change below as well -102 ppm (`signoff sim signoff/lane.toml logic --corner typical`). The measurement now takes two windows of 32768 reference cycles, and the case waits up to 280 runs of 256 words for it.

## Weak words step beside the integrator

In tracking, a word whose votes differ by fewer than 15 (`STRONG_VOTES`) moves the code only to the code on its side of the integrator, by adding half a step (`TRACK_WEAK`, 8 sixteenths) before rounding. A word with 15 or more votes to spare still adds the whole proportional step to the rounded integrator. PRBS7 carries about 16 transitions a word, so only a phase well away from the crossings reaches the strong path. Near lock this halves the step of the limit cycle, while a frequency step still meets the whole proportional step. An earlier half-step proportional on every word had let the testbench's 300 ppm step while tracking peak at 0.126 UI. The figures below are from the testbench of `tests/test_rtl.py` (`tests/rtl/tb_cdr.sv`, run with iverilog and vvp), before and after the change.

| case | peak before, UI | peak after, UI | dither before, UI p-p | dither after, UI p-p |
|---|---|---|---|---|
| track_plus_300 | 0.044 | 0.067 | 0.080 | 0.069 |
| track_minus_300 | 0.082 | 0.082 | 0.077 | 0.069 |
| acquire_plus_300 | 0.041 | 0.040 | 0.078 | 0.068 |
| handover_400 | 0.173 | 0.122 | 0.081 | 0.064 |
| dither_zero | 0.029 | 0.029 | 0.058 | 0.058 |

The logic bench's tracking cases went from 0.081 and 0.079 to 0.069 and 0.066 UI peak to peak, and its filter twin matched the RTL over 74420 words. The typical lane bench on the same tree (`signoff sim signoff/lane.toml lane --corner typical -j 1 --out build/l5/lane_typical`, schematic) read a phase pull of 0.1619 UI, an end phase of 0.0018 UI and no error in 254 bits, the same figures as its run on commit f05b9f2. Its fine code held 251 through the 8 words after the lock count. The lane bench was not run at slow and fast with the change.


## Plant cases from the present circuits

The logic bench's plant parameters in `tests/cases/` had been generated before the fine DAC, the ring loads and the sampler reached their present form. Regenerated from the present circuits (`make plant-cases`), the slow sampler's trim runs from -66.8 to +49.6 mV in 1.85 mV steps, against -65.9 to +92.3 mV in 2.51 mV steps before, and the bench gave two misses (`signoff sim signoff/lane.toml logic --corner typical`).

In `train_slow` sampler 0 ended at code 27 with a residual of 1.88 mV, just over one step. The calibration's binary search keeps a bit when more than half of the samples are ones, so it truncates, and a bit decided next to its threshold by the sampler's noise leaves the code one step short. The final count of the search already showed the code leaning past its threshold (about 97 % ones). The check pass now moves every code that is not at a rail by one step when its final count holds more than three quarters or fewer than a quarter ones. This rounds the search, and with 1 mV of noise the largest residual falls from one step to about 1.2 mV.

In `filter_twin` the first compared word differed (RTL 306, twin 305). The testbench's snapshot of the load word holds the fine code from before the load, which is still the preset's last trial when the search rejected it, while the twin starts from the preset that the load takes. The comparison now starts with the word after the load. With both changes the bench passes all 17 cases, the twin matches over 74420 words and the reset test finds no unknown output (same command, 80.6 s of CPU).

## Training states reported done unchecked

With no master/8 clock, every window of the FLL's binary search counted 0, so the search set every bit and reported lock at code 255, and the sequencer went on into calibration. The preset set done whatever its best error was. Acquisition ended as soon as the filter switched to tracking gains, which the lock count does after at most 255 words, so the acquisition time-out of 1024 words could never fire.

The FLL now counts the code that its search ends on once more, and it is locked only while its last count lies within 389 to 391. Without lock the sequencer sets time-out bit 1 after 8192 words and starts the search again, so a master that starts late is still found, and training goes no further until it is. The preset sets status bit 9 when its best error is above 2 counts of 8192 (244 ppm), and training goes on, as it does for a sampler at a trim rail. Acquisition ends when the filter is at tracking gains and not frozen, the last 16 words were free of PRBS errors and fell inside the state, and the fine code is at least 4 codes from either rail. Otherwise time-out bit 4 is set after 1024 words and the sequencer stays in acquisition. A word of zeros satisfies the PRBS7 polynomial, so it no longer counts as clean. The logic bench checks these in `dead_master`, `preset_out_of_reach` and `acquisition_out_of_reach`.

A relock may now also be requested during acquisition. The lane bench's training needs this to rerun the preset on the scaled slave, because with the partner idle the sequencer no longer reaches tracking.

## Acquisition passed a slipping loop

The first form of the new acquisition check asked only for 16 clean words. In `acquisition_out_of_reach`, with the slave 7 % fast, the preset ended at code 0 at +944 ppm and the loop slipped 38 times in 1088 words. That is about once in 29 words, so 16 clean words still came between slips, and the sequencer reported the lane trained. The fine code sat at 0 or 1 meanwhile, which is why a fine code within 4 codes of a rail is now refused.

The check does not cover every slipping loop. With the integrator's sign reversed (one of the slips below), the typical training reached tracking with its fine code away from the rails, and then slipped 21 times in 500 words and counted 41 PRBS errors in the next 64. The training cases fail on those slips and errors, but the sequencer's own status read trained. A longer run of clean words would narrow this without closing it, because a loop just beyond its pull-in slips rarely.

## Frozen loop parked beside the crossing

Once the FLL and acquisition changes had moved the timing of the typical sequence by a few windows, `warmup_loss_return` failed. The partner came back 0.35 UI off after 1 ms of silence, the held code gave the frequency of the code before the loss to within 1 ppm, and the lag stayed between +0.39 and +0.44 UI for 400 words. The lock guard releases a frozen loop only when the votes reverse, and a phase that does not drift across the crossing never reverses them. The case had passed before with a held code 56 ppm away, at which the phase drifts 0.7 UI in 400 words and so crosses. The sequencer now relocks a frozen loop in tracking as soon as the partner sends 16 PRBS-clean words, which loads the held code and reacquires at acquisition gain. The case then read -0.035 to +0.034 UI.

## Handover shifts judged by the logic bench

Every handover's integrator shift is compared with the law that `coarse_lpf` implements, evaluated at the master/8 clock that the plant ran during each of the two windows, with the fine gain that the preset measured and the fine code at the second count. A window's count is within one count of the exact one, so the shift may lie anywhere in the spread of the law over one count either way on each window, plus one sixteenth of a step for the division's truncation. The plant's warm-up ramp runs on for up to 256 words into the first window, and the master clock follows the ramp only every 64 words, so the first window's count may also be off by the square of those words times the ramp, at most 0.26 count, which widens its spread. A ramp that reaches the second window has no such bound, and the case fails then.

At the 1 % boundary of `handover_worst` the spread is about 9 sixteenths around a shift of 724 sixteenths. Dividing an upward move by the lower count makes the shift 1 % larger, which gave -730 against a spread of -728.1 to -718.9, 0.9 sixteenth beyond what the truncation allows. At an ordinary boundary (0.25 % in the typical plant) that slip stays inside the spread, so only the widened boundary catches it.

The downward case `handover_down` runs after the wake relock. The warm-up of `handover_worst` leaves an upward handover still due, which is judged first, and the rings are then sped up by 4 ppm a word until the low-pass hands over downward. The partner sends no data while the master is counted (two windows of 32768 reference cycles), to save CPU, and the fine code holds still over that time.

## FLL counts and start judged at tracking gain

During each training's preset, with the rings holding still, the bench compares the mean FLL count of every run of 8 or more windows at one code with 400 f / 8 / f_ref, where f is the master clock that the plant ran. Windows that follow one another share their edges, so the mean of n windows is within 1/n of the answer, and the limit is 0.2 count. A window of 401 cycles reads about 0.97 count high.

The start case (`start_0p15_ui`) was judged over words 12 to 16, which at a lock count of 32 were still at acquisition gain. It is now judged over the 16 words that follow the lock count.

## Slips of the loops

`make logic-slips` copies the tracked tree once for each patch in `tests/slips/`, applies it, runs the logic bench on the copy and prints the cases that fail. Each patch is a deliberate test bug of the kind that a designer makes in the loops. The run on commit e3e437e gave the results below, with no slip missed, in 344.5 s of CPU for the four bench runs. The run on commit 8505457, with the silent cases of noisy decisions and a fifth slip, missed none in 520.6 s of CPU for five runs. The three other slips were caught by the same cases as in the table, and the integrator's sign by 19 of the 25 cases, the three new ones among them. The run on commit d7f398e (`.venv/bin/python -m benches.logic_slips`, the recipe of `make logic-slips`), with the silent cases on residual offsets and a sixth slip, missed none in 858.8 s of CPU for six runs: the integrator's sign was caught by 22 of the 28 cases, and the stray input tied to zero by `silent_noisy_slow` alone, whose plant leaves every data sampler within the balance flag's band, so that only the strays see its silence (the fine code walked from 205 to 177 in 100 µs). At the typical and fast plants the balance flag now holds the noisy silences by itself.

| slip | patch | cases that catch it |
|---|---|---|
| downward handover's sign reversed | `downward_sign_reversed.patch` | `handover_down` (shift -176 against +170.0 to +180.0 sixteenths, residual -4849 ppm, 89 slips) |
| upward move divided by the lower count | `upward_lower_count.patch` | `handover_worst` (shift -730 against -728.1 to -718.9 sixteenths) |
| FLL window of 401 cycles | `fll_window_401.patch` | `fll_counts` (means 0.97 count above 400 f / 8 / f_ref at every corner) |
| integrator's sign reversed | `integrator_sign_reversed.patch` | 14 of 22 cases, among them every training, tracking and handover case, `filter_twin` and `start_0p15_ui` |
| the filter's stray input tied to zero | `strays_tied_off.patch` | `silent_noisy_typical`, `_slow` and `_fast` (run on commit 8505457); `silent_noisy_slow` alone once the balance flag was added (run on commit d7f398e) |
| the filter's balance input tied to zero | `balance_tied_off.patch` | `silent_offsets_typical`, `_slow` and `_fast` (run on commit d7f398e) |

The FLL slip and the upward division slip are each caught by one case only, the second by less than a sixteenth.

## Logic bench after these changes

`signoff sim signoff/lane.toml logic --corner typical -j 1` on commit bd750e5 ran 22 cases with no failure and found no unknown output in the reset test, in 110.2 s of CPU on a machine shared with other runs (load average about 6). The same command on commit 410d451, before these changes, took 92.2 s for 17 cases on the same machine earlier the same day. The new cases cost about 11 s (`dead_master`) and 6 s (the downward handover in the typical sequence). With the swapped-votes fault (`tests/faults/bbpd_votes_swapped.patch`) applied to a copy of commit bd750e5, the bench failed 14 of its 22 cases.

## Silent partner with noisy decisions

A case of `lane_logic` in Icarus around a word-level plant at the fast corner (extracted ring pair, trained trims 34, 34, 33, 24, 32, 40, 24, 27) let the partner fall silent for 100 µs after 50 µs of tracking PRBS7 at +300 ppm, with every sampler deciding on its own residual threshold plus 1 mV rms of noise. The fine code went from 261 to 369 during the silence, the guard never froze, and after the data returned the sequencer stayed in tracking while the slave loop slipped 12603 times in 400000 bits, with 38969 PRBS errors.

The logic bench had not shown it. Its silent cases, `silent_partner_1ms` and `warmup_loss_return`, drive a fixed alternating line (data 0x55555555, edges 0xAAAAAAAA), which votes one way in every word and trips the 128-word run limit at once. The plant's idle mode, with residual offsets and noise, was used only for calibration.

**Cause.** Noisy decisions against unequal residual offsets give votes that lean one way without being one-sided. For an edge sampler between two data samplers, the mean vote is (2 p_edge - 1)(p_first - p_second), with p the probability that a sampler reads one. With residuals within a trim step, runs of one-sided words stay short, so the run limit does not fire, and the restore value follows the integrator's delayed average every 256 words, so the drift from it stays under 16 steps. The integrator walks about one code a microsecond, and the restore value walks behind it. When the data returns, the slave is far beyond the bang-bang loop's pull-in, and the votes alternate as the phase rotates, so the guard still sees no one-sided run.

**Bench.** The cases `silent_noisy_typical`, `_slow` and `_fast` train on each corner's plant and run four silences in turn: 100 µs and 1 ms, each followed by data at +300 or -300 ppm from 0.35 UI off, after 50 µs of tracking at +300 ppm. The silent words are the plant's idle mode, which draws each sample afresh. From the word at which the sequencer is in tracking with the filter not frozen, each return counts slips and PRBS errors over 3125 words (100000 bits) and passes only with none. To keep the CPU in hand, the plant draws a word's 64 idle decisions at once, the same draws in the same order as before, and `tb_lane` reads the silent words from two blocks of 256 that the plant refills in turn. On commit 4671b39, before the repair, the bench missed all three cases (`.venv/bin/python -m benches.logic`, 25 cases, 3 failures). After the first 100 µs the fine code had moved by -10 (fast), -14 (typical) and -43 codes (slow), with 140, 372 and 994 slips and 1440, 2241 and 3877 PRBS errors in the next 3125 words. The later silences started from loops that were already slipping.

**Repair.** The detector also counts strays: edge samples between two equal bits that differ from them. Data keeps the line on one side between two equal bits, so a locked loop sees none, while a silent partner gives several in every word. The filter keeps a noise count, which gains a word's strays less one and is held between 0 and 63, so a word with a single stray adds nothing. The guard trips once the count reaches 32. The restore value follows only words with a count of zero, and a frozen loop is released by reversed votes only with the count at zero. The count belongs to the line, not the loop, so a load does not clear it.

The noise count alone holds only residual offsets within about half a trim step, which the logic bench's calibration leaves, and not the lane's own residual figure: transistors on the trained codes read 1.76 to 4.81 mV worst of eight (README), and the specification allows 10 mV. With residual offsets of a few millivolts the count stayed low while the code walked, until the balance flag was added (section Silent partner on residual offsets of a few millivolts).
- With every residual within ±1.6 mV (half the fast corner's trim step with room for the rounding), the twin filter froze within 40 words in each of 40 draws and held the value saved before the silence (`tests/test_rtl.py`, `test_twin_guard_holds_a_silent_partner`).
- The same draws give at least 2.4 strays a word on average, so the count rises by at least 1.4 a word.
- Samplers further off give too few strays; the balance flag covers them.

The same mend runs in the lane's co-simulated slave loop and in the lane model, which now passes each word's strays to the filter twin and prints `model_strays` and `model_frozen_words`.

**After the repair** (commit 8505457, `.venv/bin/python -m benches.logic`), the bench passes all 25 cases and finds no unknown output bit in the reset test, in 105.7 s of CPU with a test run beside it.
- At the end of every silence the loop was frozen, with its fine code within one code of the code before it (typical 289, slow 204, fast 306).
- The sequencer relocked on the partner's clean words and reported tracking 53 words after a return at +300 ppm and 61 words after one at -300 ppm.
- No slip and no PRBS error followed in 3125 words, with the lag within -0.047 and +0.046 UI.
- The 22 earlier cases printed the same figures as before the repair, among them `silent_partner_1ms`, `warmup_loss_return` and both handover cases, so the restore value still follows warm-up and handovers (S3).
- With the stray input of the lane's filter tied to zero (`tests/slips/strays_tied_off.patch`), the three noisy silent cases miss and every other case passes (`.venv/bin/python -m benches.logic_slips` on commit 8505457, the recipe of `make logic-slips`).

The architecture's loss-of-lock guard now has three triggers: one-sided runs, drift and noise. The sequencer still has no test for lock in tracking besides the guard. A loop that slips for another reason stays in tracking until its guard trips.

## Silent partner on residual offsets of a few millivolts

The repair above holds the fine code for the logic bench's plant, whose residuals stay within half a trim step, but not for residuals of a few millivolts, which the README's residual figure (1.76 to 4.81 mV worst of eight on transistors) and the specification's 10 mV allow. A silent partner on such residuals walks the fine code by over 100 codes in 100 µs with the guard not frozen, and after the return the slave slips in every word while the sequencer stays in tracking (bench below).

**Cause.** Strays need samplers that are noisy at the residual they sit on. With residuals of 2 to 5 mV against 1 mV rms, most samplers decide the same way on every sample, so strays are rare, while one or two samplers near their threshold still make the votes lean. Over 6250 silent words of the twin test's generator (votes of `model/cdr.py` on fresh draws each sample), pattern a below gives 0.06 strays a word, 16.7 early against 15.0 late votes a word and one-sided runs of at most 29 words; pattern b 0.60 strays, 14.0 against 16.7 votes and runs of at most 39 words; pattern c no strays, 16.8 against 15.2 votes and runs of at most 30 words. Those words count as quiet and good, so the restore value follows the walk, and neither the run limit nor the drift trip fires. After the return the slave is far beyond the bang-bang loop's pull-in, data gives no strays, the votes alternate as the phase rotates, and nothing in tracking tests lock.

**Bench.** The cases `silent_offsets_typical`, `_slow` and `_fast` run the silent cases' sequence with the silent partner's samplers set to three patterns of residual offsets after the trained trims (`Samplers.set_residuals`), in mV, data samplers 0 to 3 then edge samplers 0 to 3: a (3.12, -2.58, 3.23, -2.14, -0.22, -0.51, 2.49, 2.32, a draw at 1.9 mV rms a sampler, a spread whose worst of eight reads 1.9, 3.3 and 5.2 mV at 5, 50 and 95 % in 100000 draws against the README's 1.76 to 4.81 mV, worst 3.23 mV), b (4.63, -1.92, 4.08, -1.56, -0.37, 2.61, 0.69, -0.61 mV, a second such draw, worst 4.63 mV), and c at the specification's 10 mV (data samplers at +10, -10, +10, -10 mV, reading 1010, edge samplers at -0.3, -0.6, +10, +10 mV, so that the two edges that lean to one cancel and the votes lean on the other two). Each pattern is silent for 100 µs and for 1 ms, and between them the returns come at +300 and -300 ppm. The twin test `test_twin_guard_holds_residual_offsets` runs the three patterns and 60 draws within 10 mV (a third each at 1.9 mV rms, uniform within ±4.81 mV and uniform within ±10 mV) for 1500 silent words each.

On commit ad1c80b, before a repair, `.venv/bin/python -m benches.logic` ran 28 cases with 3 failures, the three new ones, in 120.6 s of CPU beside another run. On pattern a the fine code walked from 289 to 167 (typical), 205 to 81 (slow) and 306 to 184 (fast) in the first 100 µs, with the guard not frozen, and in the next 3125 words the loop slipped 3190, 2915 and 3538 times with 9759, 10450 and 12546 PRBS errors, with the sequencer in tracking throughout. The later silences started from loops that were already slipping. The twin test held 56 of 63 draws: patterns a and c walked 32 and 34 codes in 1500 words, and pattern b and four other draws froze only after 128 to 560 words.

**Repair.** A data sampler that sits more than about 0.7 noise rms from its threshold reads the same value on over three quarters of its samples, which data never does: PRBS7 gives each data sampler an m-sequence of its own, 64 ones in 127, and random data leaves a block of 256 samples outside 64 to 192 ones with a chance of about 1e-15. `data_balance` counts each data sampler's ones over blocks of 32 words (256 samples) and sets its flag for the next block when one of them reads one on fewer than 64 or more than 192. The filter's guard trips on the flag, and a word counts as quiet, for the restore value and for the release of a frozen loop, only with the flag clear and the noise count at zero. When every data sampler stays within the band, an edge sampler between data samplers k and k + 1 is a stray with a chance of at least the lesser of P(both zero) and P(both one), at least 1/16, whatever the edge sampler's own residual, so the 32 edges of a word give at least two strays on average and the noise count gains at least one a word. The two flags overlap at the band's edge, so between them they hold every residual offset. Each load of the lane's filter restarts the block and clears the flag, so that the verdict on an idle line before an acquisition does not trip the acquisition that follows; the noise count is still not cleared by a load. The path from the word register in `deser8to32` through the balance counts into `data_balance` is launched on clk250 and captured on the word clock, the same two-cycle path as the votes'.

A data pattern that keeps a data sampler on one value for most of a block, such as a repeated 1010 or 1100 or a long run of one value, sets the flag as a silent line does, and the loop holds its code until the data changes. The logic bench's `handover_down` case used to send fixed all-zero words while the master is counted, to save plant words; they now read as a silent line, and in an earlier form of the repair, without the restart on a load, they froze the loop on the ramp's lagging restore value and the case slipped 3 times. The case now sends a fixed line that stands in for data at the locked phase (data 0x0000FFFF, edges 0x8000FFFF: each data sampler half ones, one early and one late vote a word and no stray). That earlier form also widened `train_fast`'s lag from -0.042..+0.031 to -0.072..+0.080 UI, because the idle line's verdict held into the acquisition; the restart on a load removed both (`.venv/bin/python -m benches.logic`, 158.5 s with one failure, then 141.5 s with none).

**After the repair** (commit d7f398e, `.venv/bin/python -m benches.logic`, 28 cases, no failure, no unknown output bit in the reset test, 141.5 s of CPU on an otherwise idle machine):
- Every silence of `silent_offsets_typical`, `_slow` and `_fast` ended frozen, with the fine code within one code of the code before it (typical 289, slow 204, fast 306).
- The sequencer reported tracking 53 to 61 words after each return, and no slip and no PRBS error followed in 3125 words, with the lag within -0.075 and +0.046 UI.
- 24 earlier cases printed the same text as on commit ad1c80b. `warmup_loss_return`, `handover_down`, `preset_488_data_minus_300` and `relock_timeout_recovery` moved within their limits: lags by up to 0.008 UI and the second downward handover's residual from +5 to +21 ppm, because a frozen loop now waits for the sequencer's relock where reversed votes released it before.
- `test_twin_guard_holds_residual_offsets` passes: 63 draws within 10 mV froze within 70 words and held the saved value for 1500 words. The test's own functions at 303 draws and 6250 words each, run once from a scratch script that is not kept, held every draw and froze by word 48 at the latest.
- The loop latency is unchanged: the flag only trips the guard and gates the quiet words.

The architecture's loss-of-lock guard now has four triggers: one-sided runs, drift, noise and balance. The sequencer still has no test for lock in tracking besides the guard.

