# Ring pair layout

The master and slave rings are drawn as one cell, `ring_pair`, by `layout/ring_pair.tcl`. The script places the kit's Magic device generators (`sky130::sky130_fd_pr__*_draw`), one device cell for each size and contact style, and draws every wire of the cell by hand-placed tracks. `make layout` writes `build/layout/ring_pair.gds`, and `make layout-png` draws `doc/img/ring_pair_layout.png` from it with the `klayout` module. The cell is signed off by `signoff run signoff/rings.toml` (DRC in the kit's KLayout deck and Magic's full rules, LVS against `circuits/ring_pair.spice`, capacitance extraction, and two rows on the extracted cell).

## Floorplan

The cell keeps the two kinds of device apart. The tuning path of both rings (control diode fingers, stage bias mirrors `xbias_p` and `xbias_n`, bias switches, `xbias_off` and the tails `xtail_p` and `xtail_n`) forms one interleaved array across the middle of the cell, because it sets the match between the rings. The phase-node devices of each ring (inverters, keepers, holds, phase dummies and the enable inverter) form one compact core, the master's above the array and the slave's below it, mirrored about the array's centre line. Between each core and the array runs that ring's bus, so the distance from a stage's tails to its inverters is carried by the stage's rail_p and rail_n wires, where extra capacitance does no harm, and the phases stay inside the core.

### Tuning array

Eight slots stand in one row between two end cells, in the order end, M0, S0, S1, M1, M3, S3, S2, M2, end (M for the master, S for the slave, digit for the stage), so the centroid of each ring's slots is the centre of the array. Every slot is the same cell, `ring_tune`, which holds one stage's tuning devices and two of the eight fingers of its ring's control diode. The end cells carry shorted dummies on the same rows, which Netgen drops. A vss fence (a substrate tap with walls on metal1 to metal4, tied to both buses' shield tracks) stands between every two slots.

| part of `ring_tune`, from the bottom | contents |
|---|---|
| NMOS source-drain channel | metal3 tracks vss, vbn, rail_n |
| NMOS row | `xbias_n`, `xtail_n`, `xbias_off` |
| gate channel | vbn, en_b, ictl |
| PMOS row | diode fingers, `xbias_p`, `xtail_p`, bias switch |
| PMOS source-drain channel | rail_p, vbn, bias_d, ictl, vdd, and a vss shield track on top |

A slot's nets leave it only on metal4 stripes, and the level above drops each stripe onto its ring's bus: the master's slots and the end cells reach the upper bus and the slave's slots the lower one. The slot's rail_p and rail_n go to the bus tracks of its own stage.

### Buses

From the array outward each bus carries a vss shield track, ictl, vdd, en_b, rail_p0 to rail_p3, rail_n0 to rail_n3 and en. ictl stands 2.4 µm from its neighbours and every other track 1.4 µm, because ictl's wiring loads the control node. ictl, which only the array takes, is nearest the array, and en, which only the core and the start-charge cap take, is furthest. The script keeps a list of the metal4 drops onto each bus and stops with an error when two nets' drops meet. Both cores stand at one x, the first at which neither core's drops meet the array's drops of either ring, so the two rings' routes from their slots to their cores are mirror images about the array's centre line.

### Core

`ring_core` holds the four stages side by side in the order 0, 1, 3, 2, stages 0 and 1 mirrored, with a tap column between stages 1 and 3 and the enable inverter at the end. Each stage has six columns, each a PMOS over an NMOS with the same drain net: inverter a, inverter b, hold and dummy of out_n, keeper a, dummy and hold of out_p, keeper b. With this order every phase track spans 14 to 19 µm.

The drains of the phase devices face the gate channel between the rows. Each column's PMOS and NMOS drains are joined by one metal2 vertical through the channel, with a via onto the phase's metal3 track there. Each gate leaves its contact on metal1, runs 0.3 µm off the gate's centre to keep clear of the drain's metal2, and reaches its track through stacked vias. The sources face the outer channels. The holds and the enable inverter take their gates from the outer channels instead (en in the PMOS channel and en_b in the NMOS channel), so the gate channel carries only the phases and a short piece of en_b.

| core channel, from the bottom | tracks |
|---|---|
| NMOS source-drain channel | vss, en, en_b, rail_n0, rail_n1 and rail_n3 on one lane, rail_n2 |
| gate channel | ph1; ph0, ph2 and en_b; ph3; ph4 and ph6; ph5; ph7 |
| PMOS source-drain channel | rail_p0 to rail_p3 on one lane, vdd, en |

The lanes of the gate channel are set by hand so that a stage's two outputs never lie on adjacent lanes. With the gate runs under their vias, that cut the coupling between a stage's two outputs from 4.4 to 4.8 fF (commit 2b15cbc) to 2.6 to 3.3 fF (commit 13d486e). Each phase's metal4 stripe runs from its lane to the core's outer edge, where the port is, so the clock buffers can abut there.

Every device has one gate contact, on the side of its gate, and on devices 1.5 µm wide or more the generator's metal1 covers only a fifth of each source and drain contact, at the end where its via lands. On a 4 µm PMOS that takes the extracted drain-to-source capacitance from 0.66 to 0.35 fF.

Each ring's start-charge cap stands left of its core. Its top plate contact and its bottom plate's metal4 tab are dropped onto the bus's ictl and en tracks.

## Shields and supplies

Each block has its own n-well, tied to its ring's vdd by n-taps at both row ends (and, in the core, in the tap column), with p-taps beside them on the NMOS row. The two rings' wires meet only across the array, where the vss fences, the slots' vss shield tracks and the buses' vss tracks stand between them. There is one vss net for both rings' substrate taps, and vdd_m and vdd_s are separate.

| port | layer, place |
|---|---|
| ictl_m, en_m, vdd_m | metal3 tracks of the upper bus |
| pm0 to pm7 | metal4 at the top edge of the master core |
| ictl_s, en_s, vdd_s | metal3 tracks of the lower bus |
| ps0 to ps7 | metal4 at the bottom edge of the slave core |
| vss | metal3 shield track of the upper bus |

## Figures

The capacitances come from `signoff extract signoff/rings.toml ring_pair` and `.venv/bin/python layout/coupling.py build/extracted/ring_pair.spice` on commit 13d486e (extracted, capacitance only; the reader prints every phase from commit 3d113bd, on the same geometry). The wiring capacitance of a net is the sum of every extracted capacitor on it, to ground and to other nets. The frequencies come from `signoff run signoff/rings.toml` on commit 221fed4 (same geometry), and the schematic's from `signoff sim signoff/rings.toml ring_pair_freq --corner typical,slow,fast --schematic` on the same commit.

| figure | split floorplan | first floorplan (commit e7f5e4a) | target |
|---|---|---|---|
| size | 181.1 µm by 107.8 µm, 19520 µm² | 244.9 µm by 122.7 µm, 30052 µm² | |
| ictl_m and ictl_s wiring | 71.0 and 71.9 fF | 105.6 and 104.4 fF | 60 fF |
| phase wiring, ph0 to ph7 (both rings alike) | 12.29, 13.63, 12.59, 14.48, 12.48, 14.61, 12.47, 13.29 fF | 31.3 to 34.6 fF | 4 fF |
| spread over a ring's eight phases | 2.32 fF | 3.3 fF (master), 3.0 fF (slave) | 1 fF |
| largest coupling between the rings | 54.9 ppm (3.9 aF from ictl_m to vdd_s) | 46 ppm | 100 ppm |
| slave free-running at 100 µA, typical, slow, fast | 435.5, 429.7, 445.8 MHz | 250.3, 250.5, 256.9 MHz | |
| ratio to the schematic (830.9, 804.5, 862.8 MHz) | 0.524, 0.534, 0.517 | 0.30 | |

The two rings' phases match exactly, since the slave core is the master core mirrored. The frequency row holds the extracted slave between 385 and 490 MHz at every corner, about 10 % either side of the three corners' figures, so a femtofarad or two more or less on every phase, or a stage that stops switching, leaves the band.

## What limits the phase load

About 2.7 fF of each phase is in the generator's device cells themselves (the contacts, local interconnect and metal1 on each drain and gate), estimated by extracting the device cells alone in Magic. Extractions of copies of the core cell with parts erased put about 1 fF on each of a phase's three drain columns, whose metal2 vertical crosses all six lanes of the gate channel, and about 2 fF on its track. A copy of the script that labels each port on its lane, without the metal4 run to the core's edge, read 1.2 to 1.4 fF less on every phase. None of these copies is kept. The phases that hop between stages 1 and 2 and between stages 3 and 0 cross a whole intermediate stage, which is why ph1, ph3, ph5 and ph7 carry 0.7 to 2.3 fF more than the others. A single row of four stages always has two such hops. The 4 fF target needs stages drawn as abutting cells, with each stage's outputs next to the next stage's inputs on metal1, not the channel-routed blocks of this script.

Of ictl's 71 fF, about 28 fF are the 56 gate fingers of the control diode, the stage mirrors and the tails (about 0.5 fF a finger in the device cell alone), and about 5 fF the diode's drain contacts. The rest is each slot's gate track and stripe and the bus track, about 150 µm long because the master's slots span the array.

## Layout failures met

**Phase wiring of the first floorplan.** The first floorplan put each stage's fourteen devices in one of eight interleaved slots, so every phase ran from its slot to a 110 µm bus track and back into two other slots. The phases carried 31 to 35 fF and each ictl 105 fF (commit e7f5e4a). About half of a phase was the bus track and the rest its three tracks and metal4 stripe inside each slot, 13 to 14 fF. At 100 µA the drawn slave ran at 250 MHz against 831 MHz for the schematic. The split floorplan keeps only the tuning path interleaved and puts every phase inside a compact core, which brought the phases to 12.3 to 14.6 fF and the slave to 435 MHz (commit 13d486e).

**Drain-to-source coupling inside the devices.** With the generator's full metal1 over each contact, a 4 µm PMOS alone extracts 0.66 fF from drain to source. Metal1 on a fifth of the contact, at the via's end, brings it to 0.35 fF.

**Via of a narrow device against its gate contact.** On the 0.42 and 0.84 µm keepers the source-drain via1 pad came within 0.065 µm of the gate contact's metal1 (met1.2, 160 errors). The via now sits at the far end of the contact on every device under 1 µm wide.

**Latch-up distance in the core.** With taps only at the core's ends, the middle devices were more than 15 µm from a tap (LU.2, LU.3). A tap column now stands between stages 1 and 3.

**Metal1 notch at the gate's via.** The gate's metal1 step was 0.26 µm tall and the via1 pad on it 0.36 µm, which left a notch (met1.2). The step is now as tall as the pad.

**Source of an outer-gated device left open.** Moving a hold's gate contact to the outer side and also moving the generator's source metal1 to the gate channel's end left the source via on bare local interconnect, and LVS found the holds' sources open. The source metal1 now stays at the outer end, under the via.

**Source step against the gate via.** An outer-gated device's source steps aside on metal2. At 0.40 µm from the column's centre its via2 pad came 0.13 µm from the gate's metal2 (met2.2). The step is now 0.43 µm.

**First floorplan, in order of discovery.** Writing each cell with `save build/layout/NAME` made Magic name the cell by its whole path, so the script changes into `build/layout` and saves by name. A second run loaded the cells of the first and drew over them, so the script deletes the old `.mag` and `.gds` files first. The generator's unused gate contact had a metal1 pad under the minimum area (m1.6). Metal3 tracks with their connections at one x were under the metal3 minimum area, so tracks are at least 0.8 µm long. The enable blocks' drops ran beside the slots' own (met4.2), the cap connector shorted ictl to vdd and vss once stripes moved (LVS), and a trimmed en stripe left the cap's bottom plate open (LVS). Taking each ring's stages round in slot order gave phases of 36 to 74 fF (commit b1663b3). With the supply track on the slot's outer edge the coupling between the rings reached 110 ppm, and vss shield tracks brought it to 46 ppm.

## Cost

The whole `signoff run signoff/rings.toml`, with the planted fault's rerun of LVS, took 32 s of wall time and 77 s of user CPU on commit 221fed4 with the machine shared. Each corner's frequency deck reported 16.0 to 16.6 s of analysis time in its `run.log` (row ring_pair_freq_cpu, printed by `layout/run_cpu.py`), and the coupling bench under 0.01 s.

## Mirrored routes

In the first split floorplan each core slid along x on its own, so the routes from the slots to the cores differed between the rings. The rails of the four stages carried 74.4 fF on the master and 81.1 fF on the slave for `rail_p` and 65.3 and 59.2 fF for `rail_n`, up to 3.4 fF in one stage, and `vdd_m` and `vdd_s` 16.2 fF apart. On the schematic slave at 150 µA those rails moved the slave 0.245 % fast in every sample, half of the matching budget. The cores now share one x, each stripe of a slot runs through the whole slot, and every bus track spans the drops of both rings, so every net of the master carries the wiring of its slave counterpart. The device sizes of every group stand in one table at the head of the script, which the drawing code reads, so a re-sized schematic is a change of that table.

The coupling reader (`layout/coupling.py`) prints every net of the master beside its slave counterpart, the ports by name and the inner nets as `xmaster_*` against `xslave_*`, and gives the largest difference as `mirror_diff_ff`. A net without a counterpart in the other ring stops the reader. The project row `ring_mirror_wiring` of `signoff/rings.toml` holds that difference to 0.5 fF.

`signoff run signoff/rings.toml -j 2` on the mirrored cell ended in SIGNOFF PASS (DRC clean in both decks, LVS matched, the strap fault caught). The largest difference is 0.303 fF, on `ictl` (77.59 fF on the master against 77.89 fF on the slave), every phase of the two rings agrees to the last printed digit (12.29 to 14.61 fF), the largest coupling between the rings is 58.6 ppm (4.55 aF from `ictl_m` to `vdd_s`), the cell is still 19520 µm², and the slave at 100 µA reads 436.3 to 454.3 MHz over the three corners, inside the frequency row's 385 to 490 MHz (extracted, capacitance only, with `.venv/bin/python layout/coupling.py build/extracted/ring_pair.spice` after `signoff extract signoff/rings.toml ring_pair`).

## Scaled ring drawn, not kept

The ring sized by its walk (ring design notes, section Ring scaled for its walk, not kept) was drawn on a copy of the tree that is not kept, by the same script with that ring's sizes in its table. Each ring's bias copy, switch and NMOS bias diode were split over its four tuning slots, so `vbn` and the copy's drain run on the buses, and the slots were ordered M0 S3 S2 M1 S1 M2 M3 S0 so that each slave slot sits where the array's mirror puts its master counterpart. Long tuning units were joined in pairs, wide columns were split by tap columns against latch-up, the array's end cells were tied to vss and dropped onto both buses, and stages 0 and 3 of the core were mirrored so that every stage's inverters face the stage that drives them, which took 4 to 7 fF off most phases. Its rings configuration replaced the frequency band with a row taken from the requirement: the slave with the lane's phase loads (10 fF of wire and 4.5 fF for the clock buffers on each phase) at the coarse DAC's top control current at the slow corner, at least 510 MHz.

That cell ended in SIGNOFF PASS of its rings configuration. It is 216.1 µm by 260.0 µm (56173 µm², 568 extracted devices), carries 75.8 to 91.3 fF on a phase and 307.1 and 306.8 fF on `ictl`, with the largest master-to-slave difference 0.298 fF (`rail_n` of stage 0) and 15.5 ppm of coupling between the rings, and its slave reads 656.5, 674.6 and 710.6 MHz at slow, typical and fast at the coarse DAC's top of 2.4585 mA. Two thirds of a phase's wiring sits on the device cells themselves, and the phases that hop over a whole stage (ph1, ph3, ph5, ph7) carry up to 15 fF more than the others. Stages drawn in two rows would remove the hops and were not tried. The frequency row and the cell come into this tree with the ring that they were drawn for.
