* One transconductor slice: LNA, follower, coupling, mixer
.subckt slice in lo0 lo1 lo2 lo3 out0 out1 out2 out3 pd vbp vbq vbf vdd vss
xlna in lna_out pd vbp vdd vss lna
xbuf lna_out buf vbf pd vbq vdd vss lna_buffer
xcout mix buf sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, 130 ohm at 600 MHz
xrbias mix vss vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm to 0 V, light so the follower carries little load current
xmix mix lo0 lo1 lo2 lo3 out0 out1 out2 out3 vdd vss mixer
.ends slice
