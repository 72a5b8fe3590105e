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

## Fine range at the top of the coarse range

With the coarse code at 255 at the slow corner, the fine range was +3.58 % and -3.42 %, under the project's own 3.6 % although above the specification's 3 %. The ring's frequency rises more slowly than its control current at high current, so the same fine share of the current moves the frequency less there. The fine reference diode was cut from 710 to 640 units, so one unit is 1.95e-4 of the control current in place of 1.76e-4, and the range grows by about 11 % at every code and corner. The parked master code moved from 120 to 146, which keeps the master 2.5 % below the slave with the larger step.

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

With the sizes in this tree, `signoff sim signoff/lane.toml match --corner typical --samples 8` (schematic, 4.5 fF loads, coarse code 141, fine code 256 on both rings) gave the differences below, a sigma of 3.05 % and a worst case of 5.21 % against the project's 1.0 %. About 40 s of CPU went to each sample on a machine running other benches beside it.

| sample | master, MHz | slave, MHz | master against slave, % |
|---|---|---|---|
| 1 | 506.89 | 493.65 | +2.68 |
| 2 | 486.74 | 493.25 | -1.32 |
| 3 | 491.93 | 505.32 | -2.65 |
| 4 | 501.09 | 476.94 | +5.06 |
| 5 | 502.63 | 477.72 | +5.21 |
| 6 | 511.11 | 511.77 | -0.13 |
| 7 | 513.58 | 490.47 | +4.71 |
| 8 | 494.27 | 488.22 | +1.24 |

