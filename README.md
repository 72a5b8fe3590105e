# gamut-cdr-rx

A 2 GBd NRZ receive lane for the host-side port of a retimer, on SKY130 at 1.8 V. It takes the pad to a 32-bit word at 62.5 MHz. Clock recovery is oscillator based and master-slave: a master ring held near 500 MHz by a frequency-locked loop feeds its coarse code forward to a matched slave ring, whose phase is locked to the data by a bang-bang loop on a fine current DAC. Clocking is quarter rate, with eight phases of a four-stage differential ring for four data and four edge samples per ring period.

```
pad_p/n -> rx_term -> ctle (2 stages) -+-> 4 data samplers (ph0 ph2 ph4 ph6) -> demux 4:8 -+
                                       +-> 4 edge samplers (ph1 ph3 ph5 ph7) -> demux 4:8 -+-> logic
slave ring <- coarse DAC + fine DAC ----> clock buffers -> ph0..ph7, clk250 ----------------+   |
master ring <- coarse DAC + fine DAC (parked) -> replica buffers -> div8 -> FLL <- ref 62.5 MHz |
     ^ coarse code <- FLL                  slave coarse <- low-pass <- master coarse <-----------+
```

## Results

Figures from the transistor netlists ("schematic": kit devices with junction areas and estimated wire loads) in ngspice 45. The block and offset columns were made by `signoff sim signoff/lane.toml BENCH --corner CORNER` (`make blocks` and `make offset` run the typical ones), the lane columns by the sign-off run described below the table, and the sign-off run of `make check` repeats them all. Corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 110 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R and C).

| figure | typical | slow | fast | limit | bench |
|---|---|---|---|---|---|
| PRBS7 errors in the bits compared (transistor lane) | 0 in 254 | 0 in 254 | 0 in 254 | 0, at least 254 bits | lane |
| eye height at the sampler input, mVppd | 548 | 730 | 418 | at least 80 at slow | lane |
| horizontal margin at the sampler input, early + late, ps | 152 + 272 | 180 + 250 | 114 + 306 | | lane |
| energy per bit, both rings and all buffers, pJ | 7.28 | 6.18 | 8.51 | at most 36 at typical | lane |
| of which the master path, from its own deck, pJ | 1.18 | 1.08 | 1.28 | | lane |
| slave frequency error after the fine preset, ppm | -58 | -136 | +22 | | lane |
| sampler aperture delay and width, ps | 49.7 / 67.9 | 69.9 / 85.8 | 24.9 / 47.4 | | lane |
| phase of the edge samplers at start and end, UI | +0.154, -0.149 | -0.135, -0.065 | +0.138, -0.225 | end: project row, at most 0.1 | lane |
| phase pulled in, against a frozen fine code, UI | 0.005 | 0.014 | -0.096 | project row, at least 0.08 | lane |
| fine code travel from the preset, least, most and at the end | -2, +5, 0 | -5, 0, -3 | -2, +5, 0 | | lane |
| mean differential input at the pad, mV | 3.1 | 3.4 | 2.8 | -20 to 20 | lane |
| CPU of the lane bench, s | 1560 | 1466 | 1913 | | lane |
| slave fine range above and below the coarse setting, % | +5.73 / -5.24 | +4.79 / -4.46 | +6.62 / -5.97 | at least 3 (project: 3.6) | blocks |
| fine range with the coarse code at 255, % | +4.94 / -4.59 | +3.98 / -3.77 | +5.80 / -5.30 | project: at least 3.6 | blocks |
| master ring at coarse code 0 and 255, MHz | 316 / 641 | 324 / 608 | 320 / 677 | at most 490 / at least 510 | blocks |
| largest and smallest coarse step, % | 0.484 / 0.166 | 0.444 / 0.140 | 0.499 / 0.182 | at most 1 / at least 0.1 | blocks |
| fine step, % per code | 0.0227 | 0.0189 | 0.0262 | | blocks |
| fine DAC DNL over codes 127 to 384, worst of 8 mismatch samples, LSB | -0.262 | -0.211 | -0.218 in 7 samples, pending | at least -0.5 (project) | dnl |
| CTLE gain at DC and at 1 GHz, dB | 0.59 / 13.98 | 1.79 / 14.92 | 0.07 / 12.05 | | blocks |
| CTLE output common mode, V | 1.22 | 1.13 | 1.32 | | blocks |
| sampler clock to output, ps | 411 | 550 | 308 | | blocks |
| sampler trim step (worst) and range, mV | 3.7, -79 to +116 | 3.4, -75 to +110 | 4.3, -90 to +133 | | blocks |
| clock buffer duty and phase spacing error | 49.5 %, 1.3 ps | | | | blocks |
| residual offset after trim, worst of 8 samplers, 8 mismatch samples, mV | 4.35 (raw up to 61.6) | | | at most 10 | offset |

The typical and slow lane columns were made by `signoff sim signoff/lane.toml lane --corner typical` (and `--corner slow`) on commit ff79e64. The fast column was made by `SIGNOFF_CORNER=fast SIGNOFF_DIR=build/dev/lane2_fast .venv/bin/python -m benches.lane` on the same tree, because the sign-off's own run at the fast corner (commit 0403121, before the sampler's present sizing) stopped at the bench's 45 minutes of wall time inside its data run, with the machine shared by other runs. The CPU figures were taken on that loaded machine, where the same deck cost up to a fifth more than in an earlier run of this bench (the typical slave count took 82 s there and 99 s here). The eye and the fine code plots were drawn from the typical run by `.venv/bin/python -m model.plots eye doc/img/eye_typical.png --run build/signoff/lane2_typical/spec/lane/typical`, and the same with `fine` and `doc/img/fine_typical.png`.

Every sampling instant of the lane bench is a clock's mid-rail crossing plus the aperture delay that the sampler's aperture run measures at that corner. This holds for the data start, the bit labels and height of the eye, the margin and the phase. The data start 0.15 UI early at typical and fast and 0.15 UI late at slow against the edge samplers' instants. The phase pulled in is the start phase error, or the error that a frozen fine code would reach by drift at the pre-run frequency if that is smaller, less the end phase error, so a frozen or inverted loop scores zero or less.

The lane deck runs without the master path (its ring, fine DAC, clock buffers, replica loads and div8). The master's coarse DAC stays in the lane deck as the load of the `lane_bias` output that the two paths share. The master path runs with the lane bias in a deck of its own (`benches/master.sp`), with the same corner, codes, enables and step, and its supply current over one div8 period is added to the lane deck's, so the energy row includes both rings and all clock buffers. The same deck gives the master's frequency in its real load (488.2 MHz at typical, 489.2 at slow, 484.9 at fast, against the 487.5 MHz that the coarse search aims at).

| CPU of the lane bench by deck, s | typical | slow | fast |
|---|---|---|---|
| trim search, offset deck at DC | 53 | 49 | 72 |
| coarse search, DC current sweep, ring curve and two ring runs | 74 | 73 | 251 |
| sampler aperture | 60 | 63 | 70 |
| channel and CTLE latency | 25 | 24 | 24 |
| slave count at the middle fine code | 99 | 95 | 127 |
| fine gain, two ring runs | 34 | 34 | 30 |
| clock-only pre-run at the preset | 105 | 97 | 131 |
| master path | 40 | 37 | 43 |
| data, 510 bits | 1071 | 994 | 1164 |
| total | 1560 | 1466 | 1913 |

The lane therefore still needs more than the 15 minutes of CPU a corner budgeted for the lane bench. Most of it is the data deck, at 1.7 to 2.0 s of CPU per simulated bit.

The fine DAC was redesigned after the block columns were made, with a thermometer-coded upper segment and long units (`doc/notes/fine_dac.md`). Its DNL row comes from `signoff sim signoff/lane.toml dnl --corner CORNER --samples 8` on the new design. The fine range and step rows above are those of the earlier fine DAC. With the new design the slow corner gives +5.05 % and -4.84 %, and +3.44 % and -3.56 % with the coarse code at 255 (`SIGNOFF_CORNER=slow .venv/bin/python -m benches.blocks`), so the top rows are pending.

The block columns were made with the master's fine DAC parked at code 120. The tree now parks it at 146, which keeps the master 2.5 % below the slave with the present fine step and raises the master's coarse-range figures by about 0.3 %.

Each figure names the run that made it. "Schematic" means the transistor netlists in `circuits/` with junction areas and estimated wire loads, simulated in ngspice 45 on the kit's models. No figure comes from a drawn layout yet, and the model of the lane is not built yet.

The static codes of the transistor lane (master and slave coarse codes, trims) and the slave's fine preset are the codes that the lane logic settles on when it trains on the word-level plant under cocotb in Icarus, with the plant built from ring, offset and sampler block runs at the same corner and its rings scaled to ring runs with the real clock buffers (`benches/training.py`, `make training`). Because the preset's windows are far too long for the transistor lane, the lane deck counts the slave at the first trained codes, the plant's slave is scaled to that count, and the preset reruns on it through a relock that times out, with the FLL's code and the trims held. The clock-only pre-run at the final codes must then put the slave within 100 ppm of the model's figure (project row `lane_prerun_error`). The design notes on the training are in `doc/notes/training.md`.

A transient run proves no low error rate: the lane counts 254 bits after 256 bits of acquisition, and ngspice's devices are silent in transient.

## Using it

The project needs ngspice 45 (with its Icarus bridge), Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 with `venv`, and the sign-off command `signoff`. The sign-off's last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first runs the transistor lane at the typical corner and prints its figures. The second runs the unit tests and the sign-off on every configuration in `signoff/`, and prints the pending list.

```
make lane
make check
```

`make blocks` runs every block bench at the typical corner, `make offset` the mismatch bench of the samplers, `make logic` the logic bench, and `make lane-behavioural` the lane with behavioural stand-ins for every block. `make channel` regenerates the channel netlist and `make plots` the plots in `doc/img/`.

## Lane logic

The logic under `rtl/` runs on the word clock (clk250 divided by 4), with the FLL's counters on master/8 and the reference. The top is `lane_logic`, and `slave_loop` is the deserialiser, detector and filter alone, which the transistor lane co-simulates. Training runs in this order: reference check, FLL, coarse feed-forward, sampler calibration with the partner in electrical idle, fine preset, acquisition and tracking. Every state has a time-out. A relock request restarts acquisition from the held fine code, and a relock that times out loads the FLL's coarse code, reruns the preset and acquires again.

Three clocks meet in the logic. The FLL counts master/8 and the preset counts the word clock, each in a free-running Gray counter that the reference domain samples through two flops. A window result crosses into the word domain as a held value with a toggle that passes two flops, and a window restart crosses the other way in the same manner, so the held values are stable for many cycles when they are read. These crossings need a maximum-delay constraint of one period of the receiving clock in the flow, and the path from the deserialiser's word register through the detector into the filter is a two-cycle path of clk250.

The registers are read and written on the word clock, with a 4-bit address and 16-bit data. A read returns the addressed register combinationally, and a write takes effect at the next word clock.

| address | register | access | contents |
|---|---|---|---|
| 0 | control | write | bit 0 starts training, bit 1 requests a relock, bit 2 clears the PRBS error count; each is a one-word pulse |
| 1 | lock count | read and write | bits 7:0, words at acquisition gain before tracking; 32 after reset |
| 2 | status | read | bits 3:0 sequencer state, 4 FLL locked, 5 tracking gains, 6 lock guard frozen, 7 calibration done, 8 trained |
| 3 | calibration rails | read | bit k set when sampler k ended at a trim rail and still leans past it |
| 4 | time-outs | read | bit 0 reference, 1 FLL, 2 calibration, 3 preset, 4 acquisition, 5 relock, 6 partner silent for 65536 words; cleared by a start |
| 5 | coarse codes | read | bits 7:0 master, 15:8 slave |
| 6 | fine code | read | bits 8:0 |
| 7 to 10 | trims | read | sampler 2n in bits 5:0 and sampler 2n + 1 in bits 13:8, with n the address less 7 |
| 11 | PRBS errors | read | bits 15:0, saturating |
| 12 | FLL count | read | bits 14:0, master/8 cycles in the last 400-cycle window (390 on target) |
| 13 | fine gain | read | bits 11:0, word clocks per 8192 reference cycles between the preset's first two trials, 128 codes apart |

| block | setting |
|---|---|
| FLL | windows of 400 reference cycles, target 390 counts of master/8 (487.5 MHz), binary search then one code a window outside 389 to 391 |
| coarse low-pass | average of the master code over 4 windows; after lock a handover when it is more than 1.5 codes from the slave code |
| handover | master counted at both codes of the boundary over 16384 reference cycles each, fine move scaled by the slave's offset from code 256 |
| preset | windows of 8192 reference cycles, 9-bit binary search, one more trial beside the result, nearest of all trials kept |
| calibration | 64 words (512 samples a sampler) a trial after 4 words of settling, 6-bit binary search, rail flag beyond 3/4 or 1/4 ones at a rail code |
| slave filter, acquisition | 3 steps proportional, 1/4 step integral, integral held until the votes first reverse or 8 words pass |
| slave filter, tracking | 1 step proportional, 1/16 step integral, after the lock count |
| lock guard | freezes after 128 one-sided words or 16 steps of drift from its restore value, and reacquires when the votes reverse |
| restore value | the integrator averaged over 64 words while lock is good, copied every 256 words through one delay stage, moved by every handover |
| relock | tracking, not frozen, and 16 words free of PRBS errors within 256 words, or the preset reruns |

The sequencer states are 0 idle, 1 reference check, 2 FLL, 3 feed-forward, 4 calibration, 5 preset, 6 acquisition, 7 tracking and 8 relock. Samplers 0 to 3 are the data samplers and 4 to 7 the edge samplers, and sampler k gives bits k, k + 4, k + 8 and so on of its 32-bit word.

The logic bench (`make logic`) closes the loops around the word-level plant in `model/plant.py` under cocotb on Icarus, and runs a separate Icarus reset test. The plant reads each corner's ring curves and trim range from `tests/cases/plant_CORNER.json`, which `make plant-cases` writes from ring and sampler block runs.

### Logic bench results

The RTL ran in Icarus against the word-level plant, whose ring curves and trim ranges come from schematic block runs at each corner (`make plant-cases`). The figures below are from `signoff sim signoff/lane.toml logic --corner typical`, which ran 17 cases with no failure, found no unknown output bit in the reset test, and took 71.2 s of CPU on a shared machine. The swapped-votes fault (`tests/faults/bbpd_votes_swapped.patch`), applied to a copy of the tree and run by the same command, failed 13 of the 17 cases in 44.8 s of CPU.

| case | result |
|---|---|
| training, typical, slow and fast plants | FLL code equal to the one nearest 487.5 MHz, slave coarse code fed forward, preset residual +104, -125 and -174 ppm, no slip and no PRBS error |
| lane's own start, 0.15 UI off | within +0.006 to +0.058 (typical), -0.029 to +0.036 (slow) and -0.032 to +0.048 UI (fast) over words 12 to 16 |
| tracking +300 and -300 ppm | no slip, dither 0.081 and 0.079 UI peak to peak |
| handover at a 1 % boundary, slave step 100 ppm wider | no slip, residual -332 ppm |
| RTL filter against `model/cdr_filter.py` | 42420 words, no difference |
| partner silent for 1 ms, residual offsets of 2 mV | guard frozen, held code 54 ppm from the code before the loss |
| warm-up, loss and return | reacquired from 0.35 UI off, wake relock in 36 words |
| acquisition from 488 ppm fast with data at -300 ppm | no slip from 0.15 UI on either side, last 128 words within -0.044 to +0.038 UI |
| relock time-out after a 1 % change in idle | time-out flagged, preset rerun, tracking with no slip, slave -217 ppm |
| calibration with one sampler 40 mV beyond its range | sampler 5 at trim 63 and flagged, training completed |
| window results crossing near the capturing edge | 100 captures resolved at random, FLL code unchanged |
| missing reference | time-out flagged, training went on once the reference ran |
| register access | lock count, codes, status, fine gain and FLL count read back |

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE subcircuits; `lane.spice` is the top |
| `rtl/` | synthesisable SystemVerilog of the lane logic |
| `benches/` | ngspice decks and the scripts that run and measure them |
| `model/` | channel model, PRBS source and bench driver in Python |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design notes and plots |

The eye of the typical lane run above is `doc/img/eye_typical.png`, the fine code that its slave loop drove is `doc/img/fine_typical.png`, and the channel's insertion loss is `doc/img/channel_loss.png`.

The design review of the plan is in `doc/design_review.rst`, and the design failures met on the way, with their causes and fixes, are in `doc/notes/`.
