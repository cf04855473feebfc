* Port, bench clock, chip LO start and load shared by the element benches, with the element
.include $ROOT/benches/element_bench.inc

* chip-level LO start retiming
xsync clk_p clk_n lo_run pd lo_sync vsync 0 lo_sync

* element
xdut rf_in clk_p clk_n pd lo_sync sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 bb_ip bb_qp bb_in bb_qn vdd 0 element
