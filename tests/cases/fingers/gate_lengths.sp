* Two 8 um pfets, one at each side of the multi-finger length limit
.subckt gate_lengths a b vdd
xshort a b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=1.43 as=1.43 pd=4.99 ps=4.99
xlong a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.43 as=1.43 pd=4.99 ps=4.99
.ends gate_lengths
