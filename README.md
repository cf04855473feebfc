# Piquad

Piquad is one antenna's receive element for a four-antenna, sub-gigahertz beamforming radio on SKY130. It is a constant-Gm vector modulator: fifteen identical inverter-LNA slices, each with its own four-phase 25% passive mixer, are grouped 1, 2, 4 and 8, and a 4x4 baseband crossbar turns each group's output by 0, 90, 180 or 270 degrees onto a shared capacitor bank. Every code keeps all fifteen transconductors on, so the input match and the baseband pole do not move with the code, and the 256 codes fill a 16x16 grid turned by 45 degrees. The LO band is 0.4 to 0.8 GHz, made by a divide-by-two from a differential bench clock at twice the LO.

The technique follows "A Beamformer with Constant-Gm Vector Modulators and its Spatial Intermodulation Distortion" (Soer, Klumperink, van den Broek, Nauta, van Vliet), sections II.B and III.

```
 rf_in (joined LNA inputs, DC near 0.8 V; the pad's DC block is outside)
   |    +------------------------- slice_array --------------------------+
   +----+-> slice x15: lna (Rf) -> 2 pF -> mixer (lo0..lo3) -> grpW_p    |
   |    +------------------------------+----------------------------------+
 lna_bias (constant gm) --vbp--> pfet gates   | 4 groups x 4 phases
                                              v
 sel0..sel15 ----------------------> crossbar x4 (switches 5, 10, 20, 40 um)
                                              |
                                   bb_bank (I+ Q+ I- Q-) --> bb_ip bb_qp bb_in bb_qn
 clk_p/clk_n, lo_sync, pd --> clock_gen: receiver, capture flop, /2, gating --> lo0..lo3
 piquad_ctrl (SystemVerilog, 100 MHz): wake, code, hold --> pd, lo_run, sel, ready
 lo_sync (one per chip): lo_run retimed on the bench clock --> every element's clock_gen
```

## Results

Every figure below is from transistors in ngspice with the kit's models, schematic with junction areas and estimated wire loads (nothing is drawn yet). The run that made each figure is named beside it.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_tt, function: rotation error of the four quadrant codes | at most 5 deg | 0.033 deg | 0.0067 deg | 0.0005 deg | element |
| gain: conversion gain at the maximum-amplitude codes | at least 6 dB | 11.42 dB | 11.65 dB | 9.91 dB | element |
| S11 at the four maximum-amplitude codes (595 MHz) | | -24.8 dB | -23.3 dB | -25.7 dB | element |
| s11: S11 at the fourteen phase-bench codes | at most -10 dB | pending | pending | pending | phase |
| phase_error: RMS phase error of the outer ring | at most 2.5 deg | pending | pending | pending | phase |
| phase_error_sigma, ten mismatch samples | at most 1.5 deg | pending | | | phase |
| noise_figure: DSB noise figure, an estimate from .noise | at most 9 dB | 8.00 dB | | | noise |
| wakeup: power-down release to within 1 dB | at most 300 ns | 175 ns | 183 ns | 178 ns | wakeup |
| power: element power at LO 800 MHz | at most 20 mW | 17.04 mW | | | power |
| powerdown_current (stretch) | at most 2 uA | | | 0.097 uA | powerdown |
| stability: least mu, 1 MHz to 20 GHz | at least 1 | 1.075 | 1.062 | 1.098 | stability |
| startup: LNA bias within 10 mV | at most 150 ns | 84 ns | 103 ns | 65 ns | startup |

Every figure in this table is from one `signoff run signoff/piquad.toml`, the one that `.ci/run` makes, on the schematic. It ended in SIGNOFF OPEN, with the planted fault of the crossbar select lines caught. The phase bench prints no figure because its check of superposition against a direct run misses its gate of 0.3 degree and 0.05 dB (0.75 degree and 0.18 dB at tt). Its three rows stand in signoff/pending with the figures that its records give without the gate: an outer-ring RMS phase error of 2.9 to 3.8 degrees over the corners, over the 2.5 degree row, and S11 of -16.9 dB or better at every segment and corner. A scratch run with an ideal virtual ground in place of the baseband bank passes the gate, so the miss comes from the baseband voltage that the slices see through their mixers.

The clock generator alone, on its own bench with fifteen mixer gates and 0.12 pF of line a phase (signoff sim at each corner), gives 23.1 to 23.9% duty, at least 16 ps of non-overlap (23.5 ps at ss_cold), at most 0.13 degree of I/Q timing error and 4.34 mW at LO 800 MHz at tt.

### Simulation time

| Bench | Simulated | Wall time of one run at tt |
|---|---|---|
| element | 1.18 us | 19 min |
| phase | 1.36 us | 22 to 25 min (tt and the ten samples) |
| wakeup | 0.56 us | 22 min |
| power | 0.25 us | 4.3 min |
| start-up, power-down, stability, noise | | under 1 min each |

These are from the same sign-off run, with eight simulations at once on 8 cores. The whole-element transient costs about 16 minutes a microsecond, against 10 to 15 in the plan, and the wake-up bench about 39, because its time step stays near 7.5 ps with the sequencer in d_cosim. The spec check took 64 minutes and the whole clean-clone CI 117 minutes (7049 s). What would cut it: finding what holds the wake-up bench's time step down (it runs in the last wave alone), and a settling time of 40 ns in place of 60 ns in the phase bench, which would save about 20% of its thirteen runs, the largest cost.

## Using it

The project needs these tools, which the machine provides: `signoff` (the project's sign-off command; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything failing is on the pending list), ngspice 45 with d_cosim and ivlng, Icarus Verilog 13, Python 3 with NumPy, and the sky130A kit under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make element` | Set-up and build, then the element bench at typical: conversion gain, rotation error and S11 of the four maximum-amplitude codes |
| `make test` | Set-up, then the measurement unit tests, the sequencer testbench and reset test in Icarus, and the check of the generated select schedules |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `bash .ci/run` | What CI runs on a clean clone: set-up, build, `make test`, every configuration whole, and the pending list |

The test command is `make test`.

## Layout of the project

| Folder | Content |
|---|---|
| circuits/ | One SPICE subcircuit a block: lna, lna_bias, mixer, slice, slice_array, crossbar, bb_bank, clock_gen, lo_sync, element |
| rtl/ | piquad_ctrl, the wake-up sequencer |
| benches/ | ngspice decks of the sign-off benches, their post scripts and the measurement library |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | Unit tests of the measurements, the sequencer testbenches, planted faults |
| doc/ | Design review, design notes |

## Open items

signoff/pending lists every row that is not met and every part that is not built yet. `.ci/run` prints it at the end.
