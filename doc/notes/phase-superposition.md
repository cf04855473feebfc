# Phase bench: superposition gate and rotation asymmetry

Symptom: the phase bench at tt prints no figure, because the direct run of code 0x41 differs from the superposition of the thirteen group segments by more than the gate of 0.3 degree and 0.05 dB. Evaluated without the gate, the same records give an RMS phase error of the outer ring well above the 2.5 degree row.

| Attempt | Change | Gate (phase, gain) | RMS phase error, outer ring | RMS gain error | Worst S11 of the 14 segments |
|---|---|---|---|---|---|
| 1 | bb_bank 7.2 pF a node (pole near 41 MHz) | 1.27 deg, 0.23 dB | 5.17 deg | 2.05 dB | -19.7 dB |
| 2 | bb_bank 14.8 pF a node (pole near 21 MHz) | 0.73 deg, 0.19 dB | 3.75 deg | 1.54 dB | -19.6 dB |
| 2, sign-off run | the same, with the pfet lengths of the power-down fix | 0.75 deg, 0.18 dB | 3.68 deg | 1.52 dB | -19.1 dB |
| 2, in band | the same circuit with the vbp bypass and the powered-down lo_sync, on the port reference, phase tone 10 MHz below the LO | 1.77 deg, -0.011 dB | 5.66 deg | 1.50 dB | -21.0 dB |

The first three rows are phase bench runs at tt (signoff sim, no mismatch) with the phase tone 50 MHz below the LO and gains referred to rf_in. The in-band row is the phase bench as it now stands, with gains on the port reference and 20 ns windows fitted over whole LO periods; at ss_cold and ff_hot it reads 1.45 deg and 0.058 dB, and 1.59 deg and -0.016 dB on the gate, 5.05 and 4.98 deg RMS without it, with S11 of -18.5 and -23.0 dB at worst. These are from the sign-off run that .ci/run makes. With attempt 2 the other corners read 0.48 deg and 0.15 dB on the gate, 2.90 deg RMS and -16.9 dB worst S11 at ss_cold, and 0.97 deg and 0.18 dB, 3.83 deg RMS and -20.8 dB at ff_hot. The figures without the gate were computed from the same records with the bench's own measurement functions.

Diagnosis so far:
- The gate misses by about the same amount with both tones at -40 dBm instead of -30 dBm (1.15 deg and 0.24 dB with 7.2 pF, 0.62 deg and 0.21 dB with 14.8 pF), so the effect is linear, not compression.
- A coupling cap of 10 pF in place of 2 pF changed the gate miss only from 0.75 to 0.70 deg (four-segment run, below), so the coupling cap's memory is not the cause.
- A four-segment version of the bench with the phase tone 10, 25 and 50 MHz below the LO (14.8 pF) gave 1.05, 1.15 and 0.75 deg, so the offset frequency is not the cause either.
- Each group's response at rotation r, recovered from its segment as D/(j^r - 1), is not j^r times its response at rotation 0. The estimate of |H[g][0]| is about 0.90 of nominal from r = 1, 1.01 from r = 2 and 1.12 from r = 3, with 2 to 9 degrees of phase, and the asymmetry is largest for the 1-slice group. A turn of +90 degrees and one of -90 degrees are therefore not alike.
- In a model at the baseband frequency alone, a crossbar that only permutes the mixer outputs gives exactly j^r, whatever the node coupling, as long as every slice is the same for each phase. The asymmetry must then come from the LO-rate ripple on the baseband nodes (about 2 pi f_BB / f_LO, or 20%, of the swing), whose coupling does change with a turn of one group. Note also that a segment's difference D is a small difference of two large vectors, so an error of 0.5% of the whole vector is an error of 7% on the 1-slice group.

- With the bank and the baseband load replaced by ideal 0 V sources, so that the four node currents are read in place of voltages (a scratch diagnostic, four-segment version, 50 MHz offset, tt), the direct code agrees with superposition within 0.21 degree and 0.015 dB, inside the gate. The miss therefore comes from the baseband voltage swing that the slices see through their mixers, which a virtual-ground baseband would remove.

The review of the first cut traced the miss to the coupling of the slices through their shared input (design review R14): the response goes as C (1 + beta |C|^2), which superposition turns into several degrees. The in-band row agrees with that prediction (about 5.8 degrees RMS and a 1.7 degree gate miss). The attempt to remove the curvature with an isolation buffer in each slice is in the design note on the slice isolation buffer. The gate stays at 0.3 degree and 0.05 dB.

## Start of the bench and position of the windows

Symptom: with the drawn array, the CI run of 2026-12-19 read the agreement at ss_cold as 0.62 degree against 1.17 degree at tt and 1.24 degree at ff_hot, although the curvature is largest where the gain is highest.

Cause: the bench released pd at 5 ns and read segment 0, the baseline of every superposed code, from 162 to 182 ns, while vbp comes within 10 mV of its final value only at 165 ns at ss_cold. Segment 0 was therefore read on a bias that was still moving.

Fix: the bench holds pd low from the operating point on and starts its first segment at 30 ns. It then reads 1.13 degree and -0.043 dB at ss_cold and 1.33 degree and -0.064 dB at tt (signoff sim, extracted array, with the tanh bench clock, which alone moves the agreement at ss_cold by 0.01 degree). A reference deck with only the four codes that the agreement takes (0x00, 0x01, 0x40, 0x41), pd low from the operating point, 300 ns before the first segment and 200 ns of settling in each, reads 0.79 to 1.15 degree and -0.066 to -0.009 dB at ss_cold and 1.07 to 1.38 degree and -0.081 to -0.035 dB at tt as its windows are moved back by 0 to 120 ns. The spread follows the position of the 20 ns window on the 100 ns period of the 10 MHz tone, and a ramp or a 20 MHz term added to the fit does not take it out, so the agreement carries about 0.17 degree and 0.03 dB either way from where its windows fall (design review E3).
