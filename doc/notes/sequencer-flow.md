# Sequencer through the OpenROAD flow, and its benches

The chip sequencer (piquad_ctrl) is a small synchronous block on the 100 MHz control clock. It has 114 flip-flops (the two synchronisers, four code registers, the state, the hold timer and the 64 select lines) and about 500 logic cells. We take it through the stock OpenROAD flow on sky130hd with one script, flow/run_flow.sh, which builds from the RTL in a fresh folder (build/flow unless told otherwise) and prints the worst slack and the detailed-route violations. The sequencer bench simulates it in Icarus with four element models.

## Flow settings

The design settings are in flow/config.mk and the constraints in flow/constraint.sdc. Everything not listed here is the flow's default for sky130hd.

| Setting | Value | Why |
|---|---|---|
| Synthesis front end | slang | the RTL is SystemVerilog |
| Floorplan | CORE_UTILIZATION 35%, aspect ratio 1, 4 um margin | gives a die of 140 x 140 um, with room for 107 pins on the edges |
| PLACE_DENSITY | 0.55 | |
| Corners | slow: ss_n40C_1v60, fast: ff_n40C_1v95 | the slow view lies outside -20 to 85 C and 1.62 to 1.98 V, and the fast one is the kit's fastest (it has no view above 1.95 V) |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | keeps the routed slack positive after the flow's own estimates |
| NUM_CORES | 2 | |

The SDC sets a 10 ns clock with 0.2 ns setup and 0.05 ns hold uncertainty, a sky130_fd_sc_hd__buf_4 driver on every input and 10 fF on every output. Every port gets 20% of the period as its external delay (2 ns maximum, 0 ns minimum), relative to the clock at its port. This includes wake and rst_n. They are asynchronous, but wake goes to a two-flop synchroniser and rst_n is released on a clock edge, so the budget only keeps their wires short. A derate of 5% is applied to every cell and net (set_timing_derate -early 0.95 and -late 1.05). The flow keeps it in every SDC that it writes.

The slack figures come from a separate OpenROAD run (flow/report_slack.tcl) on 6_final.odb with the flow's extracted SPEF, both Liberty corners and the final SDC, with the clock propagated. The violation count is the last iteration of the detailed router, and it must agree with the number of markers in 5_route_drc.rpt. flow/flow_report.py turns both into figures. It fails on a missing report, a corner without a slack, or a slack near 1e30 (a corner with no constrained path).

## Results

The flow bench took 8 minutes under `signoff sim` (OpenROAD on two threads, with other simulations on the machine).

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow (ss_n40C_1v60) | 0.446 ns | 0.325 ns |
| fast (ff_n40C_1v95) | 5.967 ns | 0.109 ns |

Detailed routing ended with 0 violations and the antenna check found none. The die is 140 x 140 um with 53% of the core used after repair. The flow added 17 clock buffers, a buffer on every port but clk (106), 72 hold buffers (71 of them sky130_fd_sc_hd__dlygate4sd3_1, mostly on the input paths) and 57 other repair buffers.

The worst setup path is internal. It runs from the hold timer through its incrementer and the comparison with hold into sel_next, and then through the four-element AND that makes ready_next, and takes 9 ns at the slow corner. The worst hold check is the removal of the registers' reset (reset_sync[1] to RESET_B of code_reg and sel) at the fast corner.

We also timed the routed block once, outside the script, at the other Liberty corners.

| Liberty | Setup slack | Hold slack |
|---|---|---|
| ss_100C_1v60 | 1.335 ns | 0.397 ns |
| ff_100C_1v95 | 5.998 ns | 0.130 ns |
| tt_025C_1v80 | 4.697 ns | 0.188 ns |

The stock KLayout DRC deck of the platform, run once on the first 6_final.gds on one thread, found no violation. The block has one conb_1 tie cell (the constant 1 at the reset synchroniser's input), and it did not break npc.2.

## Sequencer bench

The bench (benches/sequencer.sh) compiles tests/rtl/piquad_chip_tb.sv with rtl/piquad_ctrl.sv and four rtl/model/piquad_element.sv instances, and the reset test tests/rtl/piquad_ctrl_reset_tb.sv with the controller alone. It prints `failures` and `unknown_outputs`. A missing simulator, a compile error, a missing summary line or a non-zero exit after a zero summary makes the bench exit non-zero. The reset test stops with $fatal after a non-zero summary, and that count is still printed.

The testbench counts rising edges from each stimulus, which is applied at falling edges.

| Case | Expected |
|---|---|
| Wake | pd falls on the third edge after wake rises (two synchroniser edges), lo_run on the seventh, every crossbar and ready on edge 7 + hold |
| Sleep | crossbars open on the third edge after wake falls, lo_run stops on the fourth and pd rises on the fifth |
| Code change | the changed element alone is open on the second edge, with ready low, and closed on its new code on the third |
| Hold count | hold of 0, 1, 5, 12 and 31 |
| Reset in a sequence | before pd falls, during the hold count, while closed and during a break: all outputs asleep at once, and after release pd falls on the fifth edge |
| Four codes | each element at 1b, e4, c6 and 72 (and 8d, ff after changes) against its own reading at code 00, within 1 degree and 0.2 dB of the ideal vector |
| Asleep | after 1.5 us asleep every baseband is below 1e-6 of its reference |

The model's baseband settles with a time constant of about 8 ns while the crossbar is closed and about 60 ns asleep, which sets the waits. At every falling edge the testbench also checks that no output is unknown, that lo_run is never high with pd, that no crossbar is closed without lo_run, that ready is high exactly while all four crossbars are closed, and that every closed group is one-hot.

The bench took 47 seconds under `signoff sim`, most of it in the reset test. It printed failures = 0 after 283 checks, and unknown_outputs = 0.

The planted fault tests/faults/late_hold_count.patch compares the end of the hold count with ">" in place of ">=", so the crossbars close one cycle late. On a patched copy the bench printed failures = 50 (every wake case) and unknown_outputs = 0. The testbench of tests/rtl catches it too (failures = 553) and needs no change for it.

## Failures met

| Symptom | Cause | Fix |
|---|---|---|
| With ss_100C_1v60 as the slow corner the flow closed at 0.92 ns, but the same layout timed at ss_n40C_1v60 gave -0.028 ns of setup slack | At 1.60 V the sky130_fd_sc_hd cells are slower cold than hot | ss_n40C_1v60 as the slow corner (0.446 ns) |
| On the first routed block the worst setup path ran from the hold input through two delay cells of about 1.1 ns each | The hold repair pads every input path, because the minimum input delay of 0 ns is below the clock latency (0.36 ns fast, 0.95 ns slow) | Accepted, since every corner meets. A minimum input delay from the registers that drive these ports would free this time |
| vvp crashed with a segmentation fault while compiling the testbench's system calls | Icarus 13 fails on an element of a real array passed as a task's output argument | Locals in measure_reference |
| Every closed group reported as not one-hot | Icarus 13's $onehot returns 0 on an indexed part-select (for example s[4*g +: 4] = 0001) | A comparison with the four one-hot words |
| The testbench did not compile (`before`) | `before` is a SystemVerilog keyword | Renamed |
| Icarus 12 in /usr/bin rejected '{...} assignments to whole arrays | Not supported in that version | Loops, so the bench runs on both versions |
