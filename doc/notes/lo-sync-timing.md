# lo_sync timing

One lo_sync a chip retimes lo_run onto the bench clock, and each of the four clock_gen blocks captures the result one bench period later (0.625 ns at LO 800 MHz) and releases its divider. The rising lo_sync edge must reach every element, skew included, a setup time before that capture edge. lo_run is asynchronous to the bench clock, so lo_sync passes it through three flops:

| Flop | Latches | Job |
|---|---|---|
| first | sampling latches (quarter-size writes, cross-coupled nfet and pfet pairs on a clocked foot and head) | samples lo_run and may go metastable |
| second | retiming latches (quarter-size writes, clocked hold inverters) | gives the first flop a whole bench period to resolve |
| third | launching latches (twice the clock_gen flop size), fed by two 2/1 um inverters | launches lo_sync with its normal clock-to-output delay into the 8/4, 24/12, 72/36 um driver |

All three slaves are reset in power-down, so lo_sync leaves it low, and lo_sync follows lo_run falling three bench periods later. The receiver, the output driver and the launching flop are those of the two-flop design, so lo_sync reaches the elements at the same time after its own clock edge as before, one bench period later after lo_run.

## Why the first flop has its own latch

The flop latch of the two-flop design holds its state with 0.42/0.3 um keepers, which have almost no gain near mid-supply at ss_cold. A lo_run edge close to the sampling edge leaves the first flop's output near mid-supply for the rest of the bench period, so it resolves only when the next clock edge opens its slave again, which is exactly when the second flop samples it. The metastable delay then reaches lo_sync, and with it the capture margin. Clocked hold inverters stacked on their clock devices (the retiming latch) are only a little better at ss_cold, where 1.62 V leaves little overdrive for two devices in series. The sampling latch puts each cross-coupled pair on one shared foot (or head) device, which is a virtual ground for the difference signal, so the pair regenerates with its full gain. It costs the same clock load as the retiming latch.

The first flop's resolution was measured on lo_sync alone (scratch decks from the lo_align run folders, without the elements, lo_run stepped towards the phase where the first flop's output moves to the next clock edge, found by bisection to 0.0001 ps). Each entry is the time from the sampling edge of lo_sync's flop clock (xsync.ck) to the first flop's output crossing mid-supply:

| Distance from the boundary | two-flop design, ss_cold | two-flop design, ff_hot | three-flop design, ss_cold | three-flop design, ff_hot |
|---|---|---|---|---|
| 30 ps | 104.6 ps | 47.4 ps | 243.5 ps | 107.8 ps |
| 1 ps | 622.1 ps | 49.8 ps | 250.4 ps | 168.4 ps |
| 0.3 ps | 624.1 ps | 623.3 ps | 616.3 ps | 198.0 ps |
| 0.05 ps | 624.9 ps | 624.7 ps | 623.4 ps | 240.1 ps |
| 0.01 ps | 625.0 ps | 625.0 ps | 624.7 ps | 266.6 ps |

At ff_hot the sampling latch regenerates with a time constant of about 20 ps, and at 0.05 ps from the boundary the first flop is 132 ps late, well inside the bench period that the second flop allows. At ss_cold it does not resolve inside the period within a fraction of a picosecond of its boundary, and neither does the two-flop design's first flop at either corner. Its output then crosses mid-supply as the next clock edge opens its slave again, which is when the second flop samples it, so at ss_cold the second flop gets a marginal input at the 0.05 ps interval of the search. The sampling latch narrows that region at ss_cold from between 3 and 10 ps to between 0.3 and 1 ps, but does not remove it. The third flop is what keeps lo_sync clean in the runs below, and more regeneration in the sampling latch is still open.

## Capture margin

The worst phase that lo_align finds is the phase where the first flop is closest to metastable. There lo_sync leaves its own clock edge (the rising edge of xsync.ck that launches it) within 0.7 ps of its normal delay at every corner, so the metastable part stays inside the flops. The margin column is how much later lo_sync may reach the farthest element (the 60 ps tap) before its capture slips a bench period. It was found on a scratch copy of each corner's lo_align run folder, where that element's lo_sync input is driven by its own recorded waveform shifted later, with the shift bisected to 1 ps at the reference phase of the search. The table gives the largest shift that still captured on time.

| Corner | Normal delay (median of the steps) | Worst delay found | Worst phase | lo_run ahead of its sampling edge | Final interval | Farthest element's margin |
|---|---|---|---|---|---|---|
| tt | 209.86 ps | 210.50 ps | 517.627 ps | 179.03 ps | 0.049 ps | 261.9 ps |
| ss_cold | 305.16 ps | 305.48 ps | 511.915 ps | 288.05 ps | 0.049 ps | 67.5 ps |
| ff_hot | 167.16 ps | 167.14 ps | 521.437 ps | 134.77 ps | 0.048 ps | 335.0 ps |

The delays and phases are from signoff sim runs of lo_align at each corner on the circuits and deck of commit dd8bf89. The worst phase is lo_run's start after a bench-clock edge at the source. The largest spread of the first lo0 edges was 0.0000684, 0.0116 and 0.0000321 ps at tt, ss_cold and ff_hot, over the 25 steps and the 12 probes of each search.

On the two-flop design the same bench (a scratch copy of the ss_cold run folder with the two-flop lo_sync) found lo_sync 804.98 ps after its own clock edge against a normal 306.66 ps at a phase of 419.776 ps. The split search then found a phase where the farthest element captured a bench period after the nearest, so lo0_spread_ps read 625.218 ps and the row failed, as in R32.

## How lo_align finds the worst phase

The lo_align bench runs four clock_gen blocks on one lo_sync, with the lo_sync taps about 20 ps apart and each LO output loaded by fifteen 1 um mixer gates and 244.4 fF of wire, the extracted capacitance of lo2, the heaviest LO line of the drawn slice array. It first steps lo_run over one bench period in 25 steps of 25 ps. lo_sync's delay from the start of a step falls by 25 ps a step and jumps up by about a bench period where the capture moves to the next clock edge, and the two steps around that jump bracket the search.

Each probe then starts lo_run once, 15 ns after time zero with pd released at 1 ns. The receivers are then in another state than in the steps, which can move the jump, so each end of the bracket is probed first and moved out by a step until it lies on its own side (none had to move in the runs below, where the probes put the jump 12 to 21 ps above the early step). The probes then bisect lo_run's phase on which clock edge lo_sync comes from, down to an interval of 0.05 ps or less, and the last probe on the early side is the worst delay found. One more probe half a bench period clear of the boundary serves as a reference. When the worst probe has moved the farthest element's capture to the next edge, we bisect between the two on that element until a probe splits the four, because a lo_sync that slips gradually passes such a phase on the way. Every probe is run on to the first LO edges and judged, and the row takes the largest spread of the first lo0 edges over the steps and the probes.

The bench prints:

| Figure | Meaning |
|---|---|
| lo0_spread_ps | largest spread over the steps and the probes (the lo_alignment row, at most 10 ps) |
| lo0_spread_steps_ps, lo0_spread_search_ps, lo0_spread_worst_phase_ps | the same over the steps, over the probes, and at the worst phase alone |
| sync_skew_ps | largest spread of the lo_sync taps over the steps |
| sync_delay_steps_median_ps | lo_sync's delay from its own clock edge, median over the steps |
| sync_delay_worst_ps | lo_sync's delay from its own clock edge at the worst phase |
| worst_phase_ps | the worst phase, as lo_run's start after a bench-clock edge |
| worst_run_setup_ps | how long lo_run's rise comes before the edge of xsync.ck that samples it, at the worst phase |
| search_interval_ps | the final bisection interval |

lo_sync's own clock edge is the edge of xsync.ck that launches it, found from the steps as a whole number of bench periods after the sampling edge. A search that does not close to 0.05 ps, a probe or step with a missing edge, and an unreadable record all fail the post-processing.

## Design failures

| Symptom | Cause | Fix |
|---|---|---|
| With clock_gen's supply cut and every pfet at L = 0.18 um, lo_sync came 0.2 ns later at ss_cold, and every clock_gen captured it one bench period late | The capture flop in clock_gen needs about 0.3 ns of setup at ss_cold, because its master raises m through a pfet stack after the syncb inverter. lo_sync took 430 ps from its own clock edge, so the edge arrived only 0.18 to 0.24 ns ahead of the capture edge | A faster lo_sync (below) |
| With latches at twice the size and the output taken from secondb, the element on the 60 ps tap captured one bench period later than the other three, a spread of 625 ps | The nearest tap arrived 0.32 ns ahead of the capture edge and the farthest 0.26 ns, on either side of the capture flop's setup | The receiver at three times the clock_gen size, which puts lo_sync's clock about 0.1 ns ahead of clock_gen's, and a 8/4, 24/12, 72/36 um output chain |
| A receiver with 400 fF coupling caps and the 56 kohm feedback resistor of clock_gen would need about 20 ns to recover from power-down | The time constant grows with the coupling cap | 19 kohm (L = 20 um), which keeps the 7 ns of clock_gen |
| R32 in the design review: with lo_run's phase near one edge, lo_sync came late and split the four elements, some of them a bench period late | The two-flop synchroniser's latches hold with weak keepers and do not regenerate, so a metastable first flop passed its delay through the second flop into lo_sync and the capture margin | Three flops, the first with regenerating sampling latches, and lo_align searching for that phase |
| In the first three-flop cut lo_sync came a bench period late at ss_cold for some phases far from metastability | The second flop's quarter-size slave took about 280 ps to swing the launching flop's 9 um inputs | Two 2/1 um inverters between the second and the launching flop |
| With both synchroniser flops built from retiming latches, lo_align still found lo_sync 349.23 ps after its own clock edge at ss_cold against a normal 304.76 ps | Stacked hold inverters have little gain near mid-supply at ss_cold, so a metastable first flop passed part of its delay through the second | Sampling latches with their pairs on a shared foot and head in the first flop |
| Every probe of the search came out on the early side and the bracket was never confirmed | The probes first started with pd low from the operating point, which failed and left the flops at random levels, so lo_sync rose at 0.48 ns in every probe and the measure took that edge | pd held high to 1 ns in the probes, and every probe measure starting at the probe's own start |
