* clock_gen on the chip's bench-clock line, with the drawn array's heaviest LO line on every phase
* Needs flo, tclk, tpd (pd release), tsync (lo_sync rise) and tedge.

* supplies
vdd vdd 0 {vdd}

* bench clock
.include $ROOT/benches/bench_clock.inc

* rest of the bench-clock line
* The line to the four elements as the LO start benches have it, with the other three elements'
* receivers and the lo_sync block on it. lo_run stays low.
cclkp clk_p 0 60f
cclkn clk_n 0 60f
vpdb pdb 0 pwl(0 0 {tpd} 0 {tpd+tedge} {vdd})
xrx1 clk_p clk_n pd pdb bp1 bn1 bpf1 bnf1 vdd 0 clock_gen_receiver
xrx2 clk_p clk_n pd pdb bp2 bn2 bpf2 bnf2 vdd 0 clock_gen_receiver
xrx3 clk_p clk_n pd pdb bp3 bn3 bpf3 bnf3 vdd 0 clock_gen_receiver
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
