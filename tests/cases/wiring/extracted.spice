* block, extracted by Magic
.subckt block a b vdd vss
X0 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 a b 1.5e-15
Cw1 a vss 4e-15
Cw2 a vdd 2.5e-16
Cw3 b vss 3e-15
Cw4 a vss 2.5e-16
C5 b vdd 5e-16
.ends block
