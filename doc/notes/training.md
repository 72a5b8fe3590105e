# Training on the model

The static codes of the transistor lane are the codes that the lane logic settles on when it trains on the word-level plant of `model/plant.py`. `benches/training.py` builds the plant's parameter set from block runs at the bench's corner, runs `lane_logic` on it under cocotb in Icarus from reset through the FLL, the coarse feed-forward, the calibration and the fine preset, and reads the master and slave coarse codes, the eight trims and the fine preset as acquisition begins.

| parameter | block run |
|---|---|
| slave coarse curve, fine code 256 | DC sweep of the control current at every coarse code, read on a ring curve of four transient runs at set currents |
| master coarse curve, fine code 146 | the same sweep with the current scaled by the share that fine code 146 takes at the slave's code |
| fine curve | DC sweep of the control current at every 32nd fine code at the slave's code, on the same ring curve |
| scale of both curves | one ring run of each ring with eight `clk_buf` loads, the slave at the code nearest 500 MHz and the master at the code nearest 487.5 MHz |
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

In the same runs the slave in the lane deck, counted at the first trained codes, ran 3920 ppm (typical) and 2951 ppm (slow) under the model's figure at those codes, which comes from ring runs with eight clock buffers on every phase. The runs with the relock gave the same counts, and 3909 ppm at the fast corner. Before the thermometer fine DAC and the ring's idle change the same comparison gave 333 ppm at the typical corner. The master path, which runs in its own deck at the same corner and codes, reads within 0.03 % of the model, so the difference lies on the slave's side of the lane deck, which the ring run with buffers does not reproduce. The cause has not been found. The count takes it out of the model before the preset reruns, so the lane runs on the corrected preset, but the model's fine curve then has to carry the preset across 15 to 17 fine steps, and any error in its slope reaches the pre-run comparison.

## Model's fine gain above the lane's

With the retraining on the scaled plant, the pre-run slave read 456, 201 and 445 ppm under the model's figure at the typical, slow and fast corners, against the 100 ppm of the project row (`signoff sim signoff/lane.toml lane --corner CORNER`, schematic against the model). The count had put the lane's slave 3920, 2951 and 3909 ppm under the model's at the first codes, so the preset moved from 249 to 266, from 268 to 284 and from 234 to 249. Over those steps the lane's slave rose by 211, 175 and 241 ppm a code, while the model's fine curve, read from DC control currents on the ring curve, gives 239, 187 and 271 ppm a code, 13 %, 7 % and 12 % more. The row stays in the pending list. A second count at the retrained code, or a fine curve from ring runs with the clock buffers, would take the slope error out, at the cost of one more deck of the lane or one more buffered ring run a corner. Neither has been run.
