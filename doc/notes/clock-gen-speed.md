# LO generator speed at ss_cold

The LO generator in circuits/clock_gen.sp was rebuilt for speed at ss, 1.62 V, -20 C. The first cut's LO pulses reached only about 1.42 V of 1.62 V at LO 800 MHz there, it stopped dividing between 850 and 960 MHz, and on the kit's discrete models it stopped dividing at LO 600 MHz (design review R35 and R43). The rebuilt block divides over the band at every corner on the sign-off models, reaches 1.596 V at ss_cold and 800 MHz with the LO drivers of the redrawn LO lines (below), divides at 960 MHz, and draws less than the first cut at tt. On the discrete models it divides over the band at tt and ff_hot, and at ss_cold up to 750 MHz; at 800 MHz there its divider starts about 5 ns after lo_sync and then divides (make clock-sweep on the schematic of 5e4d740, the record of doc/data/clock_sweep.csv at that commit). The record now holds the drawn block, extracted (design note on the drawn clock generator at ss_cold).

## What changed

| Part | First cut | Now | Why |
|---|---|---|---|
| Receivers, both stages | pfet_01v8 4/0.18, nfet_01v8 2/0.15 | pfet_01v8_lvt 3/0.35 in both stages, nfet_01v8_lvt 1.5/0.15 in the first and nfet_01v8 1.5/0.15 in the second | pfet_01v8 had almost no overdrive at the trip point at ss_cold |
| Receiver headers | one 8 um header a side | a 6 um header for the first stage and a 10 um header for the second stage and its copy | one shared header let the held-high first stage leak into the second stage in power-down |
| NOR pull-ups | pfet_01v8 4/0.18 | pfet_01v8_lvt 4.2/0.35 behind one 18 um header | the slow pull-up shortened every pulse at ss_cold |
| NAND | pfets 8, nfets 6 um | pfets 10, nfets 6 um | its pull-up sets the end of each pulse and with it the gap |
| Driver | pfet 26/0.18, nfet 14 um | pfet 31.5/0.19, nfet_01v8_lvt 14 um | full swing into 0.3 pF at ss_cold, with the power-down leakage of the shorter pfet and a smaller kick above vdd |
| Divider clock gates | 6 um stacks, 3 um NANDs | 4 um stacks, 2 um NANDs | full-swing receiver outputs need less gate |
| Flop clocks | inverters from bp and bn, toggling at 1.6 GHz | a NOR and a NAND on copies of the second stage (bpf, bnf) that stop ck and ckb while late and lo_sync are both high | 0.34 mW at tt for flops that only capture lo_sync |
| Capture clocks | ck and ckb | ck and ckb through two inverters each | puts the capture edge back where lo_sync has settled |

The flop clocks stop once the divider runs and start again as lo_sync falls, so the flops follow lo_run down. lo_sync is part of the hold because a bench that starts from its operating point with pd low can find late high, and with late alone the clocks would then stay stopped. The hold takes lo_sync from a local inverter (syncl) on syncb, so each element still loads the shared lo_sync line with syncb's input alone.

Every lvt pfet sits behind a pfet_01v8 header that pd opens, because pfet_01v8_lvt leaks about 0.42 uA/um at ff_hot with the full supply across it.

## Figures

clock_gen's own bench (benches/clock.sp, schematic, `signoff sim signoff/clock_gen.toml clock --schematic`), with the drivers of 7bab156 on its 244 fF LO lines. The section on the redrawn LO lines below gives the figures of the block as it is now.

| Corner | Non-overlap | Quadrature error | Rail gap | Peak at 800 MHz |
|---|---|---|---|---|
| tt | 32.5 ps | 0.067 deg | 42.7 mV | 1.828 V |
| ss_cold | 36.8 ps | 0.068 deg | 49.2 mV | 1.582 V of 1.62 V |
| ff_hot | 42.0 ps | 0.043 deg | 33.2 mV | 2.004 V |

The rail gap at tt and ss_cold is the kick above vdd at the end of each 400 MHz pulse, 49 mV at ss_cold against the row's 50 mV. The falling driver gate couples into the line through the driver's gate-drain capacitance while the pfet is turning off and the nfet is not yet on. The driver's width hardly changes it (1.673 V at 31.5 um and 1.669 V at 27 um), since the coupling and the pfet's hold on the line scale together. The lvt driver nfet, which takes the line sooner, trimmed it by 5 mV.

Element benches with the rebuilt block, on the circuits of 7bab156 in a scratch copy of the project (signoff sim at one corner each, -j 1). The clean-clone CI run of 7bab156 reads the same figures:

| Bench | Corner | Rebuilt | First cut (CI run of 760c2f4) |
|---|---|---|---|
| power | tt | 19.408 mW | 19.4545 mW |
| powerdown | ff_hot | 1.426 uA | 1.432 uA |

| lo_align, lo_alignment | tt, ss_cold, ff_hot | 0.0027, 0.0022, 0.00012 ps | 0.000057, 0.0116, 0.000042 ps |
| lo_align, lo_sync_distance | tt, ss_cold, ff_hot | 0.444, 1.797, 0.974 ps | 0.379, 0.837, 0.164 ps |

lo_align ran with its steps lengthened from 16 to 18 bench periods (below). lo_sync_distance, the furthest lo_sync edge from its normal timing, grew at every corner, most at ff_hot. lo_sync is built and clocked as before, so the change comes from the four clock_gens on its line or on the shared bench clock. A likely cause is that the receivers' load on the clock line differs between running and held flop clocks, which would move the clock edge that lo_sync leaves on, but this was not run down.

## Faults met

| Symptom | Cause | Fix |
|---|---|---|
| Gap of 122 ps at ss_cold with a NAND of the divider rails in place of the NOR | the pulse started on a slow rising rail and ended on a fast falling one | kept the NOR, whose start and end each pass one pfet and one nfet edge |
| Non-overlap 10 to 25 ps smaller at 400 MHz than at 800 MHz at ss_cold | the NOR and LO nodes reach the rail at 400 MHz but not at 800 MHz, so their falls start later at 400 MHz | a stronger NAND pull-up (10 um), with the NOR widened to restore the pulse |
| The divider never started at ss_cold and 800 MHz | the gate that stops the flop clock delayed ck, and run reached the divider clock gates late | a gating NOR of 8 um on a 16 um header; on the copies of the second stage, ck pull-ups of 5 um and ckb gates of 4 um, which load the copies less |
| The phase bench read 15 to 38 degrees of agreement and a 300 degree fit residue | the bench starts from an operating point with pd low, where late could come up high and stop the flop clocks for good | the clocks stop only while lo_sync is high as well |
| lo_alignment 625 ps at ss_cold, with lo_sync on ck's own gate | the extra 30 fF an element on the shared lo_sync line delayed its rise at the farther branches past their capture edge | the hold takes lo_sync from the local syncl |
| Even and odd LO pulses 8 ps apart in width, quadrature error near 2 degrees | the NOR that stops ck loaded bn with an 8 um lvt pfet and the NAND that holds ckb loaded bp with 6 um pfet_01v8 and a 6 um nfet, which put bn 16 ps early against bp at tt | the flop-clock gates hang on copies of the second stage (bpf, bnf), so bp and bn carry the divider clock gates alone |
| bn 10 ps late against bp with the gates on ap and an instead | a NAND input on an and a NOR input on ap of equal sizes still load the self-biased first stage unequally | the copies |
| bn 30 to 50 ps early with a NOR and a NAND of equal input sizes on bn and bp | a series pfet and a parallel pfet of one size are not one load | the copies |
| Quadrature error 0.24 degree after the ck pull-down went from 3 to 1.25 um | bnf then carried less gate than bpf, and the copies' Miller load reaches ap and an | a 1.75 um dummy nfet gate on bnf |
| Kick of 53 mV above vdd at the end of each 400 MHz pulse at ss_cold | the driver gate's rise couples into the line while neither driver device holds it | lvt driver nfet, 48 mV; the row's 50 mV leaves little margin |
| Power-down current 1.595 uA at ff_hot against 1.432 uA | ap is held high in power-down and leaked through the lvt pfet of the first stage into the header node it shared with the second stage, whose lvt pfets then conducted into bp | separate headers for the two stages |
| Divider clock gates drawing 40 nA in power-down after the split | bn and bnf floated at 1.75 V | 0.42 um pfets hold bn and bnf at vdd in power-down, with matching dummies on bp and bpf |
| The four phases leaking 17 nA in power-down at ff_hot | the 31.5 um driver pfets at 0.18 um | driver pfets at 0.19 um (3.3 nA), with the NOR widened to 4.2 um to keep the swing |
| In lo_align at ss_cold the LO of one element was still running when the next step began | the LO stops one LO period later than the first cut's at some phases of lo_sync, because the flops first see the fall of lo_sync through the hold | not changed; the LO stop has no row |
| LO start depending on lo_sync's arrival by up to 3 ps and a period jump 60 ps after the first cut's | with lvt receivers the capture edge came about 70 ps earlier than with the first cut's, and ck's slow two-pfet rise left it high for 156 ps at ss_cold, so captured reached the release latch after it had opened | the capture flop on ck and ckb through two inverters each, and a 1.25 um ck pull-down so that ck falls later |
| In lo_align at ss_cold the elements on the two longer lo_sync branches started 1.02 ps after the other two in every step but the first (lo_alignment 1.05 ps) | syncl sat on ck's pull-up stack, and its rise, 20 ps later at each farther branch, kicked the edge of ck | ck and ckb take the hold through holdb and an inverter (hold), which do not move while late is low; lo_alignment 0.0022 ps |
| On the discrete models at ss_cold and LO 800 MHz the divider starts 5 ns after lo_sync, past the sweep's 5 ns of settling | ck reaches only 1.28 V there and ckb stays high for 150 ps, so the capture master takes several clock periods to follow lo_sync | open; a stronger ck stack, or copies of other sizes, stopped the divider altogether or after two pulses |

## How the attempts were run

Each attempt is a scratch copy of clock_gen.sp, simulated alone. Each LO output carries the lo_line load of the LO alignment bench (fifteen 1 um mixer gates and the extracted 244.4 fF of lo2). The bench clock is the element's (50 ohm, 30 ps edges), pd is released at 1 ns and lo_sync rises at 20 ns. The figures are read over the last 16 LO periods of a run of 30 ns plus 24 periods. The sign-off models are the continuous ones of libs.tech/combined. The discrete set is sky130.lib.spice, sections tt, ss and ff, at each corner's supply and temperature. Power is the supply current at tt and LO 800 MHz over the same 16 periods (the first cut reads 5.68 mW). Division is judged over those last 16 periods, so a late start does not show there, while make clock-sweep judges a window that begins 5 ns after lo_sync rises. The power-down current is an operating point at ff_hot with pd high and the clock at rest, with each group of the block on its own supply.

Two further scratch benches time the flops. One moves lo_sync's rise in 40 ps steps against the bench clock at ss_cold and prints the time of the first LO edge, which must stay put until lo_sync comes too late for the capture edge and then jump by a bench period. The first cut holds within 0.016 ps for 200 ps and then jumps. Without the capture-clock inverters the rebuilt block moved 3 ps within 40 ps and jumped 60 ps earlier than the first cut. With them it moves 0.02 ps over the first cut's 200 ps and jumps 80 ps later than the first cut. The other moves lo_sync's fall and prints the time from it to the last LO edge.

## Causes found

- The receivers are self-biased inverters. At ss_cold pfet_01v8 carries 0.23 uA/um with its gate at mid-supply, against 12 uA/um for pfet_01v8_lvt at L = 0.35 um. The trip point therefore left almost no overdrive, and bp swung only 0.05 to 1.25 V at 800 MHz. With lvt devices in both stages, bp swings 0.01 to 1.62 V, and the discrete models divide at 600 MHz.
- The pulse start and end must go through the same number of pfet and nfet transitions, or the non-overlap moves with the corner. The NOR, NAND and driver chain does this.
- The width of the NOR's lvt pull-up sets the start of each pulse, steeply: 0.1 um moves the ss_cold gap by 5 to 7 ps. The NOR and the driver pfet trade swing at 800 MHz against the gap at 400 MHz.
- Any load on bp or bn that the other does not carry moves one divider latch against the other and shows as quadrature error. The flop-clock gates are a NOR and a NAND, which cannot load two nodes alike, so they hang on copies of the second stage, and the copies carry equal gate.
- Speeding the receivers moves every clock edge of the block earlier against the bench clock, but lo_sync arrives from the chip-level retimer as before. The capture edge therefore has to be placed again, and ck must stay high long enough for the capture flop's output to settle before the release latch opens.

## Attempts

| Attempt | Change | ss_cold, 800 MHz: peak, width, gap | Gap at other points | Discrete ss | Power at tt |
|---|---|---|---|---|---|
| First cut | | 1.42 V, 241 ps, 72 ps | tt 39 ps | fails at 600 MHz | 5.68 mW |
| 1 | lvt receivers (4/0.35 and 2/0.15, both stages) | 1.37 V, 224 ps, 89 ps | tt 21 ps | divides at 600 MHz | 5.82 mW |
| 2 | 1 with an lvt NOR pull-up of 4/0.35 | 1.63 V, 373 ps, -61 ps | tt -34, ff_hot -13 ps | | 5.99 mW |
| 3 | 1 with a NAND of the rails and a tapered driver chain in place of the NOR | 1.35 V, 196 ps, 122 ps | tt 52 ps | | 5.84 mW |
| 4 | smaller lvt receivers (2/0.35, 1/0.15), gated flop clocks, lvt NOR of 3/0.35 | 1.52 V, 283 ps, 14 ps | tt 9, ff_hot 21 ps | fails at 800 MHz | 5.36 mW |
| 5 | 4 with lvt divider latches behind a 40 um header | 1.60 V, 324 ps, -28 ps | tt -57 ps | | 5.46 mW |
| 6 | 4 with a NAND of 10/10 um, a 36/18 um driver and a NOR of 2.85 um | 1.59 V, 275 ps, 21 ps | tt 15, ff_hot 25 ps; 0.5 ps at ss_cold and 400 MHz | fails at 800 MHz | 5.79 mW |
| 7 | 6 with receivers of 4/0.35 and 2/0.15 lvt, a NOR of 2.8 um | no LO pulse (divider not started) | tt 27 ps | fails at 800 MHz | 5.91 mW |
| 8 | 7 with a gating NOR of 8 um on a 16 um header | 1.573 V, 265 ps, 38 ps | tt 27, ff_hot 32 ps at 800 MHz; 12, 22, 27 ps at 400 MHz; divides at 960 MHz | divides at 400 and 800 MHz | 5.93 mW |
| 9 | 8 with each driver as four fingers on shared diffusion | 1.593 V, 270 ps, 33 ps | 9.1 ps at ss_cold and 400 MHz | divides | 5.84 mW |
| 10 | 9 with divider clock gates of 4/1.5 um stacks and 2/2 um NANDs, receivers of 3/0.35 and 1.5/0.15 lvt, NOR of 3.0 um | 1.600 V, 275 ps, 26 ps | 0.7 ps at ss_cold and 400 MHz | divides | 5.71 mW |
| 11 | 10 with a 22 um driver nfet | 1.588 V, 265 ps, 36 ps | tt 24, ff_hot 31 ps; 9.2 ps at ss_cold and 400 MHz; divides at 960 MHz | divides | 5.79 mW |
| 12 | 10 with the first cut's 26/14 um driver and NAND of 8/6 um | 1.50 V, 267 ps, 35 ps | 16 to 35 ps | divides | 5.28 mW |
| 13 | 12 with NAND pfets of 10 um and a 30/18 um driver, NOR of 3.4 um | 1.571 V, 271 ps, 31 ps | 22 to 37 ps; divides at 960 MHz | divides | 5.55 mW |
| 14 | 13 with a 31.5 um driver pfet; flop clocks held by late and lo_sync together | 1.589 V, 278 ps, 24 ps | 16 to 35 ps | divides | 5.58 mW |
| 15 | 14 with the NOR pull-ups behind an 18 um header, NOR of 3.7 um | 1.582 V, 273 ps, 29 ps | 16 to 34 ps; divides at 960 MHz (peak 1.48 V) | divides | 5.59 mW |
| 16 | 15 with the flop-clock gates on copies of the second stage (2/0.35 and 1/0.15) and the hold on syncl | 1.566 V, 261 ps, 51 ps | 38 to 47 ps; does not start at 960 MHz | divides | 5.65 mW |
| 17 | 16 with copies of 3/0.35 and 1.5/0.15 | 1.562 V, 259 ps, 53 ps | 40 to 50 ps; divides at 960 MHz | divides | 5.69 mW |
| 18 | 16 with ck pull-ups of 5 um and ckb gates of 4 um | 1.565 V, 260 ps, 52 ps | 39 to 47 ps; divides at 960 MHz; quadrature error 0.04 degree | divides | 5.62 mW |
| 19 | 18 with a NOR of 3.8 um | 1.578 V, 268 ps, 44 ps | 33 to 44 ps; 53 mV above vdd at ss_cold and 400 MHz | divides | 5.64 mW |
| 20 | 19 with an lvt driver nfet of 14 um | 1.590 V, 269 ps, 43 ps | 33 to 41 ps; 48 mV above vdd | divides | 5.56 mW |
| 21 | 20 with the receiver headers split, bn and bnf held high in power-down, NOR of 4.0 um | 1.596 V, 273 ps, 40 ps | 34 to 45 ps; divides at 960 MHz | divides | 5.60 mW |
| 22 | 21 with driver pfets at 0.19 um and a NOR of 4.2 um | 1.584 V, 274 ps, 39 ps | 33 to 46 ps; divides at 960 MHz (peak 1.43 V) | divides | 5.62 mW |
| 23 | 22 with the capture clocks through two inverters, a 1.25 um ck pull-down, a dummy gate on bnf and the hold through holdb and hold (built) | 1.584 V, 274 ps, 39 ps | 33 to 46 ps; divides at 960 MHz | divides at 400, 600 and 800 MHz, starting about 5 ns late at 800 MHz | 5.62 mW |

Attempts 16 to 18 tried other places for the flop-clock gates first: a NOR and a NAND with equal input sizes on bp and bn put bn 30 to 50 ps early, and the gates on ap and an put it 10 ps late (quadrature error near 3 degrees in both), so the copies stayed. A NAND or NOR followed by an inverter, on the copies, held quadrature but did not start the divider on the discrete models at 800 MHz, one gate delay being too many in the path from lo_sync's capture to run.

## LO drivers for the redrawn LO lines

The slice array's LO lines were redrawn at about half their capacitance (design note on the slice array layout, LO lines), from 239 to 244 fF of wire a line to 128.3 fF, and the LO drivers were resized for them. The rest of the block is as above.

| Part | Before | Now |
|---|---|---|
| Driver pfet | 31.5/0.19 um | 17.5/0.19 um |
| Driver nfet (lvt) | 14 um | 7.7 um |
| NAND pfets | 10 um | 8 um |
| Kick pull-down | none | a copy of the NAND (2 um pfets, 1 um nfets) driving a 2/0.15 um lvt nfet from the line to vss |

A driver scaled with the load keeps the line's edges, but the kick above vdd at the end of each 400 MHz pulse does not scale away. The rising drive couples into the line through the driver gates' overlap while the pfet is turning off and the nfet is not yet on, and at ss_cold that window is wide, because pfet_01v8 stops conducting with its gate near 0.6 V and the lvt nfet starts near 0.55 V. With the driver alone at 17.5 and 7.7 um the kick read 54 mV at ss_cold. A smaller pfet barely moved it and left the 800 MHz pulses short of vdd. The kick pull-down answers it. Its NAND copy drives only a 2 um gate, so its output rises ahead of drive at the end of each pulse and the line is already falling when the kick arrives, and at the start of a pulse it falls ahead of drive, so the pull-down is off before the pfet turns on. It ends each pulse earlier, which the 8 um NAND pfets take back.

The clock bench's load is now the four lines together (benches/lo_line.inc): each carries the 128.33 fF of the heaviest extracted line, with the drawn couplings between the lines and the rest to ground. The four drawn lines lie within 0.02 fF of each other, so this is the drawn load on every phase.

| Corner | Non-overlap (400, 800 MHz) | Quadrature error (400, 800 MHz) | Rail gap | Peak at 400 and 800 MHz |
|---|---|---|---|---|
| tt | 42.1, 32.6 ps | 0.059, 0.092 deg | 26.8 mV | 1.827, 1.815 V |
| ss_cold | 44.3, 41.0 ps | 0.073, 0.059 deg | 34.1 mV | 1.649, 1.595 V of 1.62 V |
| ff_hot | 43.0, 39.0 ps | 0.037, 0.060 deg | 21.2 mV | 2.001, 1.995 V |

From `signoff sim signoff/clock_gen.toml clock --schematic` at each corner on 42bc609. The rail gap is the kick above vdd at the end of the 400 MHz pulses at tt and ss_cold and the floor below vss at ff_hot. Before, on the 244 fF lines, the bench read 32.5, 36.8 and 42.0 ps, 0.067, 0.068 and 0.043 degree and 42.7, 49.2 and 33.2 mV.

The element reads 17.79 mW at tt and LO 800 MHz with these drivers on the redrawn lines (power bench by signoff sim and make power-sweep, both on 42bc609), against 19.41 mW before.

### Attempts

Each attempt is a scratch copy of clock_gen.sp on the clock bench (schematic). The first two ran on a four-line load of 120 fF a line with the couplings of a first drawing that had no shields between the lines (18 to 22 fF between neighbours, 0.8 fF from lo3 to lo0), the rest on the shielded lines (126.2 fF a line, then 128.0 fF, the heaviest line before the lines were balanced).

| Attempt | Change | Corner | Non-overlap | Quadrature error | Rail gap, and peak at 800 MHz |
|---|---|---|---|---|---|
| 1 | drivers as before (31.5/14 um, NAND 10 um), unshielded lines | tt | 17.8 ps | 1.35 deg | 59 mV |
| 2 | NAND and driver scaled by 0.55 (17.5/7.7 um, NAND 5.5/3.3 um), unshielded lines | tt | 5.0 ps | 1.51 deg | 45 mV |
| 3 | drivers as before, shielded lines | tt | 18.4 ps | 0.062 deg | 58 mV |
| 4 | driver 17.5/7.7 um, NAND as before | tt, ss_cold, ff_hot | 26.4, 32.7, 33.7 ps | 0.066, 0.063, 0.037 deg | 47.9, 54.4, 35.4 mV |
| 5 | 4 with a 14 um pfet | ss_cold | 64.6 ps | 0.061 deg | 85.6 mV (1.534 V at 800 MHz), 46.8 mV at 400 MHz |
| 6 | 4 with a 12 um pfet | ss_cold | 89.2 ps | 0.065 deg | 182 mV (1.440 V at 800 MHz) |
| 7 | 4 with a 14 um pfet and a 10 um nfet | ss_cold | 77.5 ps | 0.067 deg | 100 mV (1.520 V at 800 MHz) |
| 8 | 4 with NAND pfets of 7 um | ss_cold | -16.0 ps | 0.058 deg | 52.4 mV |
| 9 | 4 with the kick pull-down (2 um, copy 2/1 um) | ss_cold | 66.3 ps | 0.061 deg | 38.1 mV |
| 10 | 4 with a 3 um kick pull-down and a copy of 4/2 um | ss_cold | 87.2 ps | 0.065 deg | 83.3 mV (1.537 V at 800 MHz) |
| 11 | 4 with a kick pull-down of 1, 1.5 or 2 um on a copy of 1/0.5 um | ss_cold | 49.8, 51.6, 52.7 ps | 0.065, 0.063, 0.062 deg | 45.1, 47.8, 51.0 mV |
| 12 | 9 with NAND pfets of 8 um (built) | tt, ss_cold, ff_hot | 31.9, 39.4, 38.5 ps | 0.069, 0.057, 0.044 deg | 27.1, 34.5, 21.4 mV |
| 13 | 12 with a 1.5 um kick pull-down | ss_cold | 36.2 ps | 0.060 deg | 36.0 mV |
| 14 | 12 with NAND pfets of 9 um | ss_cold | 53.8 ps | 0.064 deg | 34.6 mV |
| 15 | 12 on lines paired half a period apart (lo0 beside lo2, lo1 beside lo3, 21.8 fF within a pair, one shield between the pairs) | tt, ss_cold, ff_hot | 30.2, 35.5, 37.6 ps | 0.064, 0.057, 0.046 deg | 42.6, 35.7, 50.6 mV (floor below vss) |

A copy too weak to lead drive (attempt 11) only added the pull-down's own overlap to the kick. Before the lines were balanced they read 105.7, 114.2, 121.8 and 128.0 fF, and the bench with each line's own load read 2.04, 2.57 and 1.62 degrees of quadrature error at tt, ss_cold and ff_hot (design review W3), so the lower lines were widened to lo3's wiring. The paired lines of attempt 15 were 8 fF lighter at lo3 but kicked each partner below vss as it fell, so the built lines have a shield between each two.

## What is left

The drawn clock_gen does not divide on its extracted netlist (design note on the clock generator layout). With the wiring of the drawing scaled on the extracted netlist the block works at a tenth of it and fails at a fifth, so it has to be resized against a drawing that shares diffusion within each group. With the redrawn LO lines the element has 1.84 mW of the power_margin row's 19.5 mW left for that drawing and for lna_bias's units.
