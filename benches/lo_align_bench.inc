* Four clock_gen instances on the chip's lo_sync, with the bench clock, lines and loads of the LO start benches
* Needs flo and tclk for the bench clock, and the deck's own npd and nrun sources (pd and lo_run
* before their kit inverters).

* solver
.option klu

* supplies
vdd vdd 0 {vdd}
vsync vsync 0 {vdd}
vddc vddc 0 {vdd}

* bench clock at twice the LO, 50 ohm, 30 ps edges, one line to all five receivers
* The smooth clock of the element benches, which crosses where the former PULSE source did
* (15 ps into each bench period) with the same slope. PULSE corners are breakpoints, which
* restart the time step at every edge: whole runs take 14 to 23% less CPU time on this clock
* (design note on the bench clock and the time step, lo_align on the smooth clock).
.include $ROOT/benches/bench_clock.inc
cclkp clk_p 0 60f $ bench-clock line to the four elements
cclkn clk_n 0 60f

* control lines through kit inverters
xpd npd 0 0 vddc vddc pd sky130_fd_sc_hd__inv_2
xrun nrun 0 0 vddc vddc lo_run sky130_fd_sc_hd__inv_2

* chip-level LO start retiming
xsync clk_p clk_n lo_run pd lo_sync vsync 0 lo_sync

* lo_sync line
* A trunk and one branch to each element, about 0.3 pF in all. The branch resistances
* are set for 20 ps more delay at each element in turn.
cline lo_sync 0 60f
rbranch0 lo_sync sync0 50
rbranch1 lo_sync sync1 370
rbranch2 lo_sync sync2 700
rbranch3 lo_sync sync3 1060
cbranch0 sync0 0 60f
cbranch1 sync1 0 60f
cbranch2 sync2 0 60f
cbranch3 sync3 0 60f

* LO lines of the drawn array
.include $ROOT/benches/lo_line.inc

* four elements
xclk0 clk_p clk_n sync0 pd lo0_0 lo1_0 lo2_0 lo3_0 vdd 0 clock_gen
xclk1 clk_p clk_n sync1 pd lo0_1 lo1_1 lo2_1 lo3_1 vdd 0 clock_gen
xclk2 clk_p clk_n sync2 pd lo0_2 lo1_2 lo2_2 lo3_2 vdd 0 clock_gen
xclk3 clk_p clk_n sync3 pd lo0_3 lo1_3 lo2_3 lo3_3 vdd 0 clock_gen
xload0 lo0_0 lo1_0 lo2_0 lo3_0 lo_lines
xload1 lo0_1 lo1_1 lo2_1 lo3_1 lo_lines
xload2 lo0_2 lo1_2 lo2_2 lo3_2 lo_lines
xload3 lo0_3 lo1_3 lo2_3 lo3_3 lo_lines
