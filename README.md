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

Every figure below comes from the transistor netlists in `circuits/` ("schematic": kit devices with junction areas and estimated wire loads) simulated in ngspice 45 on the kit's models, from the drawn ring pair extracted by the sign-off ("extracted rings": the pair of `layout/ring_pair.tcl` with its wiring capacitance, every other block schematic), or from the model with its parameters taken from block runs at the same corner ("model"). Every bench of `signoff/lane.toml` that carries the rings (blocks, lane and match) simulates the extracted pair. The rings' cell is signed off on its own by `signoff/rings.toml` (ring pair layout notes). Corners are typical (tt, 1.8 V, 27 °C), slow (ss, 1.71 V, 110 °C, high R and C) and fast (ff, 1.89 V, -40 °C, low R and C). The sign-off run of `make check` repeats every bench. The tables below name the bench runs that made them, each `signoff sim` of one bench at one corner on a machine shared with up to eight runs.

### Transistor lane

Made by `signoff sim signoff/lane.toml lane --corner CORNER -j 1` on commit a325e47 at typical and slow and on commit 340c51f at fast, which differ only in files that the lane does not read, with the rings as the extracted pair and every other block schematic. The lane trains itself first: its static codes are the codes that the lane logic settled on when it trained on the model at that corner. The model's figures beside the transistor figures superpose the front end's pulse response, weighted by the aperture the lane measured, on the data run's own bits, start and sampling instants, with noise off.

| figure | typical | slow | fast | limit | kind |
|---|---|---|---|---|---|
| PRBS7 errors in the bits compared | 0 in 254 | 0 in 254 | 0 in 254 | 0, at least 254 bits | extracted rings |
| eye height at the sampler input, mVppd | 547 | 729 | 418 | at least 80 at slow | extracted rings |
| eye height of the model on the same bits and instants, mVppd, and its error | 565, 3.2 % | 752, 3.2 % | 427, 2.1 % | error at most 20 % | model against extracted rings |
| horizontal margin at the sampler input, early + late, ps | 211.0 + 228.0 | 218.0 + 208.5 | 211.0 + 248.5 |  | extracted rings |
| margin of the model on the same bits and instants, early + late, ps | 223.5 + 214.5 | 235.5 + 194.5 | 223.0 + 237.0 |  | model |
| margin error, early and late side, % | +5.92 / -5.92 | +8.03 / -6.71 | +5.69 / -4.63 | worse side at most 20 % | model against extracted rings |
| eye centre of the model against the transistors, ps | -13.00 | -15.75 | -11.75 |  | model against extracted rings |
| energy per bit, both rings and all buffers, pJ | 26.16 | 23.76 | 28.38 | at most 36 at typical | extracted rings |
| of which the master path, from its own deck, pJ | 10.22 | 9.49 | 10.79 |  | extracted rings |
| trained codes: master and slave coarse, fine preset, trims | 95, 95, 252, 33 | 96, 96, 262, 33 | 79, 79, 248, 33 |  | model |
| slave counted in the lane deck at the first codes against the unscaled model, ppm | -62.0 | +34.9 | -95.9 | project: within 100 | extracted rings against model |
| slave in the pre-run against the scaled model at the final codes, ppm | +0.0 | +0.0 | +8.6 | printed only | extracted rings against model |
| slave in the pre-run against 500 MHz, ppm | -25 | +49 | +44 |  | extracted rings |
| master in its real load, MHz | 488.10 | 487.96 | 487.57 | aim 487.5 | extracted rings |
| equaliser common mode, V, and sampler aperture delay and width there, ps | 1.21, 31.6 / 51.2 | 1.12, 52.6 / 63.8 | 1.32, 9.8 / 36.3 |  | schematic |
| phase of the edge samplers at start and end, UI | +0.149, -0.032 | -0.145, +0.025 | +0.133, -0.027 | end, project: within 0.1 | extracted rings |
| phase that a frozen fine code would reach, UI | +0.159 | -0.166 | +0.115 |  | extracted rings |
| phase pulled in, against a frozen fine code, UI | 0.117 | 0.120 | 0.088 | project: at least 0.08 | extracted rings |
| fine code travel from the preset, least, most and at the end | -1, +3, -1 | -3, +1, +1 | -1, +3, -1 |  | extracted rings |
| mean differential input at the pad, mV | 3.1 | 3.4 | 2.8 | -20 to 20 | extracted rings |
| CPU of the lane bench, s | 1695 | 1660 | 2033 | budget 900 |  |

All eight trims come out equal at each corner because the lane runs without mismatch. Every sampling instant of the lane bench is a clock's mid-rail crossing plus the aperture delay that the sampler's aperture run measures at that corner, at the equaliser's output common mode of the lane's latency run, for the data start, the bit labels and height of the eye, the margin and the phase. Both margins are searched in 0.5 ps steps, and the agreement row takes the worse of the early and late errors, so the model's eye, which leads the transistor eye by 13 to 16 ps, cannot cancel its error on one side against the other. The count row compares the slave counted in the lane deck at the first trained codes with the model's slave at the same codes before any scaling, which checks the model's ring curves against the lane deck. The model's absolute frequencies come from settled ring runs at a 5 ps largest step, where the ring alone has converged to about 40 ppm, while the lane deck runs at 10 ps (ring design notes, section Count against the model). The pre-run against the scaled model is zero whenever the retrained preset stays at the counted code, so it is printed and judges nothing.

The data start 0.15 UI early at typical and fast and 0.15 UI late at slow against the edge samplers' instants. The phase pulled in is the start phase error, or the error that a frozen fine code would reach by drift at the pre-run frequency if that is smaller, less the end phase error, so a frozen or inverted loop scores zero or less. It meets the project's 0.08 UI at every corner. At fast the preset, rerun on the model scaled to the slave's count, moved one code up from the counted code, so the pre-run ran at the final codes and left the slave 44 ppm fast. A frozen code would then have drifted from +0.133 to +0.115 UI, and the loop ended at -0.027 UI. At the 20 ps step that the lane used before, the same ring pulled in 0.038 UI at typical, because the data deck's slave crept faster than the count (ring design notes, section Lane at the 20 ps step).

The static codes come from `benches/training.py`. It builds the word-level plant from ring, offset and sampler block runs at the corner, scales its rings to ring runs with the real clock buffers read after the ring has settled, and runs `lane_logic` on it under cocotb in Icarus through the FLL, the coarse feed-forward, the calibration and the fine preset. Because the preset's windows are far too long for the transistor lane, the lane deck counts the slave at the first trained codes, with the preset held on the fine DAC's pins from the operating point on, the plant's slave is scaled to that count, and the preset reruns on it through a relock that times out, with the FLL's code and the trims held (training design notes).

The lane deck runs without the master path. The master's coarse DAC is represented in the lane deck by its reference diode alone, which is the DC load of the `lane_bias` output that the two paths share, and the master path runs with the lane bias in a deck of its own (`benches/master.sp`) at the same corner, codes, enables and step. Both rings are one cell (`ring_pair`), so each of the two decks carries the whole cell with the other half held unpowered, its supply, enable and control node on ground. The master's supply current is added to the lane deck's, so the energy row includes both rings and all clock buffers.

| CPU of the lane bench by deck, s | typical | slow | fast |
|---|---|---|---|
| plant parameters (ring sweeps and runs, offset deck, sampler) | 259 | 256 | 442 |
| training on the model | 3 | 4 | 4 |
| retraining on the scaled model | 8 | 8 | 6 |
| channel and CTLE latency | 6 | 6 | 7 |
| sampler aperture | 22 | 22 | 25 |
| slave count at the first trained codes | 162 | 160 | 164 |
| clock-only pre-run at the final codes | 0 | 0 | 178 |
| master path | 52 | 51 | 62 |
| data, 510 bits | 1179 | 1149 | 1141 |
| front-end pulse run for the model's agreement | 4 | 4 | 4 |
| total, the bench's own process included | 1695 | 1660 | 2033 |

The CPU figures come from the same runs, with the machine shared. The lane needs 1.8 to 2.3 times the 15 minutes of CPU a corner that the architecture budgets, most of it in the data deck at about 2.2 s of CPU per simulated bit. The cuts that were tried and what they moved are in `doc/notes/lane.md`. The eye, fine code and bathtub plots in `doc/img/` were drawn from these lane runs and the typical blocks run named under the blocks results (`make plots LANE_RUNS="..." BLOCKS_RUN=...` on the run folders of those commands).

A transient run proves no low error rate: the lane counts 254 bits after 256 bits of acquisition, and ngspice's devices are silent in transient. Error rates come from the model, as estimates with the noise and jitter they assume.

### Blocks and model

Made by `signoff sim signoff/lane.toml blocks --corner CORNER -j 1` on commit 353161e at typical and fast and on commit a325e47 at slow, which differ only in how the ring decks receive their largest step. The rings are the extracted pair and every other block is schematic. The model figures come from the same runs, with its parameters taken from the block runs of that corner.

| figure | typical | slow | fast | limit | kind |
|---|---|---|---|---|---|
| master ring at coarse code 0 and 255, MHz | 362.3 / 678.2 | 364.4 / 658.0 | 376.3 / 717.0 | at most 490 / at least 510 | extracted rings |
| largest and smallest coarse step, % | 0.379 / 0.161 | 0.375 / 0.140 | 0.385 / 0.172 | at most 1 / at least 0.1 | extracted rings |
| phase error of a one-code coarse step in the running ring against an ideal step, worst of four, UI | 0.034 | 0.041 | 0.032 | project: at most 0.05 | extracted rings |
| slave fine range above and below the coarse setting, % | +6.72 / -6.01 | +6.12 / -5.57 | +7.28 / -6.44 | at least 3 (project: 3.6) | extracted rings |
| fine range with the coarse code at 255, % | +5.92 / -5.43 | +4.77 / -4.57 | +6.59 / -5.92 | project: at least 3.6 | extracted rings |
| fine step, % per code | 0.0265 | 0.0242 | 0.0287 |  | extracted rings |
| master parked below the slave at equal codes, % | -2.50 | -2.31 | -2.69 |  | extracted rings |
| slave's coarse code and control current, µA | 95, 1700 | 97, 1699 | 78, 1620 |  | extracted rings |
| control current error 0.4 us after a 20 us idle, % | 0.0003 | 0.0000 | 0.0000 | project: at most 0.02 | extracted rings |
| ring period jitter and walk over one word from its own noise, ps rms | 0.42, 1.63 | 0.38, 1.39 | 0.39, 1.19 | walk, project: at most 1.9 | extracted rings |
| ring figure of merit from its period jitter and power, dBc/Hz | 148.3 | 149.4 | 148.7 |  | extracted rings |
| equaliser output common mode, V | 1.214 | 1.123 | 1.320 |  | schematic |
| sampler aperture delay and width at that common mode, ps | 31.6 / 51.2 | 52.8 / 63.9 | 9.8 / 36.3 | width at slow, project: at most 75 | schematic |
| sampler trim step (worst) and range, mV | 2.75, -72.1 to +52.7 | 2.62, -66.8 to +49.5 | 3.08, -79.6 to +58.8 |  | schematic |
| CTLE gain at DC and at 1 GHz, dB | 0.62 / 14.00 | 1.94 / 14.93 | 0.08 / 12.05 |  | schematic |
| slips tracking +300 and -300 ppm, in bits simulated | 0 in 1e6 | 0 in 1e6 | 0 in 1e6 | 0, at least 1e6 bits | model |
| slips over coarse handovers, in handovers | 0 in 8 | 0 in 8 | 0 in 8 | 0, at least 4 | model |
| handover residual, ppm | 348 | 340 | 347 | project: at most 400 | model |
| tracking phase at every bit with the ring's noise, UI peak to peak and ps rms | 0.127, 11.2 | 0.126, 11.1 | 0.124, 11.4 | project: at most 0.1 UI | model |
| phase 16 words after a start 0.15 UI off, UI | 0.043 | 0.023 | 0.064 | project: at most 0.1 | model |
| fine DAC DNL of the sweep at the slave's code, no mismatch, LSB | -0.066 to +0.071 | -0.064 to +0.068 | -0.068 to +0.073 |  | extracted rings |
| eye width at 1e-12 (noise, period jitter), UI | 0.724 (2.0 mV, 0.42 ps rms) | 0.705 (2.1 mV, 0.38 ps rms) | 0.759 (1.9 mV, 0.39 ps rms) | stretch: at least 0.3 | model |
| pattern eye with noise off, height mV and width UI | 567, 0.92 | 754, 0.89 | 432, 0.95 |  | model |
| CPU of the blocks bench, s | 1249 | 1199 | 1675 | budget 240 |  |

The sign-off run of `.ci/run` on a clean clone of commit aaca1b8 read 0.127, 0.126 and 0.123 UI of tracking phase and 0.724, 0.705 and 0.753 UI of eye width (model, with the extracted rings' walk and jitter); at fast the model's fine sweep now converges by the simulator's adaptive gmin and source stepping (model design notes, section Fine sweep at the fast corner under the planted fault). Its blocks bench took 1289, 1296 and 1663 s of CPU, running four simulator runs at a time (ring design notes, section Runs side by side).

The ring carries about 1.7 mA of control current at 500 MHz, seventeen times the first ring's, so that its walk over one word meets the project's 1.9 ps (ring design notes, section Ring scaled for its walk). Each ring's run draws 10.9 to 11.2 mA with its lane bias and both DACs. The coarse DAC has a 48-unit reference and a 225-unit offset, so the master's range covers 500 MHz at every corner and every crossed condition. The wake, DNL and match benches run at the extracted slave's coarse codes (95, 97 and 78) from commit c173e13 on, and the wake figures in the table above were read at code 77.

The coarse step run steps the running ring (both DACs, the blocks' phase loads, fine code 256) by one code up and down at the carry boundary nearest the slave's code and at the slave's own boundary, against runs held at each code, and reads the phase against an ideal frequency step over six periods. The model's handover adds the measured lead of the worse boundary in each direction to the ideal step.

Every bench counts its CPU as its own process and its waited children. The sampler has a 12 µm input pair, a 20 µm tail and an inverter driving each trim bit inside the cell (sampler design notes).

The noise is the CTLE's output noise from a `.noise` run of that corner, weighted by the sampler's aperture, plus a stated 1.5 mV rms for the sampler. The ring's period jitter and its random walk over one word come from the ring noise run of the same corner: a `.noise` run of the held ring, of a replica stage and of a replica of the shared bias branch sizes seeded `trrandom` sources at the control node, the shared `vbn` and each stage's rails, and a transient of 300 periods gives the spread of the periods and of the phase's walk over 16 ns. The figure of merit takes that period jitter with the ring's own supply power in the same run. The model's phase takes the walk at every bit, and the dither and the eye are read at every bit. The loop's fine DAC is a DC sweep of the transistor fine DAC at the slave's coarse code (codes 127 to 384), with a stated cell mismatch of 1.7 % of a unit drawn on top and the 255 to 256 carry set 0.5 LSB low, so a fault in the DAC's wiring reaches the loop rows. The model's slave ring run carries its eight clock buffers at the lane's largest step.

### Mismatch benches, typical corner, 8 samples

| figure | samples | limit | command |
|---|---|---|---|
| residual offset after trim, worst of 8 samplers, mV | 1.76 to 4.81 | at most 10 | `signoff sim signoff/lane.toml offset --corner typical --samples 8` (sign-off run of `.ci/run` on commit f829939, schematic) |
| fine DAC DNL over codes 128 to 384, most negative, LSB | -0.158 to -0.076 | project: at least -0.5 | `signoff sim signoff/lane.toml dnl --corner typical --samples 8 -j 1` on commit c173e13, schematic |
| master to slave frequency at equal codes, one ring at a time, % | -0.001, -1.566, -0.456, -0.381, +0.119, -0.498, -0.393, -0.959 | at most 1.5 (project: 1.0) | `signoff sim signoff/lane.toml match --corner typical --samples 8 -j 2` on commit c173e13, extracted rings |

The DNL and match benches run at the extracted slave's coarse code 95. The eight match samples have a root mean square of 0.73 %, in line with the tuning path's design sigma of 0.733 % (`make match-sigma`), and sample 2 misses both the specification's 1.5 % and the project's 1.0 % (pending rows `ring_mismatch` and `ring_mismatch_project`). Without mismatch the extracted pair reads +0.013 %. The control diode is 0.634 % of the design sigma, and its unit's length, which would lower it, is held at 0.55 µm by the coarse step kick row (ring design notes, sections Attempts and Mismatch on the extracted pair).

### Crossed conditions

The blocks bench ran at six conditions that the specification's ranges allow beyond the locked corners (`make -j4 crossed` on commit 353161e, with `sf_hot_low` and `fs_cold_high` rerun on commit a325e47, schematic with the drawn wiring as estimates, the model on those block runs). Every coarse, fine, step kick, handover, wake and slip row is met at every condition. The figures below are the ones nearest a limit, with the earlier runs and the causes in `doc/notes/corners.md`.

| condition | what it is | coarse range, MHz | fine range at code 255, % | coarse step kick, UI | failed or marginal figures |
|---|---|---|---|---|---|
| `slow_cold` | ss, 1.71 V, -40 °C, high R and C | 289.5 to 536.4 | +3.88 / -3.94 | 0.024 | ring walk 2.99 ps a word, tracking phase 0.199 UI, trim range +42.4 mV above code 32 against the 48 mV budget |
| `fast_hot_low` | ff, 1.71 V, 110 °C, low R and C | 484.6 to 853.9 | +5.14 / -4.81 | 0.043 | master at code 0 1.1 % under 490 MHz, tracking phase 0.112 UI |
| `slow_passives_low` | ss, 1.71 V, 110 °C, low R and C | 384.2 to 686.5 | +4.64 / -4.45 | 0.045 | tracking phase 0.104 UI |
| `fast_passives_high` | ff, 1.89 V, -40 °C, high R and C | 394.2 to 748.7 | +6.51 / -5.85 | 0.040 | tracking phase 0.154 UI |
| `sf_hot_low` | sf, 1.71 V, 110 °C, high R, low C | 414.8 to 737.6 | +4.88 / -4.61 | 0.041 | tracking phase 0.111 UI |
| `fs_cold_high` | fs, 1.89 V, -40 °C, low R, high C | 359.3 to 691.4 | +6.55 / -5.90 | 0.033 | tracking phase 0.120 UI, trim range +44.3 mV above code 32 |

The walk is met at five conditions (1.20 to 1.47 ps) and missed at `slow_cold` (pending row `crossed-ring-walk`). The tracking phase misses at every condition as at the locked corners (`model_track_dither`), and the trim range stands as `crossed-sampler-trim`. The handover residual is 336 to 375 ppm and the eye width at least 0.644 UI. The lane was not run at any crossed condition.

### Ring pair layout

The master and slave rings are drawn as one cell, `ring_pair`, by the Magic script `layout/ring_pair.tcl` from the kit's device generators, with every device size in one table at the head of the script. The tuning path of both rings (control diodes, bias copies and tails) forms one interleaved array in the slot order M0 S3 S2 M1 S1 M2 M3 S0 with dummies at its ends and vss fences between slots. Each ring's inverters, keepers, holds and enable devices form a core beside its own bus, the master's above the array and the slave's below, at the same x. The two rings' routes are mirror images about the array's centre line. Each ring has its own supply and well taps, and the cell has one vss. `doc/notes/layout.md` has the floorplan and the failures met while drawing it.

![ring pair layout](doc/img/ring_pair_layout.png)

The cell is drawn for the ring sized by its walk (one shared `vbn` a ring), with the sizes of `circuits/ring_pair.spice` as of commit 9b9220f. `signoff run signoff/rings.toml` on commit ee0a250 ended in SIGNOFF PASS: no DRC error in the kit's KLayout deck or Magic's full rules, LVS matched, the cell is 56173 µm², and the planted strap of a slave stripe on the master's supply fails LVS. The figures below are extracted (capacitance only), from that run and from `.venv/bin/python layout/coupling.py` on the netlist that `signoff extract signoff/rings.toml ring_pair` writes from the same script.

| figure | drawn pair | limit |
|---|---|---|
| wiring of each phase inside the cell | 75.8 to 91.3 fF | |
| wiring of each ictl | 307.1 and 306.8 fF | |
| largest difference between a master net's wiring and its slave counterpart's | 0.298 fF (rail_n of stage 0) | at most 0.5 fF (project) |
| largest coupling from a master net to a slave net | 15.5 ppm of the net's wiring | at most 100 ppm |
| slave at the coarse DAC's top (2.4585 mA) from an ideal sink with the lane's phase loads, slow | 656.5 MHz | at least 510 MHz |

`signoff/lane.toml` takes this cell through its `layout` key, so the blocks, lane and match benches above run the pair that the sign-off extracts (568 devices, every finger a device of its own, and 401 capacitors). `make layout` draws it, and `make lane` and `make blocks` draw it first. On both rings' shared package supply the running master moves the extracted slave by 0.00599 UI at most after the mean shift of -263 to -302 ppm is taken out, against 0.02 UI (`make pull` on commit 188e763, typical, ring pulling design notes).

### Start sweep at the slow corner

The slow lane was run with its data start moved by -0.25 and +0.25 UI and its fine preset by -3 and +3 steps (`make -j3 start-sweep`, schematic, one run each, on commit 9d0067e). That tree predates the preset held on the fine pins and the aperture at the equaliser's common mode, so its slave ran 204 ppm slow at the bench's own preset, and the sweep has not been rerun since.

| case | data start, UI | slave against 500 MHz, ppm | errors | phase at start and end, UI | phase pulled, UI | fine travel, least, most, end |
|---|---|---|---|---|---|---|
| start -0.25 UI | -0.100 | -204 | 0 in 254 | +0.123, -0.025 | 0.098 | -1, +3, +1 |
| start +0.25 UI | +0.400 | -204 | 0 in 254 | -0.377, -0.214 | 0.078 | -3, 0, -1 |
| fine -3 | +0.150 | -748 | 0 in 254 | -0.106, +0.055 | 0.051 | -3, +4, +2 |
| fine +3 | +0.150 | +309 | 0 in 254 | -0.142, -0.187 | -0.045 | -3, 0, -1 |

Every case was free of errors. The end phase misses 0.1 UI with the data 0.40 UI late and with the fine code 3 steps high, as `doc/notes/lane.md` describes. Each run took 1573 to 1660 s of CPU.

### CPU of one sign-off run

The architecture budgets the CPU of every run of one CI, one thread each. Every bench prints its CPU, its own process and its waited children, and the sign-off judges it as a stretch row against the budget (`lane_cpu`, `blocks_cpu`, `offset_cpu`, `dnl_cpu`, `match_cpu`, `logic_cpu`), so it prints every run's figure and gates nothing. After the sign-off, `make signoff` sums these rows over every run, adds the CPU that each fault rerun printed (`benches/cpu_report.py`), and prints the total, and `.ci/run` prints the CPU of the whole CI run as it ends.

| run | runs | budget each | measured each, s | command |
|---|---|---|---|---|
| `lane` | 3 corners | 15 min | 1695, 1660, 2033 | `signoff sim signoff/lane.toml lane --corner C -j 1` |
| `blocks`, every block and the model | 3 | 4 min | 1249, 1199, 1675 | `signoff sim signoff/lane.toml blocks --corner C -j 1` |
| `offset`, trim search at DC | 8 samples | 0.5 min | 14.2 to 16.6 | `signoff sim signoff/lane.toml offset --corner typical --samples 8 -j 1` |
| `dnl`, fine DAC DNL at DC | 8 samples | 0.25 min | 7.0 to 11.4 | `signoff sim signoff/lane.toml dnl --corner typical --samples 8 -j 1` |
| `match`, one ring at a time | 8 samples | 0.5 min | 35.4 to 52.4 | `signoff sim signoff/lane.toml match --corner typical --samples 8 -j 2` |
| `logic` and the reset test | 1 | 2 min | 105.7 | `.venv/bin/python -m benches.logic` (on commit 8505457, with the silent cases of noisy decisions; 43.4 s before them) |
| fault rerun: fine DAC cell on the wrong select (`blocks`) | 3 | as its bench | 1138 at typical | the same bench on a copy with the fault's patch |
| ring cell: frequency deck at three corners | 3 | 2 min for the cell's checks | 9.1 to 9.5 | `signoff run signoff/rings.toml -j 2` |
| pulling run, outside the sign-off | 1 | 60 min | 2593 | `make pull` |
| `idle`, `flow` | | 4, 10 min | not built | |

The rings are the extracted pair in the lane, blocks and match benches. The lane and blocks figures come from the runs named under the lane and blocks results, the DNL and match figures from the runs named under the mismatch benches, the logic figure from the run named under the logic bench results, the fault's from `signoff sim signoff/lane.toml blocks --corner typical -j 1` on commit 4f316a9 with the fault's patch applied (3834 slips against none), the ring cell's from `signoff run signoff/rings.toml -j 2` on commit 4f316a9 (SIGNOFF PASS), and the offset figures from the sign-off run of `.ci/run` on commit 9065c1d, whose bench has no ring. Every run but the last shared the machine with up to eight runs, so these figures read higher than the same benches on an idle machine (the first ring's lane read 860.8, 785.8 and 1090.6 s in the sign-off run on commit 9065c1d on an idle 8-core machine, and about twice as much on a shared one). The lane, blocks and match benches stand in the pending list (`cpu-lane`, `cpu-blocks`, `cpu-match`), and so does `cpu-dnl` until a sign-off run shows every DNL sample within 15 s. Against the schematic first ring at 20 ps on a shared machine (1630, 1582 and 2139 s for the lane and 901, 831 and 1124 s for the blocks bench, commit af60492), the extracted pair's 568 devices, every finger a device of its own, and the 10 ps largest step of the ring decks and the lane left the lane within about 5 % and raised the blocks bench about 1.45 times. In one CI the blocks bench runs six times (three corners and the fault's three reruns), and the fault's reruns start once every bench of the configuration has ended, so the fast lane and the fast blocks rerun set the CI's wall time.

## Using it

The project needs ngspice 45 (with its Icarus bridge), Icarus Verilog, Magic, Netgen and KLayout (for the drawn ring pair), the SKY130 kit under `$PDK_ROOT`, Python 3 with `venv`, and the sign-off command `signoff`. The sign-off's last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first runs the transistor lane at the typical corner and prints its figures. The second runs the unit tests and the sign-off on every configuration in `signoff/`, and prints the pending list.

```
make lane
make check
```

`make blocks` runs every block bench and the model at the typical corner, `make offset` the mismatch bench of the samplers, `make logic` the logic bench, `make training` the training of the logic on the model at the typical corner, and `make lane-behavioural` the lane with behavioural stand-ins for every block. `make match-sigma` prints each device group's share of the master-to-slave mismatch at the typical corner, `make logic-slips` runs the logic bench on copies with six deliberate loop slips and prints which cases catch each, `make crossed` runs the blocks bench at crossed conditions outside the sign-off (slow and cold, fast and hot at low supply, passives against transistors, and skewed devices with resistors against capacitors), `make start-sweep` the slow lane with its data start and fine preset moved, `make lane-tolerance` compares the clock edges of a lane deck at two truncation tolerances, `make pull` runs both rings on one package supply and reads the slave's phase wander from the running master (ring pulling design notes), `make plant-cases` regenerates the logic bench's plant parameters, `make channel` the channel netlist and `make plots` the plots in `doc/img/`.

## Lane logic

The logic under `rtl/` runs on the word clock (clk250 divided by 4), with the FLL's counters on master/8 and the reference. The top is `lane_logic`, and `slave_loop` is the deserialiser, detector and filter alone, which the transistor lane co-simulates. Training runs in this order: reference check, FLL, coarse feed-forward, sampler calibration with the partner in electrical idle, fine preset, acquisition and tracking. Every state has a time-out. A relock request restarts acquisition from the held fine code, and a relock that times out loads the FLL's coarse code, reruns the preset and acquires again.

Three clocks meet in the logic. The FLL counts master/8 and the preset counts the word clock, each in a free-running Gray counter that the reference domain samples through two flops. A window result crosses into the word domain as a held value with a toggle that passes two flops, and a window restart crosses the other way in the same manner, so the held values are stable for many cycles when they are read. These crossings need a maximum-delay constraint of one period of the receiving clock in the flow, and the path from the deserialiser's word register through the detector into the filter is a two-cycle path of clk250.

The registers are read and written on the word clock, with a 4-bit address and 16-bit data. A read returns the addressed register combinationally, and a write takes effect at the next word clock.

| address | register | access | contents |
|---|---|---|---|
| 0 | control | write | bit 0 starts training, bit 1 requests a relock, bit 2 clears the PRBS error count; each is a one-word pulse |
| 1 | lock count | read and write | bits 7:0, words at acquisition gain before tracking; 32 after reset |
| 2 | status | read | bits 3:0 sequencer state, 4 FLL locked (last count within 389 to 391), 5 tracking gains, 6 lock guard frozen, 7 calibration done, 8 trained, 9 preset missed its target by more than 2 counts |
| 3 | calibration rails | read | bit k set when sampler k ended at a trim rail and still leans past it |
| 4 | time-outs | read | bit 0 reference, 1 FLL (8192 words without lock, the search restarts), 2 calibration, 3 preset, 4 acquisition (1024 words), 5 relock, 6 partner silent for 65536 words; cleared by a start |
| 5 | coarse codes | read | bits 7:0 master, 15:8 slave |
| 6 | fine code | read | bits 8:0 |
| 7 to 10 | trims | read | sampler 2n in bits 5:0 and sampler 2n + 1 in bits 13:8, with n the address less 7 |
| 11 | PRBS errors | read | bits 15:0, saturating |
| 12 | FLL count | read | bits 14:0, master/8 cycles in the last 400-cycle window (390 on target) |
| 13 | fine gain | read | bits 11:0, word clocks per 8192 reference cycles between the preset's first two trials, 128 codes apart |

| block | setting |
|---|---|
| FLL | windows of 400 reference cycles, target 390 counts of master/8 (487.5 MHz), binary search, one more count at its final code, then one code a window outside 389 to 391; locked only while the last count is within 389 to 391 |
| coarse low-pass | average of the master code over 4 windows; after lock a handover when it is more than 1.5 codes from the slave code |
| handover | master counted at both codes of the boundary over 32768 reference cycles each, fine move scaled by the slave's offset from code 256, divided by the higher count for an upward move |
| preset | windows of 8192 reference cycles, 9-bit binary search, one more trial beside the result, nearest of all trials kept |
| calibration | 64 words (512 samples a sampler) a trial after 4 words of settling, 6-bit binary search, rail flag beyond 3/4 or 1/4 ones at a rail code |
| slave filter, acquisition | 3 steps proportional, 1/4 step integral, integral held until the votes first reverse or 8 words pass |
| slave filter, tracking | 1/16 step integral after the lock count; 1 step proportional on a word with 15 or more votes to spare, otherwise the code on that side of the integrator |
| lock guard | freezes after 128 one-sided words, 16 steps of drift from its restore value, a noise count of 32 or the balance flag, and reacquires when the votes reverse with the noise count at zero and the flag clear |
| noise count | gains a word's strays (edge samples between two equal bits that differ from them) less one, from 0 to 63; data gives none, and a silent partner whose data samplers each read one on a quarter to three quarters of their samples gives at least two a word on average |
| balance flag | each data sampler's ones over a block of 32 words (256 samples); set for the next block when a sampler reads one on fewer than 64 or more than 192, cleared by a block within that band and by every load of the filter; PRBS7 gives each data sampler 64 ones in 127, while a silent partner's sampler more than about 0.7 mV (0.7 of its noise rms) from its threshold leaves the band, so the flag and the noise count between them hold the fine code for any residual offset |
| restore value | the integrator averaged over 64 words while lock is good (no one-sided run of 16, a noise count of zero and the balance flag clear), copied every 256 words through one delay stage, moved by every handover |
| acquisition and relock end | tracking gains, not frozen, 16 words free of PRBS errors (an all-zero word is not clean) and the fine code at least 4 codes from either rail; a relock has 256 words, or the preset reruns, and acquisition sets its time-out after 1024 words and stays |
| frozen loop | a loop frozen in tracking that sees 16 clean words is relocked |
| data the loop holds on | a pattern that keeps a data sampler on one value for most of a block of 32 words, such as a repeated 1010 or 1100 or a long run of one value, sets the balance flag as a silent line does, and the loop holds its code until the data changes |

The sequencer states are 0 idle, 1 reference check, 2 FLL, 3 feed-forward, 4 calibration, 5 preset, 6 acquisition, 7 tracking and 8 relock. Samplers 0 to 3 are the data samplers and 4 to 7 the edge samplers, and sampler k gives bits k, k + 4, k + 8 and so on of its 32-bit word.

The logic bench (`make logic`) closes the loops around the word-level plant in `model/plant.py` under cocotb on Icarus, and runs a separate Icarus reset test. The plant reads each corner's ring curves and trim range from `tests/cases/plant_CORNER.json`, which `make plant-cases` writes from ring and sampler block runs.

### Logic bench results

The RTL ran in Icarus against the word-level plant, whose ring curves and trim ranges come from schematic block runs at each corner (`make plant-cases` on commit 340c51f, the schematic ring pair sized by its walk with the drawn wiring as estimates, whose slave sits about 20 codes lower than the extracted pair's). The figures below are from `signoff sim signoff/lane.toml logic --corner typical` on commit 80aae89, which ran 22 cases with no failure, found no unknown output bit in the reset test, and took 43.4 s of CPU. The silent cases with noisy decisions were added later; their figures are from `.venv/bin/python -m benches.logic` on commit 8505457, which ran 25 cases with no failure, printed the 22 earlier cases' figures unchanged, and took 105.7 s of CPU beside a test run. The silent cases on residual offsets and the balance flag came after them; the same command on commit d7f398e ran 28 cases with no failure and no unknown output bit in 141.5 s of CPU, and gave the figures of those cases and of the handover and 488 ppm rows below, while the other earlier cases printed the same figures as before it or moved by at most 0.008 UI of lag.

| case | result |
|---|---|
| training, typical, slow and fast plants | FLL code the one nearest 487.5 MHz (74, 82 and 58), slave coarse code fed forward, preset residual +102, -97 and -203 ppm, no slip, no PRBS error, no time-out and no preset miss |
| lane's own start, 0.15 UI off | within -0.023 to +0.034 (typical), -0.030 to -0.004 (slow) and -0.044 to +0.012 UI (fast) over the 16 words after the lock count |
| tracking +300 and -300 ppm | no slip, dither 0.071 and 0.068 UI peak to peak |
| handover up at a 1 % boundary, slave step 100 ppm wider | integrator shift -640 sixteenths against the ideal -640.2, residual +14 ppm, no slip |
| handovers down and up in turn | every shift within its window of the ideal, residuals -14 and +21 ppm on the way down, no slip |
| accepted FLL counts at a held code | window means within 0.004 of 400·f/8/f_ref at every corner |
| RTL filter against `model/cdr_filter.py` | 75188 words, no difference |
| partner silent for 1 ms as a fixed alternating line (data 0x55555555, edges 0xAAAAAAAA), which votes one way in every word | guard frozen, held code 79 ppm from the code before the loss |
| warm-up, loss as the same fixed line, and return | reacquired from 0.35 UI off, wake relock in 36 words |
| partner silent for 100 µs and for 1 ms with noisy decisions (each sampler on its residual offset after its trained trim plus 1 mV rms of noise, a new draw each sample: the plant's idle mode), data back at +300 and -300 ppm from 0.35 UI off, at every corner's plant (`silent_noisy_typical`, `_slow`, `_fast`) | guard frozen at the end of every silence with the fine code within one code of the code before it; tracking again 53 words (+300 ppm) and 61 words (-300 ppm) after the return, through a relock on clean words; then no slip and no PRBS error in 3125 words, lag within -0.047 to +0.046 UI |
| partner silent for 100 µs and 1 ms on residual offsets of a few millivolts (patterns a and b, worst 3.23 and 4.63 mV, and c at the specification's 10 mV), data back at +300 and -300 ppm, at every corner's plant (`silent_offsets_typical`, `_slow`, `_fast`) | guard frozen at the end of every silence with the fine code within one code of the code before it; tracking again 53 to 61 words after the return; then no slip and no PRBS error in 3125 words, lag within -0.075 to +0.046 UI (before the balance flag, on commit ad1c80b, the fine code walked by 122 to 124 codes in the first 100 µs and the loop slipped in every word after the return) |
| acquisition from 488 ppm fast with data at -300 ppm | no slip from 0.15 UI on either side, last 128 words within -0.041 to +0.029 UI |
| relock time-out after a 1 % change in idle | time-out flagged, preset rerun, tracking with no slip, slave +269 ppm |
| calibration with one sampler 40 mV beyond its range | sampler 5 at trim 63 and flagged, training completed |
| window results crossing near the capturing edge | 122 captures resolved at random, FLL code unchanged |
| missing reference | time-out flagged, training went on once the reference ran |
| dead master (no master/8 clock) | FLL not locked, time-out bit 1, sequencer held in the FLL state |
| preset that cannot reach its target (slave 10 % fast) | preset miss flagged, training went on |
| acquisition that cannot lock | time-out bit 4, not trained, sequencer held in acquisition |
| register access | lock count, codes, status, fine gain and FLL count read back |

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE subcircuits; `lane.spice` is the top |
| `rtl/` | synthesisable SystemVerilog of the lane logic |
| `benches/` | ngspice decks and the scripts that run and measure them |
| `model/` | channel model, PRBS source, bench driver, the lane model (pulse response, eyes, loops, word-level CDR), the logic bench's plant and the filter's twin, in Python |
| `layout/` | the Magic script that draws the ring pair, its plot and the reader of its extracted coupling |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design notes and plots |

The transistor and model eyes of each corner are `doc/img/eye_CORNER.png`, the fine code that the slave loop drove, with the presets, `doc/img/fine_CORNER.png`, both from the lane runs named under the lane results (schematic, model beside it), and the model's bathtub at the typical corner `doc/img/bathtub_typical.png`, from the typical blocks run (model, without the tracking dither that the eye width row includes). The channel's insertion loss is `doc/img/channel_loss.png` (channel model). The drawn ring pair is `doc/img/ring_pair_layout.png` (`make layout-png` on commit ee0a250).

The design review of the plan is in `doc/design_review.rst`, and the design failures met on the way, with their causes and fixes, are in `doc/notes/`.
