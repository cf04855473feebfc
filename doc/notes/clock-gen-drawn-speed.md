# Drawn clock generator at ss_cold

Symptom: the row drawing of clock_gen (design note on the clock generator layout) divides once extracted and meets its three rows at tt and ff_hot, but at ss_cold it stops dividing at LO 800 MHz, where lo0 gives 2 pulses in the 16 LO periods of the window (`signoff run signoff/clock_gen.toml` on f0e28ec).

| Corner | lo_nonoverlap (ps) | lo_iq_error (degree) | rail_gap_mv (mV) |
|---|---|---|---|
| tt | 39.0 | 0.81 | 34.5 |
| ss_cold | no value, does not divide at 800 MHz | | |
| ff_hot | 46.3 | 0.48 | 24.0 |

Cause: at ss_cold and a 1.6 GHz bench clock the pull-ups built from series pfets no longer reach the rail within half a bench period once the drawn wiring hangs on their outputs. ck is pulled up by two 5/0.35 um lvt pfets in series into 16 fF of wiring and about 25 um of latch and inverter gates. It swings from 0 to 0.24 V, so the capture flop never takes lo_sync and run never rises. The divider clocks en2 and enb2 reach 0.77 and 0.5 V. These levels are from the extracted netlist of that run in a scratch copy of the clock bench's ss_cold folder with the inner nodes saved.

## Wiring the circuit tolerates

The schematic was run with the same capacitance lumped on every fast net (ss_cold, scratch copies of circuits/clock_gen.sp in the clock bench, on the sizes and junctions of ddb6942).

| Lumped wiring | ss_cold, LO 800 MHz |
|---|---|
| none | divides, 41.0 ps, 0.073 degree, 34.1 mV |
| 3 fF on every fast net | divides, rail gap 60.4 mV |
| 5 fF on every fast net | stops dividing |
| 10 fF on the receivers only | stops dividing |
| 10 fF on the divider clocks only | stops dividing |
| 10 fF on the divider rails only | stops dividing |
| 10 fF on ck and ckb only | divides, 41.0 ps |
| 10 fF on the NOR and NAND nodes only | divides, rail gap 93.7 mV |
| 10 fF on the driver inputs and LO outputs only | divides, rail gap 73.9 mV |

The drawing puts 5.6 to 16.1 fF on the stage outputs among these nets, so every stage of the fast path is short of drive, not one of them. `make clock-wiring` runs the extracted block at LO 800 MHz with every wiring capacitor of its extraction scaled (doc/data/clock_wiring.csv). On f0e28ec it divides at tt at the drawn wiring (39.0 ps, 0.81 degree, 27.5 mV at 800 MHz) and stops at 1.5 times it, and it divides at no factor at ss_cold.

## Resizing tried

Each trial scaled the widths of groups of devices in a scratch copy of the schematic and hung the wiring capacitors of the extraction on the same nets, so that a size can change without a redrawing. With the sizes of f0e28ec the copy fails at ss_cold as the extraction does, and at tt it reads 37.0 ps, 0.78 degree and 34.6 mV at 2.79 mA against 39.0 ps, 0.81 degree and 34.5 mV at 2.78 mA for the extraction. The first two trials below hung the wiring of an earlier iteration of the drawing, the others that of f0e28ec.

| Trial | ss_cold, LO 800 MHz | Supply current at tt, LO 800 MHz |
|---|---|---|
| sizes of f0e28ec | stops dividing, ck 0 to 0.24 V | 2.78 mA (extracted), 2.34 mA for the schematic |
| every stage but the drivers 1.3, 1.5 and 1.75 times | stops dividing | |
| the ck stack 2 to 3 times, the divider clock gates' pfets 2 times | stops dividing, bp and bn no longer fall below 0.6 V | |
| receivers 2 times, their second stages and copies 2.5 times, clock gate pfets 2 and nfets 1.5 times, ck stack 2.5 times | every divider clock and ck at full swing, but ckb reaches 1.05 V and the capture clocks never toggle | |
| the same with the ckb stage 2 times | stops dividing; divides at tt (16.1 ps, 0.50 degree, 33.6 mV) and ff_hot (37.1 ps, 0.32 degree, 25.9 mV) | 3.28 mA |

The last trial draws 0.5 mA more than the drawn block at tt and 0.9 mA more than the schematic, and it still misses ss_cold. Each stage that is widened loads the one before it, back to the receivers, whose first stage is fed through the 130 fF coupling caps.

## Power and cost with the drawn block

With the extracted block as a leaf of the element (a scratch copy of signoff/piquad.toml with clock_gen's layout key, `signoff sim signoff/piquad.toml power --corner tt` and `element --corner tt` on f0e28ec), the element reads 18.70 mW at tt and LO 800 MHz against 17.91 mW with the schematic in the same batch. The element bench reads a rotation error of 0.037 degree, a gain of 12.52 dB and S11 of -18.2 dB, against 0.018 degree, 12.53 dB and -18.2 dB. A resizing therefore has 0.6 mW left inside the 19.3 mW that the element may read with clock_gen drawn, which is less than the last trial above costs. The CPU time rose from 404 to 453 s for the power bench and from 429 to 469 s for the element bench, the runs side by side with two others.

## Current-mode divider, first cut

A first cut of the other route was run on the clock bench as a scratch netlist with clock_gen's ports, the phase gates and drivers copied unchanged from circuits/clock_gen.sp with the drawn junctions. The bench clock is AC-coupled (about 200 fF a side) onto a common mode near 0.6 vdd and clocks two current-mode latches directly (lvt clock, track and hold pairs of 8, 6 and 4 um, res_high_po loads of about 1.9 kohm, tails of 196 to 393 uA from ss_cold to ff_hot). Each latch output reaches the phase gates through an AC-coupled receiver like the present ones, with its output stage skewed so that the pulses keep their width. lo_sync is captured and passed on by smaller current-mode latches, and run moves each tail from a 60/40 reset split onto its clock pair. In power-down every tail is off (14 nA at ff_hot).

| Corner | LO 400 MHz | LO 800 MHz | Supply current at LO 800 MHz |
|---|---|---|---|
| tt | 20.4 ps, 0.061 degree, 26.1 mV | 33.6 ps, 0.214 degree, 25.5 mV | 3.21 mA (2.34 mA for the present schematic) |
| ss_cold | 16.3 ps, 0.082 degree, 33.7 mV | 42.6 ps, 0.371 degree, 44.0 mV | 2.50 mA (1.89 mA) |
| ff_hot | 20.9 ps, 0.065 degree, 21.2 mV | 27.8 ps, 0.201 degree, 19.8 mV | 4.08 mA (2.82 mA) |

Without wiring it divides at ss_cold up to LO 1.45 GHz, and with 10 fF lumped on every fast net still at 960 MHz, where the present circuit stops at 5 fF. The rows fail with the wiring all the same. Each fF on a receiver output moves the pulse width by about 5 ps at ss_cold, and with 5 fF on the divider and receivers the non-overlap reads -11.6 ps there. The phase gates and drivers miss the rail gap on their own once their nodes carry wiring (58.5 mV at ss_cold with 5 fF on the NOR and NAND nodes and 8 fF on the drivers' inputs, fed by the present divider). At 3.21 mA against 2.34 mA the cut costs 1.6 mW more at tt, of which about 0.7 mW is the capture latches and their converter, which only matter at the start. It starts the divider on the bench edge after the capture edge at every corner and at six positions of lo_sync over one bench period at tt. Mismatch, four elements on one lo_sync and the load on the bench clock line were not run.

Neither route fits the 0.6 mW left as it stands, and both need phase gates and drivers sized for their drawn wiring. The power row may then take the difference from the slice, whose LNA current may fall while the gain stays at 9.5 dB or more, the noise figure at 8.5 dB or less and S11 at -15 dB or better at every corner.

## Status

Open. clock_gen stays a schematic in signoff/piquad.toml. None of the CMOS resizings above holds ss_cold on the drawn wiring, and the current-mode cut divides there but misses the rows once its wiring is on. Both need the phase gates and drivers resized for the drawn block.
