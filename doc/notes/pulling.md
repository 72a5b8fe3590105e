# Ring pulling through the shared supply

The master and slave rings sit in one cell, `ring_pair`, and share the package and the on-chip supply grid. The master runs 2.5 % below the slave in the lane, and the FLL may leave it anywhere from about 0.1 % to 2.5 % away. The pulling bench (`make pull`, `benches/pull.py` with its deck `benches/pull.sp`) measures how far the running master moves the slave's phase. It runs the extracted pair when `build/extracted/ring_pair.spice` exists, and the target writes that file with `signoff extract signoff/rings.toml ring_pair` whenever the ring cell's configuration exists. Otherwise it runs the schematic, and it prints which one it used (`pull_extracted`). The bench is not part of the sign-off.

## Supply network

Both rings draw from one ideal source through the package, as they would in a wire-bonded QFN. The values are stated once, in the deck.

| element | value | reason |
|---|---|---|
| source | 1.8 V, ideal | the board supply |
| bond wire, vdd and vss each | 1 nH and 0.1 Ω | one wire of about 1 mm |
| on-chip decoupling at the pads | 100 pF | MOS capacitors of about 0.012 mm² |
| grid to each ring's `vdd` port | 1 Ω | one strap for each ring |
| grid to the cell's `vss` port | 0.5 Ω | the two rings' straps in parallel, shared because the cell has one `vss` port |

The two bond wires and the decoupling form a tank near 356 MHz that decays in about 20 ns. The rings' start excites it, so every window begins 100 ns after enable.

## Method

Each control current comes from an ideal sink in place of the DACs, which only add drain capacitance to the control node. Every phase of both rings carries 4.5 fF, the capacitance that gives the frequency of two clock-buffer inputs at the typical corner. The master's replica load is the same. The buffers' own supply current is not on the network.

The bench first finds the currents by short runs of one ring with the other held (`en` low), on the same network, at the bench's own step. The frequency is read from 40 to 140 ns after enable. The slave is set within 20 ppm of 500 MHz, and the master within 2 % of each offset below the slave's measured frequency, by secant steps in log current against log frequency.

Each long run enables both rings together and lasts 100 ns plus a window of 1.05 beat periods of the 0.1 % case (2.1 µs). The reference run holds the master (`en_m` low, its control current still flowing) on the same network. The slave's edges are the rising crossings of `ps0` minus `ps4`, and each edge of a run with the master running is compared with the same edge of the reference run. The bench prints, for each offset:

| figure | meaning |
|---|---|
| `pull_wander_ui_<offset>` | peak-to-peak edge time difference over the window, in UI of 500 ps |
| `pull_wander_detrended_ui_<offset>` | the same after its best straight line is taken out |
| `pull_shift_ppm_<offset>` | slope of that line as the slave's frequency change, positive where the slave runs faster |
| `pull_master_pct_<offset>` | master against slave in the run itself |
| `pull_supply_ripple_mv_<offset>` | peak-to-peak of the slave's `vdd_s` less `vss` over the window |

The row is the first, at most 0.02 UI, and its worst is `pull_wander_ui_worst`. A slave that locks to the master or slips shows as a shift near the whole offset, or as a whole period of wander. One more pair of runs puts each ring on its own ideal supply, with the master running 0.1 % below and held, and gives the simulator's own share (`pull_floor_*`), since with no package the schematic pair has no path between the rings.

## Results

The figures come from `make pull` on commit 78fec0f (schematic, typical corner, no extracted pair). The slave ran at 51.232 µA (499.9999 MHz alone), and the master at 51.168, 51.040, 50.592 and 49.636 µA, which put it 0.1007, 0.3021, 1.0078 and 2.5227 % below the slave when each ran alone.

| master below the slave, % (in the run) | wander, UI | detrended wander, UI | slave shift, ppm | slave supply ripple, mV |
|---|---|---|---|---|
| 0.1007 | 0.0583 | 0.00046 | -13.96 | 0.194 |
| 0.3022 | 0.0579 | 0.00024 | -13.80 | 0.194 |
| 1.0079 | 0.0558 | 0.00018 | -13.28 | 0.194 |
| 2.5229 | 0.0511 | 0.00016 | -12.17 | 0.195 |

The row misses at every offset, with 0.058 UI at 0.1 % against 0.02 UI. Nearly all of it is a straight line. The running master draws more current than the held one through the shared bond wires and `vss` grid, the slave's supply falls by about 47 µV, and the slave runs about 14 ppm slower for as long as the master runs. Over the 2.1 µs window that is 0.058 UI. The part that follows the beat is at most 0.00046 UI, and the master's offset in each run is within 0.0002 % of the offset found with each ring alone, so the slave is neither locked nor pulled through the supply. The pair on ideal supplies read less than 0.00001 UI and 0.001 ppm, so the figures are not the simulator's.

In the lane the master runs whenever the slave does, so the line is a constant frequency offset that the slave loop tracks. The row as written counts it, because its reference holds the master. The capacitance between the rings, the DACs' own output impedance and the clock buffers' supply current are not in this run. The capacitance comes with the extracted pair, which is not drawn yet.

## The ring decks' step read the simulator

The bench first ran at the 20 ps largest step of the ring decks (`make pull` on commit ef53e64, schematic, typical). Against the held master, the slave ran 76 to 79 ppm faster at every offset, and the wander read 0.332 to 0.345 UI, most of it a straight line. With each ring on its own ideal supply, where the schematic pair has no path between the rings, the slave still ran 12 to 13 ppm slower with the master running (0.053 to 0.059 UI of wander), because the master's edges change the time steps that the slave's waveform gets. The running master lowered the slave's mean supply by 47 µV, and a short run of the slave alone with the source 10 mV higher ran 2985 ppm faster, so the network's own share is about -14 ppm, of the other sign. A 250 ns window at the 1 % offset with a 5 ps largest step read -13.7 ppm and 0.00006 UI of detrended wander. Those two were single runs outside the bench. The step also moves the ring itself: at 51.25 µA the slave alone ran at 500.006 MHz with 20 ps and at 500.145 MHz with 5 ps.

A row of 0.02 UI over one beat of the 0.1 % case needs the slave's frequency to 5 ppm, so the bench runs at a 5 ps largest step, with the ring decks' tolerances. None of its frequencies feeds another deck, so its step does not need to match theirs. The step costs about four times the CPU of 20 ps.

## CPU

The whole target took 6100 s of CPU (`cpu_s`) and 62 minutes of wall time with two runs at a time on a shared machine. Seven short runs of one ring find the currents (52 to 68 s each), and seven long runs of 2.2 µs do the rest, each long run of the pair on the package taking about 13 minutes of wall time. At 20 ps, with an ideal-supply pair for every offset, the target took 2708 s.
