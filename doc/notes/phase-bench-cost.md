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

## The 60 ns bench

The bench that closed R30 simulated 851 ns: a 10 ns lead and fourteen 60 ns segments (2 ns open, 44.7 ns settling, a 13.3 ns window of 8 LO periods) with the phase tone 16.7 MHz below the LO, at reltol 5e-4, with the element's lo_sync pin on the bench's lo_run inverter. The codes run in an order where each code moves the baseband vector by at most 8/15 of full scale from the one before (benches/schedule.py), since the window still holds a tail of that step. One run at tt took 46,552 time points against 78,931, and 1299 s of CPU time against 2545 s for the bench before it in the same batch of runs. In the clean-clone CI run of 7b02b7d its thirteen runs took 21.5 to 26.0 CPU minutes each, and 11.2 to 12.8 (12.4 at tt) in a clean-clone CI of 93529b2 on the idle machine of the CI run of 0836175 (2217 s and 238 core-minutes in all).

## The bench on the group-line filters

The group-line filters leave the pole where it was (design note on the phase superposition gate), but the readings must also stay put when every window moves 10 and 30 ns earlier. With 44.7 ns of settling a 30 ns move leaves 14.7 ns, and the bench of 93529b2 read its tt agreement 3.09 degree there. The bench therefore settles longer, and its tone sits two segment rates below the LO:

| Bench at tt | Segment | Tone offset | CPU time, same batch | Agreement at 0 / -10 / -30 ns | Outer ring at 0 / -10 / -30 ns |
|---|---|---|---|---|---|
| 93529b2, bank as built then | 60 ns | 16.7 MHz | 352.8 s | 0.307 / 0.288 / 3.089 deg | 0.99 / 1.00 / 2.28 deg |
| filters, 54 LO periods | 90 ns | 11.1 MHz | 476.9 s (1.35) | -0.000 / 0.001 / 0.002 deg | 0.110 / 0.126 / 0.134 deg |
| the same, with device bypass | 90 ns | 11.1 MHz | 414.9 s (1.18) | 0.177 / 0.103 / 0.331 deg | 0.41 / 0.23 / 0.27 deg |
| filters, 48 LO periods | 80 ns | 12.5 MHz | | -0.013 / -0.010 / 0.047 deg | 0.122 / 0.140 / 0.187 deg |
| filters, 48 LO periods, as built | 80 ns | 25 MHz | see below | -0.010 / -0.020 / -0.009 deg | 0.145 / 0.153 / 0.143 deg |

The 80 ns segment at 12.5 MHz is a scratch run of an earlier filter (2.4 kohm shares) with its readings taken from a copy of its record, so it has no CPU time of its own here. Device bypass raises the fit residue from 0.003 to 0.027 degree and moves the agreement by 0.18 degree, so it stays off.

The 90 ns bench with the tone 11.1 MHz off read the ff_hot agreement 0.843 degree and 0.064 dB, and 0.009 and 0.273 degree with the windows 10 and 30 ns earlier (signoff sim scratch run). Its 13.3 ns window held a seventh of a baseband period, where the fit cannot tell the tone from its image well, and it amplified a small part of the ff_hot record that the segments do not repeat: the fit residue reads 0.037 degree at ff_hot against 0.003 at tt, and each segment's phase moved by up to 0.9 degree with the window position. reltol 3e-4 did not take it away (0.825 degree), and neither did the match tone taken out of the 80 ns bench at ff_hot (fit residue 0.022 to 0.031 degree). The same part was in the bench of 93529b2 at ff_hot (fit residue 0.031 degree, agreement 0.201, 0.699 and 0.295 degree with the windows 0, 5 and 10 ns earlier), so it is not the filters'. Its source is not placed. With the tone 25 MHz off the window holds a third of a period, and in the 80 ns bench at ff_hot the agreement reads -0.079, -0.024 and -0.064 degree with the windows 0, 10 and 30 ns earlier, and the outer ring 0.11, 0.10 and 0.25 degree.

## The bench as built

The bench simulates 1131 ns: a 10 ns lead and fourteen 80 ns segments (2 ns open, 64.7 ns settling, a 13.3 ns window of 8 LO periods), at reltol 5e-4, with the element's lo_sync pin on the bench's lo_run inverter. The segment holds 48 LO periods, 46 periods of the 575 MHz phase tone and 48 of the 600 MHz match tone, so every window sees every tone and product at the same phase (design review R25). The code order is the one of the 60 ns bench. Since echo writes six digits, the deck prints the phase tone and every window start with twelve.

One run at tt takes 61,911 time points against 46,612 for the 60 ns bench of 93529b2, and 818.8 s of CPU time against 639.4 s for that bench, the two run side by side on this machine while it was also running other simulations (1.28). The same pair read 1.31 with two runs at once and 1.48 with five runs at once. The CPU time of one run moves by a factor of two with the load and the host, so only such pairs compare. In the clean-clone CI run of 0836175 on the same otherwise idle 8-core machine the thirteen runs took 13.4 to 16.9 CPU minutes each (15.5 at tt), 199 core-minutes in all, and the whole run 2650 s against 2217 s for 93529b2.

## A 60 ns segment, tried and dropped

On the redrawn LO lines the landing CI of d8ea333 ran past the 120-minute limit, and on this machine the phase runs of e628590's clean clone took 33.6 to 40.5 CPU minutes each, so a shorter segment was tried: 36 LO periods (60 ns) with the tone two segment rates (33.3 MHz) below the LO and a window of 6 periods (10 ns, a third of a baseband period), which leaves 48 ns of settling, the deck's own nseg and nwindow set by `signoff sim signoff/piquad.toml phase --at nseg=36 --at nwindow=6` on d8ea333 and, for samples 4 to 10, the same run decks with their seeds. It took 0.75 of the CPU time of the 80 ns bench in the same batch (1644 against 2187 s at tt). Against the 80 ns bench of the same commit (the folders of a clean-clone CI run of d8ea333 on this machine, which was stopped after sample 5, and a scratch run of sample 8):

| Run | Agreement, 80 ns | Agreement, 60 ns | Outer ring, 80 / 60 ns |
|---|---|---|---|
| tt | -0.021 deg, 0.007 dB | 0.019 deg, 0.022 dB | 0.158 / 0.207 deg |
| ss_cold | 0.007 deg, 0.005 dB | -0.033 deg, 0.014 dB | 0.185 / 0.245 deg |
| ff_hot | -0.033 deg, 0.004 dB | 0.028 deg, 0.012 dB | 0.162 / 0.134 deg |
| sample 1 | -0.060 deg, 0.018 dB | -0.120 deg, -0.004 dB | 0.271 / 0.220 deg |
| sample 4 | 0.089 deg, 0.006 dB | 0.027 deg, 0.066 dB | 0.208 / not printed |
| sample 8 | 0.168 deg, 0.017 dB | -0.046 deg, -0.007 dB | 0.262 / 0.204 deg |

Sample 4 misses the 0.05 dB gate on the 60 ns bench, so the phase rows would have no value there. With every window moved 2, 5 and 10 ns earlier, its agreement read -0.057, -0.262 and -0.104 degree, and at ss_cold a 20 ns move (28 ns of settling) read 0.293 degree, against moves of 0.05 to 0.23 degree for the 80 ns bench over the same shifts. The window's cause and the settling's were not separated by a run; either way the shorter bench reads less steadily than the rows' 0.05 dB and 0.3 degree allow over mismatch. The bench keeps its 80 ns segment; the CI time is cut elsewhere (README, CI time).

## reltol 1e-3, tried and dropped

reltol 1e-3 takes about 30% of the CPU time out of the first 130 ns of the deck (Levers, measured), so the whole bench was run at it on the circuits of c1e33db (`signoff sim signoff/piquad.toml phase --corner tt,ss_cold,ff_hot --samples 0` on a scratch copy with that one edit, three runs side by side). At tt the superposition agreement read -0.482 degree and -0.095 dB, outside the 0.3 degree and 0.05 dB of the gate, so the phase rows would have no value there. ss_cold and ff_hot read 0.041 and 0.013 degree and -0.003 and 0.010 dB, with their outer rings at 0.130 and 0.140 degree. The bench stays at reltol 5e-4.

## Level

`make level-sweep` runs the bench as built at tt with both tones at -50, -46, -40, -36, -30 and -20 dBm and records the figures without the gate (doc/data/phase_level_tt.csv). On the built slice (LNA feedback resistor 2.82 kohm, run on 147adf8), from -50 to -36 dBm the agreement reads -0.012 to -0.006 degree and 0.001 to 0.010 dB and the outer ring 0.135 to 0.178 degree RMS, and from -40 to -46 dBm they move by 0.004 degree, 0.006 dB and 0.025 degree. At -30 dBm the agreement reads 0.002 degree and 0.019 dB and the outer ring 0.249 degree, and at -20 dBm 0.192 degree, 0.209 dB and 2.07 degree. The bench reads its rows at -40 dBm, where the fit residue is 0.008 degree; at -50 dBm it is 0.013 degree, so at the lowest level part of the residue no longer scales with the tone.

## CPU time in CI

CPU time is ngspice's own analysis time, which every deck prints with `rusage time` and `.ci/run` tabulates for every run (tools/bench_times.py). The table is from the clean-clone CI run of acea63c (`bash .ci/run` with CI=true and an empty HOME on an otherwise idle 8-core machine).

| Bench | Simulated | Runs in CI | CPU time of one run |
|---|---|---|---|
| element | 0.38 us | 3 | 7.1 min at tt (6.7 to 7.3) |
| phase | 1.13 us, at reltol 5e-4 | 13 (3 corners, 10 samples) | 20.0 min at tt (18.1 to 21.3) |
| wakeup | 0.44 us | 3 | 9.4 min at tt (8.3 to 9.7) |
| power | 0.25 us at LO 800 MHz | 1 | 4.8 min |
| model | 0.11 us element, slice-array and block runs | 3, and 6 for the two planted circuit faults | 2.4 min at tt (2.0 to 2.8) |
| lo_align | 0.23 us of 25 steps and about a dozen probes of 20 ns, four clock_gen and lo_sync | 3 | 9.0 min at tt (8.7 to 9.5) |
| array (slice_array) | 0.11 us | 3 | 3.0 to 3.3 min |
| bias_startup | | 3 | 1.5 to 1.7 min |
| follower_loop | two .ac sweeps of 30 injections and one reverse-transfer run of the extracted array | 3 | 0.5 min |
| startup | both input cases | 13 (3 corners, 10 samples at ss_cold) | 0.3 to 0.6 min |
| powerdown, stability, noise | | 5 | 0.5 min or less each |
| flow | OpenROAD on 2 threads | 1 | not an ngspice run |
| sequencer | Icarus, four element models, then the reset test | 1, and 1 for the planted logic fault | not an ngspice run; under a minute |

The run took 3498 s and 377 core-minutes of simulation, and ended with both configurations in SIGNOFF PASS and every planted fault caught. The sign-off stage of signoff/piquad.toml took 2985 s, and its planted faults 327 s more, because they rerun the model bench at every corner after the whole stage. The phase bench's thirteen runs took 254 core-minutes.

The clean clone of 147adf8 took 3057 s and 339 core-minutes on the same machine, with the phase bench at 20.4 CPU minutes at tt, so the host ran at about the same speed. Its sign-off stage was 381 s shorter. Since then lo_align runs at three corners at about twice its former cost (4.5 and 4.9 CPU minutes at two corners in 147adf8), and its three runs were the last of the stage. The ten start-up samples add about 4 CPU minutes. The run of acea63c ended 2 minutes inside the 60-minute CI bound, so a slower host would take it past.

On another 8-core host, the clean clone of fd06722 (the half-rate lo_sync and the 1e-6 ps lo_align search) took 2654 s and 256 core-minutes, with the sign-off stage of signoff/piquad.toml at 2277 s and its planted faults 241 s more. Its phase runs took 10.6 to 12.7 CPU minutes (12.3 at tt), the element 3.6 to 4.0 and the wake-up 6.1 to 7.4. lo_align took 11.9 to 12.6 CPU minutes at its three corners, its runs again the last of the stage. The same host's clean clone of 5ff8098 took 2295 s and 244 core-minutes, with lo_align at 6.1 to 6.9 CPU minutes.

Three settings keep the element decks cheap. The bench clock is a smooth source, because the corners of a PULSE source are breakpoints that restart the time step at every clock edge (design note on the bench clock and the time step). The element and phase benches start biased from the operating point. Every element deck uses KLU except the noise bench, where KLU breaks .noise.
