# Piquad receive element datasheet

Piquad is one antenna's receive element for a four-antenna beamforming radio at 0.4 to 0.8 GHz on SKY130. It is a constant-Gm vector modulator: fifteen identical inverter-LNA slices, each with its own four-phase 25% passive mixer, are grouped 1, 2, 4 and 8, and a baseband crossbar turns each group's output by 0, 90, 180 or 270 degrees onto a shared capacitor bank. Every code keeps all fifteen transconductors on, so the 256 codes fill a 16x16 grid turned by 45 degrees at one transconductance. A chip holds four elements, one lo_sync at the root of the bench-clock tree and one piquad_ctrl sequencer.

Each figure below names the run that made it and whether it comes from the real-number model, the schematic or the extracted layout. "CI run" is the sign-off run of a clean clone of 3cd0540 (`.ci/run`, 2026-12-23), in which every bench that holds the slice array simulates its extraction (capacitance only). Each slice drives its mixer through a flipped voltage follower (design note on the slice isolation buffer), and every record below was made on the built slice. The sign-off rows and the benches that read them are in the README (Results).

## Pins of one element

| Pin | Direction | Range | Function |
|---|---|---|---|
| rf_in | input | -30 dBm available for the figures below; DC near 0.8 V, set inside | RF input, the fifteen LNA inputs joined; the pad supplies the DC block (60 pF in the benches) |
| clk_p, clk_n | input | 0.8 to 1.6 GHz, vdd/2 +- 0.3 V, 50 ohm source, 30 ps edges | differential bench clock at twice the LO |
| lo_sync | input | CMOS, from the chip's lo_sync | divider release, captured on the bench clock |
| pd | input | CMOS, high is power-down | releases the LNAs, the bias and the clock receiver |
| sel0 to sel15 | input | CMOS, from piquad_ctrl | crossbar selects, sel[4g+k] closes group g (1, 2, 4, 8 slices) at rotation k, one-hot per group |
| bb_ip, bb_qp, bb_in, bb_qn | output | DC 0 V, for 0.5 pF to ground and 10 kohm across each pair | baseband I+, Q+, I-, Q- |
| vdd, vss | supply | 1.62 to 1.98 V | one supply for every block |

## Pins of the chip blocks

One piquad_ctrl and one lo_sync serve the four elements of a chip. Both run from the element supply (1.62 to 1.98 V), and every pin below is CMOS at that supply.

| Block | Pin | Direction | Range and timing | Function |
|---|---|---|---|---|
| piquad_ctrl | clk | input | 100 MHz (10 ns), routed on sky130_fd_sc_hd with 0.2 ns of setup uncertainty | control clock |
| | rst_n | input | asynchronous assertion, released inside on the second clk edge | reset, which puts the chip in sleep (pd high, lo_run low, every sel low) |
| | wake | input | asynchronous, sampled by two flip-flops, so it acts 2 to 3 clk cycles after it changes | wakes (rising) and sleeps (falling) the four elements |
| | code0 to code3 [7:0] | input | registered on clk, 2 ns of input delay allowed | each element's code, two bits a group, code[1:0] for the 1-slice group |
| | hold [4:0] | input | 0 to 31 cycles, read while the elements start (12 by default, 120 ns); each count above 12 adds 10 ns to the wake-up time, so counts above 24 miss the 300 ns wake-up | control cycles between lo_run and the closed crossbars |
| | pd | output | falls on the first clk edge after the synchronised wake rises, rises one cycle after lo_run falls | to the four elements and to lo_sync |
| | lo_run | output | rises 4 cycles after pd falls, falls one cycle after the crossbars open on a falling wake | to lo_sync |
| | sel0 to sel3 [15:0] | output | close hold cycles after lo_run and open on the first edge after the synchronised wake falls; one-hot per group, break-before-make with one open cycle at a code change | each element's crossbar selects |
| | ready | output | high while every crossbar is closed on its code | |
| lo_sync | clk_p, clk_n | input | the bench clock, 0.8 to 1.6 GHz, as at the elements | retiming clock |
| | lo_run | input | from piquad_ctrl, asynchronous to the bench clock | LO start |
| | pd | input | from piquad_ctrl, high cuts the receiver and holds lo_sync low | power-down |
| | lo_sync | output | lo_run retimed on the bench clock through three flops at the LO rate and a launching flop, 3.98 to 5.17 ns after lo_run at ss_cold and LO 800 MHz (lo_align steps, CI run of fd06722), leaving its launching edge with the delay of the three-flop design (design note on lo_sync timing) | to the four elements' clock_gen |

## Operating conditions

| Parameter | Minimum | Typical | Maximum |
|---|---|---|---|
| Supply vdd | 1.62 V | 1.8 V | 1.98 V |
| Temperature | -20 C | 27 C | 85 C |
| LO frequency | 400 MHz | 600 MHz | 800 MHz |
| Control clock | | 100 MHz | |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). clock_gen is also judged at ss_hot (ss, 1.62 V, 85 C, high resistors and capacitors), where the slow devices have the least speed.

Every figure in this datasheet is simulated on the kit's continuous models (libs.tech/combined), which sign-off uses, except the rows of the LO generator's sweep marked discrete, which use the kit's ngspice library (sky130.lib.spice).

## Parameters

| Parameter | Condition | Minimum | Typical | Maximum | Limit | Source |
|---|---|---|---|---|---|---|
| Conversion gain | maximum-amplitude codes, LO 600 MHz, tone 595 MHz, port reference | 10.49 dB | 12.53 dB | 13.37 dB | at least 6 dB | element bench, CI run, extracted array |
| Rotation error | four quadrant codes | 0.018 deg | 0.018 deg | 0.101 deg | at most 5 deg | element bench, CI run, extracted array |
| S11 at 600 MHz | worst of fourteen codes, tones at -40 dBm | -19.8 dB | -17.9 dB | -17.9 dB | at most -10 dB | phase bench, CI run, extracted array |
| S11 of the array alone | 600 MHz, LO 600 MHz | -20.0 dB | -18.1 dB | -18.1 dB | at most -10 dB | array bench, CI run of signoff/slice_array.toml, extracted |
| Superposition agreement, phase | code 0x41 direct against superposition, tone 575 MHz, both tones at -40 dBm | -0.006 deg | -0.005 deg | 0.013 deg | within 0.3 deg | phase bench, CI run, extracted array |
| Superposition agreement, gain | the same | 0.003 dB | 0.003 dB | 0.010 dB | within 0.05 dB | phase bench, CI run, extracted array |
| Superposition agreement over mismatch | ten samples at tt, phase and gain | -0.084 deg, -0.003 dB | | 0.121 deg, 0.032 dB | within 0.3 deg and 0.05 dB | phase bench, CI run, extracted array |
| RMS phase error, outer ring | by superposition, both tones at -40 dBm | 0.136 deg | 0.136 deg | 0.204 deg | at most 2.5 deg | phase bench, CI run, extracted array |
| RMS phase error over mismatch | ten samples at tt | 0.120 deg | sigma 0.075 deg | 0.361 deg | at most 2.5 deg each; sigma over ten at most 1.5 deg | phase bench, CI run, extracted array |
| DSB noise figure, estimate | .noise with the mixer as a loading resistance, tt |  | 7.96 dB |  | at most 9 dB | noise bench, CI run, extracted array |
| Wake-up time | pd release to within 1 dB, tone at the LO, hold 12 (the default) | 171.6 ns | 172.9 ns | 175.3 ns | at most 300 ns | wakeup bench, CI run, extracted array |
| Power | awake, LO 800 MHz, with a quarter of lo_sync, tt |  | 17.93 mW |  | at most 20 mW (0.5 mW of margin held by a row of the project's own) | power bench, CI run, extracted array |
| Power-down current | ff_hot, with a quarter of lo_sync |  |  | 1.43 uA | at most 2 uA (stretch) | powerdown bench, CI run, extracted array |
| Stability, least mu | 1 MHz to 20 GHz | 1.052 | 1.063 | 1.080 | at least 1 | stability bench, CI run, schematic slices |
| Follower loop phase margin | least of fifteen loops, mixer open and one phase on | 49.3 deg | 51.4 deg | 55.0 deg | at least 45 deg | follower_loop bench, CI run, extracted array |
| Reverse transfer | 1 A at 600 MHz into the one-slice group's mixer node, read at rf_in, mixer open | 0.21 ohm | 0.25 ohm | 0.32 ohm | | follower_loop bench, CI run, extracted array |
| Start-up | pd release to within 10 mV: rf_in, LNA output, follower output and gate, inputs starting at 0 V and at vdd | 76.7 ns | 96.5 ns | 132.6 ns | at most 150 ns (135 ns held by a row of the project's own) | startup bench, CI run, extracted array |
| Start-up over mismatch | ten samples at ss_cold | 121.0 ns | | 139.2 ns | at most 150 ns | startup bench, CI run, extracted array |
| Excursion beyond the supplies at release | LNA input and output, follower gate and output, LNA pfet gate, vbp, vbq, vbf | 0.008 V | 0.058 V | 0.115 V | at most 0.3 V | startup bench, CI run, extracted array |
| Gate line vbp start-up | pd release to within 10 mV | 89.3 ns | 120.4 ns | 172.9 ns | | startup bench, CI run, extracted array |
| Supply current at release | peak, lna_bias and the array of one element | 7.9 mA | 13.1 mA | 18.9 mA | | startup bench, CI run, extracted array |
| Bias start-up | zero-current state and 1 us supply ramp | 93.1 ns | 142.2 ns | 220.0 ns | at most 1000 ns | bias_startup bench, CI run, extracted array |
| Baseband pole | maximum-amplitude code, dominant pole of the group lines and the bank, from the block runs | 29.4 MHz | 35.7 MHz | 41.3 MHz | 10 to 45 MHz (plan's budget) | model bench, CI run, slice array extracted |
| LO alignment of four elements | first lo0 edges, LO 800 MHz, 25 steps of lo_run over lo_sync's sampling period, nominal parameters. With mismatch the spread exceeds 10 ps (signoff/pending) | 0.0001 ps | 0.0031 ps | 0.0093 ps | at most 10 ps | lo_align bench, CI run, schematic |
| LO alignment over a search | the same over a search of lo_run's phase to 1e-6 ps, nominal parameters. With mismatch the spread exceeds 10 ps (signoff/pending) | 0.000005 ps | 0.00002 ps | 0.0195 ps | at most 10 ps | lo_align_search bench, CI run, schematic |
| lo_sync against its normal edges | largest distance over the steps, and over the search | 0.556 ps, 0.355 ps | 0.783 ps, 0.355 ps | 0.783 ps, 0.690 ps | at most 10 ps (rows of the project's own) | lo_align and lo_align_search benches, CI run, schematic |
| Model against transistors | conversion gain at code 0x00 | -0.348 dB | -0.329 dB | -0.235 dB | within 1 dB | model bench, CI run, model and extracted array |
| Out-of-beam IIP3 improvement | four elements, interferers at the first null | 12.48 dB | 12.48 dB | 12.48 dB | at least 12 dB (stretch) | model bench, CI run, model |
| Sequencer setup slack | slow and fast corners, 5% derate, routed |  | 0.446 ns |  | at least 0 | flow bench, CI run, routed |
| Sequencer hold slack | the same |  | 0.109 ns |  | at least 0 | flow bench, CI run, routed |

Minimum and maximum are the least and the greatest of the three corners. At ss, 1.62 V, 85 C, a corner outside sign-off, start-up reads 129.3 ns with 0.109 V of excursion and the least mu 1.0505 (signoff sim of the startup and stability benches with that corner added to a scratch copy of the configuration, on ebc8e60, the built slice). The baseband pole is ss_cold's 29.1 MHz, tt's 35.5 MHz and ff_hot's 41.1 MHz, inside the plan's 10 to 45 MHz.

The phase rows are small-signal figures, read with both tones at -40 dBm (curve below). The baseband capacitance is split between the bank (7.4 pF a node, 60.8 by 60.8 um of cap_mim_m3_1) and the group lines (0.51 pF a slice on each line, 16 by 16 um, behind 1.94 kohm of res_high_po towards the crossbar), 30,150 um2 of capacitor in all against 29,580 um2 for the bank alone before. Each group's LO-rate ripple then stays on its own capacitors, so a group's gain no longer depends on the other groups' rotations, and the direct code agrees with superposition within 0.11 degree and 0.013 dB at every corner and in every sample (design note on the phase superposition gate). The bench steps its code every 80 ns with a 575 MHz phase tone, 25 MHz below the LO, at reltol 5e-4 (design note on the phase bench cost). At ff_hot the record holds a small part that the segments do not repeat, so the ff_hot agreement moves between -0.115 and 0.101 degree when the windows move 10 and 30 ns; its source is not placed.

S11 is read from the 600 MHz match tone in every segment of the phase bench. At exactly the LO the reading carries the mixers' LO feedthrough, 1.6 to 1.7% of the incident wave at -30 dBm and so about 5% at -40 dBm (design review E1).

The two-tone product at the mixer nodes (two -30 dBm tones 10 and 15 MHz below the LO, code 0x00, schematic slices, `make product` run on 82f9d01, doc/data/mixer_product.csv) is 0.063, 0.113 and 0.070% of the tone at tt, ss_cold and ff_hot and 0.064 to 0.090% over the ten mismatch samples at tt, above the 0.05% that the follower was to hold, with the record's two rows missed at every corner and in every sample. The record before the group-line filters and the 2.82 kohm feedback resistor read 0.050, 0.093 and 0.070% and 0.051 to 0.093%. The bench reads the mixer nodes, which the extraction does not keep, so the target runs the schematic slices.

lo_sync leaves within 0.79 ps of a normal edge at every corner over lo_align's steps and within 0.69 ps over a search of lo_run's phase to 1e-6 ps, with the bench clock of the element benches (CI run; 1.80 ps on the former PULSE clock, design note on the bench clock and the time step). Its three synchroniser flops run at the LO rate, and the two behind the first resolve with a time constant of 23 ps at ss_cold. Extrapolated to the third flop's margin, about 1e-22 of wakes would start the four elements on different edges, with lo_run's phase uniform (design note on lo_sync timing, Rate of split wakes). lo_sync rises 3.98 to 5.17 ns after lo_run at ss_cold and LO 800 MHz (lo_align steps, CI run of fd06722).

## Power by block

| Block | Power at tt, LO 800 MHz | Share |
|---|---|---|
| slice_array (fifteen LNAs, followers and mixers, extracted) | 12.45 mW | 70% |
| clock_gen (receivers, divider, flop clocks, LO drivers; schematic without wiring) | 4.12 mW | 23% |
| lna_bias (with the follower current line and replica; schematic without wiring) | 0.87 mW | 5% |
| a quarter of lo_sync | 0.36 mW | 2% |
| crossbar and bb_bank | under 0.01 mW | |
| element | 17.79 mW | |

From one run of the power_breakdown bench (`signoff sim signoff/piquad.toml power_breakdown --corner tt` on 42bc609, extracted array), which probes each block's supply pin with the element's blocks at the top level. Sign-off runs only the benches that its rows read, so this bench is run by hand. clock_gen drew 5.74 mW in the same bench on the LO lines of 7bab156, whose wire was about twice as heavy, with drivers to match. In the CI run the element reads 17.93 mW with clock_gen's schematic on the drawn junctions, so the power row keeps 2.07 mW of margin and the power_margin row 1.57 mW, which is what the drawn clock_gen and lna_bias's units have to spend. With the drawn clock_gen extracted in the element the power bench reads 18.70 mW (design note on the drawn clock generator at ss_cold). Before the four LO lines were balanced, lo0 to lo2 carried up to 22 fF less and the element read 17.68 mW (the same bench on 5e4d740).

## Power over corners and LO frequency

The element awake at code 0x00, with a quarter of lo_sync, on its extracted array (`make power-sweep` run on 42bc609, doc/data/power.csv). The specification's 20 mW row is at typical and LO 800 MHz.

| Corner | LO 400 MHz | LO 800 MHz |
|---|---|---|
| tt | 15.66 mW | 17.79 mW |
| ss_cold | 9.68 mW | 11.13 mW |
| ff_hot | 25.05 mW | 27.80 mW |

At ff_hot the supply is 1.98 V against 1.8 V. No breakdown by block was run at ss_cold or ff_hot.

## LO generator

clock_gen divides the bench clock by two in two nfet-clocked latches (the I latch writes while clk_p is high, the Q latch while clk_n is high) and gates the four 25% phases with three-input NANDs into split pfet drivers. Its own bench (benches/clock.sp) loads each output with the LO line of benches/lo_line.inc (the wiring of lo3, the heaviest extracted LO line of the drawn array, with the drawn couplings between the lines, and fifteen 1 um mixer gates) and puts the other three elements' clock_gen, the lo_sync block and 60 fF of line on the bench clock, as on the chip. A run counts as dividing when all four pulses keep the LO period and their order within a window that starts 5 ns after lo_sync rises. The figures are the worse of LO 400 and 800 MHz.

| Run | Corner | Non-overlap | Quadrature error | Rail gap |
|---|---|---|---|---|
| schematic with the drawn junctions (`signoff sim signoff/clock_gen.toml clock --schematic` on the circuit of 0b8a30b) | tt | 34.7 ps | 0.068 degree | 27.4 mV |
| | ss_cold | 37.2 ps | 0.072 degree | 42.5 mV |
| | ff_hot | 44.9 ps | 0.056 degree | 23.3 mV |
| | ss, 1.62 V, 85 C | 50.3 ps | 0.115 degree | 76.8 mV |
| extracted (`signoff run signoff/clock_gen.toml` on 0b8a30b) | tt | 37.0 ps | 1.106 degree | 36.0 mV |
| | ss_cold | 36.5 ps | 1.622 degree | 172.5 mV |
| | ff_hot | 51.2 ps | 0.929 degree | 30.4 mV |
| | ss, 1.62 V, 85 C | 55.3 ps | 2.520 degree | 244.6 mV |

The row lo_nonoverlap holds at all four corners, and the project's own row lo_nonoverlap_hot holds it at ss, 1.62 V, 85 C with high resistors and capacitors (ss_hot). The extracted block misses lo_iq_error at tt and at the two ss corners and rail_gap_mv at the two ss corners, where its 800 MHz pulses peak at 1.45 to 1.50 V (ss_cold) and 1.38 to 1.42 V (ss_hot). The element still simulates the schematic. With the drawn block as a leaf, code 0x00 at ss_hot and LO 800 MHz gives 11.05 dB of conversion gain and S11 of -28.3 dB (`make element-drawn` on 0b8a30b, doc/data/element_drawn_ss_hot.csv), and the element draws 19.73 mW at tt and LO 800 MHz against 18.88 mW with the schematic (design note on the drawn clock generator at ss, 1.62 V, 85 C). On the schematic the divider starts four elements on one lo_sync within 10 ps at every corner on the sign-off models at the nominal parameters, but at ss_cold it spreads them by 37.2 ps on the kit's discrete models (design review R47) and by 5.22 and 23.64 ps in two fixed-seed mismatch samples (`make lo-align-sweep` on 0b8a30b). Drawn and extracted, the four blocks spread by 14.90 ps over lo_align's search at the nominal parameters and by 144.49 and 222.04 ps in the same samples (`make lo-align-drawn` on 0b8a30b). With mismatch the schematic's quadrature error read 1.21 to 2.68 degrees at ss_cold and 0.61 to 1.46 degrees at tt in ten fixed-seed samples on 7f6a05e, before the feedback inverters of 0b8a30b (design review D6). The frequency sweep (`make clock-sweep`, doc/data/clock_sweep.csv) and the wiring sweep (`make clock-wiring`) are not rerun on this block, so their records still hold the former drawing's runs.

The drawn slice array, 811 by 233 um in two device rows, fifteen slices in the order 8 4 8 2 8 4 8 1 8 4 8 2 8 4 8 with a dummy at each end (design note on the slice array layout):

![slice array](slice_array.png)

clock_gen and lna_bias are drawn and judged alone by signoff/clock_gen.toml and signoff/lna_bias.toml, but the element still simulates their schematics. lna_bias (162 by 121 um, drawn by the row scheme of layout/rows.py) ends in SIGNOFF PASS: its bias lines settle within 10 mV in 94.8, 165.5 and 54.5 ns at tt, ss_cold and ff_hot on the extracted block against the bias_settle row's 200 ns (CI run, the same as in that of 760c2f4). Its matched nfet units move vbp from 0.588 to 0.716 V at tt with the array as load, and a resizing on units that gives back the levels is not built yet (design review L1, design note on the bias reference on unit devices). clock_gen (63 by 91 um) is drawn by a script of its own in rows like the kit's standard cells, and its fast nets carry 17.4 fF at most. Extracted, it divides at every corner, ss, 1.62 V, 85 C included, but misses lo_iq_error and rail_gap_mv (design notes on the clock generator layout, on the drawn clock generator at ss_cold and on the drawn clock generator at ss, 1.62 V, 85 C).

![clock_gen](clock_gen.png)

![lna_bias](lna_bias.png)

The plots are made by tools/datasheet_plots.py (`make datasheet-plots`) from the records in doc/data, and the records of the CI run by tools/datasheet_records.py.
