# Element model

The real-number model (rtl/model/piquad_element.sv, and piquad_array.sv for four elements) works in complex envelopes relative to the LO. The RF input is the source EMF e(t) as a complex envelope, and the output is the differential baseband vector v = v_I + j v_Q, with v_I = bb_ip - bb_in and v_Q = bb_qp - bb_qn. It follows the constant-Gm vector modulator of "A Beamformer with Constant-Gm Vector Modulators and its Spatial Intermodulation Distortion" (Soer, Klumperink, van den Broek, Nauta, van Vliet), sections II.B and III, and its intermodulation array factor from section IV.B.

## Equations

Each slice is a Thevenin source at its group output. Its open-circuit voltage is y = A x (1 + 3/4 c3 |x|^2), where x = e/2 is the port reference and c3 = a3/a1 is the cubic coefficient of y = a1 x + a3 x^3 seen in band. Behind it are the slice's output resistance R_o and its share R_sw of the crossbar switch.

A 25% mixer connects each slice to a baseband node for a quarter of the LO period. With the baseband pole far below the LO, a node charged this way sees the mean of the source over its window, and the conductance 1/(4 (R_o + R_sw)) on average. The mean of a cosine over a quarter period is 2 sqrt(2)/pi, so the differential pair reads M = 4 sqrt(2)/pi = 1.80 times the slice voltage. The windows are centred on 45 degrees of the LO, and quarter p feeds node p, so the tone comes out conjugated and turned by -45 degrees. A tone below the LO appears at a positive baseband frequency, as in the architecture's sign convention.

The crossbar adds each group g at rotation k as w_g j^k. With D the sum of w_g j^k over the closed switches and L the sum of w_g over them, the baseband state obeys

    C dv/dt = g M e^(-j pi/4) D conj(y) - (g L + 1/R_bb) v,    g = 1 / (4 (R_o + R_sw))

where C is the capacitance of one baseband node and R_bb its resistance in differential mode. A group with every select line low adds neither drive nor load. With pd high or lo_run low there is no LO, so D = L = 0 and v decays through R_bb C. The state is advanced by the exact solution of this equation over a fixed step (50 ps by default) with the drive held, so a long step stays exact for a constant envelope.

At a maximum-amplitude code (D = 15, L = 15) the conversion gain on the port reference is M |A| 15 g / (15 g + 1/R_bb), and the pole is (15 g + 1/R_bb) / (2 pi C).

Four elements are spaced half a wavelength apart, so element n sees a wave from direction u = sin(theta) with the phase pi n u. plane_waves makes the four inputs of two tones from two directions, and piquad_array adds the four baseband vectors. Because of the conjugation, element n is steered to u0 by a code near e^(+j pi n u0).

## Parameters

Every parameter has a default and can be replaced by a plusarg of the same name in lower case. The model bench takes each from a run of the block at the same corner.

| Parameter | Meaning | Block run |
|---|---|---|
| gain_re, gain_im | A, slice open-circuit gain over half the EMF | slice_array with lna_bias, the 50 ohm port and the pad's DC block, phase 0 held on, the sixteen phase-0 group lines joined: short-circuit current and output impedance by .ac at 595 MHz |
| rout | R_o, fifteen times the real part of that output impedance | same run |
| cubic_re, cubic_im | c3, in 1/V^2 at the port reference | same array, group lines open, two -20 dBm tones at 595 and 605 MHz, both products 2 f1 - f2 and 2 f2 - f1 fitted over 100 ns (they must agree within 20%) |
| rswitch | R_sw, fifteen times the resistance of the four crossbars in parallel at rotation 0 | crossbar, .op with 10 mV across |
| cbb, rbb | C and R_bb of one node | bb_bank, the four crossbars closed, the element's wire capacitors on the baseband nodes and the bench load, read by .ac at 1 MHz with opposite currents into bb_ip and bb_in |

The block runs only use the ports of slice_array, so they work unchanged when the array becomes an extracted layout. When the netlist from signoff defines slice_array, the bench takes it from there, and otherwise from circuits/. The loads on the baseband nodes are read from circuits/element.sp and from the element bench's port file, so they follow those files.

## Model bench

benches/model_bench.py runs the block runs above, then the model in Icarus (benches/model_bench_tb.sv), then one element transient of its own, all in sequence. The transient holds code 0x00 with a -30 dBm tone at 595 MHz and LO 600 MHz. pd is low from the operating point on, so the LNA starts biased and the run does not wait for wake-up, and lo_run rises at 5 ns. The conversion gain is fitted over 40 ns (24 LO periods) from 70 ns, with the tone, its image and DC, as the element bench does. The model is run with the same tone and its gain is read over a whole 5 MHz period.

The IIP3 figure is for four elements steered to u0 = 0.2 with the outer-ring codes nearest in phase (0x00, 0x14, 0x45, 0x65), and two -30 dBm tones 4 and 6 MHz below the LO arriving from u = 0.7, the first null of the ideal beam. The product 2 f1 - f2 of the array is referred to the input through the in-beam gain of the four elements, and compared with one element at code 0x00. The improvement is then 10 log of (beam / product of the array) over (fundamental / product of one element). With identical elements it is set by the code quantisation alone, so it does not move with the block figures.

## Agreement

Figures of the model bench, one run at each corner on the schematic, with slice_array already without its estimated wire capacitors.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_error_db (model minus transistors) | -0.081 dB | -0.085 dB | -0.082 dB |
| model_gain_db | 11.04 dB | 11.61 dB | 9.50 dB |
| element_gain_db (transistors) | 11.12 dB | 11.70 dB | 9.58 dB |
| iip3_gain_db | 12.48 dB | 12.48 dB | 12.48 dB |
| slice_gain_db, 20 log abs(A) | 6.88 dB | 7.61 dB | 5.27 dB |
| slice_rout_ohm | 1339 | 1512 | 1228 |
| cubic_per_v2, abs(c3) | 2.18 | 4.43 | 1.46 |
| switch_ohm | 151.7 | 158.6 | 170.1 |
| node_pf | 16.02 | 17.80 | 14.31 |
| node_kohm | 4.07 | 4.13 | 4.00 |
| pole_mhz, model | 27.4 | 22.2 | 32.6 |

On the extracted array the CI run reads -0.331, -0.238 and -0.261 dB at tt, ss_cold and ff_hot; the cause of the larger error has not been looked into. On the schematic the model reads about 0.08 dB low at every corner. It leaves out the coupling of the slices through their shared input (the response goes as C (1 + beta |C|^2), design review R14), because the block run joins every group at one rotation, which is a maximum-amplitude code. It should not be trusted for the small codes near the origin.

## Tests

The model's own tests run in `make test` (tests/model/), each with a known answer.

| Test | Known answer | Tolerance |
|---|---|---|
| array_factor | four elements steered to u0 = 0.5 by whole rotations, two tones 4 and 6 MHz below the LO: the product at 2 f1 - f2 follows abs(AF(2 u1 - u2 - u0)) / N for equal angles (u1 = u2), for u2 = u1 + 0.5 and for u2 = u0, nine cases, with the fundamental at u1 - u0 and the other product at 2 u2 - u1 checked alongside | 0.01 of the normalised array factor |
| outer_ring | all 256 codes lie on the odd grid of the frame turned 45 degrees, code 0x55 turns by +90 degrees, 60 codes lie on the outer ring, and their largest phase step is 7.628 degrees on each of the four sides | 0.02 degree |
| null_depth | 400 trials of random gain errors of 0.5 dB RMS and phase errors of 3 degrees RMS (seed 20261219): the null at u = 0.5 of the broadside beam predicted from each element's measured gain and phase is 10 log(N / sigma^2) = 28.20 dB, and each prediction matches the array's own null | 0.5 dB, and 0.01 dB for each trial |

The measured null depth over the 400 trials was 28.29 dB. tests/test_model_bench.py checks the bench's figures from block runs on synthetic results, including the cubic coefficient of a known polynomial of either sign, and runs the bench's testbench against the closed form of the gain and of the IIP3 improvement.

## Planted fault

tests/faults/crossbar_phase2_node.patch makes the crossbar's rotation-0 switch of phase 2 drain into bb0 in place of bb2. The block runs drive the crossbar from in0 and read the bank between the closed crossbars' outputs, so they do not see it. In the element at code 0x00 every group then feeds I+ in both phase 0 and phase 2, and the transistor gain falls while the model still predicts the nominal gain, so model_gain fails. Applied to a copy of the tree, the model bench at tt read 5.04 dB on the transistors against 11.01 dB from the model, a gain error of 5.97 dB (signoff sim, one run). The fault is in the crossbar because the slice's mixer is taken from the drawn array, where a patch to the mixer's schematic would not reach it; the same slip in the mixer, tried on the schematic array, read 6.00, 5.90 and 5.97 dB at tt, ss_cold and ff_hot.

## Problems met

Icarus does not run `always @*` at time zero, so the terms derived from the controls (the crossbar sum, the conductance and the step decay) stayed at zero until the first change of an input, and the output never rose for a code set at time zero. They are now computed in a task that the initial block calls once after the plusargs are read, and again on every change of pd, lo_run, sel or the element error. `always_comb` would also work but makes Icarus warn about every real it assigns.
