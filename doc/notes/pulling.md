# Ring pulling through the shared supply

The master and slave rings sit in one cell, `ring_pair`, and share the package and the on-chip supply grid. The master runs 2.5 % below the slave in the lane, and the FLL may leave it anywhere from about 0.1 % to 2.5 % away. The pulling bench (`make pull`, `benches/pull.py` with its deck `benches/pull.sp`) measures how far the running master moves the slave's phase. It runs the extracted pair when `build/extracted/ring_pair.spice` exists, and the target writes that file with `signoff extract signoff/rings.toml ring_pair` whenever the ring cell's configuration exists. `make pull PULL_NETLIST=schematic` skips the extraction and runs the schematic whatever is in `build/extracted`, and `PULL_NETLIST=extracted` fails where no extracted pair was written. The bench prints which netlist it used (`pull_extracted`). It is not part of the sign-off.

The bench takes whatever `ring_pair` the netlist holds, as long as the cell keeps its ports (`ictl_m en_m pm0` to `pm7 ictl_s en_s ps0` to `ps7 vdd_m vdd_s vss`). The currents are searched for on each run, so a resized ring needs no edit.

## Supply network

Both rings draw from one ideal source through the package, as they would in a wire-bonded QFN. The values are stated once, in the deck.

| element | value | reason |
|---|---|---|
| source | 1.8 V, ideal | the board supply |
| bond wire, vdd and vss each | 1 nH and 0.1 Ω | one wire of about 1 mm |
| on-chip decoupling at the pads | 100 pF | MOS capacitors of about 0.012 mm² |
| grid to each ring's `vdd` port | 1 Ω | one strap for each ring |
| grid to the cell's `vss` port | 0.5 Ω | the two rings' straps in parallel, shared because the cell has one `vss` port |

The two bond wires and the decoupling form a tank near 356 MHz that decays in about 20 ns. The rings' start excites it, so every window begins 50 slave periods (100 ns) after enable.

## Method

Each control current comes from an ideal sink in place of the DACs, which only add drain capacitance to the control node. Every phase of both rings carries 4.5 fF, the capacitance that gives the frequency of two clock-buffer inputs at the typical corner. The master's replica load is the same. The buffers' own supply current is not on the network.

The currents are found by short runs of one ring with the other held (`en` low), on the same network, at the bench's own step. Each reads the frequency over 50 periods after the first 20. The slave is set within 100 ppm of 500 MHz by secant steps in log current against log frequency, and each step moves the current by at most a factor of 4, so a resized ring far from the first current of 51.25 µA is still reached. The master then runs once at the slave's current, which gives the rings' own mismatch, and each master current follows from that run and the slave's exponent of frequency against current.

Each long run enables both rings together. The reference run holds the master (`en_m` low, its control current still flowing) on the same network and lasts as long as the longest window. Each offset has its own run and window of 1.05 beat periods of its nominal offset (2100, 700, 210 and 84 ns for 0.1, 0.3, 1 and 2.5 %). The slave's edges are the rising crossings of `ps0` minus `ps4`, and each edge of a run with the master running is compared with the same edge of the reference run.

The running master lowers the slave's supply and shifts its frequency for as long as it runs. In the lane the master runs whenever the slave does, so that shift is a constant frequency offset that the slave loop tracks, and the wander is judged after the mean frequency difference between the two runs is taken out. The line through the edge time difference is fitted together with the beat and its second and third harmonics, the beat being the difference of the two rings' mean frequencies in the run itself, and only the line is taken out. A line fitted alone over one beat would take up most of a sinusoidal pull, because the best line through one period of a sine reaches 0.95 of its amplitude at the ends. A harmonic is left out of the fit where the window holds less than 0.75 of its period, which leaves the line alone when the slave locks to the master.

The bench prints, for each offset:

| figure | meaning |
|---|---|
| `pull_wander_ui_<offset>` | peak-to-peak edge time difference after the line is taken out, in UI of 500 ps |
| `pull_shift_ppm_<offset>` | slope of that line as the slave's mean frequency change, positive where the slave runs faster |
| `pull_wander_raw_ui_<offset>` | peak-to-peak edge time difference with the shift left in |
| `pull_beats_<offset>` | beat periods in the window, from the run's own frequencies |
| `pull_master_pct_<offset>` | master against slave in the run itself |
| `pull_supply_ripple_mv_<offset>` | peak-to-peak of the slave's `vdd_s` less `vss` over the window |
| `pull_window_ns_<offset>` | length of the window |

The row is the first, at most 0.02 UI, and its worst is `pull_wander_ui_worst`. One more pair of runs puts each ring on its own ideal supply, with the master running 1 % below and held, and gives the simulator's own share (`pull_floor_*`), since with no package the schematic pair has no path between the rings.

## What the run covers

Far from lock, a ring pulled by another moves its phase at the beat between them with an amplitude that grows as the offset shrinks, as in Adler's analysis of injection locking. The beats run here are 0.5, 1.5, 5 and 12.5 MHz. The run has no noise, so once the tank has settled each beat repeats the one before it, and one whole beat carries every position of the master's edges against the slave's and so the whole peak-to-peak of the pull. The 0.05 beat beyond one covers an offset that comes out a few percent off its nominal value, and `pull_beats` shows what the run held. The master's own edges move the slave within each period too, and every slave edge is read, so that part is in the figure as well.

The 0.1 % offset gives the largest pull of the four and needs the one long window. A slave that locks to the master shows as a shift near the whole offset with `pull_master_pct` near zero, and a slave that slips shows as a whole period of wander. Offsets below 0.1 %, noise, and pulling through the DACs' output impedance or the clock buffers' supply current are not in the run.

## Results

`make -o .venv/.done pull PULL_NETLIST=schematic` on commit 51cca63 (schematic, typical corner) ran the schematic pair, with no extraction (`-o .venv/.done` keeps make from rebuilding the linked virtual environment, whose stamp is older than the worktree). The slave ran at 51.2316 µA (499.9997 MHz alone, exponent 0.806), the master at the same current ran within 0.1 ppm of it, and the master currents were 51.1680, 51.0410, 50.5967 and 49.6474 µA. The first current read 500.1447 MHz, outside the tolerance, so the search took three runs. It now keeps a first current that lands within the tolerance, which does not change this run.

| master below the slave, % (in the run) | window, ns | beats | wander as judged, UI | slave shift, ppm | wander with the shift, UI | slave supply ripple, mV |
|---|---|---|---|---|---|---|
| 0.1000 | 2100 | 1.050 | 0.00059 | -14.09 | 0.05886 | 0.194 |
| 0.2999 | 700 | 1.050 | 0.00014 | -13.77 | 0.01926 | 0.194 |
| 1.0004 | 210 | 1.050 | 0.00005 | -13.19 | 0.00552 | 0.194 |
| 2.5042 | 84 | 1.052 | 0.00003 | -12.07 | 0.00199 | 0.192 |

The row is met at every offset, with 0.00059 UI at 0.1 % against 0.02 UI. The running master draws more current than the held one through the shared bond wires and `vss` grid, and the slave runs 12 to 14 ppm slower while it runs, less at the larger offsets where the master's current is smaller. The offsets in the runs are within 0.005 % of their nominal values, so the slave is neither locked nor pulled towards the master. The pair on ideal supplies read below 0.000005 UI and 0.005 ppm, so the figures are not the simulator's. The extracted pair, which carries the capacitance between the rings, was not run on that commit, because the drawn pair then was the earlier ring (section Results on the extracted pair).

## Results on the extracted pair

`make pull` on commit 188e763 (typical corner) extracted the drawn pair of the ring sized by its walk with `signoff extract signoff/rings.toml ring_pair` and ran it with its coupling capacitance, at the lane's 10 ps largest step. The slave ran at 1658.51 µA (499.9819 MHz alone, exponent 0.831), the master at the same current ran 173.5 ppm faster, and the master currents were 1656.17, 1652.17, 1638.22 and 1608.38 µA. The search took three runs from the ring's guess of 1.6 mA.

| master below the slave, % (in the run) | window, ns | beats | wander as judged, UI | slave shift, ppm | wander with the shift, UI | slave supply ripple, mV |
|---|---|---|---|---|---|---|
| 0.1003 | 2100 | 1.053 | 0.00599 | -301.61 | 1.26212 | 4.316 |
| 0.3003 | 700 | 1.051 | 0.00297 | -298.60 | 0.41704 | 4.314 |
| 1.0020 | 210 | 1.052 | 0.00162 | -289.89 | 0.12110 | 4.301 |
| 2.5079 | 84 | 1.053 | 0.00042 | -263.00 | 0.04319 | 4.304 |

The row is met at every offset, with 0.00599 UI at 0.1 % against 0.02 UI, ten times the schematic first ring's figure but a third of the limit. The running master now draws about 11 mA through the shared bond wires and `vss` grid, against about 0.7 mA for the first ring, and the slave runs 263 to 302 ppm slower while it runs, which the loop tracks within its fine range of about 6 %. The pair on ideal supplies read 0.00006 UI and -0.08 ppm at 1 %, so the figures are not the simulator's. The bench took 2593 s of CPU (`cpu_s`) and 22 minutes of wall time, two runs at a time with the machine shared. At the 5 ps step of the schematic run it would have taken about two hours, by the search runs' time for 140 ns.

## Judged with the shift left in

The first version of the bench judged the raw wander against the held master over 1.05 beats of the 0.1 % case for every offset (`make pull` on commit 78fec0f, schematic, typical), and missed the row at every offset: 0.0583, 0.0579, 0.0558 and 0.0511 UI at 0.1, 0.3, 1 and 2.5 %, with shifts of -13.96, -13.80, -13.28 and -12.17 ppm. Nearly all of it was the static shift, which over 2.1 µs is 0.058 UI, and a plain line taken out left at most 0.00046 UI. The row counted the shift because its reference holds the master, while in the lane the master always runs and the loop tracks the shift. The fix judges the wander after the line is taken out, with the beat in the fit, and prints the shift beside it.

## The ring decks' step read the simulator

The bench first ran at the 20 ps largest step of the ring decks (`make pull` on commit ef53e64, schematic, typical). Against the held master, the slave ran 76 to 79 ppm faster at every offset, and the wander read 0.332 to 0.345 UI, most of it a straight line. With each ring on its own ideal supply, where the schematic pair has no path between the rings, the slave still ran 12 to 13 ppm slower with the master running (0.053 to 0.059 UI of wander), because the master's edges change the time steps that the slave's waveform gets. The running master lowered the slave's mean supply by 47 µV, and a short run of the slave alone with the source 10 mV higher ran 2985 ppm faster, so the network's own share is about -14 ppm, of the other sign. A 250 ns window at the 1 % offset with a 5 ps largest step read -13.7 ppm and 0.00006 UI of detrended wander. Those two were single runs outside the bench. The step also moves the ring itself: at 51.25 µA the slave alone ran at 500.006 MHz with 20 ps and at 500.145 MHz with 5 ps.

The schematic run above used a 5 ps largest step, with the ring decks' tolerances, and the extracted pair runs at the lane's 10 ps (section Results on the extracted pair). Taking the shift out would remove a constant error of the step, but the master's edges slide through the slave's period at the beat, so the step's error can follow the beat as a pull would. The 20 ps step was not tried again with the shift taken out. None of the bench's frequencies feeds another deck, so its step does not need to match theirs.

## CPU

The run above took 1237 s of CPU (`cpu_s`, and 1230 s of user time from `time`) and 11.2 minutes of wall time, two runs at a time with the machine shared. The four short runs took 25 to 28 s each, and the long runs about 190 s for each microsecond of simulated pair. The reference and the 0.1 % run (2.2 µs each) carry about two thirds of it. The per-run `run_cpu_s` lines in the log overlap when two runs share the pool, because each counts every child that ended during it, so only the total is quoted.

The version before it ran seven searches and seven long runs of 2.2 µs, two of them on ideal supplies, and took 6100 s of CPU and 62 minutes of wall time with the machine busier (commit 78fec0f). The searches then set the master within 2 % of each offset by runs of its own, and every offset used the longest window.
