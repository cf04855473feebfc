# Piquad

Piquad is one antenna's receive element for a four-antenna, sub-gigahertz beamforming radio on SKY130. It is a constant-Gm vector modulator: fifteen identical inverter-LNA slices, each with its own four-phase 25% passive mixer, are grouped 1, 2, 4 and 8, and a 4x4 baseband crossbar turns each group's output by 0, 90, 180 or 270 degrees onto a shared capacitor bank. Every code keeps all fifteen transconductors on, so the input match and the baseband pole do not move with the code, and the 256 codes fill a 16x16 grid turned by 45 degrees. The LO band is 0.4 to 0.8 GHz, made by a divide-by-two from a differential bench clock at twice the LO.

The technique follows "A Beamformer with Constant-Gm Vector Modulators and its Spatial Intermodulation Distortion" (Soer, Klumperink, van den Broek, Nauta, van Vliet), sections II.B and III.

```
 rf_in (joined LNA inputs, DC near 0.8 V; the pad's DC block is outside)
   |    +------------------------- slice_array --------------------------+
   +----+-> slice x15: lna (Rf) -> 2 pF -> mixer (lo0..lo3) -> grpW_p    |
   |    +------------------------------+----------------------------------+
 lna_bias (constant gm, vbp bypassed) --vbp--> pfet gates   | 4 groups x 4 phases
                                              v
 sel0..sel15 ----------------------> crossbar x4 (switches 5, 10, 20, 40 um)
                                              |
                                   bb_bank (I+ Q+ I- Q-) --> bb_ip bb_qp bb_in bb_qn
 clk_p/clk_n, lo_sync, pd --> clock_gen: receiver, capture flop, /2, gating --> lo0..lo3
 piquad_ctrl (SystemVerilog, 100 MHz, one per chip): wake, code0..code3, hold --> pd, lo_run, sel0..sel3, ready
 lo_sync (one per chip, with pd): lo_run retimed on the bench clock --> the four elements' clock_gen
```

## Results

Every figure below is from transistors in ngspice with the kit's models, schematic with junction areas and estimated wire loads (nothing is drawn yet). Unless a row says otherwise, each is from the one `signoff run signoff/piquad.toml` that `.ci/run` makes on a clean clone, which ended in SIGNOFF OPEN with the planted fault of the crossbar select lines caught. Gains are referred to the port (half the source EMF behind 50 ohm).

| Row | Limit | tt | ss_cold | ff_hot | Worst margin | Bench |
|---|---|---|---|---|---|---|
| function_tt, function: rotation error of the four quadrant codes | at most 5 deg | 0.063 deg | 0.15 deg | 0.005 deg | 4.85 deg | element |
| gain: conversion gain at the maximum-amplitude codes | at least 6 dB | 11.13 dB | 11.65 dB | 9.59 dB | 3.59 dB | element |
| s11: S11 at 600 MHz, fourteen phase-bench codes | at most -10 dB | -21.0 dB | -18.5 dB | -23.0 dB | 8.5 dB | phase |
| phase_error: RMS phase error of the outer ring | at most 2.5 deg | pending | pending | pending | | phase |
| phase_error_sigma, ten mismatch samples | at most 1.5 deg | pending | | | | phase |
| phase_error_samples (project's own), each of the ten samples | at most 2.5 deg | pending | | | | phase |
| superposition_phase (project's own): direct code against superposition | within 0.3 deg | 1.77 deg | 1.45 deg | 1.59 deg | missed | phase |
| superposition_gain (project's own) | within 0.05 dB | -0.011 dB | 0.058 dB | -0.016 dB | missed at ss_cold | phase |
| noise_figure: DSB noise figure, an estimate from .noise | at most 9 dB | 7.07 dB | | | 1.93 dB | noise |
| wakeup: power-down release to within 1 dB | at most 300 ns | 178.0 ns | 182.5 ns | 175.1 ns | 117 ns | wakeup |
| power: element power at LO 800 MHz, with a quarter of lo_sync | at most 20 mW | 17.35 mW | | | 2.65 mW | power |
| powerdown_current (stretch), with a quarter of lo_sync | at most 2 uA | | | 0.102 uA | 1.9 uA | powerdown |
| stability: least mu, 1 MHz to 20 GHz | at least 1 | 1.075 | 1.062 | 1.098 | 0.062 | stability |
| startup: LNA bias within 10 mV | at most 150 ns | 94 ns | 116 ns | 71 ns | 34 ns | startup |
| lo_alignment (project's own): spread of four elements' first lo0 edges | at most 10 ps | | 0.013 ps | 0.0001 ps | 9.99 ps | lo_align |

The phase bench prints its two agreement figures and S11 at every corner, and holds back the RMS phase and gain errors until the direct code agrees with superposition within 0.3 degree and 0.05 dB. It does not yet: the slices couple through their shared input, so the response goes as C (1 + beta |C|^2) in the code vector C (design review R14). Without the gate, the records read 5.66, 5.05 and 4.98 degrees RMS over the outer ring at tt, ss_cold and ff_hot (1.50, 1.48 and 1.33 dB RMS of gain error), and the ten mismatch samples 5.5 to 5.7 degrees. An isolation buffer in each slice takes the curvature down to 0.067 dB and 0.13 degree at every corner in a five-code design bench, but its review found that it makes third-order products of the two bench tones and starts up too slowly, so it is not built yet (design note on the slice isolation buffer). The phase tone lies 10 MHz below the LO, 0.41 of the baseband pole at tt (24 MHz, a two-tone estimate from a design bench; the pole has not been measured at the other corners on this circuit, and on the buffered slice it is 18.4 MHz at ss_cold, where 10 MHz is 0.54 of it), and each segment's 20 ns window of whole LO periods is fitted for the tone, its image and DC after a mean over one LO period. A 600 MHz tone gives S11 at every segment.

The four-element LO start (lo_align bench) keeps the four first lo0 edges within 0.013 ps at ss_cold, with lo_run stepped over one bench period in 25 ps steps and the lo_sync taps 20 ps apart. The capture margin at ss_cold is small (design note on lo_sync timing).

### Simulation time

| Bench | Simulated | Runs in CI | Wall time of one run at tt |
|---|---|---|---|
| element | 0.47 us | 3, and 1 for the planted fault | 10.4 min (4.5 min alone, the fault's rerun) |
| phase | 1.25 us | 13 (3 corners, 10 samples) | 21.8 min (13 to 23 min over the thirteen) |
| wakeup | 0.44 us | 3 | 6.9 min |
| power | 0.25 us | 1 | 2.9 min |
| lo_align | 0.23 us, four clock_gen and lo_sync | 2 (ss_cold, ff_hot) | 4.4 min at ss_cold |
| start-up, power-down, stability, noise | | 8 | under 15 s each |

These are wall times of single runs inside the same sign-off run, which keeps eight simulations at once on 8 cores, so each is close to its CPU time. The whole-element transient costs about 16 to 22 minutes a microsecond there, and about 10 alone, as its clock edges hold the time step near 15 ps. The wake-up bench used to cost twice as much, because ngspice lowers its truncation tolerance trtol from 7 to 1 whenever an XSPICE device is present; the deck keeps the tolerance of the other benches (design note on the wake-up bench time step). The spec stage took 40 minutes (2378 s) and the whole clean-clone `.ci/run` 45 minutes (2711 s) on a machine with 8 cores, with one other simulation alongside for its first 14 minutes. The phase bench's thirteen runs are the largest cost, and its 60 ns of settling (eight time constants of the baseband pole) is what each segment spends most on.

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
| rtl/ | piquad_ctrl, the chip's wake-up sequencer with the four elements' code registers |
| benches/ | ngspice decks of the sign-off benches, the port, clock and load lines that the element decks share, their post scripts and the measurement library |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | Unit tests of the measurements, the sequencer testbenches, planted faults |
| doc/ | Design review, design notes |

## Open items

signoff/pending lists every row that is not met and every part that is not built yet. `.ci/run` prints it at the end.
