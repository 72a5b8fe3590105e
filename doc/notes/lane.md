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

At the fast corner every one of the 256 points of the DC sweep of the coarse DAC current needs ngspice's dynamic gmin stepping, and the coarse search takes 251 s of CPU there against 73 s at typical and slow, where no point does. Raising the iteration limit of a sweep point (`itl2=500`) and a 1 TΩ shunt on every node (`rshunt=1e12`) both left the gmin stepping in place (found by rerunning the sweep deck of the fast lane run with each option). The cause is not found yet.

## Start sweep at the slow corner

A transistor run starts at a ring phase and frequency that only the pre-run knows, so the lane was run at the slow corner with its data start and its fine preset moved off the bench's own (`make -j3 start-sweep`, schematic). `LANE_START_SHIFT_UI` moves the data start from the bench's +0.15 UI (late), and `LANE_FINE_SHIFT` moves the fine code of the pre-run and data decks from the trained preset (284). Every case trained to the same codes (coarse 144, trims 31) and ran in its own folder under `build/start_sweep/`.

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
