# Clock generator layout

clock_gen is drawn by layout/clock_gen.py (`make build/gds/clock_gen.gds`, about two seconds) in rows built the way the kit's standard cells are. The script lists the rows, the stages of each row in order and the devices of each stage by their schematic names (xdivi.xnwt). Sizes and models come from circuits/clock_gen.sp, so a resized device needs no edit of the script as long as its fingers still fit the row. The drawing of the nfet-clocked divider is one top cell, clock_gen, 62.6 x 91.3 um (5716 um2), with 753 fF of wiring in all (signoff run signoff/clock_gen.toml on 6089a57). layout/plot_layout.py draws doc/clock_gen.png from the GDS.

![clock_gen](../clock_gen.png)

## Row scheme

Each row has its nfets on one diffusion strip and its pfets on another in an n-well, with the vss and vdd rails along its edges. Neighbouring rows are flipped, so every inner rail is shared by two rows, and a tap strip under every rail (p-tap under vss, n-tap under vdd, contacted every 0.36 um) takes the place of the guard rings. Inside a stage the pfets and the nfets are each chained in the order listed, every device turned so that it shares its left strip with the device before it. The gate nets of the two chains are then matched by their longest common subsequence, so a pfet and an nfet on the same gate net sit on one poly line through both strips (an inverter is one poly line), and any other gate is a poly line through its own strip only.

| Item | Drawn |
|---|---|
| Finger | a device wider than its row's finger width (a p and an n width for each row, which a stage may override) is split into equal fingers on the 5 nm grid, which share their source and drain strips |
| Stack node | a node with one strip and no other terminal (the write stacks, the NAND stacks and their kick copies) has no contact, at a gate pitch of 0.6 um |
| Contacted strip | gate pitch 0.84 um, so that the metal1 of a strip contact clears that of the gates beside it. Two contacts in one gap sit 0.58 um apart, except a pfet's vdd and an nfet's vss contact, which run to opposite rails and share one x |
| Gate contact | on the centre line of the gap between the strips, under one npc strip for the row |
| lvt devices | lvtn over each lvt gate, bridged between lvt neighbours on one strip, and 0.84 um from any other gate |
| Local wiring | metal1 from every contact, 0.26 um wide, straight up or down to the net's track or rail |
| Track | metal2 0.28 um at a 0.42 um pitch along the row. The script names the heights of the nets shared between stages or rows, from the bottom or (after "^") from the top, a tuple of nets sharing one height, and the empty heights kept beside the fast nets |
| Wide track | hd takes three heights as one 1.12 um track, and each of its strips is contacted over its whole length with a via1 on every height |
| Column | metal3 0.34 um from a net's track in one row to its track in the others, at a terminal near the middle of the net's terminals. hl and hb take theirs at the block centre |
| Rail | metal1 and metal2, 0.8 um, with two via1 every 0.5 um |
| Supply strap | metal4 1.3 um, vdd and vss at each side of the block, with via stacks on every rail |

Matched pairs (bp and bn, bpf and bnf, ap and an, i and q, ib and qb) get their columns at mirror places, and a pair that lives in the two halves shares one track height (the latch nodes, the rails in the divider row, bp and bn, and the drive and kick nets of phases 0 and 3 and of phases 2 and 1). The four rails get tracks of one length in the logic row and the four feedback nets in the divider row. A track shared by two nets, a device missing from the list or a stage that runs out of track heights stops the script.

The mirror makes I and Q alike, but the divider itself steps i, q, ib, qb in turn, and the feedback ring fbi, fbq, fbbi, fbbq likewise. Its quadrature error therefore follows the couplings between nets that are next to each other in that turn. With the rails and the feedback nets on neighbouring heights in the order of the turn, so that the last net of the turn met no neighbour, lo_iq_error read 1.73, 2.73 and 0.95 degree at tt, ss_cold and ff_hot (signoff run signoff/clock_gen.toml on a scratch drawing before 6089a57). The rails and the feedback nets are now drawn as complementary pairs (i with ib and q with qb, fbi with fbbi and fbq with fbbq), each pair on heights one spacer apart and the two pairs three heights apart. Each rail then couples 2.3 fF to its complement and 0.3 fF to the other two, except q and ib at 1.1 fF, and each feedback net 1.6 to 1.7 fF to its complement and 0.1 fF to the others, except fbq and fbbi at 0.8 fF (extraction of signoff run signoff/clock_gen.toml on 6089a57).

## Floor plan

The rows run from the LO outputs at the bottom edge to the clock inputs at the top. Every row is split at the block centre, 31.3 um from the left edge, with the left half listed from the outer edge inwards and the right half drawn mirrored. The headers of the drivers row are drawn across the axis. In the drivers, logic, divider and receivers rows the fast stages are mirror images of each other, and the start logic fills the rest.

| Row, from the bottom | Height (um) | Left half | Centre | Right half |
|---|---|---|---|---|
| channel | 5.0 | LO lines of lo0 and lo2 | | LO lines of lo3 and lo1 |
| drivers | 15.8 | phase 0 and phase 2 drivers | xphl, xphd, xphb | phase 3 and phase 1 drivers |
| logic | 19.3 | power-down inverter, phase 0 and phase 2 gates | | lo3 enable's reset inverter and gate, phase 3 and phase 1 gates |
| divider | 15.4 | xenm, then xdivi's output buffers, cross pair with feedback inverters and write stacks | | reset driver, then xdivq's |
| receivers | 8.8 | bpf's dummy gate, clk_p receiver (xrx) | | clk_n receiver (xrx) |
| start | 9.3 | xcapm, xcaps, lo_sync inverter | | xrelease, xens |
| caps | 17.7 | xcp, xrp | | xrn, xcn |

Each phase gate is one stage: the NAND and its kick copy take the same three inputs, so they share their poly lines, and the NAND's 11 um pfets are one finger each in the 11 um p strip of the logic row. The drivers keep two 4.375 um fingers a pfet in the 10 um strip that the headers need. The divider latches sit at the centre with their write stacks innermost, so the feedback nets cross the axis over at most the two write stacks and cross pairs. The receivers' second stages sit next to the centre, over the write stacks that bp and bn clock. The start latches are in the start row under the caps, except xenm, which is in the divider row.

xcp and xcn are drawn by the script: an 8 x 8 um capm on a metal3 bottom plate 0.2 um larger all round, tapped by a 1 um metal4 strap with a column of via3 down the middle of the top plate, and the bottom plate joined to its resistor on metal3. xrp and xrn are six 10 um res_high_po segments in series from Magic's generator, each in its own guard ring strapped to the start row's vss rail. gp and ap reach the receivers row on columns through the start row. LVS merges the segments into one resistor, but the extracted netlist keeps them as res_high_po_0p35 segments, whose model adds an end resistance of about 590 ohm a segment (about 4% over one 60 um resistor).

## Ports

| Port | Layer | Where (from the block's lower left corner, um) |
|---|---|---|
| lo0, lo2, lo1, lo3 | metal3, 1.5 um | bottom edge at x = 4.5, 10.5, 52.1 and 58.1 |
| clk_p, clk_n | metal4 | straps on the top plates of xcp and xcn, near the left and right edges at the top |
| pd, lo_sync | metal2 | left edge, on their tracks in the drivers row (y = 16.3) and the start row (y = 72.9) |
| vdd | metal4 | straps at x = 0.3 to 1.6 and 61.0 to 62.3, over the whole height |
| vss | metal4 | straps at x = 2.1 to 3.4 and 59.2 to 60.5, over the whole height |

clock_gen sits on the slice array's top edge over x = 415.0 to 477.6 um, so the LO pins meet the array's LO feeds at 419.5, 425.5, 467.1 and 473.1 um, and the baseband core takes the group outputs just left of it (design note on the slice array layout, LO lines).

## LO output lines and headers

Each driver's drain strips are strapped on metal1 over their whole length and tied, with a via1 every 0.32 um, to a plate of metal2 and metal3 over the driver's pfet fingers. A metal3 drop of 2 um falls from the plate into the channel under the first row, where a 1.5 um metal3 line runs to the pin. The script prints the resistance from the pin to the farthest drain strap at the sheet and via resistances of layout/line_budget.py.

| Output | Plate (ohm) | Vias of one strap (ohm) | Drop (ohm) | Line (ohm) | Stub (ohm) | Total (ohm) |
|---|---|---|---|---|---|---|
| lo0, lo3 | 0.029 | 0.394 | 0.186 | 0.161 | 0.103 | 0.872 |
| lo2, lo1 | 0.029 | 0.394 | 0.233 | 0.223 | 0.041 | 0.919 |

Each LO line of the drawn array carries 128.33 fF of extracted wiring, feed included, and fifteen 1 um mixer gates, as benches/lo_line.inc models it. That load reads 141 fF with the gates at 0 V and 151 fF at 1.8 V (scratch .ac run of benches/lo_line.inc at 800 MHz and tt on 49272bc), so 0.92 ohm is a time constant of 0.14 ps.

The three pd headers sit together across the axis of the drivers row, so hd reaches the four lvt driver halves over one 1.12 um track and hl and hb go up to both latches on one column each at the block centre. The script prints each piece end to end.

| Header output | Piece | Length (um) | Width (um) | Resistance (ohm) |
|---|---|---|---|---|
| hd | drivers row track | 42.3 | 1.12 | 4.72 |
| hl | drivers row track, column, divider row track | 9.6, 24.5, 22.4 | 0.28, 0.34, 0.28 | 4.30, 3.39, 10.00 |
| hb | drivers row track, column, divider row track | 11.1, 24.5, 28.7 | 0.28, 0.34, 0.28 | 4.95, 3.39, 12.81 |

From its header, an outer driver's lvt half sees about 2.4 ohm of hd, and a latch's output buffer at most about 15 ohm of hb against the kilohms of its 2.79 um lvt pfet.

The supplies reach every rail from the metal4 straps at both sides. A rail (metal1 and metal2, 0.8 um) measures 2.2 ohm from a strap to the block centre at these sheet resistances, so a device at the centre sees about 1.1 ohm of rail with both straps in parallel.

Poly resistance is not in the extraction either. A gate contacted at one end carries the poly of its whole finger, 48.2 ohm a square in the kit, so a single 8.75 um driver finger would put 2.2 kohm of poly ahead of its far end. The drivers therefore keep two fingers a pfet, although single fingers read 185.8 mV of rail gap at ss_cold against 220.6 mV for two on the capacitance-only extraction (signoff run signoff/clock_gen.toml on two scratch drawings before 6089a57). The NAND pfets are still single 11 um fingers, 2.9 kohm end to end. Two fingers of 5.5 um added 1.5 fF to every rail and read 225.5 mV (a third scratch drawing), so they are left for the resizing.

## Junctions

The schematic's ad, as, pd and ps describe the drawn diffusion, as `python3 layout/clock_gen.py --junctions` prints it. A strip between two fingers counts half to each, and a perimeter counts the field edges and one gate edge. Where two different nets meet in one gap, the first chain's end strip reaches past the other chain's contact, so some end strips on a supply are longer than the kit's 0.29 um. Between fingers of unequal width the wider finger's diffusion runs on to 0.1 um short of the narrower gate, so that its contact column takes its whole width. Every instance of a subcircuit (the two divider latches, the five start latches, the four phases and the two delays) is drawn alike, so one line of the subcircuit holds for all of them.

## Parasitics

`signoff extract signoff/clock_gen.toml clock_gen` writes build/extracted/clock_gen.spice, and `python3 layout/clock_gen.py --wiring` prints the wiring of every fast net against its figure in layout/clock_gen.py. These figures are from the extraction of signoff run signoff/clock_gen.toml on 6089a57, in which the drawing passes DRC and LVS. The extraction of 7f6a05e, with the receivers as a subcircuit, the capture on bpf and bnf and no delay chains, reads the same to 0.1 fF on the divider, phase and LO nets, and 9.7 and 9.4 fF on gp and gn, 8.0 and 8.4 fF on ap and an, 3.4 and 3.5 fF on hp2 and hn2, and 16.5 and 17.4 fF on bpf and bnf, which now clock the capture latches as well.

| Nets | Wiring (fF) | Figure (fF) |
|---|---|---|
| gp, gn | 9.7, 9.7 | 10 |
| ap, an | 8.1, 8.6 | 10 |
| hp, hn, hp2, hn2, fp, fn | 1.9, 2.0, 2.8, 2.8, 2.1, 1.8 | 10 |
| bp, bn | 6.1, 6.0 | 10 |
| bpf, bnf | 13.6, 13.9 | 10 |
| i, ib, q, qb | 12.1, 12.1, 11.3, 12.1 | 10 |
| fbi, fbbi, fbq, fbbq | 6.7, 6.4, 5.8, 6.1 | 10 |
| xdivi.t, xdivi.tb, xdivq.t, xdivq.tb | 6.2, 5.1, 6.3, 5.2 | 10 |
| xdivi.s, xdivq.s | 3.2, 3.4 | 10 |
| write stack nodes (wt, wb) | 0.3 each | 10 |
| xphase0.kick to xphase3.kick | 6.3, 5.8, 6.1, 6.0 | 10 |
| NAND and kick stack nodes (nm1, nm2, km1, km2) | 0.1 to 0.4 | 10 |
| xphase0.drive to xphase3.drive | 14.3, 14.4, 14.7, 14.1 | 15 |
| lo0 to lo3 | 13.5, 13.3, 13.7, 13.1 | 15 |

Between mirrored nets the largest difference is 0.9 fF (fbi and fbq). Of the 9.7 fF on gp, 5.6 fF is to the supplies, much of it under the 71 um2 bottom plate, and 1.7 fF is to clk_p, in parallel with the coupling cap. bpf and bnf are over their figure because each clocks start latches in two rows (xenm in the divider row, the capture latches, xrelease and xens in the start row). The rails reach two phase gates in each half of the logic row and are stretched to one length there.

## Extracted clock testbench

`signoff run signoff/clock_gen.toml` on 6089a57 passes DRC, LVS and pex, catches the planted fault, and divides at both LO frequencies at every corner. On 7f6a05e, with the clock bench's line carrying the other three elements' clock_gen and the lo_sync block, it reads as below (both LO frequencies, worst of the two).

| Corner | lo_nonoverlap (ps), 6089a57 / 7f6a05e | lo_iq_error (degree) | rail_gap_mv (mV) |
|---|---|---|---|
| tt | 45.0 / 45.1 | 0.99 / 1.11 | 36.6 / 36.6 |
| ss_cold | 46.6 / 46.9 | 1.35 / 1.25 | 224.3 / 234.8 |
| ff_hot | 58.5 / 58.6 | 0.82 / 0.84 | 30.8 / 30.8 |

The schematic with the drawn junctions reads 40.5, 44.6 and 50.2 ps, 0.052, 0.168 and 0.035 degree and 27.9, 49.5 and 23.7 mV (`signoff sim signoff/clock_gen.toml clock --schematic` on 6089a57). At ss_cold and LO 800 MHz the drawn pulses are 223 to 232 ps wide against 264 to 267 ps for the schematic, and they peak at 1.40 to 1.45 V against 1.57 V, so the rail gap is the speed of the drivers and phase gates against the drawn wiring as a whole rather than one net, and it needs the resizing that follows the first extraction. The quadrature error that is left is in the divider: at tt and 800 MHz the write edges of i, q, ib and qb follow each other at 311.4, 313.7, 314.5 and 310.4 ps, and the pulse centres at 309.0, 313.5, 315.2 and 312.2 ps (a scratch copy of the clock bench's tt deck on this extraction with the rails saved).

## Redrawing after a circuit change

A change of sizes in circuits/clock_gen.sp needs `make build/gds/clock_gen.gds`, which stops without writing the GDS while any ad, as, pd or ps of the schematic differs from the drawing, and `python3 layout/clock_gen.py --junctions` prints the drawn values to copy in. A device wider than its row's finger width is split into more fingers, which is fine for a device in parallel but puts a contact on the node of a series stack, so the write stacks' 6 um nfets need the divider row's 9.1 um n strip and the NAND stacks the logic row's 6 um. A new device needs a place in a stage, and the script stops until it has one. Resizing changes the rail and feedback balance above, so check lo_iq_error on the extracted block after it.

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| DRC failed ct.1_b and mcon.2 on contacts 0.175 um long | a cut centred on 2.5 nm was rounded edge by edge | every cut centre is snapped to the grid first |
| DRC failed licon.2, mcon.2 and li.3 on shared rails | the two rows on a rail cut their taps on different grids | one grid of tap cuts for the whole block |
| Magic failed P+poly.1a and rpm.3 on the resistors | the generator's serpentine (snake 1) has bends under 0.35 um | six separate segments in series |
| LVS found no resistors, gp and ap shorted | the metal3 from the cap's plate crossed the resistor's far end | the cap sits at the gp end of its resistor |
| gp and gn at 13 fF, 6.2 fF of it to clk_p | the generator's metal4 over the whole top plate | cap drawn with a 1 um metal4 strap |
| rails at 24 to 27 fF | two phase stages a phase and tracks far from the gate contacts, so every gate had a long metal1 riser | NAND and kick copy in one stage, tracks next to the gate contacts |
| lo_iq_error 1.73 degree at tt, 2.73 at ss_cold | i and q on adjacent heights, the feedback nets on adjacent heights in ring order | complementary pairs, see the row scheme |
| LO lines at 17.7 fF with two-finger drivers | the LO plate covered the whole 10 um p strip | plate as tall as the fingers |
| DRC failed met3.2 and met3.3d between lo0 and lo2 | the plates reached 0.3 um past the straps of stages 0.6 um apart | plates 0.2 um past the straps |
