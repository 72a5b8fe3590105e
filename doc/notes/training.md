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

The preset windows of 8192 reference cycles (131 µs) cannot run on the transistor lane, so the lane bench counts the slave in the lane deck at the codes of the first training, scales the plant's slave by the ratio of that count to the model's figure at the same codes, and trains again. Only the preset moves in the second training, since the master and the samplers are unchanged. The slave's frequency in the clock-only pre-run at the final codes is then compared with the model's.

## Ring curve under the wrong load

The first plant took its coarse curves from the ring bench's interpolated curve, whose phases carry 4.5 fF in place of the two clock-buffer inputs. Ring runs with the real buffers at the code nearest the aim put the curve 0.07 % (slave) and 0.05 % (master) low at the typical corner, 0.37 % and 0.36 % low at the slow corner, and 0.65 % and 0.68 % high at the fast corner (`SIGNOFF_CORNER=CORNER .venv/bin/python -m benches.training`, schematic). At the fast corner that moved the master code that the FLL finds by two codes. Each curve is now scaled to one ring run with eight `clk_buf` loads. At the same code the master's buffered run and the lane bench's master deck differ by 8 ppm at the typical corner and 11 ppm at the fast corner (codes 121 and 110, schematic).

## Fine curve by operating points

The fine curve was first read from an operating point at each of 17 fine codes, solved from scratch in a control loop. That took about 25 s of CPU at the typical corner, against 3 s for one DC sweep over the same codes, which now replaces it. The sweep's source runs from 0 to 512 in steps of 32, and the deck holds its last point at code 511.

## Coarse sweeps at the fast corner

The DC sweep of the control current at every coarse code costs 23 to 36 s of CPU at the typical corner but 126 to 169 s at the fast corner, and the first parameter set, with a sweep for each ring, took 504 s at the fast corner. The master's curve now comes from the slave's sweep. The fine DAC takes its reference from the control node, so fine code 146 draws nearly the same share of the control current at every coarse code: the share runs from 0.9675 at code 0 to 0.9714 at code 255 at the typical corner. Scaling the slave's currents by the share at the slave's code leaves the master's curve up to 0.2 % off at the ends of the coarse range and exact near its operating code, where the buffered run sets its scale anyway.

## Short count read a creeping slave

The first count ran the lane deck to 22 ns, 20 ns after enable, against 32 ns for the pre-run, and read the slave over its last six periods as the pre-run does. At the typical corner it read 499.4305 MHz at fine code 270, 1166 ppm under the model. The retrained preset of 275 then gave 500.3608 MHz in the pre-run, 789 ppm above the model's figure (`SIGNOFF_CORNER=typical .venv/bin/python -m benches.lane` with that count, schematic). A count of the full length at the same code read 499.8468 MHz, so the slave in the lane deck still runs 834 ppm slower 8 to 20 ns after enable than 18 to 30 ns after it, far more than the ring bench shows after its own enable. The count is now the pre-run deck itself, with the same stop time and the same periods. At the typical corner the preset then moved from 270 to 272, and the pre-run read 17 ppm under the model's figure.
