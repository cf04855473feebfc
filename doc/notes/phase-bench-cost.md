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

## lo_align as two benches

In the clean-clone CI run of 49272bc lo_align's three runs took 17.2, 15.8 and 18.3 CPU minutes, and being own rows they started only once every bench of the specification's rows had, so they ended the sign-off stage. A run held the 25 steps (313 ns in one run, 16,565 time points at tt) and 28 or 29 probes of the search, each simulated from time zero (23 ns, about 1,215 points). The 20 ps step ceiling holds the step on 50 points a nanosecond nearly everywhere in both, so a run's cost is its simulated time and how much of it the elements spend starting.

The steps are now the bench lo_align, unchanged, and the search the bench lo_align_search, which runs beside it (design note on lo_sync timing, How lo_align searches lo_sync). Each probe restarts from the state at 14 ns of one run from pd release and stops once the four first lo0 pulses are high together, so a probe takes 364 to 441 points. The search finds its own bracket over a whole sampling period, so it takes 32 or 33 probes against 28 or 29.

| Corner | CPU time, single bench (steps and search) | lo_align, steps | lo_align_search | Both against the single bench | Longer run against the single bench |
|---|---|---|---|---|---|
| tt | 911.3 s (448.3 and 463.0 s) | 450.9 s | 369.0 s | 0.90 | 0.495 |
| ss_cold | 848.5 s (419.9 and 428.6 s) | 424.7 s | 361.2 s | 0.93 | 0.500 |
| ff_hot | 988.2 s (484.5 and 503.6 s) | 493.5 s | 397.3 s | 0.90 | 0.499 |

These are paired scratch runs of 49272bc's single bench and the two benches, nine runs started together (signoff sim at the three corners). In the clean-clone CI runs of 3cd0540 and 49272bc on one machine the two benches took 40.4 core-minutes against 51.3 (0.79), and their longer run 7.9 against 18.3 CPU minutes. The longer run, the steps, is half of the single bench in the paired runs, but the CPU time is 0.90 to 0.93 of it, against the two thirds aimed at. The time before lo_run costs little in the old probes (elements idle, about one Newton iteration a point), so skipping it takes only a third of a probe's CPU time, while the steps, which must stay as they are, are already half of the old cost. Two thirds would leave the search a third of its old cost, about 150 s at tt, for at least 21 probes within a picosecond of the boundary, where the four elements must run into their first edges.

| Attempt | Change | CPU time | Figures |
|---|---|---|---|
| 1 | the two benches above | 0.90 to 0.93 of the single bench | lo_alignment and lo_sync_distance over both benches within 0.00002 ps and 0.062 ps of the single bench (design note on lo_sync timing, Results) |
| 2 | device bypass (`.option bypass=1`) on both | 0.83 of attempt 1 at tt | the search's spread 0.0188 ps against 0.0000249 ps, the steps' distance 0.765 against 0.783 ps; dropped |
| 3 | step ceiling 40 ps on the steps | 1.03, 0.98 and 1.01 of 20 ps | sync_distance 1.645, 4.189 and 1.321 ps against 0.783, 0.586 and 0.556 ps; dropped |
| 4 | step ceiling 100 ps on the search | 1.04 of 20 ps at tt | sync_distance 1.544 against 0.440 ps; dropped |
| 5 | each probe restarted from the opening run's last point 150 ps before its lo_run, not from 14 ns | the search at 0.75, 0.79 and 0.74 of the steps beside it (479, 446 and 503 s against 638, 568 and 678 s), against 0.82, 0.85 and 0.80 in attempt 1 | the search's distance 0.464, 0.529 and 0.878 ps against 0.355, 0.608 and 0.690 ps; dropped |

Attempts 2 and 3 are paired scratch runs at tt (and for the steps' ceiling at all three corners) on the two benches as f0a8575 commits them, attempt 4 one on an earlier cut of the search that took its normal delay from five captures after 30 ns, and attempt 5 a paired run at the three corners beside the single bench of 49272bc. A restart point anywhere in the clock's cycle lands some probes on a bench-clock edge, where the receivers' state does not restart cleanly, while 14 ns lies between edges. A larger ceiling takes out a quarter of the points but not the Newton iterations, which set the cost, and it moves lo_sync's edges by a picosecond. A lo_sync-alone probe with the elements' input capacitance in their place (5.5 fF on each clock input, from an .ac run of clock_gen at tt) took 1.4 s against 12.5 s for the same probe of the four elements (scratch decks made from probe 5 of the paired run at tt), but only the first ten probes of the search lie far enough from the boundary to use it, which would leave the search at about 0.75 of its cost, so it was not built.

## Planted faults

The planted faults rerun their rows after the whole sign-off stage, side by side. Both planted circuit faults used to fail model_gain, so they reran the model bench at three corners each: in the clean-clone CI run of 49272bc the two took 287 s after the stage and 13.0 core-minutes. swapped_rotation_select stays on model_gain. The other is now narrow_gate_line_sink, a digit lost from the width of lna_bias's gate-line sink (w=1.6 in place of 16), which starves the fifteen LNA pfets and which the noise row at tt catches. The noise bench simulates lna_bias and the crossbars as schematics and the slice array from its drawing, so only a slip in those two blocks reaches it without remaking the drawing.

| Slip, noise bench at tt on a patched copy of 49272bc | noise.nf_dsb_db |
|---|---|
| none | 7.96 dB |
| the crossbar's rotation-0 phase-2 switch into bb0 (the former fault) | 7.82 dB |
| lna_bias's bypass capacitor on vbn in place of vbp | 7.92 dB |
| the crossbar's select buffers with their ports swapped | 55.6 dB |
| lna_bias's gate-line sink at w=1.6 in place of 16 (kept) | 12.38 dB |

The noise rerun takes about 13 s and one CPU second. In the clean-clone CI run of 3cd0540 the reruns took 8.2 core-minutes against 13.0 for 49272bc on the same machine (which ran beside scratch simulations), but six minutes of wall time against five, because signoff reran the model bench's three corners two at a time beside the noise and sequencer faults, as it did for each of the two model faults before, and each model run took about three minutes there.

## Element, wake-up and power benches

In the clean-clone CI run of 49272bc the element bench took 19,558, 19,295 and 19,778 time points and 7.0, 6.3 and 7.1 CPU minutes at tt, ss_cold and ff_hot, the wake-up bench 23,469, 22,881 and 23,900 points and 9.8, 9.0 and 10.4 minutes, and the power bench 13,247 points and 5.4 minutes at tt. In all three, 76 to 89% of the time steps sit on the 20 ps step ceiling.

The element bench is unchanged. It simulates a 10 ns lead and four 92 ns segments of 2 ns open, 50 ns of settling and a 40 ns window of 24 LO periods. The gains would survive less settling (windows 10 ns earlier in the CI record shift them by 0.005 dB at tt and 0.016 dB at ff_hot), but the rotation error at ff_hot holds the bench: moving the windows of that record by one LO period changes it from 0.101 to 0.097 degree, and every candidate moved it further than the 0.01 degree allowed.

| Element candidate, ff_hot | Time points | CPU time, same batch | Rotation error |
|---|---|---|---|
| as built | 19,778 | 238.8 s | 0.101 deg |
| 45 ns settling | 18,735 | 227.5 s | 0.073 deg |
| 30 ps step ceiling | 14,752 | 218.9 s | 0.379 deg |
| as built, second batch | 19,778 | 196.8 s | 0.101 deg |
| 5 ns lead | 19,527 | 201.9 s | 0.051 deg |
| 5 ns lead, tone phase kept at each window | 19,514 | 202.4 s | 0.034 deg |

These are paired scratch runs at ff_hot of 49272bc against copies with the one edit. The 30 ps ceiling also moved one gain by 0.047 dB.

The wake-up bench now has the sequencer release pd at 50 ns, on the first control edge that its reset and wake synchronisers allow, and its record ends at 360 ns, against 90 and 440 ns before. The 40 ns shift is 24 LO periods and four control periods, so the tone and both clocks meet the release as before, and the element waits 50 ns in power-down from its biased operating point in place of 90 ns. The vector is within 0.02 dB of final from 247, 257 and 241 ns at tt, ss_cold and ff_hot, and the post's check of the last 100 ns reads 0.003, 0.013 and 0.001 dB against its 0.1 dB. A 40 ps step ceiling would have taken another 11 to 19% of the CPU time and moved the figure by at most 0.025 ns, but the tone at the LO sets the step there: the ceiling turned the final vector by 0.56 degree and brought the post's check to 0.29 of its 0.5 degree, so the bench keeps 20 ps.

The power bench now starts biased from the operating point, like the element and phase benches: lo_run rises at 5 ns, the crossbar closes at 20 ns and the 80 LO periods run from 40 ns, so the record is 141 ns long in place of 251 ns. Released from power-down at 5 ns, the old bench was still settling in its window from 150 to 250 ns: the four-period mean rose from 17.876 to 17.923 mW across it, and it read 17.910 mW. From the operating point the mean is within 0.001 mW of 17.926 mW from 25 ns on. A 40 ps step ceiling took fewer points but 6% more CPU time (410.1 against 387.2 s with the same start and the window still at 150 ns), so the ceiling stays at 20 ps.

| Bench, corner | Figure, 49272bc / now | Time points | CPU time |
|---|---|---|---|
| wakeup, tt | wakeup_ns 172.862 / 172.860 ns | 23,469 / 19,258 | 419.4 / 366.1 s |
| wakeup, ss_cold | 175.293 / 175.287 ns | 22,881 / 18,743 | 359.4 / 285.2 s |
| wakeup, ff_hot | 171.577 / 171.579 ns | 23,900 / 19,646 | 549.9 / 486.7 s |
| power, tt | power_mw 17.910 / 17.926 mW | 13,247 / 7,473 | 272.7 / 157.6 s |

Each pair is a paired scratch run of 49272bc against the cut (signoff sim of signoff/piquad.toml, both sides started together), so the wake-up bench takes 0.79 to 0.89 of its CPU time and the power bench 0.58.

## Model, array, bias start-up and start-up benches

Most of the model bench's time is its one element transient, 126 of 151 s of CPU at tt in the clean-clone CI run of 49272bc. The bench-clock edges set its step, at 264 points every 5 ns from the start of the run, so every nanosecond costs the same. Read from that run's record, the ss_cold gain (pole at 29.4 MHz) is 13.3573, 13.3691, 13.3783 and 13.3800 dB with the window from 55, 60, 65 and 70 ns, and the fit residue stops falling at 65 ns. The window now starts at 65 ns, still more than ten time constants after the LO starts at 5 ns, and the slice-array two-tone run factors with KLU on the same 7,008 points. A window from 60 ns moves the ss_cold gain by 0.011 dB, too near the 0.013 dB that a fiftieth of model_gain's margin allows. A 50 ps step ceiling in the element took 907 points against 1,318 over the first 25 ns at tt but 27.2 against 28.4 s (paired scratch runs on 49272bc), so the 20 ps ceiling stays.

The array bench runs 90 ns in place of 110: the window without the tone starts at 10 ns, the tone at 40 ns and the window with it at 60 ns. Read from the record of that CI run, the earlier first window moves S11 by 0.0005 dB and 20 ns of settling in place of 30 moves it by 0.0034 dB at ss_cold. The deck factors with KLU, and the four LO phases come from smooth sources (a tanh of a cosine with a 30 ps ramp's slope at each crossing), because a PULSE corner is a breakpoint that restarts the time step at every edge.

The bias start-up runs no tone, but `tran 50p` held every step at 50 ps, 40,026 points and 72 s at tt in that CI run. Its records also ended 500 ns after release, so with the 100 ns hold that the post script asks for no settle time past 400 ns could be read, and a node that never settled read 500 ns and passed the 1000 ns row. The bench now runs 1.5 us past each release at a 500 ps step ceiling, with KLU, reads settle times up to 1.4 us, and a node that does not settle reads 1.5 us and fails. A 1 ns ceiling read 142.195, 219.927 and 93.085 ns (scratch runs on copies of that CI run's folders), and 500 ps was kept because it halves the ramp record's largest difference from the 50 ps record (1.6 against 3.0 mV on vbn at ss_cold).

The start-up bench is unchanged: two 400 ns records at the 50 ps ceiling, 16,028 points and 15 to 28 s a run in that CI run. Each node's final value is the end of its record, and at ss_cold rf_in still drifts 0.04 mV in the last 50 ns, so records cut at 350 ns read 132.39 against 132.55 ns, more than the 0.048 ns that a fiftieth of startup_margin's 2.4 ns allows. The excursion peak just after release needs the fine step: at tt a 100 ps ceiling read 0.0605 against 0.0575 V and 200 ps read 0.0500 V (scratch runs on copies of that CI run's folders). KLU took the same points at 0.96 of the CPU time over the thirteen runs of a paired batch on 49272bc, with single runs from 0.65 to 1.17, so it brings nothing.

| Bench, corner | Figure, 49272bc / now | Time points | CPU time |
|---|---|---|---|
| model, tt | gain_error_db -0.3321 / -0.3290 dB | 12,820 / 12,556 | 82.9 / 79.6 s |
| model, ss_cold | -0.2372 / -0.2355 dB | 12,632 / 12,377 | 88.8 / 80.8 s |
| model, ff_hot | -0.3482 / -0.3480 dB | 12,943 / 12,673 | 109.8 / 104.2 s |
| array, tt | s11 -18.0712 / -18.0728 dB | 7,397 / 4,570 | 78.4 / 38.9 s |
| array, ss_cold | -20.0417 / -20.0454 dB | 7,397 / 4,555 | 72.3 / 30.7 s |
| array, ff_hot | -18.7525 / -18.7527 dB | 7,660 / 4,707 | 100.2 / 35.1 s |
| bias_startup, tt | settle_ns 142.204 / 142.199 ns | 40,026 / 8,037 | 58.5 / 7.4 s |
| bias_startup, ss_cold | 219.982 / 219.966 ns | 40,026 / 8,036 | 51.4 / 7.4 s |
| bias_startup, ff_hot | 93.114 / 93.105 ns | 40,026 / 8,037 | 51.4 / 7.9 s |

Each pair is a paired scratch run of 49272bc against the cut (signoff sim of signoff/piquad.toml or signoff/slice_array.toml at the three corners, both sides started together). The model's iip3_gain_db and cubic coefficient read the same on both sides. In all, the model bench takes 0.94 of its CPU time, the array bench 0.42 and the bias start-up 0.14.

## CPU time in CI

CPU time is ngspice's own analysis time, which every deck prints with `rusage time` and `.ci/run` tabulates for every run (tools/bench_times.py). The clean-clone CI runs of a25fd56 and 717e17b ran one after the other on one otherwise idle 8-core machine, in 2288 and 2750 s and 272 and 328 core-minutes, with costs of 0.635 and 0.646 and packings of 1.120 and 1.117 (README, CI time, which tabulates every bench of both). The clean-clone CI runs of 606ce98 and 89efcba, with the nfet-clocked divider in the element and the same circuits, took 2756 and 3304 s and 330 and 399 core-minutes on the same machine, with the phase bench's thirteen runs at 210.8 and 264.6 core-minutes, costs of 0.567 and 0.509 and packings of 1.11 and 1.10. Every figure read the same and every bench took 4 to 38% more CPU time in the later run, so the machine's speed moved between them. The clock bench, whose bench-clock line now carries the other three elements' clock_gen and the lo_sync block, took 5.1 to 5.4 CPU minutes a run against 0.8 to 0.9 in the run of 3cd0540. The clean-clone CI run of 3cd0540 on an otherwise idle 8-core machine took 3337 s and 374 core-minutes, with the phase bench's thirteen runs at 257.0 core-minutes and everything else at 117.3, a cost of 0.457 and a packing of 1.19 (README, CI time, which tabulates every bench against the clean clone of 49272bc on the same machine and that of 3e5861f on another). The figures below are from earlier runs.

The table is from the clean-clone CI run of acea63c (`bash .ci/run` with CI=true and an empty HOME on an otherwise idle 8-core machine).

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
