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

## Coherent segments

The bench steps its code every 80 ns: 2 ns with the crossbar open, 58 ns of settling and a 20 ns window at the end of the segment. The phase tone sits at 587.5 MHz, so the baseband tone is at 12.5 MHz, inside the baseband pole at every corner, and one segment is exactly one period of it.

| Tone | Frequency | Periods a segment | Periods a window |
|---|---|---|---|
| LO | 600 MHz | 48 | 12 |
| Phase tone | 587.5 MHz | 47 | 11.75 |
| Match tone | 600 MHz | 48 | 12 |
| Baseband tone | 12.5 MHz | 1 | 0.25 |

A window still holds only a quarter of a baseband period, so the fit of the tone, its image and DC leaks the products at two and three times the baseband frequency and the settling tail into the tone. With the earlier 82 ns segments and the 590 MHz tone, each window fell at a different phase of the 100 ns beat, so the leak changed from segment to segment and did not cancel in the superposition. Now every window sees every tone and product at the same phase. The leak is the same in every segment, and the part of it that follows the code linearly drops out of the superposition. The first segment still starts at 30 ns and the run is 1150 ns long (1178 ns before). Settling is 2 ns shorter than before, about 7.6 time constants of the 21 MHz pole.

The post script refuses a record whose segment period (t_segment in the parameter file) is not a whole number of periods of the LO, the phase tone and the match tone, or whose windows are not spaced by exactly that period. Both are checked to 1e-5 of a period, and the error names the parameter file. The old timing fails on its 49.2 LO periods a segment.

The unit tests of the phase post script build a record from group responses that add by construction: the tone, its image, the match tone's DC, products at two and three times the baseband tone, a tail at the bank pole after each crossbar close, and LO ripple. We slide the whole schedule over one segment period in eight steps. With 80 ns segments the direct code agrees with its superposition within 0.003 degree and 0.001 dB at every step, against a test bound of 0.02 degree and 0.005 dB. The same record with the old timing reads from -0.128 to +0.109 degree and from -0.013 to +0.040 dB, and it holds within 0.005 degree only once the products and the tail are taken out.

Two runs at tt show the same on the element (signoff sim, the first drawing of the extracted slice array, scratch runs run-tt and run-tt-half). The second has its first segment 40 ns later, which moves every window by half a baseband period.

| Run | First window | Agreement, phase | Agreement, gain | Worst S11 |
|---|---|---|---|---|
| run-tt | 90 ns | 1.2038 deg | -0.0408 dB | -16.83 dB (0x80) |
| run-tt-half | 130 ns | 1.2035 deg | -0.0402 dB | -17.05 dB (0x80) |

The two readings agree within 0.0003 degree and 0.0006 dB. With 82 ns segments the scratch reference deck moved by about 0.17 degree and 0.03 dB either way. The gate still misses at 1.20 degree, which is the curvature of the shared input and not the windows. On the redrawn array the CI run of 06503f9 reads the agreement as 0.996, 0.360 and 1.129 degree and -0.061, -0.028 and -0.063 dB at tt, ss_cold and ff_hot.

## Match tone and S11

The match tone stays at exactly 600 MHz during the phase windows. It comes out at DC in the baseband, where the fit takes it out, and it is coherent with the segments like every other tone. Two more scratch runs at tt check that it does not disturb the agreement (signoff sim, the first drawing of the extracted slice array). With the match tone inverted (run-tt-flip) the agreement reads 1.2179 degree and -0.0406 dB, and without the match tone (run-tt-nomatch) 1.2051 degree and -0.0414 dB, so the match tone moves it by 0.014 degree and 0.001 dB at most.

S11 is read in the same windows, from the fit of rf_in and the port current at 600 MHz. The fit cannot tell the match tone from two other parts of rf_in. The first is the LO feedthrough, which sits at exactly 600 MHz and reaches the port as a wave of 1.6 to 1.7% of the match tone's incident wave, fairly even over the codes. The second is what the phase tone returns to rf_in near 600 MHz, about 0.2 to 0.35% of the incident wave, which the 20 ns fit does not separate from 600 MHz. That part moves with where the window falls on the baseband beat, so the two window positions read different S11 (table below). The difference of run-tt and run-tt-flip holds the match tone's response alone, and its ratio of voltage to current is the S11 without either part.

| Segment code | run-tt | run-tt-half | Without feedthrough (run-tt and run-tt-flip) |
|---|---|---|---|
| 0x00 | -26.43 dB | -25.24 dB | -24.59 dB |
| 0x01 | -24.93 dB | -24.08 dB | -23.80 dB |
| 0x02 | -23.52 dB | -22.91 dB | -22.88 dB |
| 0x03 | -24.99 dB | -24.09 dB | -23.83 dB |
| 0x04 | -23.67 dB | -23.04 dB | -22.99 dB |
| 0x08 | -21.26 dB | -21.01 dB | -21.16 dB |
| 0x0c | -23.75 dB | -23.08 dB | -23.04 dB |
| 0x10 | -21.91 dB | -21.58 dB | -21.69 dB |
| 0x20 | -18.42 dB | -18.51 dB | -18.68 dB |
| 0x30 | -21.99 dB | -21.61 dB | -21.74 dB |
| 0x40 | -20.87 dB | -20.67 dB | -20.84 dB |
| 0x80 | -16.83 dB | -17.05 dB | -17.20 dB |
| 0xc0 | -20.88 dB | -20.68 dB | -20.85 dB |
| 0x41 | -21.06 dB | -20.83 dB | -21.00 dB |

The bench keeps its single run and reads S11 with both parts in it. Taking the feedthrough out needs a second reading of each code with the match tone changed, which doubles the bench, and the part of rf_in that does not follow the match tone varies too much over the codes (by 0.38% of the incident wave about its mean) to be taken out by one reading elsewhere. A window before the first segment, with the crossbar still open, reads 3 to 6% and moves with its position, so it does not stand for the segments either. The error on the worst code is set by the phase of the feedthrough against the match tone. At tt it makes the bench read -16.83 dB where the match tone alone gives -17.20 dB, and a feedthrough of 1.7% against the worst code's reflection of 0.138 could move that reading by about 1 dB either way. The specification's -10 dB leaves 6.8 dB of margin on the figure without feedthrough.
