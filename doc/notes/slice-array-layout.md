# Slice array layout

slice_array is drawn by layout/slice_array.py (`make layout`, a few seconds). Magic's sky130 generators make each device once, and klayout.db places them, wires them with straight straps and writes build/gds/slice_array.gds. The array is 809.0 um by 175.0 um: seventeen columns at a pitch of 47.59 um, with the fifteen slices in the order 8 4 8 2 8 4 8 1 8 4 8 2 8 4 8 and a dummy slice at each end. layout/plot_slice_array.py draws doc/slice_array.png from the GDS.

![slice_array](../slice_array.png)

Extraction is capacitance only, so no extracted figure carries the resistance of a long line. The script therefore solves every long line as a resistive ladder from its drawn widths and lengths (layout/line_budget.py), prints the table below and writes no GDS when a budget is missed, so `make layout` fails and names the budget.

## Floorplan

Each column holds one slice, from the bottom up:

| Row | Content |
|---|---|
| Rails | vss on metal1 doubled on metal2, vdd on metal2, along the whole array |
| Devices | the three pfets in one n-well, then the nfets, the three res_high_po and the four mixer switches, each in its generator's guard ring |
| Supply planes | over the rails and the device row: vss on metal3, vdd on metal4 and metal5 |
| Channel | 32 metal2 tracks (below) |
| rf_in band | 12 um of metal5 over slices 1 to 15 |
| Capacitors | the 2 pF coupling MIM (32 x 32 um), with the 0.5 pF pfet-gate MIM (16 x 16 um) above its right half |

Every transistor is drawn with one finger, because the generator leaves the fingers of a multi-finger device unwired. Each guard ring has metal1 on its bottom side only, which is strapped down to its rail (ntap rings to vdd, ptap rings to vss). Source and drain strips jog out of the ring at their top, past the gate contact, to a metal1 strap beside the device. A strap on vdd or vss runs down to its rail, and every other strap runs up into the channel and ends on its track with a via. The capacitor plates come down on metal3 (bottom plate) or on metal4 with a via to metal3 above the rf_in band (top plate), and land on their tracks with via2. The 0.5 pF MIM's two straps pass the 2 pF MIM on its right.

Each slice type is its own cell (slice_g1, slice_g2, slice_g4, slice_g8), since the four mixer outputs of a slice go to its group's tracks. The dummy (slice_dummy) is the same drawing with every terminal on vss, so that LVS drops its devices. The dummies stay in the extracted netlist, where they add only capacitance to vss.

## Channel tracks

The tracks are listed from the bottom. The group outputs, like the LO lines and rf_in, are fed from the middle, so each group output runs only over its own taps.

| Track | Width (um) | Span |
|---|---|---|
| pd, vbp | 0.6 | array |
| pdb, vdi, vsi | 0.5 | slice |
| vss shield | 0.6 | array |
| lo0, lo1, lo2, lo3 | 1.5, spaced 2.0, with 1.5 um of metal3 (lo0, lo2) or metal4 (lo1, lo3) over each | array |
| vss shield | 0.6 | array |
| grp1_0 to grp1_3 | 0.4 | the middle seven pitches (333 um) |
| grp2_* | 2.0 | the group's outer taps (383 um) |
| grp4_* | 3.0 | 573 um |
| grp8_* | 5.5 | 668 um |
| lna_out, mix, gp | 0.5 | slice |
| rf_in | 2.0 | array |
| vss | 1.0 | array |

A group output's resistance a slice is its mean tap voltage over one slice's current, with every slice of the group driving the line at once. Fed from the middle, the one-slice group has its tap next to its pin and sees only its via1 (4.5 ohm), while the others see 16.4 ohm with their via1 and the widths above (grp2, grp4 and grp8 are within 0.01 ohm of each other). The grp1 lines are drawn longer than they need to be, over seven pitches, so that their capacitance a slice comes near that of the other groups. The four outputs of a group have the same length and width.

Each LO line is stitched to its upper strip at every column edge. Neighbouring LO lines use different upper layers and sit 2 um apart, because metal3 strips at 1 um spacing raised each line to 283 to 310 fF (below).

## Upper metal and ports

The supply planes cover the rails and the device row (y 0 to 22.7 um). vdd runs on metal4 and metal5, joined by a grid of via4, and comes down through metal3 landings every 5 um on the vdd rail. vss runs on a metal3 plane with a hole around each vdd landing and comes down to the metal1 and metal2 rails through via2 and via1 every 0.8 um. The two planes overlap over the whole array, and the extraction gives 2.4 pF between vdd and vss.

rf_in reaches each slice through a riser beside the slice's MIM straps (via2 on the rf_in track, metal3 up into the band, via3, a metal4 pad and one via4). The MIM straps cross under the band on metal3, and the top plates change to metal4 only above it, so the band sees no metal4 of mix or gp.

| Port | Layer of the label | Where |
|---|---|---|
| rf_in | metal5 | middle of the band, on the middle slice's riser |
| lo0 to lo3 | metal3 (lo0, lo2), metal4 (lo1, lo3) | the middle slice's gate strap of that phase |
| grp1_0 to grp8_3 | metal2 | the middle slice's output strap of that phase |
| vdd | metal5 | both ends and the middle |
| vss | metal3 | both ends and the middle |
| pd, vbp | metal2 | left end |

The element must connect every port where it is labelled, including all three supply pins, since the budgets below assume those feeds. The extracted netlist does not depend on where a label sits.

## Line budgets

The figures are printed by `make layout` from the sheet resistances of Magic's sky130A tech file (metal1 and metal2 0.125, metal3 and metal4 0.047, metal5 0.029 ohm per square) and its via resistances per cut (via1 4.5, via2 and via3 3.41, via4 0.38 ohm). A slice's branch is the resistance between the line and the slice (its riser on rf_in, its share of the via stacks on the supplies, its via1 on a group output).

| Line | Drawn | End to end (ohm) | A pitch (ohm) | Branch (ohm) |
|---|---|---|---|---|
| rf_in | metal5 12.0 um and metal2 2.0 um | 1.56 | 0.111 | 2.03 |
| vdd | metal5 and metal4 22.7 um, metal2 1.5 um | 0.63 | 0.037 | 0.12 |
| vss | metal3 20.2 um, metal2 and metal1 1.5 um | 1.78 | 0.105 | 0.13 |
| lo0 to lo3 | metal2 and metal3 or metal4, 1.5 um each | 18.4 | 1.08 | |
| grp1_* | metal2 0.4 um over 333 um | 104 | 14.9 | 4.5 |
| grp2_* | metal2 2.0 um over 383 um | 23.9 | 2.97 | 4.5 |
| grp4_* | metal2 3.0 um over 573 um | 23.9 | 1.98 | 4.5 |
| grp8_* | metal2 5.5 um over 668 um | 15.2 | 1.08 | 4.5 |
| pd, vbp | metal2 0.6 um, fed from the left end | 169 | 9.9 | |

| Budget | Definition and inputs | Figure | Limit |
|---|---|---|---|
| rf_in effective series resistance | V_feed / I_total less the fifteen loads in parallel, each slice 750 ohm to AC ground | 0.273 ohm | 1 ohm |
| rf_in slice to slice | (max - min) / mean of the fifteen slice voltages | 0.41% | 0.5% |
| Supply drop to the farthest slice | vdd drop and vss rise of the worst slice, each slice drawing 0.50 mA | 0.76 mV | 10 mV |
| Shared supply path | least transfer resistance between any two slices, vdd and vss | 0.000 ohm | 0.5 ohm |
| Largest transfer resistance of two slices | vdd 0.061 ohm, vss 0.173 ohm | 0.173 ohm | 0.5 ohm |
| LO delay spread between slices | Elmore delay from the pin to each gate tap, with 266 fF spread along the line and 2 fF at each tap | 0.705 ps | 1 ps |
| Group resistance a slice across groups | max - min over the four groups, worst phase | 11.9 ohm | 16.3 ohm |

Both supply rows are gated. The shared path is zero because the middle slice sits on the middle pin, so no resistance is common to every slice. The coupling that the row is about, kick-back from one slice into another through the strap, is the transfer resistance, and its largest value (two neighbouring slices halfway between the pins, on vss) is gated with the same limit.

The slice current of 0.50 mA is from an operating point of one slice with lna_bias at tt (scratch ngspice run). The mixer path of the group row is 816 ohm, the switch's on-resistance at tt (666 ohm with the gate at 1.8 V, same scratch run) plus the crossbar's 150 ohm for one slice, so its 2% is 16.3 ohm. The LO capacitance is lo2's extracted total (the heaviest line, below), and the gate figure is an estimate for a 1 x 0.15 um switch.

## Parasitics

signoff reports 10277 fF of wiring capacitance (slice_array.wiring_fF) for the whole array, against 7467 fF for the first drawing. The long lines carry the following, from build/signoff/slice_array/netlists/slice_array.spice (signoff run below) summed by net:

| Net | Total (fF) | To vss and vdd (fF) | Largest coupling (fF) |
|---|---|---|---|
| rf_in | 1392 | 565 | 28 to grp8_3, and 28 to each slice's gp |
| lo0, lo3 | 259, 263 | 132, 124 | 33 to the next LO line |
| lo1, lo2 | 257, 266 | 97, 103 | 33 to each neighbouring LO line |
| pd | 173 | 97 | 8 to vbp |
| vbp | 172 | 111 | 9 to rf_in |
| grp1_0 to grp1_3 | 52 to 58 | 7 to 21 | 18 to the next output |
| grp2_* | 104 to 109 | 21 to 23 | 21 to 22 |
| grp4_* | 196 to 211 | 46 to 52 | 33 to 34 |
| grp8_* | 361 to 388 | 96 to 105 | 41, and 27 to 28 to rf_in |
| vdd | 2565 | 2447 to vss | 20 to pd |

A slice of group 1, 2, 4 and 8 sees 52 to 58, 52 to 54, 49 to 53 and 45 to 49 fF of its group lines. The first drawing, whose outputs all ran the full array at widths of 0.4 times the slice count, gave 125, 77, 51 and 39 fF a slice, so its capacitance was not equal across the groups.

Most of rf_in's total (about 450 fF) lies between the bottom and the top plate of each 0.5 pF MIM, because Magic adds the plate's fringe to the device. It sits in parallel with the MIM. What loads the port is the 565 fF to the supplies, 190 fF more than the first drawing's 373 fF. The band's area and fringe over the substrate come to about 100 fF by the tech file's coefficients, and its fringe to the vss track below it and to the vss straps accounts for much of the rest. rf_in also couples to every group output where its metal1 straps cross under the group tracks, in proportion to the track's width (about 3 fF a slice for groups 2, 4 and 8, and 1.7 fF for group 1).

Each LO line carries 257 to 266 fF, against 190 to 203 fF on the first drawing and the 0.12 pF on each LO line of benches/lo_align.sp. The LO sweep (`make lo-sweep`, element on the extracted array) runs the clock_gen drivers on this load at LO 800 MHz: the least gap between one LO phase falling and the next rising at mid-supply is 44.0, 82.4 and 25.3 ps at tt, ss_cold and ff_hot, against the plan's 10 ps at ss_cold, with 9.61, 8.94 and 8.21 dB of gain at code 0x00. lo_align has not been run with this load. At LO 800 MHz and 1.8 V the extra 65 fF a line comes to about 0.7 mW over the four lines by C V^2 f, and the power bench reads 0.56 mW more than on the first drawing (Results).

## Results

`signoff run signoff/slice_array.toml` ends in SIGNOFF PASS, with the planted fault of crossed LO lines (tests/faults/crossed_lo_lines.patch) caught by LVS.

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| DRC, KLayout deck and Magic full rules | clean | | |
| LVS | 225 devices and 25 ports match | | |
| array_s11, at most -10 dB | -21.91 dB | -21.29 dB | -20.06 dB |

The first drawing gave -24.86, -25.05 and -22.37 dB. We put the 2 to 3 dB lost down to the added capacitance of rf_in to the supplies, the largest change on that net, but no run has separated it.

In the whole element at tt (element bench, signoff sim with the extracted array and every other block as its schematic, scratch run), the conversion gain at the maximum-amplitude codes is 10.08 to 10.09 dB, the rotation error 0.032 deg and S11 -20.1 to -19.4 dB. The first drawing gave 10.40 dB and 0.029 deg in the CI run, so the redrawn array costs about 0.31 dB of gain. Both come from the committed bench, whose figure at one code can move by about 0.1 dB with the netlist alone (Ladder run). Its extra capacitance on rf_in and on the LO lines are the likely causes, and no run has separated them. The LO sweep gives code 0x00 at LO 600 MHz on the redrawn array as 10.08, 10.23 and 8.58 dB at tt, ss_cold and ff_hot (`make lo-sweep`), and the CI run gives the element bench at every corner (README).

| Bench at tt, extracted array (signoff sim, scratch runs) | Redrawn array | First drawing | Limit |
|---|---|---|---|
| element: conversion gain at the maximum-amplitude codes | 10.08 to 10.09 dB | 10.40 dB | at least 6 dB |
| element: rotation error | 0.032 deg | 0.029 deg | at most 5 deg |
| element: S11 of the four codes | -20.1 to -19.4 dB | -22.9 to -21.8 dB | |
| power, LO 800 MHz | 18.97 mW | 18.41 mW | at most 20 mW |
| noise, DSB estimate | 7.28 dB | 7.18 dB | at most 9 dB |

The first drawing's figures are from the CI run, except its element S11, which is from an earlier run of the same bench. The power row keeps 1.03 mW of the 1.59 mW margin it had.

## Ladder run

The schematic array was run with the drawn rf_in, vdd and vss resistances as a ladder (scratch copy of the project with circuits/slice_array.sp replaced, signoff sim --schematic) against the same schematic without them. The ladder has one node a slice pitch on each line: rf_in at 0.1107 ohm a pitch fed at the middle slice, with 1.95 ohm in each slice's branch, vdd at 0.0373 ohm and vss at 0.1050 ohm a pitch with 1.5 pitches to each end pin, a pin on the middle slice, and 0.123 and 0.134 ohm branches. The rf_in branch of 1.95 ohm is from a first cut of the table, and the drawn riser and track give 2.03 ohm.

The element rows use a scratch copy of the element bench with a 200 ns window (one whole 5 MHz baseband period) in place of 40 ns, for the reason given below.

| Figure | Corner | Without | With the ladder | Moved | Allowed |
|---|---|---|---|---|---|
| element gain at the four codes (dB) | tt | 11.137, 11.134, 11.133, 11.140 | 11.098, 11.102, 11.096, 11.100 | -0.039, -0.033, -0.037, -0.040 | 0.1 |
| element gain at the four codes (dB) | ff_hot | 9.583, 9.591, 9.583, 9.579 | 9.550, 9.553, 9.557, 9.547 | -0.033, -0.038, -0.026, -0.032 | 0.1 |
| element S11 (dB) | tt | -25.78 to -25.77 | -26.07 to -26.04 | 0.28 | 1 |
| element S11 (dB) | ff_hot | -25.86 to -25.84 | -26.19 to -26.18 | 0.34 | 1 |
| noise figure (dB) | tt | 7.163 | 7.191 | +0.028 | 0.1 |
| noise figure (dB) | ff_hot | 8.626 | 8.652 | +0.026 | 0.1 |
| group weights, each against the mean of the four | tt | equal, 740.6 uA a slice | g1 +0.34%, g2 -0.17%, g4 -0.09%, g8 -0.07% | 0.34% | 0.5% |
| group weights, each against the mean of the four | ff_hot | equal, 666.0 uA a slice | g1 +0.34%, g2 -0.17%, g4 -0.09%, g8 -0.07% | 0.34% | 0.5% |

The group weights come from a scratch .ac run of the array alone at 600 MHz: 50 ohm and the pad's DC block at rf_in, lna_bias, lo0 held at vdd and the other phases at 0 V, and each group output into the crossbar's 150 ohm a slice and a 0 V source whose current is read. The weight of a group is that current over its slice count. The ladder moves the summed current by -0.034 dB at both corners, which matches the element's loss. The middle slice (group 1) sits on the middle pins of all three lines and loses least, hence its +0.34%.

The element bench as committed fits the tone over 40 ns, a fifth of the baseband period, and its figure at one code moves when only the netlist's topology changes. The same ladder with every resistor at 1 uohm (null run, scratch) moved the four gains by up to 0.079 dB at tt and 0.122 dB at ff_hot from the schematic, and the rotation error from 0.61 to 0.29 deg at tt. With that bench the ladder was -0.109 to +0.010 dB from the schematic at tt and -0.039 to +0.074 dB at ff_hot, so it cannot resolve 0.1 dB at one code. With the 200 ns window the schematic's rotation error is 0.040 deg at tt and 0.026 deg at ff_hot, and the four codes agree within 0.012 dB.

A first ladder with the supplies fed from the two ends only (the same drawing without the middle supply pins, 2.7 mV to the middle slice) gave 11.079, 11.045, 11.088 and 11.155 dB at tt with the 40 ns bench, 0.035 to 0.104 dB under the null run. Its group weights moved by under 0.06%. The middle supply pins were added for that run's 0.104 dB, before the 200 ns runs showed how far the bench itself moves.

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| The 2 pF MIM came out 30 x 30 um | The generator clips cap_mim_m3_1 to its 30 um wmax and lmax, and says so only in its log | wmax and lmax of 40 are passed, and the script fails on any size warning in Magic's log |
| No generator draws res_high_po at w = 1 um | The kit's generators come in the fixed widths 0.35, 0.69, 1.41, 2.85 and 5.73 um | The 0.69 um generator with wmin and wmax opened up draws w = 1 um, which Magic extracts as res_high_po w=1 with the schematic's length |
| A four-finger pfet extracted as four separate devices | The generator does not wire fingers together | One finger for every transistor |
| The first array S11 read -33.6 dB at tt, on the first channel below | The mixers kick 0.38 mV at 600 MHz back into rf_in, coherent with the LO and 4% of the tone's 9.9 mV, so the fit took it for part of the response | The tone starts at 50 ns and the bench fits the window before it too, and takes one from the other. The same deck without the tone gave the feedthrough, and the corrected figure was -24.6 dB |
| The first channel (all tracks 0.4 um apart, group outputs 0.5 um wide) coupled 59 fF from lo0 to vbp and 58 fF from lo3 to grp1_0 | Neighbouring tracks over 800 um | vss shields on both sides of the LO lines, wider spacing there, and group outputs scaled with their slice count |
| The first drawing lost 2.7 dB of gain and 2.6 dB of noise figure at tt in a scratch ladder run, unseen by its extracted benches | rf_in (2 um metal2, 51 ohm) and vdd (1.5 um metal2, 67 ohm) fed from the left end, with no resistance in the extraction | rf_in on a metal5 band fed from the middle, supply planes on metal3 to metal5 fed at both ends and the middle, LO lines and group outputs fed from the middle, and the script's budget table |
| DRC failed metal3 width (m3.1) at the right end of the array | The last vdd landing's hole in the vss plane left a sliver of metal3 at the array's edge | Landings stop more than 1 um of plane short of the end |
| The ladder run moved the element gain by 0.109 dB at one code at tt | The element bench fits over a fifth of the baseband period, and its figure at one code moves by up to 0.12 dB when only the netlist's topology changes (null run above) | The ladder's element runs use a scratch copy of the bench with a 200 ns window, a whole baseband period |
| LO lines of 283 to 310 fF, 64 fF between neighbours | Metal3 strips over all four LO lines at 1 um spacing | Strips alternate between metal3 and metal4, and the LO tracks are 2 um apart (257 to 266 fF, 33 fF between neighbours) |

The 0.35 um res_high_po (xrg) extracts as sky130_fd_pr__res_high_po_0p35 l=10, the kit's fixed-width model, where the schematic has sky130_fd_pr__res_high_po w=0.35. LVS matches the two, and the extracted netlist simulates the fixed-width model.
