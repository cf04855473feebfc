* slice_array, extracted by Magic
.subckt slice_array rf_in lo0 lo1 lo2 lo3 vdd vss
X0 mix_a lo0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 lo0 vss 60f
.ends slice_array
