# Slice array layout

slice_array is drawn by layout/slice_array.py (`make layout`, about 2 s). Magic's sky130 generators make each device once, and klayout.db places them, wires them with straight straps and writes build/gds/slice_array.gds. The array is 809.0 um by 138.4 um: seventeen columns at a pitch of 47.59 um, with the fifteen slices in the order 8 4 8 2 8 4 8 1 8 4 8 2 8 4 8 and a dummy slice at each end. layout/plot_slice_array.py draws doc/slice_array.png from the GDS.

## Floorplan

Each column holds one slice, from the bottom up:

| Row | Content |
|---|---|
| Rails | vss on metal1 and vdd on metal2, along the whole array |
| Devices | the three pfets in one n-well, then the nfets, the three res_high_po and the four mixer switches, each in its generator's guard ring |
| Channel | 32 metal2 tracks (below) |
| Capacitors | the 2 pF coupling MIM (32 x 32 um), with the 0.5 pF pfet-gate MIM (16 x 16 um) above its right half |

Every transistor is drawn with one finger, because the generator leaves the fingers of a multi-finger device unwired. Each guard ring has metal1 on its bottom side only, which is strapped down to its rail (ntap rings to vdd, ptap rings to vss). Source and drain strips jog out of the ring at their top, past the gate contact, to a metal1 strap beside the device. A strap on vdd or vss runs down to its rail, and every other strap runs up into the channel and ends on its track with a via. The capacitor plates come down on metal3 (bottom plate) or on metal4 with a via to metal3 well below the plate (top plate), and land on their tracks with via2. The 0.5 pF MIM's two straps pass the 2 pF MIM on its right.

Each slice type is its own cell (slice_g1, slice_g2, slice_g4, slice_g8), since the four mixer outputs of a slice go to its group's tracks. The dummy (slice_dummy) is the same drawing with every terminal on vss, so that LVS drops its devices. The dummies stay in the extracted netlist, where they add only capacitance to vss.

## Channel tracks

All ports are labelled on metal2 at the left end of the array (vdd on its rail). The tracks are listed from the bottom.

| Track | Width (um) | Span |
|---|---|---|
| pd, vbp | 0.6 | array |
| pdb, vdi, vsi | 0.5 | slice |
| vss shield | 0.6 | array |
| lo0, lo1, lo2, lo3 | 1.5, spaced 1.0 | array |
| vss shield | 0.6 | array |
| grp1_0 to grp1_3, grp2_*, grp4_*, grp8_* | 0.4, 0.8, 1.6, 3.2 | array |
| lna_out, mix, gp | 0.5 | slice |
| rf_in | 2.0 | array |
| vss | 1.0 | array |

Every group output runs the full length of the array, so the four outputs of a group have the same length. Their width grows with the group's slice count, which keeps the line resistance and capacitance for each slice about the same across the groups. The vss shields keep the LO lines off vbp and off the group outputs, and the two pieces of vss meet in every column on a metal1 strap from the rail.

## Parasitics

The extraction is capacitance only. signoff reports 7467 fF of wiring capacitance (slice_array.wiring_fF) for the whole array. The long lines carry the following, from build/signoff/slice_array/netlists/slice_array.spice summed by net:

| Net | Total (fF) | To vss and vdd (fF) | Largest coupling (fF) | Resistance end to end (ohm) |
|---|---|---|---|---|
| rf_in | 1078 | 373 | 27 to each slice's gp | 51 |
| lo0, lo3 | 190, 203 | 82, 86 | 34 to the next LO line | 67 |
| lo1, lo2 | 194, 199 | 52, 53 | 34 to each neighbouring LO line | 67 |
| pd | 145 | 69 | 8 to vbp | 170 |
| vbp | 155 | 97 | 9 to rf_in | 170 |
| grp1_0 to grp1_3 | 119 to 130 | 17 to 51 | 45 to the next output | 253 |
| grp2_* | 154 to 156 | 26 | 45 | 126 |
| grp4_* | 203 to 210 | 45 | 46 | 63 |
| grp8_* | 308 to 324 | 84 to 93 | 48 | 32 |

The resistances are not extracted. They are the length over the width at the kit's 0.125 ohm per square for metal2.

Most of rf_in's total (about 450 fF) lies between the bottom and the top plate of each 0.5 pF MIM, because Magic adds the plate's fringe to the device. It sits in parallel with the MIM, and the 2 pF MIM gets 90 fF in the same way. What loads the port is the 373 fF to the supplies, against the 120 fF that the schematic estimated. Each LO line carries about 195 fF against the estimated 120 fF, which the clock_gen drivers (sized for 0.2 pF) still drive. Within a group, the two outer outputs differ from the inner ones by up to 9% (grp1_0 has the shield beside it in place of another output), while their lengths are equal.

## Results

`signoff run signoff/slice_array.toml` ends in SIGNOFF PASS, with the planted fault of crossed LO lines (tests/faults/crossed_lo_lines.patch) caught by LVS.

| Check | tt | ss_cold | ff_hot |
|---|---|---|---|
| DRC, KLayout deck and Magic full rules | clean | | |
| LVS | 225 devices and 25 ports match | | |
| array_s11, at most -10 dB | -24.86 dB | -25.05 dB | -22.37 dB |

In the whole element at tt (element bench, the extracted array with every other block as its schematic), the conversion gain at the maximum-amplitude codes is 10.39 to 10.40 dB, the rotation error 0.087 deg and S11 -22.9 to -21.8 dB. With the estimated wire loads the schematic gives 11.13 dB and 0.063 deg, so the drawn array costs 0.73 dB of gain. The first channel (below) gave 10.61 to 10.62 dB and 0.033 deg. The element has not been run on the drawn array at ss_cold or ff_hot yet.

The array S11 bench (benches/array_s11.sp) feeds the extracted array through 50 ohm and the pad's 60 pF DC block, biases it from lna_bias, drives the four 25% LO phases at 600 MHz from pulse sources through kit inverters, and loads the groups with the crossbars at rotation 0, the capacitor bank and the baseband amplifier's load. The -30 dBm tone starts at 50 ns, and rf_in and the port current are fitted at 600 MHz over 30 ns before and after it.

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| The 2 pF MIM came out 30 x 30 um | The generator clips cap_mim_m3_1 to its 30 um wmax and lmax, and says so only in its log | wmax and lmax of 40 are passed, and the script fails on any size warning in Magic's log |
| No generator draws res_high_po at w = 1 um | The kit's generators come in the fixed widths 0.35, 0.69, 1.41, 2.85 and 5.73 um | The 0.69 um generator with wmin and wmax opened up draws w = 1 um, which Magic extracts as res_high_po w=1 with the schematic's length |
| A four-finger pfet extracted as four separate devices | The generator does not wire fingers together | One finger for every transistor |
| The first array S11 read -33.6 dB at tt, on the first channel below | The mixers kick 0.38 mV at 600 MHz back into rf_in, coherent with the LO and 4% of the tone's 9.9 mV, so the fit took it for part of the response | The tone starts at 50 ns and the bench fits the window before it too, and takes one from the other. The same deck without the tone gave the feedthrough, and the corrected figure was -24.6 dB |
| The first channel (all tracks 0.4 um apart, group outputs 0.5 um wide) coupled 59 fF from lo0 to vbp and 58 fF from lo3 to grp1_0 | Neighbouring tracks over 800 um | vss shields on both sides of the LO lines, 1.0 um spacing there, and group outputs scaled with their slice count |

The 0.35 um res_high_po (xrg) extracts as sky130_fd_pr__res_high_po_0p35 l=10, the kit's fixed-width model, where the schematic has sky130_fd_pr__res_high_po w=0.35. LVS matches the two, and the extracted netlist simulates the fixed-width model.
