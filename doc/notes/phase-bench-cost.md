# Phase bench cost

Symptom: the clean-clone CI run of ddac73f on an idle 8-core machine took 6896 s, at the 120-minute landing limit. The phase bench's thirteen runs (three corners and ten mismatch samples at tt) were 636 of its 800 core-minutes, 45 to 57 minutes each. One run simulated 1150 ns, fourteen 80 ns segments after a 30 ns lead, at reltol 3e-4, and took 78,931 time points at tt (signoff sim, scratch run).

Cause: a run's cost is its time points, and the points are set by the solver, not by a step ceiling. Between the clock edges the time step sits near 20 ps, where the truncation error at reltol 3e-4 holds it, and the edges of the bench clock, the divider and the LO phases add about 40% more. Of the 80 ns segment, 58 ns were settling, and the chip's lo_sync, which only starts the divider, switched on every bench-clock edge of the run.

## Levers, measured

Each lever was measured on the first 130 ns of the phase deck at tt on the extracted array (signoff sim's run folder, one edit each, run by ngspice side by side with the others of its batch). Times compare within a batch only, since the machine's load differed between batches.

| Batch | Change | Time points | CPU time |
|---|---|---|---|
| 1 | as landed (reltol 3e-4, step ceiling 20 ps) | 8893 | 219 s |
| 1 | step ceiling 50 ps | 8869 | 240 s |
| 1 | reltol 1e-3 | 6660 | 152 s |
| 1 | gear integration at reltol 3e-4 | | slower than 219 s, stopped |
| 1 | lo_sync pin driven by the bench's lo_run inverter | 7992 | 179 s |
| 2 | the same, and reltol 5e-4 | 7092 | 149 s |
| 2 | the same, and gear at reltol 1e-3 | 7396 | 169 s |
| 3 | lo_sync pin from the bench, reltol 3e-4 | 7992 | 261 s |
| 3 | the same with reltol 1e-3 and trtol 2.1 | 7992 | 272 s |
| 4 | the 60 ns bench below, reltol 3e-4 | 8030 | 278 s |
| 4 | the same, step ceiling 50 ps | 7821 | 306 s |

A larger step ceiling and gear integration do not make the bench cheaper, and a looser Newton tolerance at the same truncation tolerance (reltol 1e-3 with trtol 2.1) takes the same steps at the same cost, so the truncation tolerance alone sets the cost of the record. Driving the element's lo_sync pin from the bench takes 10% of the points and 18% of the time out.

## The bench as built

The bench now simulates 851 ns: a 10 ns lead and fourteen 60 ns segments (2 ns open, 44.7 ns settling, a 13.3 ns window of 8 LO periods), at reltol 5e-4, with the element's lo_sync pin on the bench's lo_run inverter. The segment holds 36 LO periods, 35 periods of the 583.33 MHz phase tone and 36 of the match tone, so the windows stay coherent. The codes run in an order where each code moves the baseband vector by at most 8/15 of full scale from the one before, and the four codes that the agreement reads follow steps of 1/15 to 6/15. In the order of the plan the direct code followed a step of 17/15 of full scale (from 0xc0) and code 0x00 the start from zero. Since echo writes six digits, the deck writes the phase tone with print, and the run ends 1 ns after the last window.

One run at tt takes 46,552 time points against 78,931, and 1299 s of CPU time against 2545 s for the landed bench in the same batch of runs, so the bench costs 0.51 of what it did. In the clean-clone CI run of 7b02b7d its thirteen runs took 21.5 to 26.0 CPU minutes each (25.3 at tt), against 43.0 to 59.9 (53.9 at tt) in the CI run of 474f42d.

## Accuracy

Every reading below is at tt on the extracted array, read without the gate by tools/phase_readings.py from signoff sim run folders, or from copies of them with one edit run by ngspice (scratch runs).

| Bench | Tones | Agreement | Outer ring, RMS | Fit residue |
|---|---|---|---|---|
| landed (80 ns, reltol 3e-4) | -30 dBm | 0.465 deg, 0.054 dB | 0.93 deg | 0.019 deg |
| landed, every window 10 ns earlier | -30 dBm | 0.369 deg, 0.034 dB | 0.90 deg | 0.023 deg |
| 60 ns, 20 ns window, codes in the plan's order, reltol 3e-4 | -40 dBm | 0.261 deg, 0.052 dB | 0.84 deg | 0.056 deg |
| the same, every window 10 ns earlier | -40 dBm | 0.708 deg, 0.109 dB | 1.36 deg | 0.290 deg |
| as built, reltol 3e-4 | -40 dBm | 0.295 deg, 0.050 dB | 1.01 deg | 0.024 deg |
| as built, reltol 3e-4, every window 10 ns earlier | -40 dBm | 0.284 deg, 0.063 dB | 1.00 deg | 0.024 deg |
| as built (reltol 5e-4) | -40 dBm | 0.307 deg, 0.055 dB | 0.99 deg | 0.025 deg |
| as built, every window 10 ns earlier | -40 dBm | 0.288 deg, 0.065 dB | 1.00 deg | 0.025 deg |

With the codes in the plan's order, 38 ns of settling left a tail that moved the agreement by 0.45 degree when the windows were moved 10 ns into it. In the order as built, the same move changes the agreement by 0.012 to 0.019 degree and the outer ring by 0.01 degree. A run at reltol 3e-4 reads the agreement 0.012 degree and the outer ring 0.021 degree away from one at 5e-4. The fit residue, the RMS of what the fit of the tone, its image and DC leaves in a window against the tone, is the bench's printed residue_deg. It stays at 0.024 to 0.025 degree from -50 to -36 dBm, so it scales with the tone and is not a numerical floor of fixed size.

At -40 dBm the landed bench reads the agreement 0.286 degree and 0.040 dB and the outer ring 0.77 degree RMS (reltol 3e-4), so the two benches agree on the agreement within 0.021 degree but not on the outer ring, which the bench as built reads 0.22 degree higher. The difference follows the order of the codes: the same 60 ns timing in the plan's order reads 0.72 degree RMS (design note on the phase superposition gate). It is not yet placed.

The landed bench at -30 dBm is in the large-signal range of the element, where the agreement moves with where the windows fall (0.465, 0.369 and 0.440 degree with every window 0, 10 and 20 ns earlier), because products that do not follow the code linearly leak into the fit by an amount that depends on the window. The new bench reads 0.343 degree there.

## Level

`make level-sweep` runs the bench as built at tt with both tones at -50, -46, -40, -36, -30 and -20 dBm and records the figures without the gate (doc/data/phase_level_tt.csv). From -50 to -36 dBm the agreement reads 0.286 to 0.307 degree and 0.048 to 0.055 dB and the outer ring 0.99 to 1.03 degree RMS, and from -40 to -46 dBm they move by 0.022 degree, 0.006 dB and 0.009 degree. At -30 dBm the agreement reads 0.331 degree and the outer ring 1.20 degree, and at -20 dBm 1.80 and 3.73 degrees. The bench reads its rows at -40 dBm, the highest level of the flat part, where the fit residue is 0.025 degree, so the -30 dBm figures are large-signal figures.
