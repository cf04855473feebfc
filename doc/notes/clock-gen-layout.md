# Clock generator layout

clock_gen is drawn by layout/clock_gen.py (`make layout`, about two seconds) straight from circuits/clock_gen.sp. The script reads the subcircuits, flattens them to the kit's devices (layout/netlist.py) and hands them to the row scheme of layout/rows.py, which makes each device size once with Magic's generators (the parameters of the slice array), places and wires them with klayout.db and writes build/gds/clock_gen.gds with one top cell, clock_gen, over the device cells. On the present circuit `make layout` draws the 220 devices as 230 units in 7 rows, 144.1 x 177.6 um (25,579 um2 and 2933 fF of wiring in `signoff run signoff/clock_gen.toml`, where LVS matches 230 device instances). The wiring and tolerance figures below were taken on the drawing of the circuit one step earlier, 211 devices in 132.8 x 176.6 um, before the driver pfets went to 0.19 um, the NOR pull-ups to 4.2 um and the capture flop onto its own clock inverters (design note on LO generator speed at ss_cold). The drawing is matched by LVS but does not work once extracted, and the section on the wiring the circuit tolerates explains why no drawing in this scheme, or in any other we can see, will work with the circuit as sized. layout/plot_layout.py draws doc/clock_gen.png from the GDS.

![clock_gen](../clock_gen.png)

## Row scheme

Every device hangs from the top of its row, above the row's rails (vss on metal1 and metal2, vdd on metal2), and every terminal is strapped on metal1 as in the slice array: a supply terminal down to its rail, any other net up to its own metal2 track in the channel above the row. A net that has tracks in more than one row gets one vertical metal3 column near the middle of its straps, with a via2 on each of its tracks. The tracks of a channel are packed: nets whose spans do not overlap share a track height, 0.6 um apart, with the left-edge rule. The spans are known only once the straps are placed, so every row is first drawn into a scratch cell to find them, and the columns are placed by row number before any height is fixed. The nets that leave on a side (pd, lo_sync) keep a height of their own. lna_bias is drawn without packing. A row is a list of groups, and each group has its pfets in one n-well on the left and its nfets and resistors on the right.

| Item | Drawn |
|---|---|
| Transistor | one finger up to 6.5 um, and a wider device one multi-finger unit with an odd number of equal fingers on the 5 nm grid (see Junctions) |
| Transistor at l = 0.35 um | single fingers only (the lvt pfets of the receivers, the flop clock and the NOR gates) |
| Multi-finger gate | a poly bar 0.1 um above the diffusion joins the fingers, a metal1 bar joins the top contacts |
| Multi-finger source and drain | via1 on every strip, one metal2 bar for the sources near the bottom and one for the drains near the top, inside the ring |
| Terminal strap | metal1 over the side of the device's own guard ring |
| res_high_po | segments of at most 10 um in series (xrp and xrn, 60 um, as six of 10 um) |
| MIM | in a strip under the first row, each plate strapped up on metal3 |
| Signal track | metal2 0.28 um, spaced 0.52 um, from the net's first tap to its last |
| Column | metal3 0.4 um on a 0.8 um pitch, kept 0.35 um from other metal3 |
| Supply strap | metal1 1.0 um, with a via1 array on vdd |
| Supply band | metal4 (vdd) and metal5 (vss) over the device area of every row, tied to the rails by via stacks every 4 um where no column passes |
| Trunk | metal4 and metal5, 6 um wide, at both sides over the whole height |

LVS merges the parallel units and the series segments, so the drawing matches the schematic's 211 devices. The extracted netlist keeps the units, segments and fingers apart.

The kit's generator contacts the fingers of a multi-finger device alternately at the bottom and the top at l = 0.15 and 0.18 um and leaves the poly of each finger apart, so layout/drawing.py adds the poly bar and the metal1 bars to the device cell when it loads it. At 0.35 um it puts every gate contact on one side, which these bars do not handle, so longer devices stay single fingers (MULTI_FINGER_LENGTH in rows.py). With an odd finger count the outer strips are a source at the left and a drain at the right, and the row strapping treats the device like a single finger. A strap over the ring crosses only local interconnect, so a transistor must never have a source or drain on the supply of the other ring type (rows.py refuses it). Neighbouring rings keep 0.4 um between their boxes for the implant spacing.

### Junctions

The schematic's ad, as, pd and ps describe single fingers with 0.29 um end strips, which is what is drawn for every device up to 6.5 um. The multi-finger devices need the figures of their drawn diffusion, which `drawing.junctions()` gives (perimeter counting the field edges and one gate edge of width w).

| Device | Drawn | Drawn ad = as (um2) | Drawn pd = ps (um) | Schematic ad, pd |
|---|---|---|---|---|
| xphp2, xphn2, NAND pfets | 10 um as 5 x 2 | 1.790 | 5.79 | 1.788, 5.79 |
| xpvck | 16 um as 5 x 3.2 | 2.864 | 8.19 | 2.861, 8.19 |
| xpvnr | 18 um as 3 x 6 | 3.570 | 13.19 | 3.576, 13.19 |
| xplo | 31.5 um as 5 x 6.3, l = 0.19 um | 5.639 | 14.39 | 5.632, 14.39 |
| xnlo | 14 um as 5 x 2.8 | 2.716 | 7.54 | 2.716, 7.54 |

xnlo is drawn with five fingers because 14/3 um is off the 5 nm grid, and the schematic gives it the junctions of those five.

## Floorplan

The rows, from the bottom, follow the signal from the clock inputs to the LO outputs.

| Row | Content |
|---|---|
| strip | xcp and xcn (8 x 8 um) with clk_p and clk_n on their top plates |
| 0 | power-down inverter, the clk_p receiver, the clk_n receiver, each with its headers and balance devices |
| 1 | divider clock gates (en1 and enb1, en2 and enb2), flop clock ck, ckb and its hold, the lo_sync inverters |
| 2 | the capture clock inverters, xcapture (master, slave) and xrelease |
| 3 | xenable (master, slave), the divider reset driver, the lo3 enable gate and the NOR header xpvnr |
| 4 | divider latches xdivi and xdivq |
| 5 | the four phases' NOR gates, phase 0 on the left |
| 6 | each phase's NAND and LO driver (xplo, xnlo) under its own output |

The placement list in layout/clock_gen.py names the devices of each group by pattern (`xphase0.*`, `x?ck`), and the most specific pattern wins, so `xphase0.x?nor*` takes the NOR gates out of `xphase0.*`. A device that no pattern names lands in the `*` group at the end of row 3, which is where xpvnr goes.

## Ports

| Port | Layer | Where |
|---|---|---|
| lo0, lo1, lo2, lo3 | metal3 | top edge, over each driver pair, left to right |
| clk_p, clk_n | metal4 | top plates of xcp and xcn, bottom edge |
| pd, lo_sync | metal2 | left edge, on their tracks |
| vdd | metal4 | top of both trunks |
| vss | metal5 | top of both trunks |

The LO outputs leave on the top edge, which faces the array's LO feed with clock_gen placed under the middle of the slice array. The four drivers share one track height right above the top row, each on its own span, so that their drain straps are 1.0 um wide and short. The track is metal2 1 um wide with metal3 over it wherever no column crosses, and each output leaves straight up on 2 um of metal3.

## Line resistance

`make layout` prints these figures from the drawn widths and lengths, at Magic's sky130A sheet resistances (metal1 and metal2 0.125, metal3 and metal4 0.047, metal5 0.029 ohm per square) and via resistances (via1 4.5, via2 and via3 3.41, via4 0.38 ohm a cut) of layout/line_budget.py.

| Output | Track (ohm) | Exit (ohm) | One drain strap (ohm) | Total (ohm) |
|---|---|---|---|---|
| lo0 | 0.269 | 0.130 | 0.250 | 0.649 |
| lo1 | 0.228 | 0.130 | 0.250 | 0.608 |
| lo2, lo3 | 0.182 | 0.130 | 0.250 | 0.562 |

The total runs from the pin to the farthest drain strap through one strap, and xplo has two straps in parallel with the one of xnlo, so the real figure is lower. With the 0.3 pF load, 0.65 ohm is a time constant of 0.2 ps.

For the supplies, the script follows the widest device on each supply of each row through the two trunks in parallel, the band, the stacks under the device with the rail to them, and the device's own straps in parallel. The worst is 4.44 ohm of vdd to xphp2 and 4.95 ohm of vss to xnfp in row 0, and every other row reads 3.0 to 3.9 ohm. Against on-resistances of several hundred ohm that is a few percent.

## Parasitics

`signoff run signoff/clock_gen.toml` extracts 2764 fF of wiring capacitance for the whole drawing (clock_gen.wiring_fF). `make clock-gen-wiring` prints the wiring of every net that switches at the clock or LO rate from build/extracted/clock_gen.spice (copy it from build/signoff/clock_gen/netlists after the run) and flags the nets over their figure in layout/clock_gen.py (10 fF, 15 fF for the driver inputs and the LO outputs). The parser is layout/wiring.py. These figures are from that run on this drawing.

| Net | Wiring (fF) | Figure (fF) |
|---|---|---|
| gp, gn | 28.1, 33.3 | 10 |
| ap, an | 18.2, 16.7 | 10 |
| bp, bn | 25.4, 27.4 | 10 |
| bpf, bnf | 20.5, 22.5 | 10 |
| ck, ckb | 53.2, 57.8 | 10 |
| en1, enb1 | 25.0, 23.8 | 10 |
| en2, enb2 | 29.2, 27.7 | 10 |
| i, ib | 34.4, 35.3 | 10 |
| q, qb | 39.3, 39.9 | 10 |
| xphase0_nor to xphase3_nor | 15.9, 16.9, 19.4, 20.6 | 10 |
| xphase0_drive to xphase3_drive | 19.2 to 19.7 | 15 |
| lo0 to lo3 | 16.5 to 16.8 | 15 |
| run, runb | 72.4, 55.1 | |

The Q half carries 3.9 to 4.9 fF more than the I half on every divider rail and clock (q against i, en2 against en1), gn 5.2 fF more than gp and bn 2.0 fF more than bp, and the NOR node grows from 15.9 fF in phase 0 to 20.6 fF in phase 3. The quadrature error of the scaled extractions below grows with these differences. A net with two terminals and a short track (en1m, xdivi_pq2) already carries 3.8 to 6 fF, mostly its strips and straps over the n-well and the substrate, so each terminal costs about 2 to 3 fF in this scheme and a divider rail with fourteen terminals in two latches and two phases cannot come near 10 fF.

## Extracted clock testbench

`signoff run signoff/clock_gen.toml` on this drawing gives no value for lo_nonoverlap, lo_iq_error or rail_gap_mv at any corner, because the block does not divide.

| Corner | Extracted | Schematic (nonoverlap, quadrature error, rail gap) |
|---|---|---|
| tt | does not divide at LO 800 MHz (3 pulses of lo0 in 16 periods) | 33.8 ps, 0.066 degree, 40.7 mV |
| ss_cold | does not divide at LO 400 MHz (2 pulses in 8 periods) | 37.2 ps, 0.062 degree, 46.8 mV |
| ff_hot | does not divide at LO 800 MHz (no pulse) | 42.0 ps, 0.046 degree, 31.3 mV |

The schematic figures are from `signoff sim signoff/clock_gen.toml clock --schematic --corner tt,ss_cold,ff_hot`.

## Wiring the circuit tolerates

To find out how much wiring the circuit can take, we ran the clock bench in scratch copies of its run folders (those of `signoff sim signoff/clock_gen.toml clock --schematic` and of `signoff run signoff/clock_gen.toml`), with the deck unchanged and only cells.spice edited. In the first set, lumped capacitors to vss were added to nets of the schematic (the NOR, NAND and drive nodes in the phase subcircuit, so all four phases alike). In the second, every wiring capacitor of the extracted netlist of this drawing was scaled by one factor. The limiting corner is ss_cold, and the row that goes first is rail_gap_mv at LO 800 MHz, where the LO pulse no longer reaches vdd. At 400 MHz the rail gap at ss_cold is the kick above vdd at the end of the pulse, 46.8 mV on the bare schematic, which wiring hardly moves.

| Schematic at ss_cold, wiring added | lo_nonoverlap (ps) | lo_iq_error (degree) | rail gap 400, 800 MHz (mV) |
|---|---|---|---|
| none | 37.2 | 0.06 | 46.8, 29.6 |
| 3 fF on each of en1, enb1, en2, enb2 | 46.8 | 0.07 | 47.0, 56.2 |
| 5 fF on each of en1, enb1, en2, enb2 | 53.3 | 0.06 | 47.0, 87.8 |
| 5 fF on each of i, ib, q, qb | 15.9 | 0.06 | 47.0, 29.4 |
| 10 fF on each of i, ib, q, qb | -15.7 | 0.08 | 47.0, 29.2 |
| 3 to 5 fF on every fast net, 8 fF on ck, ckb, run, runb and the LO outputs | 41.8 | 0.08 | 44.9, 87.8 |
| the figures of layout/clock_gen.py on every fast net | does not divide at 800 MHz | | |

The last row puts 10 fF on the receiver, clock, divider and NOR nets, 15 fF on the drive nodes, the LO outputs, run and runb, and 4 fF on each stack node. With it, at ss_cold and 1.6 GHz, bp swings only from 0.33 to 1.51 V and the divider clocks rise no higher than 0.42 V once run is high, so the latches miss their edges. The divider clocks set the edge rate of i and q, and a slower edge shortens the time during which both inputs of a NOR are low, which is the LO pulse. The wiring on the divider rails works the other way and closes the gap between phases.

| Extracted netlist, wiring scaled by | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 30.3 ps, 0.07 degree, 41.1 mV | 28.4 ps, 0.07 degree, 47.5 mV | 41.2 ps, 0.05 degree, 30.9 mV |
| 0.1 | 29.0 ps, 0.42 degree, 40.7 mV | 23.6 ps, 0.90 degree, 48.5 mV | 42.2 ps, 0.36 degree, 30.7 mV |
| 0.2 | 29.4 ps, 0.71 degree, 39.3 mV | does not divide at 800 MHz | 43.7 ps, 0.64 degree, 30.3 mV |
| 0.5 | 28.1 ps, 2.44 degree, 39.2 mV | does not divide at 800 MHz | 47.6 ps, 1.18 degree, 28.1 mV |

So the circuit as sized passes only with a tenth of the present wiring, 2.4 to 2.9 fF on a divider clock and 3.4 to 4.0 fF on a divider rail. en1 joins five terminals in two groups, and the two-terminal en1m already carries 3.8 fF, so no drawing reaches that. The circuit has to be resized for the wiring of its drawing.

### A resizing that takes the figures

One resizing that passes every row at the three corners with the figures of layout/clock_gen.py lumped on the schematic scales the fast path and leaves the flops, the flop clocks and the LO drivers alone.

| Stage | Devices | Width |
|---|---|---|
| Receivers | xphp, xphp2, xpap, xnap, xnfp, xpbp, xnbp, xpbpf, xnbpf and the clk_n side alike | 1.5 times |
| Divider clock gates | every device of en1, enb1, en2, enb2 | 2 times |
| Divider latches | every device of clock_gen_latch | 2 times |
| NOR gates | xpnor1, xpnor2 8 um, xnnor1, xnnor2 4 um, xpvnr 36 um | 2 times |
| NAND gates | xpnand1, xpnand2 17.5 um, xnnand1, xnnand2 10.5 um | 1.75 times |

| Wiring on the resized schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| the figures | 23.5 ps, 0.03 degree, 42.2 mV | 32.1 ps, 0.06 degree, 48.2 mV | 41.2 ps, 0.01 degree, 31.6 mV |
| 0.75 of the figures | 21.2 ps, 0.03 degree, 43.0 mV | 30.4 ps, 0.05 degree, 49.2 mV | 38.7 ps, 0.02 degree, 32.3 mV |
| 1.25 of the figures | 26.1 ps, 0.04 degree, 41.3 mV | does not divide at 800 MHz | |
| none | 16.7 ps, 0.05 degree, 45.8 mV | 13.7 ps, 0.06 degree, 52.5 mV | 32.5 ps, 0.02 degree, 34.6 mV |

It holds only from about 0.75 to 1.0 of the figures. Without wiring the kick above vdd at 400 MHz reaches 52.5 mV at ss_cold and the gap falls to 13.7 ps, because the NAND is tuned against the wiring. It is also expensive. Averaged over 30 to 45 ns of the LO 800 MHz run at tt, the clock bench draws 4.45 mA from vdd, against 3.54 mA for the present sizes with the same wiring and 3.11 mA for the bare schematic (both into the four 0.3 pF loads). Note that the wiring of the figures alone costs 0.43 mA (0.78 mW) on these loads, which is more than the element's free power in the design note on the power margin. We therefore expect the resizing to be done on the extracted netlist of a drawing that shares diffusion inside each group first, rather than on lumped figures.

## Redrawing after a circuit change

A change of device sizes, flavours or nets in circuits/clock_gen.sp needs only `make layout`, since the units, tracks, columns and ports all follow the circuit. A new device goes to its subcircuit's group through the patterns or to the `*` group, and only a new top-level stage needs an entry in the placement list to land in a sensible row. The packed drawing finds its tracks from the straps of each run, so a resized device only moves them.

## Results

`signoff run signoff/clock_gen.toml` on this drawing:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | clean |
| LVS | 211 devices and 10 ports match (230 instances on the present circuit) |
| pex | 2764 fF of wiring |
| spec | lo_nonoverlap, lo_iq_error and rail_gap_mv without a value (the block does not divide) |
| faults | crossed_lo_outputs caught by LVS |

The planted fault tests/faults/crossed_lo_outputs.patch straps the drains of the phase 1 and phase 2 drivers to each other's track, so lo1 and lo2 leave crossed.

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| DRC failed via2.1a and via2.2 at the LO exits | the exit's via2 array and the track's overlapped on two grids | the track's via2 stop 0.3 um short of the exit |
| The LO drain straps were 2 to 13 um long | the four outputs had a track each, stacked above the drive nets | the outputs share one track height right above the devices, each on its own span, and the metal3 over it is cut where a column crosses |
| Every fast net carried 30 to 55 fF of wiring | one track a net over the whole row, four units a driver, the NAND gates a row away from their drivers | tracks packed by span, multi-finger drivers, each phase's NAND and driver together |
| DRC failed nsdm.1 and psdm.1 with the straps over the rings | neighbouring rings came within 0.28 um, under the 0.38 um implant spacing | boxes of neighbouring rings kept 0.4 um apart |
| DRC failed m1.6 on multi-finger devices | the generator's bottom gate contacts are 0.067 um2 of metal1 each | a metal1 bar joins the bottom contacts too |
| DRC failed via.2 at the vdd rail | the via1 of an n-well ring's pad fell next to those of a vdd strap that crosses the pad | the pad's vias skip the places of crossing vdd straps |
| Magic's generator put every gate contact of a multi-finger pfet_01v8_lvt at l = 0.35 um on one side, and the script stopped | only the alternating pattern of the shorter gates is strapped | devices of 0.3 um and longer are drawn as units |
| The extracted block does not divide at any corner | the wiring of the fast nets, three to four times the figures, against a circuit that takes about a tenth of it | open, see the wiring the circuit tolerates |

The segments of xrp and xrn are drawn at 0.35 x 10 um and extract as sky130_fd_pr__res_high_po_0p35, whose model adds an end resistance of about 590 ohm a segment. Six segments in series therefore simulate about 3 kohm (4%) above one 60 um resistor of the same model.
