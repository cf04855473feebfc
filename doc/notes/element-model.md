# Element model

The real-number model (rtl/model/piquad_element.sv, and piquad_array.sv for four elements) works in complex envelopes relative to the LO. The RF input is the source EMF e(t) as a complex envelope, and the output is the differential baseband vector v = v_I + j v_Q, with v_I = bb_ip - bb_in and v_Q = bb_qp - bb_qn. It follows the constant-Gm vector modulator of "A Beamformer with Constant-Gm Vector Modulators and its Spatial Intermodulation Distortion" (Soer, Klumperink, van den Broek, Nauta, van Vliet), sections II.B and III, and its intermodulation array factor from section IV.B.

## Equations

Each slice is a Thevenin source at its group output. Its open-circuit voltage is y = A x (1 + 3/4 c3 |x|^2), where x = e/2 is the port reference and c3 = a3/a1 is the cubic coefficient of y = a1 x + a3 x^3 seen in band. Behind it is the slice's output resistance R_o.

A 25% mixer connects each slice to one of its group's four lines for a quarter of the LO period. With the baseband pole far below the LO, a line charged this way sees the mean of the source over its window, and the conductance 1/(4 R_o) on average. The mean of a cosine over a quarter period is 2 sqrt(2)/pi, so the differential pair reads M = 4 sqrt(2)/pi = 1.80 times the slice voltage. The windows are centred on 45 degrees of the LO, and quarter p feeds line p, so the tone comes out conjugated and turned by -45 degrees. A tone below the LO appears at a positive baseband frequency, as in the architecture's sign convention.

The baseband has two kinds of node. Each group g of weight w_g has its own line vector u_g, in the group's own frame, with w_g C_g on each line (C_g is one slice's share of the group filter). Its slices charge it with the source e = M e^(-j pi/4) conj(y). The group filter and the crossbar join it to the bank vector v through w_g g_f, where g_f = 1 / (R_f + R_sw) is one slice's share of the filter resistance and the crossbar switch in series. The crossbar turns the group by T_g, the sum of j^k over its closed rotations, and n_g is the number closed. Then

    w_g C_g du_g/dt = w_g g_m (e - u_g) + w_g g_f (conj(T_g) v - n_g u_g),    g_m = 1 / (4 R_o)
    C dv/dt = sum over g of w_g g_f (T_g u_g - n_g v) - v / R_bb

where C is the bank capacitance of one node and R_bb its resistance in differential mode. A group with every select line low is cut off from the bank, and its lines hold their charge. With pd high or lo_run low there is no LO, so g_m = 0 and the mixers no longer charge the lines, while the crossbars still join the lines to the bank and the charge decays through R_bb. The controller opens a group before it closes the next rotation. Two rotations of a group closed at once would short bank nodes through the switches, and the model then takes each rotation as a path of its own through a whole filter share.

Each node is advanced by the exact solution of its own equation with the other nodes held, the lines first and then the bank from the new lines. We cut each model step into sub-steps no longer than the shortest node time constant (about 0.75 ns on the lines at tt). The default 50 ps step is a fifteenth of that, where the gain at 5 MHz is within 0.002 dB of the closed form. The settled value is exact at any step, which the tests with tones at the LO and steps of 0.2 and 1 ns rely on.

At a maximum-amplitude code (all fifteen slices in one frame) the lines act as one node of 15 C_g, so the conversion gain on the port reference is

    M |A| G_m G_f / ((G_m + G_f + s 15 C_g)(G_f + 1/R_bb + s C) - G_f^2),    G_m = 15 g_m, G_f = 15 g_f

and the dominant pole is the smaller root of the denominator. At DC the gain is M |A| R_bb / (R_bb + 4 R_o/15 + (R_f + R_sw)/15). Note that the filter resistance is not in the quarter-period charging path, so it does not take the factor 4 that R_o takes.

Four elements are spaced half a wavelength apart, so element n sees a wave from direction u = sin(theta) with the phase pi n u. plane_waves makes the four inputs of two tones from two directions, and piquad_array adds the four baseband vectors. Because of the conjugation, element n is steered to u0 by a code near e^(+j pi n u0).

## Parameters

Every parameter has a default and can be replaced by a plusarg of the same name in lower case. The model bench takes each from a run of the block at the same corner.

| Parameter | Meaning | Block run |
|---|---|---|
| gain_re, gain_im | A, slice open-circuit gain over half the EMF | slice_array with lna_bias, the 50 ohm port and the pad's DC block, phase 0 held on, the sixteen phase-0 group lines joined: short-circuit current and output impedance by .ac at 595 MHz |
| rout | R_o, fifteen times the real part of that output impedance | same run |
| cubic_re, cubic_im | c3, in 1/V^2 at the port reference | same array, group lines open, two -20 dBm tones at 595 and 605 MHz, both products 2 f1 - f2 and 2 f2 - f1 fitted over 100 ns (they must agree within 20%) |
| rswitch | R_sw, fifteen times the resistance of the four crossbars in parallel at rotation 0 | crossbar, .op with 10 mV across |
| rfilter, cgroup | R_f and C_g, one slice's filter share: fifteen times the resistance and a fifteenth of the line capacitance of the whole filter seen from every group's phase-0 line | group_filter, .ac at 1 MHz with the outputs shorted: the current through gives R_f, and the rest of the current into the lines gives C_g |
| cbb, rbb | C and R_bb of one bank node | bb_bank, the four crossbars closed, the element's wire capacitors on the baseband nodes and the bench load, read by .ac at 1 MHz with opposite currents into bb_ip and bb_in. The filter capacitance is not included, since it is a node of its own |

The block runs only use the ports of slice_array, so they work unchanged when the array becomes an extracted layout. When the netlist from signoff defines slice_array, the bench takes it from there, and otherwise from circuits/. The loads on the baseband nodes are read from circuits/element.sp and from the element bench's port file, so they follow those files.

## Model bench

benches/model_bench.py runs the block runs above, then the model in Icarus (benches/model_bench_tb.sv), then one element transient of its own, all in sequence. The transient holds code 0x00 with a -30 dBm tone at 595 MHz and LO 600 MHz. pd is low from the operating point on, so the LNA starts biased and the run does not wait for wake-up, and lo_run rises at 5 ns. The conversion gain is fitted over 40 ns (24 LO periods) from 65 ns, with the tone, its image and DC, as the element bench does. The model is run with the same tone and its gain is read over a whole 5 MHz period.

The IIP3 figure is for four elements steered to u0 = 0.2 with the outer-ring codes nearest in phase (0x00, 0x14, 0x45, 0x65), and two -30 dBm tones 4 and 6 MHz below the LO arriving from u = 0.7, the first null of the ideal beam. The product 2 f1 - f2 of the array is referred to the input through the in-beam gain of the four elements, and compared with one element at code 0x00. The improvement is then 10 log of (beam / product of the array) over (fundamental / product of one element). With identical elements it is set by the code quantisation alone, so it does not move with the block figures.

## Agreement

Figures of the model bench with the group filters in place, from one run of `signoff sim signoff/piquad.toml model --corner tt,ss_cold,ff_hot --samples 0` with the slice array extracted and the other blocks from their schematics.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_error_db (model minus transistors) | -0.282 dB | 0.094 dB | -0.316 dB |
| model_gain_db | 11.96 dB | 12.92 dB | 9.90 dB |
| element_gain_db (transistors) | 12.24 dB | 12.83 dB | 10.22 dB |
| iip3_gain_db | 12.48 dB | 12.48 dB | 12.48 dB |
| slice_gain_db, 20 log abs(A) | 7.73 dB | 8.80 dB | 5.63 dB |
| slice_rout_ohm | 938 | 1032 | 918 |
| cubic_per_v2, abs(c3) | 4.22 | 12.54 | 3.28 |
| switch_ohm | 151.7 | 158.6 | 170.1 |
| filter_ohm | 1939 | 2141 | 1725 |
| group_pf | 0.522 | 0.589 | 0.459 |
| node_pf, bank node | 8.60 | 9.53 | 7.71 |
| node_kohm, bank node | 4.07 | 4.13 | 4.00 |
| pole_mhz, dominant pole of the two nodes | 36.0 | 29.6 | 41.7 |

Before the filters the CI run read -0.311, 0.101 and -0.367 dB. Had we kept one baseband node and put the filter resistance in series with the crossbar switch, the filter resistance would have taken the factor 4 of the quarter-period charging and would have charged all of the capacitance, which gives a pole of 14 MHz at tt and a gain at 5 MHz that is 1.2 dB lower than the two-node model's (closed forms with the figures above). The model leaves out the coupling of the slices through their shared input (the response goes as C (1 + beta |C|^2), design review R14), because the block run joins every group at one rotation, which is a maximum-amplitude code. It should not be trusted for the small codes near the origin.

## Tests

The model's own tests run in `make test` (tests/model/), each with a known answer.

| Test | Known answer | Tolerance |
|---|---|---|
| array_factor | four elements steered to u0 = 0.5 by whole rotations, two tones 4 and 6 MHz below the LO: the product at 2 f1 - f2 follows abs(AF(2 u1 - u2 - u0)) / N for equal angles (u1 = u2), for u2 = u1 + 0.5 and for u2 = u0, nine cases, with the fundamental at u1 - u0 and the other product at 2 u2 - u1 checked alongside | 0.01 of the normalised array factor |
| outer_ring | all 256 codes lie on the odd grid of the frame turned 45 degrees, code 0x55 turns by +90 degrees, 60 codes lie on the outer ring, and their largest phase step is 7.628 degrees on each of the four sides | 0.02 degree |
| null_depth | 400 trials of random gain errors of 0.5 dB RMS and phase errors of 3 degrees RMS (seed 20261219): the null at u = 0.5 of the broadside beam predicted from each element's measured gain and phase is 10 log(N / sigma^2) = 28.20 dB, and each prediction matches the array's own null | 0.5 dB, and 0.01 dB for each trial |

The measured null depth over the 400 trials was 28.29 dB. tests/test_model_bench.py checks the bench's figures from block runs on synthetic results, including the cubic coefficient of a known polynomial of either sign, the filter share of fifteen known shares in parallel, and the pole of two equal nodes (at g/C, the other at 3 g/C) and of lines without capacitance. It runs the bench's testbench against the closed form of the two-node gain and of the IIP3 improvement.

## Planted fault

tests/faults/swapped_rotation_select.patch swaps the rotation 0 and rotation 1 select lines of the 8-slice group where the element wires its crossbar. The block runs drive each crossbar on its own select, so the model still predicts the nominal gain, while in the element at code 0x00 the 8-slice group turns by 90 degrees and the transistor gain falls, so model_gain fails at every corner. In the clean-clone CI run of 49272bc the planted copy read 9.54, 10.38 and 7.51 dB on the transistors against 12.20, 13.14 and 10.15 dB from the model at tt, ss_cold and ff_hot, gain errors of 2.67, 2.76 and 2.65 dB.

The crossbar slip that was planted beside it (the rotation-0 switch of phase 2 draining into bb0) also failed model_gain, and so reran the model bench at three more corners after the sign-off stage. The second planted circuit fault is now a slip in lna_bias that the noise row at tt catches (design note on the phase bench cost, Planted faults).

## Problems met

Icarus does not run `always @*` at time zero, so the terms derived from the controls (the crossbar sum, the conductance and the step decay) stayed at zero until the first change of an input, and the output never rose for a code set at time zero. They are now computed in a task that the initial block calls once after the plusargs are read, and again on every change of pd, lo_run, sel or the element error. `always_comb` would also work but makes Icarus warn about every real it assigns.
