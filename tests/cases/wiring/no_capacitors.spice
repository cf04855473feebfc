* block, extracted by Magic
.subckt block a b vdd vss
X0 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends block
