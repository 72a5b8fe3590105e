# Ring pair layout

The master and slave rings are drawn as one cell, `ring_pair`, by `layout/ring_pair.tcl`. The script places the kit's Magic device generators (`sky130::sky130_fd_pr__*_draw`), one device cell for each size, and draws every wire of the cell by hand-placed tracks. `make layout` writes `build/layout/ring_pair.gds`, and `make layout-png` draws `doc/img/ring_pair_layout.png` from it with the `klayout` module. The cell is signed off by `signoff run signoff/rings.toml` (DRC in the kit's KLayout deck and Magic's full rules, LVS against `circuits/ring_pair.spice`, capacitance extraction, and two rows on the extracted cell).

## Floorplan

Eight stage slots stand in one row between two end cells, in the order end, M0, S0, S1, M1, M3, S3, S2, M2, end (M for the master, S for the slave, digit for the stage). The centroid of each ring's slots is the centre of the array. Every slot is the same cell, `ring_slot`, which holds one stage's fourteen devices, two of the eight fingers of its ring's control diode, and the hold and dummy devices on the stage's two outputs. The slot's nets reach the level above only on metal4 stripes, so the same cell serves both rings.

Inside a slot the rows and channels are stacked as follows, from the bottom.

| part | contents |
|---|---|
| NMOS source-drain channel | metal3 tracks vss, vbn, rail_n, out_n, out_p |
| NMOS row | bias and tail mirrors, the bias switch, inverters, keepers, hold, dummy |
| shared gate channel | PMOS gates from above and NMOS gates from below, on ten tracks |
| PMOS row | control diode fingers, stage mirror, tail, bias switch, inverters, keepers, hold, dummy |
| PMOS source-drain channel | out_p, out_n, rail_p, vbn, bias_d, ictl, vdd, and a vss shield track on top |

Every terminal is taken up or down on a metal2 vertical to its track, and metal4 stripes join a net's tracks. The PMOS and NMOS devices of a column share one x position, and a column's two gates are either the same net or a PMOS gate on a track above the NMOS gate's, so the two gate verticals never meet. The stripes stand over the mean x of their own terminals, at least 1.8 µm apart.

The end cells carry shorted dummies (every terminal on vdd_m or vss) on the same rows as the slots. Netgen drops them.

The master's bus runs above the array and the slave's below it. Each bus has a vss shield track next to the array, then the eight phase tracks at a 2.4 µm pitch in the order ph0 to ph3 and ph7 to ph4, then en_b, en, ictl and vdd at 1.4 µm. With that order every stage's two outputs sit at the same mean height. The stages go round each ring in hops of 3 and 4 slots (master) and 1 and 4 slots (slave), and every phase track of both rings is drawn as long as the longest hop, so each stage drives the same wire.

Each ring's enable inverter and start-charge cap form a small block, `ring_enable`, placed beyond its own bus. The master's stands above its bus over the slave slots S0 and S1, and the slave's below its bus over the master slots M1 and M3, where no stripe of the same ring reaches the bus. The MIM cap's bottom plate takes en on a metal3 strap and its top plate takes the ictl stripe on metal4.

## Shields and supplies

A vss fence stands between every two slots: a substrate tap with walls on metal1 to metal4, joined to both vss shield tracks. Each slot has its own n-well, tied to its ring's vdd by n-taps at both row ends, and p-taps at both ends of the NMOS row. The master's stripes reach only the upper bus and the slave's only the lower one, and a slot's outermost tracks are vss. There is one vss net for both rings' substrate taps, and vdd_m and vdd_s are separate.

| port | layer, place |
|---|---|
| ictl_m, en_m, pm0 to pm7, vdd_m | metal3 tracks of the upper bus |
| ictl_s, en_s, ps0 to ps7, vdd_s | metal3 tracks of the lower bus |
| vss | metal3 shield track of the upper bus |

## Figures

The figures below come from `signoff run signoff/rings.toml` on commit e7f5e4a (extracted, capacitance only), and the capacitances from `signoff extract signoff/rings.toml ring_pair` with `.venv/bin/python layout/coupling.py build/extracted/ring_pair.spice` on the same commit. The wiring capacitance of a net is the sum of every extracted capacitor on it, to ground and to other nets.

| figure | drawn pair | earlier estimate |
|---|---|---|
| size | 244.9 µm by 122.7 µm, 30052 µm² | |
| ictl_m and ictl_s wiring | 105.6 fF and 104.4 fF | 20 fF |
| master phase wiring, pm0 to pm7 | 31.3 to 34.6 fF | 10 fF |
| slave phase wiring, ps0 to ps7 | 31.3 to 34.3 fF | 10 fF |
| largest coupling between the rings | 46 ppm (1.5 aF from pm0 to vdd_s) | below 100 ppm |
| slave free-running at 100 µA, typical, slow, fast | 250.3, 250.5, 256.9 MHz | schematic 830.9, 804.5, 862.8 MHz |

The schematic figures are the same deck on the schematic (`signoff sim signoff/rings.toml ring_pair_freq --corner C --schematic`). A copy of the deck with 14.5 fF on each slave phase, the earlier 10 fF estimate beside the deck's own 4.5 fF, read 498.1 MHz on the schematic at typical, and with 37.5 fF read 255.1 MHz, so the phase wiring alone accounts for the drop. At a given control current the drawn slave runs at about half the frequency that the ring was sized for. More current does not make it up, because the tails run out of headroom: copies of the deck with 128 and 200 µA read 301.2 and 407.9 MHz at typical and 294.9 and 379.2 MHz at slow (extracted, commit ab6af82).

About half of a phase's wiring lies inside the slots. A one-off Magic extraction of `ring_slot` alone on the same commit (flattened, every capacitor kept) gave 13.0 and 14.2 fF on the stage's two output nets and 2.3 fF on each input net. The rest is the bus track of about 110 µm and the metal4 drops to it. A metal3 line 100 µm long and 0.34 µm wide, alone in a test cell, extracts to 8.6 fF.

The frequency row holds the extracted slave between 225 and 285 MHz at every corner, about 10 % either side of the three corners' figures, so a few femtofarads more or less on every phase, or a stage that stops switching, leaves the band. The coupling row holds the largest coupling between the rings at 100 ppm.

## Layout failures met

**Cells named after their path.** Writing each cell with `save build/layout/NAME` made Magic name the cell by the whole path, and the GDS had no cell `ring_pair`. The script now changes into `build/layout` and saves by name.

**Stale cells drawn over.** A second run loaded the cells written by the first and drew over them, which gave thousands of DRC errors. The script deletes the old `.mag` and `.gds` files before drawing.

**Gate contact below the metal1 minimum area.** The generator draws both gate contacts of a device, and the unused one's metal1 pad (0.29 by 0.23 µm) is below the 0.083 µm² minimum (m1.6, 120 errors). The script widens that pad to 0.36 by 0.26 µm.

**Metal3 tracks too short.** A track whose connections share one x was 0.5 µm long, under the metal3 minimum area. Tracks are now at least 0.8 µm long.

**Stripes of the enable block on the master's drops.** The first enable block sat above master slots, and its metal4 drops ran beside the slots' own drops (met4.2). Each enable block now sits over the other ring's slots.

**Cap connector across other stripes.** Once stripes were placed over their own terminals, the enable block's ictl stripe was no longer the rightmost, and the metal4 connector to the cap's top plate shorted ictl to vdd and vss (LVS). The ictl stripe is now pinned to the block's right edge.

**Cap strap off its stripe.** Trimming each stripe to its own tracks left the en stripe short of the strap to the cap's bottom plate (LVS, an unmatched bottom plate). A metal4 link joins them.

**Unequal phase loads.** The first floorplan took each ring's stages round in slot order, so one phase of each stage pair ran across the whole array: the phases carried 36 to 74 fF (commit b1663b3). The stage order now gives hops of 3 and 4 slots (master) and 1 and 4 (slave), every phase track is drawn to the same length, and the phase pitch is wider.

**Coupling between the rings above the limit.** With the supply track moved to the slot's outer edge and the stripes running the full slot height, the largest coupling reached 110 ppm (ictl_m to vdd_s). A vss shield track now runs along the slot's upper edge, the stripes end at their own tracks, and the buses stand 3 µm from the array, which gave 56 ppm and then 46 ppm.

## Cost

The whole `signoff run signoff/rings.toml`, with the planted fault's rerun of LVS, took 57 s of user CPU on commit e7f5e4a and 84 s on commit aa6ee24 (same geometry) with the machine shared. In the latter each corner's frequency deck reported 21.1 to 22.3 s of analysis time in its `run.log` (row ring_pair_freq_cpu, printed by `layout/run_cpu.py`), and the coupling bench under 0.01 s.
