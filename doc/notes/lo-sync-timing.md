# lo_sync timing

One lo_sync a chip retimes lo_run onto the bench clock, and each of the four clock_gen blocks captures the result one bench period later (0.625 ns at LO 800 MHz) and releases its divider. The rising lo_sync edge must reach every element, skew included, a setup time before that capture edge. lo_run is asynchronous to the bench clock, so lo_sync must never leave at a time between two of its normal edges: such an edge can land inside the elements' capture margins and start some of them a bench period late, which turns their vectors by 180 degrees.

| Stage | Built from | Clock | Job |
|---|---|---|---|
| receiver | self-biased inverters at three times the clock_gen size | clk_p, clk_n | ck and ckb, about 0.1 ns ahead of clock_gen's own clock |
| half-rate clock | a true single-phase divide-by-two (tq), buffered to ckh and ckhb | ck | a clock at the LO rate for the synchroniser |
| first, second and third flops | sampling latches with low-threshold writes and pairs | ckh | sample lo_run and resolve it, a whole LO period a flop |
| launching flop | the two-flop design's latch at twice the clock_gen flop size, master opened by NOR(ck, tq) | ck | launches lo_sync with its normal clock-to-output delay |
| driver | 8/4, 24/12, 72/36 um inverters | | about 0.3 pF of line to the four elements |

Every slave and the divider are reset in power-down, so lo_sync leaves it low. lo_sync rises 3.98 to 5.17 ns after lo_run crosses mid-supply at ss_cold and LO 800 MHz (lo_align steps, CI run of fd06722), against about 2.5 ns for the three-flop design (scratch deck of lo_sync alone), because lo_run is sampled only on every other bench-clock edge and passes three flops of an LO period each. The launching flop and the driver are unchanged, so lo_sync still leaves its own clock edge with the same delay, 313.97 ps at ss_cold (median of the lo_align steps) against 305.16 ps before, and the farthest element's capture margin stands.

## Why the latches are low-threshold

At ss_cold (1.62 V, -20 C) the standard nfet and pfet thresholds add up to more than the supply (0.83 and 0.89 V for 1 um at L 0.15 and 0.18 um, from the operating point of a scratch deck), so a cross-coupled pair of them near mid-supply is in weak inversion. In a scratch deck, a sampling latch of standard devices, held at its balance point with a 1 uA kick and a 2 fF load, regenerated with a time constant of 470 ps, and the retiming latch of the three-flop design with 780 ps. The launching latch's 0.42/0.3 um keepers never reached 100 mV in 3 ns. With low-threshold devices (0.71 V for the nfet, 0.50 V for the pfet at L 0.35 um) the same bench reads 37 to 60 ps, depending on the pair and the load.

A write from an input near mid-supply leaves both nodes of a latch low, because the nfet write is the stronger, and the always-on pfet pair must pull them back to about 0.75 V before the nfet pair has any gain. With a 0.6 um pfet pair that recovery took most of a hold phase. The built latch has a 1 um pair on a 4 um head.

## Why the synchroniser runs at half rate

At the bench-clock rate each write takes about 200 ps of a 312 ps half period at ss_cold, so a flop regenerates for only about 225 ps of each 625 ps period. A search of lo_run's phase on lo_sync alone (scratch decks, the bench clock from 50 ohm sources with 30 ps edges, lo_run and pd through kit inverters, 300 fF on lo_sync) put the phase window in which lo_sync left more than 10 ps from a normal edge at 1.2e-4 ps with three low-threshold flops, 8.3e-6 ps with four and 8.8e-8 ps with five, so each added flop narrowed it by only one or two decades. The same flops on the half-rate clock have 1250 ps each, of which the write takes the same 200 ps.

The synchroniser's output then changes 0.5 to 0.62 ns after a rising ck edge at ss_cold, on top of the next one. The launching master is therefore opened by NOR(ck, tq), which is high only in the ck-low phases in which tq is low, and closes on the ck edge two bench periods after the change. tq is used in place of ckh because ckh rises up to 290 ps after ck at ss_cold, just before ck falls, where it would open the master for a moment in the other phase. The master's write ends 75 ps before it closes at ss_cold.

## Regeneration time constants

Each stage's time constant at ss_cold was taken from lo_sync alone (the scratch deck above): lo_run's phase was bisected to 1e-21 s on which ckh edge the stage's output comes from, and the output was read at 1e-1 to 1e-11 ps before that phase.

| Stage | Delay against its normal edge at 1e-3, 1e-5, 1e-7 and 1e-9 ps | Growth | Time constant |
|---|---|---|---|
| first flop, fed from lo_run | 215.1, 217.1, 217.2, 217.2 ps | none below 1e-3 ps | no exponential tail |
| second flop | 2.6, 146.6, 355.9, 422.5 ps | 53.3 ps a decade from 1e-3 to 1e-8 ps | 23.2 ps |
| third flop, behind a sampling flop (scratch copy without the first) | 3.2, 158.6, 367.1, 432.2 ps | 53.5 ps a decade | 23.3 ps |
| third flop, in the built chain | 0.02, 0.05, 0.08, 0.23 ps (1.8 ps at 1e-11 ps) | | resolved |

The first flop does not show a tail: as lo_run nears its boundary its output settles at a fixed 217 ps late, when its slave's nodes have recovered their common mode and the master's next write kicks them, and it hands the second flop a partly written input. The flops behind it regenerate with 23 ps, and the third flop in the chain stays within 1.8 ps of its normal edge down to 1e-11 ps from the boundary, so the launching flop never sees an unresolved input in these runs.

## Rate of split wakes

The elements split when lo_sync leaves about 67 ps or more late at ss_cold (the farthest element's capture margin, which the unchanged launching flop and driver keep), which needs the third flop's input to arrive inside its own aperture, about 850 ps after the second flop's normal output. At 53 ps a decade from 2.6 ps at 1e-3 ps, the second flop reaches that only within about 1e-19 ps of the boundary. With lo_run's phase uniform and one boundary every two bench periods (1250 ps), about 1e-22 of wakes would split the elements, against about 2e-5 for the three-flop design (design review R39). The figure is an extrapolation of the second flop's slope: the scratch runs resolve 1e-21 s and show no split.

## How lo_align searches lo_sync

Two benches hold the four clock_gen blocks on one lo_sync, with the lo_sync taps about 20 ps apart and each LO output loaded by fifteen 1 um mixer gates and the wiring of the heaviest extracted LO line (benches/lo_align_bench.inc, the circuit both share). pd is released at 1 ns in both.

The lo_align bench steps lo_run 25 times in one run, 50 ps apart, over one sampling period (two bench periods), each step 18 bench periods and 50 ps long, so consecutive steps are adjacent in phase against ckh. Its rows are lo_alignment and lo_sync_distance.

The lo_align_search bench bisects lo_run's phase on the capture edge of lo_sync. Each probe starts lo_run 15 ns after time zero plus its phase, as the probes always have. Every probe is the same circuit in the same state until lo_run moves, so the bench simulates pd release once, to 14 ns, saves every node voltage there, and starts each probe from that state with `.ic` on every node and the bench clock and sources shifted by 14 ns. A probe then costs its last 6.6 to 8.3 ns instead of 23 ns. 14 ns lies between two bench-clock edges, where the receivers' state restarts cleanly. To check the restart, the bench runs the reference probe once more from time zero, and the post-processing fails when the two give lo_sync or any first lo0 edge more than 1 ps apart (they read 0.005, 0.003 and 0.69 ps apart at tt, ss_cold and ff_hot in signoff sim runs of the bench as built; an edge read by linear interpolation off the 20 ps step grid moves by up to half a picosecond with where the steps fall, since linear and cubic interpolation of one record put lo_sync's edge 0.16 to 0.50 ps apart, and the two runs' steps part after the restart); it also checks every probe's lo_run, bench clock and ckh against their phase in the opening run's record from 12.5 ns. Phase zero sets the early side, since one sampling period holds exactly one boundary, and the bisection runs from there to a sampling period later, down to one attosecond. A reference probe a bench period before the boundary and, when the worst probe has moved the farthest element, a bisection between the two on that element complete the set, as before. The phases are kept as whole attoseconds in the bench's own arithmetic, so no six-digit rounding of ngspice's variables enters. Its rows are lo_alignment_search and lo_sync_distance_search.

A probe stops once the first lo0 pulses of all four elements are high together, which a detector (the smallest of the four lo0 voltages) tells ngspice with `stop when`. An element that starts a bench period late puts its pulses half an LO period off the others', so they are never high together and that probe runs to its full 13 bench periods. The post-processing accepts a record that ends early only when every lo0 is high at its end.

| Figure | Meaning |
|---|---|
| lo0_spread_ps | largest spread of the first lo0 edges, over the steps (lo_align) or over the probes (lo_align_search) |
| sync_distance_ps | largest distance of lo_sync from the nearer of its normal edges, over the same |
| sync_skew_ps | largest spread of the lo_sync taps |
| sync_delay_steps_median_ps, sync_delay_normal_ps | the normal delay of each bench |
| lo0_spread_worst_phase_ps, sync_delay_worst_ps | the spread and lo_sync's delay from its own ck edge at the worst phase (lo_align_search) |
| worst_phase_ps, worst_run_setup_ps | the worst phase, and how long lo_run's rise comes before the ckh edge that samples it |
| search_interval_ps, probes, clean_probes | the final bisection interval, the probes in all, and those more than 10 ps from the boundary |

A normal edge is a rising ck edge plus the normal delay. In the steps the normal delay is the median over the steps of lo_sync's delay from the last rising ck edge before it. In the search it is the same median over the probes more than 10 ps from the boundary, which capture lo_run cleanly in the same state as the probes near it. lo_sync's delay from its edge moves by up to a picosecond with lo_run's phase against the clock (211.14 to 212.11 ps over the steps at tt), and 20 ns after pd release the receivers leave it 0.06 to 0.57 ps off its delay in the later steps (earlier at tt, later at ss_cold and ff_hot, in the paired runs below), so the search needs a normal of its own. A search that does not close to 1e-6 ps, a probe whose side its own lo_sync contradicts, a probe whose lo_run, bench clock or ckh runs off its phase against the opening run, a restarted reference probe whose edges lie more than 1 ps from the same probe run from time zero, fewer than three clean probes, a step or probe with a missing edge, and an unreadable record all fail the post-processing.

## Results

| Corner | lo0_spread_ps | sync_distance_ps | Normal delay | Worst phase | lo_run ahead of its sampling edge | Final interval |
|---|---|---|---|---|---|---|
| tt | 0.0000570 | 0.379 | 210.67 ps | 768.76 ps | 119.72 ps | 1e-6 ps |
| ss_cold | 0.0116 | 0.837 | 313.97 ps | 283.32 ps | 161.20 ps | 1e-6 ps |
| ff_hot | 0.0000420 | 0.164 | 166.16 ps | 84.51 ps | 97.61 ps | 1e-6 ps |

These are signoff sim runs of lo_align on the circuit and deck that 82f9d01 commits. Most of the probes' distance comes from the probe itself: with 14 ns since pd release the receivers leave lo_sync 0.3 to 0.8 ps earlier than in the steps.

With the search as a bench of its own, the steps and the search read as below (paired scratch runs of the single bench of 49272bc and the two benches beside it, signoff sim at the three corners). The steps are the same deck and read the same to every digit. The search's worst phase lands within 0.31 ps of the old one's, and its distance is taken against a normal delay of its own.

| Corner | lo0_spread_ps, single bench / steps / search | sync_distance_ps, single bench / steps / search | Worst phase, single bench / search |
|---|---|---|---|
| tt | 0.0030886 / 0.0030886 / 0.0000249 | 0.783 / 0.783 / 0.355 | 144.64 / 144.94 ps |
| ss_cold | 0.019452 / 0.0093038 / 0.019464 | 0.638 / 0.586 / 0.608 | 289.10 / 289.22 ps |
| ff_hot | 0.00011819 / 0.00011819 / 0.0000048 | 0.628 / 0.556 / 0.690 | 87.88 / 88.01 ps |

## Discrete models and mismatch

`make lo-align-sweep` runs the steps and the search at ss_cold on the kit's discrete models and on two fixed-seed mismatch samples of the sign-off models, with the element's clock_gen schematic, and records each run in doc/data/lo_align_sweep.csv with the larger figure of the two benches. The figures below are its run on the circuits of 3cd0540 (eight minutes on eight cores), the larger of each pair in the record and both in its signoff sim output. On the circuits of 43d90d6 the single bench read 0.019, 6.63 and 11.27 ps of spread and 0.638, 1.053 and 0.759 ps of distance for the three runs.

| Run | lo0_spread_ps, steps / search | sync_distance_ps, steps / search | lo_run ahead of its sampling edge |
|---|---|---|---|
| sign-off models, nominal | 0.009 / 0.019 | 0.586 / 0.608 | 161.18 ps |
| sign-off models, sample 1 | 4.63 / 6.80 | 0.606 / 1.018 | 155.63 ps |
| sign-off models, sample 2 | 10.95 / 11.35 | 0.796 / 0.847 | 162.52 ps |
| discrete models | no figure: in the steps one element gives no lo0 edge within the first 11.3 ns step, and in the search none within the reference probe | | |

lo_sync itself stays within about 1 ps of its edges in every run, so the mismatch spread is each element's own delay from its capture to its first lo0 edge, and with it the elements still start on the same bench edge. That delay is set by clock_gen, whose divider on the discrete models at ss_cold starts about 5 ns after lo_sync (design review R35 and R47). The lo_alignment row holds the spread at the nominal parameters, and one sample misses its 10 ps.

## Power

lo_sync alone draws 1.42 mW at tt and LO 800 MHz (scratch deck above), against 1.21 mW for the three-flop design: the receiver and ck drivers 1.04 mW, the divider 0.18 mW, the ckh buffers with the synchroniser's clock 0.11 mW, and the launching flop with its enable 0.10 mW. A divider of launching-size latches drew 0.36 mW with its buffers, and one of half-size latches 0.23 mW without them. The element's quarter share rises by 0.054 mW, and the element reads 19.45 mW at tt (power bench, signoff sim on 82f9d01's circuits). In power-down at ff_hot the low-threshold devices leak about 3.4 uA, so the element's power-down current rises from 0.582 to 1.43 uA of the 2 uA row. Cutting the latches' heads in power-down, with qb held high, left it at 1.42 uA and was not kept.

## Design failures

| Symptom | Cause | Fix |
|---|---|---|
| With clock_gen's supply cut and every pfet at L = 0.18 um, lo_sync came 0.2 ns later at ss_cold, and every clock_gen captured it one bench period late | The capture flop in clock_gen needs about 0.3 ns of setup at ss_cold, and lo_sync took 430 ps from its own clock edge | The receiver at three times the clock_gen size and a 8/4, 24/12, 72/36 um output chain |
| A receiver with 400 fF coupling caps and the 56 kohm feedback resistor of clock_gen would need about 20 ns to recover from power-down | The time constant grows with the coupling cap | 19 kohm (L = 20 um), which keeps the 7 ns of clock_gen |
| R32 in the design review: lo_sync came late and split the four elements | The two-flop synchroniser's latches hold with weak keepers and do not regenerate | A third flop and a search of lo_run's phase |
| R39 in the design review: with a bisection to 1e-7 ps, the three-flop lo_sync left at every time between its two normal edges over about 0.22 ps of lo_run phase, and split the elements within about 0.012 ps | The second flop's stacked hold inverters and the launching flop's keepers have almost no gain near mid-supply at 1.62 V and -20 C | Low-threshold sampling latches in every synchroniser flop, on a half-rate clock |
| Three low-threshold flops at the bench-clock rate still left lo_sync up to 313 ps off its edges at ss_cold, and five up to 292 ps | The writes take most of each half period, so a flop regenerates for a third of its period | The synchroniser on a half-rate clock |
| In the first half-rate cut the launching flop's output glitched at ss_cold and lo_sync left far from its edge | The synchroniser's output changes on top of the next ck edge, inside the launching master's write | The launching master opened only in alternate ck-low phases |
| At ss, 1.62 V, 85 C the first divider never toggled | Its slave outputs sat both low with the master's both high, a state that the weak keepers hold | The master's second input taken through an inverter from the first; then the true single-phase divider |
| A divider of small sampling latches put ckh 430 ps behind ck at ss_cold, and the launching master opened for a moment in the wrong phase | The master's enable changed inside a ck-low phase | The fast divider, and tq in place of ckh in the enable |
| With the launching master at half size, or the sampling latches' writes at 0.5 um, lo_sync left 30 to 73 ps off its edge at ss_cold within 1e-8 ps of the boundary | The master's write ended only 50 ps before it closed, and weaker writes left less time to regenerate | The launching latch at full size and 1 um writes |
