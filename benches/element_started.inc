* The element with its lo_sync pin on the bench's lo_run inverter
* The chip's lo_sync only starts the divider, so a bench that does not time the wake-up drives
* the pin directly. trun = 2.76 ns puts the edge 0.32 ns after a rising bench-clock edge, as
* lo_sync would. Its flops would otherwise set the time step at every clock edge of the run.
.include $ROOT/benches/element_bench.inc
xdut rf_in clk_p clk_n pd lo_run sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 bb_ip bb_qp bb_in bb_qn vdd 0 element
