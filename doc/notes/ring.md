# Ring oscillator and current DACs

## Frequency flattened at high control current

The first stage had 4 µm starving tails at L = 0.5 µm. Above about 150 µA the tails ran out of headroom, the virtual rails moved towards mid-supply, and the frequency rose only as the 0.2 power of the current between 200 and 400 µA (found by sweeping the control current in a transient of the ring alone). A percentage coarse step that shrinks that fast cannot hold 0.1 % at the top code and 1 % at the bottom. The tails are now four times wider, which keeps the frequency within about the 0.75 to 0.9 power of the current over the coarse range.

## Control diode left no room for the DAC cells

With the control diode and the tails built from `pfet_01v8`, the control node sat near 0.55 V at 150 µA, which left the NMOS DAC cells and their switches out of saturation. The diode, the PMOS tails and the fine DAC reference now use `pfet_01v8_lvt`, and the node sits near 1.1 V.

## Model bin limit on long devices

Coarse DAC units drawn at L = 24 µm stopped ngspice with "could not find a valid modelname", because the kit's `nfet_01v8` bins end at L = 20 µm. The unit is now 0.8 µm by 20 µm.

## Operating points slowed down as they accumulated

The first coarse-code sweep ran 256 separate `op` commands from a control loop, and took 120 s because each one added a plot that later commands had to search. One `dc` sweep of a code source, with bench B-sources splitting it into bits, gives the same currents in about 5 s.

## Transient runs too slow for the bench budget

A run of the ring with both DACs took 35 s while the coarse thermometer decode used fifteen standard cells and each DAC bit was gated by an `and2` cell. Device evaluation dominated the time. Each DAC now has one enable switch at its output, and the thermometer decode is a series and parallel network of switches in the path of each 16-unit cell. The run now takes about 11 s.

## Equivalent load was too heavy

The phases were first loaded with 12 fF each as a stand-in for two clock buffer inputs. With the real `clk_buf` instances, the ring ran 30 % faster than with that capacitance, so the whole coarse range sat too high. A run with the buffers against runs with capacitors put the equivalent load at 4.5 fF per phase at the typical corner, and the coarse DAC reference was raised from 40 to 64 units, which scales every DAC current by 0.62.

## Fine range came out wider than planned

The fine DAC unit was first sized as 2.32e-4 of the control current, on the assumption that frequency follows the 0.75 power of the current. With the lighter load the ring is close to linear near 500 MHz, and the slave's fine range came out at +6.7 % and -6.0 % at the typical corner, with 0.026 % per step. The fine reference diode now has 710 units instead of 539, which makes one unit 1.76e-4 of the control current and gives +5.0 % and -4.6 %.

## Fine DAC lost two steps at the middle code

Each fine cell first had one minimum switch. The 256-unit cell then carried 5 µA through a switch sized for 20 nA, so its drain sat lower than the others, and with L = 1 µm cells the ring ran slower at code 256 than at code 254 (found by running `benches.rings.find_fine`, which tries codes on both sides of the middle). The switches are now weighted with their cells, and a DC sweep of all 512 codes gives a step between 0.92 and 1.10 of the mean at the typical corner. The parked master code moved from 117 to 120 with this change.

## Frequency crept after enable

With the DACs settled and the ring enabled at 2 ns, the period of ph0 was still 200 ppm short 8 ns after enable and took 16 to 21 ns to come within 100 ppm of its final value (found by printing every period of a 60 ns transient of the ring with both DACs, coarse 114, fine 256, at the three corners). As the ring starts, the rails of the held stages leave vdd, and the tails draw a few fC of gate charge from `ictl`. The control diode replaces that charge, and the fine DAC's reference copies the extra current into its large `ref_d` node, which holds it for about 15 ns. A decoupling capacitor on `ictl` made it worse (24 ns), because the same charge then flows through the diode more slowly. Smaller fine units with a larger copy ratio settled `ref_d` faster but gave a larger first error. A 1.3 µm by 1.3 µm MIM capacitor from `en` to `ictl` now returns about the same charge when `en` rises, and the period stays within 100 ppm from 2.3 ns after enable at the typical corner, 6.4 ns at the slow corner and 4.2 ns at the fast corner. The first period after enable is 3 to 4 % long instead of 1 %.

## Fine code changes disturbed the fine reference

A fine code step applied after the operating point moved the ring far more than the start does. A step from 0 to 320 at 0.2 ns left the period 2.6 % short 6 ns after enable, and a step from 255 to 256 left it 2.8 % short. The cells that switched on or off swung their drains between ground and the summing node, and their drain overlap and channel charge moved `ref_d` by up to 19 mV, which then settled with the reference's own 15 ns. Against an ideal frequency step, the phase error 30 ns after a step across the 255 to 256 carry was 2.7 UI, and 1.4 UI across 127 to 128 and 383 to 384 (found by running a ring with both DACs at the slave's coarse code three times, held at each code and stepped, and comparing the phase of ph0). A first steering version, with a summing node behind the output enable switch, recovered slowly through that switch and left the summing node floating at code 0.

Every cell now conducts at every code, and its drain is steered straight to `iout` or to a dump node held by one ring-diode unit, with a fixed 256-unit ballast so the dump voltage stays within about 30 mV of `iout` from code 128 to 384. The enable moved into the reference branch, so there is no summing node. Three further effects then showed. With minimum-length switches the cell drain sat 7.5 mV lower on the `iout` side than on the dump side, and a cell that changed side drew that charge through `iout` for a few ns (0.034 UI at the 255 to 256 carry), so the switches are now 0.5 µm long. The overlap charge of a rising output gate gave 0.0046 UI per unit, which half-width dummies on `iout`, driven by the inverted bit, return for bits 1 to 8. Driving the output gate from the pin and the dump gate from one inverter coupled unequal charge into the cell drain and gave excursions of 0.07 UI inside the window, so both gates now come from matched inverters.

The phase error 30 ns after a step is now at most 0.008 UI for steps of ±1 and ±3 codes and 0.006 UI across the 255 to 256 carry at every corner. Across 127 to 128 it is 0.012 UI at the typical corner, and across 127 to 128 and 383 to 384 it reaches 0.017 UI at the slow corner, where the dump voltage departs most from `iout`. Inside the window the error still swings by up to 0.037 UI at the 255 to 256 carry before it returns. The ring now comes within 100 ppm 6.3 ns after enable at all three corners instead of 2.3 ns at the typical corner, and the supply rises by about 10 µA.

## Coarse code steps kicked the running ring

Each coarse cell was first switched at its drain, through a series and parallel switch network into a summing node behind one output enable switch. A cell switched off held its drain near ground, and when it turned on it drew the charge of that drain from the control node. A one-code step from 143 to 144 at the typical corner, fine code 256, in the running ring, stepped 8 ns after enable (`benches/ring_step.sp` on the coarse DAC of commit 410d451, schematic), left the ring 0.47 UI ahead of an ideal frequency step at the first edge after the step, 1.44 UI at the second and 3.15 UI fifteen periods later, against runs held at each code.

Every coarse cell now conducts at every code, and its drain is steered to `iout` or to a dump node, as in the fine DAC. The steering pairs are weighted with their cells, one 0.42 by 0.5 µm device a unit, so every cell drain sits at the same voltage. Half-width dummies on `iout`, driven by the inverted bit, return the overlap charge of a rising output gate for bits 1 to 3 and the thermometer cells. Both gates of a pair come from stages of equal strength. The thermometer cells need a complement for the dump side, so the decode moved from the switch network to the row and column predecode of the fine DAC. The dump node is held by three ring-diode units with a 12-unit ballast from the reference, which keeps it 3.6 mV above `iout` at code 144 at the typical corner. During a carry it moves by about 11 mV and settles in about 4 ns (the step deck with `dump` and `ref_d` saved, on commit 6351ac7). The output enable moved into the first driver stage, so a disabled DAC steers every cell, the offset cell included, to the dump node, and the reference diode stays biased.

With 8 µm offset switches the control current rose by 0.44 of a step at code 140 and by 0.89 of a step at code 255 (`rings.dac_currents` at fine code 256, typical, commit 6351ac7 against commit 410d451), because the old enable switch, which carried the whole current, had held every cell drain lower. The slave's coarse code at the typical corner moved from 141 to 140 (blocks bench, commit 954eb04). The offset pair is now 1.6 µm wide, which lowers the offset cell's drain. The same sweep on commit 517cf84 then differs from the unsteered DAC by -0.44 of a step at code 0, +0.45 at code 255 and between -0.08 and +0.04 over codes 128 to 148 at the three corners.

After the first two or three periods the error keeps growing by about 0.0005 UI a period. This is not charge from the coarse cells. The fine DAC's reference copies the control current, and its `ref_d` node follows a coarse step only over hundreds of ns. In the typical step from 143 to 144 of the same probe, `ref_d` stood 292 µV from the value of the run held at 144 before the step and still 281 µV from it 20 ns later, and the ring ran about 135 ppm slow. With the time constant of about 0.5 µs that this decay gives, the lag adds an estimated 0.1 to 0.15 UI spread over about a microsecond, which the tracking loop follows. That estimate was not simulated. The step run counts it only over its six periods, and the model holds the last measured lead.

The step run (`rings.coarse_kick`, part of the blocks bench) runs eight transients of about 21 ns with the real 4.5 fF load: the ring held at each of the four codes and stepped up and down at two boundaries, with the step 5 ns after enable. The first boundary is the roll-over of the lower four bits nearest the slave's code, and the second starts at the slave's code. The error is read at each of the six rising edges of `ph0` after the step. It adds about 130 to 165 s of CPU at each corner, and the larger coarse DAC makes each ring run about 1.6 times slower (37 s against 22 s for 40 ns at the typical corner). At the fast corner the two DC sweeps of the control current over every coarse code took about 215 s each instead of about 10 s at the typical corner, because every code now switches the DAC's decode and drivers, and at -40 °C each point of the sweep fails its Newton iterations from the last point and falls back to dynamic gmin stepping (the sweep deck with `acct`, codes 0 to 40, fast). A larger `itl2` (200), `rshunt` of 1e12 Ω and a sweep without device bypass did not shorten it (282, 239 and, for codes 0 to 40, 63 against 40 s). That is most of the rise of the fast blocks run from 748 s to 1443 s. The next section gives the cause and the fix.

| figure, schematic | typical | slow | fast |
|---|---|---|---|
| worst phase error of a one-code step, UI | 0.026 | 0.030 | 0.027 |
| carry boundary, up and down, UI | -0.016 / +0.026 | -0.019 / +0.030 | -0.014 / +0.027 |
| slave's boundary, up and down, UI | -0.009 / +0.010 | -0.014 / +0.015 | -0.014 / +0.016 |
| boundaries stepped | 143 to 144, 141 to 142 | 143 to 144, 148 to 149 | 127 to 128, 128 to 129 |
| slave's coarse code | 141 | 148 | 128 |
| model's handover residual, ppm | 358 | 383 | 367 |
| blocks bench CPU, s | 889 | 805 | 1443 |

These come from `signoff sim signoff/lane.toml blocks --corner C -j 1` on commit 517cf84. The model's handovers now take the measured lead of the worse boundary in each direction on top of the ideal step, and none of the 8 handovers slipped at any corner.

## Coarse code sweep at the cold corner

The DC sweep of the control current over every coarse code (`benches/ring_dac_sweep.sp`) holds the ring and starts each code from the solution of the last one. At the fast corner (ff, 1.89 V, -40 °C) that Newton attempt fails at every code, and ngspice then tries a direct solution from a cold start, which fails too, before dynamic gmin stepping finds the point. It fails even when the code does not change. With every code repeated over three sweep points, all 123 points of codes 0 to 40 fell back to gmin stepping. At the typical and slow corners only one to five points of the 256 fall back. The held slave ring keeps gmin stepping from finishing at some codes at -40 °C (section DC sweep at the fast corner).

Below 0 °C the sweep now runs with `noopiter`, which skips the direct attempt and goes straight to gmin stepping. The currents at every code are the same to the last digit at the fast corner, and the sweep at fine code 256 takes 152 s of CPU instead of about 215 s. Above 0 °C the option is left out. At the typical corner it moved the currents by up to 1e-3 of a step at fine code 146, because there the direct attempt settles a few codes and gmin stepping lands them elsewhere within the tolerance.

With this change, the ring frequency deck's save list and ring runs that stop one period after the last edge they read, the blocks bench took 1328 s of CPU at the fast corner against 1443 s on commit 517cf84, and every other figure it prints was unchanged at the typical, slow and fast corners (`signoff sim signoff/lane.toml blocks --corner C -j 1` on commit 8ceb17b, machine loaded).

These were tried on codes 0 to 40 at the fast corner, where the present sweep takes 40.9 s:

| change to the sweep | CPU, s | note |
|---|---|---|
| `noopiter` | 26.7 | same currents |
| no warm-start bridge | 30.3 | 73.6 s for the whole sweep at the typical corner, against about 10 s |
| 1 GΩ from every logic node of the DAC to ground | 26.4 | every point still falls back, currents moved by 3e-5 of a step |
| `gminfactor` of 100 or 1000 | 58.3, 57.1 | |
| `itl1=20` | 47.1 | |
| bits moved linearly between codes, four points a code | | 62.6 s for the whole sweep at the typical corner and up to 3.9e-4 of a step off, stopped after about six minutes at the fast corner |

## Fine range at the top of the coarse range

With the coarse code at 255 at the slow corner, the fine range was +3.58 % and -3.42 %, under the project's own 3.6 % although above the specification's 3 %. The ring's frequency rises more slowly than its control current at high current, so the same fine share of the current moves the frequency less there. The fine reference diode was cut from 710 to 640 units, so one unit is 1.95e-4 of the control current in place of 1.76e-4, and the range grows by about 11 % at every code and corner. The parked master code moved from 120 to 146, which keeps the master 2.5 % below the slave with the larger step.

With the 480-unit fine reference the slow corner still read +3.48 % at coarse code 255. A DC sweep of the control current over every coarse code with the fine code at 0, 256 and 511 (`rings.dac_currents`, schematic, slow) showed that the fine DAC, not the ring, lost most of it. The current at fine code 511 stood 7.78 % above that at code 256 with the coarse code at 129, but only 6.03 % above it at code 255. At code 255 the reference's 1 µm enable switch dropped 0.58 V, so `ref_s` sat at 1.34 V with `ref_d` at 0.75 V, and `xref_p` had 0.37 V across it against a saturation voltage of 0.30 V. At code 129 it still dropped 0.16 V.

A 4 µm switch was tried. The same sweep then gives 8.44 % at code 129 and 8.08 % at code 255 at the slow corner, and it moves the typical and fast corners by about 1 %. The slow corner's step at the slave's code would have grown by 9 %, so the reference diode went from 480 to 522 units, which keeps the slow step and makes the typical and fast steps about 7 % smaller. The blocks bench (`signoff sim signoff/lane.toml blocks --corner C -j 1`, schematic, with device bypass off in the DNL deck) gave the figures below.

| figure, schematic | typical | slow | fast |
|---|---|---|---|
| fine range above and below the slave's setting, % | +5.95 / -5.41 | +4.95 / -4.59 | +6.77 / -6.06 |
| fine range with the coarse code at 255, % | +5.27 / -4.86 | +4.22 / -3.99 | +6.09 / -5.52 |
| fine step, % per code | 0.0235 | 0.0196 | 0.0267 |
| slave's coarse code | 141 | 148 | 128 |
| model's tracking dither, UI | 0.111 | 0.094 | 0.110 |
| model's handover residual, ppm | 415 | 383 | 426 |

Before the change the same rows read +6.42 / -5.81, +4.87 / -4.74 and +7.37 / -6.55 % at the slave's setting, +5.59 / -5.17, +3.48 / -3.60 and +6.60 / -5.95 % at code 255, and 0.0254, 0.0197 and 0.0291 % a step, with a dither of 0.123, 0.096 and 0.124 UI and a handover residual of 411, 380 and 434 ppm. The change was first not kept, because the handover residual at the typical corner, a row that missed then, rose from 411 to 415 ppm. Once the handover was counted over 32768 reference cycles with the narrower hysteresis (model design notes), the residual read 367, 330 and 355 ppm with the 480-unit reference, and the 4 µm switch with the 522-unit reference is now the design. Its figures are those of the README's blocks table.

The long control diode of the next section was tried for this row too. With a 260-unit reference it gave +3.70 and -3.42 % at code 255 at the slow corner, and with 236 units +4.10 and -3.76 % and a step of 0.0171 % (`signoff sim signoff/lane.toml blocks --corner slow -j 1`), but it was dropped for the reasons given there.

## Coarse range at ss, 1.71 V and -40 °C

At ss, 1.71 V and -40 °C the master reached only 460.2 MHz at coarse code 255 (commit 0169301), and the blocks bench stopped in its first ring-curve run (crossed conditions design notes, section Ring too slow at ss and -40 °C). The coarse DAC's reference is now 56 units in place of 64, its offset cell 186 units in place of 170, the fine DAC's reference 490 units in place of 522, and the master's parked fine code 153 in place of 146.

The top of the coarse range is set by the ratio of the offset and 255 codes to the reference, and the bottom by the ratio of the offset to the reference. A smaller reference alone lifts both by the same factor, while a larger offset lifts the bottom more than the top and makes the step at code 0 smaller in percent. The reduction to 52 units lifts the top at `slow_cold` well past 510 MHz, but at the slow corner (110 °C) the ring's frequency follows its control current less and less at high current, and with the top there at about 671 MHz the fine range at code 255 fell under the project's 3.6 %. A DC sweep of both DACs at the slow corner (`rings.dac_currents` at fine codes 0, 256 and 511, by the development script below) showed that the fine DAC's own range at code 255 moved only from +7.39 / -6.55 % to +7.18 / -6.40 % of the control current, so the loss is in the ring, whose slope in log frequency against log current fell from about 0.57 to 0.50 there. The top was therefore lifted only as far as `slow_cold` needs with about 3 % to spare (a factor of 1.19 in current at code 255), and the fine reference was cut by 6 % to give the fine range at code 255 its margin back. The parked code keeps the master 2.5 % below the slave with the larger fine step. The offset then sets the bottom, and 186 units keep the bottom at ff, 1.71 V and 110 °C under 450 MHz.

The splits were compared by ring runs with both DACs (`rings.ring_run`) on copies of the cells with the unit counts edited in the run folder, made by a development script under `build/` on commit 95d9183, which is not kept in the tree (schematic, master at fine code 146, slave at fine codes 0, 256 and 511).

| coarse reference, offset, fine reference, units | master at code 255, `slow_cold`, MHz | fine range at code 255, slow, % | master at code 0, `fast_hot_low`, MHz |
|---|---|---|---|
| 64, 170, 522 (before) | 460.2 (commit 0169301) | +4.22 / -3.99 | 373.6 (commit 07dd0f1) |
| 52, 170, 522 | 536.8 | +3.60 / -3.48 | not run |
| 56, 190, 522 | 526.9 | not run | not run |
| 56, 186, 490 (kept) | 524.2 | +3.94 / -3.79 | 442.1 |

The ring-curve runs of the blocks bench had been sized from a rough frequency of the control current, which runs 25 to 30 % high at `slow_cold`, so they now run for a ring 0.65 times as fast as that estimate. The four runs last 147 ns in place of 96 ns at the typical corner, and the run at the top current took 1.35 s of CPU against 1.12 s with the old length (the deck of the typical blocks run, timed alone). The three runs at code 255 for the fine range are sized from the master's measured frequency at code 255 instead of a fixed 600 MHz, which lies more than the 10 % that a run length allows above the ring at code 255 at `slow_cold`.

The blocks bench gave the figures below on commit 7b924f7 (schematic, the model on those block runs), with `signoff sim signoff/lane.toml blocks --corner C -j 1 --out build/dev/blocks_C` at the three corners and `SIGNOFF_CORNER=NAME SIGNOFF_DIR=build/crossed/NAME .venv/bin/python -m benches.blocks`, the recipe of `make build/crossed/NAME.log`, at the two crossed conditions. The machine was loaded with other runs. The figures before the change are those of the README's blocks table.

| figure, schematic | typical | slow | fast | `slow_cold` | `fast_hot_low` |
|---|---|---|---|---|---|
| master at coarse code 0 and 255, MHz | 362.7 / 692.9 | 369.4 / 649.8 | 367.9 / 735.6 | 266.9 / 524.8 | 442.9 / 795.4 |
| largest and smallest coarse step, % | 0.437 / 0.152 | 0.398 / 0.123 | 0.452 / 0.164 | 0.464 / 0.153 | 0.398 / 0.135 |
| slave's coarse code | 85 | 91 | 74 | 215 | 26 |
| fine range above and below the slave's setting, % | +6.37 / -5.76 | +5.30 / -4.89 | +7.26 / -6.46 | +4.51 / -4.44 | +6.64 / -5.97 |
| fine range with the coarse code at 255, % | +5.18 / -4.80 | +3.94 / -3.79 | +6.13 / -5.57 | +4.09 / -4.08 | +4.74 / -4.45 |
| fine step, % per code | 0.0252 | 0.0210 | 0.0287 | 0.0183 | 0.0263 |
| master parked below the slave, % | -2.39 | -2.02 | -2.69 | -1.80 | -2.48 |
| worst phase error of a one-code coarse step, UI | 0.033 | 0.033 | 0.027 | 0.024 | 0.034 |
| model's handover residual, ppm | 350 | 351 | 354 | 340 | 338 |
| model's phase 16 words after a start 0.15 UI off, UI | 0.036 | 0.016 | 0.068 | 0.048 | 0.046 |
| ring period jitter and walk over one word, ps rms | 1.90, 7.60 | 1.69, 6.52 | 1.73, 5.73 | 1.48, 4.51 | 1.95, 7.74 |
| model's tracking phase at every bit, UI peak to peak | 0.547 | 0.423 | 0.321 | 0.285 | 0.531 |
| model's eye width at 1e-12, UI | 0.321 | 0.408 | 0.569 | 0.561 | 0.342 |
| blocks bench CPU, s | 880 | 796 | 1055 | 846 | 806 |

Every row that the blocks bench met before is still met at the three corners, and the coarse, fine, step kick, wake and slip rows are met at both crossed conditions. The handover residual fell at every corner (from 358, 383 and 367 ppm). In the model it is the slave's step mismatch at the worst of 255 boundaries (277 ppm, a fixed draw with a sigma of 100 ppm a boundary), plus the 1 % gain error of the handover's fine move times the coarse step, the count's quantisation and the fine DAC's positions over the codes that the move spans. The coarse step it takes is the largest of the range, at code 0, which is now 1/186 of the current in place of 1/170, so the larger step at the slave's lower code (about 1.15 times the old one) does not reach it. The share of each term in the fall was not separated. The coarse step kick grew from 0.026 and 0.030 UI to 0.033 UI at typical and slow, and the model's phase 16 words after the start from 0.049 to 0.068 UI at fast, both inside their rows. Their causes were not looked into. The eye width at typical fell from 0.403 to 0.321 UI, close to the stretch goal of 0.3, with the tracking phase up from 0.462 to 0.547 UI, the walk from 7.01 to 7.60 ps and the fine step from 0.0235 to 0.0252 %. The walk is read from about 37 words and is good to about 12 %, and at slow it fell from 7.16 to 6.52 ps, so how much of the change at typical comes from the circuit was not separated.

The match and DNL benches now run at the slave's coarse codes of these runs (85, 91 and 74). At the typical corner the fine DAC's DNL over codes 128 to 384 reads -0.26 to -0.09 LSB over eight samples (`signoff sim signoff/lane.toml dnl --corner typical --samples 8 -j 2` on commit 25267d5), and the master against the slave reads 0.52, 2.11, 1.54, 2.03, 0.17, 1.12, 3.03 and 1.59 % (`signoff sim signoff/lane.toml match --corner typical --samples 8 -j 2` on commit b502cce), within 0.04 of the samples at code 141.

The transistor lane ran at the three corners (`signoff sim signoff/lane.toml lane --corner C -j 1 --out build/dev/lane_C`, schematic), at typical on commit 99a4feb, at slow on commit 6d5c661, whose circuits and benches are the same, and at fast on commit 90d687d, after its first run there stopped in the master deck (lane design notes, section Operating point error in the master deck at the fast corner). Every row met before is still met, and at slow the phase pulled in now meets the project's 0.08 UI. At fast it still misses (0.002 UI), because the preset again leaves the slave 100 ppm fast and a frozen code would drift from +0.129 to +0.088 UI by itself. The figures before the change are those of the README's lane table.

| figure | typical, before | typical | slow, before | slow | fast, before | fast |
|---|---|---|---|---|---|---|
| trained codes: master and slave coarse, fine preset | 140, 140, 258 | 84, 84, 262 | 144, 144, 280 | 88, 88, 277 | 132, 132, 244 | 77, 77, 249 |
| PRBS7 errors in the bits compared | 0 in 254 | 0 in 254 | 0 in 254 | 0 in 254 | 0 in 254 | 0 in 254 |
| eye height at the sampler input, mVppd | 545 | 545.5 | 719 | 718.9 | 417 | 416.9 |
| model's eye height error and worse margin error, % | 3.2, 6.90 | 3.13, 6.53 | 2.9, 10.03 | 2.94, 9.40 | 2.3, 7.22 | 2.27, 6.99 |
| slave counted at the first codes against the unscaled model, ppm | +5.4 | +6.2 | +9.2 | +1.7 | +50.9 | +13.2 |
| master in its real load, MHz | 487.72 | 487.23 | 487.67 | 487.81 | 487.95 | 487.39 |
| phase at start and end, UI | +0.148, -0.040 | +0.148, -0.034 | -0.150, -0.073 | -0.148, -0.054 | +0.130, -0.083 | +0.129, -0.085 |
| phase pulled in against a frozen fine code, UI | 0.108 | 0.114 | 0.077 | 0.094 | 0.008 | 0.002 |
| fine code travel from the preset, least, most and at the end | -1, +3, -1 | -1, +3, -1 | -3, +0, -1 | -3, +0, -1 | -1, +3, -1 | -1, +3, -1 |
| energy per bit, pJ | 7.53 | 7.57 | 6.42 | 6.46 | 8.76 | 8.81 |
| CPU of the lane bench, s | 1815 | 1657 | 1678 | 1492 | 2352 | 1905 |

## Carry down at sf with the larger offset

With the 186-unit offset the slave's codes moved from about 140 down to 74 to 91, so about 180 units of the coarse DAC are steered to its dump node there instead of about 126. The dump diode still had three ring-diode units, so it ran at about twice the control diode's density and `dump` sat below `iout`. At `sf_hot_low` a step down from 80 to 79, where the 16-unit thermometer cell leaves `iout` and 15 binary units join it, then led an ideal step by 0.051 UI after six periods (`make build/crossed/sf_hot_low.log` on commit 7b924f7, schematic), against the project's 0.05. The error grew over about four periods, as a node settling does, rather than at the first edge.

The dump diode now has six units. The same step, run alone with the coarse step run's deck on commit b502cce by a development script that is not kept, gave the figures below (largest error over the six periods, schematic).

| dump diode units | `sf_hot_low`, 79 to 80, up / down, UI |
|---|---|
| 3 (before) | -0.008 / +0.051 |
| 5 | -0.024 / +0.033 |
| 6 (kept) | -0.027 / +0.031 |
| 8 | -0.029 / +0.028 |

With six units the same script read -0.015 / +0.026 UI at typical (79 to 80), -0.021 / +0.031 UI at slow (95 to 96), -0.019 / +0.031 UI at fast (79 to 80) and -0.022 / +0.032 UI at `fast_hot_low` (31 to 32). Each run of a boundary took 75 to 99 s of CPU. A larger dump diode balances the two directions, but part of the error is common to both, and it was not traced. The diode does not change the current into `iout`, so no DC figure moves. The blocks bench at the six crossed conditions with this change is in the crossed conditions design notes.

## Idle let the tuning path discharge

In idle the bias enable cut `lane_bias` and both coarse DACs, and the ring's `en` only held its stages. After 20 µs of idle the coarse DAC's gate node had fallen from 0.81 to 0.46 V, and its current was 24 % of its final value 0.4 µs after wake, against a bias time of 0.4 µs in the relock budget. The fine DAC's reference node, which copies the control diode, discharged in the same way. Idle now stops the ring stages instead. Both DACs are enabled whenever the lane has supply, `lane_bias` keeps its mirrors on whatever its `en` does, and only the 40 µA termination divider still follows that `en`. The control diode, the coarse DAC and the fine DAC of each ring therefore keep conducting through idle, and every gate node of the tuning path holds its voltage. The ring's `en` opens each stage's bias branch and grounds its `vbn`, which turns the NMOS tail off.

## Switches in the tails changed the ring

The first way of stopping the stages put a PMOS switch between each PMOS tail and its rail and an NMOS switch between each NMOS tail and its rail. At coarse code 114 the typical ring then ran at 596 MHz instead of 490 MHz (match deck, 4.5 fF loads). With the switches left out of a ring with larger tails, it ran at 300 MHz at code 30, against about 490 MHz at code 52 with them, so the drain capacitance that a switch hides from the rail moves the frequency by tens of percent, and the coarse range no longer reached 490 MHz at code 0. No switch is now placed in either tail's current path, and the PMOS tails stay on `ictl` in idle.

## Leaving ph0 free stalled the ring

With the NMOS tails off, stage 0's PMOS tail still pulls `ph0` high against its hold, since stage 0 is the one stage that disagrees with its input. Removing the hold on `ph0` took that current away, but both outputs of stage 0 then sat high in idle. Two of eight mismatch samples of the match bench at the typical corner did not oscillate after enable, and the slave's `ph0` and `ph4` settled together at 1.33 V. The hold is back, and stage 0's PMOS tail draws about one tail current (about 90 µA at 500 MHz) into it through idle. With both rings held at the slave's coarse code and the bias enable low, `lane_bias`, the four DACs and the two rings draw 0.84 mA at the typical corner (operating point of the deck in `benches/wake.sp`, schematic). The disabled clock buffers on the same deck draw a further 0.18 mA from their own supply.

## Restart takes longer

With `vbn` grounded in idle, the NMOS tails restart from zero while the bias branch recharges `vbn`. At the typical corner, coarse code 114 and fine code 256, the first period after enable is 20 % long, the second 0.6 % short, and every period is within 100 ppm of the final one from 18.6 ns after enable (found by printing every period of a 60 ns transient of `benches/ring_freq.sp`). The held ring settled within 6.3 ns before. This stays inside the 50 ns restart time of the relock budget. The start is still repeatable: three enables after stops at unlike phases put the first four edges of `ph0` within 5.9 ps of each other (`benches.rings.start_repeat`, typical).

## CTLE bias switch upset the coarse references

A PMOS switch at the drain of the CTLE copy in `lane_bias` was tried, so that the CTLE bias would follow the bias enable. In idle that copy fell into triode, its gate charge changed, and the shared gate of the 256 µm² mirror, which settles with about 200 ns, was pulled away from its value. The wake run in `benches/wake.py` read the control current of both rings 1.13 % high 0.4 µs after wake. The CTLE copy is now left on in idle (20 µA into the CTLE's bias diodes), and the same run reads 0.00015 %.

## Mismatch of the tuning path

The master and slave rings were run one at a time with the kit's mismatch models on (`benches/match.py`). With the original sizes, each `lane_bias` output mirror (16 µm²) differed by 0.74 % (one sigma) from a matched device, the control diode and each tail (lvt, w = 4, l = 0.5, eight fingers) by 2.05 % at 75 µA, the half-size bias mirror by 2.9 % and the NMOS mirror of each stage by 2.4 % and 1.7 % (DC Monte Carlo of 40 diode and mirror pairs for each geometry, typical corner). The control diode dominates, because its error moves all eight tails together, while each tail moves only an eighth of the half-delays. The `lane_bias` outputs are now 256 µm² devices at the same current density, which brings them to 0.18 %.

Growing the diode and the tails was tried and dropped. A diode of w = 16 and l = 2 with tails of w = 5 and l = 1 cut the diode's own error to about 0.6 %, but the fine DAC copies the control current through one diode unit of w = 4 and l = 0.5, and against the longer diode that copy rose from an eighth of the diode current to a quarter, which would double the fine step. The longer tails also ran 29 % above the diode current at the same gate voltage, the NMOS side fell into triode, and a 1.5 pF `vbn` would have needed about 55 ns to recharge at restart. That ring read a master-to-slave sigma of 2.8 % over eight samples. Reaching 0.5 % needs the control diode, the fine DAC's reference unit and the tails to grow together, with `vbn` kept small.

Once every `m=` device carried its `mult=`, the same bench (`signoff sim signoff/lane.toml match --corner typical --samples 8 -j 3`, schematic, coarse code 141, fine code 256 on both rings) read 0.50, 0.56, 0.95, 0.93, 0.68, 4.42, 0.19 and 0.26 %, and sample 6 alone missed the project's 1.0 %.

### Group shares

`make match-sigma` runs `benches.match_sigma` at the typical corner without mismatch draws. It places a source in series with the gate of every instance of one device group in one ring, set to that instance's threshold sigma from the kit's mismatch model (`sw_mm_vth0` over the root of `l*w*mult`) in the direction that weakens the device, and runs the ring with both DACs at the slave's codes with the 4.5 fF phase loads. Every instance draws its threshold on its own in each of the two rings, so the share of a group between the master and the slave is the frequency shift of the whole group times the root of 2 over the number of instances. The table below is the run on commit 410d451 (schematic, coarse code 141, fine code 256, ring at 500.5 MHz). The sign is that of the shift in the master. It took 230 s of CPU for 13 ring runs.

| group, present path | sigma, mV | instances a ring | share, % |
|---|---|---|---|
| control diode | 2.72 | 1 | +2.325 |
| stage PMOS mirror (`xbias_p`) | 3.85 | 4 | -0.755 |
| PMOS tails | 2.72 | 4 | -0.622 |
| stage NMOS mirror (`xbias_n`) | 1.68 | 4 | +0.559 |
| fine reference unit | 7.70 | 1 | -0.424 |
| NMOS tails | 1.19 | 4 | -0.409 |
| inverter NMOS | 6.13 | 8 | -0.257 |
| inverter PMOS | 7.56 | 8 | -0.222 |
| lane bias output | 0.37 | 1 | -0.196 |
| keeper NMOS | 13.37 | 8 | +0.188 |
| keeper PMOS | 16.50 | 8 | +0.121 |
| coarse reference | 0.10 | 1 | +0.080 |
| root sum, stage devices (mirrors, inverters, keepers) | | | 1.024 |
| root sum, every group | | | 2.690 |

The root sum of 2.69 % is a linear estimate and leaves out the coarse DAC's cells and the fine DAC's cells, which follow their own references. It agrees with the eight bench samples, whose root mean square is 1.66 % with sample 6 at 4.4 %. The control diode is larger than every other group together, because its error moves every tail of its ring, and the stage bias branches come next for the same reason within each stage.

### What moves sample 6

The kit draws one threshold error for each device instance, in the order of the instances. A copy of the kit's FET models, with every mismatch term multiplied by an instance parameter, lets the deck of one sample keep its mismatch on one group of devices and switch it off on the rest while every draw stays in place. The deck of sample 6 with every group on gave -4.419 % (the bench's figure), and with every group off 0.000 %. The runs were made by a development script under `build/`, which is not kept in the tree.

| group with mismatch on, sample 6 | master against slave, % |
|---|---|
| control diode | -4.784 |
| stage bias mirror, NMOS (`xbias_n`) | +0.785 |
| fine DAC reference unit (`xref_p`) | -0.718 |
| stage inverters | +0.563 |
| stage keepers | +0.501 |
| PMOS tails | +0.224 |
| stage bias mirror, PMOS (`xbias_p`) | -0.119 |
| NMOS tails | +0.059 |
| lane bias | -0.035 |
| coarse DAC, reference, cells and switches | -0.049 |
| fine DAC cells, reference diode, ballast and the rest | -0.010 |
| enable, hold and dummy devices of the ring | +0.027 |

The control diode's threshold draws were +4.82 mV in the master and -5.04 mV in the slave. For 16 µm² of `pfet_01v8_lvt` one sigma is 2.72 mV, and the diode ran at a gm/Id of 7.5 V⁻¹, so the 9.9 mV between the rings moved every tail by about 7.4 % and the frequency by 4.8 %. That is a diode share of about 1.9 % (one sigma) between two rings, and sample 6 is an ordinary draw of it rather than a fault. In samples 2, 4 and 8 the diode alone gave -1.92, +1.94 and -1.72 %, and the rest of the path cancelled most of it (-0.56, +0.93 and -0.26 % with every group on).

### Attempts

The first four attempts below ran the match deck of samples 1 to 8 at the typical corner and coarse code 141 with the same development script, and the last three ran the bench (`signoff sim signoff/lane.toml match --corner typical --samples 8`, schematic). The ring's frequency is that of a script run without mismatch (502.8 MHz before the attempts), or the range of the slaves in a bench run.

| change | ring, MHz | samples 1 to 8, master against slave, % |
|---|---|---|
| diode, stage PMOS mirrors, PMOS tails, fine reference unit and dump diode all w = 8, l = 1 | 595.0 | +0.69, +1.84, +0.36, +1.24, +1.80, -3.19, -1.53, -0.48 |
| the same devices at w = 4, l = 1 | 540.0 | +1.15, +0.32, +0.61, +0.42, +0.44, -2.09, -0.50, +0.18 |
| the same devices at w = 4, l = 2 | 652.6 | +0.95, +1.67, -0.13, +0.51, +1.97, -0.59, -1.31, -0.19 |
| diode (8 fingers), fine reference unit and dump diode at w = 16, l = 2, tails and stage mirrors unchanged, 4 µm reference switch | 754.4 | +1.16, +0.45, +0.83, -0.52, -0.28, +0.28, -0.26, +0.84 |
| as above with 13 diode fingers and a 300-unit fine reference | 575.5 | none, the bench refused a slave more than 10 % from 500 MHz |
| as above with 15 diode fingers and a 260-unit fine reference | 530 to 540 | +1.15, +1.16, +0.93, -0.36, -0.16, +0.07, -0.78, +0.94 |
| as above with a 236-unit fine reference, at the blocks bench's slave code of 103 | 500 | +1.13, +1.31, +0.96, -0.29, -0.14, -0.06, -0.86, +0.94 |

Growing the tails did not work. At w = 8 and l = 1 the tails' drain capacitance on the rails made the ring 18 % faster at the same current, and at l = 2 it ran 30 % faster, so the tails no longer set the delay alone and the inverters' and keepers' own mismatch moved several samples further. The last four rows therefore keep the tails, the PMOS bias mirrors and `vbn` as they were, and make only the control diode (15 fingers of w = 16 and l = 2, 480 µm², 0.50 mV of threshold sigma in place of 2.72 mV), the fine DAC's reference unit (one finger of the diode, a fifteenth of the control current) and the dump diode long. Sample 6 then reads close to zero, but the cancellation that had hidden the rest of the path in samples 1 and 2 is gone.

The long diode was not kept. The short tails carry more current per finger than the long diode, and that ratio follows the corner, so the slave's coarse code moved from 141, 149 and 129 to 103, 171 and 36 at the typical, slow and fast corners, and the fast ring ran at 437.7 MHz at coarse code 0. The diode's higher gm/Id also cut the frequency's answer to a share of the control current, and the fine step fell to 0.0191, 0.0171 and 0.0196 % (blocks bench at each corner). The model's tracking dither then met its row at every corner (0.087, 0.092 and 0.085 UI), but the transistor lane at the typical corner (`signoff sim signoff/lane.toml lane --corner typical -j 1`) started 0.154 UI off, ended at -0.068 UI and pulled in only 0.029 UI against 0.162 UI before, which misses the project's 0.08 UI. No other row of the blocks bench went from met to missed at any of the three corners with those sizes.

### Why the row is still missed

The diode accounts for most of sample 6 but not for the rest of the samples. In samples 2, 4 and 8 the diode alone gave -1.92, +1.94 and -1.72 % against -0.56, +0.93 and -0.26 % for the whole path, so every other device together gave about +1.36, -1.01 and +1.46 %. To first order, a diode with no mismatch at all would still leave samples 2 and 8 above 1.0 %, and the long-diode bench run above shows the same with samples 1 and 2 at 1.13 and 1.31 %. What is left is in the ring stages themselves (in sample 6 the NMOS bias mirrors gave +0.79 %, the inverters +0.56 % and the keepers +0.50 %). Those devices set the ring's speed and the load on its rails, and growing the tails moved the ring by 7 to 30 % in the attempts above. The row cannot be met by the tuning path alone, and a next attempt has to size the stage bias mirrors, inverters and keepers for matching together with the coarse range.

### Unit-matched path, tried and not kept

A path of unit-matched devices was built on branch commits e53af4a to 44f7f16 and is not in this tree. It had one control diode of 64 units of `pfet_01v8_lvt` (w = 2.1, l = 4.2) on `ictl`, PMOS tails of 32 of those units, one 64-unit copy into a shared NMOS bias diode of 16 units of `nfet_01v8` (w = 1.7, l = 3.4) on `vbn`, NMOS tails of 8 of those units, no bias branch in the stages, a fine reference of four diode units and a 60-unit coarse reference. Every unit ran near a gm/Id of 5.6 at the slave's current. The group table (`make match-sigma` at coarse code 130, commit 27504ba) fell from 2.69 % to 0.71 %, with the control diode at 0.36 % and the NMOS bias copy at 0.28 %.

The match bench did not follow the table. `signoff sim signoff/lane.toml match --corner typical --samples 8 -j 2` (schematic, commit 7ef02ba, coarse code 155) read +0.77, +0.44, +1.75, +1.08, -2.83, -1.20, -0.83 and +1.16 %, a root mean square of 1.44 % against 1.66 % before, with five samples beyond 1.0 %. A group table moves every device of a group the same way and cannot see the mismatch between the two halves of a stage, which is the likely remainder. That was not run.

The larger control node (about 13 pF of gate) settled over about 20 ns after enable, so the ring runs had to skip eight periods in place of two and every ring run cost about 50 % more CPU. The frequency followed about the 1.1 power of the control current instead of 0.85, which made the coarse step 1.5 times and the fine step 1.2 times larger. The model's handover residual went to 423 ppm at typical and 437 ppm at slow (limit 400), and the fine range at coarse code 255 fell to +3.44 / -3.41 % at slow (project 3.6 %). At ss, 1.71 V and -40 °C the master reached 513.4 MHz at code 255, which would close `crossed-slow-cold` with 0.7 % to spare (`make build/crossed/slow_cold.log`, commit af26f58). Because two rows that are met today would have been missed and the match row was still missed, the path was not kept. The next attempt has to size the stage halves for matching and keep the control node small enough for the restart window.

## Noise of the running ring

The blocks bench measures the slave ring's own noise at the slave's coarse code and fine code 256 (`benches/ring_noise.py`). A `.noise` run of the ring held by its enable, with both DACs and `lane_bias` conducting, finds the current noise that every device on the control node puts into it (control diode, both DACs with their references and the bias mirror), as the input-referred noise of a unit current injected at `ictl`. A replica stage in the same deck (`ring_stage_replica`, which the bench writes from the schematic's `ring_stage`, so the replica stays schematic once the pair is extracted) has its control gate driven from `ictl` through a noiseless controlled source, its inputs held apart and both outputs held at mid-rail, and gives the noise current of its pull-up path (PMOS tail and inverter) and of its pull-down path (PMOS bias mirror, bias switch, NMOS mirror, NMOS tail and inverter), keepers included. The noise deck keeps the sparse solver, because KLU gives wrong noise in ngspice 45.

Each of the three spectra is fitted from 2 MHz to 2 GHz by a white level and three first-order low-pass terms at 5, 50 and 500 MHz, and the fit must follow the spectrum within 35 %. Every term becomes a gaussian `trrandom` source held for 100 ps, filtered by its own RC where it has a pole, and turned into a current by a controlled source. One set drives `ictl`, and each of the four stages gets its own draws on its PMOS rail (pull-up) and on its NMOS rail (pull-down), reached by their flattened schematic names (`xpair.xslave.xstageK.rail_p`). `setseed 11` fixes every draw. The sources carry five times the noise amplitude and the figures are divided by five. The same transient without sources reads 0.04 ps of period jitter at typical.

The transient runs the ring with an ideal sink at the control current of the held ring, the blocks bench's 4.5 fF phase loads and the lane's 20 ps largest step. The sources start 2 ns after time zero, the first 60 ns after that are skipped while the slowest filter reaches its spread, and 300 periods follow. The rising crossings of `ph0` over `ph4` give the period jitter as the rms of the periods, and the walk over one word as the rms change of the time error over every run of 8 consecutive periods, after a straight line through the edges is taken out (`measure_ring.jitter`).

| figure | typical | slow | fast |
|---|---|---|---|
| control node noise at 1 MHz and 10 MHz, nV/√Hz | 16.1, 8.3 | 16.1, 9.9 | 16.2, 6.9 |
| worst fit of a spectrum, % | 12.1 | 15.3 | 11.2 |
| period jitter, ps rms | 1.75 | 1.57 | 1.72 |
| walk over one word (16 ns), ps rms | 5.45 | 5.27 | 5.89 |
| periods measured | 301 | 301 | 301 |
| CPU of the noise and transient runs, s | 73 | 77 | 82 |

The figures come from `signoff sim signoff/lane.toml blocks --corner CORNER -j 1` on commit 246675b (schematic), with the machine loaded. The earlier runs on commits b0b596b (typical and slow) and 61541e8 (fast), whose transient still carried an unconnected bias block, gave the same figures at typical and slow and 1.71811 and 5.88985 ps at fast, in 92, 94 and 114 s of CPU. The walk is 1.10, 1.18 and 1.21 times the period jitter times the root of 8, so most of it is white frequency noise and the rest the flicker of the control node and the bias mirrors.

The bench's transient at typical was rerun three times by a development script, which is not kept in the tree, each time with one group of sources alone. The period jitter adds as powers within 1 %, while the walk, read from about 37 words, is only good to about 12 %.

| sources kept, typical | period jitter, ps rms | walk over one word, ps rms |
|---|---|---|
| all (the bench) | 1.75 | 5.45 |
| control node alone | 1.23 | 3.89 |
| pull-up paths of the four stages alone | 0.49 | 1.70 |
| pull-down paths of the four stages alone | 1.15 | 4.68 |

The control node and the stages' pull-down paths each give about half of the jitter's power. In the pull-down path the stage's own bias branch (`xbias_p` into `xbias_n`) is mirrored into the NMOS tail with a gain of two, so the noise of those two devices reaches the tail doubled, while the PMOS tail has no bias branch of its own.

The sink leaves the DACs' drain capacitance off the control node in the transient, so that node filters the injected noise above about 100 MHz less than in the lane, which errs towards more jitter. The replica's mid-rail point stands for the whole of a transition, the noise of the two paths of one stage is taken as independent, and frequencies below a few MHz are not fully represented in 600 ns of ring. The architecture's budget for the walk is the loop's weak-word correction, 1.9 ps at typical (project row `ring_walk_word`), and the ring misses it by a factor of 2.8 to 3.1.

With the steered coarse DAC on the control node (sign-off run of `.ci/run` on commit 7864a18) the period jitter reads 1.82, 1.71 and 1.67 ps and the walk 7.01, 7.16 and 5.89 ps at typical, slow and fast. The walk grows by about 30 % at typical and slow and is unchanged at fast. The steered cells' switch pairs on `iout` are the likely source, but their share was not run. At the crossed conditions the walk reaches 8.24 ps at ff, 1.71 V and 110 °C (crossed conditions design notes).

### Attempts at a quieter ring

Three changes of the slave ring and its tuning path were tried against the row's 1.9 ps, each on a copy of the tree of commit 95d9183 under `build/dev/`, which is not kept. A development script, also not kept, ran two parts of the blocks bench on each copy at the typical corner (schematic, with the header the benches write for a stand-alone run): `ring_noise.measure` at the given coarse code and fine code 256, and `rings.ring_run` at the same codes with 16 periods read after 4, for the frequency and for the supply current of the deck (`lane_bias`, both DACs and the ring with its phase loads). On the unchanged copy it gave the noise figures of `signoff sim signoff/lane.toml blocks --corner typical -j 1` on commit 95d9183 to the last digit. The noise run was repeated with 900 periods in place of the bench's 300, because a walk read from the bench's 37 words is good to only about 12 %, and from about 110 words to about 7 %. The model's tracking phase comes from `lane_model.measure`, rerun by the same script on the waves of that blocks run with the period jitter, the walk and, for the filtered rings, the loop's latency replaced and every other input read back. With the bench's own jitter and walk it reads 0.464 UI where the bench printed 0.467 UI, because the figures read back are rounded to six digits and the walk's draws then land differently.

| change, typical | coarse code | ring, MHz | supply, mA | period jitter, ps rms | walk over one word, 300 periods, ps rms | walk over one word, 900 periods, ps rms | model tracking phase, UI peak to peak |
|---|---|---|---|---|---|---|---|
| none | 141 | 500.4 | 0.717 | 1.83 | 7.01 | 6.76 | 0.458 |
| 1. ring and tuning path ×4, phase load unchanged | 141 | 874.9 | 2.69 | 0.55 | 3.23 | | |
| 1. ring and tuning path ×4, phase wires and load ×4 | 141 | 494.2 | 2.58 | 0.78 | 2.38 | 2.60 | 0.157 |
| 1. the same ×8 | 141 | 453.6 | 4.63 | 0.60 | 1.79 | | |
| 1. the same ×8 | 175 | 493.3 | 4.94 | 0.57 | 1.75 | 1.96, 2.11, 2.09 | 0.131 |
| 1. the same ×10 | 200 | 496.3 | 6.08 | 0.49 | | 1.70, 1.81 | 0.118 |
| 2. 500 Ω and 40 pF between the control diode and the stages | 141 | 501.0 | 0.718 | 1.23 | 4.43 | 4.23 | 0.283, and 0.388 with its lag |
| 3. one shared NMOS bias node, 20 pF | 141 | 464.3 | 0.700 | 1.51 | 7.42 | 6.15 | 0.388 |
| 3. the same, 80 pF | 141 | 464.3 | 0.700 | 1.35 | 6.23 | 5.00 | 0.316, and 0.362 with its lag |
| 3. the same, its node's sources left out | 141 | | | 1.35 | 6.13 | 5.59 | |
| 1 and 3. ×4 with one shared NMOS bias node, 80 pF | 141 | 458.2 | 2.51 | 0.68 | | 2.76 | |
| 1 and 3. ×8 with the same | 175 | 457.3 | 4.80 | 0.53 | | 2.21 | |

The period jitter and the model's figures come from the 900-period run with the bench's seed where there is one. At ×8 and ×10 that run was repeated with the seeds 12 and 13 (×8) or 12 (×10) in place of the bench's 11, and the column gives the walk of each seed in that order. The model keeps the fine gain, ring frequency and phase spacing of the unchanged ring, and none of its runs slipped. A 900-period noise run took 110 to 200 s of CPU.

**Scaled ring.** Every FET of `ring` and `ring_stage` got N times its `m` and `mult`: the control diode 8N units, the PMOS tails 8N, the NMOS tails 4N, `xbias_p` 4N, `xbias_n` 2N, and every inverter, keeper, hold, dummy, bias switch, bias-off and enable device N units of its present size. The start-charge capacitor `xkick` was N times the area. In the fine DAC, `xref_p` and `xdump` were N units and `xref_enable` 4N µm wide, and in the coarse DAC `xdump` was 3N units. `lane_bias` drove each coarse reference with `xmp2` and `xmp3` at `m=2N`, so each DAC's cells, reference diodes and steering pairs kept their sizes and carried N times the current. Where the table says so, the phase wires `cwph0` to `cwph7` and the bench's phase load (`LOAD_FF`) were N times larger as well, which stands for clock buffers with N times the input. With the present load the ×4 ring ran at 874.9 MHz at code 141, and code 0 would sit far above 500 MHz.

At ×4 the walk fell by 2.6 and the period jitter by 2.3 on the 900-period runs, against 2 for the root of N, while the control node's noise at 10 MHz fell from 8.2 to 3.2 nV/√Hz. At ×8 the same coarse code ran 9 % slow, since the coarse reference's 64 long units at 8 times the current leave `xmp2` little headroom, and code 175 brought the ring to 493.3 MHz. There the walk read 1.75 ps on 300 periods, and 1.96, 2.11 and 2.09 ps on 900 periods with three seeds, just above the row. At ×10, code 200 brought the ring to 496.3 MHz, and the walk read 1.70 and 1.81 ps with two seeds, inside the row's 1.9 ps. For that point the copy's range check on the held ring's control current was raised from 1 to 10 mA, and the worst fit of a spectrum came to 34.4 % against the bench's 35 %. The ×10 ring draws 6.08 mA, 5.36 mA more than today's, and with the master scaled to match, both rings add 9.6 pJ a bit to the lane's 7.53 pJ (README lane table), before the clock buffers grown for the larger phase load, which were not run. At ×16, with the wires and load 16 times larger, code 255 gave only 464.1 MHz, and the noise run stopped on its own fit check (36 % against 35 %, with the range check raised as at ×10), so that point has no figure.

**Filtered control node.** `rfilter` (500 Ω, noiseless in the noise run) was placed from `ictl` to a new node `ictl_f`, with `xcfilter`, a `cap_mim_m3_1` of 141 by 141 µm (about 40 pF), from `ictl_f` to `vdd`, and the four stages' control ports moved to `ictl_f`. The control diode, the fine DAC's reference and the noise run's control node stayed on `ictl`, and the resistor's thermal noise was injected in the transient as one more white source across it. The walk fell to 4.23 ps.

The lag that the filter adds to a fine step was found with the step deck, its fine bits stepped from 256 to 288 (+7140 ppm) 15 ns after time zero at coarse code 141 and compared with runs held at each code, over 36 periods. Read as the delay of an ideal step that would leave the same phase error, the unchanged ring lags by 3.5 ns at 6 ns after the step and by 7.9 ns at 70 ns, as the fine reference follows slowly. The filtered ring lags by 6.2 ns at 6 ns and by 47.5 ns at 70 ns, still rising, and the difference fits a first-order lag of about 50 ns, or 3.1 words. The model with 3.1 words added to its latency reads 0.388 UI against 0.283 UI without them, and ends the lane's pull-in case 0.088 UI off lock against 0.017 UI, close to that row's 0.1 UI. Each step run took 186 to 236 s of CPU for its three transients. A smaller resistor needs a larger capacitor for the same corner, and a larger one adds its own white noise to the tails, which the 600 ns of ring in the transient does not resolve below a few MHz.

**Shared NMOS bias.** The bias branch of each `ring_stage` (`xbias_p`, `xbias_switch`, `xbias_n`, `xbias_off`) was removed and `vbn` became a port. In `ring`, `xshared_p` (`pfet_01v8_lvt`, w = 4, l = 0.5, 16 units) on `ictl` fed `xshared_switch` (`pfet_01v8`, w = 8, l = 0.15) into the diode `xshared_n` (`nfet_01v8`, w = 4, l = 0.5, 8 units) on `vbn`, decoupled to `vss` by `xcshared`, a `cap_mim_m3_1` of 100 by 100 µm (about 20 pF) or 200 by 200 µm (about 80 pF). The branch carries twice the control current, as the four stage branches did together. The noise deck got a replica of the branch on the noiseless control copy, and its noise, as a current into its own node, was fitted and injected as one set of sources on `vbn` common to the four stages. With `en` on the switch and the off device, the held ring grounded `vbn`, and after enable the branch took longer than the frequency run to charge the capacitor, so the ring did not start. The branch was therefore left on while held, which leaves idle with no way to stop the NMOS tails. The ring ran 7 % slower at the same code, which was not traced.

With 80 pF the walk fell to 5.00 ps, and with the shared node's sources left out it read 5.59 ps, so the two agree within the walk's accuracy and the node's own noise no longer counts. Removing the four stage branches therefore takes about a third to a half of the walk's power. What remains of the pull-down path's noise is in each stage's own NMOS tail and inverters, 13.2 pA/√Hz at 10 MHz against 17.7 pA/√Hz with the branch (the replica's spectra). The 80 pF node delays the NMOS tails' share of a fine step, and the same step run gave 15.9 ns more lag than the unchanged ring 76 ns after the step, still rising. With one word added to the latency the model reads 0.362 UI.

Only the scaled ring reaches the row, at 10 times today's current. Its model tracking phase still reads 0.118 UI against 0.1 UI, in line with the model notes' table, where a walk of 1.3 ps gives 0.109 UI. A ring that meets the dither row on its current alone would need a walk near 1 ps. The walk fell as about N to the power -0.59 between ×1 and ×10, which puts 1 ps near ×25. That is about 26 pJ a bit more for both rings, which with the lane's 7.53 pJ and the larger clock buffers reaches the specification's 36 pJ. That estimate was not run, and above ×10 the coarse references would also need more area. The scaled rings with the shared node (its branch and switch scaled with the ring, 80 pF) read 2.76 and 2.21 ps at ×4 and ×8, no better than without it, likely because the same capacitor filters a node N times stiffer. None of these changes is in the product circuits.

### Sources from time zero stopped the run

With the sources running from time zero, the first transient stopped at the enable with a time step too small on the fine DAC's sense source. While the ring is held its rails carry no current, so a current injected there has no path to take. The sources now start 2 ns after time zero, once the ring runs.

### Transient too costly for the bench

The first transient, with both DACs and sources held for 20 ps over 700 ns, was stopped after 11 minutes of CPU before it ended. The same ring without sources took 383 s for 705 ns with the DACs and 19 s for 200 ns with an ideal sink, so the DACs' devices took four fifths of the run. With the sink, sources held for 20 ps took 94 s for 200 ns and sources held for 100 ps took 31 s, because every new value is a breakpoint that restarts the integration with a short step. A 100 ps hold keeps the injected noise flat to about 1.5 GHz. The bench's ring noise run now takes 73 to 82 s of CPU on a loaded machine, inside the 2 minutes that it was given.

## CPU of the blocks bench

Every ngspice run of a bench now appends its own CPU, user and system time of the ngspice process, to its log as a last line `run_cpu_s N` and prints the same on stderr with the deck's path, so the share of each deck can be read from any run folder. The table gives the decks of the blocks bench grouped by the part of the bench that runs them (`signoff sim signoff/lane.toml blocks --corner C -j 1` on commit 255bbd0, schematic, with 8 to 9 simulations sharing the 8 cores).

| decks | runs | typical, s | fast, s |
|---|---|---|---|
| sampler, trim bisection and clock to output | 1 (113 transients) | 65.1 | 72.6 |
| aperture, coarse and fine pass | 2 (177 transients) | 62.4 | 66.5 |
| coarse current sweeps, fine codes 146 and 256 | 2 | 31.0 | 156.5 |
| ring curve with an ideal sink | 4 | 7.6 | 7.2 |
| ring with both DACs, coarse ends and step confirmation | 4 | 110.7 | 98.0 |
| ring with both DACs, slave at mid, top and bottom fine code, master parked | 4 | 94.9 | 97.1 |
| coarse step run | 8 (7 at fast) | 161.7 | 113.9 |
| ring noise and jitter | 2 | 65.2 | 69.0 |
| wake | 1 | 60.1 | 87.4 |
| clock buffer, divider and demux | 3 | 30.2 | 42.7 |
| ring with both DACs at the top coarse code | 3 | 52.7 | 66.0 |
| model: pulse and noise of the front end | 2 | 5.8 | 6.8 |
| model: slave with its clock buffers | 1 | 33.6 | 52.8 |
| model: fine DAC sweep | 1 | 56.1 | 106.1 |
| every ngspice run | 37 (36 at fast) | 837.8 | 1043.2 |
| bench (`cpu_s`) | | 877.5 | 1086.3 |

The 21 transients of rings with both DACs (20 at fast, where the step run's boundaries share a code) took 514 and 515 s, 59 % of the bench at typical and 47 % at fast, at 15 to 25 ms of CPU a time point for one ring. Their time points are set by the 20 ps largest step that every ring deck shares with the lane, and device evaluation of the DACs takes most of each point, so only the length of each run can be cut without moving a frequency. At the fast corner the two coarse sweeps and the fine DAC sweep take 263 s against 87 s at typical, because their points fall back to gmin stepping at -40 °C. The sampler and aperture decks are many short transients of a small circuit at a 5 ps largest step.

### Cuts that move no figure

Each change below was checked by running the bench before and after it at the typical, slow and fast corners and comparing every printed figure. The tolerance was zero: apart from the CPU figures, every figure printed the same digits before and after.

| change | what it removes | typical, s | slow, s | fast, s |
|---|---|---|---|---|
| each trim decision of the sampler deck is read at 1.45 ns, just before the clock falls, instead of at 2.45 ns, since the SR latch holds it from there on | 38 % of the sampler's time points | 65.1 to 41.4 | 42.6 to 40.7 | 72.6 to 38.0 |
| each aperture decision is read 0.85 ns after the clock crossing, as the clock starts to fall, instead of 1.2 ns | 18 % of the aperture's time points | 62.4 to 47.6 | 64.1 to 51.1 | 66.5 to 61.6 |
| ring runs with both DACs are sized from the interpolated curve with 2 % of room, and 10 % more for fine code 0, instead of a fixed guess with 10 % of room | 8 % of the time points of 11 ring runs, from 15 % for the parked master to 4 % more for the top code at fine code 0 at slow | 258.2 to 278.6 | 274.5 to 241.8 | 261.2 to 277.6 |
| the model's slave with its clock buffers is sized from the bench's slave frequency with 5 % of room | 5 % of its time points | 33.6 to 45.4 | 39.8 to 38.5 | 52.8 to 40.9 |
| the wake run stops 16 ns after the restart instead of 20 ns, and the wake and sampler decks save only the vectors they read | 15 % of the wake's time points | 60.1 to 59.2 | 54.9 to 50.6 | 87.4 to 89.0 |
| every deck that no change touched | none | 358.3 to 386.7 | 305.9 to 324.3 | 502.9 to 584.4 |
| the bench (`cpu_s`) | | 877.5 to 907.2 | 822.1 to 779.8 | 1086.3 to 1123.0 |

The figures before are from `signoff sim signoff/lane.toml blocks --corner C -j 1` on commit 255bbd0 and those after from the same command on commit b577fc8, on the same machine with 8 to 9 simulations sharing its cores. The interpolated curve met the transients within 0.1 % at every corner in the sign-off run of `.ci/run` on commit 7864a18. The load changed between the runs, so the decks that no change touched took 8 %, 6 % and 16 % more at typical, slow and fast, and one unchanged ring deck read 12.8 and 23.9 s in two runs at typical. The time points removed are therefore the firm figure, and the CPU a time point of a ring deck varies by about 30 % with the load. Against the rise of the unchanged decks, the changed decks (479.4, 475.9 and 540.3 s before) were cut by about 9 %, 16 % and 19 %. The sampler and aperture cuts were first checked on the decks alone, one after the other at typical: 65.1 to 39.9 s and 62.4 to 52.3 s, with every threshold and every decision the same.

A run stopped earlier keeps every time point before its stop, so the edges read from it are the same to the last digit. The stop of a ring run is one period after the last edge read for a ring as slow as the guess times the room (`rings._stop`), and the last edge read landed at most 0.47 periods after the skipped and counted periods from enable in every ring run of the blocks bench at the three corners of that sign-off run, because the first period is a few percent long. A run too short for its edges fails with a count of edges and is never read short.

### What stays

The coarse step run cannot lose a run. Each held run is the ideal reference after one step and the start of the step in the other direction, so it is read over the whole window of six periods, and the stepped run is the same deck up to the step. The ring noise run prints the count of periods it reads, which its length sets. Below 0 °C the coarse sweeps already skip the direct Newton attempt (section Coarse code sweep at the cold corner). The sparse solver in place of KLU did not help there: the sweep of codes 0 to 40 at fast took 24.1 s against 15.0 s with the same currents to 1.4e-10, and 33.9 s without `noopiter`, run one after the other on the deck of the fast run above. The fine DAC sweep keeps its iteration limits of 500 because a point at ff, 1.89 V failed with the defaults (DNL bench).

The ring transients alone take twice the architecture's 240 s for the whole bench, so the budget is out of reach while every ring figure comes from a transient of the ring with both DACs at the lane's largest step.

### Match bench

The match bench runs the master from its enable and then the slave, in one transient of both rings with their DACs, and reads four periods of each after two edges. Each ring ran for 8 periods of a ring at 0.85 of 500 MHz, and now runs for 7 periods of a ring at 0.9 of 500 MHz, which holds the edges read down to 418 MHz, below the bench's 10 % limit on the slave. The deck saves only the four phases it reads. The transient went from 1989 to 1663 time points, and the two samples at the typical corner printed the same master and slave frequencies to the last digit, 0.4814 and -2.1459 %, taking 72.4 and 61.4 s before and 71.9 and 64.3 s after (`signoff sim signoff/lane.toml match --corner typical -j 1 --samples 2` on commits 255bbd0 and b577fc8, machine shared as above). The shorter run did not show in the CPU of two samples on the loaded machine.

The held ring's devices cost as much a time point as the running ring's. A deck with one ring alone was not tried, because each sample must keep the mismatch draws of every device, and whether the draws survive the removal of the other ring's devices was not checked. Both rings running at once would halve the transient but let them pull each other through the shared bias block.

### Runs side by side

The blocks bench's CPU is mostly independent runs, so since commit 704b80f the bench starts them side by side, at most four ngspice processes at a time (`spice.SLOTS`, a count), each on one thread and in its own run folder or under its own deck name. The stages wait for the figures they need: first the front end with the aperture, the sampler, the rings and the clock path; inside the rings, the two coarse sweeps, then the curve's points, then every ring transient that the curve picks; then the coarse step run (its held codes and steps), the ring noise, the wake and the top code's runs; then the model's pulse, noise, buffered slave and fine sweep. Each run is reaped with `wait4`, so the CPU on its log's last line is its own while others end beside it, and the ring noise and model CPU figures count only their own runs (`spice.Ledger`). `tests/test_spice_parallel.py` holds the order of results, the error of a failing run among others, each run's own CPU (two equal runs side by side must not read twice their share) and the ledgers.

At typical on the extracted pair (`signoff sim signoff/lane.toml blocks --corner typical` on commits 704b80f and d4a6a32, side by side on a machine with one other sign-off run) all 139 printed figures were the same digits in both runs except the CPU figures. The bench took 660 s of wall time against 1192 s, and 1270.8 s of CPU against 1175.3 s: four runs at once read about 8 % more CPU each, as runs beside other runs do on this machine. The ring noise run (372 s) is then the longest single run and sets the second stage.

## Ring pair cell

Both rings are one cell, `ring_pair` in `circuits/ring_pair.spice`, which also defines `ring_stage` and `ring`. The master is `xmaster` on `vdd_m` and the slave `xslave` on `vdd_s`, and both share `vss`. A drawn cell carries no wire estimates, so every deck that instantiates the pair places them beside it, with the values that `ring` carried before: 20 fF on each control node (dacs to ring) and 10 fF on each phase (ring to two clock buffers). In the lane top both supplies are on `vdd`.

Decks instantiate `ring_pair` and nothing inside it, and reach inner nets by their schematic path (`xpair.xslave.xstage0.rail_p`), because an extracted pair is one flat subcircuit. The ring noise run writes its replica stage from the schematic's `ring_stage` under its own name (`ring_stage_replica`), so the replica stays schematic. The DNL bench copies the control diode's line from the schematic, as before. `tests/test_netlists.py` fails on a deck that instantiates `ring` or `ring_stage` or names an old path.

| deck | master half | slave half |
|---|---|---|
| `ring_freq`, `ring_curve`, `ring_step`, `ring_jitter`, `ring_dac_sweep`, `fine_currents`, `ring_noise` | held unpowered | under test |
| `match`, `wake` | runs | runs |
| lane deck (`lane_slave`, derived by `benches/lane.py`) | held unpowered | runs |
| master deck (`lane_master`) | runs | held unpowered |

A half held unpowered has its supply, enable and control node on ground and draws nothing.

### A held half on its supply drew 160 µA

The unused half was first held with its enable low and its control node on its own supply, which turns both tails and the bias branches off. An operating point of the pair at typical with the master so held drew 161.8 µA from the master's supply, and the slave's frequency run at coarse code 85 and fine code 256 read a ring supply of 0.9043 mA against 0.7425 mA before. With `en` low every hold device is on, and stage 0 disagrees with its input (section Leaving ph0 free stalled the ring). `xhold4` then drives `ph4` high and `xhold0` drives `ph0` low, and the current flows from `ph4` to `ph0` through stage 0 on two paths that pass neither tail: `xinv_na`, `rail_n` and `xkeep_nb` (101.5 µA), and `xkeep_pa`, `rail_p` and `xinv_pb` (60.3 µA). The unused half is now held with its supply on ground as well, which draws 0 A, and the same frequency run reads 500.2607 MHz and 0.7425 mA as before the pair. The same path stays open in a held ring whose supply is on, which is the state of both rings in idle.

### Figures against the separate rings

The blocks, DNL and match benches were run at typical on the pair (commit 5412470) and on the commit before it (6f5c4ff), one after the other on a shared machine, and every printed figure compared. Of the 137 figures of the blocks bench (`signoff sim signoff/lane.toml blocks --corner typical -j 1`), 22 moved apart from the three CPU figures. Every figure of the front end, the sampler, the ring runs with both DACs, the DAC sweeps, the ring curve, the fine ranges and the clock path came out with the same digits. The figures that moved come from the coarse step run, the ring noise run, the wake run and the model that takes the first two, and they move at the level of the simulator's numerics, as the runs below show.

| figure | before the pair | pair |
|---|---|---|
| `coarse_kick_ui` | 0.0305025 | 0.0305019 |
| `ring_period_jitter_ps` | 1.89546 | 1.89559 |
| `ring_walk_word_ps` | 7.60246 | 7.6024 |
| `wake_ictl_error_pct` | 0.00653 | 0.00841 |
| `wake_master_mhz`, `wake_slave_mhz` | 488.545, 500.608 | 488.492, 500.604 |
| `model_track_dither_ui_pp` | 0.508948 | 0.503849 |
| `model_eye_width_ui` | 0.359578 | 0.336708 |
| `model_handover_residual_ppm` | 349.818 | 349.818 |

The held half adds 400 equations to a deck of the ring alone. The noise transient of the separate ring with one more `ring` instance held unpowered in the same deck read 1.89538 and 7.60208 ps, a third pair of values as far from the other two. The wake deck of the separate rings with the two ring instances moved ahead of the DACs, with no other change, read 0.00087 % with the master at 488.512 MHz and the slave at 500.587 MHz. The wake error is therefore set by the order of the netlist at the level of 0.01 %, against its limit of 0.02 %. The model's loop figures follow their inputs chaotically. The model of `benches/lane_model.py`, rerun on the stored runs of each blocks run with the figures that the bench printed (6 significant digits) in place of its full-precision values, moved the handover peak by up to 0.03 UI and the eye width by up to 0.026 UI with no change to any circuit.

The lane bench (`signoff sim signoff/lane.toml lane --corner typical -j 1`) printed every figure of the transistor lane table in the README as the sign-off run on commit f829939 did, from the trained codes (84, 84, 262, 33) and the slave count (+6.1 ppm) to the eye (546 mVppd, 213.0 + 222.0 ps), the phase pulled in (0.115 UI) and the energy (7.57 pJ, master 1.22 pJ).

The DNL bench (`signoff sim signoff/lane.toml dnl --corner typical --samples 2`) printed the same figures in both samples, since its deck has no ring. The match bench (`signoff sim signoff/lane.toml match --corner typical --samples 8`) read every master frequency to the last digit as before, and new slave frequencies. ngspice draws the mismatch of each device in the order that it expands the instances, and the master's DACs and ring still come first, but the slave's ring now comes ahead of its DACs. The eight samples read 1.39, 4.91, 3.93, 4.29, 0.91, 4.60, 4.41 and 2.10 % (3.64 % rms) against 0.52, 2.11, 1.54, 2.03, 0.17, 1.12, 3.03 and 1.59 % (1.74 % rms) before. The sixteen samples together have 2.85 % rms, close to the path's design sigma of 2.69 % (section Group shares), so the earlier draws were low and the new ones high. The draws will change again with the extracted cell, whose devices come in the extractor's order.

`make match-sigma` printed the same group table on the pair as on commit 6f5c4ff (coarse code 85, nominal 500.2607 MHz, 2.705 % root sum, control diode +2.338 %). Both halves take each shift, and only the slave half runs.

### CPU of the held half

ngspice evaluates every device at every iteration, held or not, so the held half costs as much as a running ring. Side by side on the same machine, with the same time points and iterations, the ring noise transient took 128.3 s against 58.5 s (885 against 485 equations), the ring curve 6.1 s against 3.1 s, the slave's frequency run with both DACs 17.4 s against 17.0 s, and the lane's count deck 96.4 s against 93.7 s (10975 against 10575 equations). The blocks bench took 1037 s against 837 s for the run before the pair, of which about 100 s is the held half and the rest the load of the machine. The match and wake decks carried both rings before, and the DNL deck carries no ring, so their CPU is unchanged.

## Ring scaled for its walk

The ring now carries about 1.6 mA of control current at 500 MHz at typical, seventeen times the x1 ring's 95 µA, so that its walk over one word meets the project's 1.9 ps. Each stage's PMOS tail is 16 units of `pfet_01v8_lvt` (w = 24, l = 0.55) on `ictl`, and its NMOS tail 8 units of `nfet_01v8` (w = 28, l = 1) on one shared `vbn` a ring. The four stage bias branches are gone. In their place `ring_bias` (instance `xbias` of `ring`) copies the control current through 32 PMOS units (twice the control diode) into a diode of 16 NMOS units, so every NMOS tail carries the control current. The control diode is 16 PMOS units, the fine DAC's reference two (an eighth of the control current, as before) and both dump diodes are units of the same device. Idle is as before: `en` low opens `xswitch`, `xoff` grounds `vbn` and cuts the NMOS tails, and the PMOS tails, the control diode and both DACs keep conducting, so every gate node of the tuning path holds its voltage.

The inverters (PMOS 10 fingers of w = 12, NMOS 3 of w = 20), keepers, holds and dummies are sized so that the devices' own load with the drawn wiring sets the current that 500 MHz needs. The coarse DAC, the fine DAC and the `lane_bias` copies were scaled with the current at the x1 densities: coarse cells of w = 3.2 and l = 15 (twelve times the x1 W/L), fine cells of three w = 1.68, l = 6 devices in series, steering pairs and feedthrough dummies twelve times as wide, the fine DAC's and the coarse DAC's thermometer gate drivers four times the x1 size and the coarse DAC's binary and offset drivers at the x1 size, and each coarse reference fed by 24 units of w = 16, l = 4 in `lane_bias` (twelve times 20 µA). The coarse DAC has a 48-unit reference and a 225-unit offset, and its cells' gates sit behind 100 kΩ (`xfilter`).

The figures below are from `signoff sim signoff/lane.toml blocks --corner C -j 1 --out build/dev/blocks_C` on commit 50ccaa2 (schematic, drawn wiring as estimates, the model on those block runs) at typical and slow. At `slow_cold` and `fast_hot_low` they come from the ring part of the blocks bench alone (`rings.measure` and the runs at code 255, development script, same commit). The blocks bench at the fast corner stopped (section DC sweep at the fast corner).

| figure, schematic | typical | slow | `slow_cold` | `fast_hot_low` |
|---|---|---|---|---|
| master at coarse code 0 and 255, MHz | 380.5 / 707.9 | 384.0 / 685.8 | 289.4 / 536.0 | 484.4 / 852.7 |
| largest and smallest coarse step, % | 0.378 / 0.160 | 0.370 / 0.138 | 0.389 / 0.155 | |
| slave's coarse code, control current, µA | 77, 1604.9 | 77, 1594.2 | 202, 2204.5 | 2 |
| fine range above and below the slave's setting, % | +6.73 / -6.01 | +6.15 / -5.59 | +4.47 / -4.41 | |
| fine range with the coarse code at 255, % | +5.79 / -5.33 | +4.63 / -4.45 | +3.88 / -3.93 | +5.13 / -4.80 |
| fine step, % per code | 0.0265 | 0.0243 | 0.0182 | |
| master parked below the slave, % | -2.50 | -2.32 | -1.78 | |
| worst phase error of a one-code coarse step, UI | 0.038 | 0.045 | | |
| ring period jitter and walk over one word, ps rms | 0.395, 1.30 | 0.408, 1.42 | | |
| ring figure of merit, dBc/Hz, and the ring's own power in the noise run, mW | 148.9, 16.4 | 149.0, 15.2 | | |
| ring run's supply (lane bias, both DACs and the ring), mA | 10.85 | 10.60 | 10.99 | |
| control current error 0.4 µs after a 20 µs idle, % | 0.00018 | 0.00000 | | |
| model's tracking phase at every bit, UI peak to peak | 0.117 | 0.122 | | |
| model's handover residual, ppm | 376 | 338 | | |
| model's phase 16 words after a start 0.15 UI off, UI | 0.043 | 0.022 | | |
| model's eye width at 1e-12, UI | 0.755 | 0.709 | | |
| blocks bench CPU, s | 384 | 383 | | |

Every row that the blocks bench met before is met at typical and slow, and `ring_walk_word` is now met at both. The tracking dither fell from 0.509 and 0.426 UI to 0.117 and 0.122 UI and still misses the project's 0.1 UI. The coarse and fine rows are met at both crossed conditions, with the master at code 0 at `fast_hot_low` 1.1 % under 490 MHz and the slave's code there at 2. Each ring's supply in the ring run is 10.85 mA at typical against 0.74 mA before, so both rings add about 18 pJ a bit to the lane's 7.57 pJ, about 25.7 pJ a bit in all against the specification's 36, before any change of the clock buffers. The lane was not run on that commit.

### Wiring inside the pair as estimates

Every deck that carries the ring pair marks the place with `$PAIR_WIRING` after its instance, and `benches/spice.run` (and `benches/lane.py` for the lane's derived netlists) expands it through `benches/wiring.py`. The table there holds one figure for each net of a ring: each phase, `ictl`, `en`, each stage's `rail_p` and `rail_n`, `vbn`, `en_b` and the bias copy's drain. The values are the extracted figures of the pair drawn at the present sizes (layout branch commit a7183d7, every capacitor on a net summed and lumped to ground, slave column): 75.8 to 91.3 fF a phase, 306.8 fF on `ictl`, 297.1 fF on `vbn` and 70.6 to 126.0 fF on a rail. They replaced the figures of the pair drawn at an earlier sizing (commit 63b04ca, 67.2 to 78.3 fF a phase), which had replaced the first estimates scaled from the x3 cell (45 fF a phase, 250 fF on `ictl`, 30 fF on each rail). The estimates go in only when the run folder's `cells.spice` defines `ring_stage`, that is, when the schematic pair is simulated. With the extracted flat pair the placeholder becomes a comment, so no wiring is counted twice. The decks keep their own 20 fF on each control node and 10 fF on each phase, the wiring of the level above. `tests/test_wiring.py` covers both cases and a garbled deck. With the drawn figures in place of the scaled estimates the ring at 1.1 mA ran at 504.1 MHz in place of 539.9 MHz (typical, ideal sink, 12 µm PMOS unit), so the drawn wiring is worth about 12 % of the current.

### Noise run with the shared bias node

The ring noise run needed three changes for this ring. A replica of `ring_bias` in the noise deck, held at the voltage of a second, free replica through a noiseless copy, gives the noise current of the shared bias branch, which is injected on `vbn` as one source common to the four stages. The replica stage's control gate follows `ictl` through a controlled source behind a 1 Ω, 1 F filter, because the plain controlled source carried the control node's own noise into every replica path, where the sources on `ictl` already count it once. With the filter, the pull-up path's noise at 10 MHz fell from 17.5 to 7.0 pA/√Hz (typical, first sizing). The fit has a low-pass term at 1 MHz, which follows the flicker corner of the larger control node that a 5 MHz pole missed by 56 %, and a high-pass term at 2 GHz for the rise of the control node's input-referred noise above 1 GHz. The bench now also prints `ring_fom_dbc` and `ring_noise_mw`, the figure of merit from the period jitter, the frequency and the ring's own supply power over the periods read (FoM = -10 log10(σT² f0 / 1 s) - 10 log10(P / 1 mW)).

### Noise of the coarse reference

At the first sizing the `lane_bias` mirror that takes the chip's 20 µA (`xmnd`, `xmnm`, 8 µm² each) gave 89 % of the control node's noise at 1 MHz, because its relative noise reaches the control current unchanged and the rest of the path now carries twelve times the current. At 128 µm² the node's noise at 1 MHz fell from 50 to 34 nV/√Hz and the walk from 2.36 to 2.29 ps, with the same mirror's white noise still about half of the node's noise from 1 to 10 MHz. The 100 kΩ resistor between the coarse reference diode and the cells' gates, whose 180 pF of gate then form a pole near 9 kHz, took the reference and the whole `lane_bias` chain out of the band: the node's noise at 1 MHz fell to 5.3 nV/√Hz and the walk to 1.83 ps (coarse code 81, 45/250/30 fF estimates). The gate node does not move with the code, and the step runs read the same kick with the resistor shorted (0.100 against 0.100 UI, typical, code 110).

### Attempts

Every sizing below was run at the typical corner unless stated, by development scripts under `build/dev/` that are not kept: `rings.measure` with the fine range at code 255 (the blocks bench's ring part), `ring_noise.measure` at the slave's coarse code (300 periods unless stated), `rings.coarse_kick` at the slave's code and `benches.match_sigma` at the slave's code, each on a copy of the tree of commit 1c74fa1 with the change applied. The walk read from 300 periods is good to about 12 %.

| sizing | control current at the slave's code, mA | walk over one word, ps | coarse step kick, UI | group table, % | fine range at code 255 at slow, % |
|---|---|---|---|---|---|
| 12 by 2.2 µm PMOS unit, 14 by 1 µm NMOS unit, bias branch 1:1, 45/250/30 fF estimates, coarse code 60 | 0.98 | 2.36 | | | |
| the same, `lane_bias` input mirror 128 µm² | 0.98 | 2.29 | | | |
| the same, coarse gate filter, coarse code 81 | 1.02 | 1.83 | | | |
| the same, bias branch 2:1, 900 periods | 1.02 | 1.67 | | | |
| the same with the wiring of the first drawn pair (commit 6d9481a, blocks bench) | 1.08 | 2.04 | 0.096 | | +2.70 / -2.69 |
| PMOS unit 24 µm wide | | | | | +3.09 / -3.04 |
| PMOS unit 24 µm, NMOS unit 28 µm | | | | | +3.51 / -3.44 |
| the same, inverters 12 % larger, 75-unit coarse reference | | | | | +4.56 / -4.42 |
| the same, coarse cells 3.2 by 15 µm, inverters 25 % larger, 62-unit reference | 1.21 | 1.95 | 0.108 | 0.389 | +4.00 / -3.93 |
| the same, gate drivers four times the x1 | | | 0.100 | | |
| the same, PMOS unit 24 by 1.1 µm | 1.49 | 1.30 | 0.064 | 0.500 | +6.12 / -5.70 |
| the same, every gate driver twelve times the x1 | | | 0.121 | | |
| the same, PMOS unit 24 by 0.55 µm | 1.62 | 1.34 | 0.030 | 0.728 | |
| the same, 52-unit reference, slow corner | 1.62 | 1.21 | 0.046 | | +5.45 / -5.09 |
| the same, 50-unit reference and 225-unit offset, slow corner | 1.57 | 1.35 | 0.050 | | +4.84 / -4.61 |
| the same, binary and offset drivers at the x1 size, slow corner (commit 9b9220f) | | | 0.046 | | |
| the same with the wiring of the pair drawn at these sizes and a 48-unit reference, slow corner (commit 50ccaa2, blocks bench) | 1.59 | 1.42 | 0.045 | 0.733 (typical) | +4.63 / -4.45 |

With the 12 µm PMOS unit the tails ran at about 13 µA a square, so near the top of the coarse range their drop left the rails too little room, the ring's frequency flattened against its current at the slow corner, and the fine range at code 255 fell to 2.7 % against the project's 3.6 %. The coarse step at the top code fell to 0.095 %, under the limit's 0.1 %, for the same reason. Wider tails and NMOS units kept the ring linear, and the larger inverters brought the current at 500 MHz back up for the walk.

The coarse step kick grew with the gate area on `ictl`. The four PMOS tails, the control diode and the bias copy put 114 PMOS units on that node, so at the 24 by 2.2 µm unit it carried about 50 pF, which the control diode settles with a time constant of several ns, and the ring followed a one-code step by the end of the six periods that the row reads only in part. Stronger gate drivers and a shorted coarse gate filter changed the kick by under 10 %. Shorter units cut the kick in proportion (0.107, 0.064 and 0.030 UI at l = 2.2, 1.1 and 0.55 µm) and raised the group table (0.389, 0.500 and 0.728 %), because the control diode's share grows with its threshold sigma. The table's 0.5 % and the project's 0.05 UI kick cannot be met together with this structure, and the kick is a met row, so the 0.55 µm unit was kept. What is left of the kick at the slow corner is the carry step down, where the thermometer cell leaves after the binary cells arrive because it waits on its select logic. A larger dump diode (16 and 22 units) moved it by under 0.001 UI, and x1-size binary drivers took it from 0.050 to 0.046 UI.

The coarse range then sets the reference and the offset. The ring's spread between ss, 1.71 V, -40 °C and ff, 1.71 V, 110 °C is wider than the x1 ring's, so the master at code 255 at `slow_cold` and at code 0 at `fast_hot_low` leave little room on both sides. The kick at the slave's code is in proportion to one unit's share of the control current, which the offset does not change, so the top was lifted by a larger offset (225 units) rather than a smaller reference.

### Group table file names

With the two halves of a stage as separate groups of `benches.match_sigma`, the labels carry a comma, and the run's file name built from the label split the `wrdata` line in two, so the table stopped at its first split group. The name now keeps only letters, digits and underscores.

### Runs of 900 periods repeated a time point

A ring noise run of 900 periods at typical stopped in `read_wrdata` with a time that did not increase, 1.4349 µs after the start. ngspice had taken steps shorter than the 11 digits that `numdgt=10` prints at that time, so two rows printed the same time. The bench's 300 periods end near 0.65 µs and did not meet it, but a longer noise run will need more digits.

### Mismatch

The group table (`SIGNOFF_CORNER=typical SIGNOFF_DIR=build/dev/match_sigma .venv/bin/python -m benches.match_sigma`, the recipe of `make match-sigma`, on the tree of commit 34b4c68, coarse code 77) reads 0.733 % against 2.705 % before and the review's 0.5 %. The two halves of each stage are separate groups now, so a shift of one half that the other would cancel is seen. The control diode gives 0.634 %, the bias copy 0.249 %, the PMOS tails 0.141 %, the fine reference unit and the `lane_bias` output 0.124 % each, and every stage half under 0.04 %. The 0.5 % needs a longer control diode, and the unit's length is held at 0.55 µm by the coarse step kick (section Attempts).

The match bench (`signoff sim signoff/lane.toml match --corner typical --samples 8 -j 3 --out build/dev/match` on commit 34b4c68, schematic, coarse code 77) read 0.12, 1.21, 0.69, 0.70, 0.52, 0.46, 0.37 and 0.81 %, a root mean square of 0.68 %, with sample 2 alone beyond the project's 1.0 %. Before, seven of eight missed and the root mean square was 3.64 %. The bench took 28.8 to 35.0 s a sample against 50 to 68 s, because the DACs' cells evaluate as before while the ring runs fewer time points. The samples were not split group by group.

The DNL bench (`signoff sim signoff/lane.toml dnl --corner typical --samples 8 -j 1 --out build/dev/dnl`, same commit) reads -0.160 to -0.077 LSB at its worst code over the eight samples, against the project's -0.5 LSB.

### DC sweep at the fast corner

At the fast corner (ff, 1.89 V, -40 °C) the DC sweep of the coarse DAC into the held ring (`benches/ring_dac_sweep.sp`) settled 18 of its 256 codes on a point with 191.14 mA of control current, while its neighbours read 1.2 to 2.5 mA, so the ring curve was sized for 35 mA, its runs read too few edges, and the blocks bench stopped (`signoff sim signoff/lane.toml blocks --corner fast -j 1 --out build/dev/blocks_fast`, commit 50ccaa2). The same codes or others failed with the coarse gate filter at 10, 30 and 100 kΩ and shorted (7, 9, 18 and 9 codes), with the direct Newton attempt allowed (18 codes) and without KLU (22 codes). Without `bypass` the sweep read plausible currents at six sampled codes, but a full check of that sweep did not end within 300 s of CPU, three times the sweep's 100 s.

The false point is not a solution of the circuit. At code 7 the deck settled with `chip_ref` at 4 mV although 20 µA is forced into its diode, `ictl` at 27 mV, the lane bias's `enb` at 0.82 V with its input at 1.89 V and 1.79 A drawn from `vdd`, which is the circuit's solution with about 5 mS from every node to ground. The same point came out of a cold start (a sweep of a dummy source with the code held at 7), so neither the warm start nor the order of the codes sets it. With `set ngdebug` the point showed dynamic gmin stepping stalling at a gmin of 9.3e-5 S. ngspice then runs true gmin stepping, which lowers each device's own gmin, and under device bypass every device whose terminal voltages have not moved keeps its last stamp with the large gmin in it, so each of the eleven steps down to 1e-12 S was accepted without moving a node.

The stall comes from the held slave ring. Its hold devices fight stage 0's keepers through a path from `vdd` through `xhold4`, `xinv_na`, `xkeep_nb` and `xhold0` (`ph0` at 0.10 V and `ph4` at 1.57 V at fast). With the pair replaced by a 16-unit control diode alone, gmin stepping finished at codes 7 and 16. Pinning the eight phases cleared code 7, but with bypass 14 codes still ended on the false point, and without bypass and without the pins dynamic gmin stepping failed at nearly every code and true gmin stepping then took about 3 s a code. The coarse sweep and the fine current sweep (`benches/fine_currents.sp`) now pin `ph0` to `ph3` at ground and `ph4` to `ph7` at `vdd` through sources, and `rings.sweep_options` turns device bypass off below 0 °C. No phase carries DC current into `ictl`, so the pins leave the control current as it was. Holding the master half on `vdd` instead of ground changed nothing (21 false codes).

| coarse sweep at fine code 256 | CPU, s | codes on the false point | largest change in control current |
|---|---|---|---|
| fast, as before (bypass, `noopiter`) | 97 | 25 | |
| fast, phases pinned, bypass | 79 | 14 | |
| fast, phases pinned, no bypass | 111 | 0 | 3.6e-4 of a step at the codes that read right before |
| typical, phases pinned, bypass | 6.2 against 8.6 | 0 | 6.5e-5 of a step, at code 0 |
| slow, phases pinned, bypass | | 0 | 4.7e-5 of a step, at code 0 |

These are ngspice runs (one thread, user CPU on a loaded machine) of the sweep decks that the blocks bench wrote at each corner, with the header and cells of the same run, edited by hand. With the fix every step of the fast sweep lies between 0.998 and 1.002 of the mean step.

### Lane at the 20 ps step

The first lane on this ring, with `signoff/lane.toml` taking the drawn pair (extracted, the cell of the ring pair layout notes) and every other block schematic, ran at the typical corner at the 20 ps largest step that the ring decks then shared (`signoff sim signoff/lane.toml lane --corner typical -j 1` on commit 2b7d9dd's tree at 20 ps). It carried PRBS7 with 0 errors in 254 bits, with an eye of 547.7 mVppd, 26.2 pJ a bit and 1197 s of CPU, but the phase pulled in read 0.038 UI against the project's 0.08 UI. The data started 0.140 UI early, a frozen fine code would have drifted to 0.124 UI, and the loop ended at -0.086 UI: it overshot the lock and stalled on the far side with the code one step under its integral. The cause was the data deck's creep, which comes from the 20 ps step (training design notes, section Slave creep from the simulator's step). At 10 ps the ring's simulated frequency no longer depends on how busy the deck is, and the same lane pulled in 0.117 UI, so every ring deck and the lane now run at 10 ps. With 10 ps the enable breakpoint put the half-step stop of the ring runs on a time point, which ngspice wrote twice, so the stops now sit a quarter of a step off the grid.

### Extracted pair in every bench

`signoff/lane.toml` gives `ring_pair` its `layout` key, so the blocks, lane and match benches simulate the pair that `signoff` extracts from `build/layout/ring_pair.gds` (568 devices and 401 capacitors), and the wire estimates of `benches/wiring.py` become a comment in those decks. The stand-alone make targets (`make crossed`, `make plant-cases`, `make match-sigma`) still run the schematic pair with the estimates.

The ring noise run stopped in its operating point on the extracted pair ("timestep too small") at every step size. Its noise sources were injected on `xpair.xslave.vbn` and the slave's stage rails by their schematic paths, which the flat extracted pair does not have, so each source current drove a new floating node. The sources now take the extracted names (`xpair.xslave_vbn`, `xpair.xslave_xstage0_rail_p`) when the run folder's cells hold the extracted pair, and a name that is not one of its nets stops the bench.

The blocks bench on the extracted pair (`signoff sim signoff/lane.toml blocks --corner C -j 1`, at typical and fast on commit 353161e and at slow on commit a325e47, the model on those block runs) meets every row that it met before at every corner, and `ring_walk_word` with it.

| figure, extracted pair | typical | slow | fast |
|---|---|---|---|
| master at coarse code 0 and 255, MHz | 362.3 / 678.2 | 364.4 / 658.0 | 376.3 / 717.0 |
| largest and smallest coarse step, % | 0.379 / 0.161 | 0.375 / 0.140 | 0.385 / 0.172 |
| slave's coarse code, control current, µA | 95, 1700.2 | 97, 1699.3 | 78, 1619.7 |
| fine range above and below the slave's setting, % | +6.72 / -6.01 | +6.12 / -5.57 | +7.28 / -6.44 |
| fine range with the coarse code at 255, % | +5.92 / -5.43 | +4.77 / -4.57 | +6.59 / -5.92 |
| worst phase error of a one-code coarse step, UI | 0.034 | 0.041 | 0.032 |
| ring period jitter and walk over one word, ps rms | 0.416, 1.63 | 0.382, 1.39 | 0.389, 1.19 |
| ring figure of merit, dBc/Hz, and the ring's own power in the noise run, mW | 148.3, 17.1 | 149.4, 15.9 | 148.7, 17.8 |
| model's tracking phase at every bit, UI peak to peak | 0.127 | 0.126 | 0.124 |
| model's handover residual, ppm | 348 | 340 | 347 |
| model's eye width at 1e-12, UI | 0.724 | 0.705 | 0.759 |
| blocks bench CPU, s (machine shared) | 1249 | 1199 | 1675 |

The extracted slave needs 1.70 mA at typical against 1.60 mA for the schematic with the estimates, and sits at coarse code 95 in place of 77. The estimates lump each net's wiring to ground, and they read about 6 % less current than the extracted cell. The cause of the difference was not traced. The match, DNL and wake benches now run at the extracted slave's codes (95, 97 and 78). The walk at typical is 1.63 ps against 1.30 ps on the schematic, within the project's 1.9 ps. The same noise run at a 20 ps step read 1.60 ps and 0.405 ps of period jitter in 230 s against 383 s at 10 ps, so the noise run keeps the lane's step.

### Count against the model

The lane counts its slave at the first trained codes and compares the count with the model's slave at the same codes, which the settled ring runs with the clock buffers set. At the 10 ps step the count read 80.1, 160.0 and 61.8 ppm faster than the model at typical, slow and fast, against the project's 100 ppm. The settled run of the slave alone moves with the step, while the lane deck, whose logic and clock path add time points, lands between:

| slave's settled run, coarse code and fine code 256 | 20 ps | 10 ps | 5 ps |
|---|---|---|---|
| typical, code 95, MHz | | 500.457 | 500.528 |
| slow, code 96, MHz | 498.985 | 499.261 | 499.323 |
| fast, code 79, MHz | | 500.918 | 500.993 |

These runs are the settled runs of the lane benches above with only their largest step changed, read over the same six periods. The step's error falls about four times for each halving, so by extrapolation the ring alone at 5 ps is within about 40 ppm of its converged frequency. The two settled runs that set the model's absolute frequencies now run at 5 ps (`training.SETTLED_STEP`), about 30 s more a lane, and the count then read -62.0 and +34.9 ppm at typical and slow (below).

### Lane on the extracted pair

| lane, extracted ring pair, 10 ps | typical | slow | fast |
|---|---|---|---|
| PRBS7 errors in the bits compared | 0 in 254 | 0 in 254 | 0 in 254 |
| eye height, mVppd | 546.8 | 728.9 | 418.0 |
| model's eye height and worse margin error, % | 3.25, 5.92 | 3.16, 8.03 | 2.10, 5.69 |
| trained codes, master and slave coarse, first fine | 95, 95, 252 | 96, 96, 262 | 79, 79, 248 |
| slave counted at the first codes against the unscaled model, ppm (row at most 100) | -62.0 | +34.9 | -95.9 |
| phase at start and end, UI | +0.149, -0.032 | -0.145, +0.025 | +0.133, -0.027 |
| phase pulled in, UI (row at least 0.08) | 0.117 | 0.121 | 0.088 |
| fine code travel, least, most, end | -1, +3, -1 | -3, +1, +1 | -1, +3, -1 |
| energy per bit, pJ | 26.17 | 23.76 | 28.38 |
| CPU of the lane bench, s (machine shared) | 1695 | 1660 | 2033 |

These are `signoff sim signoff/lane.toml lane --corner C -j 1` on commit a325e47 at typical and slow and on commit 340c51f at fast. Every row of the lane is met at every corner, the count at fast with 4 ppm to spare. At fast the preset, rerun on the model scaled to the count, moved one code up, so a clock-only pre-run at the final codes was added (178 s of CPU), and the data deck ran at code 249 as on commit 353161e, whose settled runs were still at 10 ps and whose count read +61.8 ppm. The energy is 23.8 to 28.4 pJ a bit against the specification's 36, of which the master path takes 9.5 to 10.8 pJ.

### Mismatch on the extracted pair

The match bench on the extracted pair (`signoff sim signoff/lane.toml match --corner typical --samples 8 -j 2` on commit c173e13, the slave's coarse code 95) prints `mismatch_pct`, which both the specification's `ring_mismatch` (at most 1.5 %) and the project's `ring_mismatch_project` (at most 1.0 %) read. The eight samples read -0.001, -1.566, -0.456, -0.381, +0.119, -0.498, -0.393 and -0.959 % (master against slave), a root mean square of 0.73 %, with sample 2 beyond both limits. Without mismatch the extracted pair reads +0.013 %, so the mirrored routes leave no systematic difference. The mean of the eight is -0.52 %, and the schematic pair at code 77 (the match run on commit 34b4c68, section Mismatch) read the same signs and nearly the same values sample by sample (-1.21 % in sample 2). That suggests that the draws of the devices ahead of the ring in the deck, the DACs and `lane_bias`, which are the same in both netlists, set most of each sample, but it was not traced further. The two samples were not split group by group. Each sample took 35 to 52 s of CPU against the architecture's 30 s.

The DNL bench at the slave's code 95 (`signoff sim signoff/lane.toml dnl --corner typical --samples 8 -j 1`, same commit) reads -0.158 to -0.076 LSB against the project's -0.5 LSB, in 7.0 to 11.4 s a sample.

### CPU of the fast corner's current sweeps

At the fast corner each coarse sweep into the held extracted pair takes 208 to 276 s of CPU (two in the blocks bench, one in the lane), against 12 s at typical, because every code falls back to gmin stepping at -40 °C. Four settings of the 41-code head of the sweep were tried (ngspice on a copy of the blocks bench's fast deck, commit 353161e):

| options beside `klu bypass=0` | CPU of codes 0 to 40, s | codes in gmin stepping |
|---|---|---|
| `noopiter` (the bench's own) | 38 | 41 |
| none | 7 min for all 256 codes | 256 |
| `itl2=400` | 124 | 40 |
| `gmin=1e-10` | 41 | 39 |
| `noopiter gminsteps=2` | stopped after 3 min | |

The direct Newton step from the last code's point fails at nearly every code even with 400 iterations, so none of these settings is faster than the bench's own, and the sweeps were left as they are.

### What is left

- The tracking phase reads 0.124 to 0.127 UI on the extracted pair against the project's 0.1 UI. The walk that 0.1 UI needs is near 1 ps (section Attempts at a quieter ring).
- The group table reads 0.733 % against 0.5 %, and one match sample of eight misses the specification's 1.5 %. A longer control diode alone would help, but the coarse step kick row holds its unit at 0.55 µm (section Attempts).
- At `slow_cold` the walk is 2.99 ps against the project's 1.9 ps (crossed conditions design notes).
- The restart is no longer repeatable to a few ps. `benches.rings.start_repeat` read 192 ps of spread among the first edges after three enables at typical on the first sizing (146 ps at slow), against 5.9 ps before. On the kept sizing at coarse code 77 its 36 ns deck holds only three edges after the last enable, so it gave no figure. The cause was not traced.
- Idle keeps each ring's control current and stage 0's tail current flowing, now about 1.7 mA each, which the review's idle finding already counted against the 3 mW stretch row at a lower current.
- The lane, blocks and match benches take 1.2 to 7 times their CPU budgets on the extracted pair (pending rows `cpu-lane`, `cpu-blocks` and `cpu-match`).
