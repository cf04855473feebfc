# Piquad

Piquad is one antenna's receive element for a four-antenna, sub-gigahertz beamforming radio on SKY130. It is a constant-Gm vector modulator: fifteen identical inverter-LNA slices, each with its own four-phase 25% passive mixer, are grouped 1, 2, 4 and 8, and a 4x4 baseband crossbar turns each group's output by 0, 90, 180 or 270 degrees onto a shared capacitor bank. Half of the baseband capacitance sits on each group's own lines, ahead of its crossbar and behind a resistor, so that the groups do not meet each other's LO-rate ripple on the bank. Every code keeps all fifteen transconductors on, so the input match and the baseband pole do not move with the code, and the 256 codes fill a 16x16 grid turned by 45 degrees. The LO band is 0.4 to 0.8 GHz, made by a divide-by-two from a differential bench clock at twice the LO.

```
make element    # set-up, build, then the element bench at typical (gain, rotation, S11 of the four maximum codes)
make test       # measurement unit tests, sequencer bench and reset test, model tests, select schedules
```

## Sign-off status

`signoff run` judges two configurations, and only a last line of SIGNOFF PASS is signed off. signoff/slice_array.toml (the drawn array: DRC, LVS, array S11 at three corners, its planted layout fault) and signoff/piquad.toml (the element) both end in SIGNOFF PASS. The locked limits of clock_gen and lna_bias are copied in, but those blocks are not drawn yet, so their configurations do not exist and they stand in the pending list, signoff/pending. The list also holds three faults of the latest design review that are not fixed yet (R35 to R37: too little speed in the LO generator at ss_cold, code changes that take the element out of band, and an IIP3-improvement row that sees only the array factor). Every row of the specification is met at every corner where it applies (Results below).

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
 lo_sync (one per chip, with pd): lo_run retimed on the bench clock --> the four elements' clock_gen
```

## Results

Every figure below is from transistors in ngspice with the kit's models. The slice array is drawn, and every bench that holds it simulates its extraction (capacitance only, build/gds/slice_array.gds through Magic); the stability bench builds its own schematic slices around one probed LNA, and lo_align holds no array. The other blocks are schematic with junction areas and estimated wire loads. The model rows come from the real-number model against one element transient, and the logic rows from the RTL in Icarus and the routed sequencer. Unless a row says otherwise, each figure is from the one run of each configuration that `.ci/run` makes on a clean clone (of acea63c), which ended in SIGNOFF PASS for signoff/piquad.toml, with its three planted faults caught, and for signoff/slice_array.toml, with its layout fault caught. Gains are referred to the port (half the source EMF behind 50 ohm).

| Row | Limit | tt | ss_cold | ff_hot | Worst margin | Bench |
|---|---|---|---|---|---|---|
| function_tt, function: rotation error of the four quadrant codes | at most 5 deg | 0.024 deg | 0.079 deg | 0.012 deg | 4.92 deg | element |
| gain: conversion gain at the maximum-amplitude codes | at least 6 dB | 12.53 dB | 13.12 dB | 10.50 dB | 4.50 dB | element |
| s11: S11 at 600 MHz, worst of the fourteen phase-bench codes, tones at -40 dBm | at most -10 dB | -18.0 dB | -20.0 dB | -18.5 dB | 8.0 dB | phase |
| phase_error: RMS phase error of the outer ring | at most 2.5 deg | 0.160 deg | 0.143 deg | 0.177 deg | 2.32 deg | phase |
| phase_error_sigma, ten mismatch samples | at most 1.5 deg | 0.032 deg | |  | 1.47 deg | phase |
| phase_error_samples (project's own), each of the ten samples | at most 2.5 deg | 0.151 to 0.258 deg | |  | 2.24 deg | phase |
| superposition_phase (project's own): direct code against superposition | within 0.3 deg | -0.024 deg (samples -0.031 to 0.046) | 0.010 deg | -0.101 deg | 0.20 deg | phase |
| superposition_gain (project's own) | within 0.05 dB | 0.005 dB (samples -0.012 to 0.011) | 0.002 dB | 0.006 dB | 0.038 dB | phase |
| noise_figure: DSB noise figure, an estimate from .noise | at most 9 dB | 7.94 dB | |  | 1.06 dB | noise |
| wakeup: power-down release to within 1 dB | at most 300 ns | 173.5 ns | 178.2 ns | 171.6 ns | 121.8 ns | wakeup |
| power: element power at LO 800 MHz, with a quarter of lo_sync | at most 20 mW | 19.40 mW | |  | 0.60 mW | power |
| power_margin (project's own): the power row with 0.5 mW of margin | at most 19.5 mW | 19.40 mW | |  | 0.10 mW | power |
| powerdown_current (stretch), with a quarter of lo_sync | at most 2 uA |  | | 0.582 uA | 1.42 uA | powerdown |
| stability: least mu, 1 MHz to 20 GHz, schematic slices | at least 1 | 1.063 | 1.052 | 1.080 | 0.052 | stability |
| follower_loop (project's own): least follower loop phase margin, extracted | at least 45 deg | 53.4 deg | 51.4 deg | 56.5 deg | 6.4 deg | follower_loop |
| startup: rf_in, LNA output, follower output and gate within 10 mV of pd release | at most 150 ns | 96.4 ns | 132.5 ns | 76.7 ns | 17.5 ns | startup |
| startup_margin (project's own): the startup row with 15 ns of margin | at most 135 ns | 96.4 ns | 132.5 ns | 76.7 ns | 2.5 ns | startup |
| startup_samples (project's own): each of ten mismatch samples at ss_cold | at most 150 ns | | 120.9 to 139.1 ns | | 10.9 ns | startup |
| startup_excursion (project's own): furthest any stored node goes beyond vss or vdd after release | at most 0.3 V | 0.072 V | 0.010 V | 0.132 V | 0.17 V | startup |
| bias_startup (project's own): from zero current and from a supply ramp | at most 1000 ns | 142.2 ns | 220.0 ns | 93.1 ns | 780 ns | bias_startup |
| lo_alignment (project's own): spread of four elements' first lo0 edges over 25 steps and a search of lo_run's phase | at most 10 ps | 0.00007 ps | 0.0116 ps | 0.00003 ps | 9.99 ps | lo_align |
| model_gain: model against transistors, code 0x00 | within 1 dB | -0.302 dB | 0.038 dB | -0.332 dB | 0.67 dB | model |
| iip3_improvement (stretch), four elements, interferers at the first null, on the model | at least 12 dB | 12.48 dB | 12.48 dB | 12.48 dB | 0.48 dB | model |
| array_s11: S11 of the extracted array alone at 600 MHz | at most -10 dB | -18.0 dB | -19.9 dB | -18.7 dB | 8.0 dB | array (slice_array) |
| logic_bench: sequencer bench failures | 0 | 0 | |  |  | sequencer |
| logic_reset: unknown outputs in the reset test | 0 | 0 | |  |  | sequencer |
| setup_slack: worst over the slow and fast corners, routed | at least 0 ns | 0.446 ns | |  | 0.446 ns | flow |
| hold_slack | at least 0 ns | 0.109 ns | |  | 0.109 ns | flow |
| route_violations | 0 | 0 | |  |  | flow |

The phase bench prints its two agreement figures, S11 and its fit residue at every corner, and holds back the RMS phase and gain errors until the direct code agrees with superposition within 0.3 degree and 0.05 dB. The phase figures are small-signal figures, so both tones are at -40 dBm, where `make level-sweep` shows the readings flat against level (datasheet). Each group's mixers used to charge the shared bank directly, so every group met the other groups' LO-rate ripple, which depends on their rotations, and the agreement missed at tt by 0.007 degree (0.307 degree and 0.055 dB, CI run of 7b02b7d) with the outer ring at 0.99 degree RMS (design review R38). Half of the baseband capacitance now sits on each group's own lines, 0.51 pF a slice from each line to ground, with 1.94 kohm a slice in series towards the crossbar (circuits/group_filter.sp), and the bank keeps 7.4 pF a node (60.8 by 60.8 um of cap_mim_m3_1, 30,150 um2 of capacitor with the group lines against 29,580 um2 before). The agreement reads -0.024, 0.010 and -0.101 degree and 0.005, 0.002 and 0.006 dB at tt, ss_cold and ff_hot, and -0.031 to 0.046 degree and -0.012 to 0.011 dB over the ten samples, and the outer ring 0.143 to 0.258 degree RMS. The filters leave the baseband pole at 29.1 to 41.1 MHz (model bench). Their resistors cost 0.22 dB of conversion gain and 0.29 dB of the noise estimate at tt (CI run of 0836175, design note on the phase superposition gate), which the slice buys back with a longer LNA feedback resistor (2.82 against 2.65 kohm) and a lighter bank bias (105 against 21.9 kohm): 12.86 dB and 7.82 dB at tt against 12.47 and 7.84 dB before the filters, with the array S11 about 1 dB better and the stability row's least mu 0.002 lower (CI run of 147adf8, design note on the group filters' gain and noise). The follower's power-down switches and the LNA current trim then took the element to 12.53 dB and 7.94 dB (design notes on the follower gate kick and on the power margin). The bench steps its code every 80 ns (48 LO periods, 46 of the 575 MHz phase tone and 48 of the 600 MHz match tone, so every 13.3 ns window sees every tone and product at the same phase, design review R25), with 64.7 ns of settling and the tone 25 MHz below the LO, in an order where each code moves the baseband vector by a small step, at reltol 5e-4 and with the element's lo_sync pin on the bench's lo_run inverter. With every window 10 or 30 ns earlier the tt agreement moves by 0.019 degree or less and the outer ring by 0.011 degree or less (tools/phase_readings.py on the record of the CI run of 147adf8). At ff_hot the record holds a small part that the segments do not repeat, already there before the filters, which moves the ff_hot agreement between -0.115 and 0.101 degree over the same shifts; its source is not placed (design note on the phase bench cost). The 600 MHz tone gives S11 at every segment; read at exactly the LO it carries the mixers' LO feedthrough (design review E1), 1.6 to 1.7% of the incident wave at -30 dBm and so about 5% at -40 dBm.

lo_sync retimes lo_run through three flops. The first is built from sampling latches whose cross-coupled pairs share a clocked foot and head, so a lo_run edge close to the sampling edge resolves inside the flops and lo_sync leaves its own clock edge with its normal delay. The two-flop design held its latches with weak keepers that did not regenerate, and a lo_run phase within about a picosecond of its boundary started some elements a bench period late (design review R32). The lo_align bench steps lo_run over a bench period in 25 ps, bisects lo_run's phase to 0.05 ps or finer for the phase where lo_sync moves to the next clock edge, and then searches for a phase that splits the four elements, judging every probe, with each LO output loaded by 244.4 fF of extracted lo2 wire and fifteen switch gates (design note on lo_sync timing). In power-down each follower gate follows its LNA output through a transmission gate, so its coupling cap is no longer kicked below ground at release (design review R33). Start-up is held to 135 ns at every corner and to 150 ns in each of ten mismatch samples at ss_cold, no stored node goes more than 0.3 V beyond a supply, and the power row keeps 0.5 mW of margin, each by a row of the project's own (design notes on the follower gate kick and on the power margin).

The array is drawn in two device rows a slice (the LNA row, and above the rf_in band the follower and mixer row), which holds the pitch at 47.60 um, with its long lines on upper metal and fed from the middle (rf_in on metal5, the supplies on metal3 to metal5 fed at both ends and the middle, the follower rows' rails from a lane in every column). `make layout` prints the long lines' resistances and fails when a budget of the plan's table is missed. A schematic run with those resistances as a ladder moves gain, S11, noise and group weights by at most 0.040 dB, 0.24 dB, 0.029 dB and 0.35% at tt and ff_hot (design note on the slice array layout). The follower loop, broken at each sink gate of the extracted array, keeps at least 45 degrees of phase margin with the mixer open and with one phase on (the project's follower_loop row); its group lines load into the element's own crossbars and bank, and 1 A into the one-slice group's mixer node reads under 0.4 ohm at rf_in at 600 MHz. The gate line vbp rests just below its operating level in power-down (design note on the gate line rest level). The four-element LO start (lo_align bench) keeps the four first lo0 edges together at every step and probe of lo_run's phase, with the lo_sync taps 20 ps apart. The farthest element may receive lo_sync 67.5 ps later at ss_cold before its capture slips, against 261.9 and 335.0 ps at tt and ff_hot (design note on lo_sync timing). The flow's slacks are the worst over its slow (ss_n40C_1v60) and fast (ff_n40C_1v95) corners with a 5% derate (design note on the sequencer flow).

Power by block at tt, LO 800 MHz, from one run of the power_breakdown bench (signoff sim, extracted array, scratch run of 542df53), which probes each block's supply pin with the element's blocks at the top level: slice_array 12.45 mW, clock_gen 5.78 mW, lna_bias 0.87 mW (with the follower current line and the replica), a quarter of lo_sync 0.30 mW, the crossbars and bb_bank under 0.01 mW, 19.40 mW in all (datasheet). Sign-off runs only the benches that its rows read, so this bench is run by hand. The datasheet also gives power at every corner and at LO 400 and 800 MHz, the element's compression and two-tone intercept at tt, the LO band at every corner and the mixer-node product, all of the built slice, from make targets whose records are committed.

### Simulation time

| Bench | Simulated | Runs in CI | CPU time of one run |
|---|---|---|---|
| element | 0.38 us | 3 | 7.1 min at tt (6.7 to 7.3) |
| phase | 1.13 us, at reltol 5e-4 | 13 (3 corners, 10 samples) | 20.0 min at tt (18.1 to 21.3) |
| wakeup | 0.44 us | 3 | 9.4 min at tt (8.3 to 9.7) |
| power | 0.25 us at LO 800 MHz | 1 | 4.8 min |
| model | 0.11 us element, slice-array and block runs | 3, and 6 for the two planted circuit faults | 2.4 min at tt (2.0 to 2.8) |
| lo_align | 0.23 us of 25 steps and about a dozen probes of 20 ns, four clock_gen and lo_sync | 3 | 9.0 min at tt (8.7 to 9.5) |
| array (slice_array) | 0.11 us | 3 | 3.0 to 3.3 min |
| bias_startup | | 3 | 1.5 to 1.7 min |
| follower_loop | two .ac sweeps of 30 injections and one reverse-transfer run of the extracted array | 3 | 0.5 min |
| startup | both input cases | 13 (3 corners, 10 samples at ss_cold) | 0.3 to 0.6 min |
| powerdown, stability, noise | | 5 | 0.5 min or less each |
| flow | OpenROAD on 2 threads | 1 | not an ngspice run |
| sequencer | Icarus, four element models, then the reset test | 1, and 1 for the planted logic fault | not an ngspice run; under a minute |

CPU time is ngspice's own analysis time, which every deck prints with `rusage time` and which `.ci/run` tabulates for every run (tools/bench_times.py). The figures are from the CI run above, a clean clone of acea63c run as `bash .ci/run` with CI=true and an empty HOME on an otherwise idle 8-core machine. It took 3498 s (58 minutes) and 377 core-minutes of simulation and ended green, with signoff/piquad.toml and signoff/slice_array.toml in SIGNOFF PASS and every planted fault caught. The sign-off stage of signoff/piquad.toml took 2985 s and its planted faults 327 s more, since they rerun the model bench at every corner after the whole stage. The phase bench's thirteen runs took 254 core-minutes. The previous clean clone, of 147adf8, took 3057 s and 339 core-minutes on the same machine with its phase bench at 20.4 CPU minutes at tt, so the host ran at about the same speed. The sign-off stage took 381 s more. The lo_align bench now runs at three corners at about twice its former cost (4.5 and 4.9 CPU minutes at two corners before), and its three runs were the last of the stage. The ten start-up samples add about 4 CPU minutes. CI sits 2 minutes inside its 60-minute bound on this machine, and a slower host would take it past. Against the 60 ns bench of 93529b2 the 80 ns phase bench costs 1.28 times the CPU time at tt side by side on the idle machine, 1.31 times in the afternoon with two runs at once, and 1.48 times with five runs at once (design note on the phase bench cost). The bench clock is a smooth source, since the corners of a PULSE source are breakpoints that restart the time step at every clock edge (design note on the bench clock), the element and phase benches start biased from the operating point, and every element deck uses KLU except the noise bench, where KLU breaks .noise.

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
| `make level-sweep` | The whole phase bench at tt with both tones at -50 to -20 dBm, agreement, outer ring, fit residue and worst S11 read without the gate, recorded with any failure in doc/data/phase_level_tt.csv (about 25 minutes on 6 cores) |
| `make datasheet-plots` | The datasheet's curves in doc/plots from the records in doc/data |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `bash .ci/run` | What CI runs on a clean clone: set-up, build, `make test`, every configuration whole, the CPU time of each simulation (tools/bench_times.py) and the pending list |

The test command is `make test`.

## Layout of the project

| Folder | Content |
|---|---|
| circuits/ | One SPICE subcircuit a block: lna, lna_buffer (the follower), lna_bias, mixer, slice, slice_array, group_filter, crossbar, bb_bank, clock_gen, lo_sync, element |
| layout/ | The slice array's layout script, its line-resistance budget and the script of its plot |
| rtl/ | piquad_ctrl, the chip's wake-up sequencer with the four elements' code registers, and in rtl/model/ the real-number model of one element and of four |
| flow/ | The sequencer's OpenROAD flow: script, design settings, constraints and report reader |
| benches/ | ngspice decks of the sign-off benches, the port, clock and load lines that the element decks share, the model and sequencer benches, their post scripts and the measurement library |
| signoff/ | The configurations, the locked limits and the pending list |
| sweeps/ | The configurations of the LO, linearity and mixer-node product sweeps, which sign-off does not run |
| tests/ | Unit tests of the measurements, the sequencer testbenches, the model's tests, planted faults |
| tools/ | Set-up, the LO, linearity, power and level sweeps, readings of phase-bench run folders without the gate (phase_readings.py), the CPU-time table of a sign-off run, and the datasheet's records and plots |
| doc/ | Datasheet, design review, design notes, records (doc/data) and plots |

## Open items

signoff/pending lists every row that is not met and every part that is not built yet. `.ci/run` prints it at the end.
