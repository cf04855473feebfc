# Piquad

Piquad is one antenna's receive element for a four-antenna, sub-gigahertz beamforming radio on SKY130. It is a constant-Gm vector modulator: fifteen identical inverter-LNA slices, each with its own four-phase 25% passive mixer, are grouped 1, 2, 4 and 8, and a 4x4 baseband crossbar turns each group's output by 0, 90, 180 or 270 degrees onto a shared capacitor bank. Half of the baseband capacitance sits on each group's own lines, ahead of its crossbar and behind a resistor, so that the groups do not meet each other's LO-rate ripple on the bank. Every code keeps all fifteen transconductors on, so the input match and the baseband pole do not move with the code, and the 256 codes fill a 16x16 grid turned by 45 degrees. The LO band is 0.4 to 0.8 GHz, made by a divide-by-two from a differential bench clock at twice the LO.

The technique follows "A Beamformer with Constant-Gm Vector Modulators and its Spatial Intermodulation Distortion" (Soer, Klumperink, van den Broek, Nauta, van Vliet), sections II.B and III.

```
 rf_in (joined LNA inputs, DC near 0.8 V; the pad's DC block is outside)
   |    +------------------------- slice_array --------------------------+
   +----+-> slice x15: lna (Rf) -> follower -> 2 pF -> mixer (lo0..lo3) -> grpW_p |
   |    +----------------------------------+--------------------------------------+
 lna_bias (constant gm) --vbp--> LNA pfets, --vbq--> follower currents,  | 4 groups
          replica of two followers --vbf--> follower gates               | x 4 phases
                                              v
                          group_filter (0.51 pF to ground, 1.94 kohm in series, a share a slice)
                                              |
 sel0..sel15 ----------------------> crossbar x4 (switches 5, 10, 20, 40 um)
                                              |
                                   bb_bank (I+ Q+ I- Q-) --> bb_ip bb_qp bb_in bb_qn
 clk_p/clk_n, lo_sync, pd --> clock_gen: receiver, capture flop, /2, gating --> lo0..lo3
 piquad_ctrl (SystemVerilog, 100 MHz, one per chip): wake, code0..code3, hold --> pd, lo_run, sel0..sel3, ready
 lo_sync (one per chip, with pd): lo_run through three flops at the LO rate, launched on the bench clock --> the four elements' clock_gen
```

## Sign-off status

`signoff run` judges a configuration against its locked limits, and only a last line of SIGNOFF PASS is signed off. signoff/piquad.toml (the element) and signoff/slice_array.toml (the drawn array: DRC, LVS, array S11 at three corners, the LO lines' wiring on the extraction and a planted layout fault) both end in SIGNOFF PASS. clock_gen and lna_bias are drawn and judged alone by signoff/clock_gen.toml and signoff/lna_bias.toml, but the element still simulates their schematics, which carry no wiring. lna_bias ends in SIGNOFF PASS. clock_gen ends in SIGNOFF OPEN. The nfet-clocked divider is drawn (DRC and LVS pass) and divides extracted at tt, ss_cold, ff_hot and ss_hot (ss, 1.62 V, 85 C). It misses lo_iq_error and rail_gap_mv, and it is not yet a leaf of the element (design notes on the drawn clock generator at ss_cold and at ss, 1.62 V, 85 C). signoff/pending holds those rows, the two blocks as leaves of the element still to come, and the faults of the design review that are not fixed (R35 and R47 for the discrete models at ss_cold, R43 for two readings of the phase-band record, R36 and R37 for the beam changes, R44 for the power with the drawn blocks, R45 for their drawings, M6 and M7 for the margins that lo_sync_distance and the phase rows lost, D6 for the quadrature error under mismatch), and the CI's cost and packing, lo_align's CPU time and the planted faults' wall time after the sign-off stage, which the work on the sign-off's cost left short (ci_wall_time, lo_align_cost, fault_reruns). Every row of the specification is met at every corner where it applies.

## Results

Every figure below is from transistors in ngspice with the kit's models. Benches that hold the slice array simulate its extraction (capacitance only, build/gds/slice_array.gds through Magic), which includes the LO lines' feeds from the array's top edge. The stability bench builds its own schematic slices around one probed LNA, and lo_align and lo_align_search hold no array. Every other block is simulated as a schematic with junction areas and without wiring of its own: clock_gen and lna_bias, which are drawn but not yet leaves of the element, and group_filter, the crossbars, bb_bank and lo_sync, which are not drawn. The element holds the only estimated wire loads between blocks, 30 fF on each baseband node and 0.5 fF a phase between clock_gen's outputs and the array's LO pins, which meet at the array's top edge. The model rows compare the real-number model with one element transient, and the logic rows come from the RTL in Icarus and the routed sequencer. Unless a row says otherwise, each figure is from the one run of each configuration that `.ci/run` made on a clean clone of 606ce98, which ended in SIGNOFF PASS for the element, the array and lna_bias and in SIGNOFF OPEN for clock_gen, with every planted fault caught (three for the element, one each for the array and clock_gen). Its clock_gen is the divider with nfet-clocked latches (design note on the drawn clock generator at ss_cold, The divider as built), whose schematic the element simulates. Against the run of 3cd0540 with the former divider the element draws 0.92 mW more (18.85 against 17.93 mW), the outer ring's phase error reads 0.172 to 0.221 against 0.136 to 0.204 degree, the superposition in the phase samples reaches -0.213 against 0.121 degree, lo_alignment at ss_cold reads 3.33 against 0.0093 ps, and the gain, S11, noise, wake-up, stability and start-up rows read within 0.06 dB, 0.4 dB, 0.01 dB, 0.6 ns, 0.001 and 0.1 ns of their former figures. Gains are referred to the port (half the source EMF behind 50 ohm).

| Row | Limit | tt | ss_cold | ff_hot | Worst margin | Bench |
|---|---|---|---|---|---|---|
| function_tt, function: rotation error of the four quadrant codes | at most 5 deg | 0.031 deg | 0.029 deg | 0.012 deg | 4.97 deg | element |
| gain: conversion gain at the maximum-amplitude codes | at least 6 dB | 12.53 dB | 13.32 dB | 10.50 dB | 4.50 dB | element |
| s11: S11 at 600 MHz, worst of the fourteen phase-bench codes, tones at -40 dBm | at most -10 dB | -17.8 dB | -19.4 dB | -18.5 dB | 7.8 dB | phase |
| phase_error: RMS phase error of the outer ring | at most 2.5 deg | 0.172 deg | 0.196 deg | 0.221 deg | 2.28 deg | phase |
| phase_error_sigma, ten mismatch samples | at most 1.5 deg | 0.048 deg | |  | 1.45 deg | phase |
| phase_error_samples (project's own), each of the ten samples | at most 2.5 deg | 0.161 to 0.303 deg | |  | 2.20 deg | phase |
| superposition_phase (project's own): direct code against superposition | within 0.3 deg | 0.001 deg (samples -0.213 to 0.026) | -0.026 deg | 0.008 deg | 0.09 deg | phase |
| superposition_gain (project's own) | within 0.05 dB | 0.010 dB (samples -0.035 to 0.012) | 0.001 dB | 0.018 dB | 0.015 dB | phase |
| noise_figure: DSB noise figure, an estimate from .noise | at most 9 dB | 7.96 dB | |  | 1.04 dB | noise |
| wakeup: power-down release to within 1 dB | at most 300 ns | 173.0 ns | 175.9 ns | 171.7 ns | 124.1 ns | wakeup |
| power: element power at LO 800 MHz, with a quarter of lo_sync | at most 20 mW | 18.85 mW | |  | 1.15 mW | power |
| power_margin (project's own): the power row with 0.5 mW of margin | at most 19.5 mW | 18.85 mW | |  | 0.65 mW | power |
| powerdown_current (stretch), with a quarter of lo_sync | at most 2 uA |  | | 1.45 uA | 0.55 uA | powerdown |
| stability: least mu, 1 MHz to 20 GHz, schematic slices | at least 1 | 1.063 | 1.052 | 1.080 | 0.052 | stability |
| follower_loop (project's own): least follower loop phase margin, extracted | at least 45 deg | 51.4 deg | 49.3 deg | 55.0 deg | 4.3 deg | follower_loop |
| startup: rf_in, LNA output, follower output and gate within 10 mV of pd release | at most 150 ns | 96.5 ns | 132.6 ns | 76.7 ns | 17.4 ns | startup |
| startup_margin (project's own): the startup row with 15 ns of margin | at most 135 ns | 96.5 ns | 132.6 ns | 76.7 ns | 2.4 ns | startup |
| startup_samples (project's own): each of ten mismatch samples at ss_cold | at most 150 ns | | 121.0 to 139.2 ns | | 10.8 ns | startup |
| startup_excursion (project's own): furthest any stored node goes beyond vss or vdd after release | at most 0.3 V | 0.058 V | 0.008 V | 0.115 V | 0.19 V | startup |
| bias_startup (project's own): from zero current and from a supply ramp | at most 1000 ns | 142.2 ns | 220.0 ns | 93.1 ns | 780 ns | bias_startup |
| lo_alignment (project's own): spread of four elements' first lo0 edges over 25 steps across lo_sync's sampling period | at most 10 ps | 0.0005 ps | 3.33 ps | 0.0002 ps | 6.67 ps | lo_align |
| lo_alignment_search (project's own): the same over a search of lo_run's phase to 1e-6 ps | at most 10 ps | 0.0005 ps | 0.0517 ps | 0.0002 ps | 9.95 ps | lo_align_search |
| lo_sync_distance (project's own): largest distance of lo_sync from the nearer of its normal edges over the same steps | at most 10 ps | 0.722 ps | 1.140 ps | 0.690 ps | 8.86 ps | lo_align |
| lo_sync_distance_search (project's own): the same over the search | at most 10 ps | 0.260 ps | 0.645 ps | 0.944 ps | 9.06 ps | lo_align_search |
| model_gain: model against transistors, code 0x00 | within 1 dB | -0.324 dB | -0.172 dB | -0.352 dB | 0.65 dB | model |
| iip3_improvement (stretch), four elements, interferers at the first null, on the model | at least 12 dB | 12.48 dB | 12.48 dB | 12.48 dB | 0.48 dB | model |
| array_s11: S11 of the extracted array alone at 600 MHz | at most -10 dB | -18.1 dB | -20.0 dB | -18.8 dB | 8.1 dB | array (slice_array) |
| lo_wire (slice_array, project's own): extracted wiring of the heaviest LO line, feed included, with the element's 0.5 fF between clock_gen and the array | at most 130 fF | 128.83 fF | | | 1.17 fF | lo_wiring (slice_array) |
| lo_balance (slice_array, project's own): heaviest less lightest LO line | at most 2 fF | 0.017 fF | | | 1.98 fF | lo_wiring (slice_array) |
| lo_to_rf_in, lo_to_bias, lo_to_groups, lo_to_slice_nets, lo_to_one_slice_net (slice_array, project's own): each LO line's wiring to those nets, worst line | 0, 4.8, 33, 28 and 1.23 fF at most | 0, 4.32, 22.67, 19.49 and 0.90 fF | | | 0, 0.48, 10.3, 8.5 and 0.33 fF | lo_wiring (slice_array) |
| floating_nets (slice_array, project's own): extracted nets that meet no device and no port | 0 | 0 | | | | lo_wiring (slice_array) |
| logic_bench: sequencer bench failures | 0 | 0 | |  |  | sequencer |
| logic_reset: unknown outputs in the reset test | 0 | 0 | |  |  | sequencer |
| setup_slack: worst over the slow and fast corners, routed | at least 0 ns | 0.446 ns | |  | 0.446 ns | flow |
| hold_slack | at least 0 ns | 0.109 ns | |  | 0.109 ns | flow |
| route_violations | 0 | 0 | |  |  | flow |

The phase bench measures each group at each rotation in thirteen 80 ns code segments and builds every code by superposition. A fourteenth segment runs code 0x41 directly, and the RMS phase and gain errors are printed only when it agrees with its superposition within 0.3 degree and 0.05 dB. The two agreement figures, S11 and the fit residue are printed at every corner. Both tones are at -40 dBm, a small-signal level where the readings are flat against level (datasheet, Curves). Each segment settles for 64.7 ns before its 13.3 ns window (design note on the phase bench cost, The bench as built), and how the agreement was reached is in the design note on the phase superposition gate.

The datasheet adds what sign-off does not run, from make targets whose records are committed: power by block and over corners and LO, compression and intercept, the LO band and the mixer-node product.

### CI time

The clean-clone CI runs of 606ce98 and 89efcba, with the same circuits, benches and configurations, took 2756 and 3304 s and 330 and 399 core-minutes on an otherwise idle 8-core machine with an empty HOME, and `.ci/run` printed costs of 0.567 and 0.509 (119.6 and 134.6 core-minutes of simulation outside the phase bench against the phase bench's 210.8 and 264.6) and packings of 1.11 and 1.10 (the wall time against the core-minutes over eight cores). Every figure read the same in both, but every bench took 4 to 38% more CPU time in the later run, so the machine's own speed moved between them and only the ratios within one run compare. On the same machine the clean clone of 3cd0540, with the former divider, took 3337 s and 374 core-minutes, with a cost of 0.457 and a packing of 1.19, and that of 49272bc, whose circuits, benches and configurations are those of 3e5861f, took 3839 s and 404 core-minutes, with a cost of 0.60 and a packing of 1.27, but for much of its time one to four scratch simulations ran beside it, so its CPU times read high: clock_gen's clock bench and the element bench, which the two commits share, took 1.5 and 1.2 times the CPU time that they took in the later run. The clean clone of 3e5861f ran on another machine, about 1.8 times slower (the phase run at tt took 33.2 CPU minutes there against 18.8 here), in 6782 s, with a cost of 0.54 and a packing of 1.26. CI must end within 120 minutes to land.

The packing now meets the 1.12 aimed at, and the cost, aimed at 0.45 or less, is short (signoff/pending, ci_wall_time). The clock bench now carries the other three elements' clock_gen and the lo_sync block on its bench-clock line, at 5.1 to 5.4 CPU minutes a run against 0.8 to 0.9, which adds about 13 core-minutes outside the phase bench. In the run of 3cd0540 the cost missed by 0.007 after three cuts: lo_align's steps and search as two benches (40.4 against 51.3 core-minutes, the latter beside scratch simulations, and 0.90 to 0.93 in paired runs), the second planted circuit fault on the noise row (8.2 against 13.0 core-minutes of reruns), and the cuts of the wake-up, power, model, array and bias start-up benches (design note on the phase bench cost). That run's packing was lost at its end, where the phase bench's second wave ended at minute 42, lo_align's six runs, whose rows are the project's own and so start only once every bench of the specification's rows has, ran from minute 38 to 49 in place of 40 to 59, and the planted faults then took six minutes on two cores: signoff reran the model bench's three corners for the fault that stays on model_gain two at a time, beside the noise and sequencer faults, which end within a minute.

| Bench | Runs in CI | CPU minutes a run, 606ce98 (89efcba read 4 to 38% more) | CPU minutes a run, 3cd0540, same machine | CPU minutes a run, 49272bc, same machine | CPU minutes a run, 3e5861f, another machine |
|---|---|---|---|---|---|
| phase | 13 (3 corners, 10 samples at tt) | 14.2 to 18.3 (15.9 at tt) | 17.1 to 22.5 (18.8 at tt) | 18.4 to 21.0 (20.6 at tt) | 30.5 to 41.2 (33.2 at tt) |
| lo_align, the steps | 3 | 6.2 to 7.0 | 6.6 to 7.9 | 15.8 to 18.3, steps and search in one run | 23.1 to 30.2, steps and search in one run |
| lo_align_search | 3 | 5.3 to 6.2 | 5.3 to 6.9 | | |
| wakeup | 3 | 6.6 to 7.7 | 8.3 to 9.2 | 9.0 to 10.4 | 14.5 to 16.2 |
| element | 3 | 6.1 to 6.5 | 5.4 to 5.8 | 6.3 to 7.1 | 9.7 to 10.7 |
| power | 1 | 3.1 | 3.4 | 5.4 | 8.8 |
| model | 3, and 3 for the planted circuit fault on model_gain | 2.3 to 3.2, and 1.5 to 2.0 | 2.5 to 3.3, and 2.7 to 2.8 | 2.5 to 3.2, and 6 of 2.0 to 2.3 for two faults | 4.4 to 5.2, and 6 of 4.4 to 4.9 |
| array (slice_array) | 3 | 1.2 to 1.3 | 1.3 to 1.4 | 3.2 to 3.5 | 4.5 to 4.8 |
| bias_startup | 3 | 0.2 | 0.2 | 1.1 to 1.4 | 2.6 to 3.3 |
| clock (clock_gen) | 3 | 5.1 to 5.4 | 0.8 to 0.9 | 1.3 to 1.4 | 1.9 to 2.0 |
| startup | 13 (3 corners, 10 samples at ss_cold) | 0.2 to 0.4 | 0.3 to 0.5 | 0.3 to 0.5 | 0.6 to 1.1 |
| follower_loop, powerdown | 3 and 1 | 0.3 to 0.4 and 0.3 | 0.3 to 0.4 and 0.4 | 0.3 to 0.4 and 0.3 | 0.8 and 0.7 |
| bias (lna_bias), stability, noise | 3, 3 and 1, and 1 for the planted fault on the noise row | 0.1 or less | 0.1 or less | 0.2 or less | 0.2 or less |
| lo_wiring (slice_array), flow, sequencer | 1 each, and 1 for the planted logic fault | not an ngspice run | not an ngspice run | not an ngspice run | not an ngspice run |

CPU time is ngspice's own analysis time, which `.ci/run` tabulates for every run (tools/bench_times.py) before it prints the cost and the packing. The planted layout faults rerun only LVS. Earlier runs on other machines are in the design note on the phase bench cost (CPU time in CI).

## Using it

The project needs these tools, which the machine provides: `signoff` (the project's sign-off command; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything failing is on the pending list), ngspice 45 with d_cosim and ivlng, Icarus Verilog 13, Magic with the kit's device generators and KLayout with its Python module (for the layout), OpenROAD-flow-scripts under `FLOW_HOME` (for the sequencer's flow), Python 3 with NumPy, and the sky130A kit under `PDK_ROOT`. The datasheet plots also need matplotlib.

| Command | What it does |
|---|---|
| `make element` | Set-up and build, then the element bench at typical: conversion gain, rotation error and S11 of the four maximum-amplitude codes |
| `make test` | Set-up, then the measurement unit tests, the sequencer testbench and reset test, the element model's three reproduced results in Icarus, and the check of the generated select schedules |
| `make layout` | Draws the slice array, clock_gen and lna_bias into build/gds and prints their line-resistance budgets; fails and writes no GDS when a budget of the array is missed or clock_gen's schematic junctions differ from its drawing (a few seconds) |
| `make clock-gen-wiring` | The extracted wiring capacitance of clock_gen's fast nets against their figures |
| `make clock-sweep` | The extracted clock_gen alone from LO 400 to 1200 MHz at every corner on the kit's continuous and discrete models, the highest dividing LO and the pulses at 800 MHz, recorded with any failure in doc/data/clock_sweep.csv |
| `make clock-wiring` | The extracted clock_gen at LO 800 MHz at tt and ss_cold with every wiring capacitor of its extraction scaled by 1, 1.5 and 2, recorded with any failure in doc/data/clock_wiring.csv |
| `make element-drawn` | Conversion gain, S11 and the LO phases' non-overlap of code 0x00 at ss, 1.62 V, 85 C and LO 800 MHz, with the extracted array and clock_gen drawn and extracted, recorded with any failure in doc/data/element_drawn_ss_hot.csv (about 5 minutes on 1 core) |
| `make lo-align-sweep` | lo_align's steps and search at ss_cold on the kit's discrete models and on the nominal run and two mismatch samples of the sign-off models, with clock_gen as the element simulates it, recorded with any failure in doc/data/lo_align_sweep.csv (about 8 minutes on 8 cores) |
| `make lo-align-drawn` | The mismatch samples of `make lo-align-sweep` on the sign-off models with clock_gen drawn and extracted, recorded with any failure in doc/data/lo_align_drawn.csv (about 8 minutes on 6 cores) |
| `make phase-band` | The phase bench at LO 400 and 800 MHz at every corner with the match tone at the LO, read with every window 0, 10 and 30 ns earlier, recorded with any failure in doc/data/phase_band.csv; fails when a run misses 0.2 degree or 0.035 dB (about 15 minutes on 6 cores) |
| `make flow` | The stock OpenROAD flow of the sequencer on sky130hd in build/flow, with the worst setup and hold slack over the slow and fast corners and the detailed-route violations |
| `make sequencer` | The sequencer bench: the chip testbench with four element models, and the reset test, in Icarus |
| `make lo-sweep` | Conversion gain, S11 and the LO phases' non-overlap at LO 400 to 800 MHz on the extracted array at tt, ss_cold and ff_hot, recorded with any failure in doc/data/lo_sweep_CORNER.csv (about 25 minutes on 4 cores) |
| `make linearity` | Single-tone compression and two-tone intercept at tt on the extracted array, recorded in doc/data/linearity_tt.csv (about 10 minutes on 5 cores) |
| `make power-sweep` | Element power at LO 400 and 800 MHz at every corner, recorded in doc/data/power.csv (about 15 minutes on 2 cores) |
| `make product` | Third-order product of two tones at the mixer nodes at every corner and over the ten mismatch samples at tt, on the schematic slices, whose mixer nodes the extraction does not keep, recorded in doc/data/mixer_product.csv |
| `make level-sweep` | The whole phase bench at tt with both tones at -50 to -20 dBm, agreement, outer ring, fit residue and worst S11 read without the gate, recorded with any failure in doc/data/phase_level_tt.csv (about 25 minutes on 6 cores) |
| `make datasheet-plots` | The datasheet's curves in doc/plots from the records in doc/data |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `bash .ci/run` | What CI runs on a clean clone: set-up, build, every configuration whole with `make test` run beside them, the CPU time of each simulation (tools/bench_times.py) and the pending list |

The test command is `make test`.

## Layout of the project

| Folder | Content |
|---|---|
| circuits/ | One SPICE subcircuit a block: lna, lna_buffer (the follower), lna_bias, mixer, slice, slice_array, group_filter, crossbar, bb_bank, clock_gen, lo_sync, element |
| layout/ | The layout scripts of the slice array, clock_gen and lna_bias, the row scheme of lna_bias, the device drawing they share, the netlist reader, the line-resistance budget, the wiring table and the plot script |
| rtl/ | piquad_ctrl, the chip's wake-up sequencer with the four elements' code registers, and in rtl/model/ the real-number model of one element and of four |
| flow/ | The sequencer's OpenROAD flow: script, design settings, constraints and report reader |
| benches/ | ngspice decks of the sign-off benches, the port, clock and load lines that the element decks share, the model and sequencer benches, their post scripts and the measurement library |
| signoff/ | The configurations, the locked limits and the pending list |
| sweeps/ | The configurations of the LO, LO generator, phase-band, linearity and mixer-node product sweeps, which sign-off does not run |
| tests/ | Unit tests of the measurements, the sequencer testbenches, the model's tests, planted faults |
| tools/ | Set-up, the LO, LO generator, phase-band, linearity, power and level sweeps, readings of phase-bench run folders without the gate (phase_readings.py), the CPU-time table of a sign-off run, and the datasheet's records and plots |
| doc/ | Datasheet, design review, design notes, records (doc/data) and plots |

## Open items

signoff/pending lists every row that is not met and every part that is not built yet. `.ci/run` prints it at the end.
