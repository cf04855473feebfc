# Slice isolation buffer against the code curvature

This note records the attempts on the curvature of the element's response in its code (design review R14). No attempt is built into the slice yet. The reviews of attempts 3 and 12 found the faults C1 to C4 and D1 to D4 (design review), and attempt 14v, a flipped voltage follower, holds noise, product and pole together but has not been through all its benches or its own review.

Symptom: the fifteen slices share rf_in, and the first cut's response goes as C (1 + beta |C|^2) in the code vector C. On the port reference at tt, with the tone 10 MHz below the LO, H/z of code 0x80 (|C| = 1) differs from that of code 0x00 (|C| = 15) by 1.05 dB and -3.4 degrees. Of that, 0.87 dB and 2.6 degrees is the input division v(rf_in)/(E/2). The phase bench's superposition gate needs that step about six times smaller.

Cause: a passive mixer has no reverse isolation. Each LNA output carries the baseband vector turned back by its own rotation, and the feedback resistors return the sum over the slices to rf_in, which is proportional to V conj(C). The Miller match of each LNA then follows what the bank returns.

Change tried: each slice drives its mixer through a small common-source buffer, so the mixer no longer hangs on the LNA output, which is also the feedback node. The buffer is a nfet_01v8_lvt whose gate is the LNA output, with a pfet_01v8_lvt current source on vbp, both 0.3 times the LNA's devices and with supply cuts of their own. Its output drives the 2 pF coupling cap, a 0.9 kohm res_high_po to 0 V at the mixer node, and the mixer. The LNA pfet goes from 12 to 7 um so that the array stays near its old current, the feedback resistor from 2.3 to 5.9 kohm to keep R_in near 50 ohm with the LNA output unloaded, and the bank capacitors from 14.8 to 12.8 pF a node because the buffer's source resistance (about 0.8 kohm) is higher than the loaded LNA's.

## Attempts

The step is (H/z at 0x80) / (H/z at 0x00), from a five-code design bench that runs the whole element at LO 600 MHz with one -30 dBm tone at 590 MHz and steps through codes 0x00, 0x80, 0x01, 0x03 and 0x02 with 100 ns windows (whole periods of the baseband tone).

| Attempt | Change | Corner | Step, H/z | Input division step | Gain, code 0x00 | Worst S11 of the five codes | Power, LO 800 MHz | mu_min | Start-up (rf_in and LNA output) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | first cut | tt | 1.05 dB, -3.43 deg | 0.87 dB, 2.59 deg | 10.8 dB | -19.1 dB | 17.0 mW | 1.075 | 84 ns |
| 1 | buffer at 0.3 of the LNA with its own gate RC, LNA pfet 10 um, Rf l = 17 um, mixer-node resistor l = 3 um, bank 10.4 pF | tt | -0.026 dB, 0.16 deg | -0.015 dB, -0.04 deg | 18.8 dB | -30.8 dB | 18.9 mW | 1.046 | 108 ns |
| 2 | LNA pfet 7 um, mixer-node resistor l = 1.5 um, bank 12.8 pF | tt | -0.015 dB, 0.15 deg | -0.005 dB, -0.02 deg | 14.8 dB | -33.5 dB | 16.1 mW | 1.043 | 103 ns |
| 2 | the same | ss_cold | -0.006 dB, 0.02 deg | -0.006 dB, -0.005 deg | 14.9 dB | -41.6 dB | | 1.033 | 131 ns |
| 2 | the same | ff_hot | 0.061 dB, 0.09 deg | -0.003 dB, -0.007 deg | 12.4 dB | -24.5 dB | | 1.059 | 83 ns |
| 3 | attempt 2 with the 3 pF vbp bypass of lna_bias and the buffer pfet gate on vbp without its own RC | tt | -0.013 dB, 0.13 deg | 0.000 dB, -0.01 deg | 14.8 dB | -30.6 dB | 16.4 mW | 1.043 | 97 ns |
| 3 | the same | ss_cold | -0.006 dB, 0.00 deg | 0.002 dB, 0.01 deg | 14.8 dB | -33.4 dB | | 1.034 | 121 ns |
| 3 | the same | ff_hot | 0.067 dB, 0.08 deg | 0.000 dB, -0.01 deg | 12.3 dB | -25.5 dB | | 1.060 | 75 ns |

Attempt 1 met the step by a wide margin, but it had 8 dB more gain than the first cut and drew 7.7 mA in the slice array, because the LNA current hardly falls with its pfet width (0.40 mA at 10 um): that pfet sits near the edge of triode, so the mirror ratio to the bias pfet is not what sets its current. Attempt 2 takes the LNA to 0.32 mA and the buffer to 89 uA at tt, and lowers the buffer's load for about 4 dB less gain, so the buffer gain into the mixer node is about 0.5, which also halves what its overlap returns. Attempt 3 drops the buffer's own gate RC, which cost about 20 ns of start-up at ss_cold, now that vbp has its RF bypass.

On attempt 3 the element bench reads 15.2 to 15.3 dB of gain, 0.17 degree of rotation error and -30.7 dB of S11 at tt, the wake-up bench 178.2 ns at tt and 182.2 ns at ss_cold, and the noise bench 5.79 dB. The power figure of 16.4 mW is from the power bench with lo_sync's quarter.

## Why it is not built yet

The phase bench, run at tt on attempt 3, reads -0.05 degree and +0.59 dB on its superposition gate. Its review found the cause and a second fault:

- The buffer makes third-order products of the bench's two tones. With two -30 dBm tones at 590 and 600 MHz and a static LO, the product at 580 MHz at the mixer node is 1.50% of the tone at tt, 2.43% at ss_cold and 0.50% at ff_hot, against 0.02% in the first cut, while at the LNA output it is only 0.07%. The buffer's gate carries the unloaded LNA's swing (65 mV a tone at tt) at 89 uA. The product lands at +20 MHz in baseband, and a 20 ns window fitted for +10 MHz, -10 MHz and DC takes it in with a gain of 2.76, so each segment is off by about 3.4% at a phase that turns 0.82 of a cycle from segment to segment. That accounts for the gate reading. With both tones at -40 dBm the same run at tt reads -0.01 degree and 0.11 dB on the gate, still a miss in gain, and its records give 1.11 degrees RMS by superposition.
- The buffer output's DC is set only by the balance of its pfet and nfet, with the 2 pF coupling cap on it. At ss_cold it comes within 10 mV of its final value only 258 to 272 ns after release, with a 42 ns tail, and the start-up bench, which stores rf_in and the LNA output, does not see it.

## Attempts on the products and the start-up

Attempts 4 onward change the buffer and the LNA of attempt 3 against C1 and C2. The product is the 580 MHz third-order product at the mixer node as a share of the tone, from a two-tone run of the slice array (590 and 600 MHz, -30 dBm each, static LO). Start-up is the time after release at which the buffer output of one slice stays within 10 mV of its final value, from the low and the high start. Where only the two-tone run was made, the gain column gives the mixer-node tone against attempt 3 at that corner; attempt 3 reads 1.50, 2.43 and 0.50% of product at tt, ss_cold and ff_hot, and 272 and 258 ns of start-up at ss_cold, on the same runs.

| Attempt | Change | Corner | Product, mixer node | Buffer output start-up | Step, H/z | Gain, code 0x00 | Worst S11 | Array current | mu_min |
|---|---|---|---|---|---|---|---|---|---|
| 4 | nfet buffer (9.6 um) with 2.2 kohm in its source and a 3.0 kohm load to vdd in place of the pfet | ss_cold | 0.72% | | | -8.0 dB on attempt 3 | | 4.13 mA | |
| 5 | nfet 19.2 um, load 5.5 kohm, mixer-node resistor 1.8 kohm | ss_cold | 0.62% | | | -3.0 dB | | 4.22 mA | |
| 6 | pfet buffer (16 um, 0.74 kohm source, 5.5 kohm load to vss) | ss_cold | 0.46% | | | -5.9 dB | | 4.23 mA | |
| 7 | nfet source follower with a 1.7 kohm sink | ss_cold | 3.67% | | | -2.6 dB | | 4.31 mA | |
| 8 | attempt 5's buffer, LNA devices at 0.7 (pfet 4.9, nfet 5.6 um), Rf 3.0 kohm, mixer-node resistor 3.0 kohm | ss_cold | 0.18% | | | -4.7 dB | | 3.63 mA | |
| 9 | Rf 2.3 kohm, buffer nfet 38.4 um, 1.06 kohm source, 5.5 kohm load | tt | 0.054% | | | -4.1 dB | | 6.09 mA | |
| 9 | the same | ss_cold | 0.113% | 114 ns, 162 ns | | -4.0 dB | | 4.19 mA | |
| 9 | the same | ff_hot | 0.025% | | | -3.3 dB | | 8.93 mA | |
| 10 | buffer gate coupled through 0.5 pF and biased by a divider, 0.8 kohm source, 5.5 kohm load | ss_cold | 0.31% | 83 ns, 114 ns | | -5.4 dB | | 3.67 mA | |
| 11 | gate coupled through 0.5 pF and self-biased from the output through 40 kohm, 0.8 kohm source, 4.3 kohm load | tt | 0.055% | | -0.088 dB, 0.80 deg | 11.0 dB | -18.4 dB | 6.54 mA | 1.063 |
| 11 | the same | ss_cold | 0.118% | 71 ns, 62 ns | -0.061 dB, 0.53 deg | 11.1 dB | -21.1 dB | 4.46 mA | 1.054 |
| 11 | the same | ff_hot | 0.025% | | -0.032 dB, 0.68 deg | 9.2 dB | -17.7 dB | 9.41 mA | 1.077 |
| 12 | the feedback resistor split in two with 0.25 pF to vss at its midpoint, buffer nfet 9.6 um | tt | 0.055% | | -0.018 dB, 0.12 deg | 10.8 dB | -18.4 dB | 6.38 mA | 1.063 |
| 12 | the same | ss_cold | 0.115% | 72 ns, 93 ns | -0.021 dB, -0.23 deg | 10.8 dB | -21.7 dB | 4.35 mA | 1.054 |
| 12 | the same | ff_hot | 0.027% | | 0.033 dB, 0.15 deg | 9.1 dB | -17.7 dB | 9.20 mA | 1.077 |

The lever that worked was less LNA gain. The LNA output sits near 0.80 V at ss_cold, so a degenerated buffer on that level runs near weak inversion and cut the product only three to four times (attempts 4 to 6), and a source follower was worse (attempt 7). With about 9 dB less LNA gain the buffer gate sees 24 mV a tone at tt in place of 65 mV (attempts 8 and 9). Coupling the buffer gate through a cap and biasing it from its own output removed the slow start-up of C2 (attempts 10 and 11). In attempt 11 the wide nfet and the feedback resistor let the mixer's kick-back reach the LNA output again: a reverse-transfer run (1 A at 600 MHz into the mixer node, rf_in loaded by 750 ohm, ss_cold) reads 34 ohm at rf_in against 0.74 ohm for attempt 3. Splitting the feedback resistor with a cap to vss at its midpoint brings it to 27 ohm, the 19.2 um nfet to 14 ohm and the 9.6 um nfet of attempt 12 to 6.4 ohm, with the same product. Attempt 12's input division step is 0.005 dB and -0.07 deg at tt, 0.010 dB and -0.06 deg at ss_cold, and 0.003 dB and -0.06 deg at ff_hot.

Attempt 12, the candidate for the next change of the slice:

| Instance | Size | Reason |
|---|---|---|
| lna xp | pfet_01v8_lvt 4.9/0.35 | 0.7 of attempt 3's, so R_in stays near 50 ohm with the shorter Rf |
| lna xn | nfet_01v8_lvt 5.6/0.15 | the same ratio to the pfet as before |
| lna xrf | res_high_po 1/6, about 2.3 kohm | about 9 dB less LNA gain, 24 mV a tone at the buffer gate at tt |
| lna_buffer xcg | cap_mim_m3_1 16x16, 0.5 pF | gate coupling, many times the nfet gate |
| lna_buffer xrfb1, xrfb2 | res_high_po 0.35/20 each, about 20 kohm each | gate DC from the buffer output, so the output level no longer follows the LNA's start-up tail |
| lna_buffer xcfb | cap_mim_m3_1 11.4x11.4, 0.25 pF to vss | grounds the midpoint at RF, so the kick-back stays off the gate |
| lna_buffer xn | nfet_01v8_lvt 9.6/0.15 | the product is the same from 9.6 to 38.4 um, and 9.6 um has the least drain-gate capacitance |
| lna_buffer xrs | res_high_po 1/1.2, about 0.8 kohm | source degeneration, linearity against gain |
| lna_buffer xrl | res_high_po 1/12, about 4.3 kohm, to the buffer's header | sets the current, output near 0.86 V |
| lna_buffer xhead, xfoot | pfet_01v8 3/0.18, nfet_01v8 4.8/0.15 | supply cuts, as in attempt 3 |
| slice xrbias | res_high_po 1/8, about 3 kohm | light enough that the mixer sets the buffer's load |
| slice xcout, bb_bank | 2 pF, 12.8 pF a node, as in attempt 3 | not retuned |

The review of attempt 12 (design review, D1 to D4) found that it misses the noise row, 9.92 dB at tt on the noise bench against 9 dB, because the buffer and the 3 kohm mixer-node resistor make 35% of the output noise and the LNA has less gain, and that its baseband pole falls to 17.5 MHz at tt and 13.6 MHz at ss_cold with the bank unchanged. The next attempt must hold noise, product (0.05% or less at ss_cold) and pole together. Before any attempt is built it needs its own review, the phase bench at three corners and over mismatch, and the project's noise, power, power-down, element and wake-up benches, none of which has run on it. Its ff_hot gain of 9.1 dB leaves 3.1 dB for extraction over the 6 dB row, the bank pole was not checked against the 3 kohm mixer-node resistor, and the start-up bench must store the buffer output and vbp.

## Runs

Every figure is schematic, one sample and no mismatch, from signoff sim with scratch configurations at the corner given: the five-code design bench, the project's stability, start-up, noise, power, element and wake-up benches on the changed slice (attempts 1 to 3), a two-tone run of the slice array with a static LO for the products, a copy of the start-up bench that stores the buffer output, a reverse-transfer run, and the project's phase bench at tt (with `--samples 0`, attempt 3 only).

## Where this leaves the phase rows

The phase rows stay pending on the built first cut, whose figures are in the README. The best recorded figures for the agreement gate are attempt 15d's on the phase bench (0.366 degree and 0.045 dB at tt, 0.196 degree and 0.076 dB at ss_cold, 0.060 degree and 0.064 dB at ff_hot, schematic with estimated wire loads), with 0.80 to 0.83 degrees RMS on the outer ring without the gate; before it, attempt 14v read 0.392, 0.164 and 0.057 degree and 0.049, 0.070 and 0.194 dB.

An estimate from the attempt 12 figures shows why the buffered slice did not close with the rows as they stand. On the noise bench the buffers and the mixer-node resistors give 35% of the output noise, so the rest of the element alone would read about 8.0 dB, and the buffer's share must fall about 2.2 times for 9 dB. The buffer's share of noise goes as 1/A^2 in the LNA gain A ahead of it, and its third-order product as A^2, so raising A to meet the noise row takes the product at ss_cold from 0.115% to about 0.25%, five times the 0.05% aim. Both at once need about five times the buffer's dynamic range, which for a degenerated common-source stage at the same bias density means about five times its current. The fifteen buffers draw about 3.3 mA at tt (0.94 V across the 4.3 kohm load each), so that is about 13 mA, or 24 mW, more against the 2.65 mW left under the power row. This covers the degenerated and the source-follower buffers of attempts 4 to 12. It does not cover a buffer with local feedback, which the next section tries.

## Attempts with local feedback

Two further series test the lever that the estimate above leaves out. The figures are from the same kind of scratch runs (two-tone run of the slice array with a static LO for the product at xs7's mixer node, the noise bench, a pole bench that steps a tone at the LO on the slice array with the crossbars at code 0x00, the bank and the baseband load, and the five-code design bench), schematic, one sample. On attempt 12 these benches read 9.99 dB of noise at tt, 0.114% of product and 15.4 MHz of pole at ss_cold, against 9.92 dB, 0.115% and 13.6 MHz in the rows above; the pole bench reads about 13% higher than the earlier step bench.

Attempt 13 replaces the buffer by a self-biased complementary inverter (nfet_01v8_lvt and pfet_01v8_lvt with joined drains, gate coupled through 0.5 pF and biased from the output as in attempt 12, no load or source resistor). It has twice the gm for its current and no resistor noise, so the noise falls (8.64 to 9.84 dB at tt), but at its trip point at ss_cold both devices are only weakly inverted and vdd/2 leaves no room for degeneration, so the product rises to 0.33 to 0.40% at ss_cold. It was not taken further.

Attempt 14 is a flipped voltage follower. The follower nfet carries a fixed current from a pfet on vbp, and its drain drives a sink nfet that supplies the load current, so the follower's gate-source voltage hardly moves with the signal and the output impedance is low. The buffer gate is coupled through 0.5 pF and biased by a divider at about 0.73 of the cut supply, which leaves the sink 0.31 V of drain-source voltage at ss_cold. With the low output impedance the mixer-node resistor's noise is shunted, so part of the LNA gain could come back (Rf about 2.7 kohm, LNA devices at 0.8 of the first cut), and the pole rises, so the bank grows.

| Variant | Change | Corner | Product, mixer node | Noise | Pole | Step, H/z | Input division step | Gain, code 0x00 | Worst S11 of the five codes | Power | mu_min | Start-up (rf_in, LNA output, buffer output) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 14b | first sizing, gate bias at 0.6 of the supply | ss_cold | 0.108% | 9.61 dB (tt) | 35.0 MHz (bank 12.8 pF) | | | | | | | |
| 14d | gate bias at 0.67 | ss_cold | 0.051% | 9.61 dB (tt) | | | | | | | | |
| 14n | larger LNA, twice the follower current, 2 um mixer switches, bias 0.7 | ss_cold | 0.043% | 8.60 dB (tt) | | | | | | | | |
| 14u | Rf 1/7, bias 0.73, bank 21.6 pF a node | tt | | 7.99 dB | | 0.054 dB, -0.33 deg | -0.003 dB, 0.24 deg | 12.8 dB | -16.9 dB | 17.19 mW | 1.042 | |
| 14u | the same | ss_cold | 0.046% | | 37.1 MHz | 0.162 dB, -0.62 deg | 0.006 dB, 0.27 deg | 13.6 dB | -18.7 dB | | 1.035 | 120, 85, 149 ns |
| 14u | the same | ff_hot | | | 42.9 MHz | 0.215 dB, -0.33 deg | -0.005 dB, 0.21 deg | 10.0 dB | -17.5 dB | | 1.070 | |
| 14v | 14u with 1 um mixer switches, bank 16.9 pF a node | ss_cold | 0.046% | 8.12 dB (tt) | 27.5 MHz (36.0 at ff_hot) | 0.107 dB, -0.29 deg | 0.008 dB, 0.13 deg | 13.0 dB | -18.8 dB | 16.98 mW (tt) | 1.044, 1.036, 1.072 (tt, ss_cold, ff_hot) | 120, 85, 149 ns |

Attempt 14v is the first that holds noise, product and pole together and meets the step at ss_cold. The local loop takes the buffer's own product out once the sink has headroom, which leaves about the LNA's 0.039%. What is left of the step follows the mixer switch size rather than rf_in, whose division step stays under 0.02 dB at every corner: 2 um switches took ss_cold from 0.107 to 0.162 dB, and filtering vbp for the buffer pfets changed little. The buffer's transfer from the LNA output reads -1.8 dB at 600 MHz with 0.03 dB of peaking at 2.6 GHz at ss_cold and none at ff_hot.

The table's last rows and the phase bench below complete 14v. The phase bench ran on the schematic array with the first cut's estimated wire loads (120 fF on the RF bus, 80 fF on vbp, 120 fF on each LO line, 40, 55, 85 and 150 fF on the group outputs), since no drawn 14v slice exists; the five-code and element runs have no wire loads, as in the rows above.

| Variant | Change | Corner | Product, mixer node | Noise | Pole | Step, H/z | Input division step | Gain, code 0x00 | Worst S11 of the five codes | Power | mu_min | Start-up (rf_in, LNA output, buffer output) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 14v | the same | tt | 0.043% | | | 0.042 dB, -0.47 deg | -0.000 dB, 0.13 deg | 12.3 dB | -16.9 dB | | | |
| 14v | the same | ff_hot | 0.270% | | | 0.146 dB, -0.22 deg | -0.002 dB, 0.13 deg | 9.6 dB | -17.5 dB | | | |

| Phase bench, 14v, wired array | tt | ss_cold | ff_hot |
|---|---|---|---|
| Agreement, phase | 0.392 deg | 0.164 deg | 0.057 deg |
| Agreement, gain | 0.049 dB | 0.070 dB | 0.194 dB |
| Worst S11 of fourteen codes | -16.88 dB | -18.77 dB | -17.43 dB |
| RMS phase error of the outer ring, without the gate | 0.86 deg | 0.84 deg | 1.72 deg |
| RMS gain error, without the gate | 0.49 dB | 0.47 dB | 0.79 dB |

The curvature is mostly gone: without the gate the outer ring reads 0.84 to 1.72 degrees RMS, against 2.79 to 3.89 degrees for the built array, and a fit of C (1 + beta |C|^2) to each corner's step predicts only 0.10 to 0.21 degree and 0.01 dB for code 0x41. The gate still misses one half at every corner (phase at tt, gain at ss_cold and ff_hot). The same tt run without wire loads reads 0.395 degree and 0.142 dB, so the gain half at tt is not robust. The element bench at ff_hot reads 9.76 dB and 0.040 degree, the wake-up bench 178.9 ns at ss_cold, and the power-down bench 0.142 uA at ff_hot, of which the fifteen buffers' dividers and pfets draw about 3 nA.

Its review (rows F1 to F6 in the design review) found the cause of the ff_hot gain miss. The follower gate is biased at a fixed fraction of the supply while its drain sits near 0.82 V, set by the sink's gate-source voltage, so the follower's drain-source voltage falls from 0.496 V at ss_cold to 0.227 V at ff_hot, close to its 0.179 V saturation limit. At ff_hot the buffer then makes the product (0.27% at its output against 0.015% at the LNA output, 0.19 to 0.31% over six mismatch samples), and its gain falls to -4.05 dB with 2.95% spread between slices. A different divider only trades ff_hot against ss_cold. The buffer gate also recovers slowly through its divider after pd release, so start-up at ss_cold spreads from 120 to 165 ns over six samples against 150 ns. Attempt 14v is therefore not built. The next attempt biases the follower gates from a level that tracks the sink's gate-source voltage, with a faster gate bias path and a power-down clamp.

Attempt 15 does that and changes nothing else of 14v. Each follower gate is biased from a quarter-size replica of the follower (an nfet_01v8_lvt of 2/0.15 at the same current density, fed by a 2.5/1 pfet_01v8_lvt on vbp), whose source sits on a divider of the cut supply to vss, so the gate follows the follower's own gate-source voltage over process and temperature. The replica reaches the gate through about 5 kohm, which keeps its own distortion off the gate and leaves 2.5 ns with the 0.5 pF coupling cap, and an nfet on pd clamps the gate to vss in power-down. The sink then keeps 0.32, 0.36 and 0.41 V of drain-source voltage and the follower 0.49, 0.43 and 0.41 V at ss_cold, tt and ff_hot, at least 2.2 times its saturation voltage. Of the variants, 15a (replica straight to the gate, 70 and 6.6 kohm divider) took up to 163 ns to start over four samples, because the gate followed vbp's slow tail through the divider, 15b (20 and 3.5 kohm) loaded the gate (0.046% at ss_cold), 15c added the 5 kohm and read 2.39 ohm of reverse transfer with the divider on the sink's source, and 15d returns the divider to vss (1.49 ohm, 14v 1.45 ohm).

| Variant | Change | Corner | Product, mixer node | Noise | Pole | Step, H/z | Input division step | Gain, code 0x00 | Worst S11 of the five codes | Power | mu_min | Start-up (rf_in, LNA output, buffer output, gate) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 15d | follower gate from a replica on a divider to vss, 5 kohm to the gate, pd clamp | tt | 0.029% | 8.35 dB | | | | | | 18.16 mW | | |
| 15d | the same | ss_cold | 0.042% | | 27.4 MHz | 0.101 dB, -0.36 deg | 0.002 dB, 0.12 deg | 12.65 dB | -20.9 dB | | | 119.3, 84.1, 60.5, 98.8 ns |
| 15d | the same | ff_hot | 0.030% | | | 0.151 dB, -0.21 deg | -0.005 dB, 0.09 deg | 10.04 dB | -19.1 dB | | | |

| Phase bench, 15d, wired array | tt | ss_cold | ff_hot |
|---|---|---|---|
| Agreement, phase | 0.366 deg | 0.196 deg | 0.060 deg |
| Agreement, gain | 0.045 dB | 0.076 dB | 0.064 dB |
| Worst S11 of fourteen codes | -18.56 dB | -20.92 dB | -18.99 dB |
| RMS phase error of the outer ring, without the gate | 0.81 deg | 0.83 deg | 0.80 deg |
| RMS gain error, without the gate | 0.46 dB | 0.45 dB | 0.42 dB |

Attempt 15d answers F5 and only part of F1 and F2. At nominal devices the product stays at 0.043% or less at every corner, but no two-tone run over mismatch was made on 15d, which F1 asks for at tt and ff_hot. Start-up on rf_in, the LNA output, the buffer output and its gate reads 106.6 to 139.5 ns over four samples at ss_cold (rf_in is now the slowest node), but vbp, which lna_bias drives for every slice, still comes within 10 mV only at 165 ns, so F2's start-up is not shown settled. Power-down reads 0.151 uA at ff_hot, and the ff_hot gain half of the gate falls from 0.194 to 0.064 dB. Without the gate the outer ring reads 0.80 to 0.83 degrees RMS at every corner. The gate still misses by 0.066 degree at tt and by 0.026 and 0.014 dB at ss_cold and ff_hot, which is inside the bench's own window-position spread of about 0.17 degree and 0.03 dB (design review E3), so the phase bench as it stands cannot decide it. The input division step is 0.005 dB or less, so what is left is not rf_in. The start-up bench that also judges vbp reads 165.3 ns at ss_cold, lna_bias's own tail, as in the review. Not run on 15d: the element, wake-up, stability and noise-over-mismatch benches, the five-code step at tt, the follower loop margin (F3), start-up with the drawn gate capacitance and the phase bench over mismatch. Attempt 15d is not built.
