# Bench clock and the time step

The element benches drive clk_p and clk_n from the bench through 50 ohm, with 30 ps edges at twice the LO. They used to be PULSE sources, and every corner of a PULSE waveform is a breakpoint: ngspice lands a time point on it and restarts the step small after it. At 1.2 GHz the two sources give a corner every 208 ps, so the step spent most of each interval climbing back to the 20 ps ceiling.

Symptom: after the move to KLU the landing CI still took 85 minutes on 8 cores, and the phase bench's thirteen runs were about two thirds of it. A 150 ns stretch of the phase bench at tt (a scratch copy of the deck, signoff sim, extracted array) took 9,659 time points and 40,189 Newton iterations, about 4.1 a point, and 76% of the time went into loading the devices. Tighter or looser tolerances (rshunt 1e12, abstol 1e-10, vntol 1e-5) left the iteration count within 0.5%.

Cause: the breakpoints, not the circuit. The same stretch with the clock made by a B source, a tanh of a sine with the same swing, period and slope at its crossings, took 7,577 points and 33,823 iterations.

Fix: benches/bench_clock.inc, which element_bench.inc includes, makes the bench clock as 0.3 V tanh(sin(4 pi f_LO t) / (2 pi f_LO 30 ps)) about mid-supply, whose slope at the crossings equals the 0.6 V in 30 ps of the former ramp, and which crosses at the same instants (15 ps after each period starts). Its 10 to 90% edge is 33 ps. A clock that starts after the run (tclk, the power-down bench) holds the low level. The phase bench then runs about 15% faster per simulated nanosecond. At ss_cold with the extracted array, the CI run of 2026-12-19 with the old clock and a signoff sim run with the new one read the agreement as 0.617 and 0.628 degree and 0.0269 and 0.0252 dB. Every one of the fourteen segments turns by 0.83 to 0.89 degree and gains 0.010 to 0.015 dB, which is the clock's own timing and drive and drops out of the phase figures. The lo_align bench kept its PULSE clock at first, since it times the first LO edges against the clock itself, and moved to KLU instead.

## lo_align on the smooth clock

lo_align now takes the same source (benches/bench_clock.inc, with the clock running from time zero). Its figures are timed against the receiver outputs in the record (xsync.ck and xsync.ckh), never against the source, so the source's shape enters only through the receivers. On the first 64 ns of the deck at ss_cold (three steps, scratch copy of the run folder, the two runs side by side) the smooth clock took 3293 time points and 80.1 s against 4667 points and 116.6 s. Whole runs at the three corners, the six side by side with three more simulations on the 8-core machine (signoff sim on d8ea333 for PULSE, on the working tree with only the clock changed for the smooth source):

| Corner | CPU minutes, PULSE | CPU minutes, smooth | lo_alignment, PULSE / smooth | lo_sync_distance, PULSE / smooth |
|---|---|---|---|---|
| tt | 41.2 | 35.4 | 0.0029 / 0.0031 ps | 0.444 / 0.796 ps |
| ss_cold | 39.7 | 30.4 | 0.0027 / 0.0023 ps | 1.796 / 0.956 ps |
| ff_hot | 45.5 | 37.0 | 0.00012 / 0.00013 ps | 0.970 / 0.869 ps |

The PULSE runs ended last, on a lighter machine, so the saving is at least the 14 to 23% of the table. The spread of the four elements does not move. lo_sync_distance moves by up to 0.84 ps either way, because the search ends on another lo_run phase where the capture flop resolves (worst phase 289 ps against 910 ps at ss_cold, with the jump between the steps moved), and a search to 1e-6 ps reads its largest distance wherever it closes; both clocks hold the row's 10 ps with more than 8 ps to spare. Design review M6, the rise of this figure with the rebuilt LO generator, stays open on these figures.


| Run, 150 ns of the phase bench at tt | Time points | Newton iterations |
|---|---|---|
| PULSE clock | 9,659 | 40,189 |
| PULSE clock, rshunt, abstol or vntol changed | 9,659 to 9,665 | 39,898 to 40,068 |
| tanh clock | 7,577 | 33,823 |
