* clock_gen on the chip's bench-clock line, with the drawn array's heaviest LO line on every phase
* Needs flo, tclk, tpd (pd release), tsync (lo_sync rise) and tedge.

* supplies
vdd vdd 0 {vdd}

* bench clock
.include $ROOT/benches/bench_clock.inc

* rest of the bench-clock line
* The line to the four elements as the LO start benches have it, with the other three elements'
* clock_gen and the lo_sync block on it. Their LO outputs carry no line, and lo_run stays low.
.include $ROOT/circuits/lo_sync.sp
cclkp clk_p 0 60f
cclkn clk_n 0 60f
xother1 clk_p clk_n lo_sync pd other1_0 other1_1 other1_2 other1_3 vdd 0 clock_gen
xother2 clk_p clk_n lo_sync pd other2_0 other2_1 other2_2 other2_3 vdd 0 clock_gen
xother3 clk_p clk_n lo_sync pd other3_0 other3_1 other3_2 other3_3 vdd 0 clock_gen
xsync clk_p clk_n 0 pd sync_chip vdd 0 lo_sync
csync sync_chip 0 60f

* control lines
* pd is high at the operating point, so every latch starts in its reset state.
vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd+tedge} 0)
vsync lo_sync 0 pwl(0 0 {tsync} 0 {tsync+tedge} {vdd})

* LO generator and its loads
.include $ROOT/benches/lo_line.inc
xdut clk_p clk_n lo_sync pd lo0 lo1 lo2 lo3 vdd 0 clock_gen
xload lo0 lo1 lo2 lo3 lo_lines
