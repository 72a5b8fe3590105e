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
| PRBS7 errors in the bits compared (transistor lane) | 0 in 254 | 0 in 254 | ran past 45 min | 0, at least 254 bits | lane |
| eye height at the sampler input, mVppd | 563 | 226 | | at least 80 at slow | lane |
| horizontal margin at the sampler input, early + late, ps | 90 + 272 | 24 + 386 | | | lane |
| energy per bit, both rings and all buffers, pJ | 7.19 | 6.10 | | at most 36 at typical | lane |
| slave frequency error after the fine preset, ppm | -14 | -29 | +40 | | lane |
| edge-clock phase at start and end, UI | +0.17, -0.26 | -0.12, -0.39 | | project rows, pending | lane |
| CPU of the lane bench, s | 2126 | 1691 | over 2700 | | lane |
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

The lane columns come from the sign-off run of `.ci/run` (`make check`) on a clean clone of commit 914d402, which differs from this tree only in the pending list and this page. The fast lane ran past the bench's 45 minutes and gave no figure, so its rows stand in the pending list. The eye plot was drawn from an earlier typical run (`SIGNOFF_DIR=build/dev/lane_tt2 .venv/bin/python -m benches.lane`, 10 ps step, 40 ns of settling, before the fine DAC's unit grew by 11 %), which gave the same error count, eye height and energy. The phase figures are measured from the rising edge of the edge clock, which lies one sampler aperture delay ahead of the instant at which the StrongARM decides (see `doc/notes/lane.md`).

The fine DAC was redesigned after the block columns were made, with a thermometer-coded upper segment and long units (`doc/notes/fine_dac.md`). Its DNL row comes from `signoff sim signoff/lane.toml dnl --corner CORNER --samples 8` on the new design. The fine range and step rows above are those of the earlier fine DAC. With the new design the slow corner gives +5.05 % and -4.84 %, and +3.44 % and -3.56 % with the coarse code at 255 (`SIGNOFF_CORNER=slow .venv/bin/python -m benches.blocks`), so the top rows are pending.

The block columns were made with the master's fine DAC parked at code 120. The tree now parks it at 146, which keeps the master 2.5 % below the slave with the present fine step and raises the master's coarse-range figures by about 0.3 %.

Each figure names the run that made it. "Schematic" means the transistor netlists in `circuits/` with junction areas and estimated wire loads, simulated in ngspice 45 on the kit's models. No figure comes from a drawn layout yet, and the model of the lane is not built yet.

The static codes of the transistor lane (master coarse code, trims) and the slave's fine preset come from block runs at the same corner: the master's coarse code by a binary search of the master ring with its fine DAC parked, the trims by the calibration search with the pad at zero differential, and the fine preset by counting the slave once in the lane deck at the middle fine code and stepping by the fine gain that two block runs of the ring give. They will come from the logic running on the model once the FLL, the preset and the calibration logic exist.

A transient run proves no low error rate: the lane counts 254 bits after 256 bits of acquisition, and ngspice's devices are silent in transient.

## Using it

The project needs ngspice 45 (with its Icarus bridge), Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 with `venv`, and the sign-off command `signoff`. The sign-off's last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first runs the transistor lane at the typical corner and prints its figures. The second runs the unit tests and the sign-off on every configuration in `signoff/`, and prints the pending list.

```
make lane
make check
```

`make blocks` runs every block bench at the typical corner, `make offset` the mismatch bench of the samplers, and `make lane-behavioural` the lane with behavioural stand-ins for every block. `make channel` regenerates the channel netlist and `make plots` the plots in `doc/img/`.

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

The eye of the typical lane run above is `doc/img/eye_typical.png`, and the channel's insertion loss is `doc/img/channel_loss.png`.

The design review of the plan is in `doc/design_review.rst`, and the design failures met on the way, with their causes and fixes, are in `doc/notes/`.
