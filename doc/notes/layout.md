# Ring pair layout

The master and slave rings are drawn as one cell, `ring_pair`, by `layout/ring_pair.tcl`. The script places the kit's Magic device generators (`sky130::sky130_fd_pr__*_draw`), one device cell for each size and contact style, and draws every wire of the cell by hand-placed tracks. `make layout` writes `build/layout/ring_pair.gds`, and `make layout-png` draws `doc/img/ring_pair_layout.png` from it with the `klayout` module. The cell is signed off by `signoff run signoff/rings.toml` (DRC in the kit's KLayout deck and Magic's full rules, LVS against `circuits/ring_pair.spice`, capacitance extraction, and the rows on the extracted cell below).

The cell is drawn for the re-sized ring, with about twelve times the first ring's current and one shared `vbn` a ring (`ring_bias`: `xcopy`, `xswitch`, `xdiode_n`, `xoff`, at twice the control current) in place of the four stage bias branches. Its schematic is `circuits/ring_pair.spice` as of commit 9b9220f, whose sizes the script's table holds, and the table must follow the schematic whenever a size changes.

## Device sizes

The table `sizes` at the head of the script holds every device group of one ring as type, w, l and fingers, where fingers is the schematic's `m`. A re-sized schematic is a change of that table alone, as long as the netlist keeps its devices and nets. A fifth entry joins that many units into one drawn finger of that many times the width. Netgen adds the widths of parallel devices of the same length, so LVS still matches, and each extracted device is then one wide finger, which every bench that carries the extracted cell evaluates once. The long tuning units are joined by two (`xdiode`, `xcopy` and `xtail_p` as fingers of 48 µm, `xdiode_n` and `xtail_n` as fingers of 56 µm), and so is `xswitch`, because its two 0.15 µm units in a slot would otherwise be one device of two fingers. The generator alternates the gate contacts of a 0.15 µm device of several fingers between the two ends, so the phase devices are drawn as single-finger units, one column each. Row heights follow the widest device of each row. With the earlier 12 µm by 2.2 µm unit, joining by two took the cell from 112990 to 73880 µm² and each ictl from 336 to 280 fF. With the present units it takes the cell from 73349 to 56173 µm² and the extracted devices from 740 to 568, and the frequency deck's analysis time from 15.5 to 16.9 s to 9.2 to 10.1 s (commits e8f2a3d and a7183d7).

## Floorplan

The cell keeps the two kinds of device apart. The tuning path of both rings forms one interleaved array across the middle of the cell, because it sets the match between the rings. The phase-node devices of each ring (inverters, keepers, holds, phase dummies and the enable inverter) form one core, the master's above the array and the slave's below it. Between each core and the array runs that ring's bus.

The two rings' routes are mirror images about the array's centre line, and both cores stand at the same x. Every net of the master then carries the wiring of its slave counterpart within the 0.5 fF of the project row `ring_mirror_wiring`, because a systematic 3 fF on the rails moves the slave 0.25 %, half the matching budget.

### Tuning array

Eight slots stand in one row between two end cells, in the order end, M0, S3, S2, M1, S1, M2, M3, S0, end (M for the master, S for the slave, digit for the stage). Each ring's slots have their centroid at the centre of the array, and each master slot stands where the array's mirror in x puts its slave counterpart, so each ring's slots see the same neighbours as the other ring's. Every slot is the same cell, `ring_tune`, which holds one stage's tails and a quarter of its ring's control diode, bias copy, bias switch, NMOS bias diode and off switch (the off switch as a quarter of its width). The end cells carry shorted dummies on the same rows, which Netgen drops. A vss fence (a substrate tap with walls on metal1 to metal4, tied to both buses' shield tracks) stands between every two slots. A column wider than 18 µm is split into narrower ones with a tap column between them, to keep every diffusion within the latch-up distance of a tap.

| part of `ring_tune`, from the bottom | contents |
|---|---|
| NMOS source-drain channel | metal3 tracks vss, vbn, rail_n |
| NMOS row | `xdiode_n`, `xtail_n`, `xoff` |
| gate channel | vbn, en_b, ictl |
| PMOS row | `xdiode`, `xcopy`, `xtail_p` in two halves, `xswitch` |
| PMOS source-drain channel | rail_p, vbn, copy_d, ictl, vdd, and a vss shield track on top |

A slot's nets leave it only on metal4 stripes, each from the slot's bottom edge to its top edge, so the stripe is the same whether the level above takes it up to the master's bus or down to the slave's. The slot's rail_p and rail_n go to the bus tracks of its own stage.

### Buses

From the array outward each bus carries a vss shield track, ictl, vbn, copy_d, vdd, en_b, rail_p0 to rail_p3, rail_n0 to rail_n3 and en. ictl stands 2.4 µm from its neighbours and every other track 1.4 µm, because ictl's wiring loads the control node. Each bus track spans the drops of its net in both rings, so the two buses carry tracks of the same lengths. The end cells' dummies and wells are tied to vss, and both end cells drop onto both buses' vss tracks, so that neither ring's supply carries them.

The script keeps a list of the metal4 drops onto each bus and stops with an error when two nets' drops meet. Every check also takes the other ring's drops mirrored about the array's centre line. The cores and the kick caps are placed once for both rings, sliding from the centre until each of their drops stands at least 1.5 µm from every drop of either ring, so that no drop has a neighbour that its counterpart lacks.

### Core

`ring_core` holds the four stages side by side in the order 0, 1, 3, 2, stages 0 and 3 mirrored so that every stage's inverters face the stage that drives them, with the enable inverter at the end. With the sizes of that time, stages 0 and 1 mirrored, as first drawn, left 67.2 to 78.3 fF on the phases against 61.7 to 75.5 fF with the present order (extracted, commits 5d292d5 and 005fa33). Each stage has six groups of columns, each column a PMOS unit over an NMOS unit with the same drain net: inverter a, inverter b, hold and dummy of out_n, keeper a, dummy and hold of out_p, keeper b. A group has as many columns as its larger device has units. A tap column stands between stages 1 and 3 and wherever the columns since the last tap grow wider than 20 µm.

The drains of the phase devices face the gate channel between the rows. Each column's PMOS and NMOS drains are joined by one metal2 vertical through the channel, with a via onto the phase's metal3 track there. Each gate leaves its contact on metal1, runs 0.3 µm off the gate's centre to keep clear of the drain's metal2, and reaches its track through stacked vias. The sources face the outer channels. The holds and the enable inverter take their gates from the outer channels instead (en in the PMOS channel and en_b in the NMOS channel), so the gate channel carries only the phases and a short piece of en_b.

| core channel, from the bottom | tracks |
|---|---|
| NMOS source-drain channel | vss, en, en_b, rail_n0 to rail_n3 packed on shared lanes |
| gate channel | ph1; ph0, ph2 and en_b; ph3; ph4 and ph6; ph5; ph7 |
| PMOS source-drain channel | rail_p0 to rail_p3 packed on shared lanes, vdd, en |

The lanes of the gate channel are set by hand so that a stage's two outputs never lie on adjacent lanes. Each phase's metal4 stripe runs from its lane to the core's outer edge, where the port is, so the clock buffers can abut there. Every device has one gate contact, on the side of its gate, and on devices 1.5 µm wide or more the generator's metal1 covers only a fifth of each source and drain contact, at the end where its via lands.

Each ring's start-charge cap stands left of its core. Its top plate contact and its bottom plate's metal4 tab are dropped onto the bus's ictl and en tracks.

## Shields and supplies

Each block has its own n-well, tied to its ring's vdd by n-taps in its tap columns, with p-taps beside them on the NMOS row. The end cells' wells are tied to vss. The two rings' wires meet only across the array, where the vss fences, the slots' vss shield tracks and the buses' vss tracks stand between them. There is one vss net for both rings' substrate taps, and vdd_m and vdd_s are separate.

| port | layer, place |
|---|---|
| ictl_m, en_m, vdd_m | metal3 tracks of the upper bus, at their left ends |
| pm0 to pm7 | metal4 at the top edge of the master core |
| ictl_s, en_s, vdd_s | metal3 tracks of the lower bus, at their left ends |
| ps0 to ps7 | metal4 at the bottom edge of the slave core |
| vss | metal3 shield track of the upper bus |

## Rows

| row | limit | where |
|---|---|---|
| `slave_top_frequency` | at least 510 MHz at slow | the extracted slave at the coarse DAC's top control current (parameter `ictl_top`, ideal sink) with the master held and 10 fF of wire and 4.5 fF of clock buffer input on each phase (`benches/ring_pair_freq.sp`) |
| `ring_coupling` | at most 100 ppm | the largest master-to-slave capacitance as a share of the smaller net's wiring (`layout/coupling.py`) |
| `ring_mirror_wiring` | at most 0.5 fF | the largest difference between a master net's wiring and its slave counterpart's, over every net (`layout/coupling.py`) |

The frequency row is judged at slow only, where the ring is slowest. `ictl_top` is 2.4585 mA, the top of the re-sized coarse DAC (code 255, master parked at fine code 153, 48-unit reference, 225-unit offset) at the slow corner from the schematic DC sweep of commit 50ccaa2. It must follow the coarse reference whenever that changes.

## Figures

The capacitances come from `signoff extract signoff/rings.toml ring_pair` and `.venv/bin/python layout/coupling.py build/extracted/ring_pair.spice` (extracted, capacitance only). The wiring capacitance of a net is the sum of every extracted capacitor on it, to ground and to other nets. The re-sized cell's figures are from `signoff run signoff/rings.toml -j 2` on commit ee0a250 (SIGNOFF PASS) and the extraction of the same script. The first ring's mirrored cell is commit 9e153b8, with its slave run at 100 µA and 4.5 fF a phase by the deck of that commit.

| figure | re-sized ring (commit ee0a250) | first ring, mirrored (commit 9e153b8) | first ring, split floorplan (commit 13d486e) |
|---|---|---|---|
| size | 216.1 µm by 260.0 µm, 56173 µm² | 19520 µm² | 181.1 µm by 107.8 µm, 19520 µm² |
| extracted devices | 568 | 290 | 290 |
| phase wiring, ph0 to ph7 (both rings alike) | 75.80, 82.44, 76.17, 89.10, 79.67, 91.33, 79.09, 83.52 fF | 12.29 to 14.61 fF | 12.29 to 14.61 fF |
| ictl_m and ictl_s wiring | 307.1 and 306.8 fF | 77.6 and 77.9 fF | 71.0 and 71.9 fF |
| vbn wiring | 297.3 fF a ring | 13.9 fF a stage | 13.5 and 13.3 fF a stage |
| rail_p and rail_n wiring, stages 0 to 3 | 126.2, 114.3, 118.6, 122.6 and 81.5, 70.6, 76.9, 78.4 fF (master) | 20.3 to 24.1 and 15.1 to 21.6 fF | 15.9 to 21.3 and 12.8 to 21.0 fF |
| largest master-to-slave wiring difference | 0.298 fF (rail_n of stage 0) | 0.303 fF (ictl) | 16.2 fF (vdd) and 3.4 fF (rail_n0), read on commit 53e3137 |
| largest coupling between the rings | 15.5 ppm (vdd_s to the master's en_b) | 58.6 ppm | 54.9 ppm |
| extracted slave, typical, slow, fast | 674.6, 656.5, 710.6 MHz at 2.4585 mA with the lane's phase loads, and 592.9, 585.8, 620.6 MHz at 2.090 mA (commit a7183d7) | 443.9, 436.3, 454.3 MHz at 100 µA with 4.5 fF a phase | 435.5, 429.7, 445.8 MHz at 100 µA with 4.5 fF a phase |

The two rings' phases match exactly, since the slave core is the master core mirrored. The stage 0 rails are the longest, because its slots stand at the array's ends. On the earlier cell of commit 63b04ca (12 µm by 2.2 µm units, 1:1 bias branch, phases 67.2 to 78.3 fF) the extracted slave at slow with the lane's phase loads read 512.4, 582.3, 658.7 and 700.8 MHz at 1.2, 1.5, 2.0 and 2.4 mA (`signoff sim signoff/rings.toml ring_pair_freq --corner slow -j 1` with `ictl_top` set for each run).

## What limits the phase load

In the re-sized core a phase touches about 19 unit columns of its own stage (the drains of an inverter, five holds or dummies and a keeper, and the other keeper's gates) and the 10 columns of the next stage's inverter that it drives, each with a metal2 vertical through the gate channel, and its track spans those columns. The phases that hop over a whole stage (ph1, ph3, ph5 and ph7, from stage 1 to 2 and from 3 to 0) cross a further stage of about 34 columns, which is why they carry up to 15 fF more. A single row of four stages always has two such hops. Fewer, wider units (joined in the table, at the cost of taller rows) or the stages in two rows with each output beside the next stage's inputs would shorten them.

Most of a phase's wiring sits on the devices themselves rather than on its tracks. Of ph0's 75.8 fF on the master, 16.1 fF go to vdd_m, 15.7 fF to vss, 15.2 fF to its own stage's rail_p and 6.7 fF to its rail_n, 9.0 fF to ph3 (the input of the inverter that drives it) and 5.8 fF to ph4 (its complement), read from the extracted capacitors of commit e8f2a3d, whose phases commit a7183d7 repeats. The device cells alone, extracted in Magic, carry about 1.7 fF on the drain of a 12 µm PMOS unit (0.85 fF of it to its source) and 1.9 fF on that of a 14 µm NMOS unit, and about 0.4 fF on a gate. With 17 PMOS and 6 NMOS drains and 16 gates on ph0 (the NMOS inverter units now 20 µm wide, about 2.7 fF each by scaling) that is about 48 fF, about two thirds of its wiring, which grows with the width the ring puts on each phase. A redrawn channel would move only the rest. A core gate channel at 1.0 µm in place of 0.7 µm lane pitch read 67.2 to 76.3 fF against 67.2 to 78.3 fF (extracted, on a copy of commit 59b030f) and was not kept. The eight half stages as one folded loop of inverters (a0, a3, b1, b2, a2, a1, b3, b0, each inverter facing its driver, phase lanes packed) read 67.1 to 90.5 fF and was not kept either, because each keeper's gate then lies in the other half of its stage, up to the whole core away (extracted, on a copy of commit 82128e5).

For the first ring, about 2.7 fF of each phase was in the generator's device cells themselves, estimated by extracting the device cells alone in Magic, about 1 fF on each of a phase's three drain columns and about 2 fF on its track, and its 71 fF on ictl was about 28 fF of gate fingers and the rest the slots' stripes and a 150 µm bus track.

## Layout failures met

**Rails unequal between the rings.** With the routes of commit 13d486e the stage rails differed between the rings (rail_p of the four stages 74.4 fF on the master and 81.1 fF on the slave, up to 3.4 fF in one stage, and 16.2 fF on vdd), because each bus track spanned only its own ring's drops, each core slid along x on its own, the end cells both dropped onto the master's bus, and a slot's stripe ended at its last track, so the slave's drop ran on through the slot. The stripes now run through the whole slot, each track spans both rings' drops, the cores and kick caps are placed once for both rings with 1.5 µm of clearance from either ring's drops, and the end cells take one ring each. That gave 0.303 fF at most (commit 9e153b8). Tracks across the whole array gave 0.242 fF but about 20 fF more on every rail, so they were not kept. A clearance of 2.0 µm found no place for the core.

**Slave nets larger by a constant.** With the re-sized ring in the old slot order (M0 S0 S1 M1 M3 S3 S2 M2) every ring-level net of the slave read 0.33 to 0.45 fF more than the master's, about 0.08 fF on each of its couplings, because both end cells stood beside master slots. The order end, M0, S3, S2, M1, S1, M2, M3, S0, end puts each slave slot where the array's mirror in x puts its master counterpart and took the largest difference from 0.452 to 0.308 fF, with the stage 0 rails about 30 fF longer.

**Supply wiring unequal with joined units.** With the present units joined in pairs and the end cells on the two rings' supplies (left end on vdd_m, right end on vdd_s), vdd_m and vdd_s differed by 0.647 fF, 1.1 fF of it to vss, above the mirror row's 0.5 fF (extracted, on a copy of commit e8f2a3d). The end cells now carry their dummies and wells on vss and drop onto both buses, which brought the largest difference to 0.298 fF (commit a7183d7).

**Latch-up distance in the tuning slots.** The re-sized tails (16 fingers of 12 µm at l = 2.2 µm, 40 µm wide) put diffusion more than 15 µm from a tap (LU.2, LU.3, 160 errors). Wide columns are now split with tap columns between them.

**Shorted single-finger dummy left its gate open.** An end-cell NMOS dummy drawn as one joined finger of 28 µm took the generator's single-finger tie, whose metal2 missed the gate's via at that gate length, and LVS found two extra nets. The end dummies are drawn with two fingers.

**Fault patch no longer applied.** The planted strap of the slave's stage 3 vdd stripe onto the master's bus was re-taken against the redrawn script at each change of its line numbers. It still fails LVS.

**Phase wiring of the first floorplan.** The first floorplan put each stage's fourteen devices in one of eight interleaved slots, so every phase ran from its slot to a 110 µm bus track and back into two other slots. The phases carried 31 to 35 fF and each ictl 105 fF (commit e7f5e4a). About half of a phase was the bus track and the rest its three tracks and metal4 stripe inside each slot, 13 to 14 fF. At 100 µA the drawn slave ran at 250 MHz against 831 MHz for the schematic. The split floorplan keeps only the tuning path interleaved and puts every phase inside a compact core, which brought the phases to 12.3 to 14.6 fF and the slave to 435 MHz (commit 13d486e).

**Drain-to-source coupling inside the devices.** With the generator's full metal1 over each contact, a 4 µm PMOS alone extracts 0.66 fF from drain to source. Metal1 on a fifth of the contact, at the via's end, brings it to 0.35 fF.

**Via of a narrow device against its gate contact.** On the 0.42 and 0.84 µm keepers the source-drain via1 pad came within 0.065 µm of the gate contact's metal1 (met1.2, 160 errors). The via now sits at the far end of the contact on every device under 1 µm wide.

**Latch-up distance in the core.** With taps only at the core's ends, the middle devices were more than 15 µm from a tap (LU.2, LU.3). A tap column now stands between stages 1 and 3.

**Metal1 notch at the gate's via.** The gate's metal1 step was 0.26 µm tall and the via1 pad on it 0.36 µm, which left a notch (met1.2). The step is now as tall as the pad.

**Source of an outer-gated device left open.** Moving a hold's gate contact to the outer side and also moving the generator's source metal1 to the gate channel's end left the source via on bare local interconnect, and LVS found the holds' sources open. The source metal1 now stays at the outer end, under the via.

**Source step against the gate via.** An outer-gated device's source steps aside on metal2. At 0.40 µm from the column's centre its via2 pad came 0.13 µm from the gate's metal2 (met2.2). The step is now 0.43 µm.

**First floorplan, in order of discovery.** Writing each cell with `save build/layout/NAME` made Magic name the cell by its whole path, so the script changes into `build/layout` and saves by name. A second run loaded the cells of the first and drew over them, so the script deletes the old `.mag` and `.gds` files first. The generator's unused gate contact had a metal1 pad under the minimum area (m1.6). Metal3 tracks with their connections at one x were under the metal3 minimum area, so tracks are at least 0.8 µm long. The enable blocks' drops ran beside the slots' own (met4.2), the cap connector shorted ictl to vdd and vss once stripes moved (LVS), and a trimmed en stripe left the cap's bottom plate open (LVS). Taking each ring's stages round in slot order gave phases of 36 to 74 fF (commit b1663b3). With the supply track on the slot's outer edge the coupling between the rings reached 110 ppm, and vss shield tracks brought it to 46 ppm.

## Cost

The whole `signoff run signoff/rings.toml -j 2`, with the planted fault's rerun of LVS, took 75 s of wall time and 118 s of user CPU on commit ee0a250 with the machine shared. Each corner's frequency deck reported 8.66 to 13.49 s of analysis time in its `run.log` (row ring_pair_freq_cpu, printed by `layout/run_cpu.py`), and the coupling bench under 0.01 s.

## Mirrored routes on the first ring

In the first split floorplan each core slid along x on its own, so the routes from the slots to the cores differed between the rings. The rails of the four stages carried 74.4 fF on the master and 81.1 fF on the slave for `rail_p` and 65.3 and 59.2 fF for `rail_n`, up to 3.4 fF in one stage, and `vdd_m` and `vdd_s` 16.2 fF apart. On the schematic slave at 150 µA those rails moved the slave 0.245 % fast in every sample, half of the matching budget. The cores now share one x, each stripe of a slot runs through the whole slot, and every bus track spans the drops of both rings, so every net of the master carries the wiring of its slave counterpart. The device sizes of every group stand in one table at the head of the script, which the drawing code reads, so a re-sized schematic is a change of that table.

The coupling reader (`layout/coupling.py`) prints every net of the master beside its slave counterpart, the ports by name and the inner nets as `xmaster_*` against `xslave_*`, and gives the largest difference as `mirror_diff_ff`. A net without a counterpart in the other ring stops the reader. The project row `ring_mirror_wiring` of `signoff/rings.toml` holds that difference to 0.5 fF.

`signoff run signoff/rings.toml -j 2` on the mirrored cell ended in SIGNOFF PASS (DRC clean in both decks, LVS matched, the strap fault caught). The largest difference is 0.303 fF, on `ictl` (77.59 fF on the master against 77.89 fF on the slave), every phase of the two rings agrees to the last printed digit (12.29 to 14.61 fF), the largest coupling between the rings is 58.6 ppm (4.55 aF from `ictl_m` to `vdd_s`), the cell is still 19520 µm², and the slave at 100 µA reads 436.3 to 454.3 MHz over the three corners, inside the frequency row's 385 to 490 MHz (extracted, capacitance only, with `.venv/bin/python layout/coupling.py build/extracted/ring_pair.spice` after `signoff extract signoff/rings.toml ring_pair`).

