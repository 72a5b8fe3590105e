# Lane integration

## Supply node read as a parameter

The behavioural lane did not reach an operating point, with ngspice reporting a singular matrix at a node called `{vdd}`. ngspice's listing showed that every current source and B-source two subcircuit levels down had its supply terminal renamed `{vdd}`, because the top-level supply node and the corner parameter were both called `vdd`. Resistors and transistors on the same node were not renamed. The lane deck now names its top-level supply node `vdda`, and the behavioural current sources name their supply port `vpwr`.

## Chattering behavioural comparator

The clock-only pre-run of the behavioural lane stalled at a few picoseconds a step. With the pad at zero differential, the behavioural sampler compared two exactly equal voltages and its output flipped on rounding noise. The comparator now carries 0.5 mV of offset.

## Latency from kickback ripple

The first latency figure of the transistor lane was 2.2 ns against a channel delay of 5.1 ns. Sampler kickback puts a few millivolts of ripple on the idle equaliser output, which crosses zero many times before the data arrives. Crossings are now taken only on full transitions, from below -30 % to above +30 % of the swing (`transitions` in the measurement code), and the figure is 5.18 ns at the typical corner.

## Simulation time of the whole lane

The first transistor lane cost about 20 s of CPU per simulated nanosecond, ten times the budget. Three changes were made. KLU halved the Newton iterations per time point (from 4.9 to 2.8) and the factor time. The largest time step was raised from 5 ps to 20 ps, which the ring's 130 ps edges and the equalised data allow, and which every ring deck of the lane bench shares. Most steps are then set by the truncation error (about 9.5 ps on average), and a 60 ns stretch of the slow lane took 215 s of CPU against 393 s at 10 ps. The clock buffer and the demux, two thirds of the lane's 2300 transistors, were redesigned with fewer devices (see the clock path notes). Static codes are taken from two tied standard-cell buffers in place of one buffer per bit. Even so, the lane at the typical and fast corners ran past the bench's 45 minutes while six lanes shared the machine, so the settling time before the data was cut from 40 ns to 24 ns once the ring's start was mended, and the counting run for the fine preset was replaced by two block runs of the ring.

## Edge votes that never change sign

In the typical and slow lane runs the edge demux output equalled the data stream advanced by exactly one bit, so every transition voted "late" from the first word to the last, although the rising edges of ck1, ck3, ck5 and ck7 lay within 20 ps of the equaliser's zero crossings. The StrongARM does not decide at its clock edge. Its integrating nodes carry fixed gate capacitance, and it weighs the input over a window that ends a few hundred picoseconds later, when the data after a crossing has already settled to the next bit. The slave loop therefore speeds the ring up until the clock edge sits one aperture delay before the crossing, which is the right lock point, but the data start and the phase rows of the lane bench take the clock edge as the sampling instant. At the slow corner the loop moved the clock edge from 0.11 UI to 0.34 UI before the crossings and reached no lock within the 510 bits, so the rows on the phase pulled in and on the end phase fail there. The sampler's aperture delay is now measured at each corner by the aperture block run, and the lane bench adds it to the clock's mid-rail crossings wherever it takes a sampling instant: the data start, the bit labels and height of the eye, the margin and the phase.

## Master ring held instead of removed

The master path (its ring, DACs, replica buffers and div8) is a third of the lane's devices and carries no data, so the first attempt to cut the lane's CPU held the master ring stopped in the lane deck with its enable tied low. A 32 ns clock-only pre-run at the typical corner took 115 s of CPU with the master held and 114 s with it running (found by running the pre-run deck of the lane bench both ways), because ngspice evaluates every device at every Newton iteration whether it switches or not. The master path is now taken out of the lane deck and run in a deck of its own, and the same pre-run without it took 79 s. The master's coarse DAC stays in the lane deck, because its reference diode and unit gates are the load on the `lane_bias` output that the two paths share.

## Runs that stopped on the step grid

With the largest step raised to 20 ps in the ring decks, a ring run at coarse code 121 stopped with "timestep too small" exactly at its stop time of 29.44 ns, and a ring curve run at the fast corner wrote its last time point twice, which the wave reader rejects. Both stop times were whole multiples of 20 ps. Where the step is limited by the largest step, the time points land on that grid, and the rounding of the last one leaves a final step of almost nothing. Every stop time of the ring and lane decks is now placed half a largest step off the grid (`stop_time` in the ring bench).

## Truncation tolerance of the co-simulated decks

The XSPICE bridges and `d_cosim` of the slave-loop logic make ngspice cut the truncation tolerance to 1 for the whole lane deck, seven times tighter than in the ring decks, which have no XSPICE devices and keep the default of 7. The ring frequency moves with the tolerance, so the slave count and the pre-run did not measure the ring that the ring runs had measured. Every co-simulated deck now sets `xtrtol=7`, and the ring curves, the ring runs, the slave count, the pre-run and the data run share one tolerance and one largest step of 20 ps.

The clock-only count deck of the lane (master path in its own deck, coarse code 121, fine code 256, typical corner) was run at both settings by `make lane-tolerance`.

| figure | `xtrtol=7` | trtol 1 |
|---|---|---|
| time points in 32 ns | 1624 | 2554 |
| CPU, s | 93.3 | 206.6 |
| slave frequency over the last six periods, MHz | 499.6619 | 499.6255 |

The rising edges of the eight phases differ by at most 1.15 ps over the 32 ns (mean -0.06 ps), and the frequency by 73 ppm, which is within what a 1 ps edge shift gives over six periods.

## CPU of the lane bench

With `xtrtol=7`, saved vectors only, the master path in its own deck, the latency from a front-end run and the coarse code from a DC sweep and a ring curve, the lane bench took 1560 s of CPU at the typical corner, 1466 s at the slow corner and 1913 s at the fast corner, against 2126 s, 1691 s and more than 2700 s before (see the README for each deck). The data deck alone took 1071 s, 994 s and 1164 s, at 1.7 to 2.0 s per simulated bit, so the plan's 15 minutes a corner is not reached. The figures were taken with eleven runs sharing eight cores, and an earlier run of the same bench took 982 s and 875 s for the data deck.

## Operating points of the coarse sweep at the fast corner

At the fast corner every one of the 256 points of the DC sweep of the coarse DAC current needs ngspice's dynamic gmin stepping, and the coarse search takes 251 s of CPU there against 73 s at typical and slow, where no point does. Raising the iteration limit of a sweep point (`itl2=500`) and a 1 TΩ shunt on every node (`rshunt=1e12`) both left the gmin stepping in place (found by rerunning the sweep deck of the fast lane run with each option). In HSPICE compatibility every sweep point started cold. Since the sweep starts each point from the last one, 40 of the 256 points still need gmin stepping at the fast corner and the sweep takes 31 s of CPU there (`signoff sim signoff/lane.toml lane --corner fast`). Why those 40 points fail from a warm start is not found.

## Operating point error in the master deck at the fast corner

With the wider coarse range the lane bench at the fast corner stopped in the master deck (`signoff sim signoff/lane.toml lane --corner fast -j 1` on commit 6d5c661, trained codes 77, 77 and 249). The transient had run to its end, but ngspice's direct Newton attempt at the operating point had first overflowed in the body of a kit resistor in `lane_bias` ("1.59069e+218, 2 out of range for ^") before dynamic gmin stepping found the point, and the bench counts that line as a failure. At -40 °C the direct attempt fails in every lane, count and master deck, as in the coarse sweep, and only its way of failing depends on the codes. The lane and master decks now run with `noopiter` below 0 °C, which goes straight to gmin stepping. The master deck of that run, rerun alone with the option, printed no error and gave the same master frequency (487.3945 MHz) and supply current to the last digit.

## Start sweep at the slow corner

A transistor run starts at a ring phase and frequency that only the pre-run knows, so the lane was run at the slow corner with its data start and its fine preset moved off the bench's own (`make -j3 start-sweep`, schematic, on commit 9d0067e, before the preset was held on the fine pins and the aperture taken at the equaliser's common mode). `LANE_START_SHIFT_UI` moves the data start from the bench's +0.15 UI (late), and `LANE_FINE_SHIFT` moves the fine code of the pre-run and data decks from the trained preset (284). Every case trained to the same codes (coarse 144, trims 31) and ran in its own folder under `build/start_sweep/`.

| figure | start -0.25 UI | start +0.25 UI | fine -3 | fine +3 |
|---|---|---|---|---|
| data start against the edge samplers' instants, UI | -0.100 | +0.400 | +0.150 | +0.150 |
| fine code of the pre-run and data decks | 284 | 284 | 281 | 287 |
| slave in the pre-run against 500 MHz, ppm | -204 | -204 | -748 | +309 |
| PRBS7 errors in the bits compared | 0 in 254 | 0 in 254 | 0 in 254 | 0 in 254 |
| phase at the start and the end, UI | +0.123, -0.025 | -0.377, -0.214 | -0.106, +0.055 | -0.142, -0.187 |
| phase that a frozen fine code would reach, UI | +0.208 | -0.293 | +0.204 | -0.270 |
| phase pulled in, against a frozen fine code, UI | 0.098 | 0.078 | 0.051 | -0.045 |
| fine code travel, least, most and at the end | -1, +3, +1 | -3, 0, -1 | -3, +4, +2 | -3, 0, -1 |
| eye height, mVppd, and margin early + late, ps | 727, 202 + 202 | 719, 102 + 324 | 726, 248 + 192 | 728, 118 + 282 |
| CPU of the lane bench, s | 1573 | 1660 | 1589 | 1631 |

Every case received its 254 counted bits with no error, so the start phase and a preset 3 steps off do not break the PRBS rows at the slow corner. The phase rows are a different matter. With the data 0.40 UI late the loop was still 0.214 UI off after 510 bits, and with the fine code 3 steps high the end phase (-0.187 UI) was further off than the start (-0.142 UI), although the loop moved the code back by 3 steps and ended 0.08 UI nearer than a frozen code. The loop's constants were set on the model for a start 0.15 UI off and the preset's residual, and 16 words at these larger errors are not enough to settle. With the fine code 3 steps low the loop ended within 0.055 UI, but a frozen code would have drifted through lock, so the pulled phase reads only 0.051 UI. These cases are outside the conditions that the phase rows are defined for, and they are recorded here, not held as rows.

## Device bypass moves the rings

Device bypass (`.option bypass=1`), which took a third off the DNL sweep, was tried on the ring and lane decks at the typical corner. On a ring run with both DACs at coarse code 0 and fine code 146 it cut the CPU from 36.6 s to 30.0 s (both with KLU), but moved the frequency from 302.547 to 303.915 MHz (+4520 ppm) and the supply current by +2460 ppm. On the lane's count deck at the first trained codes (coarse 139, fine 249) it cut 103.7 s to 94.8 s and moved the slave from 498.0060 to 503.7098 MHz (+11450 ppm). The cause was not traced further. A bypassed device reuses its last evaluation while its terminal voltages stay within the tolerances, which is the likely source. Bypass is kept only in the DC sweeps, where it moves no current by more than 2.4 ppm (found by comparing each sweep with and without it).

## CPU of the lane, blocks and match benches

The decks of the three benches were timed one by one (`/usr/bin/time` around every ngspice call of `signoff sim signoff/lane.toml BENCH --corner typical`), and cut where the cut moves no figure. Each change was checked against the run before it at the typical corner.

| change | CPU before and after, typical, s | what moved |
|---|---|---|
| coarse and fine current sweeps start each point from the last (an unused `adc_bridge`, as in the DNL deck), with bypass and KLU | 76 to 87, then 11 to 16 a coarse sweep | currents by 2.4 ppm at most |
| KLU in the ring decks with both DACs | 43.3, then 36.6 a ring run | nothing to the printed digits |
| KLU in the match deck | 100 and 90, then 58 and 56 a sample | nothing, both samples read 0.4983 and -0.5601 % |
| KLU in the wake deck | 104, then 70 | the wake error from 0.0023 to 0.0010 %, the woken control currents by 20 ppm |
| KLU in the demux deck | 35.0, then 26.4 | nothing |
| the plant's sampler deck runs the trim codes 0, 32 and 63 alone | 44, then 17 | nothing, the range is -72.75 to +102.05 mV in both |
| the plant's offset deck stops after the trim search | 38, then 24 | nothing, the codes are the same |
| the master coarse DAC in the lane deck is its reference diode alone | 103.7, then 96.9 for the count deck | slave +2.8 ppm, edges by 0.08 ps at most |

KLU made the sampler deck slower (111 s against 44 s) and moved its trim step from 3.223 to 3.027 mV, because a bisection decision near its threshold flipped, so the sampler and aperture decks keep the sparse solver. KLU took only 10 % off the aperture decks and was left out there for the same reason. The handover residual of the blocks bench's model moved from 328 to 297 ppm with KLU in the ring decks, although no ring figure changed in its printed digits. It is the largest of the residuals of eight handovers in the word-level model, and it moved with changes of the ring figures below their printed digits, so a few tens of ppm of it are not a property of the circuit.

The count deck (32 ns, 1624 time points) takes 4.5 Newton iterations a time point, with the co-simulated logic (7317 iterations) and without it (7188 iterations in 1618 points), and device evaluation takes 66 of its 86 s of analysis (ngspice's `rusage all`). The data deck therefore costs what its devices cost, and none of the changes above reaches it beyond the master coarse DAC.

With these changes the lane bench took 1481, 1400 and 1843 s of CPU at typical, slow and fast (`signoff sim signoff/lane.toml lane --corner C` on commit 5a0d39a, schematic, machine shared with five other runs), against 1764 s at typical from the same command on the tree before the cuts and 1611 and 2114 s at slow and fast from an earlier sign-off run on the same circuits. The codes, the bit count and the errors did not change. The phase rows moved by 0.001 UI at most, the eye height by 0.4 mV and the slave rows by 13 ppm at most (fast count 497.988 to 497.982 MHz). The blocks bench took 594, 561 and 656 s against 820, 753 and 1086 s, and the match bench 51 to 62 s a sample against 90 to 105 s, with the same eight values. Three attempts (device bypass, the KLU and sweep changes, the master coarse DAC's stand-in) leave the lane over its 15 minutes a corner, with 1400 s at slow as the best figure, because the data deck alone takes 946 to 1250 s.

### Why 15 minutes a corner is out of reach

The data run's length is fixed by the architecture's Verification section: 256 bits at acquisition gain that are not counted, then 254 compared bits, with the data arriving once the slave has settled after enable. The data deck therefore simulates 295 ns, which is 590 bit times. On commit f05b9f2 it cost 1.73 s of CPU a simulated bit at slow, 1.87 s at typical and 2.21 s at fast (`cpu_s_per_bit` of `signoff sim signoff/lane.toml lane --corner C -j 1`), so the data deck alone took 1022 to 1305 s, more than the 900 s allowed for the whole bench. The runs before it took 394, 490 and 490 s at typical, slow and fast (plant parameters 144 to 201 s, the count deck 90 to 125 s, the master deck, the aperture and latency runs, the training). To fit 900 s with those runs as they are, the data deck would need 0.69 to 0.88 s a simulated bit, about half of the best figure measured.

The data deck carries 1323 transistors of the slave path (samplers 304, the two demuxes 316, the fine DAC 292 with its cells already lumped by `m=`, the clock buffers 176, the coarse DAC 75, the ring 74, the rest 86), and device evaluation takes two thirds of each time point. The cuts tried are the three attempts above. The remaining levers would change what the lane is, such as fewer bits than the architecture sets, a behavioural stand-in for a block of the slave path, or device bypass, which moved the slave by 1.1 %. The row therefore stays unmet with 1400 s at slow as its best figure (commit 5a0d39a), and its time-out stays at 60 minutes.

### Stages side by side

The lane bench's CPU stays where it is, but since commits c5de4e7 and 616dbc0 its wall time no longer adds every stage: the plant's block runs go beside the channel latency and the sampler aperture, inside the plant the offset and sampler decks go beside the ring sweeps and runs (whose curve points and coarse sweeps run side by side, as in the blocks bench), and the master path's deck goes beside the data deck. The training, the count, the retraining and the pre-run still run one after another, alone, since each needs the last, and they book every child process they wait for, Icarus included. Stages that run beside others book only their own simulator runs (`spice.Ledger`). The data deck, a single run, is still most of the wall time.

At typical on the extracted pair, `signoff sim signoff/lane.toml lane --corner typical` on commit c5de4e7 printed every figure with the same digits as the serial lane of the sign-off run of `.ci/run` on commit aaca1b8, apart from the CPU figures, and took 1744 s of CPU against 1805 s; that run booked 0 s to the training and retraining, whose Icarus runs its stages did not count, which commit 616dbc0 mends. Its wall time (1890 s) is no measure, since it ran beside that sign-off run on a full machine.

## Agreement rows judged where they can fail

The model's margin was compared with the transistor margin as the sum of its early and late sides, searched in 2 ps steps. A model eye that leads the transistor eye gains on its early side what it loses on its late side, so the sum hides a timing offset between the two. Recomputed in 2 ps steps from the data and pulse runs of the lanes below, the transistors give 214 + 216, 184 + 254 and 204 + 244 ps at typical, slow and fast, and the model 228 + 202, 202 + 240 and 218 + 232 ps, the same sums as the runs on commit 0169301. The sums therefore agreed to 0.0, 0.9 and 0.5 %, while the sides were off by +6.5 and -6.5 %, +9.8 and -5.5 % and +6.9 and -4.9 %.

The row `model_margin_agreement` now reads `margin_error_pct`, the larger of the two side errors, each the model's margin on that side against the transistor margin on the same side in percent of the latter. Both margins are searched in 0.5 ps steps. The bench prints the following beside it.

| figure | meaning |
|---|---|
| `margin_early_error_pct` | model early margin against the transistor early margin, % (positive where the model's is larger) |
| `margin_late_error_pct` | the same on the late side, % |
| `margin_centre_offset_ps` | centre of the model's open window less that of the transistors', ps (negative where the model leads) |
| `margin_total_error_pct` | the former figure, the sums compared, %, which judges nothing |

The finer search adds about 2 s of CPU to the model's superposition (2.4 s against 0.6 s for `lane_figures` alone on 254 bits of a test pulse).

The project row on the slave frequency compared the clock-only pre-run at the final codes with the model's slave after the model had been scaled to the count. Where the retrained preset stays at the counted code, the pre-run is the count itself and the scaled model equals it, so that row read 0.0 ppm at every corner and could not fail. The project row `lane_count_error` now judges `count_error_abs_ppm`, the slave counted in the lane deck at the first trained codes against the unscaled model's slave at the same codes, at most 100 ppm. It checks the model's ring curves against the lane deck before anything is scaled. `prerun_error_ppm` is still printed and judges nothing.

The lane was run on commit 02a51fd (`signoff sim signoff/lane.toml lane --corner CORNER -j 1 --out build/dev/lane_CORNER`, schematic against the model). The codes, bit counts, eye heights and phase figures came out as in the runs on commit 0169301 to the digits of the README's lane table.

| figure | typical | slow | fast |
|---|---|---|---|
| transistor margin, early + late, ps | 214.0 + 217.0 | 185.0 + 254.0 | 205.0 + 245.5 |
| model margin, early + late, ps | 228.5 + 203.0 | 203.5 + 240.0 | 218.5 + 233.5 |
| early and late errors, % | +6.78, -6.45 | +10.00, -5.51 | +6.59, -4.89 |
| model eye centre against the transistors', ps | -14.25 | -16.25 | -12.75 |
| margin error, the worse side, % (at most 20) | 6.78 | 10.00 | 6.59 |
| sums compared, % | 0.12 | 1.03 | 0.33 |
| slave counted at the first codes and the unscaled model's, MHz | 499.9804, 499.9763 | 500.0192, 500.0106 | 500.0179, 499.9912 |
| count error, ppm (project: within 100) | +8.2 | +17.3 | +53.3 |
| pre-run against the scaled model, ppm | 0.0 | 0.0 | 0.0 |
| CPU of the pulse run and the model's figures, s | 7.8 | 8.6 | 13.0 |

The model's eye leads the transistors' by 13 to 16 ps. With the aperture weighting taken out of the model's pulse response, the typical lead stays at 14.25 ps (recomputed from the saved runs), so it lies between the front-end pulse run and the lane deck. Its cause has not been looked into.

## Profile of the data deck

The data deck of the typical lane was rerun over its first 25 ns with `rusage all` in place of its `wrdata` (the deck of the sign-off run of `.ci/run` on commit 7864a18, schematic, `ngspice -b` in a copy of its run folder, with the machine loaded by other runs). It took 79.5 s of user CPU for 1321 accepted and 18 rejected time points, 6274 Newton iterations (4.5 a time point) and 10575 equations.

| part of the run | s | share |
|---|---|---|
| matrix load, which is device evaluation | 57.9 | 73 % |
| matrix factor | 6.1 | 8 % |
| matrix solve | 2.1 | 3 % |
| truncation error | 2.1 | 3 % |
| the rest of the analysis, which ngspice does not split further | 7.0 | 9 % |
| outside the analysis, reading and setting up the deck | 4.3 | 5 % |

ngspice times device evaluation as a whole, not by instance. Every transistor is a BSIM4 instance of the kit's models with the same model equations, and the lane runs without device bypass, so every instance is evaluated at every iteration. The share of each block in the load time is therefore estimated by its count of transistor instances (an `m=` device counts once). The resistors, capacitors and diodes of the front end and the behavioural channel are left out of the count.

| block | transistors | share of transistors | estimated share of the run |
|---|---|---|---|
| samplers, 8 | 384 | 22.2 % | 16 % |
| demuxes, 2 | 316 | 18.3 % | 13 % |
| fine DAC | 292 | 16.9 % | 12 % |
| coarse DAC | 287 | 16.6 % | 12 % |
| clock buffers, 8 | 176 | 10.2 % | 7 % |
| standard cells around the co-simulated logic | 138 | 8.0 % | 6 % |
| ring | 75 | 4.3 % | 3 % |
| divider | 30 | 1.7 % | 1 % |
| CTLE | 20 | 1.2 % | 1 % |
| bias block and the master coarse DAC's reference diode, which stands in for that DAC | 11 | 0.6 % | 0.5 % |

The two DACs, which hold static codes through most of the data run, take about a quarter of it, and the samplers and demuxes about 29 %. A stand-in for the DACs was not tried in the data deck, because it would change the slave's frequency, which the lane bench measures. Device bypass, which would skip their evaluation while their nodes stay put, moved the slave by 1.1 % (section Device bypass moves the rings).

## Ring pair in the lane deck

Both rings are one cell (`ring_pair`), so the lane deck keeps the whole cell with its master half held unpowered (supply, enable and control node on ground), and the master deck keeps it with the slave half held the same way (`benches/lane.py`, `hold_half`). The held half adds 75 transistors and 400 equations to the lane deck. The count deck of the typical lane run took 96.4 s with it against 93.7 s without it, run side by side with the same 1627 time points and 7843 iterations, so the held half costs about 3 % of the data deck. The lane bench on the pair (`signoff sim signoff/lane.toml lane --corner typical -j 1` on commit 5412470, schematic) printed every figure of the README's lane table as the sign-off run on commit f829939, and took 1776 s of CPU on a shared machine, of which 1345 s in the data deck.

The behavioural lane (`make lane-behavioural`) now carries the lane top's wire estimates on its behavioural rings as well, which the transistor ring carried inside itself before. Its slave count moved from 500.0002 to 499.9310 MHz, and the same count deck without the slave's estimates read 500.0002 MHz again.
