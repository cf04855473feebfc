* slice_array, extracted by Magic
.subckt slice_array rf_in lo0 lo1 lo2 lo3 pd vbq grp1_0 grp8_3 vdd vss
X0 mix_a lo0 grp1_0 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 mix_a lo1 grp8_3 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 mix_b lo2 grp1_0 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 mix_b lo3 grp8_3 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 buf_a vbq vss sky130_fd_pr__res_high_po_0p35 l=20
R0 buf_a mix_a 10
Cw0 lo0 vss 60e-15
Cw1 lo0 lo1 2e-15
Cw2 lo0 rf_in 0.5e-15
Cw3 lo0 pd 1e-15
Cw4 lo0 vbq 0.25e-15
Cw5 lo0 grp1_0 3e-15
Cw6 lo0 grp8_3 4e-15
Cw7 lo0 mix_a 0.75e-15
Cw8 lo0 buf_a 1.25e-15
Cw9 lo0 island 5e-15
Cw10 lo1 vss 80e-15
Cw11 lo1 vdd 10e-15
Cw12 lo1 mix_b 2.5e-15
Cw13 lo2 vss 50e-15
Cw14 lo3 vss 40e-15
Cw15 lo3 high 1e-15
Rfloat0 high 0 1e15
.ends slice_array
