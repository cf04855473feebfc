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

Every figure below is from transistors in ngspice with the kit's models. Benches that hold the slice array simulate its extraction (capacitance only, build/gds/slice_array.gds through Magic), which includes the LO lines' feeds from the array's top edge. The stability bench builds its own schematic slices around one probed LNA, and lo_align and lo_align_search hold no array. Every other block is simulated as a schematic with junction areas and without wiring of its own: clock_gen and lna_bias, which are drawn but not yet leaves of the element, and group_filter, the crossbars, bb_bank and lo_sync, which are not drawn. The element holds the only estimated wire loads between blocks, 30 fF on each baseband node and 0.5 fF a phase between clock_gen's outputs and the array's LO pins, which meet at the array's top edge. The model rows compare the real-number model with one element transient, and the logic rows come from the RTL in Icarus and the routed sequencer. Unless a row says otherwise, each figure is from the one run of each configuration that `.ci/run` made on a clean clone of a25fd56, which ended in SIGNOFF PASS for the element, the array and lna_bias and in SIGNOFF OPEN for clock_gen, with every planted fault caught (three for the element, one each for the array and clock_gen). Its clock_gen is the divider with nfet-clocked latches, with the low-threshold feedback inverters and 9 um write tails that let the drawing divide at ss, 1.62 V, 85 C (design note on the drawn clock generator at ss, 1.62 V, 85 C), and the element simulates its schematic. Against the run of 606ce98, before that change, the element draws 0.03 mW more (18.88 against 18.85 mW), the outer ring's phase error reads 0.138 to 0.190 against 0.172 to 0.221 degree, the superposition in the phase samples reaches -0.080 against -0.213 degree, lo_alignment at ss_cold reads 2.61 against 3.33 ps, and the gain, S11, noise, wake-up, stability and start-up rows read within 0.01 dB, 0.1 dB, 0.01 dB, 0.3 ns, 0.001 and 0.1 ns of their former figures. Gains are referred to the port (half the source EMF behind 50 ohm).

| Row | Limit | tt | ss_cold | ff_hot | Worst margin | Bench |
|---|---|---|---|---|---|---|
| function_tt, function: rotation error of the four quadrant codes | at most 5 deg | 0.025 deg | 0.043 deg | 0.010 deg | 4.96 deg | element |
| gain: conversion gain at the maximum-amplitude codes | at least 6 dB | 12.53 dB | 13.33 dB | 10.50 dB | 4.50 dB | element |
| s11: S11 at 600 MHz, worst of the fourteen phase-bench codes, tones at -40 dBm | at most -10 dB | -17.8 dB | -19.4 dB | -18.4 dB | 7.8 dB | phase |
| phase_error: RMS phase error of the outer ring | at most 2.5 deg | 0.154 deg | 0.190 deg | 0.138 deg | 2.31 deg | phase |
| phase_error_sigma, ten mismatch samples | at most 1.5 deg | 0.040 deg | |  | 1.46 deg | phase |
| phase_error_samples (project's own), each of the ten samples | at most 2.5 deg | 0.168 to 0.295 deg | |  | 2.21 deg | phase |
| superposition_phase (project's own): direct code against superposition | within 0.3 deg | -0.005 deg (samples -0.080 to -0.002) | 0.016 deg | 0.011 deg | 0.22 deg | phase |
| superposition_gain (project's own) | within 0.05 dB | 0.008 dB (samples -0.010 to 0.014) | 0.007 dB | 0.010 dB | 0.036 dB | phase |
| noise_figure: DSB noise figure, an estimate from .noise | at most 9 dB | 7.96 dB | |  | 1.04 dB | noise |
| wakeup: power-down release to within 1 dB, hold 12 | at most 300 ns | 172.9 ns | 175.6 ns | 171.6 ns | 124.4 ns | wakeup |
| power: element power at LO 800 MHz, with a quarter of lo_sync | at most 20 mW | 18.88 mW | |  | 1.12 mW | power |
| power_margin (project's own): the power row with 0.5 mW of margin | at most 19.5 mW | 18.88 mW | |  | 0.62 mW | power |
| powerdown_current (stretch), with a quarter of lo_sync | at most 2 uA |  | | 1.45 uA | 0.55 uA | powerdown |
| stability: least mu, 1 MHz to 20 GHz, schematic slices | at least 1 | 1.063 | 1.052 | 1.080 | 0.052 | stability |
| follower_loop (project's own): least follower loop phase margin, extracted | at least 45 deg | 51.4 deg | 49.3 deg | 55.0 deg | 4.3 deg | follower_loop |
| startup: rf_in, LNA output, follower output and gate within 10 mV of pd release | at most 150 ns | 96.5 ns | 132.6 ns | 76.7 ns | 17.4 ns | startup |
| startup_margin (project's own): the startup row with 15 ns of margin | at most 135 ns | 96.5 ns | 132.6 ns | 76.7 ns | 2.4 ns | startup |
| startup_samples (project's own): each of ten mismatch samples at ss_cold | at most 150 ns | | 121.0 to 139.2 ns | | 10.8 ns | startup |
| startup_excursion (project's own): furthest any stored node goes beyond vss or vdd after release | at most 0.3 V | 0.058 V | 0.008 V | 0.115 V | 0.19 V | startup |
| bias_startup (project's own): from zero current and from a supply ramp | at most 1000 ns | 142.2 ns | 220.0 ns | 93.1 ns | 780 ns | bias_startup |
| lo_alignment (project's own): spread of four elements' first lo0 edges over 25 steps across lo_sync's sampling period | at most 10 ps | 0.0005 ps | 2.61 ps | 0.0001 ps | 7.39 ps | lo_align |
| lo_alignment_search (project's own): the same over a search of lo_run's phase to 1e-6 ps | at most 10 ps | 0.0007 ps | 0.0924 ps | 0.0002 ps | 9.91 ps | lo_align_search |
| lo_sync_distance (project's own): largest distance of lo_sync from the nearer of its normal edges over the same steps | at most 10 ps | 0.723 ps | 1.141 ps | 0.691 ps | 8.86 ps | lo_align |
| lo_sync_distance_search (project's own): the same over the search | at most 10 ps | 0.259 ps | 0.645 ps | 0.944 ps | 9.06 ps | lo_align_search |
| model_gain: model against transistors, code 0x00 | within 1 dB | -0.327 dB | -0.189 dB | -0.340 dB | 0.66 dB | model |
| iip3_improvement (stretch), four elements, interferers at the first null, on the model | at least 12 dB | 12.48 dB | 12.48 dB | 12.48 dB | 0.48 dB | model |
| array_s11: S11 of the extracted array alone at 600 MHz | at most -10 dB | -18.1 dB | -20.0 dB | -18.8 dB | 8.1 dB | array (slice_array) |
| lo_wire (slice_array, project's own): extracted wiring of the heaviest LO line, feed included, with the element's 0.5 fF between clock_gen and the array | at most 130 fF | 128.83 fF | | | 1.17 fF | lo_wiring (slice_array) |
| lo_balance (slice_array, project's own): heaviest less lightest LO line | at most 2 fF | 0.017 fF | | | 1.98 fF | lo_wiring (slice_array) |
| lo_to_rf_in, lo_to_bias, lo_to_groups, lo_to_slice_nets, lo_to_one_slice_net (slice_array, project's own): each LO line's wiring to those nets, worst line | 0, 4.8, 33, 28 and 1.23 fF at most | 0, 4.32, 22.67, 19.49 and 0.90 fF | | | 0, 0.48, 10.3, 8.5 and 0.33 fF | lo_wiring (slice_array) |
| floating_nets (slice_array, project's own): extracted nets that meet no device and no port | 0 | 0 | | | | lo_wiring (slice_array) |
| lo_nonoverlap (clock_gen): least gap between consecutive LO phases at LO 400 and 800 MHz, clock_gen extracted | at least 10 ps | 37.0 ps | 36.5 ps | 51.2 ps | 26.5 ps | clock (clock_gen) |
| lo_nonoverlap_hot (clock_gen, project's own): the same at ss, 1.62 V, 85 C (ss_hot) | at least 10 ps | 55.3 ps at ss_hot | | | 45.3 ps | clock (clock_gen) |
| logic_bench: sequencer bench failures | 0 | 0 | |  |  | sequencer |
| logic_reset: unknown outputs in the reset test | 0 | 0 | |  |  | sequencer |
| setup_slack: worst over the slow and fast corners, routed | at least 0 ns | 0.446 ns | |  | 0.446 ns | flow |
| hold_slack | at least 0 ns | 0.109 ns | |  | 0.109 ns | flow |
| route_violations | 0 | 0 | |  |  | flow |

The phase bench measures each group at each rotation in thirteen 80 ns code segments and builds every code by superposition. A fourteenth segment runs code 0x41 directly, and the RMS phase and gain errors are printed only when it agrees with its superposition within 0.3 degree and 0.05 dB. The two agreement figures, S11 and the fit residue are printed at every corner. Both tones are at -40 dBm, a small-signal level where the readings are flat against level (datasheet, Curves). Each segment settles for 64.7 ns before its 13.3 ns window (design note on the phase bench cost, The bench as built), and how the agreement was reached is in the design note on the phase superposition gate.

The datasheet adds what sign-off does not run, from make targets whose records are committed: power by block and over corners and LO, compression and intercept, the LO band and the mixer-node product.

### CI time

The clean-clone CI run of a25fd56 took 2288 s and 272 core-minutes on an otherwise idle 8-core machine with an empty HOME, and `.ci/run` printed a cost of 0.635 (105.8 core-minutes of simulation outside the phase bench against the phase bench's 166.6) and a packing of 1.120 (the wall time against the core-minutes over eight cores). The clean clone of 717e17b, before the clock generator's change and the fourth corner of signoff/clock_gen.toml, ran next on the same machine in 2750 s and 328 core-minutes, with a cost of 0.646 and a packing of 1.117. The fourth corner adds one clock bench run (5.5 CPU minutes). The wakeup, power, model and lo_align benches took 30 to 45% less CPU time in the run of a25fd56 (wakeup 4.3 to 4.5 against 7.1 to 8.3 minutes, power 1.6 against 2.7, lo_align 4.5 to 5.1 against 6.4 to 7.7), while the phase, element, array and clock benches, whose cost the slice array or the extracted clock_gen sets, took 5 to 10% less. The machine's speed therefore moved a little between the two runs, and the resized divider's schematic is cheaper to simulate where it sets a bench's cost. Earlier clean-clone runs took 2756 and 3304 s for 606ce98 and 89efcba, with the circuits of 717e17b, and 3337 s for 3cd0540, with the former divider, at speeds of the machine that were not compared with these two. CI must end within 120 minutes to land.

The packing meets the 1.12 aimed at, and the cost, aimed at 0.45 or less, is short (signoff/pending, ci_wall_time). The clock bench carries the other three elements' clock_gen and the lo_sync block on its bench-clock line, at 5.5 to 5.8 CPU minutes a run against 0.8 to 0.9 before they were added (3cd0540), which is about 22 core-minutes outside the phase bench. The cuts tried on the cost were lo_align's steps and search as two benches (0.90 to 0.93 of the single bench's CPU time in paired runs), the second planted circuit fault on the noise row (8.2 against 13.0 core-minutes of reruns), and the cuts of the wake-up, power, model, array and bias start-up benches (design note on the phase bench cost).

| Bench | Runs in CI | CPU minutes a run, a25fd56 | CPU minutes a run, 717e17b, same machine | CPU minutes a run, 606ce98, an earlier run |
|---|---|---|---|---|
| phase | 13 (3 corners, 10 samples at tt) | 9.4 to 18.2 (15.3 at tt) | 13.4 to 17.4 (16.4 at tt) | 14.2 to 18.3 (15.9 at tt) |
| lo_align, the steps | 3 | 4.5 to 5.1 | 6.4 to 7.7 | 6.2 to 7.0 |
| lo_align_search | 3 | 4.4 to 5.3 | 5.8 to 6.6 | 5.3 to 6.2 |
| wakeup | 3 | 4.3 to 4.5 | 7.1 to 8.3 | 6.6 to 7.7 |
| element | 3 | 6.2 to 6.3 | 6.8 to 7.0 | 6.1 to 6.5 |
| power | 1 | 1.6 | 2.7 | 3.1 |
| model | 3, and 3 for the planted circuit fault on model_gain | 1.7 to 1.9, and 1.8 to 2.3 | 2.6 to 2.7, and 1.5 to 2.6 | 2.3 to 3.2, and 1.5 to 2.0 |
| array (slice_array) | 3 | 1.1 to 1.3 | 1.2 to 1.4 | 1.2 to 1.3 |
| clock (clock_gen) | 4 (3 for 717e17b and 606ce98) | 5.5 to 5.8 | 5.7 to 6.3 | 5.1 to 5.4 |
| startup | 13 (3 corners, 10 samples at ss_cold) | 0.2 to 0.4 | 0.2 to 0.4 | 0.2 to 0.4 |
| follower_loop, powerdown | 3 and 1 | 0.2 to 0.3 and 0.2 | 0.3 to 0.4 and 0.2 | 0.3 to 0.4 and 0.3 |
| bias_startup, bias (lna_bias), stability, noise | 3, 3, 3 and 1, and 1 for the planted fault on the noise row | 0.2 or less | 0.2 or less | 0.2 or less |
| lo_wiring (slice_array), flow, sequencer | 1 each, and 1 for the planted logic fault | not an ngspice run | not an ngspice run | not an ngspice run |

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
| sweeps/ | The configurations of the LO, LO generator, LO start alignment, phase-band, linearity and mixer-node product sweeps and of the element and the LO start alignment with clock_gen drawn, which sign-off does not run |
| tests/ | Unit tests of the measurements, the sequencer testbenches, the model's tests, planted faults |
| tools/ | Set-up, the LO, LO generator, phase-band, linearity, power and level sweeps, readings of phase-bench run folders without the gate (phase_readings.py), the CPU-time table of a sign-off run, and the datasheet's records and plots |
| doc/ | Datasheet, design review, design notes, records (doc/data) and plots |

## Open items

signoff/pending lists every row that is not met and every part that is not built yet. `.ci/run` prints it at the end.
