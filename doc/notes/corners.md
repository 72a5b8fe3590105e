# Crossed conditions

The sign-off judges the lane at three corners: typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 110 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R and C). The specification's ranges (1.71 to 1.89 V, -40 to 110 °C) and the kit's corners (devices tt, ss, ff, sf and fs, resistors and capacitors high and low, each pair crossed) allow other combinations. Six of them are in `CROSSED` in `benches/spice.py` and run the blocks bench once, outside the sign-off, with `make -j2 crossed`. Each condition runs `SIGNOFF_CORNER=NAME SIGNOFF_DIR=build/crossed/NAME .venv/bin/python -m benches.blocks` (schematic, the model on those block runs). The first runs were made on commit 9d0067e, with the earlier sampler and fine DAC and the aperture deck still holding the sampler's inputs at 1.2 V. The runs on the present design come first below. The locked corners were left as they are.

| condition | devices | supply, V | temperature, °C | resistors | capacitors | what it crosses |
|---|---|---|---|---|---|---|
| `slow_cold` | ss | 1.71 | -40 | high | high | slow devices at the cold end |
| `fast_hot_low` | ff | 1.71 | 110 | low | low | fast devices, hot, at the low supply |
| `slow_passives_low` | ss | 1.71 | 110 | low | low | slow devices with fast passives |
| `fast_passives_high` | ff | 1.89 | -40 | high | high | fast devices with slow passives |
| `sf_hot_low` | sf | 1.71 | 110 | high | low | slow nfet and fast pfet, resistors against capacitors |
| `fs_cold_high` | fs | 1.89 | -40 | low | high | fast nfet and slow pfet, resistors against capacitors |

The first four conditions have no skewed devices and never cross resistors against capacitors, so the last two were added.

## Results on the ring sized by its walk

`make -j4 crossed` ran on commit 353161e, whose ring is the one sized by its walk (ring design notes, section Ring scaled for its walk), with the drawn wiring as estimates on the schematic pair and the ring decks at the 10 ps largest step. `sf_hot_low` and `fs_cold_high` stopped on a deck edited while they ran and were rerun on commit a325e47 (`make -j2 build/crossed/sf_hot_low.log build/crossed/fs_cold_high.log`), whose blocks bench differs only in how the ring decks receive their step. The model runs on those block runs. The lane was not run at any crossed condition.

| condition | coarse range, MHz | slave's coarse code | fine range at code 255, % | coarse step kick, UI | handover residual, ppm | ring walk a word, ps | tracking phase, UI pp | eye width, UI | trim range above code 32, mV | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|
| `slow_cold` | 289.5 to 536.4 | 201 | +3.88 / -3.94 | 0.024 | 345 | 2.99 | 0.199 | 0.644 | +42.4 | 612 |
| `fast_hot_low` | 484.6 to 853.9 | 2 | +5.14 / -4.81 | 0.043 | 351 | 1.31 | 0.112 | 0.764 | +59.1 | 558 |
| `slow_passives_low` | 384.2 to 686.5 | 77 | +4.64 / -4.45 | 0.045 | 339 | 1.33 | 0.104 | 0.745 | +49.5 | 592 |
| `fast_passives_high` | 394.2 to 748.7 | 62 | +6.51 / -5.85 | 0.040 | 356 | 1.44 | 0.154 | 0.688 | +58.8 | 936 |
| `sf_hot_low` | 414.8 to 737.6 | 51 | +4.88 / -4.61 | 0.041 | 336 | 1.47 | 0.111 | 0.748 | +62.0 | 530 |
| `fs_cold_high` | 359.3 to 691.4 | 93 | +6.55 / -5.90 | 0.033 | 375 | 1.20 | 0.120 | 0.763 | +44.3 | 633 |

Every coarse, fine, step, kick, handover, wake and slip row of the blocks bench is met at every condition. The coarse range covers 500 MHz with 1.1 % to spare at the bottom (`fast_hot_low`, 484.6 MHz at code 0 against at most 490) and 5.2 % at the top (`slow_cold`, 536.4 MHz at code 255 against at least 510). Three rows miss:

- The ring's walk at `slow_cold` is 2.99 ps a word against the project's 1.9 ps, and the tracking phase there 0.199 UI. At -40 °C on slow devices the slave runs at coarse code 201 with 2.2 mA, but its period jitter rises to 0.59 ps from 0.40 ps at typical on the same schematic (ring design notes), and the model's eye width is still 0.644 UI against the specification's 0.3. The walk is met at the other five conditions (1.20 to 1.47 ps), so this is listed as `crossed-ring-walk` in the pending list.
- The tracking phase misses the project's 0.1 UI at every condition, as at the three locked corners (pending row `model_track_dither`).
- The trim range above code 32 is +42.4 and +44.3 mV at the two cold conditions against the 48 mV budget, as before (pending row `crossed-sampler-trim`).

The noise fit of the ring noise run came within its 35 % tolerance at every condition, with 35.0 % at `slow_passives_low` at its edge.

## Results with the wider coarse range

The coarse DAC's reference went from 64 to 56 units and its offset from 170 to 186 units, with the fine reference at 490 units and the master parked at fine code 153 (ring design notes, section Coarse range at ss, 1.71 V and -40 °C). The first runs of `slow_cold` and `fast_hot_low` on commit 7b924f7 ran to the end, and the four other conditions on the same commit (`make -j2` of their logs) showed one new miss: at `sf_hot_low` a coarse step down across the carry from 80 to 79 led an ideal step by 0.051 UI against the project's 0.05. The coarse DAC's dump diode now has six units in place of three (ring design notes, section Carry down at sf with the larger offset). All six conditions were then run again with `make -j3 build/crossed/NAME.log` on commit 6ae85a0, which holds that fix, the wider coarse range and the blocks bench's CPU cuts (schematic, the model on those block runs, machine loaded).

| condition | coarse range, MHz | slave's coarse code | fine range at code 255, % | coarse step kick, UI | handover residual, ppm | ring walk a word, ps | tracking phase, UI pp | CPU, s |
|---|---|---|---|---|---|---|---|---|
| `slow_cold` | 266.9 to 524.8 | 215 | +4.09 / -4.08 | 0.025 | 338 | 4.51 | 0.303 | 816 |
| `fast_hot_low` | 442.9 to 795.4 | 26 | +4.74 / -4.45 | 0.032 | 337 | 7.74 | 0.492 | 752 |
| `slow_passives_low` | 369.4 to 649.9 | 91 | +3.95 / -3.80 | 0.031 | 349 | 6.57 | 0.396 | 567 |
| `fast_passives_high` | 367.9 to 735.6 | 74 | +6.12 / -5.56 | 0.026 | 356 | 5.73 | 0.345 | 853 |
| `sf_hot_low` | 374.9 to 686.7 | 79 | +4.51 / -4.27 | 0.031 | 347 | 5.73 | 0.387 | 738 |
| `fs_cold_high` | 358.2 to 705.6 | 85 | +5.79 / -5.29 | 0.029 | 359 | 5.42 | 0.332 | 636 |

Every coarse, fine, step kick, handover, wake and slip row of the blocks bench is met at every condition, `slow_cold` included, and the eye width is at least 0.342 UI (at `fast_hot_low`). The ring's walk and the tracking phase over every bit miss at every condition as at the locked corners (pending rows `ring_walk_word` and `model_track_dither`). The trim range above code 32 is +42.4 mV at `slow_cold` and +44.3 mV at `fs_cold_high` against the budget's 48 mV (pending `crossed-sampler-trim`). At `slow_cold` the model's slave with its eight clock buffers runs 1.96 % faster than the blocks' 4.5 fF stand-in, against -0.09, -0.38 and +0.62 % at the three corners, so the stand-in is furthest off there. The demux transfer gap at `slow_cold` is unchanged (section Demux transfer gap at ss and -40 °C), and it now matters because the lane can run there. The lane was not run at any crossed condition.

## Results with the steered coarse DAC and the ring noise run

`make -j4 crossed` ran on commit 07dd0f1 (schematic, the model on those block runs), with the coarse DAC steered, the coarse step run and the ring noise run in the blocks bench. `make crossed` stops scheduling once one condition fails, so `sf_hot_low` and `fs_cold_high` were run afterwards on the same tree with `make -j2 build/crossed/sf_hot_low.log build/crossed/fs_cold_high.log`.

| condition | coarse range, MHz | coarse step kick, UI | ring walk a word, ps | tracking phase, UI pp | other failed or marginal figures | CPU, s |
|---|---|---|---|---|---|---|
| `slow_cold` | stopped | stopped | stopped | stopped | stopped at its first ring-curve run ("9 rising edges, need 11"), because the ring is slower there than the run's length allows, as on commit 0169301 | stopped |
| `fast_hot_low` | 373.6 to 714.9 | 0.030 | 8.24 | 0.591 | eye width 0.282 UI (stretch 0.3); control current error 0.017 % after idle (project 0.02) | 856 |
| `slow_passives_low` | 311.2 to 588.9 | 0.029 | 7.17 | 0.487 | handover residual 398 ppm (project 400) | 878 |
| `fast_passives_high` | 303.5 to 644.6 | 0.027 | 5.50 | 0.348 | none besides the walk and the tracking phase | 1776 |
| `sf_hot_low` | 313.4 to 616.3 | 0.035 | 5.77 | 0.346 | none besides the walk and the tracking phase | 922 |
| `fs_cold_high` | 296.1 to 620.8 | 0.024 | 5.59 | 0.321 | trim range above code 32 +44.3 mV against the budget's 48 mV | 1085 |

Every coarse, fine, step kick, wake and slip row is met at the five conditions that ran. The ring's walk and the tracking phase over every bit miss at every condition as at the locked corners (lane model design notes, section Tracking dither with the ring's own noise). The tracking phase is read at every bit with the ring's own noise, so the earlier word-end figure at `fast_passives_high` no longer stands apart. `slow_cold` still cannot run, and the unit-matched path that reached 513.4 MHz there was not kept (ring design notes, section Unit-matched path, tried and not kept). The CPU figures were taken with the sign-off of CI running beside them.

## Results on the present design

`make -j5 crossed` ran again on commit 0169301, whose circuits, benches and logic are those of the present tree, with the present sampler, the fine DAC's 522-unit reference, the longer handover count and the aperture at each condition's equaliser common mode (schematic, the model on those block runs). At `fs_cold_high` the DNL sweep of the blocks bench settled on a false operating point (a step 6.1e5 LSB from the mean, which the bench refuses), so the DNL deck now runs without device bypass, and that condition was run again alone on commit c0194dc with `SIGNOFF_CORNER=fs_cold_high SIGNOFF_DIR=build/crossed/fs_cold_high .venv/bin/python -m benches.blocks`.

| condition | failed or marginal figures | CPU of the blocks bench, s |
|---|---|---|
| `slow_cold` | stopped in the ring curve ("10 rising edges, need 11"), because the ring cannot reach 500 MHz there (section Ring too slow at ss and -40 °C) | stopped |
| `fast_hot_low` | none; dither 0.085 UI, handover residual 360 ppm, aperture width 51.1 ps | 548 |
| `slow_passives_low` | none; fine range at coarse code 255 +4.22 / -3.99 %, aperture width 58.0 ps | 547 |
| `fast_passives_high` | tracking dither 0.120 UI against the project's 0.1 | 648 |
| `sf_hot_low` | none; the sampler deck now runs to the end, trim step 3.22 mV, range -85.6 to +62.0 mV | 552 |
| `fs_cold_high` | trim range above code 32 +44.2 mV against the budget's 48 mV | 680 |

Every other figure stayed within its limit. The dither at `fast_passives_high` is the one model row that misses at a crossed condition while it is met at every locked corner (0.084, 0.094 and 0.090 UI). The fast devices there run with slow passives, so the equaliser's output and the slave's fine step differ from those of the fast corner, and the cause was not looked into further. The runs below are the first ones, on commit 9d0067e.

## Results

Four conditions ran to the end. `slow_cold` stopped in the ring curve, and `sf_hot_low` stopped in the sampler deck. The rest of those two was run by hand as the sections below say. Figures that miss a limit of the specification or a project goal, or come within a few percent of one, are listed here. The aperture width at `slow_cold` was worked out from the aperture records that its run left before it stopped. Every other figure stayed within its limit.

| condition | failed or marginal figures | CPU of the blocks bench, s |
|---|---|---|
| `slow_cold` | master ring 460.2 MHz at coarse code 255 (limit at least 510), slave 479.1 MHz with every code at its top, so no code reaches 500 MHz and the lane cannot run; sampler trim step 5.66 mV at the msb against the 4 mV budget; aperture width 77.8 ps | stopped |
| `fast_hot_low` | handover residual 398 ppm (project limit 400); tracking dither 0.122 UI (project 0.1) | 756 |
| `slow_passives_low` | fine range at coarse code 255 +3.49 % (project 3.6 %); aperture width 85.8 ps (project 75 at slow) | 771 |
| `fast_passives_high` | handover residual 463 ppm; tracking dither 0.146 UI | 1119 |
| `sf_hot_low` | the sampler deck's ±5 mV input does not cross a 6.2 mV offset at the centre trim code, and the trim steps back by 2.6 mV at the msb; tracking dither 0.110 UI | stopped, 747 for the rest |
| `fs_cold_high` | sampler trim step 5.66 mV at the msb; handover residual 403 ppm; tracking dither 0.128 UI | 899 |

The handover residual, the tracking dither, the fine range at the top code and the aperture width already miss at a locked corner and stand in the pending list with those figures. The crossed conditions add no new kind of miss to these model and ring rows.

## Ring too slow at ss and -40 °C

At `slow_cold` the blocks bench stopped in the ring curve with "10 rising edges, need 11". The curve run at the top control current (128 µA) gave a period of 2.13 ns, where the run length had been sized from a guess of 643 MHz. The four curve points read 218, 286, 370 and 469 MHz at 50, 69, 94 and 128 µA, against 310, 393, 491 and 600 MHz at 52, 72, 98 and 135 µA at the slow corner. The coarse DAC spans about the same currents at both conditions. Ring runs at `slow_cold` with both DACs (`rings.ring_run` in `build/dev/slow_cold`) read 460.2 MHz for the master at coarse code 255 with its parked fine code 146, 465.9 MHz for the slave at coarse 255 and fine 256, and 479.1 MHz at coarse 255 and fine 511. No code of either ring reaches 500 MHz. The lane was not run there.

A run of the ring alone at 100 µA (`ring_curve.sp` with the control current altered, rails and bias nodes saved) read 389 MHz at `slow_cold` and 496 MHz at slow. At -40 °C the control diode's node sits at 0.895 V instead of 1.107 V, and the stage rails stay closer to the supply and to ground (means of 1.569 and 0.121 V against 1.515 and 0.132 V), which points to the tails no longer being what limits the stage. The likely cause is the standard-threshold inverters (`nfet_01v8` and `pfet_01v8`, L = 0.15 µm), which have little overdrive at ss, 1.71 V and -40 °C. No run with other inverter devices was made.

The fix needed more speed from the inverters at the same current (low-threshold inverter devices) or a coarse range that reaches further (a larger coarse reference current). The coarse range now reaches further, with a larger coarse reference current and a larger offset, and the master reads 524.8 MHz at code 255 there (section Results with the wider coarse range).

## Sampler offset beyond the sampler deck's input at sf

At `sf_hot_low` the sampler deck stopped because `out_p` never rose after the second clock. The deck decides on a ±5 mV input at trim code 32, and the sampler's threshold at that code is +6.2 mV there, so every decision came out the same. The same deck with the input at ±50 mV (`build/dev/sampler_sf`) gave the thresholds below, with a clock-to-output delay of 328 ps at ±50 mV.

| trim code | 0 | 1 | 31 | 32 | 33 | 62 | 63 |
|---|---|---|---|---|---|---|---|
| threshold at `sf_hot_low`, mV | -72.7 | -70.9 | 8.84 | 6.20 | 8.74 | 117.5 | 121.4 |

The trim range (-78.9 to +115.2 mV about code 32) still cancels that offset and the budget's ±48 mV of mismatch. The step from code 31 to 32 is negative (-2.6 mV), so the trim is not monotonic at its msb at this condition. A binary search that crosses the reversal can settle one code away from the nearest threshold. The offset bench was not run at the crossed conditions. At `slow_cold` and `fs_cold_high` the same step is +5.66 mV against the 4 mV budget. The msb capacitor's length had been set at the fast corner to make up for the capacitance that its trim net loses while the integrating node falls, and that loss changes with the driver's strength and the edge rate, so the step moved with temperature and skew (sampler design notes, section Trim nets pulled by the integrating nodes). The sampler bench's input was left at ±5 mV, because its clock-to-output figure at the locked corners would move with a larger input.

The rest of the blocks bench at `sf_hot_low` was run by hand, with `SIGNOFF_CORNER=sf_hot_low` and the blocks bench's `spice.run` given the ±50 mV sampler deck in place of its own. It ran to the end in 747 s of CPU. Its only miss is the model's tracking dither (0.110 UI against the project's 0.1), and the clock buffers' duty cycle was 48.7 %, the lowest of all conditions.

## Sampler trim with local trim drivers

The sampler now drives its trim capacitors from inverters of its own, sized with each bit's weight, and builds bits 2 to 5 from one unit (sampler design notes). Its deck was run alone at the three conditions that had failed, with `SIGNOFF_CORNER=NAME SIGNOFF_DIR=build/crossed_sampler/NAME .venv/bin/python -c "from benches import spice; d = spice.run_dir(); spice.prepare(d); print(spice.run(spice.ROOT / 'benches/sampler.sp', d, 'sampler', extra={'FULL': '1'}))"` (schematic). The rest of the blocks bench was not rerun there.

| condition | threshold at code 32, mV | step 31 to 32, mV | steps, smallest and largest, mV | range about code 32, mV | clock to output, ps | CPU, s |
|---|---|---|---|---|---|---|
| `sf_hot_low` | -1.71 | +2.15 | 1.86, 3.22 | -85.6 to +62.0 | 322 | 97 |
| `slow_cold` | -0.34 | +1.46 | 1.17, 2.15 | -56.9 to +42.5 | 402 | 91 |
| `fs_cold_high` | -0.34 | +1.66 | 1.27, 2.25 | -59.6 to +44.2 | 275 | 102 |

The deck now runs to the end at `sf_hot_low`, every step is positive and within the 4 mV budget, and the msb step is in line with the others at every condition. The range above code 32 is 42.5 mV at `slow_cold` and 44.2 mV at `fs_cold_high`, under the budget's 48 mV. The bank sits on int_p alone, so int_p's capacitance grows with the code and the steps above code 32 are smaller than those below, and the cold conditions with slow nfets have the lowest sensitivity of all. The whole span (99 and 104 mV) would cover ±48 mV if it were centred.

A narrower input pair raises I/gm and with it every step and the range. Edited copies of the circuit were run with the same deck at `slow_cold` and `sf_hot_low` and with the aperture deck at the slow corner (1.128 V), schematic.

| input pair | range above code 32 at `slow_cold`, mV | worst step at `sf_hot_low`, mV | slow aperture width, ps |
|---|---|---|---|
| 12 um (kept) | 42.5 | 3.22 | 63.3 |
| 10 um | 47.6 | not run | 63.7 |
| 9 um | 50.5 | 4.00 | 64.4 |

The upper side holds 43 % of the span at `slow_cold`, while the worst step lies at the lower end at `sf_hot_low`. Scaling the sensitivity by k needs 42.5 k ≥ 48 mV, so k ≥ 1.13, and the 9 um pair (k = 1.19 at `slow_cold`) already puts the `sf_hot_low` step at the 4 mV budget, so no pair width leaves a margin at both ends. The cure is the centre. Moving the code at which the two nodes balance up by about four codes (int_n's fixed copies on for bit 2 as well as the msb) would give about -51 to +48 mV at `slow_cold` with the steps unchanged, but the threshold at code 32 would then sit at -6 to -11 mV, so the sampler deck's clock-to-output test would have to drive its input about the measured threshold at code 32 instead of about zero. Neither change was made.

## Demux transfer gap at ss and -40 °C

The clock path runs of `slow_cold` (`clockpath.measure` in `build/dev/slow_cold`) gave no demux error in 64 bits and no clock buffer runt, with a duty cycle of 47.8 %. The gap between a change of the demux's ring-period bank and the nearest word clock edge was 42.5 ps, against 630 ps at slow and 712 to 801 ps at every other condition. The cause was not looked into while the ring could not reach 500 MHz at that condition. The blocks bench on commit 7b924f7, with the wider coarse range, reads the same 42.5 ps, and the cause is still not known.
