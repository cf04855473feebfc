* clock_gen alone on the bench clock, with the drawn array's heaviest LO line on every phase
* Needs flo, tclk, tpd (pd release), tsync (lo_sync rise) and tedge.

* supplies
vdd vdd 0 {vdd}

* bench clock
.include $ROOT/benches/bench_clock.inc

* control lines
* pd is high at the operating point, so every latch starts in its reset state.
vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd+tedge} 0)
vsync lo_sync 0 pwl(0 0 {tsync} 0 {tsync+tedge} {vdd})

* LO generator and its loads
.include $ROOT/benches/lo_line.inc
xdut clk_p clk_n lo_sync pd lo0 lo1 lo2 lo3 vdd 0 clock_gen
xload lo0 lo1 lo2 lo3 lo_lines
