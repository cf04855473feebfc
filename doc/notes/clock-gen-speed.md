# LO generator speed at ss_cold

The LO generator in circuits/clock_gen.sp is still the first cut. Its LO pulses reach only about 1.42 V of 1.62 V at ss, 1.62 V, -20 C and LO 800 MHz, and on the kit's discrete models it stops dividing at LO 600 MHz (design review R35 and R43). The phase bench misses its agreement at ss_cold and 800 MHz for that reason. This note records a faster candidate and the attempts that led to it. The candidate meets the LO targets on clock_gen's own bench, draws less than the first cut and holds the phase bench at 800 MHz, but in the element it splits the four elements' LO starts at ss_cold and its quadrature error is 1.8 to 2.1 degrees, so it is not in the circuit yet.

## The candidate

| Part | First cut | Candidate | Why |
|---|---|---|---|
| Receivers, both stages | pfet_01v8 4/0.18, nfet_01v8 2/0.15 | pfet_01v8_lvt 3/0.35, nfet_01v8_lvt 1.5/0.15 in the first stage, nfet_01v8 1.5/0.15 in the second, behind 12 um headers | pfet_01v8 had almost no overdrive at the trip point at ss_cold |
| NOR pull-ups | pfet_01v8 4/0.18 | pfet_01v8_lvt 3.7/0.35 behind one 18 um header | the slow pull-up shortened every pulse at ss_cold |
| NAND | pfets 8, nfets 6 um | pfets 10, nfets 6 um | its pull-up sets the end of each pulse and with it the gap |
| Driver | 26/14 um | 31.5/18 um | full swing into 0.3 pF within a 270 ps pulse at ss_cold |
| Divider clock gates | 6 um stacks, 3 um NANDs | 4 um stacks, 2 um NANDs | full-swing receiver outputs need less gate |
| Flop clocks | inverters from bp and bn, toggling at 1.6 GHz | a NOR and a NAND that stop ck and ckb while late and lo_sync are both high | 0.34 mW at tt for flops that only capture lo_sync |

## Figures of the candidate

clock_gen alone on the bench of the attempts below, schematic:

| Corner | Non-overlap at 400 / 800 MHz | Peak at 800 MHz | Divides at 960 MHz | Discrete models |
|---|---|---|---|---|
| tt | 24.6 / 23.2 ps | 1.837 V | | divides |
| ss_cold | 19.0 / 31.5 ps | 1.581 V of 1.62 V | yes (peak 1.48 V) | divides at 400, 600 and 800 MHz |
| ff_hot | 32.8 / 32.7 ps | 2.019 V | | divides |

Power on this bench is 5.57 mW at tt against 5.68 mW for the first cut. With the candidate's netlist in a scratch copy of the project, signoff sim gave the element figures below. The candidate changed twice during these runs, only in the logic that restarts the flop clocks when lo_sync falls (the last two faults in the table of faults met): power, powerdown, wakeup and element gain come from the first version, the phase band from the second, whose running LO is the same, and the lo_align runs are marked.

| Bench | Corner | Candidate | First cut (CI run of fd06722) |
|---|---|---|---|
| power | tt | 19.37 mW | 19.45 mW |
| powerdown | ff_hot | 1.58 uA | 1.43 uA |
| wakeup | tt, ss_cold | 173.0, 175.8 ns | 173.5, 178.1 ns |
| element gain | ss_cold | 13.39 dB | 13.12 dB |
| phase band, 800 MHz, windows 0, -10, -30 ns | ss_cold | -0.178, -0.127, 0.200 deg | 0.100, 0.025, 0.773 deg |
| lo_align, last version | tt | lo_alignment 0.0043 ps, lo_sync_distance 0.673 ps | 0.00006 ps, 0.379 ps |
| lo_align, last version | ss_cold | lo_alignment 625 ps (one element a bench period late) | 0.0116 ps |
| lo_align, first version | ff_hot | lo_alignment 0.0028 ps | 0.00004 ps |
| lo_align, first and second versions | tt (first), ss_cold | no value: the LO was still running at the start of a step | |

The power-down current rose from 1.43 uA, nearly all of it the 58 um of headers. On clock_gen's own bench (benches/clock.sp, signoff sim --schematic) the candidate reads a quadrature error of 1.94, 2.10 and 1.84 degrees at tt, ss_cold and ff_hot, against 0.08, 0.12 and 0.03 for the first cut, and rail_gap_mv of 48.0, 52.5 and 42.1 mV, where the 52.5 mV at ss_cold is the 400 MHz pulses overshooting vdd.

## Faults met

| Symptom | Cause | Fix |
|---|---|---|
| Gap of 122 ps at ss_cold with a NAND of the divider rails in place of the NOR | the pulse started on a slow rising rail and ended on a fast falling one | kept the NOR, whose start and end each pass one pfet and one nfet edge |
| Non-overlap 10 to 25 ps smaller at 400 MHz than at 800 MHz at ss_cold | the NOR and LO nodes reach the rail at 400 MHz but not at 800 MHz, so their falls start later at 400 MHz | a stronger NAND pull-up (10 um), with the NOR widened to restore the pulse |
| The divider never started at ss_cold and 800 MHz | the NOR that stops the flop clock delayed ck, and run reached the divider clock gates late | gating NOR of 8 um on a 16 um header |
| The phase bench read 15 to 38 degrees of agreement and a 300 degree fit residue | the bench starts from an operating point with pd low, where late could come up high and stop the flop clocks for good | the clocks stop only while lo_sync is high as well |
| 3.63 uA in power-down at ff_hot | the lvt NOR pull-ups of two phases are off with the full supply across them | the NOR pull-ups behind an 18 um header; 12 um widened the ss_cold gap by 24 ps |
| Magic could not draw the 8 um lvt flop-clock pfets as fingers | at L = 0.35 um its generator puts every gate contact on one side | rows.py draws devices of 0.3 um and longer as units |
| In lo_align at tt and ss_cold the LO was still running when the next step began | ck restarted through the NAND and inverter of the hold only after the edge that should capture the falling lo_sync | lo_sync on ck's own gate (an 8 um lvt pfet and a 3 um nfet an element); the LO then stopped as early as in the first cut at tt |
| lo_alignment 625 ps at ss_cold with lo_sync on ck's gate | the extra 30 fF an element on the shared lo_sync line delayed its rise at the farther branches past their capture edge | not fixed; the hold needs a local copy of lo_sync that does not load the line |
| Even and odd LO pulses 8 ps apart in width (quadrature error near 2 degrees) | the NOR that stops ck loads bn with an 8 um lvt pfet, the NAND that holds ckb loads bp with 6 um pfet_01v8 and a 6 um nfet | not fixed; a 6 um pfet_01v8 dummy on bn brought tt and ff_hot within 2 ps but left 5 ps at ss_cold |

## How the attempts were run

The attempts below led to the candidate. Each attempt is a scratch copy of clock_gen.sp, simulated alone. Each LO output carries the lo_line load of the LO alignment bench (fifteen 1 um mixer gates and the extracted 244.4 fF of lo2). The bench clock is the element's (50 ohm, 30 ps edges), pd is released at 1 ns and lo_sync rises at 20 ns. The figures are read over the last 16 LO periods of a run of 30 ns plus 24 periods. The sign-off models are the continuous ones of libs.tech/combined. The discrete set is sky130.lib.spice, sections tt, ss and ff, at each corner's supply and temperature. Power is the supply current at tt and LO 800 MHz over the same 16 periods. The first cut reads 5.68 mW on this bench.

## Causes found

- The receivers are self-biased inverters made of pfet_01v8. At ss_cold that pfet carries 0.23 uA/um with its gate at mid-supply, against 12 uA/um for pfet_01v8_lvt at L = 0.35 um. The trip point therefore leaves almost no overdrive, and bp swings only 0.05 to 1.25 V at 800 MHz. With lvt devices in both receiver stages, bp swings 0.01 to 1.62 V, and the discrete models divide at 600 MHz.
- The divider latches rise through two stacked pfet_01v8 at L = 0.18 um. At ss_cold their outputs take about 250 ps from 10 to 90% and peak at 1.53 V. The NOR that starts each pulse loads them, and its own pull-up is a pfet stack.
- The pulse start and end must go through the same number of pfet and nfet transitions, or the non-overlap moves with the corner. The NOR, NAND and driver chain does this. A NAND of the divider rails followed by the driver does not. It started each pulse on a slow rising rail and ended it on a fast falling one, so it gave a gap of 122 ps at ss_cold.
- The width of the NOR's lvt pull-up sets the start of each pulse, and it does so steeply. Going from 3.5 to 3.0 um moves the ss_cold gap from -19 to +28 ps.
- The flop clocks (ck, ckb) toggle at 1.6 GHz only to capture lo_sync once, and they draw 0.34 mW at tt. They can be stopped once the divider runs, through a NOR and a NAND with `late`. But the slower gated clock then delays `run`. With strong receivers, the divider did not start at ss_cold and 800 MHz (no LO pulse), until the gating NOR was widened to 8 um.
- Low-threshold pfets leak 0.42 uA/um at ff_hot and 1.98 V with their drain at the other rail, against 2.5 nA/um for pfet_01v8. Every lvt pfet was therefore placed behind a pfet_01v8 header that pd opens.

## Attempts

| Attempt | Change | ss_cold, 800 MHz: peak, width, gap | Gap at other points | Discrete ss | Power at tt |
|---|---|---|---|---|---|
| First cut | | 1.42 V, 241 ps, 72 ps | tt 39 ps | fails at 600 MHz | 5.68 mW |
| 1 | lvt receivers (4/0.35 and 2/0.15, both stages) | 1.37 V, 224 ps, 89 ps | tt 21 ps | divides at 600 MHz | 5.82 mW |
| 2 | 1 with an lvt NOR pull-up of 4/0.35 | 1.63 V, 373 ps, -61 ps | tt -34, ff_hot -13 ps | | 5.99 mW |
| 3 | 1 with a NAND of the rails and a tapered driver chain in place of the NOR | 1.35 V, 196 ps, 122 ps | tt 52 ps | | 5.84 mW |
| 4 | smaller lvt receivers (2/0.35, 1/0.15), gated flop clocks, lvt NOR of 3/0.35 | 1.52 V, 283 ps, 14 ps | tt 9, ff_hot 21 ps | fails at 800 MHz | 5.36 mW |
| 5 | 4 with lvt divider latches behind a 40 um header | 1.60 V, 324 ps, -28 ps | tt -57 ps | | 5.46 mW |
| 6 | 4 with a NAND of 10/10 um, a 36/18 um driver and a NOR of 2.85 um | 1.59 V, 275 ps, 21 ps | tt 15, ff_hot 25 ps. At ss_cold and 400 MHz the gap is 0.5 ps. | fails at 800 MHz | 5.79 mW |
| 7 | 6 with receivers of 4/0.35 and 2/0.15 lvt, a NOR of 2.8 um | no LO pulse (divider not started) | tt 27 ps | fails at 800 MHz | 5.91 mW |
| 8 | 7 with a gating NOR of 8 um on a 16 um header | 1.573 V, 265 ps, 38 ps | tt 27, ff_hot 32 ps at 800 MHz; 12, 22, 27 ps at 400 MHz. It divides at 960 MHz (peak 1.27 V). | divides at 400 and 800 MHz (gap 4.7 ps at 800) | 5.93 mW |
| 9 | 8 with each driver as four fingers on shared diffusion (half the drain junction) | 1.593 V, 270 ps, 33 ps | 400 MHz: 9.1 ps at ss_cold | divides (gap -1.3 ps at 800) | 5.84 mW |
| 10 | 9 with divider clock gates of 4/1.5 um stacks and 2/2 um NANDs, receivers of 3/0.35 and 1.5/0.15 lvt, NOR of 3.0 um | 1.600 V, 275 ps, 26 ps | 400 MHz: 0.7 ps at ss_cold | divides | 5.71 mW |
| 11 | 10 with a 22 um driver nfet | 1.588 V, 265 ps, 36 ps | tt 24, ff_hot 31 ps at 800 MHz; 9.2 ps at ss_cold and 400 MHz. It divides at 960 MHz (peak 1.31 V). | divides (gap 2.1 ps at 800) | 5.79 mW |

| 12 | 10 with the first cut's 26/14 um driver and NAND of 8/6 um | 1.50 V, 267 ps, 35 ps | 16 to 35 ps over the band | divides | 5.28 mW |
| 13 | 12 with NAND pfets of 10 um and a 30/18 um driver, NOR of 3.4 um | 1.571 V, 271 ps, 31 ps | 22 to 37 ps over the band. It divides at 960 MHz. | divides | 5.55 mW |
| 14 | 13 with a 31.5 um driver pfet; flop clocks held by late and lo_sync together | 1.589 V, 278 ps, 24 ps | 16 to 35 ps over the band | divides | 5.58 mW |
| 15 | 14 with the NOR pull-ups behind an 18 um header, NOR of 3.7 um (the candidate) | 1.582 V, 273 ps, 29 ps | 16 to 34 ps over the band. It divides at 960 MHz (peak 1.48 V). | divides | 5.59 mW |

Attempt 8 was the first to meet the LO generator's targets on this bench, at 0.25 mW more than the first cut. In every attempt from 4 to 11 the least gap at ss_cold came at LO 400 MHz, 10 to 25 ps below the gap at 800 MHz, so a change that widened the pulses at 800 MHz for swing closed the gap at 400 MHz first. Attempt 12 showed that the divider clock gates, the smaller receivers and the stopped flop clocks had freed 0.4 mW. The 10 um NAND pull-up of attempt 13 brought the two gaps together, and the freed power went into the driver.

Attempt 11 was run once more with ammeters in the supply of each stage of one phase (tt, 800 MHz). The driver's pfet draws 435 uA, 0.54 pC each period, which charges about 0.30 pF to 1.8 V: the LO line with its fifteen gates. The NAND draws 142 uA to charge the driver's gate (about 99 fF), and the NOR draws 54 uA. A driver that reaches the rail at ss_cold needs 31 to 36 um of pfet_01v8, so most of the power above the line's own 3.1 mW is the driver's gate.

Attempt 14 in the element (phase bench at LO 800 MHz, `tools/phase_band.py --corners ss_cold,ff_hot --lo-mhz 800` on a scratch copy of the project) met 0.2 degree and 0.035 dB at every window position: -0.006, -0.020 and 0.152 degree at ss_cold, against 0.100, 0.025 and 0.773 degree for the first cut. Before the flop clocks were held by lo_sync as well, the same run read 15 to 38 degrees.

## What is left

The candidate needs a clock hold that neither loads the shared lo_sync line nor unbalances bp and bn, for example the first cut's inverters for ck and ckb with the hold applied at the flop latches' own clock inputs. After that it has to pass lo_align at every corner again. The drawn clock_gen does not yet work once extracted (design note on the clock generator layout), and the drawn wiring will cost power that the candidate's 0.1 mW does not cover.
