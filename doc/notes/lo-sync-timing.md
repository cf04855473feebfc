# lo_sync timing with power-down

lo_sync retimes lo_run on the bench clock, and each of the four clock_gen blocks captures the result one bench period later (0.625 ns at LO 800 MHz). The rising lo_sync edge must therefore reach every element, skew included, a setup time before the capture edge. These faults were met while giving lo_sync its power-down, on the alignment bench (four clock_gen, one lo_sync, taps at about 0, 20, 40 and 60 ps) and on short two-step copies of it that probe the inner nodes, all with signoff sim at ss_cold.

| Symptom | Cause | Fix |
|---|---|---|
| With clock_gen's supply cut and every pfet at L = 0.18 um, lo_sync came 0.2 ns later at ss_cold, and every clock_gen captured it one bench period late | The capture flop in clock_gen needs about 0.3 ns of setup at ss_cold, because its master raises m through a pfet stack after the syncb inverter. lo_sync took 430 ps from its own clock edge, so the edge arrived only 0.18 to 0.24 ns ahead of the capture edge | A faster lo_sync (below) |
| With latches at twice the size and the output taken from secondb, the element on the 60 ps tap captured one bench period later than the other three, a spread of 625 ps | The nearest tap arrived 0.32 ns ahead of the capture edge and the farthest 0.26 ns, on either side of the capture flop's setup | The receiver at three times the clock_gen size, which puts lo_sync's clock about 0.1 ns ahead of clock_gen's, and a 8/4, 24/12, 72/36 um output chain |
| A receiver with 400 fF coupling caps and the 56 kohm feedback resistor of clock_gen would need about 20 ns to recover from power-down | The time constant grows with the coupling cap | 19 kohm (L = 20 um), which keeps the 7 ns of clock_gen |

With the final sizes the nearest tap arrives 0.42 ns and the farthest (63 ps later) about 0.35 ns ahead of the capture edge at ss_cold. The spare setup is small: on a two-step copy of the bench with taps at 0, 51, 95 and 137 ps, the elements up to 95 ps captured on time and the one on the 137 ps tap one bench period late, so the capture needs 0.28 to 0.32 ns. A metastable first flop also makes lo_sync late (one of the 25 steps at ss_cold came 0.19 ns later than its neighbours), and that lateness comes out of the same margin. The capture flop's setup in clock_gen is the larger term and the better place for more margin.
