# Piquad

Piquad is one antenna's receive element for a four-antenna, sub-gigahertz beamforming radio on SKY130. It is a constant-Gm vector modulator: fifteen identical inverter-LNA slices, each with its own four-phase 25% passive mixer, are grouped 1, 2, 4 and 8, and a 4x4 baseband crossbar turns each group's output by 0, 90, 180 or 270 degrees onto a shared capacitor bank. Every code keeps all fifteen transconductors on, so the input match and the baseband pole do not move with the code, and the 256 codes fill a 16x16 grid turned by 45 degrees. The LO band is 0.4 to 0.8 GHz, made by a divide-by-two from a differential bench clock at twice the LO.

```
make element    # set-up, build, then the element bench at typical (gain, rotation, S11 of the four maximum codes)
make test       # measurement unit tests, sequencer bench and reset test, model tests, select schedules
```

## Sign-off status

`signoff run` judges two configurations, and only a last line of SIGNOFF PASS is signed off. signoff/slice_array.toml (the drawn array: DRC, LVS, array S11 at three corners, its planted layout fault) ends in SIGNOFF PASS. signoff/piquad.toml (the element) ends in SIGNOFF OPEN, which means that everything that fails is on the pending list, signoff/pending. Its open rows are the phase rows:

| Pending row | Why |
|---|---|
| superposition_phase, superposition_gain | the direct code agrees with superposition at ss_cold but misses by 0.17 and 0.14 degree at tt and ff_hot; the followers took the curvature of the shared input (design review R14) from about 1 degree to under 0.5 |
| phase_error, phase_error_sigma, phase_error_samples | not printed at tt and ff_hot while the agreement misses there (met at ss_cold: 0.69 degree RMS) |

Every other row of the specification is met at every corner where it applies (Results below).

The technique follows "A Beamformer with Constant-Gm Vector Modulators and its Spatial Intermodulation Distortion" (Soer, Klumperink, van den Broek, Nauta, van Vliet), sections II.B and III.

```
 rf_in (joined LNA inputs, DC near 0.8 V; the pad's DC block is outside)
   |    +------------------------- slice_array --------------------------+
   +----+-> slice x15: lna (Rf) -> follower -> 2 pF -> mixer (lo0..lo3) -> grpW_p |
   |    +----------------------------------+--------------------------------------+
 lna_bias (constant gm) --vbp--> LNA pfets, --vbq--> follower currents,  | 4 groups
          replica of two followers --vbf--> follower gates               | x 4 phases
                                              v
 sel0..sel15 ----------------------> crossbar x4 (switches 5, 10, 20, 40 um)
                                              |
                                   bb_bank (I+ Q+ I- Q-) --> bb_ip bb_qp bb_in bb_qn
 clk_p/clk_n, lo_sync, pd --> clock_gen: receiver, capture flop, /2, gating --> lo0..lo3
 piquad_ctrl (SystemVerilog, 100 MHz, one per chip): wake, code0..code3, hold --> pd, lo_run, sel0..sel3, ready
 lo_sync (one per chip, with pd): lo_run retimed on the bench clock --> the four elements' clock_gen
```

## Results

Every figure below is from transistors in ngspice with the kit's models. The slice array is drawn, and every bench that holds it simulates its extraction (capacitance only, build/gds/slice_array.gds through Magic); the stability bench builds its own schematic slices around one probed LNA, and lo_align holds no array. The other blocks are schematic with junction areas and estimated wire loads. The model rows come from the real-number model against one element transient, and the logic rows from the RTL in Icarus and the routed sequencer. Unless a row says otherwise, each figure is from the one run of each configuration that `.ci/run` makes on a clean clone (of 474f42d), which ended in SIGNOFF OPEN for signoff/piquad.toml, with its three planted faults caught, and in SIGNOFF PASS for signoff/slice_array.toml, with its layout fault caught. Gains are referred to the port (half the source EMF behind 50 ohm).

| Row | Limit | tt | ss_cold | ff_hot | Worst margin | Bench |
|---|---|---|---|---|---|---|
| function_tt, function: rotation error of the four quadrant codes | at most 5 deg | 0.031 deg | 0.094 deg | 0.017 deg | 4.91 deg | element |
| gain: conversion gain at the maximum-amplitude codes | at least 6 dB | 12.47 dB | 13.02 dB | 10.43 dB | 4.43 dB | element |
| s11: S11 at 600 MHz, worst of the fourteen phase-bench codes | at most -10 dB | -16.7 dB | -18.4 dB | -17.4 dB | 6.7 dB | phase |
| phase_error: RMS phase error of the outer ring | at most 2.5 deg | pending | 0.69 deg | pending |  | phase |
| phase_error_sigma, ten mismatch samples | at most 1.5 deg | pending | |  |  | phase |
| phase_error_samples (project's own), each of the ten samples | at most 2.5 deg | pending | |  |  | phase |
| superposition_phase (project's own): direct code against superposition | within 0.3 deg | 0.465 deg | 0.188 deg | 0.435 deg | missed at tt and ff_hot | phase |
| superposition_gain (project's own) | within 0.05 dB | 0.054 dB | 0.033 dB | 0.064 dB | missed at tt and ff_hot | phase |
| noise_figure: DSB noise figure, an estimate from .noise | at most 9 dB | 7.84 dB | |  | 1.16 dB | noise |
| wakeup: power-down release to within 1 dB | at most 300 ns | 176.6 ns | 184.2 ns | 173.6 ns | 115.8 ns | wakeup |
| power: element power at LO 800 MHz, with a quarter of lo_sync | at most 20 mW | 19.56 mW | |  | 0.44 mW | power |
| powerdown_current (stretch), with a quarter of lo_sync | at most 2 uA |  | | 0.528 uA | 1.47 uA | powerdown |
| stability: least mu, 1 MHz to 20 GHz, schematic slices | at least 1 | 1.065 | 1.054 | 1.083 | 0.054 | stability |
| follower_loop (project's own): least follower loop phase margin, extracted | at least 45 deg | 52.9 deg | 51.0 deg | 56.1 deg | 6.0 deg | follower_loop |
| startup: rf_in, LNA output, follower output and gate within 10 mV of pd release | at most 150 ns | 101.6 ns | 145.2 ns | 76.4 ns | 4.8 ns | startup |
| bias_startup (project's own): from zero current and from a supply ramp | at most 1000 ns | 142.8 ns | 220.9 ns | 93.5 ns | 779 ns | bias_startup |
| lo_alignment (project's own): spread of four elements' first lo0 edges | at most 10 ps |  | 0.0126 ps | 0.00004 ps | 9.99 ps | lo_align |
| model_gain: model against transistors, code 0x00 | within 1 dB | -0.311 dB | 0.101 dB | -0.367 dB | 0.63 dB | model |
| iip3_improvement (stretch), four elements, interferers at the first null, on the model | at least 12 dB | 12.48 dB | 12.48 dB | 12.48 dB | 0.48 dB | model |
| array_s11: S11 of the extracted array alone at 600 MHz | at most -10 dB | -16.5 dB | -18.1 dB | -17.2 dB | 6.5 dB | array (slice_array) |
| logic_bench: sequencer bench failures | 0 | 0 | |  |  | sequencer |
| logic_reset: unknown outputs in the reset test | 0 | 0 | |  |  | sequencer |
| setup_slack: worst over the slow and fast corners, routed | at least 0 ns | 0.446 ns | |  | 0.446 ns | flow |
| hold_slack | at least 0 ns | 0.109 ns | |  | 0.109 ns | flow |
| route_violations | 0 | 0 | |  |  | flow |

The phase bench prints its two agreement figures and S11 at every corner, and holds back the RMS phase and gain errors until the direct code agrees with superposition within 0.3 degree and 0.05 dB. The slices share rf_in, and a passive mixer has no reverse isolation, so the first cut's response went as C (1 + beta |C|^2) in the code vector C (design review R14) and read 0.996, 0.360 and 1.129 degrees on the gate in the previous CI run. Each slice now drives its mixer through a flipped voltage follower, whose gate is biased from one shared replica in lna_bias (design note on the slice isolation buffer). The gate reads 0.465, 0.188 and 0.435 degree and 0.054, 0.033 and 0.064 dB at tt, ss_cold and ff_hot, so it holds at ss_cold, where the outer ring reads 0.69 degree RMS, and misses at tt and ff_hot. Read without the gate, the tt record gives 0.93 degree RMS against 3.27 for the first cut. The bench runs at reltol 3e-4: at the default of 1e-3 the element with its followers leaves about 0.2% of the tone as numerical residue in each window, which moved the agreement by up to 1.5 degrees from one window position to the next (design review E5). The bench steps its code every 80 ns, which holds 48 LO periods, 47 periods of the 587.5 MHz phase tone and 48 of the 600 MHz match tone, so every 20 ns window sees every tone and product at the same phase (design review R25). The 600 MHz tone gives S11 at every segment; read at exactly the LO it carries the mixers' LO feedthrough, which moves the worst code by about 0.4 dB in a scratch run at tt (design review E1).

The array is drawn in two device rows a slice (the LNA row, and above the rf_in band the follower and mixer row), which holds the pitch at 47.60 um, with its long lines on upper metal and fed from the middle (rf_in on metal5, the supplies on metal3 to metal5 fed at both ends and the middle, the follower rows' rails from a lane in every column). `make layout` prints the long lines' resistances and fails when a budget of the plan's table is missed. A schematic run with those resistances as a ladder moves gain, S11, noise and group weights by at most 0.040 dB, 0.24 dB, 0.029 dB and 0.35% at tt and ff_hot (design note on the slice array layout). The follower loop, broken at each sink gate of the extracted array, keeps at least 45 degrees of phase margin with the mixer open and with one phase on (the project's follower_loop row), and 1 A into the one-slice group's mixer node reads under 0.4 ohm at rf_in at 600 MHz. The gate line vbp rests just below its operating level in power-down (design note on the gate line rest level). The four-element LO start (lo_align bench) keeps the four first lo0 edges together with lo_run stepped over one bench period in 25 ps steps and the lo_sync taps 20 ps apart; the capture margin at ss_cold is small (design note on lo_sync timing). The flow's slacks are the worst over its slow (ss_n40C_1v60) and fast (ff_n40C_1v95) corners with a 5% derate (design note on the sequencer flow).

Power by block at tt, LO 800 MHz, from one run of the power_breakdown bench (signoff sim, extracted array, scratch run of 474f42d), which probes each block's supply pin with the element's blocks at the top level: slice_array 12.61 mW, clock_gen 5.78 mW, lna_bias 0.87 mW (with the follower current line and the replica), a quarter of lo_sync 0.31 mW, the crossbars and bb_bank under 0.01 mW, 19.56 mW in all (datasheet). Sign-off runs only the benches that its rows read, so this bench is run by hand. The datasheet also gives power at every corner and at LO 400 and 800 MHz and the element's compression and two-tone intercept, both still of the first cut, the LO band at every corner (tt of the buffered slice, ss_cold and ff_hot of the first cut), and the mixer-node product of the buffered slice, from make targets whose records are committed.

### Simulation time

| Bench | Simulated | Runs in CI | CPU time of one run |
|---|---|---|---|
| element | 0.40 us | 3 | 14.0 min at tt (12.9 to 14.3) |
| phase | 1.15 us, at reltol 3e-4 | 13 (3 corners, 10 samples) | 53.9 min at tt (43.0 to 59.9) |
| wakeup | 0.44 us | 3 | 10.4 min at tt (9.2 to 11.0) |
| power | 0.25 us at LO 800 MHz | 1 | 6.1 min |
| model | 0.11 us element, slice-array and block runs | 3, and 6 for the two planted circuit faults | 3.1 min at tt (2.8 to 3.1) |
| lo_align | 0.23 us, four clock_gen and lo_sync | 2 (ss_cold, ff_hot) | about 5 min |
| array (slice_array) | 0.11 us | 3 | under 2 min |
| follower_loop | two .ac sweeps of 30 injections and one reverse-transfer run of the extracted array | 3 | under 1 min |
| bias_startup, startup, powerdown, stability, noise | | 11 | 0.7 min or less each |
| flow | OpenROAD on 2 threads | 1 | not an ngspice run |
| sequencer | Icarus, four element models, then the reset test | 1, and 1 for the planted logic fault | not an ngspice run; under a minute |

CPU time is ngspice's own analysis time, which every deck prints with `rusage time` and which `.ci/run` tabulates for every run (tools/bench_times.py). The figures are from the CI run above, a clean clone of 474f42d. That run shared the machine with up to six other simulations (the mixer-product and LO sweeps, a ladder run and scratch runs of the short benches), so each run took about 1.5 to 2 times its idle time: the extracted phase bench alone at reltol 3e-4 read 23 minutes at ss_cold with nine simulations on 8 cores, the whole CI took 6223 s (104 minutes, 753 core-minutes of simulation) and ended green, with signoff/piquad.toml in SIGNOFF OPEN on its five phase rows and its three planted faults caught, and signoff/slice_array.toml in SIGNOFF PASS. Scaled by the phase bench's idle time, an idle 8-core machine should take about 60 to 70 minutes, which this run does not show; the landing limit of 120 minutes held even shared. The phase bench's thirteen runs are most of the cost; at reltol 3e-4 each costs about 1.6 times what it did at the default (design review E5). The bench clock is a smooth source, since the corners of a PULSE source are breakpoints that restart the time step at every clock edge (design note on the bench clock), the element and phase benches start biased from the operating point, and every element deck uses KLU except the noise bench, where KLU breaks .noise.

## Using it

The project needs these tools, which the machine provides: `signoff` (the project's sign-off command; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything failing is on the pending list), ngspice 45 with d_cosim and ivlng, Icarus Verilog 13, Magic with the kit's device generators and KLayout with its Python module (for the layout), OpenROAD-flow-scripts under `FLOW_HOME` (for the sequencer's flow), Python 3 with NumPy, and the sky130A kit under `PDK_ROOT`. The datasheet plots also need matplotlib.

| Command | What it does |
|---|---|
| `make element` | Set-up and build, then the element bench at typical: conversion gain, rotation error and S11 of the four maximum-amplitude codes |
| `make test` | Set-up, then the measurement unit tests, the sequencer testbench and reset test, the element model's three reproduced results in Icarus, and the check of the generated select schedules |
| `make layout` | Draws the slice array into build/gds/slice_array.gds and prints its line-resistance budgets; fails and writes no GDS when a budget is missed (a few seconds) |
| `make flow` | The stock OpenROAD flow of the sequencer on sky130hd in build/flow, with the worst setup and hold slack over the slow and fast corners and the detailed-route violations |
| `make sequencer` | The sequencer bench: the chip testbench with four element models, and the reset test, in Icarus |
| `make lo-sweep` | Conversion gain, S11 and the LO phases' non-overlap at LO 400 to 800 MHz on the extracted array at tt, ss_cold and ff_hot, recorded with any failure in doc/data/lo_sweep_CORNER.csv (about 25 minutes on 4 cores) |
| `make linearity` | Single-tone compression and two-tone intercept at tt on the extracted array, recorded in doc/data/linearity_tt.csv (about 10 minutes on 5 cores) |
| `make power-sweep` | Element power at LO 400 and 800 MHz at every corner, recorded in doc/data/power.csv (about 15 minutes on 2 cores) |
| `make product` | Third-order product of two tones at the mixer nodes at every corner and over the ten mismatch samples at tt, recorded in doc/data/mixer_product.csv |
| `make datasheet-plots` | The datasheet's curves in doc/plots from the records in doc/data |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `bash .ci/run` | What CI runs on a clean clone: set-up, build, `make test`, every configuration whole, the CPU time of each simulation (tools/bench_times.py) and the pending list |

The test command is `make test`.

## Layout of the project

| Folder | Content |
|---|---|
| circuits/ | One SPICE subcircuit a block: lna, lna_buffer (the follower), lna_bias, mixer, slice, slice_array, crossbar, bb_bank, clock_gen, lo_sync, element |
| layout/ | The slice array's layout script, its line-resistance budget and the script of its plot |
| rtl/ | piquad_ctrl, the chip's wake-up sequencer with the four elements' code registers, and in rtl/model/ the real-number model of one element and of four |
| flow/ | The sequencer's OpenROAD flow: script, design settings, constraints and report reader |
| benches/ | ngspice decks of the sign-off benches, the port, clock and load lines that the element decks share, the model and sequencer benches, their post scripts and the measurement library |
| signoff/ | The configurations, the locked limits and the pending list |
| sweeps/ | The configurations of the LO, linearity and mixer-node product sweeps, which sign-off does not run |
| tests/ | Unit tests of the measurements, the sequencer testbenches, the model's tests, planted faults |
| tools/ | Set-up, the LO, linearity and power sweeps, the CPU-time table of a sign-off run, and the datasheet's records and plots |
| doc/ | Datasheet, design review, design notes, records (doc/data) and plots |

## Open items

signoff/pending lists every row that is not met and every part that is not built yet. `.ci/run` prints it at the end.
