# Clock generator layout

clock_gen is drawn by layout/clock_gen.py (`make build/gds/clock_gen.gds`, about two seconds) in rows built the way the kit's standard cells are. The script lists the rows, the stages of each row in order and the devices of each stage by their schematic names (xdivi.xpq2). Sizes and models come from circuits/clock_gen.sp, so a resized device needs no edit of the script as long as its fingers still fit the row. The drawing is one top cell, clock_gen, 62.6 x 82.9 um (5190 um2, a fifth of the 25,579 um2 of the guard-ring drawing it replaces), with 683 fF of wiring in all. layout/plot_layout.py draws doc/clock_gen.png from the GDS.

![clock_gen](../clock_gen.png)

## Row scheme

Each row has its nfets on one diffusion strip and its pfets on another in an n-well, with the vss and vdd rails along its edges. Neighbouring rows are flipped, so every inner rail is shared by two rows, and a tap strip under every rail (p-tap under vss, n-tap under vdd, contacted every 0.36 um) takes the place of the guard rings. Inside a stage the pfets and the nfets are each chained in the order listed, every device turned so that it shares its left strip with the device before it. The gate nets of the two chains are then matched by their longest common subsequence, so a pfet and an nfet on the same gate net sit on one poly line through both strips (an inverter is one poly line), and any other gate is a poly line through its own strip only.

| Item | Drawn |
|---|---|
| Finger | a device wider than its row's finger width (a p and an n width for each row) is split into equal fingers on the 5 nm grid, which share their source and drain strips |
| Stack node | a node with one strip and no other terminal (the inner nodes of the NOR, NAND and clocked-inverter stacks) has no contact, at a gate pitch of 0.6 um |
| Contacted strip | gate pitch 0.84 um, so that the metal1 of a strip contact clears that of the gates beside it; two contacts in one gap sit 0.58 um apart |
| Gate contact | on the centre line of the 1.2 um gap between the strips, under one npc strip for the row |
| lvt devices | lvtn over each lvt gate, bridged between lvt neighbours on one strip, and 0.84 um from any other gate |
| Local wiring | metal1 from every contact, 0.26 um wide, straight up or down to the net's track or rail |
| Track | metal2 0.28 um at a 0.42 um pitch along the row; the script names the heights of the nets shared between stages or rows, a tuple of nets sharing one height, and the empty heights kept beside the fast nets |
| Column | metal3 0.34 um from a net's track in one row to its track in the others, at a terminal near the middle of the net's terminals |
| Rail | metal1 and metal2, 0.8 um, with two via1 every 0.5 um |
| Supply strap | metal4 1.3 um, vdd and vss at each side of the block, with via stacks on every rail |

Matched pairs (en1 and en2, enb1 and enb2, bp and bn, bpf and bnf, ap and an, i and q, ib and qb) get their columns at mirror places, and a pair that lives in the two halves shares one track height. The four divider rails get tracks of one length in the divider and logic rows. A track shared by two nets, a device missing from the list or a stage that runs out of track heights stops the script.

## Floor plan

The rows run from the LO outputs at the bottom edge to the clock inputs at the top. Every row is split at the block centre, 31.3 um from the left edge, with the left half listed from the outer edge inwards and the right half drawn mirrored. In the receivers, divider, logic and drivers rows and for the two flops, the halves are mirror images of each other.

| Row, from the bottom | Height (um) | Left half | Right half |
|---|---|---|---|
| channel | 5.0 | LO lines of lo0 and lo2 | LO lines of lo3 and lo1 |
| drivers | 9.5 | phase 0 and phase 2 drivers with their kick gates | phase 3 and phase 1 |
| logic | 9.5 | NAND of phase 0 and 2, then their NOR gates at the centre | NOR of phase 1 and 3 at the centre, then their NAND |
| divider | 11.3 | lo3 enable gate, reset driver, xdivi | xpvnr, xdivq |
| flops | 10.3 | xcapture | xenable |
| clocks | 10.8 | clock hold, capture clock, ck stage, release latch (q half) | power-down inverter, lo_sync inverters, capture clock, ckb stage, release latch (qb half) |
| receivers | 8.8 | clk_p receiver, enb1 and en1 gates | clk_n receiver, enb2 and en2 gates |
| caps | 17.7 | xcp, xrp | xrn, xcn |

The NOR gates sit together at the centre of the logic row, phase 0, 2, 1 and 3 from the left, so that every divider rail reaches its two NOR gates over at most three gate widths. The divider clock gates sit beside the receivers, so bp and bn stay in their row and the divider clocks take a column of about 30 um each to the latches.

xcp and xcn are drawn by the script: an 8 x 8 um capm on a metal3 bottom plate 0.2 um larger all round, tapped by a 1 um metal4 strap with a column of via3 down the middle of the top plate, and the bottom plate joined to its resistor on metal3. The generator's cap covers its whole top plate with metal4, which extracted as 6.2 fF from clk_p to gp, and the strap leaves 1.7 fF. xrp and xrn are six 10 um res_high_po segments in series from Magic's generator, each in its own guard ring strapped to the receivers' vss rail. The gp end of a resistor is its segment next to the cap, and the ap end is the segment nearest the centre. LVS merges the segments into one resistor, but the extracted netlist keeps them as res_high_po_0p35 segments, whose model adds an end resistance of about 590 ohm a segment (about 4% over one 60 um resistor).

## Ports

| Port | Layer | Where (from the block's lower left corner, um) |
|---|---|---|
| lo0, lo2, lo1, lo3 | metal3, 1.5 um | bottom edge at x = 4.5, 10.5, 52.1 and 58.1 |
| clk_p, clk_n | metal4 | straps on the top plates of xcp and xcn, near the left and right edges at the top |
| pd, lo_sync | metal2 | left edge, on their tracks in the divider row (y = 30.6) and the flops row (y = 39.8) |
| vdd | metal4 | straps at x = 0.3 to 1.6 and 61.0 to 62.3, over the whole height |
| vss | metal4 | straps at x = 2.1 to 3.4 and 59.2 to 60.5, over the whole height |

clock_gen sits on the slice array's top edge over x = 415.0 to 477.6 um, so the LO pins meet the array's LO feeds at 419.5, 425.5, 467.1 and 473.1 um, and the baseband core takes the group outputs just left of it (design note on the slice array layout, LO lines).

## LO output lines

Each driver's drain strips are strapped on metal1 over their whole length and tied, with a via1 every 0.32 um, to a plate of metal2 and metal3 over the driver's pfets. A metal3 drop of 2 um falls from the plate into the channel under the first row, where a 1.5 um metal3 line runs to the pin. The script prints the resistance from the pin to the farthest drain strap at the sheet and via resistances of layout/line_budget.py.

| Output | Plate (ohm) | Vias of one strap (ohm) | Drop (ohm) | Line (ohm) | Stub (ohm) | Total (ohm) |
|---|---|---|---|---|---|---|
| lo0, lo3 | 0.024 | 0.436 | 0.154 | 0.288 | 0.103 | 1.005 |
| lo2, lo1 | 0.024 | 0.436 | 0.201 | 0.447 | 0.041 | 1.149 |

Each LO line of the drawn array carries 128.33 fF of extracted wiring, feed included, and fifteen 1 um mixer gates, as benches/lo_line.inc models it. That load reads 141 fF with the gates at 0 V and 151 fF at 1.8 V (scratch .ac run of benches/lo_line.inc at 800 MHz and tt on 49272bc), so 1.15 ohm is a time constant of 0.17 ps.

The supplies reach every rail from the metal4 straps at both sides. A rail (metal1 and metal2, 0.8 um) measures 2.2 ohm from a strap to the block centre at these sheet resistances, so a device at the centre sees about 1.1 ohm of rail with both straps in parallel, and the farthest drain strip of a driver 0.6 ohm (phase 0 and 3) or 1.0 ohm (phase 2 and 1).

## Junctions

The schematic's ad, as, pd and ps describe the drawn diffusion, as `python3 layout/clock_gen.py --junctions` prints it. A strip between two fingers counts half to each, and a perimeter counts the field edges and one gate edge. Where two different nets meet in one gap, the first chain's end strip reaches past the other chain's contact, so some end strips on a supply are longer than the kit's 0.29 um. Between fingers of unequal width the wider finger's diffusion runs on to 0.1 um short of the narrower gate, so that its contact column takes its whole width.

## Parasitics

`signoff extract signoff/clock_gen.toml clock_gen` writes build/extracted/clock_gen.spice, and `python3 layout/clock_gen.py --wiring` prints the wiring of every fast net against its figure in layout/clock_gen.py. These figures are from the extraction of the clean-clone CI run of ad7ffd5 (build/signoff/clock_gen/netlists/clock_gen.spice), in which the drawing passes DRC and LVS.

| Nets | Wiring (fF) | Figure (fF) |
|---|---|---|
| gp, gn | 7.3, 7.3 | 10 |
| ap, an | 8.1, 8.5 | 10 |
| hp, hn, hp2, hn2, fp, fn | 1.6, 1.9, 3.3, 3.3, 3.1, 2.7 | 10 |
| bp, bn | 6.1, 5.6 | 10 |
| bpf, bnf | 9.9, 8.8 | 10 |
| ck, ckb | 16.1, 12.9 | 10 |
| en1, enb1, en2, enb2 | 9.8, 10.4, 9.9, 10.6 | 10 |
| en1m, enb1m, en2m, enb2m | 0.3, 0.1, 0.3, 0.2 | 10 |
| i, ib, q, qb | 13.4, 14.6, 13.9, 14.5 | 10 |
| xdivi and xdivq stack nodes (pq2, pqb2, nq2, nqb2) | 0.2 to 0.4 | 10 |
| xphase0_nor to xphase3_nor | 7.4, 7.2, 7.2, 7.9 | 10 |
| xphase0_norm to xphase3_norm | 0.2 each | 10 |
| xphase0_nandm to xphase3_nandm | 3.4, 3.7, 3.7, 3.4 | 10 |
| xphase0_drive to xphase3_drive | 9.8, 10.2, 10.2, 9.5 | 15 |
| lo0 to lo3 | 12.3, 12.4, 12.5, 12.5 | 15 |

Of the 7.3 fF on gp, 4.6 fF is to vss, much of it under the 71 um2 bottom plate, and 1.7 fF is to clk_p, in parallel with the coupling cap. ck carries three latches and the capture clock across both halves of the clocks row and the right half of the flops row. The divider rails each reach three latch stages across the divider row and two NOR gates, and their tracks are stretched to one length for the balance described below.

## Extracted clock testbench

`signoff run signoff/clock_gen.toml` on this drawing (f0e28ec) divides at both LO frequencies and meets every row at tt (lo_nonoverlap 39.0 ps, lo_iq_error 0.81 degree, rail_gap_mv 34.5 mV) and at ff_hot (46.3 ps, 0.48 degree, 24.0 mV). At ss_cold it stops dividing at LO 800 MHz, where ck no longer swings past 0.24 V (design note on the drawn clock generator at ss_cold). `make clock-sweep` on the same commit has it dividing to 900, 550 and 1200 MHz at tt, ss_cold and ff_hot on the sign-off models, and to 960 and 1200 MHz at tt and ff_hot on the kit's discrete models, where it does not divide at 400 MHz at ss_cold (doc/data/clock_sweep.csv).

The quadrature error follows the balance of the four divider rails closely, because each LO pulse runs from an edge of one rail to an edge of another. With the rails at 12.9, 11.7, 12.8 and 8.6 fF (i, ib, q, qb), lo2, which runs from the fall of i to the rise of qb, came out 25 ps narrower than the others at 800 MHz, and lo_iq_error read 2.7 degrees. Moving every rail off the vss rail, putting the lightest rail next to it and stretching the four tracks to one length brought them within 1.3 fF of each other and the error to 0.81 degree.

## Redrawing after a circuit change

A change of sizes in circuits/clock_gen.sp needs `make build/gds/clock_gen.gds`, which stops without writing the GDS while any ad, as, pd or ps of the schematic differs from the drawing, and `python3 layout/clock_gen.py --junctions` prints the drawn values to copy in. A device wider than its row's finger width is split into more fingers, which is fine for a device in parallel but puts a contact on the node of a series stack. A new device needs a place in a stage, and the script stops until it has one. Resizing changes the rail and clock balance above, so check lo_iq_error on the extracted block after it.

## Results

From `signoff run signoff/clock_gen.toml` in the clean-clone CI run of ad7ffd5, which ends in SIGNOFF OPEN on the three rows at ss_cold.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | clean |
| LVS | 250 devices (netgen's count on both sides) and 10 ports match |
| pex | 683 fF of wiring |
| extracted clock testbench | divides, every row met at tt and ff_hot; does not divide at ss_cold and LO 800 MHz |
| crossed_lo_outputs | the pins of lo1 and lo2 swap names, and LVS fails |

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| DRC failed ct.1_b and mcon.2 on contacts 0.175 um long | a cut centred on 2.5 nm was rounded edge by edge | every cut centre is snapped to the grid first |
| DRC failed licon.2, mcon.2 and li.3 on shared rails | the two rows on a rail cut their taps on different grids | one grid of tap cuts for the whole block |
| Magic failed P+poly.1a and rpm.3 on the resistors | the generator's serpentine (snake 1) has bends under 0.35 um | six separate segments in series |
| LVS found no resistors, gp and ap shorted | the metal3 from the cap's plate crossed the resistor's far end | the cap sits at the gp end of its resistor |
| lo_iq_error 2.7 degrees at tt | the divider rails differed by up to 4 fF | rails matched, see above |
| gp and gn at 13 fF, 6.2 fF of it to clk_p | the generator's metal4 over the whole top plate | cap drawn with a 1 um metal4 strap |
| en1 and enb1 coupled 3.2 fF | their columns ran side by side for 30 um | columns kept 0.8 um apart where they overlap |
