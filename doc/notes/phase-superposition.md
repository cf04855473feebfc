# Phase bench: superposition gate

The phase bench measures each group's complex gain at each crossbar phase from thirteen code segments and builds every code by superposition. A fourteenth segment runs code 0x41 directly, and the RMS phase and gain errors are printed only when that code agrees with its superposition within 0.3 degree and 0.05 dB. This note gives what broke the agreement on the shared bank, the group-line filters that cut it, and the runs behind both. The bench's timing and cost are in the design note on the phase bench cost.

## Symptom

With both tones at the small-signal level of -40 dBm, the CI run of 7b02b7d read the agreement as 0.307, 0.044 and 0.201 degree and 0.055, 0.026 and -0.012 dB at tt, ss_cold and ff_hot, and 0.120 to 0.317 degree and 0.034 to 0.061 dB over the ten samples at tt, so the gate missed at tt and in seven samples. Read without the gate the outer ring was 0.99 degree RMS at tt. The miss did not move with the level below -36 dBm, and grounding the couplings of the group lines, the LO lines or rf_in in the extracted netlist did not take it away (attempts 1 to 3 below).

## Cause

Each group's mixer charges a bank node only during its own quarter of the LO period, and which node it charges in which quarter depends on the group's rotation. On a bank that all four groups share, a group's switch therefore meets an LO-rate ripple that the other groups put there, and that ripple depends on their rotations. A group's gain then depends on the other groups' codes, which is exactly what superposition cannot hold. The size of the ripple goes as the charge of a quarter over the node capacitance. Design review R38 placed it with runs of the CI's own tt phase folder: settled, the agreement read 0.599, 0.334, 0.190 and 0.131 degree with the bank at half, one, 1.4 and two times its area, wider mixer switches raised it, and a common-mode clamp on the bank, a shorter crossbar break, a different tone offset and the LO phases' symmetry did not move it.

An ideal-switch model of the summing node shows the same thing with nothing else in it. Each group is one Thevenin source at its follower output, its 2 pF coupling cap, four 25% switches of 1 kohm a slice and its crossbar of 150 ohm a slice, onto four bank nodes with their 20 kohm and the 10 kohm loads, each code run to steady state (a scratch deck, LO 600 MHz, tone 16.7 MHz below it). It reads the agreement 0.242 degree and the outer ring 0.66 degree RMS with the built bank, and 0.130 degree and 0.34 degree with twice the bank, as the transistor runs do. Twice the bank halves the baseband pole, so that is no way out: the settling of every segment, the wake-up and a code change double with it.

## The change

The bank's capacitance is split. Half of it stays on the four bank nodes (7.4 pF each, circuits/bb_bank.sp), and the other half sits on the group lines, ahead of the crossbars, with a resistor between each group line and its crossbar (circuits/group_filter.sp). Each slice has its own share: 0.51 pF from each of its group's four lines to ground and a 1.94 kohm res_high_po in series. A group of weight w has w shares, so the groups scale 1:2:4:8 with matched units. Each group's mixers now charge their own capacitors at the LO rate, and the resistor with that capacitor (1 ns, 0.6 of an LO period at 600 MHz) keeps the other groups' ripple on the bank from reaching them. At baseband the two halves are in parallel, so the pole stays where it was: the model bench's two-node pole reads 35.98, 29.56 and 41.70 MHz at tt, ss_cold and ff_hot (CI run of 0836175) against 36.6, 30.3 and 41.1 MHz before (CI run of 7b02b7d).

The filter resistance sets the isolation. In the ideal-switch model, with half the capacitance on the group lines:

| Share resistor | Agreement | Outer ring, RMS |
|---|---|---|
| 150 ohm | 0.790 deg, 0.088 dB | 1.42 deg |
| 600 ohm | 0.486 deg, 0.061 dB | 0.93 deg |
| 1.2 kohm | 0.130 deg, 0.019 dB | 0.27 deg |
| 1.8 kohm | 0.042 deg, 0.007 dB | 0.09 deg |
| 2.4 kohm | 0.017 deg, 0.003 dB | 0.05 deg |
| 3.6 kohm | 0.004 deg, 0.001 dB | 0.03 deg |

A small resistor makes things worse than no filter, since the group capacitors then only add ripple of their own. With a quarter or three quarters of the capacitance on the group lines it reads 0.266 and 0.119 degree at 1.2 kohm, against 0.130 with half, and three quarters reads 0.017 degree at 2.4 kohm as half does, so the split matters little once it is past a quarter, and half is kept. A 2 kohm mixer switch without a filter reads 0.156 degree for 2.2 dB less gain.

The same filters in the CI's own tt phase folder of 93529b2 (extracted array, -40 dBm, the 60 ns bench of that commit, scratch runs read by tools/phase_readings.py) read:

| Share resistor | Agreement | Outer ring, RMS |
|---|---|---|
| none, as built then | 0.307 deg, 0.055 dB | 0.99 deg |
| 1.8 kohm | -0.020 deg, 0.007 dB | 0.14 deg |
| 2.4 kohm | -0.030 deg, 0.006 dB | 0.14 deg |
| 3.6 kohm | -0.039 deg, 0.004 dB | 0.13 deg |

The outer ring drops with the agreement, so most of the 1 degree that it read before was this interaction too. The resistor is the cost: it sits in the baseband signal path, so it makes noise and a little gain loss. The noise bench, which carries it as 0.2 of its value behind the 25% mixer, reads 8.13 dB at tt against 7.84 dB without it, and the element bench reads 12.24 dB of conversion gain at tt against 12.47 dB (CI runs of 0836175 and 7b02b7d). The built share is 1.94 kohm (res_high_po 1 um by 4.8 um), just above the 1.8 kohm run, which already leaves the agreement under a tenth of the gate. On the built bench (80 ns segments, a scratch run at tt on e2a92a3), a 1.19 kohm share (l 2.5 um) reads 0.025 degree and 0.017 dB, with the outer ring at 0.221 degree RMS, against -0.010 degree, 0.007 dB and 0.145 degree as built, for 0.11 dB less noise; the share was kept and the noise bought back in the slice (design note on the group filters' gain and noise).

## Results

The phase bench as built (80 ns segments, the tone 25 MHz below the LO, both tones at -40 dBm, extracted array) reads, in the clean-clone CI run of 147adf8, whose LNA feedback resistor and bank bias buy back the filters' gain and noise (design note on the group filters' gain and noise):

| Run | Agreement | Outer ring, RMS | Fit residue |
|---|---|---|---|
| tt | -0.010 deg, 0.007 dB | 0.159 deg | 0.008 deg |
| ss_cold | 0.012 deg, 0.003 dB | 0.161 deg | 0.009 deg |
| ff_hot | 0.045 deg, 0.008 dB | 0.138 deg | 0.032 deg |
| ten samples at tt | -0.027 to 0.072 deg, 0.002 to 0.014 dB | 0.143 to 0.235 deg | 0.008 to 0.017 deg |

The CI run of 0836175, with the filters and the slice before that, read -0.010, 0.013 and -0.079 degree and 0.007, 0.003 and 0.010 dB at tt, ss_cold and ff_hot, -0.039 to 0.020 degree and 0.002 to 0.013 dB over the samples, and the outer ring 0.106 to 0.256 degree. So the agreement holds 0.2 degree and 0.035 dB with room at every corner and in every sample, and the outer ring sits at about a fifteenth of the 2.5 degree row. With every window 10 and 30 ns earlier the tt readings of 147adf8 move by at most 0.019 degree in the agreement and 0.011 degree in the outer ring (tools/phase_readings.py on the CI's tt record). ss_cold, whose pole is lowest, moves 0.11 degree and 0.23 degree at 30 ns, and ff_hot swings 0.045, 0.101 and -0.115 degree because of the part of its record that the segments do not repeat (design note on the phase bench cost), so only tt is settled by that measure. The other rows of 0836175 are in the design note on the group filters' gain and noise (Result). The filters cost 0.22 dB of conversion gain at tt (12.24 against 12.47 dB) and 0.29 dB of the noise estimate (8.13 against 7.84 dB), and the wake-up is 2 to 6 ns shorter. The slice has since bought both back, with a longer LNA feedback resistor and a lighter bank bias (design note on the group filters' gain and noise).

## Attempts before the change

| Attempt | Change | Agreement at tt | Why it was not kept |
|---|---|---|---|
| 1 | both tones at -40 dBm, the small-signal level | 0.295 deg, 0.050 dB (reltol 3e-4); 0.307 deg, 0.055 dB (5e-4) | kept; the gate still missed by 0.01 deg and 0.005 dB |
| 2 | a grounded metal2 shield between every two group outputs of the drawing, DRC and LVS clean; in its extraction the neighbouring lines of different groups couple by 0.2 to 2.5 fF against 18.5 to 34.4 fF | 0.301 deg with every coupling between group lines grounded in the netlist, against 0.295 | no gain, and 15 um more array height, so the drawing was not simulated |
| 3 | every coupling of the LO lines or of rf_in taken out (grounded in the netlist) | 0.316 and 0.295 deg | no gain, so no drawing of those lines was tried |
