# Piquad receive element datasheet

Piquad is one antenna's receive element for a four-antenna beamforming radio at 0.4 to 0.8 GHz on SKY130. It is a constant-Gm vector modulator: fifteen identical inverter-LNA slices, each with its own four-phase 25% passive mixer, are grouped 1, 2, 4 and 8, and a baseband crossbar turns each group's output by 0, 90, 180 or 270 degrees onto a shared capacitor bank. Every code keeps all fifteen transconductors on, so the 256 codes fill a 16x16 grid turned by 45 degrees at one transconductance. A chip holds four elements, one lo_sync at the root of the bench-clock tree and one piquad_ctrl sequencer.

Each figure below names the run that made it and whether it comes from the real-number model, the schematic or the extracted layout. "CI run" is the sign-off run of a clean clone of 06503f9 (`.ci/run`, 2026-12-20), in which every bench that holds the slice array simulates its extraction (capacitance only). The benches and their conditions are in the README.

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
| | hold [4:0] | input | 0 to 31 cycles, read while the elements start (12 by default, 120 ns) | control cycles between lo_run and the closed crossbars |
| | pd | output | falls on the first clk edge after the synchronised wake rises, rises one cycle after lo_run falls | to the four elements and to lo_sync |
| | lo_run | output | rises 4 cycles after pd falls, falls one cycle after the crossbars open on a falling wake | to lo_sync |
| | sel0 to sel3 [15:0] | output | close hold cycles after lo_run and open on the first edge after the synchronised wake falls; one-hot per group, break-before-make with one open cycle at a code change | each element's crossbar selects |
| | ready | output | high while every crossbar is closed on its code | |
| lo_sync | clk_p, clk_n | input | the bench clock, 0.8 to 1.6 GHz, as at the elements | retiming clock |
| | lo_run | input | from piquad_ctrl, asynchronous to the bench clock | LO start |
| | pd | input | from piquad_ctrl, high cuts the receiver and holds lo_sync low | power-down |
| | lo_sync | output | lo_run retimed on the bench clock, reaching each clock_gen 0.35 to 0.42 ns before its capture edge one bench period later at ss_cold, LO 800 MHz (design note on lo_sync timing) | to the four elements' clock_gen |

## Operating conditions

| Parameter | Minimum | Typical | Maximum |
|---|---|---|---|
| Supply vdd | 1.62 V | 1.8 V | 1.98 V |
| Temperature | -20 C | 27 C | 85 C |
| LO frequency | 400 MHz | 600 MHz | 800 MHz |
| Control clock | | 100 MHz | |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors).

## Parameters

| Parameter | Condition | Minimum | Typical | Maximum | Limit | Source |
|---|---|---|---|---|---|---|
| Conversion gain | maximum-amplitude codes, LO 600 MHz, tone 595 MHz, port reference | 8.57 dB | 10.08 dB | 10.26 dB | at least 6 dB | element bench, CI run, extracted array |
| Rotation error | four quadrant codes | 0.032 deg | 0.032 deg | 0.388 deg | at most 5 deg | element bench, CI run, extracted array |
| S11 at 600 MHz | worst of fourteen codes | -16.7 dB | -15.7 dB | -15.1 dB | at most -10 dB | phase bench, CI run, extracted array |
| S11 of the array alone | 600 MHz, LO 600 MHz | -21.9 dB | -21.9 dB | -20.1 dB | at most -10 dB | array bench, CI run of signoff/slice_array.toml, extracted |
| Superposition agreement, phase | code 0x41 direct against superposition, tone 587.5 MHz | 0.360 deg | 0.996 deg | 1.129 deg | within 0.3 deg (missed) | phase bench, CI run, extracted array |
| Superposition agreement, gain | the same | -0.063 dB | -0.061 dB | -0.028 dB | within 0.05 dB (missed at tt and ff_hot) | phase bench, CI run, extracted array |
| RMS phase error, outer ring |  |  | pending |  | at most 2.5 deg | phase bench; not printed while the agreement misses |
| DSB noise figure, estimate | .noise with the mixer as a loading resistance, tt |  | 7.27 dB |  | at most 9 dB | noise bench, CI run, extracted array |
| Wake-up time | pd release to within 1 dB, tone at the LO | 174.9 ns | 178.7 ns | 187.4 ns | at most 300 ns | wakeup bench, CI run, extracted array |
| Power | awake, LO 800 MHz, with a quarter of lo_sync, tt |  | 18.95 mW |  | at most 20 mW | power bench, CI run, extracted array |
| Power-down current | ff_hot, with a quarter of lo_sync |  |  | 0.524 uA | at most 2 uA (stretch) | powerdown bench, CI run, extracted array |
| Stability, least mu | 1 MHz to 20 GHz | 1.062 | 1.075 | 1.098 | at least 1 | stability bench, CI run, schematic slices |
| LNA start-up | pd release to within 10 mV | 73.4 ns | 95.0 ns | 129.9 ns | at most 150 ns | startup bench, CI run, extracted array |
| Gate line vbp start-up | pd release to within 10 mV | 88.7 ns | 122.9 ns | 175.5 ns | | startup bench, CI run, extracted array |
| Supply current at release | peak, lna_bias and the array of one element | 8.8 mA | 14.1 mA | 19.3 mA | | startup bench, CI run, extracted array |
| Bias start-up | zero-current state and 1 us supply ramp | 96.9 ns | 147.9 ns | 228.6 ns | at most 1000 ns | bias_startup bench, CI run, extracted array |
| Baseband pole | maximum-amplitude code, from the block runs | 25.6 MHz | 30.7 MHz | 35.8 MHz | 15 to 45 MHz (plan's budget) | model bench, CI run, slice array extracted |
| LO alignment of four elements | first lo0 edges, LO 800 MHz, ss_cold and ff_hot | 0.00004 ps |  | 0.0126 ps | at most 10 ps | lo_align bench, CI run, schematic |
| Model against transistors | conversion gain at code 0x00 | -0.216 dB | -0.216 dB | 0.032 dB | within 1 dB | model bench, CI run, model and extracted array |
| Out-of-beam IIP3 improvement | four elements, interferers at the first null | 12.48 dB | 12.48 dB | 12.48 dB | at least 12 dB (stretch) | model bench, CI run, model |
| Sequencer setup slack | slow and fast corners, 5% derate, routed |  | 0.446 ns |  | at least 0 | flow bench, CI run, routed |
| Sequencer hold slack | the same |  | 0.109 ns |  | at least 0 | flow bench, CI run, routed |

Minimum and maximum are the least and the greatest of the three corners. The baseband pole is ss_cold's 25.6 MHz, tt's 30.7 MHz and ff_hot's 35.8 MHz.

The phase rows are not met. The slices couple through their shared input, so the response goes as C (1 + beta |C|^2) in the code vector C, and the phase bench's direct code disagrees with its superposition (design note on the slice isolation buffer). The bench's segments are coherent with every tone, so its own window position no longer moves the agreement (design review R25 and E3). Read without that gate, the superposition gives 3.27 degrees RMS over the outer ring at tt (1.75 at ss_cold, 3.41 at ff_hot), which is the curvature seen through superposition and not a measured code-by-code error.

## Power by block

| Block | Power at tt, LO 800 MHz | Share |
|---|---|---|
| slice_array (fifteen LNAs and mixers, extracted) | 12.10 mW | 64% |
| clock_gen (receiver, divider, gating, LO drivers) | 6.05 mW | 32% |
| lna_bias | 0.50 mW | 3% |
| a quarter of lo_sync | 0.31 mW | 2% |
| crossbar and bb_bank | under 0.01 mW | |
| element | 18.95 mW | |

From one run of the power_breakdown bench (signoff sim at tt, extracted array, scratch run), which probes each block's supply pin with the element's blocks at the top level. The clock drivers carry the extracted LO lines, 257 to 266 fF each (design note on the slice array layout).

## Power over corners and LO frequency

The element awake at code 0x00, with a quarter of lo_sync, on the extracted array (`make power-sweep`, doc/data/power.csv). The specification's 20 mW row is at typical and LO 800 MHz.

| Corner | LO 400 MHz | LO 800 MHz |
|---|---|---|
| tt | 15.89 mW | 18.95 mW |
| ss_cold | 10.03 mW | 11.71 mW |
| ff_hot | 25.00 mW | 28.98 mW |

At ff_hot the supply is 1.98 V against 1.8 V. No breakdown by block was run at ss_cold or ff_hot.

## Linearity

Single-tone compression and two-tone intercept at tt, code 0x00, LO 600 MHz, on the extracted array (`make linearity`, doc/data/linearity_tt.csv, design note on the linearity benches). Powers are available power at the port.

| Parameter | Condition | Value |
|---|---|---|
| Input 1 dB compression | one tone 5 MHz below the LO | -4.2 dBm |
| Input IP3 | tones 7.5 and 10 MHz below the LO, product 2 f1 - f2 at 5 MHz, from -25 and -20 dBm a tone | 6.2 to 6.5 dBm |

At -35 and -30 dBm a tone the product grows by 2.5 to 2.7 dB a dB, less than a clean third-order product, and the intercepts read 4.3 and 5.5 dBm there.

## Curves

Conversion gain and S11 at code 0x00 against the LO frequency, at every corner on the extracted array (`make lo-sweep`, doc/data/lo_sweep_tt.csv, lo_sweep_ss_cold.csv and lo_sweep_ff_hot.csv). Every run of the sweep gave its figures.

![gain and S11 against LO](plots/lo_sweep.png)

The same runs give the LO phases' non-overlap, the least gap from one phase falling through mid-supply to the next rising, on the extracted LO lines:

| LO | tt | ss_cold | ff_hot |
|---|---|---|---|
| 400 MHz | 47.5 ps | 78.2 ps | 28.3 ps |
| 800 MHz | 44.0 ps | 82.4 ps | 25.3 ps |

The constellation of all 256 codes at tt by superposition of the phase bench's thirteen group segments, with the ideal grid scaled onto it (CI run, doc/data/constellation_tt.csv). It shows the curvature in |C| that keeps the phase rows open:

![constellation](plots/constellation.png)

The wake-up trace at tt, the four-LO-period mean of the baseband vector after pd falls, with the 1 dB band around its final value and the 300 ns limit (CI run, doc/data/wakeup_tt.csv):

![wake-up](plots/wakeup.png)

The drawn slice array, 809 by 175 um, fifteen slices in the order 8 4 8 2 8 4 8 1 8 4 8 2 8 4 8 with a dummy at each end (design note on the slice array layout):

![slice array](slice_array.png)

The plots are made by tools/datasheet_plots.py (`make datasheet-plots`) from the records in doc/data, and the records of the CI run by tools/datasheet_records.py.
