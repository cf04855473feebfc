# Phase bench at the ends of the band

Sign-off runs the phase bench at LO 600 MHz only. `make phase-band` runs the same deck at LO 400 and 800 MHz at tt, ss_cold and ff_hot, with the match tone at the LO, and records the superposition agreement, the outer-ring RMS error, the fit residue and the worst S11 of each run in doc/data/phase_band.csv. Each run is read with the bench's own windows and with every window 10 and 30 ns earlier, on the same waveform. The record holds the agreement within 0.2 degree and 0.035 dB at every corner, at both ends and at every window position, and the script names every run and shift that misses it.

## Segments and windows

The deck takes the segment and the window in LO periods (nseg, nwindow), 48 and 8 by default. At the ends of the band they are set so that the segment and the window keep about the times of the sign-off bench:

| LO | Segment | Window | Tone offset | Settling | Settling left at -30 ns |
|---|---|---|---|---|---|
| 400 MHz | 32 periods, 80 ns | 5 periods, 12.5 ns | 25 MHz | 65.5 ns | 35.5 ns |
| 600 MHz (sign-off) | 48 periods, 80 ns | 8 periods, 13.3 ns | 25 MHz | 64.7 ns | 34.7 ns |
| 800 MHz | 64 periods, 80 ns | 10 periods, 12.5 ns | 25 MHz | 65.5 ns | 35.5 ns |

Every segment holds whole periods of the LO and of both tones, and every window whole periods of the LO and the match tone. The window stays near a third of a baseband period (0.31 at both ends), as the design note on the phase bench cost asks. At 800 MHz the sign-off's 48 periods would be a 60 ns segment with 18 ns of settling left after a 30 ns shift, close to the 14.7 ns at which the 60 ns bench read 3.09 degree (design note on the phase bench cost), so that end gets 64 periods. At 400 MHz 48 periods would be a 120 ns segment, 1.5 times the cost of a run, and 80 ns settle there: with 16-period windows the ff_hot run below reads its gain at 0 and -10 ns within 0.002 dB, with only 28 ns of settling before the earlier window. Every run simulates 1131 ns, as at sign-off.

With both parameters at their defaults the deck is the sign-off deck. ngspice's expanded listing of the deck before and after the change, at the defaults, differs only in its line numbers, and post_phase.py prints the same figures from a record as before.

## Result at tt, 800 MHz

The run of the working tree on f1a6408 (`make phase-band PHASE_BAND_FLAGS="--corners tt --lo-mhz 800 --jobs 1"`, 63,396 time points, 736 s of CPU time) reads:

| Windows | Agreement | Outer ring, RMS | Fit residue | Worst S11 |
|---|---|---|---|---|
| as built | -0.042 deg, 0.009 dB | 0.219 deg | 0.020 deg | -19.9 dB |
| 10 ns earlier | -0.086 deg, 0.025 dB | 0.290 deg | 0.014 deg | -19.9 dB |
| 30 ns earlier | -0.011 deg, -0.001 dB | 0.288 deg | 0.016 deg | -19.8 dB |

The whole target was first run on f1a6408's circuits (`make phase-band PHASE_BAND_FLAGS="--jobs 3"`, both frequencies side by side on six cores, about 15 minutes), with the first LO generator. It missed its bar in three places: ff_hot at 400 MHz 10 ns earlier (0.044 dB), ss_cold at 800 MHz 30 ns earlier (0.773 degree and -0.044 dB, the LO drive of design review R43), and ff_hot at 800 MHz at the bench's own windows (-0.261 degree). With the rebuilt LO generator (the same target on the circuits of 7bab156, in a scratch copy of the project, 13 minutes) it misses in two: ff_hot at 400 MHz 30 ns earlier (0.037 dB, below) and ss_cold at 800 MHz 30 ns earlier (0.211 degree, with a fit residue of 0.032 degree there and 0.004 degree at the bench's own windows). The datasheet gives every figure.

## Gain agreement at ff_hot, 400 MHz

### Symptom

At ff_hot with the LO at 400 MHz the gain part of the agreement misses the record's 0.035 dB. The bench as set above (signoff sim of sweeps/phase_band.toml at ff_hot, flo 400 MHz, 32 and 5 periods, run in build/phase_band/ff_hot_400, 700 s of CPU time) reads 0.029, 0.044 and 0.021 dB with the windows as built, 10 and 30 ns earlier, and -0.026, 0.129 and -0.115 degree. The outer ring reads 0.53 degree RMS, against 0.14 degree at ff_hot and 600 MHz (clean-clone CI run of 147adf8).

### Cause

The gain figure has two parts. A steady part of about 0.03 dB comes from the circuit, and a part of about 0.015 dB that moves with the window position comes from the short window.

Longer windows on the same record, each ending where the bench's own ends, take the moving part out. From 8 to 20 LO periods (20 to 50 ns) the gain reads 0.027 to 0.037 dB at both window positions, and the phase 0.02 to 0.10 degree. The fit is not the cause either. Fitting the products at the LO plus and minus the baseband tone as well moves the figure by 0.002 dB, and fitting the raw record with the first four LO harmonics in place of the LO-period average moves it by 0.006 dB. Over 50 ns windows of the settled segments, a fit of the tone, its image, DC and a slow trend leaves 0.06% to 0.09% of the tone, with no line in it, so the 0.35% between the direct code and its superposition sits in the settled response itself.

Two more runs of the same bench at ff_hot and 400 MHz place it:

| Run | Agreement, bench windows at 0 / -10 / -30 ns | Gain with 16-period windows at 0 / -10 ns | Outer ring, RMS |
|---|---|---|---|
| as built, -40 dBm | 0.029 / 0.044 / 0.021 dB | 0.031 / 0.029 dB | 0.53 deg |
| both tones at -46 dBm | 0.040 / 0.005 / 0.091 dB | 0.040 / 0.029 dB | 0.35 deg |
| group-line resistors twice as long, -40 dBm | -0.014 / -0.025 / -0.006 dB | 0.004 / 0.003 dB | 0.10 deg |

The -46 dBm run is the same signoff sim with prf_dbm at -46 (build/phase_band/ff_hot_400_m46, 576 s). The steady part does not fall with the level, so it is no product of the tones. It goes away when the group-line resistors are doubled (a scratch copy of the ff_hot run folder with each share resistor at 1 by 9.6 um, build/phase_band/ff_hot_400_r2, 567 s), and the outer ring drops by five times with it. So the 1 ns group-line filters pass enough of the other groups' LO-rate ripple at 400 MHz that a group's gain again depends on the other groups' rotations, as in the design note on the phase superposition gate. The LO-rate ripple on the bank (the RMS of the baseband less its LO-period average) is 0.26 of the tone at ff_hot and 400 MHz against 0.12 at tt and 800 MHz. At 400 MHz each quarter of the LO period is 1.5 times longer, so a mixer can move up to 1.5 times the charge onto its lines in it, and the filter attenuates the ripple at the LO rate less (0.37 of it at 400 MHz, 0.26 at 600 MHz).

The moving part belongs to the bench. A window of a third of a baseband period amplifies whatever the fit leaves, and at -46 dBm it grows to 0.09 dB as the leftover stays the same size against a smaller tone. At tt and 800 MHz it moves the gain by 0.016 dB between window positions. It is the sign-off bench's own trade between window length and settling. A 16-period window at 400 MHz holds the reading within 0.004 dB between positions, but it leaves 8 ns of settling after a 30 ns shift in an 80 ns segment, so the record keeps the sign-off window.

### Proposal

Double the group-line share resistor, from 1.94 to 3.9 kohm (res_high_po 1 um by 9.6 um, circuits/group_filter.sp). In the scratch run it takes the ff_hot agreement at 400 MHz to 0.003 dB and 0.02 degree with long windows, and the outer ring from 0.53 to 0.10 degree. It costs 0.34 to 0.41 dB of conversion gain over the fourteen segments of that run. The noise bench carries the resistor in the signal path, and 1.94 kohm already cost 0.29 dB of the noise estimate at tt (design note on the phase superposition gate), so twice the resistor can be expected to cost about 0.3 dB more. The resistors take twice the area, and the group-line filter's corner moves from 160 to 80 MHz, so the wake-up and the two-node pole need to be checked again. The noise, element, model and wake-up benches were not run with the longer resistor.
