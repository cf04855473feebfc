# Slice isolation buffer

Each slice drives its mixer through a flipped voltage follower, so the mixer no longer hangs on the LNA output, which is also the LNA's feedback node. This note gives the cause, the built slice and why each part is there, the figures that chose it, and the attempts that failed.

## Cause

The fifteen slices share rf_in. A passive mixer has no reverse isolation, so each LNA output carries the baseband vector turned back by its own rotation, and the feedback resistors return the sum over the slices to rf_in. That sum goes as V conj(C) in the code vector C, and the Miller match of every LNA follows it, so the first cut's response goes as C (1 + beta |C|^2). Through the thirteen-segment superposition this curvature reads as several degrees RMS and the direct code misses the agreement gate (design review R14). In the clean-clone CI run of 06503f9 on the first cut, the direct code differed from superposition by 0.996, 0.360 and 1.129 degrees at tt, ss_cold and ff_hot against 0.3 degree, and the outer ring read 3.27, 1.75 and 3.41 degrees RMS without the gate.

## The built slice

The follower nfet carries a fixed current from a pfet, and its drain drives a sink nfet that takes the load current. Its gate-source voltage hardly moves with the signal and its output resistance is tens of ohms, so the mixer's kick-back stays at the follower output.

| Part | Block | Size | Why |
|---|---|---|---|
| LNA pfet and nfet | lna | 9.6/0.35 and 6.4/0.15 | 0.8 of the first cut, so that the followers fit the power row |
| Rf | lna | res_high_po 1/7, 2.7 kohm | the LNA output is no longer loaded by the mixer, so its gain and R_in are set by Rf alone |
| xcg | lna_buffer | 0.25 pF | couples the LNA output to the follower gate, 0.98 of it at 600 MHz with the 5 kohm |
| xrg | lna_buffer | 5 kohm | gate bias from the shared line vbf, with the gate's RF kept off it |
| xclamp, xclampp | lna_buffer | nfet 0.42/0.15 and pfet 0.42/0.18 | tie the gate to the LNA output in power-down, so no follower node floats and the coupling cap rests uncharged (design note on the follower gate kick) |
| xcs | lna_buffer | pfet_01v8_lvt 6.7/1 on vbq | the follower current, 76 uA at tt (51 and 108 uA at ss_cold and ff_hot); long for the loop gain, wide to stay in saturation at ss, 1.62 V, 85 C |
| xf | lna_buffer | nfet_01v8_lvt 8/0.15 | the follower, at the replica's current density |
| xsink | lna_buffer | nfet_01v8 2/0.15 | regular Vt, so its gate (fold) sits near 0.95 V and xf keeps about 0.5 V of drain-source voltage at every corner |
| xhead | lna_buffer | pfet 4/0.18 | supply cut of xcs |
| xcout | slice | 2 pF | couples the follower output to the mixer node |
| xrbias | slice | 20 kohm | DC of the mixer node; at 2 kohm the follower's load current starved its sink at ss_cold |
| xn4, xp4, xqoff | lna_bias | vbq branch at twice the core current | the follower current sources have a line of their own, away from vbp's start-up tail |
| xrp, xrn, xrr | lna_bias | replica of two followers, 2.6 kohm | vbf is one follower gate-source voltage above the drop on xrr, so every follower output sits at 0.29 to 0.48 V over the corners, one shared replica for the fifteen gates |

The stability of the follower loop is a row of the project's own (follower_loop, at least 45 degrees): benches/follower_loop.py breaks each of the fifteen loops at its sink gate in the extracted array by double injection, with the mixer open and with one phase on. The group lines are loaded as in the element, by their filters, the crossbars and the bank. The bench also prints the reverse transfer from the one-slice group's mixer node to rf_in. The start-up bench judges the follower output and its gate beside rf_in and the LNA output.

## Figures that chose it

Schematic figures are from signoff sim with `--schematic` (scratch runs), extracted ones from signoff sim on the drawn array (scratch runs) unless a row names the CI run.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Follower loop margin, mixer open (mixer on) | 52.9 (83.0) deg | 51.0 (81.6) deg | 56.1 (86.0) deg | follower_loop, CI run of 474f42d |
| Reverse transfer, mixer node to rf_in at 600 MHz (peak) | 0.30 ohm (1.41 ohm at 3.5 GHz) | 0.38 ohm (1.60 ohm at 2.8 GHz) | 0.24 ohm (1.25 ohm at 4.0 GHz) | follower_loop, CI run of 474f42d |
| Start-up, slowest of rf_in, LNA output, follower output and gate | 101.6 ns | 145.2 ns | 76.4 ns | startup, CI run of 474f42d |
| Power at LO 800 MHz | 19.56 mW | | | power, CI run of 474f42d |
| Superposition agreement, phase and gain | 0.465 deg, 0.054 dB | 0.188 deg, 0.033 dB | 0.435 deg, 0.064 dB | phase, CI run of 474f42d |
| Numerical residue in a 60 ns window, default reltol (reltol 3e-4) | 0.05 to 0.12 mV (0.015 to 0.019 mV) of a 43 mV tone | | | a 0.48 us element run at code 0x00, schematic |

Attempt 15d of the former version of this note read 1.49 ohm of reverse transfer at ss_cold (1 A at 600 MHz into one mixer node, rf_in loaded by 750 ohm); the built slice reads 0.38 ohm at ss_cold with rf_in on the 50 ohm port.

## Attempts that failed

| Attempt | Change | Why it was not kept |
|---|---|---|
| 1 to 3 | common-source buffer after the LNA | third-order products of 1.5 to 2.4% at the mixer node, and a follower output that settled 258 to 272 ns after release |
| 4 to 9 | degenerated nfet, pfet and source-follower buffers, less LNA gain | products of 0.05 to 3.7% at ss_cold; with enough LNA gain for the noise row the product rises about five times |
| 10 to 12 | gate coupled through a cap and self-biased from the output | 6.4 to 34 ohm of reverse transfer, 9.92 dB of noise at tt, baseband pole 13.6 MHz at ss_cold |
| 13 | self-biased complementary inverter | 0.33 to 0.40% of product at ss_cold |
| 14v | flipped voltage follower with its gate on a supply divider | the follower ran out of headroom at ff_hot, 0.27% of product there (design review F1) |
| 15d | the same with a quarter-size replica in every slice | fifteen replicas and nine more devices a slice, about 20.6 mW by hand once drawn in one row (design review R26) |
| B1 | the built slice with xcs on vbp | buf and gate settled 245 ns after release at ss_cold, on vbp's tail |
| B2 | 2 pF on vbf, 1 pF on vbq | gates settled 152 to 178 ns after release at ss_cold |
| B3 | xrbias 2 kohm | 0.26% of product at the mixer node at ss_cold, the sink near cut-off |
| B4 | gate clamp to the LNA output in place of vss | the gate still fell to -0.83 V at release, no faster start-up |

## Phase bench and solver tolerance

With the followers in the element, the phase bench at the default reltol of 1e-3 read the agreement anywhere from -0.98 to +1.63 degrees at tt as xrbias, xrg or the bypass caps changed, and the same record read values 1 to 2 degrees apart when all windows were moved by 10 ns. A 0.48 us run at code 0x00 showed why: after the tone, its image, DC and a ramp are fitted out, a 60 ns window keeps 0.05 to 0.12 mV of residue on a 43 mV tone, spread over every 2.5 MHz bin, against 0.016 mV in the first cut's records. At reltol 1e-4 the residue falls to 0.015 mV for 3.2 times the run time, at 3e-4 to 0.016 to 0.019 mV for 1.6 times, and with gear integration at 1e-3 to 0.018 to 0.032 mV for 1.2 times. A tighter Newton tolerance alone (reltol 1e-4 with trtol 70) left it at 0.05 to 0.09 mV, so the residue is the time step's truncation error. The phase bench runs at reltol 3e-4.

## Mixer-node product

The product is the larger third-order product of two -30 dBm tones 10 and 15 MHz below the LO at four mixer nodes, code 0x00 (benches/mixer_product.sp, `make product`, recorded on the schematic array in doc/data/mixer_product.csv). It misses the 0.05% aim: 0.050, 0.093 and 0.070% at tt, ss_cold and ff_hot, and 0.051 to 0.093% over the ten mismatch samples at tt. The LNA output alone reads 0.023, 0.039 and 0.019%, so at ss_cold the follower makes most of it, its sink current swinging to within a third of its bias (design review G1). Doubling the follower current brought the mixer node to 0.060% at ss_cold in a scratch run, for about 2.4 mW that the power row does not leave. At the baseband output the same product is 0.13, 0.18 and 0.08% of the tone.

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| built slice, xcs 6.7/1 on vbq (make product) | 0.050% | 0.093% | 0.070% |
| xcs 4.2/1 on vbq | 0.055% | 0.090% | 0.072% |
| xcs 6/1 on vbp | 0.071% | 0.078% | 0.080% |
| xcs 6/1 on vbp, xrbias 2 kohm | 0.096% | 0.258% | 0.042% |
| first cut, no follower | | 0.042% | |
