# LNA bias layout

lna_bias is drawn by layout/lna_bias.py (`make layout`) from circuits/lna_bias.sp in the row scheme of layout/rows.py (below): one top cell, lna_bias, 162.2 x 121.3 um, with the 32 devices of the schematic as 68 drawn units and four dummies. layout/plot_layout.py draws doc/lna_bias.png from the GDS.

![lna_bias](../lna_bias.png)

## Row scheme

layout/rows.py flattens the schematic to the kit's devices (layout/netlist.py), makes each device size once with Magic's generators and places and wires them with klayout.db. Every device hangs from the top of its row, above the row's rails (vss on metal1 and metal2, vdd on metal2), inside a guard ring of its own. Every terminal is strapped on metal1, a supply terminal down to its rail and any other net up to its own metal2 track in the channel above the row. A net with tracks in more than one row gets one vertical metal3 column near the middle of its straps. lna_bias is drawn without track packing. A row is a list of groups, and each group has its pfets in one n-well on the left and its nfets and resistors on the right.

| Item | Drawn |
|---|---|
| Transistor | one finger up to 6.5 um, a wider device one multi-finger unit with an odd number of equal fingers |
| Terminal strap | metal1 over the side of the device's own guard ring |
| Signal track | metal2 0.28 um, spaced 0.52 um, from the net's first tap to its last |
| Column | metal3 0.4 um on a 0.8 um pitch |
| Supply band | metal4 (vdd) and metal5 (vss) over the device area of every row, tied to the rails by via stacks |

LVS merges the parallel units and the series segments, while the extracted netlist keeps them apart. A strap over a ring crosses only local interconnect, so a transistor must never have a source or drain on the supply of the other ring type (rows.py refuses it).

## Floorplan

| Row | Content |
|---|---|
| strip | the 39 x 39 um bypass cap xcbyp, vbp on its top plate and vdd on its bottom plate |
| 0 | power-down inverter, start-up, power-down clamps, the rest-level chain of vbp, xrs and xrr |
| 1 | the headers xhead1 to xhead3 with the core mirror and xp3, then xhead5, xp4 and xqoff, then xhead4 and xrp |
| 2 | the core nfets with the output mirrors, then xrn |

The bottom plate of xcbyp is strapped on metal3 to the first row's vdd rail, and its top plate goes up on metal4 and metal3 to the vbp track of that row. Both resistors (1 x 9 um and 1 x 7 um) are drawn whole.

## Matching

Each matched set is drawn as units of the smallest device's width, all in one row and in a symmetric order, so that every device with an even number of units has its centroid at the centre of the set. The nfet set and the pfet mirror end in a dummy unit at each side, with every terminal on its body's supply, so that their outer units see the same neighbours as the inner ones. LVS drops the dummies, and the extracted netlist keeps them as off devices.

| Set | Units, left to right | Ratio drawn |
|---|---|---|
| core nfets and output mirrors, nfet_01v8_lvt 2/0.15 | xn3 xn2 xn3 xn4 xn3 xn2 xn3 xn1 xn3 xn2 xn3 xn4 xn3 xn2 xn3 | xn1 : xn2 : xn4 : xn3 = 1 : 4 : 2 : 8, exact |
| core mirror and gate-line diode, pfet_01v8_lvt at 0.35 | xp3 x4, xp1, xp2, xp3 x4 | xp1 : xp2 = 1 : 1, xp3 as 8 units of 0.78 um |
| headers, pfet_01v8 at 0.18 | xhead3 x4, xhead1, xhead2, xhead3 x4 | xhead1 : xhead2 = 1 : 1, xhead3 as 8 units of 0.625 um |

xn1 is the one odd device of the nfet set, so it sits in the middle and all four devices share one centroid. xp1 and xp2 are one unit each (0.75 um, the pfet's 0.42 um minimum rules out halves), so they sit side by side in the middle, one unit pitch apart and symmetric about the centre of xp3. xp4 and xrp (length 1 um) and xhn (length 4 um) have lengths of their own and are drawn as plain units.

The schematic's xp3 is 6.25 um, 8.33 times xp1, and xhead3 is 5 um, 7.94 times xhead1, so neither is a whole number of the smaller device's units. The script draws them as 8 units of 0.78 um (6.24 um in all) and 8 units of 0.625 um, and says so when it runs. xp3's width trims the LNA current for power margin, so the drawing keeps it and does not round it to 8 units of xp1.

## Ports

| Port | Layer | Where |
|---|---|---|
| vbp, vbq, vbf | metal2, 1 um | right edge, toward the slice array's bias pins at its left end |
| pd | metal2 | left edge |
| vdd | metal4 | top of both trunks |
| vss | metal5 | top of both trunks |

vbp leaves on the first row's track, where the bypass cap lands, and reaches xp3 and xn3 in rows 1 and 2 through its column.

## Line resistance

`make layout` prints the supply figures for the widest device on each supply of each row.

| Row | Device | vdd (ohm) | Device | vss (ohm) |
|---|---|---|---|---|
| 0 | xpdp | 4.98 | xsn | 5.18 |
| 1 | xhead4 | 2.25 | | |
| 2 | | | xn3 | 0.45 |

The script also prints each output's metal resistance from its pin to its farthest strap, through its track, its column (1 um of metal3 for the bias lines) and the track of the farthest row.

| Line | Pin to the farthest strap (ohm) | Farthest strap in row |
|---|---|---|
| vbp | 20.3 | 2 (xn3) |
| vbq | 17.6 | 2 (xn4) |
| vbf | 14.9 | 1 (xrp) |
| pd | 44.0 | 1 |

The LNA and follower gates that these lines feed draw no DC current, so only the diode currents flow in them, between devices of the block, and the pins sit on branches that carry none.

## Parasitics

The pex check gives lna_bias.wiring_fF = 1377 fF. The bias lines below are summed from build/extracted/lna_bias.spice of `signoff extract signoff/lna_bias.toml lna_bias` on this drawing.

| Net | Total (fF) | To vdd and vss (fF) | Largest coupling (fF) |
|---|---|---|---|
| vbp | 251 | 205 (151 to vdd, 54 to vss) | 8.0 to vhs, 7.9 to ns |
| vbq | 52 | 29 | 6.2 to vbf |
| vbf | 48 | 28 | 8.1 to vrs, 6.2 to vbq |
| pd | 56 | 29 | 8.5 to vd3 |

Most of vbp's capacitance to vdd is the fringe of xcbyp's top plate over its own bottom plate, in parallel with the 3 pF it bypasses.

## What the matched units move

The drawing holds the nfet mirrors as 2 um units, but the schematic gives xn2, xn3 and xn4 as single devices of 8, 16 and 4 um. In the kit's models the threshold of nfet_01v8_lvt moves with the finger's width, so the two are different circuits. DC operating points of lna_bias alone with pd low (scratch decks on the continuous models):

| Netlist | vbp at tt | vbq at tt | vbf at tt | vbp at ss_cold | vbp at ff_hot |
|---|---|---|---|---|---|
| schematic | 0.588 V | 0.638 V | 1.090 V | 0.424 V | 0.670 V |
| schematic with xn2, xn3 and xn4 as 2 um units | 0.736 V | 0.729 V | 0.982 V | 0.654 V | 0.732 V |
| build/extracted/lna_bias.spice | 0.736 V | 0.730 V | 0.993 V | | |

So the extraction follows the units, and the schematic's corner spread of vbp relied on the width difference between xn1 and the larger nfets. With units, vbp sits 148 mV higher at tt and 230 mV higher at ss_cold, which would take most of the LNA current away at the cold corner. A shorter xrs (5 um instead of 9 um) with nine xn3 units brings tt back within 11 mV (0.599 V), but ss_cold stays at 0.546 V. The reference has to be resized on the units before the element can run on the drawn block, and that is why signoff/piquad.toml still simulates the schematic.

## Results

`signoff run signoff/lna_bias.toml` ends in SIGNOFF PASS on this drawing: DRC clean in KLayout's deck and Magic's full rules, 32 devices and 6 ports matched, 1377 fF of wiring, and bias_settle at 94.8, 165.5 and 54.5 ns at tt, ss_cold and ff_hot (benches/bias.sp on the extracted block, lines loaded by the fifteen schematic slices and the extracted line capacitance).

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| DRC failed m1.3ab and met1.3b (0.28 um from metal1 wider than 3 um) | the gate straps of the long pfets (xhp1, xhp2 at 20 um, xsp at 4 um) took the gate contact's full width, and the ring pads of the 4 um nfets were 5.4 um wide | gate straps and ring pads are at most 2 um wide |
| DRC failed capm.11 and capm.2b_a at xcbyp | the via3 landing of the top-plate strap sat 0.9 um from the MIM | the landing sits 1.7 um above the plate |
