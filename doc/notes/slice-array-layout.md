# Slice array layout

slice_array is drawn by layout/slice_array.py (`make layout`, a few seconds). Magic's sky130 generators make each device once, and klayout.db places them, wires them with straight straps and writes build/gds/slice_array.gds. The columns span 809.2 um (seventeen at a pitch of 47.60 um) and the array is 232.9 um tall, with the fifteen slices in the order 8 4 8 2 8 4 8 1 8 4 8 2 8 4 8 and a dummy slice at each end. Two short metal1 links left of the first column bring the bounding box to 810.7 um. layout/plot_slice_array.py draws doc/slice_array.png from the GDS.

![slice_array](../slice_array.png)

Extraction is capacitance only, so no extracted figure carries the resistance of a long line. The script therefore solves every long line as a resistive ladder from its drawn widths and lengths (layout/line_budget.py), prints the table below and writes no GDS when a budget is missed, so `make layout` fails and names the budget.

Every device size is in the script's DEVICES table, one line a device. After a size change in a circuit, the same edit goes into DEVICES, `make layout` redraws and reprints the budgets, and `signoff run signoff/slice_array.toml` checks it. A transistor that gets wider makes its row taller and the pitch does not move. The pitch is set by the supply lane at the right edge of each column (below), and the output row has about 7 um to spare.

## Floorplan

A slice in one device row would be about 80 um wide, which would lengthen the four LO lines by two thirds. Each column therefore holds two device rows, each with its own rails and channel. From the bottom up:

| Band | y (um) | Content |
|---|---|---|
| Main rails | 0 to 3.5 | vss on metal1 doubled on metal2, vdd on metal2 |
| LNA row | 4.5 to 22.2 | xpdp, xhead, xp and the follower's xpdp and xclampp in one n-well, then xpdn, xfoot, xn, xrf, xrg and the follower's xpdn and xclamp |
| LNA channel | 23.7 to 37.8 | eleven metal2 tracks (below) |
| rf_in band | 39.4 to 51.4 | 12 um of metal5 over slices 1 to 15 |
| Small capacitors | 54.9 to 71.3 | the follower's xcg (11.4 x 11.4 um) on the left, the LNA's xcg (16 x 16 um) on the right |
| Output rails | 73.3 to 76.8 | vss on metal1 to metal3, vdd on metal2 and metal3 |
| Output row | 77.8 to 103.5 | the follower's xhead and xcs in one n-well, then xf, xsink, xrg, xrbias and the four mixer switches |
| Output channel | 105.0 to 140.8 | buf, mix and the follower's nets on metal2, the LO band on metal4 (111.8 to 131.0), the bias lines on metal2 |
| Coupling capacitor | 144.3 to 176.7 | xcout, 32 x 32 um |
| Group channel | 178.7 to 232.9 | the sixteen group outputs and a vss track |

The LNA row is 17.7 um tall (xfoot) and about 43 um wide with the follower's power-down switches. The output row is 25.7 um tall, set by xrbias (0.35 x 20 um), and about 36 um wide. The supply planes (vss on metal3, vdd on metal4 and metal5) cover the main rails and the LNA row, as before. In each column a lane at x = 43.9 to 46.6 um carries vss on metal3 and vdd on metal4 over it from the planes up to the output rails. The vdd lane ends on a metal3 landing of the vdd rail through via3 and via2.

Every transistor is drawn with one finger, because the generator leaves the fingers of a multi-finger device unwired. Each guard ring has metal1 on its bottom side only, strapped down to its row's rail (ntap rings to vdd, ptap rings to vss). Source and drain strips jog out of the ring at their top to a metal1 strap beside the device. A strap on vdd or vss runs down to the row's rail, and every other strap runs up into the row's channel and ends on its track with a via. The mixer switches' gate straps climb to the LO lines in the output channel, and their output straps pass under xcout to the group channel. Magic names a transistor's right strip its drain, so xf and xsink have the schematic's drain on their right. The follower loop bench finds each loop by those drains and sources.

mix and buf are the lowest tracks of the output channel, so the five mix straps and the two buf straps are 2 to 3 um long. Both stay on the far side of the output rails from rf_in. The two straps of xcout come down on metal3 through the output channel to those tracks, under the metal4 LO band. The follower's gate runs from the top plate of its xcg on metal4 over the output rails and the output row to the gate track, about 40 um. A second strap takes it down under the rf_in band to the LNA channel's gate track, where the power-down switches tie it to lna_out. That strap adds about 1.5 fF from each gate to rf_in, which costs the extracted array about 0.12 dB of noise figure (design note on the follower gate kick). fold stays inside the output row and its channel, with three straps of about 11 um and a 7 um track between xcs, xf and xsink.

Each slice type is its own cell (slice_g1, slice_g2, slice_g4, slice_g8), since the four mixer outputs of a slice go to its group's tracks. The dummy (slice_dummy) is the same drawing with every terminal on vss, so that LVS drops its devices. In the dummy, the output row and xcout land on a vss segment in the mix track's place, and the top plate of the follower's xcg comes down to the LNA channel's vss track.

## Capacitor plates

LVS holds each MIM to the schematic's terminal order, top plate (metal4) first. circuits/slice.sp lists `xcout mix buf`, so the drawn bottom plate of xcout (metal3, the plate with the larger capacitance to the substrate) is on buf, not on mix. Both of its straps land in the output channel. Listing `xcout buf mix` in the schematic and swapping the xcout entry of the script's CAPACITORS table puts mix on the bottom plate. With the mixer open, the capacitance of buf and that of mix add up in the follower loop (mix reaches buf through the 2 pF), so that swap moves the loop margin little (follower loop below).

The follower's xcg has its bottom plate on lna_out and its top plate on gate, as its schematic lists them. We keep it that way because lna_out is the LNA's driven output, while extra capacitance on gate would divide the coupled signal and add to the follower's gate node. lna_out reads 14.9 fF to the supplies and gate 8.9 fF (Parasitics).

## Channel tracks

The tracks are listed from the bottom of each channel. The group outputs, like rf_in, are fed from the middle, so each group output runs only over its own taps, and the LO lines are fed near their middles from the top edge (LO lines, below).

| Channel | Track | Width (um) | Span |
|---|---|---|---|
| LNA | pd | 0.6 | array |
| LNA | pdb, buffer_pdb, vdi, vsi | 0.5 | slice |
| LNA | vbp | 0.6 | array |
| LNA | gate, lna_out, gp | 0.5 | slice |
| LNA | rf_in | 2.0 | array |
| LNA | vss | 1.0 | array |
| output | buf, mix | 0.5 | slice |
| output | vdf, gate, fold | 0.5 | slice |
| output | lo0, lo1, lo2, lo3 | metal4 1.985, 1.64, 1.255 and 0.9 (0.9 and each widened upwards), centres 6.1 apart | the slices' gate taps (669 um) |
| output | three vss shields, one midway between each two LO lines | metal4 0.3 | the same span |
| output | pd, vbq, vbf | 0.6, spaced 1.0 | array |
| group | grp1_0 to grp1_3 | 0.4 | the middle seven pitches (333 um) |
| group | grp2_* | 2.0 | the group's outer taps (383 um) |
| group | grp4_* | 3.0 | 573 um |
| group | grp8_* | 5.5 | 668 um |
| group | vss | 1.0 | array |

pd runs in both the LNA and the output channel, joined by metal1 left of the first column. vbp (the LNA pfet gates) runs in the LNA channel only, and vbq (the follower current sources) and vbf (the follower gates) in the output channel only. Each row's vss link (metal1 at the right end of the row) ties its channel's vss track to the row's vss rail, and in the output row also the LO shields and the group channel's vss track.

A group output's resistance a slice is its mean tap voltage over one slice's current, with every slice of the group driving the line at once. Fed from the middle, the one-slice group has its tap next to its pin and sees only its via1 (4.5 ohm), while the others see 16.4 ohm with their via1 and the widths above. The grp1 lines are drawn over seven pitches so that their capacitance a slice comes near that of the other groups.

## LO lines

Each LO line is a metal4 strip over its own taps only, from the first slice's gate strap to the last one's (669 um), and a 0.3 um metal4 vss shield runs between each two lines over the same span. lo3, the top line, is 0.9 um wide. Each gate strap to a higher line is 6.1 um longer, so the lower lines would carry less wiring, and lo0, lo1 and lo2 are widened on their upper edge by 1.085, 0.74 and 0.355 um, towards the shield above, until the four carry 128.31 to 128.33 fF. With lo0 to lo2 at 0.9 um they read 105.7, 114.2, 121.8 and 128.0 fF, and the clock bench with each line's own load read 2.04 to 2.57 degrees of quadrature error (design review W3). The band sits in the output channel above the follower's nets, with 2.45 um from each line's lower edge to the shield below it and 1.37 to 2.45 um from its upper edge to the shield above, and the bias lines pd, vbq and vbf above it, so that no gate strap crosses a bias line. Each mixer gate strap climbs from its track's place to its line through via1, via2 and via3, stepping along the line away from the nearer capacitor strap, and each shield is tied to vss at every slice's vss link strap through the same kind of stack. The drawing holds no floating metal.

Each line is fed by a 1.6 um metal5 strip from the array's top edge, down a gap between two slices' coupling capacitors and onto its line through via4. lo0 and lo2 come down the gap right of the middle slice, at x = 419.5 and 425.5 um, and lo1 and lo3 the gap one pitch further right, at 467.1 and 473.1 um. The LO pins are metal5 labels at the top edge over the feeds. The feeds cross the group channel, the coupling capacitors' band and the bias lines, and no part of the LO path comes within 60 um of rf_in.

The shields are there for the clock generator's sake more than for the load. Two metal4 lines side by side couple about 20 fF over the array. With the four lines side by side in phase order, lo3 and lo0 were the one consecutive pair that did not couple, and the clock bench read 1.35 degrees of quadrature error with that coupling in its load. With the pairs half a period apart side by side (lo0 with lo2, lo1 with lo3) and one shield between the pairs, every consecutive pair coupled alike, but each line then kicked its partner 50 mV below vss at ff_hot as it fell. With a shield between each two lines, consecutive phases couple by 0.8 to 1.2 fF and the partners by 4 fF, through the feeds that share a gap.

The feeds lie 14 to 59 um right of their lines' middles. The plan puts the baseband core (group_filter, the four crossbars and bb_bank) at the array's group outputs, which have their pins at the middle slice's output straps (x = 403 to 413 um). clock_gen therefore sits on the same top edge just right of the baseband core, over x = 415.0 to 477.6 um (its drawing is 62.6 um wide, design note on the clock generator layout), with its LO outputs on its bottom edge over the four feeds. Between its outputs and the pins there are only the few um between the two blocks, which the element holds as 0.5 fF a phase (circuits/element.sp), and the lo_wire row counts with the array's own wiring (128.83 fF for the heaviest line in the clean-clone CI run of 606ce98). A feed from each side of the middle slice would have put the feeds nearer the middle, but then clock_gen would have sat over the group pins. The 0.9 um width of lo3 holds the LO delay spread under 1 ps with the feeds off the middle, where 0.8 um read 1.009 ps.

The table gives each line's extracted wiring by counterpart (benches/lo_wiring.py on the extraction of the CI run of c1e33db, whose rows read the same 128.33, 0.017, 0, 4.32, 22.67 and 19.49 fF; the counterparts of the row of the same name). A slice's own net is any net inside the array that is no port and meets a device.

| Line | Total (fF) | To vss and vdd | To the other LO lines | To the group lines | To the bias lines | To the slices' own nets (largest one) | To rf_in |
|---|---|---|---|---|---|---|---|
| lo0 | 128.3 | 85.8 | 6.5 | 13.1 | 3.43 | 19.5 (0.90) | 0.0 |
| lo1 | 128.3 | 88.2 | 6.2 | 17.8 | 2.79 | 13.3 (0.75) | 0.0 |
| lo2 | 128.3 | 85.9 | 6.2 | 22.7 | 2.40 | 11.1 (0.75) | 0.0 |
| lo3 | 128.3 | 88.8 | 5.8 | 19.7 | 4.32 | 9.7 (0.70) | 0.0 |
| lo0 (e628590) | 241.8 | 117.3 | 41.5 | 26.1 | 4.79 | 16.3 (0.58) | 0.0 |
| lo1 (e628590) | 238.9 | 101.4 | 73.5 | 29.5 | 4.60 | 22.8 (0.86) | 0.0 |
| lo2 (e628590) | 244.3 | 90.8 | 66.8 | 32.5 | 4.60 | 14.1 (0.59) | 0.0 |
| lo3 (e628590) | 242.3 | 129.3 | 48.2 | 28.4 | 4.60 | 28.1 (1.23) | 0.0 |

e628590's lo0 and lo2 also carried 35.8 and 35.6 fF to 36 floating metal3 pieces, which this table counts nowhere else. The lines now carry about half their old wire, so the four drivers charge about 0.45 pF less each LO period, and the element reads 1.62 mW less at tt (17.79 against 19.41 mW, power bench by signoff sim and make power-sweep, both on 42bc609).

## Upper metal and ports

vdd runs on metal4 and metal5 over the main rails and the LNA row, joined by a grid of via4, and comes down through metal3 landings every 5 um on the vdd rail. vss runs on a metal3 plane with a hole around each vdd landing and comes down to the rails through via2 and via1 every 0.8 um. rf_in reaches each slice through a riser beside the small capacitors (via2 on the rf_in track, metal3 up into the band, via3, a metal4 pad and one via4).

| Port | Layer of the label | Where |
|---|---|---|
| rf_in | metal5 | middle of the band, on the middle slice's riser |
| lo0 to lo3 | metal5 | top edge, over each line's feed (x = 419.5, 467.1, 425.5 and 473.1 um) |
| grp1_0 to grp8_3 | metal2 | the middle slice's output strap of that phase |
| vdd | metal5 | both ends and the middle |
| vss | metal3 | both ends and the middle |
| pd, vbp | metal2 | left end, LNA channel |
| vbq, vbf | metal2 | left end, output channel |

The element must connect every port where it is labelled, including all three supply pins, since the budgets below assume those feeds.

## Line budgets

The figures are printed by `make layout` (this drawing) from the sheet resistances of Magic's sky130A tech file (metal1 and metal2 0.125, metal3 and metal4 0.047, metal5 0.029 ohm per square) and its via resistances per cut (via1 4.5, via2 and via3 3.41, via4 0.38 ohm). A slice's branch is the resistance between the line and the slice (its riser on rf_in, its share of the via stacks on the supplies, its via1 on a group output). The output rails are fed from the planes through each column's lane, 1.69 ohm for vdd and 1.08 ohm for vss.

| Line | Drawn | End to end (ohm) | A pitch (ohm) | Branch (ohm) |
|---|---|---|---|---|
| rf_in | metal5 12.0 um and metal2 2.0 um | 1.56 | 0.111 | 1.59 |
| vdd | metal5 and metal4 22.7 um, metal2 1.5 um | 0.63 | 0.037 | 0.12 |
| vss | metal3 20.2 um, metal2 and metal1 1.5 um | 1.78 | 0.105 | 0.13 |
| vdd, output rail | metal3 and metal2 1.5 um | 18.4 | 1.08 | |
| vss, output rail | metal3, metal2 and metal1 1.5 um | 14.5 | 0.85 | |
| lo0 to lo3 | metal4 1.985 to 0.9 um over 669 um, fed 14 to 59 um right of the middle through 102 to 121 um of metal5 1.6 um | 15.8 to 35.0 | 1.13 to 2.49 | |
| grp1_* | metal2 0.4 um over 333 um | 104 | 14.9 | 4.5 |
| grp2_* | metal2 2.0 um over 383 um | 23.9 | 2.98 | 4.5 |
| grp4_* | metal2 3.0 um over 573 um | 23.9 | 1.98 | 4.5 |
| grp8_* | metal2 5.5 um over 668 um | 15.2 | 1.08 | 4.5 |
| pd, vbp, vbq, vbf | metal2 0.6 um, fed from the left end | 169 | 9.9 | |

| Budget | Definition and inputs | Figure | Limit |
|---|---|---|---|
| rf_in effective series resistance | V_feed / I_total less the fifteen loads in parallel, each slice 750 ohm to AC ground | 0.244 ohm | 1 ohm |
| rf_in slice to slice | (max - min) / mean of the fifteen slice voltages | 0.41% | 0.5% |
| Supply drop to the farthest slice | vdd drop and vss rise of the worst slice on the planes, each slice drawing 0.47 mA | 0.71 mV | 10 mV |
| Supply drop to the farthest follower | the figure above plus the worst follower's drop on the output rails, 0.08 mA each | 0.97 mV | 10 mV |
| Shared supply path | least transfer resistance between any two slices, vdd and vss | 0.000 ohm | 0.5 ohm |
| Largest transfer resistance of two slices | vdd 0.061 ohm, vss 0.173 ohm | 0.173 ohm | 0.5 ohm |
| Largest transfer resistance of two followers, output rails | vdd 0.398 ohm, vss 0.259 ohm, with the planes taken as ideal | 0.398 ohm | 0.5 ohm |
| LO delay spread between slices | Elmore delay from the pin to each gate tap, with 128.3 fF spread along the line and 2 fF at each tap | 0.910 ps (lo3) | 1 ps |
| Group resistance a slice across groups | max - min over the four groups, worst phase | 11.9 ohm | 16.3 ohm |

The follower's current is counted twice, once with the whole slice on the planes and again on the output rails, and the two worst drops are added although they belong to different slices. The shared path is zero because the middle slice sits on the middle pin, so no resistance is common to every slice. The coupling that the row is about, kick-back from one slice into another through the strap, is the transfer resistance, and its largest value is gated with the same limit on every rail.

The slice current of 0.47 mA is the LNA's 0.391 mA and the follower's 0.076 mA at tt, from an operating point of the schematic array with lna_bias (signoff sim of a scratch deck). The mixer path of the group row is 816 ohm, the switch's on-resistance at tt (666 ohm with the gate at 1.8 V, from an earlier scratch run) plus the crossbar's 150 ohm for one slice, so its 2% is 16.3 ohm. The LO capacitance is the heaviest line's extracted total (LO lines above), and the gate figure is an estimate for a 1 x 0.15 um switch.

## Parasitics

The nets below are summed from build/signoff/slice_array/netlists/slice_array.spice of the CI run of c1e33db (layout/wiring.py on that netlist). The slice nets are those of the middle slice (group 1).

| Net | Total (fF) | To vss and vdd (fF) | Largest coupling (fF) |
|---|---|---|---|
| rf_in | 988 | 501 | 26.5 to each slice's gp |
| lo0, lo1, lo2, lo3 | 128.3 each | 86, 88, 86, 89 | 4.4 to lo2 (lo0); 5.2, 6.8 and 8.4 to grp8_1, grp8_2 and grp8_3 |
| pd | 364 | 222 | 40 to vbq |
| vbp | 165 | 93 | 12 to rf_in, 4.2 to pd |
| vbq | 194 | 79 | 40 to pd, 33 to vbf |
| vbf | 179 | 110 | 33 to vbq |
| grp1_0, grp2_0, grp4_0, grp8_0 | 50, 91, 163, 289 | 22, 33, 74, 148 | 19, 23, 37, 52 to the next output |
| mix | 108 | 10 | 91 to buf |
| buf | 129 | 26 | 91 to mix, 2.2 to grp1_0 and grp1_1 |
| gate | 35 | 12 | 15 to lna_out |
| fold | 8.0 | 3.5 | 1.8 to buf, 1.1 to gate |
| lna_out | 40 | 14 | 15 to gate, 2.8 to rf_in |

The 91 fF between mix and buf and the 15 fF between gate and lna_out lie across the MIMs and only add to those capacitors. buf's 26 fF to the supplies is mostly the bottom plate of xcout. pd, vbq and vbf run side by side above the LO band, which gives vbq 40 fF to pd and 33 fF to vbf. Against the CI run of 474f42d the bias lines carry 14 to 51 fF more, most of it to the supplies, and gate and lna_out about 8 fF more each; which change of the drawing since then added it was not traced.

## Results

`signoff run signoff/slice_array.toml` in the CI run of c1e33db ends in SIGNOFF PASS, with the planted fault of crossed LO lines (tests/faults/crossed_lo_lines.patch) caught by LVS.

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| DRC, KLayout deck and Magic full rules | clean | | |
| LVS | 375 devices and 27 ports match | | |
| array_s11, at most -10 dB | -18.07 dB | -20.04 dB | -18.75 dB |
| lo_wire, at most 130 fF | 128.33 fF | | |
| lo_balance, at most 2 fF | 0.017 fF | | |
| lo_to_rf_in, lo_to_bias, lo_to_groups, lo_to_slice_nets (largest one) | 0, 4.32, 22.67, 19.49 (0.90) fF | | |
| floating_nets | 0 | | |

The wiring rows read one extraction, the same at every corner. The drawing of 474f42d read -16.5, -18.1 and -17.2 dB of array S11 with 330 devices.

The one-row drawing of the slice without the follower gave -21.91, -21.29 and -20.06 dB.

The follower loop bench (benches/follower_loop.py, the project's follower_loop row, at least 45 degrees) gives the least phase margin over the fifteen loops of the extracted array (CI run of c1e33db; 52.9, 51.0 and 56.1 degrees in scratch runs at 474f42d).

| Follower loop margin (deg) | tt | ss_cold | ff_hot |
|---|---|---|---|
| phase_margin_deg | 51.4 | 49.3 | 55.0 |
| margin_open_deg, every LO phase low | 51.4 | 49.3 | 55.0 |
| margin_on_deg, phase 0 held on | 77.9 | 76.3 | 81.6 |

The drawn array loses about 10 degrees against the schematic at ss_cold with the mixer open, and the capacitance on buf and mix does it. On an earlier drawing with xcs 6/1, removing every extracted capacitor on buf from the extracted netlist (scratch run of the bench's own functions) raised the margin from 50.9 to 62.1 degrees, on mix to 55.2 and on both to 72.5 degrees. With the mixer open, mix has no path to ground but its own capacitance, so it loads buf through the 2 pF in series, and the plate of xcout that faces the substrate counts the same on either node. The extracted capacitance on fold and gate raises the margin. The first drawing of the two rows had mix and buf at the top of the output channel, above the LO lines, and read 41.5 degrees at ss_cold with 82 fF on mix and 54 fF on buf outside the 91 fF between them.

The element bench of the CI run of c1e33db reads 12.52, 13.34 and 10.50 dB of conversion gain at tt, ss_cold and ff_hot on this drawing, against 10.08, 10.20 and 8.57 dB for the one-row drawing of the slice without the follower, and the power bench 17.79 mW at tt against 18.95 mW for that drawing.

## Ladder run

The schematic array was run with the drawn resistances of rf_in, vdd, vss and the output rails (vdd_out and vss_out, which feed the follower rows) as a ladder against the same schematic without them (scratch copy of the project, signoff sim --schematic, scratch runs). Each slice has its own node at its column centre on every line, the planes and output rails also a node at each column's lane, and each resistor is the per-pitch value of the script's table scaled by the distance between its nodes: rf_in 0.1108 ohm a pitch with 2.03 ohm into each slice, vdd 0.0373 and vss 0.1050 ohm a pitch fed at both ends and the middle, vdd_out 1.084 and vss_out 0.851 ohm a pitch fed by every column's lane (1.65 and 1.05 ohm). A scratch slice puts the LNA on vdd and vss and the follower, xrbias and the mixer on the output rails. Solved by hand, this ladder gives the script's figures (0.273 ohm and 0.412% for rf_in, 0.710 mV on the planes, 0.390 and 0.251 ohm of transfer resistance on the output rails). The element rows use a scratch copy of the element bench with a 200 ns window (one whole 5 MHz baseband period) in place of 40 ns.

| Figure | Corner | Without | With the ladder | Moved | Allowed |
|---|---|---|---|---|---|
| element gain at the four codes (dB) | tt | 13.064, 13.063, 13.063, 13.068 | 13.034, 13.024, 13.033, 13.027 | -0.030 to -0.040 | 0.1 |
| element gain at the four codes (dB) | ff_hot | 11.072, 11.067, 11.065, 11.074 | 11.035, 11.043, 11.038, 11.043 | -0.024 to -0.037 | 0.1 |
| element S11 (dB) | tt | -15.21 | -15.43 | 0.22 | 1 |
| element S11 (dB) | ff_hot | -16.36 | -16.60 | 0.24 | 1 |
| noise figure (dB) | tt | 7.795 | 7.823 | +0.028 | 0.1 |
| noise figure (dB) | ff_hot | 9.398 | 9.427 | +0.029 | 0.1 |
| group weights, each against the mean of the four | tt | equal, 321.9 uA a slice | g1 +0.18%, g2 -0.09%, g4 -0.05%, g8 -0.05% | 0.18% | 0.5% |
| group weights, each against the mean of the four | ff_hot | equal, 126.8 uA a slice | g1 +0.35%, g2 -0.16%, g4 -0.10%, g8 -0.09% | 0.35% | 0.5% |

The group weights come from a scratch .ac run of the array alone at 600 MHz with phase 0 held on, each group output into 150/g ohm and a 0 V source whose current is read. The LO, group and bias lines are not in the ladder. The noise row is judged at tt only; the ff_hot figure on the schematic is above 9 dB with or without the ladder.

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| The 2 pF MIM came out 30 x 30 um | The generator clips cap_mim_m3_1 to its 30 um wmax and lmax, and says so only in its log | wmax and lmax of 40 are passed, and the script fails on any size warning in Magic's log |
| No generator draws res_high_po at w = 1 um | The kit's generators come in the fixed widths 0.35, 0.69, 1.41, 2.85 and 5.73 um | The 0.69 um generator with wmin and wmax opened up draws w = 1 um, which Magic extracts as res_high_po w=1 with the schematic's length |
| A four-finger pfet extracted as four separate devices | The generator does not wire fingers together | One finger for every transistor |
| The first array S11 read -33.6 dB at tt | The mixers kick 0.38 mV at 600 MHz back into rf_in, coherent with the LO, and the fit took it for part of the response | The tone starts at 50 ns and the bench fits the window before it too, and takes one from the other |
| The first channel coupled 59 fF from lo0 to vbp and 58 fF from lo3 to grp1_0 | Neighbouring tracks over 800 um | vss shields on both sides of the LO lines, wider spacing there, and group outputs scaled with their slice count |
| The first drawing lost 2.7 dB of gain and 2.6 dB of noise figure at tt in a scratch ladder run, unseen by its extracted benches | rf_in (2 um metal2, 51 ohm) and vdd (1.5 um metal2, 67 ohm) fed from the left end, with no resistance in the extraction | rf_in on a metal5 band fed from the middle, supply planes on metal3 to metal5 fed at both ends and the middle, LO lines and group outputs fed from the middle, and the script's budget table |
| DRC failed metal3 width (m3.1) at the right end of the array | The last vdd landing's hole in the vss plane left a sliver of metal3 at the array's edge | Landings stop more than 1 um of plane short of the end |
| LO lines of 283 to 310 fF, 64 fF between neighbours | Metal3 strips over all four LO lines at 1 um spacing | Strips alternate between metal3 and metal4, and the LO tracks are 2 um apart |
| LVS failed with mix drawn on the bottom plate of xcout | circuits/slice.sp lists xcout as mix, buf, and the kit's order is top plate, then bottom plate | The drawing follows the schematic (Capacitor plates) |
| The output rails' vdd transfer resistance of two followers read 0.575 ohm, over the 0.5 ohm limit | vdd on metal2 alone, fed through a 2 um lane | Metal3 on both output rails and a 2.7 um lane (0.389 ohm) |
| In the first extraction, xf and xsink had drain and source the other way round from the schematic, so the follower loop bench would not have found its loops (LVS matched) | Magic names the right strip the drain | xf and xsink keep the schematic's drain on their right |
| The follower loop read 41.5 degrees at ss_cold with the mixer open (61.3 on the schematic) | mix and buf at the top of the output channel, so their seven straps crossed the LO lines and group outputs (82 fF on mix and 54 fF on buf outside the 91 fF between them) | mix and buf moved to the bottom of the output channel, the group outputs above xcout, and xcout's straps through cuts in the metal3 LO strips (17 fF and 36 fF, 50.9 degrees) |
| DRC and LVS failed on the dummies (lo0 shorted to lo2) when the group outputs moved above xcout | The dummy's xcout straps went to the vss track, now above the LO lines | The dummy's output row and xcout land on a vss segment in the mix track's place |
| The extraction held 36 floating metal3 pieces over lo0 and lo2 (35.8 and 35.6 fF), which LVS does not see, while the line budget counted the metal3 strips in parallel with the metal2 lines | the metal3 strips were cut around xcout's straps, and the pieces between two straps had no stitch | single metal4 LO lines, which cross the straps without a cut, and a row of the project's own (floating_nets) on the extraction |
| LO lines of 239 to 244 fF, 2.5 mW of the element at tt | 1.5 um metal2 and its upper strip over the whole 809 um, between metal2 shields, and each gate strap crossing the bias lines | 0.9 um metal4 over the taps only, the bias lines moved above the LO band, 105.7 to 128.0 fF |
| 1.35 degrees of quadrature error on the clock bench with the drawn couplings in its load | four metal4 lines side by side in phase order coupled 18 to 22 fF to each neighbour, but lo3 and lo0 are not neighbours | a vss shield between each two lines, 0.8 fF between consecutive phases |
| LO pulses 50 mV below vss at ff_hot with lo0 beside lo2 and lo1 beside lo3 and one shield between the pairs | 21.8 fF within a pair, and each line falls while its partner is held low | a shield between each two lines |
| LO lines of 105.7, 114.2, 121.8 and 128.0 fF, and 1.6 to 2.6 degrees of quadrature error on the clock bench with each line's own load | each gate strap to a higher line is 6.1 um longer | lo0 to lo2 widened on their upper edge to lo3's wiring, and a row (lo_balance) on the spread |
| LO delay spread 1.009 ps with 0.8 um lines | the feeds of lo1 and lo3 come down 59 um right of their lines' middles, beside the baseband core's place | 0.9 um lines, 0.909 ps |
| DRC failed metal4 enclosure of via3 on the shields | a 0.3 um shield leaves 0.05 um beside a 0.2 um via3 | a metal4 pad on every stack's via3, and the shields drawn past the last stack |

The 0.35 um res_high_po (xrg, xrbias and the follower's xrg) extracts as sky130_fd_pr__res_high_po_0p35, the kit's fixed-width model, where the schematic has sky130_fd_pr__res_high_po w=0.35. LVS matches the two, and the extracted netlist simulates the fixed-width model.
