# Fine DAC

## Design

The fine DAC steers 511 units of current between its output and a dump diode. Its reference copies an eighth of the ring's control current from the ring's own control diode through a 4 µm enable switch into a diode of 490 units, so one unit is about 2.55e-4 of the control current and the fine range in percent is nearly the same at every corner and coarse code. The five low bits (f0 to f4) drive binary cells of 1 to 16 units. The four high bits (f5 to f8) select fifteen thermometer cells of 32 units through a row and column decode inside the block. Every cell conducts at every code, and the code only moves its drain between `iout` and `dump`.

A unit is three `nfet_01v8` devices of 0.42 by 18 µm in series. At about 23 nA it mismatches by roughly 1.3 to 1.7 % (one sigma), where the earlier 0.5 by 1 µm unit mismatched by 19 %. The reference node `ref_d` carries the gates of 991 units, about 80 pF by a small-signal estimate of 82 fF a unit, and the reference diode gives it a time constant of roughly 0.6 µs. A code change does not move `ref_d`, because every cell keeps its current. Only the share of a step that returns through the ring diode and the reference (about 5 % of the step near mid code) follows that time constant. This figure is a hand estimate from the unit's small-signal capacitance and transconductance, and no transient of a code step has been run on this design.

With the 640-unit reference and 80 ballast devices, operating points of the DNL deck's circuit with no mismatch (development runs on the schematic, coarse codes 121, 130 and 104) kept `dump` between 21 mV below and 53 mV above `iout` from code 128 to 384 at the three corners, while every cell drain stayed within 3 mV of its value on the other side. These runs were not repeated with the final 480-unit reference and 92 ballast devices.

## DNL

| figure, 8 mismatch samples at the typical corner | lowest | highest |
|---|---|---|
| most negative DNL, LSB | -0.262 | -0.086 |
| most positive DNL, LSB | 0.095 | 0.229 |
| mean LSB, nA | 27.0 | 33.5 |
| LSB, ppm of the control current | 288 | 342 |
| CPU of one sample, s | 7.8 | 10.6 |

These figures come from `signoff sim signoff/lane.toml dnl --corner typical --samples 8` on the schematic with the final sizes. The LSB in ppm of the control current spreads by about 6 % (one sigma) between samples, which is the mismatch of the reference branch against the ring's control diode.

The bench `dnl` sweeps the fine code at DC from 127 to 384 into the ring's control diode, with the coarse DAC near the slave's working code (125, 130 and 104 at the typical, slow and fast corners; the blocks bench put the slave at 125 and 134 with the 640-unit reference), and prints the most negative and most positive DNL over the 257 steps. The LSB is the mean step over the sweep. The step to a code is attributed to that code. The figures below were made before the reference went from 640 to 480 units, by `SIGNOFF_SEED=N SIGNOFF_CORNER=C SIGNOFF_DIR=build/dev/... .venv/bin/python -m benches.dnl` on the schematic.

| seed | typical worst negative, LSB | typical worst positive, LSB | LSB, ppm of the control current |
|---|---|---|---|
| 1 | -0.158 | 0.087 | 252 |
| 2 | -0.078 | 0.130 | 256 |
| 3 | -0.073 | 0.221 | 233 |
| 4 | -0.104 | 0.185 | 230 |
| 5 | -0.113 | 0.169 | 255 |
| 6 | -0.196 | 0.092 | 245 |
| 7 | -0.270 | 0.089 | 249 |
| 8 | -0.110 | 0.257 | 215 |

With seed 7 the slow corner gave -0.231 LSB and the fast corner -0.311 LSB.

Without mismatch the DNL runs smoothly from -0.05 LSB at code 128 to +0.055 LSB at code 384. The fine current adds to the control current that the reference copies, so the step grows by about 11 % across the range.

## Design failures

### Binary carries

The binary DAC with units of 0.5 by 1 µm had a DNL of about 4.2 LSB (one sigma) at the 255 to 256 carry, where the slave runs. Each unit sat in subthreshold at about 20 nA and mismatched by 19 %. The upper four bits are now thermometer-coded, and the units are sized from their mismatch. Long narrow devices in series run nearer strong inversion, where a unit's current depends less on its threshold, so they gave the lowest mismatch for a given gate area of the shapes tried (single devices of 0.42, 1 and 2 µm width at 20 µm length, and stacks of two to four).

### Carries of one part move together

A first version with two 0.42 by 20 µm devices in series gave a worst DNL of -0.37 LSB over seeds 1 to 8 at the typical corner (found by running the DNL bench with those seeds). Every thermometer carry subtracts the same 31 binary units, so an error in their sum shifts all carries of a part together, and the unit mismatch measured inside the DAC was about 1.7 % rather than the 1.4 % that 60 isolated units had given. A third device in series brings the worst of the same eight seeds to -0.27 LSB.

### Fine range lost with the long units

With the 640-unit reference of the earlier design, the blocks bench (`SIGNOFF_CORNER=C .venv/bin/python -m benches.blocks`, schematic) gave a fine range of +4.78 % and -4.43 % at the typical corner and +3.92 % and -3.71 % at the slow corner, and only +2.98 % and -2.99 % at the slow corner with the coarse code at 255, below the project's 3.6 %. The earlier cells of 1 µm length drew about 20 % more than the reference diode through their output conductance, because their drains sat about 0.5 V above the diode's, and the long cells do not. Operating points at the slow corner gave a full-scale current of 13.4 µA for the earlier cells and 11.0 µA for the long cells. The reference diode now has 480 units in place of 640, which raises every cell's current by a third. At the slow corner the blocks bench then gave +5.05 % and -4.84 % at the slave's code (129), a step of 0.0203 %, and +3.44 % and -3.56 % with the coarse code at 255, still under 3.6 % because the ring's frequency rises more slowly than its current at the top of the coarse range. The typical and fast corners were not rerun with 480 units, and the top rows stand in the pending list. The cause of the rest is the reference's enable switch (ring design notes, section Fine range at the top of the coarse range).

### Operating point at the slow corner

The DAC with 20 µm devices had no operating point at the slow corner, in the DNL deck and in the ring's own sweep deck. A single `nfet_01v8` of 0.42 by 20 µm at the `ss` corner gives a singular matrix when its drain-source voltage starts at 0, and a stack of two such diodes converged to NaN. Lengths up to 19 µm converge at every corner, while 19.5 µm fails. The devices are now 18 µm long.

### DC sweep time

The first sweep of the DNL deck took 78 s of CPU at the typical corner, against 15 s a sample. In HSPICE compatibility (`ngbehavior=hsa`, which the benches set) ngspice starts every point of a DC sweep cold, with a full operating point. The deck now carries an `adc_bridge` on the enable net, whose output is used nowhere, because a sweep with an event-driven instance starts each point from the last one. The codes are visited in reflected Gray order inside each 32-code segment, so a step moves one cell, and the deck uses device bypass and KLU, which move no step by more than 1e-4 LSB. The ring's control diode alone takes the place of the held ring, since the ring adds no DC load on `ictl`. The sweep then takes 8 to 15 s of CPU a sample at the typical corner and about 9 s at the slow corner.

At the fast corner the same sweep still takes 21 to 43 s a sample (`signoff sim signoff/lane.toml dnl --corner fast --samples 8`). Newton fails at about 24 of the 258 points and ngspice falls back to gmin stepping. Neither a node shunt of 1e-12 S, a larger gmin, more iterations a point, a repeated point per code nor a half-rail step between codes removed those failures. This is not solved, and the fast corner of the bench runs over its CPU budget.

### Ring transients slowed down

With the new DAC in place, the blocks bench took 1419 s of CPU at the typical corner and 1362 s at the slow corner (`SIGNOFF_CORNER=C .venv/bin/python -m benches.blocks`, 640-unit reference, on a machine with every core busy), against the 4 minutes that the bench may take. Each transient of the ring with both DACs took 1.5 to 3 minutes of wall time, where the ring notes give about 11 s for the earlier DAC, and each DC sweep of the coarse code took about 2 minutes. The DAC has about three times the devices of the earlier one, and the sweep deck of the ring bench starts every point cold. This is not solved. The lane deck, which carries two fine DACs, will slow down in the same way.

### False operating point at the fast corner

In the fast run of eight samples, sample 7 read 60 mA of fine and control current at code 199, a DNL of -1.8e6 LSB, between two ordinary neighbours. The sweep had landed on a false operating point, most likely in one of the gmin-stepping fallbacks. The measurement now refuses any step more than 64 LSB from the mean, so such a sweep fails the bench in place of printing a figure. The other seven fast samples gave -0.094 to -0.218 LSB. The cause is not solved, and the row stands in the pending list.

The same sweep, run by the blocks bench for the model at the fast corner with the long control diode that was tried and dropped (ring design notes, section Mismatch of the tuning path) and the slave's coarse code at 36, later landed on 132 mA of fine current at code 253. Rerun alone, the deck gave the same point with device bypass on and a clean sweep of all 258 points with bypass off, at 37 s of wall time in place of 27 s. Device bypass is still on in the DNL deck, because the blocks and DNL benches have not been run at every corner with it off on the circuit that was kept.
