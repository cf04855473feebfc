# Clock generator layout

clock_gen is drawn by layout/clock_gen.py (`make layout`, about two seconds) straight from circuits/clock_gen.sp. The script reads the subcircuits, flattens them to the kit's devices (layout/netlist.py) and hands them to the row scheme of layout/rows.py, which makes each device size once with Magic's generators (the parameters of the slice array), places and wires them with klayout.db and writes build/gds/clock_gen.gds with one top cell, clock_gen, over the device cells. The drawing is 122.8 x 167.0 um (20,504 um2, down from 176.1 x 174.9 um) and holds the 187 devices of the schematic as 197 drawn units. layout/plot_layout.py draws doc/clock_gen.png from the GDS.

![clock_gen](../clock_gen.png)

## Row scheme

Every device hangs from the top of its row, above the row's rails (vss on metal1 and metal2, vdd on metal2), and every terminal is strapped on metal1 as in the slice array: a supply terminal down to its rail, any other net up to its own metal2 track in the channel above the row. A net that has tracks in more than one row gets one vertical metal3 column near the middle of its straps, with a via2 on each of its tracks. In clock_gen the tracks of a channel are packed: nets whose spans do not overlap share a track height, 0.6 um apart, with the left-edge rule. The spans are known only once the straps are placed, so every row is first drawn into a scratch cell to find them, and the columns are placed by row number before any height is fixed. The nets that leave on a side (pd, lo_sync) keep a height of their own. lna_bias is drawn without packing, as before, and its GDS is unchanged. A row is a list of groups, and each group has its pfets in one n-well on the left and its nfets and resistors on the right.

| Item | Drawn |
|---|---|
| Transistor | one finger up to 6.5 um; a wider device is one multi-finger unit with an odd number of equal fingers on the 5 nm grid (xplo 26 um as 5 x 5.2, xnlo 14 um as 5 x 2.8, xphp, xphn and the NAND pfets 8 um as 5 x 1.6) |
| Multi-finger gate | a poly bar 0.1 um above the diffusion joins the fingers, a metal1 bar joins the top contacts |
| Multi-finger source and drain | via1 on every strip, one metal2 bar for the sources near the bottom and one for the drains near the top, inside the ring |
| Terminal strap | metal1 over the side of the device's own guard ring (lna_bias keeps them 0.35 um outside the box) |
| res_high_po | segments of at most 10 um in series (xrp and xrn, 60 um, as six of 10 um) |
| MIM | in a strip under the first row, each plate strapped up on metal3 |
| Signal track | metal2 0.28 um, spaced 0.52 um (lna_bias 0.4 and 0.4), from the net's first tap to its last |
| Column | metal3 0.4 um on a 0.8 um pitch, kept 0.35 um from other metal3 |
| Supply strap | metal1 1.0 um, with a via1 array on vdd |
| Supply band | metal4 (vdd) and metal5 (vss) over the device area of every row, tied to the rails by via stacks every 4 um where no column passes |
| Trunk | metal4 and metal5, 6 um wide, at both sides over the whole height |

LVS merges the parallel units and the series segments, so the drawing matches the schematic's 187 devices. The extracted netlist keeps the units and segments apart.

The kit's generator contacts the fingers of a multi-finger device alternately at the bottom and the top at l = 0.15 and 0.18 um and leaves the poly of each finger apart, so layout/drawing.py adds the poly bar and the metal1 bars to the device cell when it loads it. With an odd finger count the outer strips are a source at the left and a drain at the right, and the row strapping treats the device like a single finger. A strap over the ring crosses only local interconnect, so a transistor must never have a source or drain on the supply of the other ring type (rows.py refuses it). Neighbouring rings keep 0.4 um between their boxes for the implant spacing.

### Junctions

The schematic's ad, as, pd and ps describe single fingers with 0.29 um end strips, which is what is drawn for every device up to 6.5 um. The multi-finger devices need these figures (per device, from the drawn diffusion and gates, perimeter counting the field edges and one gate edge of width w):

| Device | Drawn | ad = as (um2) | pd = ps (um) |
|---|---|---|---|
| xphp, xphn | 5 x 1.6 um | 1.432 | 4.99 |
| xphase0 to xphase3 xpnand1, xpnand2 | 5 x 1.6 um | 1.432 | 4.99 |
| xphase0 to xphase3 xplo | 5 x 5.2 um | 4.654 | 12.19 |
| xphase0 to xphase3 xnlo | 5 x 2.8 um | 2.716 | 7.54 |

`drawing.junctions()` gives these figures for any drawn device.

## Floorplan

The rows, from the bottom, follow the signal from the clock inputs to the LO outputs.

| Row | Content |
|---|---|
| strip | xcp and xcn (8 x 8 um) with clk_p and clk_n on their top plates |
| 0 | power-down inverter, the clk_p receiver, the clk_n receiver |
| 1 | divider clock gates (en1, enb1, en2, enb2), flop clocks, lo_sync inverter |
| 2 | xcapture (master, slave) and xrelease |
| 3 | xenable (master, slave), the divider reset driver and the lo3 enable gate |
| 4 | divider latches xdivi and xdivq |
| 5 | the four phases' NOR gates, phase 0 on the left |
| 6 | each phase's NAND and LO driver (xplo, xnlo) under its own output |

The placement list in layout/clock_gen.py names the devices of each group by pattern (`xphase0.*`, `x?ck`), and the most specific pattern wins, so `xphase0.x?nor*` takes the NOR gates out of `xphase0.*`. A device that no pattern names lands in the `*` group at the end of row 3.

## Ports

| Port | Layer | Where |
|---|---|---|
| lo0, lo1, lo2, lo3 | metal3 | top edge, over each driver pair, left to right |
| clk_p, clk_n | metal4 | top plates of xcp and xcn, bottom edge |
| pd, lo_sync | metal2 | left edge, on their tracks in rows 0 and 1 |
| vdd | metal4 | top of both trunks |
| vss | metal5 | top of both trunks |

The LO outputs leave on the top edge, which faces the array's LO feed with clock_gen placed under the middle of the slice array. The four drivers share one track height right above the top row, each on its own span, so that their drain straps are 1.0 um wide and short. The track is metal2 1 um wide with metal3 over it wherever no column crosses, and each output leaves straight up on 2 um of metal3.

## Line resistance

`make layout` prints these figures from the drawn widths and lengths, at Magic's sky130A sheet resistances (metal1 and metal2 0.125, metal3 and metal4 0.047, metal5 0.029 ohm per square) and via resistances (via1 4.5, via2 and via3 3.41, via4 0.38 ohm a cut) of layout/line_budget.py.

| Output | Track (ohm) | Exit (ohm) | One drain strap (ohm) | Total (ohm) |
|---|---|---|---|---|
| lo0 | 0.268 | 0.130 | 0.250 | 0.648 |
| lo1 | 0.228 | 0.130 | 0.250 | 0.608 |
| lo2, lo3 | 0.182 | 0.130 | 0.250 | 0.562 |

The total runs from the pin to the farthest drain strap through one strap, and xplo has two straps in parallel with the one of xnlo, so the real figure is lower. With the 0.3 pF load and the 16 fF of the output itself, 0.65 ohm is a time constant of 0.2 ps.

For the supplies, the script follows the widest device on each supply of each row: the two trunks in parallel from the pins to the row, the band from the trunks to the device, the stacks under the device in parallel with the rail to them, and the device's own straps in parallel.

| Row | Device | vdd (ohm) | Device | vss (ohm) |
|---|---|---|---|---|
| 0 | xphp | 4.29 | xnfp | 4.95 |
| 1 | xpen2a | 3.31 | xnenb2a | 3.93 |
| 2 | xrelease.xpqb2 | 3.16 | xrelease.xnqb2 | 3.80 |
| 3 | xenable.xslave.xpqb2 | 2.83 | xenable.xslave.xnqb2 | 3.42 |
| 4 | xdivq.xpqb2 | 3.08 | xdivq.xnqb2 | 3.82 |
| 5 | xphase3.xpnor1 | 2.73 | xphase3.xnnor2 | 3.46 |
| 6 | xphase3.xplo | 2.78 | xphase3.xnlo | 3.60 |

These are the figures that `make layout` printed for this drawing (122.8 x 167.0 um). Outside the top row a device of a few um sees a single stack (about 1.1 ohm of via2 and via3) and a strap up to 15 um long, against on-resistances of several hundred ohm. Each LO driver is now one multi-finger unit with one source strap, so xnlo sees 3.6 ohm of vss (1.0 ohm with four units). That is a few percent of its on-resistance. The clock testbench on this extraction does not divide at tt and ss_cold, which we put down to the wiring of the fast nets (below), so the supply figure is not yet checked by simulation.

## Parasitics

The pex check gives clock_gen.wiring_fF = 2385 fF of wiring capacitance for the whole drawing (3257 fF on the previous drawing). `make clock-gen-wiring` prints the wiring of every net that switches at the clock or LO rate from build/extracted/clock_gen.spice, which `signoff extract signoff/clock_gen.toml clock_gen` writes, and flags the nets over their figure (10 fF, 15 fF for the driver inputs and the LO outputs). The parser is layout/wiring.py. The figures below come from that extraction of this drawing and of the single-finger drawing before it.

| Net | Before (fF) | Now (fF) | Figure (fF) |
|---|---|---|---|
| i, ib, q, qb | 40 to 50 | 34 to 39 | 10 |
| ck, ckb | 55, 62 | 46, 51 | 10 |
| bp, bn | 33, 34 | 29, 30 | 10 |
| gp, gn | 28, 34 | 26, 30 | 10 |
| ap, an | 16, 15 | 14, 14 | 10 |
| en1, enb1, en2, enb2 | 25 to 34 | 23 to 29 | 10 |
| xphase0_nor to xphase3_nor | 17 to 22 | 15 to 21 | 10 |
| xphase0_nandm to xphase3_nandm | 7 to 8 | 7 | 10 |
| xphase0_drive to xphase3_drive | 16 to 17 | 18 to 19 | 15 |
| lo0 to lo3 | 21 | 15 to 16 | 15 |

The release path is not in the printed list. wiring.py gives run 66 fF, runb 49 fF, rstd 17 fF, captured 22 fF and capturedb 20 fF on this drawing (`python3 layout/wiring.py build/extracted/clock_gen.spice run runb rstd captured capturedb`).

Straps over the rings cut the rows by a third (176 to 123 um), but the fast nets fell by only 10 to 20%. The floor is set by each terminal rather than by the tracks. A net with two terminals and a short track (xdivi_pq2, en1m) already carries 4.5 to 6 fF, mostly its strips and straps over the n-well and the substrate. A divider rail with a dozen terminals in two latches and two phases therefore cannot reach 10 fF in this scheme. That needs devices of one group on shared diffusion in one ring, so that a stacked pair or a parallel pair has one strap less and no track between them, and the divider rails routed without crossing the whole NOR row (q runs from phase 3 back to phase 0).

The coupling of an LO output to the others is below 0.1 fF.

### Clock testbench on the extracted netlist

`signoff sim signoff/clock_gen.toml clock --corner CORNER -j 1 --out build/mf/clock_CORNER` on this drawing:

| Corner | Run | Result |
|---|---|---|
| tt | build/mf/clock_tt | does not divide at LO 800 MHz (lo0 stops pulsing inside the window) |
| ss_cold | build/mf/clock_ss_cold | does not divide at LO 400 MHz (2 pulses of lo0 in 8 LO periods) |
| ff_hot | build/mf/clock_ff_hot | divides at 400 and 800 MHz; lo_iq_error 2.50 degree (at most 1, missed), 1.89 at 400 MHz; lo_nonoverlap 29.9 ps; rail_gap_mv 37.9 mV; duties 22.6 to 23.8% at 400 MHz (5.3 degree and 17 to 26% before) |

The schematic divides at every corner, so the drawing still loads the divider and the release path too much.

## Redrawing after a circuit change

A change of device sizes, flavours or nets in circuits/clock_gen.sp needs only `make layout`, since the units, tracks, columns and ports all follow the circuit. A new device goes to its subcircuit's group through the patterns or to the `*` group, and only a new top-level stage needs an entry in the placement list to land in a sensible row. The packed drawing finds its tracks from the straps of each run, so a resized device only moves them.

## Results

`signoff run signoff/clock_gen.toml --only drc,lvs,pex,faults` passes on this drawing.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | clean |
| LVS | 187 devices and 10 ports match |
| pex | 2385 fF of wiring |
| faults | crossed_lo_outputs caught by LVS |

The planted fault tests/faults/crossed_lo_outputs.patch straps the drains of the phase 1 and phase 2 drivers to each other's track, so lo1 and lo2 leave crossed. The clock bench is not part of these checks.

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| DRC failed via2.1a and via2.2 at the LO exits | the exit's via2 array and the track's overlapped on two grids | the track's via2 stop 0.3 um short of the exit |
| The LO drain straps were 2 to 13 um long | the four outputs had a track each, stacked above the drive nets | the outputs share one track height right above the devices, each on its own span, and the metal3 over it is cut where a column crosses |
| Every fast net carried 30 to 55 fF of wiring | one track a net over the whole row, four units a driver, the NAND gates a row away from their drivers | tracks packed by span, drivers in units of up to 14 um, each phase's NAND and driver together (driver inputs and LO outputs halved, the rest still open) |
| The extracted clock_gen did not divide at LO 800 MHz at tt and ss_cold | 40 to 62 fF on the divider rails and clocks, each single finger with its ring and two straps outside it taking 3.5 um of row | multi-finger wide devices, straps over the rings, narrower tracks (rows a third shorter, nets 10 to 20% lighter, still not dividing, see the clock testbench table) |
| DRC failed nsdm.1 and psdm.1 with the straps over the rings | neighbouring rings came within 0.28 um, under the 0.38 um implant spacing | boxes of neighbouring rings kept 0.4 um apart |
| DRC failed m1.6 on multi-finger devices | the generator's bottom gate contacts are 0.067 um2 of metal1 each | a metal1 bar joins the bottom contacts too |
| DRC failed via.2 at the vdd rail | the via1 of an n-well ring's pad fell next to those of a vdd strap that now crosses the pad | the pad's vias skip the places of crossing vdd straps |
| Magic's generator put every gate contact of a multi-finger pfet_01v8_lvt at L = 0.35 um on one side, and the script stopped | only the alternating pattern of the shorter gates is strapped | devices of 0.3 um and longer are drawn as units (MULTI_FINGER_LENGTH in rows.py) |

The segments of xrp and xrn are drawn at 0.35 x 10 um and extract as sky130_fd_pr__res_high_po_0p35, whose model adds an end resistance of about 590 ohm a segment. Six segments in series therefore simulate about 3 kohm (4%) above one 60 um resistor of the same model.
